"""rovcco production trim: force zero input, average the first-difference codes, search the trim code.

Runs once a part at 27 C and 1.8 V (the specification: offset within +-8 nA after one trim at 27 C). It
talks to the part through a small device interface:

    set_trim(code)          write TRIM[5:0] (0..63, offset binary, 32 at mid-scale)
    force_zero_input()      open the sensor input (zero input current)
    read_samples(n)         n consecutive samples, each (CODE, SUM, VALID) as read at the pins:
                            CODE the 16-bit word (two's complement, 4 fractional bits: 16 LSB = 1 count),
                            SUM the 15-bit ring sum dP + dN, VALID 0 or 1

For each trial code it drops the first three samples after the trim write (CODE after a CLK edge describes
the counts between the 3rd and the 2nd edge before it, so a write between two edges leaves two samples of
the old code and one that mixes both), keeps the samples with VALID high and SUM within +-50 % of its
design value (both are checked: a VALID stuck high does not pass a dead channel), and averages CODE. The
search is the successive approximation of tools/measure.search_code: CODE rises with the trim code, and
the code whose average lies nearest zero is kept. The search nulls CODE itself, so the part's gain does
not move the result; the residual is reported in counts, and in nA through the nominal gain G0 = 1
count/nA.

Each average carries its error bound E (counts). Over a run of consecutive kept samples the first
differences add up to each ring's phase advance within one cycle, so dP - dN is off by less than two
cycles a run, S0 / SUM counts each; CODE's rounding adds at most half an LSB (1/32 count) a sample. So
E = 2 (S0 / SUM_min) runs / n_kept + 1/32, about 0.06 count for 64 samples in one run. The channel's own
noise is not in E: at the noise row's limit (30 pA rms in band) it is under 0.03 count over 64 ms.

The part then passes or fails:
- range: the search is pinned at code 0 with the average still above zero, or at code 63 with it still
  below zero, so zero offset lies outside the trim range;
- residual: |residual| exceeds half the local LSB step plus 2 E (E of the residual, and half of the
  step's). The local LSB step is the mean of the steps from an even code to the next odd one among the
  three steps around the bracket (c - 1 to c, c to c + 1, c + 1 to c + 2, with c the bracket's lower code),
  measured on this part at its own gain. A bracket at a carry (c odd) is judged against the two LSB steps
  beside it, so a missing code at the carry (a step of two LSB) rejects a part left more than half an LSB
  from zero; a bracket on an LSB step (c even) is that step itself.

A dead channel (a stopped ring, a missing IREF, a stuck common mode: VALID low or SUM out of window) fails
the part: DeadChannel is raised, never a code.

Exit status of the command: 0 trimmed and passed, 3 dead channel, 4 rejected for range, 5 rejected for
residual (2 for a bad command line). A rejected part still prints its code and residual.

Command line: `python3 tools/trim_production.py --simulate OFFSET_NA [--gain G] [--dead ring|iref]
[--missing-code C]` runs the procedure on the simulated part below, and `--logic-part SEED [--dead ring|iref]`
on the real-number model of the analog chain with rovcco_dig in Icarus, one part drawn from SEED (the
interface that a tester's driver implements is the same).
"""

import argparse
import dataclasses
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

CODE_LSB = 1.0 / 16.0          # counts per CODE LSB (4 fractional bits)
SUM_NOM = m.SUM_NOM            # design value of SUM (the RTL's SUM_NOM)
SUM_LO, SUM_HI = SUM_NOM * (1 - m.SUM_WINDOW), SUM_NOM * (1 + m.SUM_WINDOW)
G0_CPN = 1.0                   # nominal conversion gain, counts per nA
N_AVG = 64                     # samples averaged a code: the first difference leaves <= 2/N counts
N_DROP = 3                     # samples dropped after each trim write: two old, one mixed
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
    """(mean CODE, its error bound E), both in counts, over the good samples of n; raises DeadChannel when
    too few pass."""
    samples = dev.read_samples(n + drop)
    if samples is None or len(samples) != n + drop:
        raise DeadChannel(f"asked for {n + drop} samples, got "
                          f"{'none' if samples is None else len(samples)}")
    good, sums = [], []
    runs = 0
    previous_good = False
    refused = {"valid": 0, "sum": 0}
    for s in samples[drop:]:
        try:
            word, total, valid = s
        except (TypeError, ValueError):
            raise DeadChannel(f"garbled sample {s!r}") from None
        counts = decode_code(word)
        if valid not in (0, 1, True, False):
            raise DeadChannel(f"VALID {valid!r} is not a bit")
        kept = False
        if not valid:
            refused["valid"] += 1
        elif not SUM_LO <= total <= SUM_HI:
            refused["sum"] += 1
        else:
            kept = True
            good.append(counts)
            sums.append(total)
            runs += not previous_good
        previous_good = kept
    if len(good) < MIN_GOOD * n:
        raise DeadChannel(f"{len(good)} of {n} samples usable (VALID low {refused['valid']}, "
                          f"SUM outside [{SUM_LO:.0f}, {SUM_HI:.0f}] {refused['sum']})")
    return float(np.mean(good)), averaging_error(len(good), runs, min(sums))


