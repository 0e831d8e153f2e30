"""Known-answer tests of tools/measure.py (ring frequency, ratio code, INL, noise, trim arithmetic)."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure as m  # noqa: E402

MeasureError = m.MeasureError


# ---------------------------------------------------------------- ring frequency

def edges(f, n, t0=3.3e-7):
    return t0 + np.arange(n) / f


def test_mean_frequency_known_answer():
    assert m.mean_frequency(edges(7.2e5, 20)) == pytest.approx(7.2e5, rel=1e-12)
    assert m.mean_frequency(edges(1.44e6, 11)) == pytest.approx(1.44e6, rel=1e-12)


def test_rising_crossings_of_a_sampled_sine():
    f = 1e6
    t = np.linspace(0, 5e-6, 5001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t - 0.3)
    tc = m.rising_crossings(t, v, 0.9)
    # rising zero crossings of sin(2 pi f t - 0.3): t = (0.3 / 2 pi + k) / f
    want = (0.3 / (2 * np.pi) + np.arange(5)) / f
    assert tc == pytest.approx(want, abs=1e-11)
    assert m.mean_frequency(tc) == pytest.approx(f, rel=1e-6)


@pytest.mark.parametrize("times", [
    [],                                   # missing record
    [1e-6],                               # one edge: a stopped ring
    [1e-6, 2e-6, 3e-6],                   # too few periods
    [1e-6, 2e-6, 4e-6, 5e-6, 6e-6],       # a missing edge (garbled)
    [1e-6, 2e-6, 2.5e-6, 3e-6, 4e-6],     # an extra edge (garbled)
    [4e-6, 3e-6, 2e-6, 1e-6],             # decreasing
    [1e-6, 2e-6, float("nan"), 4e-6],     # not a number
    "garbage",
])
def test_mean_frequency_refuses_missing_or_garbled(times):
    with pytest.raises(MeasureError):
        m.mean_frequency(times)


def test_rising_crossings_of_a_flat_line_give_no_frequency():
    t = np.linspace(0, 1e-5, 100)
    tc = m.rising_crossings(t, np.full(100, 1.8), 0.9)
    with pytest.raises(MeasureError):
        m.mean_frequency(tc)


def test_record_length_holds_the_periods_and_never_exceeds_the_longest():
    # 4 periods at 0.85 x 0.7 MHz after 1 us: 1 us + 6.723 us
    assert m.record_length(0.7e6, 1e-6, 12e-6) == pytest.approx(1e-6 + 4 / (0.85 * 0.7e6), rel=1e-12)
    assert m.record_length(0.7e6, 1e-6, 12e-6) == pytest.approx(7.7227e-6, rel=1e-4)
    assert m.record_length(1.4e6, 1e-6, 12e-6) == pytest.approx(4.3613e-6, rel=1e-4)   # twice as fast
    assert m.record_length(0.3e6, 1e-6, 12e-6) == pytest.approx(12e-6)                 # slow: the cap


@pytest.mark.parametrize("f", [0.0, -0.7e6, float("nan"), None, "garbage"])
def test_record_length_refuses_a_dead_reference(f):
    with pytest.raises(MeasureError):
        m.record_length(f, 1e-6, 12e-6)


# ---------------------------------------------------------------- ratio code and windows

def test_ratio_code_known_answer_and_sign():
    # S0 (fP - fN) / (fP + fN) = 1400 x 0.05 / 1.45
    assert m.ratio_code(0.75e6, 0.70e6, s0=1400.0) == pytest.approx(48.27586, rel=1e-5)
    assert m.ratio_code(0.70e6, 0.75e6, s0=1400.0) == pytest.approx(-48.27586, rel=1e-5)
    assert m.ratio_code(0.72e6, 0.72e6) == 0.0


@pytest.mark.parametrize("fp,fn", [(0.7e6, 0.0), (0.0, 0.7e6), (-1.0, 0.7e6), (float("nan"), 0.7e6),
                                   (None, 0.7e6)])
def test_ratio_code_refuses_dead_ring(fp, fn):
    with pytest.raises(MeasureError):
        m.ratio_code(fp, fn)


def test_ring_sum_window():
    assert m.check_ring_sum(0.72e6, 0.72e6) == pytest.approx(1440.0)
    assert m.check_ring_sum(0.40e6, 0.40e6) == pytest.approx(800.0)
    with pytest.raises(MeasureError):          # missing IREF: both rings slow
        m.check_ring_sum(0.1e6, 0.1e6)
    with pytest.raises(MeasureError):          # both rings far too fast
        m.check_ring_sum(1.2e6, 1.2e6)
    with pytest.raises(MeasureError):          # one ring stopped, SUM itself inside the window
        m.check_ring_sum(1.0e6, 0.0)
    with pytest.raises(MeasureError):
        m.check_ring_sum(0.0, 1.0e6)


def test_common_mode_window():
    assert m.check_common_mode(0.62, 0.38, 0.5, 0.05) == pytest.approx(0.5)
    with pytest.raises(MeasureError):          # stuck at VDDA (design review R2)
        m.check_common_mode(1.8, 1.8, 0.5, 0.05)
    with pytest.raises(MeasureError):
        m.check_common_mode(0.3, 0.3, 0.5, 0.05)


# ---------------------------------------------------------------- INL

def test_inl_known_answer():
    x = np.linspace(-600, 600, 9)
    y = 0.9 * x + 7.0                       # gain and offset do not count
    assert m.inl_pct(x, y) == pytest.approx(0.0, abs=1e-12)
    y2 = y.copy()
    y2[4] += 0.005 * (y[-1] - y[0])         # 0.5 % of span at mid-scale
    assert m.inl_pct(x, y2) == pytest.approx(0.5, rel=1e-9)


def test_inl_picks_the_worst_point_in_either_order():
    x = np.linspace(-600, 600, 9)
    span = 1080.0
    y = 0.9 * x
    a = y.copy(); a[2] += 0.004 * span; a[6] -= 0.007 * span
    b = y.copy(); b[2] -= 0.007 * span; b[6] += 0.004 * span
    assert m.inl_pct(x, a) == pytest.approx(0.7, rel=1e-9)
    assert m.inl_pct(x, b) == pytest.approx(0.7, rel=1e-9)


def test_inl_of_a_negative_slope_is_measured_on_its_span():
    x = np.linspace(-600, 600, 9)
    y = -0.9 * x
    y[4] += 0.01 * 1080
    assert m.inl_pct(x, y) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("x,y", [
    ([], []),
    ([1, 2], [1, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 3, 2], [1, 2, 3]),
    ([1, 2, 3], [5, 5, 5]),                  # dead channel: zero span
    ([1, 2, 3], [1, float("nan"), 3]),
])
def test_inl_refuses_bad_input(x, y):
    with pytest.raises(MeasureError):
        m.inl_pct(x, y)


# ---------------------------------------------------------------- noise

def test_noise_white_known_answer():
    f = np.logspace(-2, 2, 41)
    s = np.full(f.size, 1e-24)               # (1 pA)^2 / Hz
    assert m.integrate_noise(f, s) == pytest.approx(math.sqrt(9.9e-24), rel=1e-9)


def test_noise_flicker_known_answer():
    f = np.logspace(-2, 2, 41)
    k = 4e-24
    # integral of K / f from 0.1 to 10 Hz = K ln 100; trapezoid on 200 log points is within 0.01 %
    got = m.integrate_noise(f, k / f)
    assert got == pytest.approx(math.sqrt(k * math.log(100)), rel=1e-4)


@pytest.mark.parametrize("f,s", [
    (np.logspace(0, 2, 10), np.full(10, 1e-24)),        # band not covered at the low end
    (np.logspace(-2, 0.5, 10), np.full(10, 1e-24)),     # nor at the high end
    (np.logspace(-2, 2, 10), np.zeros(10)),             # a silent result is not a measurement
    (np.logspace(-2, 2, 10), -np.ones(10)),
    (np.logspace(-2, 2, 10)[::-1], np.full(10, 1e-24)),
    ([], []),
])
def test_noise_refuses_bad_input(f, s):
    with pytest.raises(MeasureError):
        m.integrate_noise(f, s)


# ---------------------------------------------------------------- trim arithmetic

def test_gain_and_offset_are_referred_through_the_measured_gain():
    g = m.gain_cpn(540.0, -540.0)
    assert g == pytest.approx(0.9)
    # design review R7: a code of 7.2 at 0.8 count/nA is 9.0 nA, not 7.2
    assert m.offset_na(7.2, 0.8) == pytest.approx(9.0)
    assert m.offset_na(-7.2, 0.8) == pytest.approx(-9.0)


@pytest.mark.parametrize("cp,cn", [(-540.0, 540.0), (0.0, 0.0), (3.0, 3.0), (float("nan"), 1.0)])
def test_gain_refuses_reversed_sign_or_dead_channel(cp, cn):
    with pytest.raises(MeasureError):
        m.gain_cpn(cp, cn)


def test_offset_refuses_bad_gain():
    for g in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            m.offset_na(1.0, g)


def test_cover_picks_the_worse_end_in_either_order():
    assert m.cover_na(-50.0, 70.0) == pytest.approx(50.0)
    assert m.cover_na(-70.0, 50.0) == pytest.approx(50.0)
    assert m.cover_na(10.0, 90.0) == pytest.approx(-10.0)    # zero offset below the range
    assert m.cover_na(-90.0, -4.0) == pytest.approx(-4.0)    # zero offset above the range


def test_dead_or_reversed_dac_is_refused():
    # a DAC that does nothing reads cover 0 and step 0, which would pass both rows (R11)
    with pytest.raises(MeasureError):
        m.cover_na(0.0, 0.0)
    with pytest.raises(MeasureError):
        m.cover_na(70.0, -50.0)
    with pytest.raises(MeasureError):
        m.steps_from_weights(np.zeros(6))
    with pytest.raises(MeasureError):
        m.steps_from_weights(-2.5 * 2.0 ** np.arange(6))


def test_steps_from_ideal_weights():
    w = 2.5 * 2.0 ** np.arange(6)
    s = m.steps_from_weights(w)
    assert s.size == 63
    assert s == pytest.approx(np.full(63, 2.5))
    assert m.largest_step(s) == pytest.approx(2.5)


def test_steps_from_weights_mid_scale_and_lsb():
    w = 2.5 * 2.0 ** np.arange(6)
    w[5] += 1.0                    # MSB 1 nA heavy: the 31 -> 32 step is 3.5 nA, the rest 2.5
    s = m.steps_from_weights(w)
    assert s[31] == pytest.approx(3.5)
    assert np.delete(s, 31) == pytest.approx(np.full(62, 2.5))
    w = 2.5 * 2.0 ** np.arange(6)
    w[0] -= 0.5                    # LSB light: even steps 2.0, odd steps 2.5 + 0.5 = 3.0
    s = m.steps_from_weights(w)
    assert s[0] == pytest.approx(2.0) and s[1] == pytest.approx(3.0)
    assert m.largest_step(s) == pytest.approx(3.0)


def test_largest_step_in_either_order_and_by_magnitude():
    assert m.largest_step([2.5, 3.1, 2.4]) == pytest.approx(3.1)
    assert m.largest_step([3.1, 2.5, 2.4]) == pytest.approx(3.1)
    assert m.largest_step([2.5, -4.2, 3.9]) == pytest.approx(4.2)   # non-monotonic counts by size
    assert m.largest_step([3.9, 2.5, -4.2]) == pytest.approx(4.2)


def test_bit_weights_and_neighbours_agree_on_a_linear_dac():
    off = -80.0 + 2.5 * np.arange(64)
    w = m.bit_weights(off[0], [off[1 << b] for b in range(6)])
    assert w == pytest.approx(2.5 * 2.0 ** np.arange(6))
    assert m.steps_from_neighbours(off) == pytest.approx(np.full(63, 2.5))
    with pytest.raises(MeasureError):
        m.steps_from_neighbours([1.0])


def test_superposition_error_known_answer_and_sign():
    w = 2.5 * 2.0 ** np.arange(6)                       # adds up to 157.5 nA
    assert m.superposition_error(w, -80.0, 77.5) == pytest.approx(0.0, abs=1e-12)
    assert m.superposition_error(w, -80.0, 78.03) == pytest.approx(-0.53)
    assert m.superposition_error(w, -80.0, 76.97) == pytest.approx(+0.53)
    # the bound is 0.2 mean steps: 0.2 x 157.5 / 63 = 0.5 nA
    assert m.superposition_holds(0.49, -80.0, 77.5)
    assert m.superposition_holds(-0.49, -80.0, 77.5)
    assert not m.superposition_holds(-0.53, -80.0, 77.5)
    assert not m.superposition_holds(0.53, -80.0, 77.5)


def carry_case(carry_31=4.1, carry_15=2.5, carry_47=2.5):
    """A DAC with ideal 2.5 nA bits whose major carries are measured as given (the weights miss them)."""
    w = 2.5 * 2.0 ** np.arange(6)
    off = {c: -80.0 + 2.5 * c for c in (0, 1, 2, 4, 8, 16, 32, 63)}
    off[15] = off[16] - carry_15
    off[31] = off[32] - carry_31
    off[47] = off[32] + 2.5 * 15
    off[48] = off[47] + carry_47
    return off, w


def test_mixed_steps_take_measured_carries_and_weights_elsewhere():
    off, w = carry_case()
    steps = m.mixed_steps(off, w)
    assert len(steps) == 63
    assert steps[31] == (31, pytest.approx(4.1), "measured")
    assert steps[15] == (15, pytest.approx(2.5), "measured")
    assert steps[0] == (0, pytest.approx(2.5), "measured")          # codes 0 and 1 both ran
    assert steps[5] == (5, pytest.approx(2.5), "bit weights")
    assert sum(1 for _, _, s in steps if s == "measured") == 5     # 0->1, 1->2, 15->16, 31->32, 47->48
    assert m.worst_step(steps) == (31, pytest.approx(4.1), "measured")


def test_worst_step_from_either_source_and_in_either_order():
    # a measured carry larger than every weight step, then a weight step larger than every carry
    off, w = carry_case(carry_31=3.2)
    assert m.worst_step(m.mixed_steps(off, w))[:2] == (31, pytest.approx(3.2))
    w_heavy = w.copy()
    w_heavy[2] += 1.3                                              # 3 -> 4 is 3.8 nA from the weights
    off_heavy = dict(off)
    off_heavy[4] += 1.3
    c, s, source = m.worst_step(m.mixed_steps(off_heavy, w_heavy))
    assert (c, source) == (3, "bit weights") and s == pytest.approx(3.8)
    # the same steps listed in both orders
    a = [(3, 2.5, "bit weights"), (31, -4.2, "measured"), (47, 3.9, "measured")]
    assert m.worst_step(a) == (31, -4.2, "measured")                # a negative step counts by size
    assert m.worst_step(a[::-1]) == (31, -4.2, "measured")
    b = [(3, 4.0, "bit weights"), (31, 2.1, "measured")]
    assert m.worst_step(b)[0] == 3 and m.worst_step(b[::-1])[0] == 3


def test_the_measured_carry_needs_no_superposition():
    # the weights add up 0.53 nA short of the range (the R20 case); the carry is still read directly
    off, w = carry_case(carry_31=2.97)
    off[63] += 0.53
    err = m.superposition_error(w, off[0], off[63])
    assert err == pytest.approx(-0.53)
    assert not m.superposition_holds(err, off[0], off[63])
    assert m.worst_step(m.mixed_steps(off, w)) == (31, pytest.approx(2.97), "measured")


@pytest.mark.parametrize("off", [
    {64: 1.0, 0: -80.0},                  # no such code
    {-1: 1.0},
    {1.5: 1.0},
    {True: 1.0},
    {31: float("nan"), 32: 1.0},
    {31: "garbage", 32: 1.0},
])
def test_mixed_steps_refuse_garbled_offsets(off):
    with pytest.raises(MeasureError):
        m.mixed_steps(off, 2.5 * 2.0 ** np.arange(6))


def test_mixed_steps_refuse_a_dead_dac_and_worst_step_refuses_nothing():
    with pytest.raises(MeasureError):
        m.mixed_steps({31: 0.0, 32: 0.0}, np.zeros(6))
    with pytest.raises(MeasureError):
        m.worst_step([])
    with pytest.raises(MeasureError):
        m.worst_step([(31, float("nan"), "measured")])
    with pytest.raises(MeasureError):
        m.superposition_error([1.0, float("nan")], -80.0, 77.5)


# ---------------------------------------------------------------- trim search on a simulated chain

class Chain:
    """Static model of the channel for the search: offset (nA) at zero input, gain (count/nA), DAC step
    (nA a code, input-referred), code 31.5 at the DAC's zero; rings around 0.72 MHz. Its measure() goes
    through the product path: ring edges -> mean frequency -> SUM window -> ratio code -> offset."""

    def __init__(self, off_na, gain=1.0, step=2.5, stopped=False, iref_missing=False):
        self.off, self.gain, self.step = off_na, gain, step
        self.stopped, self.iref_missing = stopped, iref_missing
        self.calls = 0

    def freqs(self, code):
        code_counts = self.gain * (self.off + (code - 31.5) * self.step)
        f_mean = 0.72e6 * (0.12 if self.iref_missing else 1.0)
        r = code_counts / m.S0                     # (fP - fN) / (fP + fN)
        return f_mean * (1 + r), f_mean * (1 - r)

    def measure(self, code):
        self.calls += 1
        fp, fn = self.freqs(code)
        tp = edges(fp, 15)
        tn = [] if self.stopped else edges(fn, 15)
        fpm, fnm = m.mean_frequency(tp), m.mean_frequency(tn)
        m.check_ring_sum(fpm, fnm)
        return m.offset_na(m.ratio_code(fpm, fnm), self.gain)


def brute_force(chain):
    offs = [chain.off + (c - 31.5) * chain.step for c in range(64)]
    return int(np.argmin(np.abs(offs)))


@pytest.mark.parametrize("off,gain", [(0.0, 1.0), (4.9, 1.0), (-4.9, 1.0), (12.3, 0.8), (-31.7, 1.2),
                                      (-1.24, 1.0), (1.26, 1.0), (78.0, 1.0), (-78.0, 1.0)])
def test_search_finds_the_code_nearest_zero(off, gain):
    ch = Chain(off, gain)
    code, res, seen = m.search_code(ch.measure)
    assert code == brute_force(ch)
    assert res == pytest.approx(off + (code - 31.5) * 2.5, abs=1e-6)
    assert abs(res) <= 1.25 + 1e-6
    assert ch.calls <= 7


def test_search_known_answers():
    # offset +4.9 nA: code 31.5 - 4.9 / 2.5 = 29.54 -> 30 (residual +1.15 nA, against -1.35 at 29)
    code, res, _ = m.search_code(Chain(4.9).measure)
    assert code == 30 and res == pytest.approx(1.15, abs=1e-6)
    # offset -4.9 nA: 33.46 -> 33 (residual -1.15 nA, against +1.35 at 34)
    code, res, _ = m.search_code(Chain(-4.9).measure)
    assert code == 33 and res == pytest.approx(-1.15, abs=1e-6)
    # gain 0.8 count/nA does not move the code: the search nulls the code itself
    code, res, _ = m.search_code(Chain(4.9, gain=0.8).measure)
    assert code == 30 and res == pytest.approx(1.15, abs=1e-6)


def test_search_pins_at_the_range_ends():
    code, res, _ = m.search_code(Chain(200.0).measure)       # beyond the range: code 0, offset left
    assert code == 0 and res > 0
    code, res, _ = m.search_code(Chain(-200.0).measure)
    assert code == 63 and res < 0


def test_search_fails_on_a_stopped_ring():
    with pytest.raises(MeasureError):
        m.search_code(Chain(4.9, stopped=True).measure)


def test_search_fails_on_a_missing_iref():
    with pytest.raises(MeasureError):
        m.search_code(Chain(4.9, iref_missing=True).measure)


def test_search_refuses_a_non_number():
    with pytest.raises(MeasureError):
        m.search_code(lambda c: float("nan"))


def test_rtl_parameter_reads_the_logic_and_fails_on_a_garbled_source(tmp_path):
    # the tools take S0 and SUM_NOM from the logic's source, so the two cannot drift apart
    assert m.S0 == m.rtl_parameter("S0") and 500 < m.S0 < 5000
    assert m.SUM_NOM == m.rtl_parameter("SUM_NOM")
    src = tmp_path / "dig.sv"
    src.write_text("module x #(parameter int S0 = 1300, parameter int SUM_NOM = 1440) ();\nendmodule\n")
    assert m.rtl_parameter("S0", src) == 1300.0
    src.write_text("module x #(parameter int S_0 = 1300) ();\nendmodule\n")
    with pytest.raises(m.MeasureError):
        m.rtl_parameter("S0", src)
    with pytest.raises(FileNotFoundError):
        m.rtl_parameter("S0", tmp_path / "missing.sv")
