"""channel: the whole channel, transistors and logic, one ngspice process a level, both side by side."""

import argparse
import concurrent.futures
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import trim_bench as tb  # noqa: E402

ROOT = tb.ROOT
VVP = os.path.join(ROOT, "build", "rtl", "rovcco_cosim.vvp")
I_TEST_NA = 600.0
CM_TOL = 0.1                            # V, output common mode against VCM

# CLK rising edges (s) of each level: samples e1..e2 (discarded) and e2..e3 (measured, 1 ms). e4 and e5
# only move the counts out: the outputs after edge n hold the counts between edges n-3 and n-2.
# The +600 nA level starts from its operating point, already settled, so its discarded sample is 20 us long
# and the run half as long; the -600 nA level is the power-up, whose discarded millisecond holds the front
# end's settling and the counter wrap (design review R9).
EDGES = {"p600": (20e-6, 40e-6, 1.04e-3, 1.05e-3, 1.06e-3),
         "n600": (20e-6, 1.02e-3, 2.02e-3, 2.03e-3, 2.04e-3)}
T_READ = 4e-6                           # s after e4 and e5
T_TAIL = 7e-6                           # s from e5 to the end of the run
T_RST = 5e-6                            # RST_N release, operating-point level
T_RAMP = 10e-6                          # VDDA, IREF, TRIM and sensor ramp, power-up level
T_RST_PU = 15e-6                        # RST_N release after the ramp, power-up level
CNT_WRAP = 1500                         # counts from reset to the 14-bit wrap

# simulator settings
RELTOL = "1e-3"
MAX_STEP = "10n"

BENCH = """
* sensor: current source across the Randles cell; positive Iin flows out of the sensor into INP
IIN inn inp {sensor}
RS inp nrs 1k
RCT nrs inn 10meg
CDL nrs inn 100n
* supply through 1 Ohm; IREF 1 uA from a bench rail with 1 GOhm across the source
VSUP vsup 0 {rail}
RSUP vsup vdda 1
VREFS vref 0 {rail}
IREF vref iref {iref}
RREF vref iref 1G
* trim code 32 through 10 kOhm
VT5 vt5 0 {rail}
RT5 vt5 trim5 10k
RT4 0 trim4 10k
RT3 0 trim3 10k
RT2 0 trim2 10k
RT1 0 trim1 10k
RT0 0 trim0 10k
XDUT vdda 0 inp inn iref trim0 trim1 trim2 trim3 trim4 trim5 ringp ringn rovcco
* the logic's ring inputs (~10 fF + wire, estimated wire load)
CLP ringp 0 10f
CLN ringn 0 10f
* clock and reset from bench sources through 1 kOhm with 10 ns edges (2 fF estimated pin load)
VCLKS clks 0 pwl({clock})
RCLK clks clk 1k
CCLK clk 0 2f
VRSTS rsts 0 pwl(0 0 {t_rst:g} 0 {t_rst_end:g} {vdd:g})
RRST rsts rst_n 1k
CRST rst_n 0 2f
* the logic by d_cosim, one threshold at VDDA/2 on its inputs
AIN [clk rst_n ringp ringn] [dclk drst dringp dringn] adcm
.model adcm adc_bridge(in_low={vth:g} in_high={vth:g})
ADIG [dclk drst dringp dringn] [dvalid {dsum} {dcode}] rovcco_dig
* delay = 1 us: an output change (at a CLK edge) is scheduled at once; with the default 1 ns, d_cosim cuts
* the analog step back to the output time and a later rejected step can take SPICE time behind Icarus time
.model rovcco_dig d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1u
AOUT [dvalid {dsum} {dcode}] [valid {sum} {code}] dacm
.model dacm dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
"""

SUM_BITS = [f"s{b}" for b in range(14, -1, -1)]
CODE_BITS = [f"c{b}" for b in range(15, -1, -1)]


def clock_pwl(vdd, edges):
    pts = ["0 0"]
    for i, e in enumerate(edges):
        high = 0.5e-3 if i + 1 < len(edges) and edges[i + 1] - e > 0.5e-3 else 5e-6
        pts += [f"{e:.6g} 0", f"{e + 10e-9:.8g} {vdd:g}", f"{e + high:.6g} {vdd:g}", f"{e + high + 10e-9:.8g} 0"]
    return " ".join(pts)


