"""trim: the signoff command bench for the offset and trim rows (one corner, one mismatch sample a call).

What it runs (the architecture, section Offset and trim; design review R7, R11, R20):
  1. At 27 C and 1.8 V, on the sample's own process and mismatch, it searches the trim code by successive
     approximation (tools/measure.search_code): zero input, offset read from the static ring frequencies
     of the whole analog chain (cells/rovcco.spice: bias, frontend, trim_dac, cco), one transient a code.
  2. At the corner's own temperature and supply it measures, in one ngspice run: +600 and -600 nA at the
     found code (the gain of this run, count/nA), the offset at the found code, the offsets at codes 0 and
     63 (cover), at the six single-bit codes (bit weights) and at both codes of each major carry (15/16,
     31/32, 47/48). Every offset is referred to the input through that gain.
  3. Steps between two measured codes are taken directly (the major carries, which decide the step row);
     the others come from the bit weights by superposition (tools/measure.mixed_steps). The superposition
     check (bit weights against the full-range change, within 0.2 mean steps) only warns: a sample whose
     weights miss by more still has its deciding steps measured.
Prints: offset_na, cover_na, step_na (locked figure names), code (the code found), gain_cpn, step_code (the
lower code of the largest step) and superposition_na (the weights' error), and which source set the step.

Mismatch across runs: the search runs and the corner run are fresh ngspice runs of the same header
(models, corner, `.option seed`) and the same netlist in the same order; only `.temp` and `.param vdd`
differ. The kit draws mismatch with AGAUSS when the netlist is parsed, so the same seed and netlist give
the same draw. Checked with scratch runs of this bench's own decks under signoff's start-up file
(SPICE_USERINIT_DIR, ngbehavior=hsa), slow corner, mismatch sample 3: the delvto of three devices (a DAC
source, the two rings' PMOS copies) agreed to ten digits between fresh runs at 27 C / 1.8 V and at
-40 C / 1.62 V, and with or without alterparam + reset; code 32 at 27 C / 1.8 V read +1.098 counts with no
reset, one reset and two resets, as in the bench's own search run. Plain ngspice without that start-up
file draws a different sample from the same deck, so scratch runs must set SPICE_USERINIT_DIR as signoff
does. `--check-draw` repeats the check here: code 32 at 27 C / 1.8 V in two fresh runs must agree.

Every level checks, before its figures are used, the TIA output common mode (|(OUTP + OUTN)/2 - VCM| <
0.1 V) and the ring sum (SUM within +-50 % of its design value, each ring at least SUM_NOM / 8 a sample);
a failed check, a failed simulation or a missing record exits non-zero with no figure (R11).

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_SEED. Starts in the repo root.
"""

import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import measure as m  # noqa: E402
from simulation import CM_TOL, BenchError, chain_text, run_deck, signoff_env  # noqa: E402

SEARCH_TEMP, SEARCH_VDD = 27.0, 1.8     # the single trim: 27 C, 1.8 V
I_TEST_NA = 600.0                       # gain from +-600 nA in the same run (R7)
# Timing: the chain starts at its .op and the rings from the .ic kick at their steady period (tt runs:
# the first period within 0.01 % of the rest), so 1 us is skipped and ~7 periods at 0.7 MHz are averaged;
# the period jitter of the integration (~0.2 ns) then moves a code by ~0.03 counts. At +-600 nA the slow
# ring (~0.35 MHz at tt, 0.31 MHz at slow) makes 6 edges in 20 us.
T_SETTLE = 1e-6                         # s
T_STOP = 12e-6                          # s, zero-input levels with no reference frequency yet
T_STOP_FS = 21e-6                       # s, +-600 nA levels
T_STEP = 10e-9                          # s: tran step (maximum step)
MAJOR_CARRIES = ((15, 16), (31, 32), (47, 48))  # bit 4 and bit 5 carries, measured directly (R20)


def header_at(header_text, temp, vdd):
    """The sample's header (models, corner, seed) with its temperature and supply set to temp, vdd."""
    h, n1 = re.subn(r"^\s*\.temp\s+\S+", f".temp {temp:g}", header_text, flags=re.M | re.I)
    h, n2 = re.subn(r"^\s*\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", h, flags=re.M | re.I)
    if n1 != 1 or n2 != 1:
        raise BenchError("header: expected one .temp and one .param vdd line")
    return h


# ---------------------------------------------------------------- deck

