"""Known-answer tests of the production trim procedure (tools/trim_production.py) on simulated parts."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import trim_production as tp  # noqa: E402

Part = tp.SimulatedPart


def nearest(offset, step=2.5):
    return int(np.argmin([abs(offset + (c - 31.5) * step) for c in range(64)]))


def test_code_words_decode_with_sign_and_fraction():
    assert tp.decode_code(16) == 1.0
    assert tp.decode_code(0xFFF0) == -1.0          # -16 LSB
    assert tp.decode_code(0x7FFF) == pytest.approx(2047.9375)
    assert tp.decode_code(0x8000) == -2048.0
    assert tp.decode_code(tp.encode_code(-3.6875)) == -3.6875
    for bad in (-1, 0x10000, 1.5, "16", None, True):
        with pytest.raises(tp.DeadChannel):
            tp.decode_code(bad)


def test_average_of_the_first_difference_is_the_code_in_counts():
    dev = Part(offset_na=2.0, gain_cpn=1.0)
    dev.force_zero_input()
    dev.set_trim(40)                  # gain (2 + 8.5 x 2.5) = 23.25 counts
    mean, error = tp.average_code(dev, 64)
    assert mean == pytest.approx(23.25, abs=error)
    dev.set_trim(23)                  # 2 - 8.5 x 2.5 = -19.25 counts
    mean, error = tp.average_code(dev, 64)
    assert mean == pytest.approx(-19.25, abs=error)


def test_averaging_error_bound():
    # one run of 64 samples at SUM 1440: 2 x 1416 / 1440 / 64 + 1/32 = 0.0620 counts
    assert tp.m.S0 == 1416
    assert tp.averaging_error(64, 1, 1440) == pytest.approx(0.06198, abs=1e-4)
    # four runs (refused samples between them) and a lower SUM: 2 x 1416 / 1000 x 4 / 58 + 1/32 = 0.2265
    assert tp.averaging_error(58, 4, 1000) == pytest.approx(0.2265, abs=1e-4)


def test_averaging_error_counts_the_runs_and_the_lowest_sum():
    # every 10th sample refused: of samples 4 to 67, 58 are kept in 7 runs (4-9, 11-19, ..., 61-67)
    dev = Part(offset_na=0.0, bad_every=10)
    dev.force_zero_input()
    mean, error = tp.average_code(dev, 64)
    twin = Part(offset_na=0.0, bad_every=10)
    twin.force_zero_input()
    kept = [total for _, total, valid in twin.read_samples(67)[3:] if valid]
    assert len(kept) == 58
    assert error == pytest.approx(2 * tp.m.S0 / min(kept) * 7 / 58 + 1 / 32, rel=1e-12)
    assert mean == pytest.approx(1.25, abs=error)             # code 32 at zero offset: +0.5 step


@pytest.mark.parametrize("offset,code", [(4.9, 30), (-4.9, 33), (0.3, 31), (-0.3, 32), (30.2, 19),
                                         (-30.2, 44)])
def test_known_answers(offset, code):
    # code = nearest of 31.5 - offset / 2.5: 29.54 -> 30, 33.46 -> 33, 31.38 -> 31, 31.62 -> 32,
    # 19.42 -> 19, 43.58 -> 44
    assert nearest(offset) == code
    dev = Part(offset)
    trim = tp.trim_part(dev)
    assert trim.code == code and trim.reject == ""
    assert trim.residual == pytest.approx(offset + (code - 31.5) * 2.5, abs=trim.error)
    assert abs(trim.residual) <= 1.25 + trim.error
    assert trim.step == pytest.approx(2.5, abs=2 * trim.error)
    assert dev.trim == code or dev.pending[-1][1] == code      # the part is left at the found code
    assert len(trim.seen) <= 9


def test_a_gain_off_nominal_moves_the_residual_not_the_code():
    # gain 0.8 count/nA (20 % low): the same code as at G0; the residual in counts shrinks by 0.8, and
    # read through G0 it is 0.8 x 1.15 = 0.92 nA, not the part's 1.15 nA
    trim = tp.trim_part(Part(4.9, gain_cpn=0.8))
    assert trim.code == 30 and trim.reject == ""
    assert trim.residual == pytest.approx(0.8 * 1.15, abs=0.1)
    assert trim.residual_na == pytest.approx(trim.residual)
    assert trim.step == pytest.approx(0.8 * 2.5, abs=0.15)      # the step is read at the part's own gain
    trim = tp.trim_part(Part(-4.9, gain_cpn=1.2))
    assert trim.code == 33 and trim.reject == ""
    assert trim.residual == pytest.approx(1.2 * -1.15, abs=0.1)
    assert trim.step == pytest.approx(1.2 * 2.5, abs=0.15)


# REJECTIONS

@pytest.mark.parametrize("offset,code,side", [(100.0, 0, "above"), (-100.0, 63, "below"),
                                              (80.0, 0, "above"), (-80.0, 63, "below")])
def test_a_search_pinned_at_an_end_rejects_the_part(offset, code, side):
    # the range is +-78.75 nA: at +100 nA code 0 leaves +21.25 counts, at +80 nA +1.25 counts, still
    # above zero, so zero offset lies outside the range whatever the residual
    trim = tp.trim_part(Part(offset))
    assert trim.code == code and trim.reject == "range" and side in trim.reason
    assert trim.residual == pytest.approx(offset + (code - 31.5) * 2.5, abs=trim.error)
    assert math.isnan(trim.limit)


def test_a_part_just_inside_the_range_end_passes():
    # +78 nA: code 0 leaves -0.75 counts, code 1 +1.75; bracket (0, 1), code 0 kept
    trim = tp.trim_part(Part(78.0))
    assert trim.code == 0 and trim.reject == ""
    assert trim.residual == pytest.approx(-0.75, abs=trim.error)


def missing_32(offset, gain=1.0):
    # MSB one step heavy: 31 -> 32 is two steps (a missing code at the major carry), every other step one
    return Part(offset, gain_cpn=gain, weights_na=tp.missing_code_weights(32))


def test_missing_code_weights():
    assert tp.missing_code_weights(32) == [2.5, 5.0, 10.0, 20.0, 40.0, 82.5]
    assert tp.missing_code_weights(4, step_na=2.0) == [2.0, 4.0, 10.0, 16.0, 32.0, 64.0]
    for bad in (0, 1, 3, 64):
        with pytest.raises(ValueError):
            tp.missing_code_weights(bad)


@pytest.mark.parametrize("offset,gain,code,residual", [(0.0, 1.0, 31, -2.5), (0.5, 1.0, 31, -2.0),
                                                       (-0.5, 1.0, 32, 2.0), (1.0, 1.0, 31, -1.5),
                                                       (0.5, 0.8, 31, -1.6)])
def test_a_missing_code_at_the_carry_rejects_a_part_left_beyond_half_a_step(offset, gain, code, residual):
    # codes 31 and 32 read offset - 2.5 and offset + 2.5 (31 kept on the tie at zero offset); the LSB steps
    # beside (30 -> 31, 32 -> 33) are 2.5 each, so the limit is half a step plus 2E, about 1.37 counts
    # (1.12 at gain 0.8, where the residual is 0.8 x -2.0)
    trim = tp.trim_part(missing_32(offset, gain))
    assert trim.reject == "residual"
    assert trim.code == code
    assert trim.residual == pytest.approx(residual, abs=trim.error)
    assert trim.step == pytest.approx(2.5 * gain, abs=2 * trim.error)
    assert trim.limit == pytest.approx(trim.step / 2 + 2 * trim.error)
    assert {30, 31, 32, 33} <= set(trim.seen)


@pytest.mark.parametrize("offset,code,residual", [(2.0, 31, -0.5), (-2.0, 32, 0.5), (1.5, 31, -1.0)])
def test_a_missing_code_passes_a_part_left_within_half_a_step(offset, code, residual):
    # +2 nA reads -0.5 / +4.5 at codes 31 / 32, -2 nA -4.5 / +0.5, +1.5 nA -1.0 / +4.0
    trim = tp.trim_part(missing_32(offset))
    assert trim.code == code and trim.reject == ""
    assert trim.residual == pytest.approx(residual, abs=trim.error)
    assert abs(trim.residual) <= trim.limit


def test_a_bracket_on_an_lsb_step_is_judged_against_that_step():
    # +3.75 nA leaves code 30 at -1.25 and 31 at +1.25 counts (bracket 30 -> 31, an LSB step); the wide
    # carry two codes away does not enter, and the part passes
    trim = tp.trim_part(missing_32(3.75))
    assert trim.code in (30, 31) and trim.reject == ""
    assert trim.step == pytest.approx(2.5, abs=2 * trim.error)
    assert 32 not in tp.local_lsb_codes(30)


class RefusingAt(Part):
    """A part that refuses every 5th sample while its trim is at `code`, so that code's average carries a
    larger error bound."""

    def __init__(self, offset, code, weights_na=None):
        super().__init__(offset, weights_na=weights_na)
        self.refusing = code

    def _sample(self):
        word, total, valid = super()._sample()
        return word, total, 0 if self.trim == self.refusing and self.count % 5 == 0 else valid


@pytest.mark.parametrize("refusing", [30, 31, 32, 33])
def test_the_largest_averaging_error_of_the_codes_judged_is_used(refusing):
    # +2 nA with the missing code at 32: residual at 31, LSB steps 30 -> 31 and 32 -> 33; whichever of the
    # four codes averages fewer samples in more runs sets E, below it or above it
    clean = tp.trim_part(missing_32(2.0))
    trim = tp.trim_part(RefusingAt(2.0, refusing, weights_na=tp.missing_code_weights(32)))
    assert trim.code == clean.code == 31 and trim.reject == ""
    assert clean.error == pytest.approx(2 * 1416 / 1440 / 64 + 1 / 32, rel=0.01)
    assert trim.error > 2 * clean.error
    assert trim.limit == pytest.approx(trim.step / 2 + 2 * trim.error)


def test_local_lsb_steps_around_a_bracket():
    assert tp.local_lsb_codes(31) == [30, 32]       # a carry: the LSB steps on both sides
    assert tp.local_lsb_codes(30) == [30]           # an LSB step: itself
    assert tp.local_lsb_codes(0) == [0]
    assert tp.local_lsb_codes(62) == [62]
    assert tp.local_lsb_codes(63) == [62]           # pinned at the top on zero
    assert tp.local_lsb_codes(1) == [0, 2]


@pytest.mark.parametrize("lag", [2, 3])
def test_samples_in_flight_after_a_trim_write_are_dropped(lag):
    # the part applies a trim write two or three samples late; the dropped samples cover it
    trim = tp.trim_part(Part(-4.9, lag=lag))
    assert trim.code == 33 and trim.residual == pytest.approx(-1.15, abs=0.1) and trim.reject == ""


def test_a_few_invalid_samples_are_refused_not_averaged():
    # every 10th sample has VALID low (its CODE would still read a value): refused, trim unchanged
    trim = tp.trim_part(Part(4.9, bad_every=10))
    assert trim.code == 30 and trim.residual == pytest.approx(1.15, abs=0.1) and trim.reject == ""


@pytest.mark.parametrize("dead", ["ring", "iref", "valid_stuck"])
def test_dead_channel_fails(dead):
    with pytest.raises(tp.DeadChannel):
        tp.trim_part(Part(4.9, dead=dead))


@pytest.mark.parametrize("dead", ["ring", "iref", "valid_stuck"])
def test_command_exits_non_zero_on_a_dead_channel(dead, capsys):
    assert tp.main(["--simulate", "4.9", "--dead", dead]) == 3
    assert "dead channel" in capsys.readouterr().err


def test_command_prints_the_code(capsys):
    assert tp.main(["--simulate", "-4.9", "--gain", "1.1"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("trim code 33, ") and out.endswith("trim: pass\n")


@pytest.mark.parametrize("args,status,reason", [
    (["--simulate", "100"], 4, "range"), (["--simulate", "-100"], 4, "range"),
    (["--simulate", "0", "--missing-code", "32"], 5, "residual"),
    (["--simulate", "40.5", "--missing-code", "16"], 5, "residual"),     # codes 15 / 16 read -2.0 / +3.0
])
def test_command_exits_with_the_rejection(args, status, reason, capsys):
    assert tp.main(args) == status
    out = capsys.readouterr()
    assert out.out.startswith("trim code ") and "pass" not in out.out
    assert f"part rejected ({reason})" in out.err


def test_command_passes_a_missing_code_part_within_half_a_step(capsys):
    assert tp.main(["--simulate", "2", "--missing-code", "32"]) == 0
    assert capsys.readouterr().out.endswith("trim: pass\n")


@pytest.mark.parametrize("code", ["3", "64", "x"])
def test_command_refuses_a_bad_missing_code(code, capsys):
    with pytest.raises(SystemExit) as e:
        tp.main(["--simulate", "0", "--missing-code", code])
    assert e.value.code == 2


class Garbled(Part):
    def __init__(self, what):
        super().__init__(0.0)
        self.what = what

    def read_samples(self, n):
        s = super().read_samples(n)
        if self.what == "short":
            return s[:-1]
        if self.what == "none":
            return None
        if self.what == "tuple":
            return [x[:2] for x in s]
        if self.what == "word":
            return [(x[0] + 0x10000, x[1], x[2]) for x in s]
        if self.what == "valid":
            return [(x[0], x[1], 7) for x in s]
        raise AssertionError


@pytest.mark.parametrize("what", ["short", "none", "tuple", "word", "valid"])
def test_garbled_reads_fail(what):
    with pytest.raises(tp.DeadChannel):
        tp.trim_part(Garbled(what))


# ---- a part in Icarus: the model of the analog chain with rovcco_dig ----

PARAMS = """# a parameter file as the model bench writes it
corner 0
it 1.0e-05
ioff 2.0e-09
iu 2.0e-08
k -6.0e-07 8.0
k 6.0e-07 8.4
f 5.0e-06 4.0e+05
f 1.5e-05 1.1e+06
"""


def test_a_parts_parameters_carry_its_offset_and_unit():
    # k(0) = 8.2 between the two rows; ioff = 2 nA + 2 x 8.2 x 3 nA = 51.2 nA; iu = 20 nA x 1.05 = 21 nA
    text, ioff, iu, k0 = tp.part_parameters(PARAMS, 3.0, 1.05)
    assert k0 == pytest.approx(8.2)
    assert ioff == pytest.approx(51.2e-9)
    assert iu == pytest.approx(21e-9)
    model = tp.read_model_params(text)
    assert model["ioff"] == pytest.approx(51.2e-9) and model["iu"] == pytest.approx(21e-9)
    assert model["it"] == 1e-05 and model["k"] == [(-6e-07, 8.0), (6e-07, 8.4)]
    assert text.count("\nf ") == 2 and text.count("ioff") == 1
    # a negative offset lowers ioff: 2 nA - 2 x 8.2 x 3 nA = -47.2 nA
    assert tp.part_parameters(PARAMS, -3.0, 0.95)[1] == pytest.approx(-47.2e-9)


@pytest.mark.parametrize("text", [PARAMS.replace("iu 2.0e-08\n", ""), PARAMS.replace("k 6.0e-07 8.4\n", ""),
                                  PARAMS.replace("iu 2.0e-08", "iu two"), PARAMS + "gain 3\n", ""])
def test_garbled_model_parameters_fail(text):
    with pytest.raises(ValueError):
        tp.part_parameters(text, 1.0, 1.0)


def fitted_gain(dev, seen):
    """counts per nA through the origin over the measured codes, against the part's drawn residuals."""
    r = np.array([dev.residual_na(c) for c in seen])
    counts = np.array(list(seen.values()))
    return float(r @ counts / (r @ r))


