"""rovcco measurement code: ring frequencies, the ratio code, INL, noise integration and trim arithmetic.

Product code (numpy only). Every function raises MeasureError on a missing, garbled or implausible input;
none returns a zero in place of a measurement (design review R11: a dead channel must never read as a good
zero offset).

Signs (the architecture, section Ports and signs): positive input current raises RINGP's frequency and
CODE; a higher TRIM code raises CODE. Offsets here are input-referred, in nA: the input current that the
channel reads at zero input, i.e. code(0) / gain.
"""

import math
import os
import pathlib
import re

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made, or whose input is outside its sanity window."""


def rtl_parameter(name, path=pathlib.Path(__file__).resolve().parents[1] / "rtl" / "rovcco_dig.sv"):
    """An integer parameter of the logic, read from its source, so that the tools and the RTL cannot drift."""
    text = pathlib.Path(path).read_text()
    m = re.search(r"parameter\s+int\s+" + re.escape(name) + r"\s*=\s*(\d+)", text)
    if not m:
        raise MeasureError(f"parameter {name} not found in {path}")
    return float(m.group(1))


S0 = rtl_parameter("S0")            # ratio scale of the RTL: counts per unit of (dP - dN) / SUM
FS_HZ = 1000.0                      # sample rate: SUM is (fP + fN) / FS_HZ counts
SUM_NOM = rtl_parameter("SUM_NOM")  # design value of SUM (both rings near 0.72 MHz)
SUM_WINDOW = 0.5     # VALID needs SUM within +-50 % of SUM_NOM (the architecture, section Gain)
TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS




def _finite_array(x, name, ndim=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{name}: not numeric ({e})") from None
    if a.ndim != ndim:
        raise MeasureError(f"{name}: expected {ndim}-D data, got shape {a.shape}")
    if a.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return a


def _finite(x, name):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name}: not finite: {v}")
    return v


# ---------------------------------------------------------------- ring frequency

def load_columns(path, columns, min_rows, name):
    """The rows of an ngspice wrdata record (one header line) as an array of `columns` columns. Raises on a
    missing file, a garbled one, or one with other columns or fewer than min_rows rows."""
    if not os.path.exists(path):
        raise MeasureError(f"{name}: {path} missing (the simulation did not finish)")
    try:
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise MeasureError(f"{name}: garbled {path}: {e}") from None
    if d.shape[1] != columns or d.shape[0] < min_rows:
        raise MeasureError(f"{name}: garbled {path}: shape {d.shape}")
    return d


def rising_crossings(t, v, level):
    """Times at which v crosses level upwards, linearly interpolated between samples."""
    t = _finite_array(t, "time")
    v = _finite_array(v, "waveform")
    if t.shape != v.shape:
        raise MeasureError(f"time and waveform differ in length ({t.size} and {v.size})")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    below = v[:-1] < level
    above = v[1:] >= level
    i = np.nonzero(below & above)[0]
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def mean_frequency(times, min_periods=3, spread=0.2):
    """Mean frequency (Hz) from the times of successive rising crossings.

    f = (N - 1) / (t_last - t_first). Raises when there are fewer than min_periods whole periods (a stopped
    ring), when the times are not increasing, or when any period differs from the median period by more
    than the fraction `spread` (a garbled record: missing or extra edges, a ring still starting).
    """
    if times is None or (hasattr(times, "__len__") and not isinstance(times, str) and len(times) == 0):
        raise MeasureError("ring stopped: no crossings")
    t = _finite_array(times, "crossing times")
    if t.size < min_periods + 1:
        raise MeasureError(f"ring stopped or record too short: {t.size} crossings, "
                           f"need {min_periods + 1}")
    p = np.diff(t)
    if np.any(p <= 0):
        raise MeasureError("crossing times are not strictly increasing")
    med = float(np.median(p))
    worst = float(np.max(np.abs(p - med))) / med
    if worst > spread:
        raise MeasureError(f"periods not uniform: worst {worst:.1%} from the median (limit {spread:.0%})")
    return (t.size - 1) / (t[-1] - t[0])


def record_length(f_ref_hz, settle, longest, periods=4, margin=0.85):
    """Transient length (s) that holds `periods` whole periods of a ring running at margin x f_ref_hz
    after `settle`, never longer than `longest`. f_ref_hz is a ring frequency measured at the same
    temperature and supply; the margin covers the spread of the levels that follow (trim codes move each
    ring by about 5 %)."""
    f = _finite(f_ref_hz, "reference ring frequency")
    if not f > 0:
        raise MeasureError(f"reference ring frequency {f:.4g} Hz is not positive")
    return min(_finite(settle, "settling time") + periods / (margin * f), _finite(longest, "longest record"))


# ---------------------------------------------------------------- ratio code and windows

def ratio_code(f_p, f_n, s0=S0):
    """CODE in counts: S0 (fP - fN) / (fP + fN). Both frequencies must be positive."""
    fp = _finite(f_p, "fP")
    fn = _finite(f_n, "fN")
    if fp <= 0 or fn <= 0:
        raise MeasureError(f"ring frequency not positive: fP={fp}, fN={fn}")
    return s0 * (fp - fn) / (fp + fn)


def ring_sum(f_p, f_n, fs=FS_HZ):
    """SUM in counts a sample: (fP + fN) / Fs."""
    return (_finite(f_p, "fP") + _finite(f_n, "fN")) / _finite(fs, "Fs")


def check_ring_sum(f_p, f_n, sum_nom=SUM_NOM, window=SUM_WINDOW, fs=FS_HZ):
    """Raise unless SUM lies within +-window of sum_nom and each ring makes at least sum_nom / 8 counts a
    sample (a stopped ring or a missing IREF leaves the window)."""
    s = ring_sum(f_p, f_n, fs)
    lo, hi = sum_nom * (1 - window), sum_nom * (1 + window)
    if not lo <= s <= hi:
        raise MeasureError(f"ring sum {s:.1f} counts outside its window [{lo:.0f}, {hi:.0f}]")
    # each ring must count too (as the RTL's VALID): one stopped ring can leave SUM inside its window
    floor = sum_nom / 8
    for name, f in (("RINGP", f_p), ("RINGN", f_n)):
        if f / fs < floor:
            raise MeasureError(f"{name} counts {f / fs:.1f} a sample, below the floor {floor:.0f}")
    return s


def check_window(name, value, lo, hi):
    """Raise unless lo <= value <= hi; returns the value."""
    v = _finite(value, name)
    if not lo <= v <= hi:
        raise MeasureError(f"{name} = {v:.4g} outside its window [{lo:.4g}, {hi:.4g}]")
    return v


def check_common_mode(v_p, v_n, v_ref, tol):
    """Raise unless the output common mode (v_p + v_n) / 2 lies within tol of v_ref (volts)."""
    cm = (_finite(v_p, "OUTP") + _finite(v_n, "OUTN")) / 2
    return check_window("output common mode", cm, _finite(v_ref, "VCM") - tol, v_ref + tol)


# ---------------------------------------------------------------- INL and noise

def inl_pct(inputs, outputs):
    """End-point INL in % of span: the largest distance of the outputs from the line through the first
    and last points, as a share of the output span (so it is the share of the input span too).

    Needs at least three points with strictly increasing inputs and a non-zero output span."""
    x = _finite_array(inputs, "inputs")
    y = _finite_array(outputs, "outputs")
    if x.size != y.size:
        raise MeasureError(f"{x.size} inputs and {y.size} outputs")
    if x.size < 3:
        raise MeasureError(f"INL needs at least 3 points, got {x.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("inputs are not strictly increasing")
    span = y[-1] - y[0]
    if span == 0:
        raise MeasureError("output span is zero (dead channel)")
    line = y[0] + span * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)) / abs(span) * 100.0)


def integrate_noise(freq, psd, f_lo=0.1, f_hi=10.0, points=200):
    """rms of a one-sided spectral density over [f_lo, f_hi]: trapezoid on `points` log-spaced points,
    the density interpolated linearly in log f - log psd. freq in Hz (increasing), psd in unit^2/Hz.
    Raises if the data do not cover the band or the density is not positive."""
    f = _finite_array(freq, "frequency")
    s = _finite_array(psd, "spectral density")
    if f.size != s.size:
        raise MeasureError(f"{f.size} frequencies and {s.size} densities")
    if f.size < 2:
        raise MeasureError("spectral density needs at least 2 points")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not strictly increasing")
    if np.any(s <= 0):
        raise MeasureError("spectral density is not positive")
    if not (0 < f_lo < f_hi):
        raise MeasureError(f"bad band [{f_lo}, {f_hi}]")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise MeasureError(f"data cover {f[0]:.3g} to {f[-1]:.3g} Hz, not the band {f_lo} to {f_hi} Hz")
    fi = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    si = np.exp(np.interp(np.log(fi), np.log(f), np.log(s)))
    area = float(np.sum((si[1:] + si[:-1]) * np.diff(fi)) / 2.0)
    return math.sqrt(area)


# ---------------------------------------------------------------- trim arithmetic

def gain_cpn(code_pos, code_neg, i_pos_na=600.0, i_neg_na=-600.0):
    """Conversion gain in counts per nA from the codes at two input currents of the same run (R7).
    Raises on a non-positive gain: a reversed sign or a dead channel."""
    cp = _finite(code_pos, "code at +I")
    cn = _finite(code_neg, "code at -I")
    di = _finite(i_pos_na, "I+") - _finite(i_neg_na, "I-")
    if di <= 0:
        raise MeasureError("the positive test current must exceed the negative one")
    g = (cp - cn) / di
    if not g > 0:
        raise MeasureError(f"gain {g:.4g} count/nA is not positive (reversed sign or dead channel)")
    return g


def offset_na(code_zero, gain):
    """Input-referred offset (nA): the code at zero input divided by the gain of the same run."""
    g = _finite(gain, "gain")
    if not g > 0:
        raise MeasureError(f"gain {g:.4g} count/nA is not positive")
    return _finite(code_zero, "code at zero input") / g


def cover_na(off_code0, off_code63):
    """How far zero offset lies inside the trim range (nA): min(-off(0), off(63)).

    Higher codes raise CODE, so off(0) should be negative and off(63) positive; the nearer end sets the
    cover. A negative result means zero offset is outside the range (that end cannot be trimmed). Raises
    when off(63) is not above off(0): a dead or reversed DAC must not read as a cover of zero (R11)."""
    lo = _finite(off_code0, "offset at code 0")
    hi = _finite(off_code63, "offset at code 63")
    if not hi > lo:
        raise MeasureError(f"offset at code 63 ({hi:.4g}) not above code 0 ({lo:.4g}): "
                           "trim DAC dead or reversed")
    return min(-lo, hi)


def bit_weights(off_code0, off_single):
    """Weights of the bits (nA) from the offsets at code 0 and at the codes 2^n (one bit set)."""
    o0 = _finite(off_code0, "offset at code 0")
    s = _finite_array(off_single, "offsets at the single-bit codes")
    return s - o0


def steps_from_weights(weights):
    """The 2^B - 1 steps between adjacent codes by superposition of the bit weights (w[0] = LSB):
    going from c to c + 1 sets the lowest clear bit m of c and clears the bits below it, so the step is
    w[m] - sum(w[:m]). Raises when the weights do not add up to a positive range (a dead DAC would
    otherwise read as steps of zero)."""
    w = _finite_array(weights, "bit weights")
    if not w.sum() > 0:
        raise MeasureError(f"bit weights add up to {w.sum():.4g}: trim DAC dead or reversed")
    n = 1 << w.size
    steps = np.empty(n - 1)
    for c in range(n - 1):
        m = 0
        while (c >> m) & 1:
            m += 1
        steps[c] = w[m] - w[:m].sum()
    return steps


def largest_step(steps):
    """The largest change between adjacent codes, in magnitude (a negative step is a non-monotonic code
    and counts by its size)."""
    s = _finite_array(steps, "steps")
    return float(np.max(np.abs(s)))


def superposition_error(weights, off_code0, off_code63):
    """How far the bit weights miss the full-range change (nA): sum(w) - (off(63) - off(0))."""
    w = _finite_array(weights, "bit weights")
    return float(w.sum() - (_finite(off_code63, "offset at code 63") - _finite(off_code0, "offset at code 0")))


def superposition_holds(error, off_code0, off_code63, share=0.2, codes=TRIM_CODES):
    """True when |error| is within `share` of the mean step (off(63) - off(0)) / 63."""
    mean_step = (_finite(off_code63, "offset at code 63") - _finite(off_code0, "offset at code 0")) / (codes - 1)
    return abs(_finite(error, "superposition error")) <= share * abs(mean_step)


def mixed_steps(offsets, weights):
    """Every step c -> c + 1 (nA), taken directly as off(c + 1) - off(c) where both codes were measured, and
    from the bit weights (steps_from_weights) elsewhere.

    offsets maps a trim code to its measured offset. Returns a list of 2^B - 1 (c, step, source), source
    "measured" or "bit weights", in code order."""
    from_weights = steps_from_weights(weights)
    n = from_weights.size
    off = {}
    for c, v in dict(offsets).items():
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c <= n:
            raise MeasureError(f"trim code {c!r} is not a code from 0 to {n}")
        off[int(c)] = _finite(v, f"offset at code {c}")
    steps = []
    for c in range(n):
        if c in off and c + 1 in off:
            steps.append((c, off[c + 1] - off[c], "measured"))
        else:
            steps.append((c, float(from_weights[c]), "bit weights"))
    return steps


def worst_step(steps):
    """The entry (c, step, source) of the largest step in magnitude; the first one on a tie."""
    items = list(steps)
    if not items:
        raise MeasureError("no steps")
    for c, s, _ in items:
        _finite(s, f"step at code {c}")
    return max(items, key=lambda e: abs(e[1]))


def steps_from_neighbours(offsets):
    """Steps between adjacent codes from offsets measured at consecutive codes."""
    o = _finite_array(offsets, "offsets at consecutive codes")
    if o.size < 2:
        raise MeasureError("need at least two consecutive codes")
    return np.diff(o)


def search_code(measure, bits=TRIM_BITS):
    """Successive-approximation search of the trim code whose offset lies nearest zero.

    measure(code) returns the offset at that code (any unit: nA or counts), rising with the code; it
    must raise (never return 0) when it cannot measure. From the MSB down, a bit is kept while the offset
    with it set is still at or below zero; the result c has off(c) <= 0 < off(c + 1) (or c is an end of
    the range), and the nearer of c and c + 1 is returned. Each code is measured once.

    Returns (code, offset at code, {code: offset} of every code measured)."""
    seen = {}

    def m(c):
        if c not in seen:
            seen[c] = _finite(measure(c), f"offset at code {c}")
        return seen[c]

    top = (1 << bits) - 1
    code = 0
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        if m(trial) <= 0:
            code = trial
    if code == 0 and m(0) > 0:
        best = 0
    elif code == top:
        best = top
    else:
        best = code if abs(m(code)) <= abs(m(code + 1)) else code + 1
    return best, m(best), dict(seen)


# ---------------------------------------------------------------- channel records

LSB_PER_COUNT = 16    # CODE carries 4 fractional bits: one count is 16 LSB


def read_records(text, names):
    """{name: value} from the lines "rec NAME VALUE" of a simulator log. Raises when a name in `names` is
    missing, appears twice or is not a finite number (a measure that did not run leaves no usable value)."""
    if not isinstance(text, str):
        raise MeasureError("log: not text")
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[0] != "rec":
            continue
        if parts[1] in found:
            raise MeasureError(f"record {parts[1]} appears twice")
        found[parts[1]] = parts[2]
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"records missing: {' '.join(missing)}")
    return {n: _finite(found[n], f"record {n}") for n in names}


def channel_gain_cpn(code_pos, code_neg, i_na=600.0, lsb_per_count=LSB_PER_COUNT):
    """Counts per nA from CODE (in LSB) at +i_na and -i_na. Positive input must read a positive CODE and
    negative input a negative one (design review R8); anything else raises."""
    cp = _finite(code_pos, "CODE at +I")
    cn = _finite(code_neg, "CODE at -I")
    i = _finite(i_na, "test current")
    if not i > 0:
        raise MeasureError(f"test current {i} nA is not positive")
    if not (cp > 0 and cn < 0):
        raise MeasureError(f"CODE {cp:+.0f} at +{i:g} nA and {cn:+.0f} at -{i:g} nA: wrong sign or dead channel")
    return (cp - cn) / lsb_per_count / (2 * i)


def running_since(times, period, factor=2.0):
    """Time of the first rising edge after which every period up to the last edge lies within `factor` of
    `period` (a ring that has started and keeps running). Raises when no such edge exists."""
    t = _finite_array(times, "crossing times")
    p0 = _finite(period, "period")
    if not p0 > 0 or not factor > 1:
        raise MeasureError(f"bad period {p0} or factor {factor}")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("crossing times: fewer than two, or not increasing")
    bad = np.nonzero((np.diff(t) > factor * p0) | (np.diff(t) < p0 / factor))[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first >= t.size - 1:
        raise MeasureError("the ring is not running at the end of the record")
    return float(t[first])