BENCH = """
* sensor: the input current source across the Randles cell between INP and INN (positive Iin flows out
* of the sensor into INP)
.param iin=0
IIN inn inp {iin}
RS inp nrs 1k
RCT nrs inn 10meg
CDL nrs inn 100n
* supply through 1 Ohm; IREF 1 uA from a bench rail with 1 GOhm across the source
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
VREFS vref 0 {vdd}
IREF vref iref 1u
RREF vref iref 1G
* trim code: static levels through 10 kOhm (set by alter before each run)
VT0 vt0 0 0
VT1 vt1 0 0
VT2 vt2 0 0
VT3 vt3 0 0
VT4 vt4 0 0
VT5 vt5 0 0
RT0 vt0 trim0 10k
RT1 vt1 trim1 10k
RT2 vt2 trim2 10k
RT3 vt3 trim3 10k
RT4 vt4 trim4 10k
RT5 vt5 trim5 10k
XDUT vdda 0 inp inn iref trim0 trim1 trim2 trim3 trim4 trim5 ringp ringn rovcco
* the digital inputs the rings drive (~10 fF + wire, estimated wire load)
CLP ringp 0 10f
CLN ringn 0 10f
* kick: each ring started away from its metastable point
.ic v(xdut.xcco.xringp.n1)=0 v(xdut.xcco.xringp.n2)={vdd} v(xdut.xcco.xringn.n1)=0 v(xdut.xcco.xringn.n2)={vdd}
"""


def deck(header_text, netlist_path, chain, vdd, jobs, tag):
    """One ngspice deck running `jobs` [(label, code, iin_na, t_stop)], each a transient from its own .op,
    written to {tag}_{label}.txt (time and voltage columns)."""
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "save v(ringp) v(ringn) v(xdut.outp) v(xdut.outn) v(xdut.vcm)"]
    for label, code, iin_na, t_stop in jobs:
        if not 0 <= code <= 63:
            raise BenchError(f"trim code {code} out of range")
        # alterparam + reset rebuild the circuit from the deck, so the trim sources are set after them
        ctl.append(f"alterparam iin = {iin_na * 1e-9:.6e}")
        ctl.append("reset")
        for b in range(6):
            ctl.append(f"alter vt{b} dc = {vdd if (code >> b) & 1 else 0:g}")
        ctl.append(f"tran {T_STEP:g} {t_stop:g} 0 {T_STEP:g}")
        ctl.append(f"wrdata {tag}_{label}.txt v(ringp) v(ringn) v(xdut.outp) v(xdut.outn) v(xdut.vcm)")
        ctl.append("destroy all")
    return "\n".join([
        f"* trim bench: {tag}",
        header_text,
        f".include {netlist_path}",
        chain,
        BENCH,
        ".control",
        *ctl,
        ".endc",
        ".end",
    ]) + "\n"


def read_level(path, vdd):
    """Ring frequencies and output common mode from one level's record; raises on anything wrong."""
    d = m.load_columns(path, 6, 100, "level record")
    t, rp, rn, op, on, vcm = d.T
    w = t >= T_SETTLE
    name = os.path.basename(path)
    try:
        fp = m.mean_frequency(m.rising_crossings(t[w], rp[w], vdd / 2))
    except m.MeasureError as e:
        raise m.MeasureError(f"{name}: RINGP: {e}") from None
    try:
        fn = m.mean_frequency(m.rising_crossings(t[w], rn[w], vdd / 2))
    except m.MeasureError as e:
        raise m.MeasureError(f"{name}: RINGN: {e}") from None
    try:
        m.check_ring_sum(fp, fn)
        m.check_common_mode(op[w].mean(), on[w].mean(), vcm[w].mean(), CM_TOL)
    except m.MeasureError as e:
        raise m.MeasureError(f"{name}: {e}") from None
    return fp, fn


class Sample:
    """One corner and mismatch sample: decks share the header (process, seed) and the netlist."""

    def __init__(self, header_text, netlist_path, workdir):
        self.header = header_text
        self.netlist = netlist_path
        self.dir = workdir
        self.chain = chain_text(netlist_path)
        self.runs = 0
        self.measured = {}
        self.ring_ref = {}      # (temp, vdd): the slower ring of the first zero-input level there

    def length(self, temp, vdd, iin):
        """Record length of a level: 21 us at +-600 nA; at zero input, enough periods of the slower ring
        of this condition's first level (12 us until one has run; the SUM window's floor fits in 12 us)."""
        if iin:
            return T_STOP_FS
        if (temp, vdd) not in self.ring_ref:
            return T_STOP
        return m.record_length(self.ring_ref[(temp, vdd)], T_SETTLE, T_STOP)

    def levels(self, temp, vdd, points, tag):
        """Codes (counts) at the points [(trim code, iin nA)] at temp, vdd: {(code, iin): counts}. Points
        already measured at the same temp and vdd in this sample are not run again; the rest run in one
        ngspice run."""
        todo = []
        for code, iin in points:
            if (temp, vdd, code, iin) not in self.measured and (code, iin) not in todo:
                todo.append((code, iin))
        if todo:
            self.runs += 1
            jobs = [(f"c{code}_{'p' if iin > 0 else 'n' if iin < 0 else 'z'}", code, iin,
                     self.length(temp, vdd, iin)) for code, iin in todo]
            for label, _, _, _ in jobs:
                p = os.path.join(self.dir, f"{tag}_{label}.txt")
                if os.path.exists(p):
                    os.remove(p)
            run_deck(deck(header_at(self.header, temp, vdd), self.netlist, self.chain, vdd, jobs, tag),
                     tag, self.dir)
            for label, code, iin, t_stop in jobs:
                fp, fn = read_level(os.path.join(self.dir, f"{tag}_{label}.txt"), vdd)
                c = m.ratio_code(fp, fn)
                self.measured[(temp, vdd, code, iin)] = c
                if not iin:
                    self.ring_ref.setdefault((temp, vdd), min(fp, fn))
                print(f"  {tag}: {temp:g} C, {vdd:g} V, trim {code}, iin {iin:+.0f} nA: fP {fp / 1e6:.5f} MHz, "
                      f"fN {fn / 1e6:.5f} MHz, code {c:+.3f} counts ({t_stop * 1e6:.1f} us)")
        return {(code, iin): self.measured[(temp, vdd, code, iin)] for code, iin in points}