def averaging_error(kept, runs, sum_min):
    """Bound (counts) on the mean of `kept` first-difference codes in `runs` runs of consecutive samples."""
    return 2.0 * m.S0 / sum_min * runs / kept + CODE_LSB / 2


@dataclasses.dataclass
class Trim:
    code: int              # trim code left in the part
    residual: float        # mean CODE at that code, counts
    residual_na: float     # the same through G0
    seen: dict             # {code: mean CODE} of every code measured
    error: float           # largest averaging error E of the codes judged, counts
    step: float            # local LSB step, counts (nan when pinned)
    limit: float           # residual allowed, step / 2 + 2 E (nan when pinned)
    reject: str            # "" for a good part, else "range" or "residual"
    reason: str


def local_lsb_codes(bracket, top=m.TRIM_CODES - 1):
    """The LSB steps (even code e to e + 1) among the steps around the bracket (bracket, bracket + 1)."""
    return [e for e in (bracket - 1, bracket, bracket + 1) if e % 2 == 0 and 0 <= e < top]


def trim_part(dev, n=N_AVG):
    """Trim one part and judge it. Returns a Trim; raises DeadChannel."""
    top = m.TRIM_CODES - 1
    errors = {}
    dev.force_zero_input()

    def at_code(c):
        dev.set_trim(c)
        mean, errors[c] = average_code(dev, n)
        return mean

    try:
        code, res, seen = m.search_code(at_code)
    except m.MeasureError as e:
        raise DeadChannel(str(e)) from None

    # PINNED AT AN END
    if (code == 0 and res > 0) or (code == top and res < 0):
        dev.set_trim(code)
        side = "above" if res > 0 else "below"
        return Trim(code, res, res / G0_CPN, seen, errors[code], math.nan, math.nan, "range",
                    f"pinned at code {code} with the offset still {side} zero")

    # LOCAL LSB STEP
    bracket = code if res <= 0 else code - 1
    steps = []
    for e in local_lsb_codes(bracket, top):
        for c in (e, e + 1):
            if c not in seen:
                seen[c] = at_code(c)
        steps.append(seen[e + 1] - seen[e])
    dev.set_trim(code)
    step = float(np.mean(steps))
    judged = {code} | {c for e in local_lsb_codes(bracket, top) for c in (e, e + 1)}
    error = max(errors[c] for c in judged)
    limit = step / 2 + 2 * error
    if abs(res) > limit:
        return Trim(code, res, res / G0_CPN, seen, error, step, limit, "residual",
                    f"residual {res:+.3f} counts beyond half the local LSB step {step:.3f} plus 2 x {error:.3f}")
    return Trim(code, res, res / G0_CPN, seen, error, step, limit, "", "")


# ---------------------------------------------------------------- a simulated part

class SimulatedPart:
    """The channel at zero input as the digital block sees it: two rings around f0, the first difference
    of each ring's count every 1 ms (integrate and dump, the phase carried over), SUM, CODE and VALID as in
    the RTL. offset_na and gain_cpn set CODE = gain (offset + dac(trim)) in counts, dac(trim) the sum of the
    set bits' weights less half their total: (trim - 31.5) step with the default weights step x 2^b.

    dead = "ring": RINGN stopped; "iref": both rings at 12 % of f0 (no reference current);
    "valid_stuck": IREF missing and VALID stuck high (only the SUM window catches it)."""

    def __init__(self, offset_na, gain_cpn=1.0, step_na=2.5, f0=720e3, fs=1e3, dead=None, lag=1,
                 bad_every=0, seed=1, weights_na=None):
        self.offset, self.gain, self.step, self.f0, self.fs = offset_na, gain_cpn, step_na, f0, fs
        if weights_na is None:
            weights_na = [step_na * (1 << b) for b in range(m.TRIM_BITS)]
        if len(weights_na) != m.TRIM_BITS:
            raise ValueError(f"{len(weights_na)} bit weights, not {m.TRIM_BITS}")
        self.weights = [float(w) for w in weights_na]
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

    def dac_na(self, code):
        """The DAC's input-referred share at `code` (nA)."""
        return sum(w for b, w in enumerate(self.weights) if code >> b & 1) - sum(self.weights) / 2

    def residual_na(self, code):
        return self.offset + self.dac_na(code)

    def force_zero_input(self):
        self.zero = True

    def _sample(self):
        for p in self.pending:
            p[0] -= 1
        while self.pending and self.pending[0][0] < 0:
            self.trim = self.pending.pop(0)[1]
        if not self.zero:
            raise RuntimeError("input not forced to zero")
        counts = self.gain * self.residual_na(self.trim)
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