def control(tag, vdd, max_step, powerup, edges):
    vth = vdd / 2
    ta, tb_ = edges[1], edges[2]
    reads = {"d": edges[3] + T_READ, "m": edges[4] + T_READ}
    c = ["set num_threads=1",
         "save v(ringp) v(ringn) v(xdut.outp) v(xdut.outn) v(xdut.vcm) v(valid) " +
         " ".join(f"v({b})" for b in SUM_BITS + CODE_BITS),
         f"tran {max_step} {edges[4] + T_TAIL:g} 0 {max_step}",
         "* a measure that does not run leaves its guard value, which no check accepts"]
    # ring periods over the measured window: first edge, tenth edge, then the last whole period in it
    for ring, r in (("ringp", "p"), ("ringn", "n")):
        c += [f"let {r}0 = -1", f"let {r}10 = -1", f"let {r}k = -1",
              f"meas tran {r}0 when v({ring})={vth:g} rise=1 from={ta:g}",
              f"meas tran {r}10 when v({ring})={vth:g} rise=11 from={ta:g}",
              f"let {r}np = floor(({tb_:g} - {r}0) / (({r}10 - {r}0) / 10)) - 1",
              f"meas tran {r}k when v({ring})={vth:g} rise=$&{r}np from={ta:g}"]
    for v in ("outp", "outn", "vcm"):
        c += [f"let {v} = -1", f"meas tran {v} avg v(xdut.{v}) from={ta:g} to={tb_:g}"]
    names = ["p0", "pk", "pnp", "n0", "nk", "nnp", "outp", "outn", "vcm"]
    for key, t in reads.items():
        for b in ["valid"] + SUM_BITS + CODE_BITS:
            n = f"{key}_{b}"
            c += [f"let {n} = -1", f"meas tran {n} find v({b}) at={t:.6g}"]
            names.append(n)
    c += ["let valid_rise = -1", "meas tran valid_rise when v(valid)=0.5 rise=1"]
    names.append("valid_rise")
    c += [f"echo rec {n} $&{n}" for n in names]
    if powerup:
        c += ["set wr_singlescale", "set wr_vecnames", f"wrdata {tag}_rings.txt v(ringp) v(ringn)"]
    c += ["rusage all"]
    return c, names


def deck(header, netlist, chain, vdd, level, reltol, max_step):
    """One level: (tag, text, record names). Level 'p600' starts from its operating point with the rings
    kicked by .ic; 'n600' is the power-up, with every source ramping from 0 and no .ic."""
    powerup = level == "n600"
    iin = (I_TEST_NA if level == "p600" else -I_TEST_NA) * 1e-9
    if powerup:
        ramp = f"pwl(0 0 {T_RAMP:g} {{}})"
        rail, iref, sensor = ramp.format(f"{vdd:g}"), ramp.format("1u"), ramp.format(f"{iin:g}")
        t_rst = T_RST_PU
    else:
        rail, iref, sensor, t_rst = f"{vdd:g}", "1u", f"{iin:g}", T_RST
    edges = EDGES[level]
    bench = BENCH.format(sensor=sensor, rail=rail, iref=iref, clock=clock_pwl(vdd, edges), t_rst=t_rst,
                         t_rst_end=t_rst + 10e-9, vdd=vdd, vth=vdd / 2, vvp=VVP,
                         dsum=" ".join("d" + b for b in SUM_BITS), dcode=" ".join("d" + b for b in CODE_BITS),
                         sum=" ".join(SUM_BITS), code=" ".join(CODE_BITS))
    tag = f"channel_{level}"
    ctl, names = control(tag, vdd, max_step, powerup, edges)
    lines = [f"* channel bench: {level}", header, f".include {netlist}", chain, bench]
    # reltol 1e-3 at a 10 ns step against [spice]'s 1e-4 at 20 ns: the same codes at tt in 60 % of the time;
    # 1e-3 at 20 ns moved CODE by up to 2.6 counts
    lines.append(f".options reltol={reltol}")
    if not powerup:
        lines.append(".ic v(xdut.xcco.xringp.n1)=0 v(xdut.xcco.xringp.n2)={vdd} "
                     "v(xdut.xcco.xringn.n1)=0 v(xdut.xcco.xringn.n2)={vdd}")
    lines += [".control", *ctl, ".endc", ".end"]
    return tag, "\n".join(lines) + "\n", names


def ring_frequency(r, ring, window):
    """Mean frequency over the measured window from the first and the last whole period in it."""
    t0, tk, n = r[f"{ring}0"], r[f"{ring}k"], r[f"{ring}np"]
    if not (window[0] <= t0 < tk <= window[1] and n > 100):
        raise m.MeasureError(f"ring {ring.upper()}: edges {t0:.6g} .. {tk:.6g} s ({n:.0f}) outside the window")
    return (n - 1) / (tk - t0)


def level_figures(log_text, names, vdd, edges, wrap):
    """CODE, SUM and VALID at both reads and the ring frequencies of one level. wrap: the level must carry
    the faster ring's counter across the 14-bit wrap inside its measured sample (design review R9)."""
    r = m.read_records(log_text, names)
    window = (edges[1], edges[2])
    fp, fn = ring_frequency(r, "p", window), ring_frequency(r, "n", window)
    m.check_ring_sum(fp, fn)
    m.check_common_mode(r["outp"], r["outn"], r["vcm"], CM_TOL)
    out = {"fp": fp, "fn": fn}
    for key in ("d", "m"):
        out[f"valid_{key}"] = m.word_from_bits([r[f"{key}_valid"]], signed=False)
        out[f"code_{key}"] = m.word_from_bits([r[f"{key}_{b}"] for b in CODE_BITS], signed=True)
        out[f"sum_{key}"] = m.word_from_bits([r[f"{key}_{b}"] for b in SUM_BITS], signed=False)
    out["valid_rise"] = r["valid_rise"]
    if wrap and not edges[1] * max(fp, fn) < CNT_WRAP < edges[2] * max(fp, fn):
        raise m.MeasureError(f"no counter crosses the wrap in the measured sample: rings at {fp:.4g} and "
                             f"{fn:.4g} Hz")
    return out


