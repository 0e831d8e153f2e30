"""rovcco production trim: force zero input, average the first-difference codes, search the trim code.

Runs once a part at 27 C and 1.8 V (the specification: offset within +-8 nA after one trim at 27 C). It
talks to the part through a small device interface:

    set_trim(code)          write TRIM[5:0] (0..63, offset binary, 32 at mid-scale)
    force_zero_input()      open the sensor input (zero input current)
    read_samples(n)         n consecutive samples, each (CODE, SUM, VALID) as read at the pins:
                            CODE the 16-bit word (two's complement, 4 fractional bits: 16 LSB = 1 count),
                            SUM the 15-bit ring sum dP + dN, VALID 0 or 1

For each trial code it drops the first samples after the trim write (the first difference in flight
still holds the old code), keeps the samples with VALID high and SUM within +-50 % of its design value
(both are checked: a VALID stuck high does not pass a dead channel), and averages CODE. The search is the
successive approximation of tools/measure.search_code: CODE rises with the trim code, and the code whose
average lies nearest zero is kept. The search nulls CODE itself, so the part's gain does not move the
result; the residual is reported in counts, and in nA through the nominal gain G0 = 1 count/nA.

A dead channel (a stopped ring, a missing IREF, a stuck common mode: VALID low or SUM out of window) fails
the part: DeadChannel is raised and the command exits with status 3, never with a code.

Command line: `python3 tools/trim_production.py --simulate OFFSET_NA [--gain G] [--dead ring|iref]` runs the
procedure on the simulated part below (the interface that a tester's driver implements is the same).
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

CODE_LSB = 1.0 / 16.0          # counts per CODE LSB (4 fractional bits)
SUM_NOM = m.SUM_NOM            # design value of SUM (the RTL's SUM_NOM)
SUM_LO, SUM_HI = SUM_NOM * (1 - m.SUM_WINDOW), SUM_NOM * (1 + m.SUM_WINDOW)
G0_CPN = 1.0                   # nominal conversion gain, counts per nA
N_AVG = 64                     # samples averaged a code: the first difference leaves <= 2/N counts
N_DROP = 2                     # samples dropped after each trim write
MIN_GOOD = 0.75                # share of the samples that must pass, or the channel is dead


class DeadChannel(RuntimeError):
    """The part gave no usable samples: it must not be trimmed or shipped."""


def decode_code(word):
    """CODE word (0..65535) -> counts."""
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise DeadChannel(f"CODE {word!r} is not an integer word")
    if not 0 <= word <= 0xFFFF:
        raise DeadChannel(f"CODE {word} is not a 16-bit word")
    return (word - 0x10000 if word & 0x8000 else word) * CODE_LSB


def encode_code(counts):
    """counts -> CODE word, rounded and saturated as the RTL does (for the simulated part)."""
    q = int(max(-32768, min(32767, round(counts / CODE_LSB))))
    return q & 0xFFFF


def average_code(dev, n=N_AVG, drop=N_DROP):
    """Mean CODE (counts) over the good samples of n; raises DeadChannel when too few pass."""
    samples = dev.read_samples(n + drop)
    if samples is None or len(samples) != n + drop:
        raise DeadChannel(f"asked for {n + drop} samples, got "
                          f"{'none' if samples is None else len(samples)}")
    good = []
    refused = {"valid": 0, "sum": 0}
    for s in samples[drop:]:
        try:
            word, total, valid = s
        except (TypeError, ValueError):
            raise DeadChannel(f"garbled sample {s!r}") from None
        counts = decode_code(word)
        if valid not in (0, 1, True, False):
            raise DeadChannel(f"VALID {valid!r} is not a bit")
        if not valid:
            refused["valid"] += 1
            continue
        if not SUM_LO <= total <= SUM_HI:
            refused["sum"] += 1
            continue
        good.append(counts)
    if len(good) < MIN_GOOD * n:
        raise DeadChannel(f"{len(good)} of {n} samples usable (VALID low {refused['valid']}, "
                          f"SUM outside [{SUM_LO:.0f}, {SUM_HI:.0f}] {refused['sum']})")
    return float(np.mean(good))


def trim_part(dev, n=N_AVG):
    """Trim one part. Returns (code, residual in counts, residual in nA through G0, {code: mean})."""
    dev.force_zero_input()

    def at_code(c):
        dev.set_trim(c)
        return average_code(dev, n)

    try:
        code, res, seen = m.search_code(at_code)
    except m.MeasureError as e:
        raise DeadChannel(str(e)) from None
    dev.set_trim(code)
    return code, res, res / G0_CPN, seen


# ---------------------------------------------------------------- a simulated part

class SimulatedPart:
    """The channel at zero input as the digital block sees it: two rings around f0, the first difference
    of each ring's count every 1 ms (integrate and dump, the phase carried over), SUM, CODE and VALID as in
    the RTL. offset_na and gain_cpn set CODE = gain (offset + (trim - 31.5) step) in counts.

    dead = "ring": RINGN stopped; "iref": both rings at 12 % of f0 (no reference current);
    "valid_stuck": IREF missing and VALID stuck high (only the SUM window catches it)."""

    def __init__(self, offset_na, gain_cpn=1.0, step_na=2.5, f0=720e3, fs=1e3, dead=None, lag=1,
                 bad_every=0, seed=1):
        self.offset, self.gain, self.step, self.f0, self.fs = offset_na, gain_cpn, step_na, f0, fs
        self.dead, self.lag, self.bad_every = dead, lag, bad_every
        self.trim = 32
        self.pending = []           # trim values that take effect after `lag` samples
        self.zero = False
        rng = np.random.default_rng(seed)
        self.phase = rng.random(2)  # ring phases in cycles
        self.count = 0

    def set_trim(self, code):
        if not 0 <= code <= 63:
            raise ValueError(f"trim code {code}")
        self.pending.append([self.lag, code])

    def force_zero_input(self):
        self.zero = True

    def _sample(self):
        for p in self.pending:
            p[0] -= 1
        while self.pending and self.pending[0][0] < 0:
            self.trim = self.pending.pop(0)[1]
        if not self.zero:
            raise RuntimeError("input not forced to zero")
        counts = self.gain * (self.offset + (self.trim - 31.5) * self.step)
        r = counts / m.S0
        fp, fn = self.f0 * (1 + r), self.f0 * (1 - r)
        if self.dead == "ring":
            fn = 0.0
        elif self.dead in ("iref", "valid_stuck"):
            fp, fn = 0.12 * fp, 0.12 * fn
        new = self.phase + np.array([fp, fn]) / self.fs
        dp, dn = (np.floor(new) - np.floor(self.phase)).astype(int)
        self.phase = new
        total = int(dp + dn)
        code = encode_code(m.S0 * (dp - dn) / total) if total else 0
        valid = int(SUM_LO <= total <= SUM_HI and dp >= SUM_NOM / 8 and dn >= SUM_NOM / 8)
        if self.dead == "valid_stuck":
            valid = 1
        self.count += 1
        if self.bad_every and self.count % self.bad_every == 0:
            valid = 0
        return code, total, valid

    def read_samples(self, n):
        return [self._sample() for _ in range(n)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--simulate", type=float, metavar="OFFSET_NA", required=True,
                    help="trim the simulated part with this input-referred offset (nA)")
    ap.add_argument("--gain", type=float, default=1.0, help="simulated part's gain, count/nA")
    ap.add_argument("--dead", choices=["ring", "iref", "valid_stuck"], help="simulate a dead channel")
    ap.add_argument("-n", type=int, default=N_AVG, help="samples averaged a code")
    a = ap.parse_args(argv)
    dev = SimulatedPart(a.simulate, a.gain, dead=a.dead)
    try:
        code, res, res_na, seen = trim_part(dev, a.n)
    except DeadChannel as e:
        print(f"trim: dead channel, part rejected: {e}", file=sys.stderr)
        return 3
    print(f"trim code {code}, residual {res:+.3f} counts ({res_na:+.2f} nA at G0), {len(seen)} codes tried")
    return 0


if __name__ == "__main__":
    sys.exit(main())