# ---------------------------------------------------------------- a part in Icarus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_PARAMS = os.path.join(ROOT, "model", "params_tt.txt")
PART_SOURCES = ["rtl/rovcco_gray_counter.sv", "rtl/rovcco_dig.sv", "model/rovcco_model.sv",
                "benches/tb_rovcco_logic.sv"]
OFFSET_SIGMA_NA = 4.9          # untrimmed input-referred offset, the rss of the architecture's sources
UNIT_SPREAD = 0.10             # the part's DAC unit within +-10 % of the model's


def read_model_params(text):
    """it, ioff, iu and the k table (iin, k) of the model's parameter file."""
    values, k_rows = {}, []
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "corner":
            continue
        try:
            numbers = [float(w) for w in words[1:]]
        except ValueError:
            raise ValueError(f"model parameters, line {n}: {line!r}") from None
        if words[0] == "k" and len(numbers) == 2:
            k_rows.append(tuple(numbers))
        elif words[0] in ("it", "ioff", "iu") and len(numbers) == 1:
            values[words[0]] = numbers[0]
        elif words[0] != "f":
            raise ValueError(f"model parameters, line {n}: {line!r}")
    if "iu" not in values or values["iu"] <= 0 or len(k_rows) < 2:
        raise ValueError("model parameters: no DAC unit or no k table")
    values.setdefault("ioff", 0.0)
    values["k"] = k_rows
    return values


def k_at_zero(k_rows):
    """The V-I gain k at zero input, linear between the table's points as the model takes it."""
    x = np.array([r[0] for r in k_rows])
    k = np.array([r[1] for r in k_rows])
    return float(np.interp(0.0, x, k))


def part_parameters(text, offset_na, unit_ratio):
    """One part's copy of the model's parameter file: offset_na (input-referred) added to the model's own
    offset as ioff += 2 k(0) offset, and the DAC unit scaled by unit_ratio. Returns (text, ioff, iu, k(0))."""
    model = read_model_params(text)
    k0 = k_at_zero(model["k"])
    ioff = model["ioff"] + 2.0 * k0 * offset_na * 1e-9
    iu = model["iu"] * unit_ratio
    lines = [line for line in text.splitlines() if line.split()[:1] not in (["ioff"], ["iu"])]
    lines += [f"ioff {ioff:.9e}", f"iu {iu:.9e}"]
    return "\n".join(lines) + "\n", ioff, iu, k0