def powerup_figures(path, vdd, fig, edges):
    """When both rings run, when VALID first rises, and when the first VALID code within one count of the
    measured one comes out (s)."""
    d = np.loadtxt(path, skiprows=1, ndmin=2) if os.path.exists(path) else None
    if d is None or d.ndim != 2 or d.shape[1] != 3 or d.shape[0] < 1000:
        raise m.MeasureError(f"power-up record {path} missing or garbled")
    t, rp, rn = d.T
    run = max(m.running_since(m.rising_crossings(t, rp, vdd / 2), 1 / fig["fp"]),
              m.running_since(m.rising_crossings(t, rn, vdd / 2), 1 / fig["fn"]))
    rise = fig["valid_rise"]
    if not edges[3] < rise < edges[4] and not edges[4] < rise < edges[4] + T_TAIL:
        raise m.MeasureError(f"VALID first rose at {rise:.6g} s, after no edge that moves a sample out")
    if rise > edges[4] or abs(fig["code_d"] - fig["code_m"]) <= m.LSB_PER_COUNT:
        return run, rise, rise
    # the first valid code is more than a count off: the measured sample's code comes out after e5, as late
    # after e5 as VALID rose after e4
    return run, rise, rise + edges[4] - edges[3]


def cost(log_text):
    pts = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    sec = re.search(r"Transient analysis time\s*=\s*([\d.]+)", log_text)
    return (int(pts.group(1)) if pts else -1), (float(sec.group(1)) if sec else -1.0)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--reltol", default=RELTOL)
    ap.add_argument("--max-step", default=MAX_STEP)
    args = ap.parse_args(argv)
    t_start = time.time()
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    except KeyError as e:
        print(f"channel bench: {e.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return 2
    try:
        if not os.path.exists(VVP):
            raise tb.BenchError(f"{VVP} is missing (make rtl)")
        header = open(env["SIGNOFF_HEADER"]).read()
        netlist = os.path.abspath(env["SIGNOFF_NETLIST"])
        workdir = os.path.abspath(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        chain = tb.chain_text(netlist)
        decks = [deck(header, netlist, chain, vdd, level, args.reltol, args.max_step) for level in ("p600", "n600")]
        for tag, _, _ in decks:
            for f in (f"{tag}.log", f"{tag}_rings.txt"):
                if os.path.exists(os.path.join(workdir, f)):
                    os.remove(os.path.join(workdir, f))
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(tb.run_deck, text, tag, workdir) for tag, text, _ in decks]
            for j in jobs:
                j.result()
        fig = {}
        for (tag, _, names), level in zip(decks, ("p600", "n600")):
            text = open(os.path.join(workdir, f"{tag}.log")).read()
            try:
                f = level_figures(text, names, vdd, EDGES[level], wrap=level == "n600")
                if not f["valid_m"]:
                    raise m.MeasureError("VALID low at the measured read")
            except m.MeasureError as e:
                raise m.MeasureError(f"{tag}: {e}") from None
            fig[level] = f
            pts, sec = cost(text)
            print(f"  {level}: CODE {f['code_m']} (discarded sample {f['code_d']}), SUM {f['sum_m']}, "
                  f"VALID {f['valid_d']} {f['valid_m']}, fP {f['fp'] / 1e6:.5f} MHz, fN {f['fn'] / 1e6:.5f} MHz, "
                  f"{pts} time points in {sec:.0f} s")
        pu = fig["n600"]
        t_run, t_valid, t_code = powerup_figures(os.path.join(workdir, "channel_n600_rings.txt"), vdd, pu,
                                                 EDGES["n600"])
        gain = m.channel_gain_cpn(fig["p600"]["code_m"], fig["n600"]["code_m"], I_TEST_NA)
        ring_ratio = ((fig["p600"]["fp"] - fig["p600"]["fn"]) / (fig["p600"]["fp"] + fig["p600"]["fn"]) -
                      (pu["fp"] - pu["fn"]) / (pu["fp"] + pu["fn"])) / (2 * I_TEST_NA)
    except (tb.BenchError, m.MeasureError, OSError, ValueError) as e:
        print(f"channel bench: {e}", file=sys.stderr)
        return 1
    print(f"gain_cpn = {gain:.5f}")
    for level in ("p600", "n600"):
        print(f"code_{level} = {fig[level]['code_m']}")
        print(f"sum_{level} = {fig[level]['sum_m']}")
        print(f"valid_{level} = {fig[level]['valid_m']}")
    print(f"ratio_per_na = {gain / m.S0:.5e}")
    print(f"ring_ratio_per_na = {ring_ratio:.5e}")
    print(f"powerup_rings_us = {t_run * 1e6:.1f}")
    print(f"powerup_valid_us = {t_valid * 1e6:.1f}")
    print(f"powerup_code_us = {t_code * 1e6:.1f}")
    print(f"  {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