def trim(sample, corner_temp, corner_vdd):
    # 1. search at 27 C, 1.8 V, zero input: the code's sign is the offset's sign (gain > 0)
    def at_code(c):
        return sample.levels(SEARCH_TEMP, SEARCH_VDD, [(c, 0.0)], f"search_c{c}")[(c, 0.0)]
    code, res_counts, seen = m.search_code(at_code)
    print(f"  search at {SEARCH_TEMP:g} C, {SEARCH_VDD:g} V: code {code}, residual {res_counts:+.3f} counts "
          f"({len(seen)} codes)")

    # 2. at the corner: gain, offset, cover, bit weights and the major carries in one run
    single = [1 << b for b in range(m.TRIM_BITS)]
    zero_codes = [code, 0, m.TRIM_CODES - 1] + single + [c for pair in MAJOR_CARRIES for c in pair]
    pts = [(code, +I_TEST_NA), (code, -I_TEST_NA)] + [(c, 0.0) for c in dict.fromkeys(zero_codes)]
    # the gain and the found code first: the found code's level sets the record length of the rest
    sample.levels(corner_temp, corner_vdd, pts[:3], "corner")
    r = sample.levels(corner_temp, corner_vdd, pts, "corner_codes")
    g = m.gain_cpn(r[(code, I_TEST_NA)], r[(code, -I_TEST_NA)], I_TEST_NA, -I_TEST_NA)
    off = {c: m.offset_na(r[(c, 0.0)], g) for c in dict.fromkeys(zero_codes)}
    top = m.TRIM_CODES - 1
    cover = m.cover_na(off[0], off[top])
    w = m.bit_weights(off[0], [off[c] for c in single])

    # 3. steps: measured where both codes ran, from the bit weights elsewhere
    steps = m.mixed_steps(off, w)
    from_weights = m.steps_from_weights(w)
    for c, s, _ in steps:
        if (c, c + 1) in MAJOR_CARRIES:
            print(f"  step {c} -> {c + 1}: {s:.3f} nA measured, {from_weights[c]:.3f} nA from the bit weights")
    worst_code, step, worst_source = m.worst_step(steps)
    step = abs(step)
    print(f"  largest step: {worst_code} -> {worst_code + 1}, {step:.3f} nA, {worst_source}")

    sup_err = m.superposition_error(w, off[0], off[top])
    print(f"  bit weights (nA): {' '.join(f'{x:.3f}' for x in w)}; superposition error {sup_err:+.3f} nA")
    if not m.superposition_holds(sup_err, off[0], off[top]):
        # only the steps from the weights rely on superposition; the carries that decide the row do not
        print(f"  warning: the bit weights miss the full-range change by {sup_err:+.3f} nA, more than 0.2 mean "
              "steps; the steps taken from the weights are estimates")
    return {"offset_na": off[code], "cover_na": cover, "step_na": step, "code": code, "gain_cpn": g,
            "step_code": worst_code, "superposition_na": sup_err}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    t0 = time.time()
    try:
        header, netlist, workdir, env = signoff_env("SIGNOFF_TEMP", "SIGNOFF_VDD")
        sample = Sample(header, netlist, workdir)
        temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
        if "--check-draw" in argv:
            a = sample.levels(SEARCH_TEMP, SEARCH_VDD, [(32, 0.0)], "draw_a")[(32, 0.0)]
            sample.measured.clear()
            sample.ring_ref.clear()
            b = sample.levels(SEARCH_TEMP, SEARCH_VDD, [(32, 0.0)], "draw_b")[(32, 0.0)]
            sample.measured.clear()
            sample.ring_ref.clear()
            print(f"  same draw in two fresh runs: code {a:+.4f} and {b:+.4f} counts")
            if abs(a - b) > 0.01:
                raise BenchError("two fresh runs of the same sample differ: the draw is not repeated")
        fig = trim(sample, temp, vdd)
    except (BenchError, m.MeasureError, OSError) as e:
        print(f"trim bench: {e}", file=sys.stderr)
        return 1
    for k in ("offset_na", "cover_na", "step_na", "gain_cpn", "superposition_na"):
        print(f"{k} = {fig[k]:.4f}")
    print(f"code = {fig['code']}")
    print(f"step_code = {fig['step_code']}")
    print(f"  {sample.runs} ngspice runs, {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