# seeds 3, 7 and 8 draw +10.0, +0.006 and -8.5 nA with units 0.947, 1.079 and 1.097 of the model's (numpy's
# PCG64): two far offsets at both ends of the unit's spread, and one half-way between two codes; whatever
# they draw, each part is judged against its own drawn offset and unit
@pytest.mark.parametrize("seed", [3, 7, 8])
def test_a_part_in_icarus_trims_within_one_step(seed):
    with tp.LogicPart(seed) as dev:
        assert 0.9 <= dev.unit_ratio <= 1.1
        trim = tp.trim_part(dev)
    code, res, res_na, seen = trim.code, trim.residual, trim.residual_na, trim.seen
    assert trim.reject == ""
    nearest = min(range(64), key=lambda c: abs(dev.residual_na(c)))
    left = dev.residual_na(code)
    # the code found nulls the part's own offset: within half a step, and the nearest code but for a tie
    # within the averaging's error
    assert abs(left) <= dev.step_na / 2 + 0.05
    assert abs(left) <= abs(dev.residual_na(nearest)) + 0.1
    # every code measured lies on the part's line, CODE = G (offset + (code - 31.5) step)
    gain = fitted_gain(dev, seen)
    assert 0.765 <= gain <= 1.225
    for c, counts in seen.items():
        assert counts == pytest.approx(gain * dev.residual_na(c), rel=0.01, abs=0.2), c
    assert res == seen[code] and res == pytest.approx(gain * left, abs=0.2)
    assert res_na == pytest.approx(res / tp.G0_CPN)


def test_a_stopped_ring_rejects_the_icarus_part_and_closes_it():
    with tp.LogicPart(3, dead="ring") as dev:
        with pytest.raises(tp.DeadChannel, match="VALID low"):
            tp.trim_part(dev)
        proc = dev.proc
    assert proc.poll() is not None
    assert not os.path.exists(dev.work)


@pytest.mark.parametrize("dead", ["ring", "iref"])
def test_command_exits_3_on_a_dead_icarus_part(dead, capsys):
    assert tp.main(["--logic-part", "3", "--dead", dead]) == 3
    assert "dead channel" in capsys.readouterr().err


def test_command_trims_an_icarus_part(capsys):
    assert tp.main(["--logic-part", "8"]) == 0
    assert capsys.readouterr().out.startswith("trim code ")