class LogicPart:
    """One part: the real-number model of the analog chain with rovcco_dig, one persistent vvp process
    (module tb_rovcco_part) driven over its standard input. Its input-referred offset is the model's own
    plus one drawn from N(0, offset_sigma_na), and its DAC unit the model's times one drawn from
    U(1 - unit_spread, 1 + unit_spread), both from `seed`; they go into the part's own copy of the
    parameter file, the offset as the V-I differential offset current ioff = offset x 2 k(0).

    dead = "ring": RINGN held low; "iref": no reference current. Use it in a with-block, or close() it."""

    def __init__(self, seed, params=MODEL_PARAMS, dead=None, offset_sigma_na=OFFSET_SIGMA_NA,
                 unit_spread=UNIT_SPREAD, work=None):
        if dead not in (None, "ring", "iref"):
            raise ValueError(f"dead {dead!r}: the logic part has ring and iref")
        rng = np.random.default_rng(seed)
        self.drawn_offset_na = float(rng.normal(0.0, offset_sigma_na))
        self.unit_ratio = float(rng.uniform(1.0 - unit_spread, 1.0 + unit_spread))
        with open(params) as f:
            text, self.ioff, self.iu, self.k0 = part_parameters(f.read(), self.drawn_offset_na, self.unit_ratio)
        self.offset_na = self.ioff / (2.0 * self.k0) * 1e9      # the part's whole input-referred offset
        self.step_na = self.iu / self.k0 * 1e9                    # one trim code, input-referred

        self.proc = None
        self.own_work = work is None
        self.work = tempfile.mkdtemp(prefix="rovcco_part_") if work is None else work
        os.makedirs(self.work, exist_ok=True)
        part_params = os.path.join(self.work, "params.txt")
        with open(part_params, "w") as f:
            f.write(text)

        # no with-block closes a part whose start fails: close it here
        try:
            vvp = os.path.join(self.work, "part.vvp")
            r = subprocess.run(["iverilog", "-g2012", "-s", "tb_rovcco_part", f'-DMODEL_PARAMS="{part_params}"',
                                "-o", vvp] + PART_SOURCES, cwd=ROOT, capture_output=True, text=True)
            if r.returncode != 0:
                raise RuntimeError(f"the part's simulation does not compile:\n{r.stdout}{r.stderr}")
            plusargs = {None: [], "ring": ["+stop_ringn"], "iref": ["+no_iref"]}[dead]
            self.proc = subprocess.Popen(["vvp", "-n", vvp] + plusargs, cwd=ROOT, stdin=subprocess.PIPE,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            self._expect("ready")
        except BaseException:
            self.close()
            raise

    def residual_na(self, code):
        """Input-referred offset left at trim code `code`, from the part's drawn offset and unit."""
        return self.offset_na + (code - 31.5) * self.step_na

    def _line(self):
        line = self.proc.stdout.readline()
        if not line:
            raise RuntimeError(f"the part's simulation ended (status {self.proc.wait()})")
        return line.strip()

    def _expect(self, want):
        line = self._line()
        if line != want:
            raise RuntimeError(f"the part's simulation answered {line!r}, not {want!r}")

    def _send(self, command):
        self.proc.stdin.write(command + "\n")
        self.proc.stdin.flush()

    def set_trim(self, code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
            raise ValueError(f"trim code {code!r}")
        self._send(f"trim {code}")
        self._expect(f"trim {code}")

    def force_zero_input(self):
        self._send("zero")
        self._expect("zero")

    def read_samples(self, n):
        self._send(f"read {n}")
        samples = []
        for _ in range(n):
            words = self._line().split()
            if len(words) != 4 or words[0] != "sample":
                raise RuntimeError(f"the part's simulation answered {' '.join(words)!r}, not a sample")
            # an unknown output bit prints as x or z and reaches the procedure as text, which it refuses
            samples.append(tuple(int(w) if w.isdigit() else w for w in words[1:]))
        return samples

    def close(self):
        if self.proc is not None and self.proc.poll() is None:
            try:
                self._send("quit")
                self.proc.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        if self.proc is not None:
            for pipe in (self.proc.stdin, self.proc.stdout):
                pipe.close()
        if self.own_work:
            shutil.rmtree(self.work, ignore_errors=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


EXIT_STATUS = {"": 0, "dead": 3, "range": 4, "residual": 5}


def missing_code_weights(code, step_na=2.5):
    """Bit weights (nA) of a DAC whose carry into `code` (a power of two) is one step too large, so that
    the code below it is missing."""
    if code < 2 or code >= m.TRIM_CODES or code & (code - 1):
        raise ValueError(f"--missing-code {code}: a carry needs a power of two from 2 to 32")
    return [step_na * ((1 << b) + (1 << b == code)) for b in range(m.TRIM_BITS)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    part = ap.add_mutually_exclusive_group(required=True)
    part.add_argument("--simulate", type=float, metavar="OFFSET_NA",
                      help="trim the simulated part with this input-referred offset (nA)")
    part.add_argument("--logic-part", type=int, metavar="SEED",
                      help="trim the model with rovcco_dig in Icarus, one part drawn from SEED")
    ap.add_argument("--gain", type=float, default=1.0, help="simulated part's gain, count/nA")
    ap.add_argument("--dead", choices=["ring", "iref", "valid_stuck"], help="simulate a dead channel")
    ap.add_argument("--missing-code", type=int, metavar="C",
                    help="simulated part's carry into code C (a power of two) one step too large")
    ap.add_argument("-n", type=int, default=N_AVG, help="samples averaged a code")
    a = ap.parse_args(argv)
    if a.logic_part is not None:
        if a.dead == "valid_stuck" or a.missing_code is not None:
            ap.error("--dead valid_stuck and --missing-code are a simulated part's; the logic part has "
                     "--dead ring and iref")
        dev = LogicPart(a.logic_part, dead=a.dead)
    else:
        try:
            weights = None if a.missing_code is None else missing_code_weights(a.missing_code)
        except ValueError as e:
            ap.error(str(e))
        dev = SimulatedPart(a.simulate, a.gain, dead=a.dead, weights_na=weights)
    try:
        trim = trim_part(dev, a.n)
    except DeadChannel as e:
        print(f"trim: dead channel, part rejected: {e}", file=sys.stderr)
        return EXIT_STATUS["dead"]
    finally:
        if isinstance(dev, LogicPart):
            dev.close()
    step = "" if math.isnan(trim.step) else f"local LSB step {trim.step:.3f} counts, "
    print(f"trim code {trim.code}, residual {trim.residual:+.3f} counts ({trim.residual_na:+.2f} nA at G0), "
          f"{step}averaging error {trim.error:.3f} counts, {len(trim.seen)} codes tried")
    if trim.reject:
        print(f"trim: part rejected ({trim.reject}): {trim.reason}", file=sys.stderr)
    else:
        print("trim: pass")
    return EXIT_STATUS[trim.reject]

if __name__ == "__main__":
    sys.exit(main())
