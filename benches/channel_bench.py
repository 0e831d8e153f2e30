"""channel: the whole channel at +-600 nA, one ngspice run a level side by side, its edges replayed into the logic."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import measure as m  # noqa: E402
import simulation as sim  # noqa: E402

ROOT = sim.ROOT
RTL = ["rtl/rovcco_gray_counter.sv", "rtl/rovcco_dig.sv", "benches/tb_channel_replay.sv"]
WAVES = ("clk", "rst_n", "ringp", "ringn")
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
"""



def clock_pwl(vdd, edges):
    pts = ["0 0"]
    for i, e in enumerate(edges):
        high = 0.5e-3 if i + 1 < len(edges) and edges[i + 1] - e > 0.5e-3 else 5e-6
        pts += [f"{e:.6g} 0", f"{e + 10e-9:.8g} {vdd:g}", f"{e + high:.6g} {vdd:g}", f"{e + high + 10e-9:.8g} 0"]
    return " ".join(pts)


def control(tag, max_step, edges, vth):
    ta, tb_ = edges[1], edges[2]
    c = ["set num_threads=1",
         "save " + " ".join(f"v({w})" for w in WAVES) + " v(xdut.outp) v(xdut.outn) v(xdut.vcm)",
         f"tran {max_step} {edges[4] + T_TAIL:g} 0 {max_step}",
         "* a measure that does not run leaves its guard value, which no check accepts"]
    # ring periods over the measured window: first edge, 51st edge, then a whole period near the window's end.
    # The count is sized from the first 50 periods less 1 %, because a ring that drifts by 0.1 % over the
    # window (1283 periods at fast) would otherwise put the last edge past it.
    for ring, r in (("ringp", "p"), ("ringn", "n")):
        c += [f"let {r}0 = -1", f"let {r}50 = -1", f"let {r}k = -1",
              f"meas tran {r}0 when v({ring})={vth:g} rise=1 from={ta:g}",
              f"meas tran {r}50 when v({ring})={vth:g} rise=51 from={ta:g}",
              f"let {r}np = floor(0.99 * ({tb_:g} - {r}0) / (({r}50 - {r}0) / 50)) - 1",
              f"meas tran {r}k when v({ring})={vth:g} rise=$&{r}np from={ta:g}"]
    for v in ("outp", "outn", "vcm"):
        c += [f"let {v} = -1", f"meas tran {v} avg v(xdut.{v}) from={ta:g} to={tb_:g}"]
    names = ["p0", "pk", "pnp", "n0", "nk", "nnp", "outp", "outn", "vcm"]
    c += [f"echo rec {n} $&{n}" for n in names]
    # every accepted time point of the logic's four inputs, for the replay
    c += ["set wr_singlescale", "set wr_vecnames", f"wrdata {tag}_waves.txt " + " ".join(f"v({w})" for w in WAVES),
          "rusage all"]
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
                         t_rst_end=t_rst + 10e-9, vdd=vdd)
    tag = f"channel_{level}"
    ctl, names = control(tag, max_step, edges, vdd / 2)
    lines = [f"* channel bench: {level}", header, f".include {netlist}", chain, bench]
    # reltol 1e-3 at a 10 ns step against [spice]'s 1e-4 at 20 ns: the same codes at tt in 60 % of the time;
    # 1e-3 at 20 ns moved CODE by up to 2.6 counts
    lines.append(f".options reltol={reltol}")
    if not powerup:
        lines.append(".ic v(xdut.xcco.xringp.n1)=0 v(xdut.xcco.xringp.n2)={vdd} "
                     "v(xdut.xcco.xringn.n1)=0 v(xdut.xcco.xringn.n2)={vdd}")
    lines += [".control", *ctl, ".endc", ".end"]
    return tag, "\n".join(lines) + "\n", names


# ---------------------------------------------------------------- replay of the edges into the logic

def read_waves(path):
    """(time, {input: waveform}) from a level's wrdata record of the logic's four inputs."""
    d = m.load_columns(path, 1 + len(WAVES), 1000, "waveform record")
    return d[:, 0], {w: d[:, i + 1] for i, w in enumerate(WAVES)}


def logic_edges(t, v, level):
    """(times, new logic values) of every crossing of level, linearly interpolated, alternating by
    construction, and the logic value at t[0]."""
    t = m._finite_array(t, "time")
    v = m._finite_array(v, "waveform")
    if t.shape != v.shape or np.any(np.diff(t) <= 0):
        raise m.MeasureError("waveform: time not increasing or not as long as the waveform")
    high = v >= level
    i = np.nonzero(high[1:] != high[:-1])[0]
    frac = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i]), high[i + 1].astype(int), int(high[0])


def replay_events(t, waves, level, reads):
    """Lines "TIME_NS NAME VALUE" for the replay testbench, in time order: each input's value at the start,
    then every edge of the four inputs, and a read of CODE, SUM and VALID at each time in reads {name: s}."""
    ev = []
    for w in WAVES:
        times, values, first = logic_edges(t, waves[w], level)
        ev.append((0.0, w, first))
        ev += [(x * 1e9, w, int(b)) for x, b in zip(times, values)]
    ev += [(x * 1e9, f"read_{name}", 0) for name, x in reads.items()]
    ev.sort(key=lambda e: e[0])
    return "".join(f"{x:.6f} {n} {b}\n" for x, n, b in ev)


def compile_replay(workdir):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise sim.BenchError(f"{tool} is missing")
    vvp = os.path.join(workdir, "replay.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, p) for p in RTL],
                       capture_output=True, text=True)
    if r.returncode:
        raise sim.BenchError(f"iverilog failed: {r.stderr.strip()}")
    return vvp


def replay(vvp, workdir, tag, events):
    """Run rovcco_dig on the recorded edges: {d_code, d_sum, d_valid, m_..., valid_rise} (valid_rise in s,
    -1 when VALID never rose)."""
    ev_path = os.path.join(workdir, f"{tag}_events.txt")
    with open(ev_path, "w") as f:
        f.write(events)
    r = subprocess.run(["vvp", "-n", vvp, f"+events={ev_path}"], capture_output=True, text=True, timeout=300)
    with open(os.path.join(workdir, f"{tag}_replay.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode or "done" not in r.stdout.split():
        raise sim.BenchError(f"the replay of {tag} failed (exit {r.returncode}): {(r.stdout + r.stderr)[-300:]}")
    names = [f"{k}_{q}" for k in ("d", "m") for q in ("code", "sum", "valid")] + ["valid_rise"]
    rec = m.read_records(r.stdout, names)
    rec["valid_rise"] = rec["valid_rise"] * 1e-9 if rec["valid_rise"] >= 0 else -1.0
    return rec


def ring_frequency(r, ring, window):
    """Mean frequency over the measured window from the first and the last whole period in it."""
    t0, tk, n = r[f"{ring}0"], r[f"{ring}k"], r[f"{ring}np"]
    if not (window[0] <= t0 < tk <= window[1] and n > 100):
        raise m.MeasureError(f"ring {ring.upper()}: edges {t0:.6g} .. {tk:.6g} s ({n:.0f}) outside the window")
    return (n - 1) / (tk - t0)


def level_figures(log_text, names, logic, edges, wrap):
    """CODE, SUM and VALID at both reads (logic: the replay's records) and the ring frequencies of one level.
    wrap: the level must carry the faster ring's counter across the 14-bit wrap inside its measured sample
    (design review R9)."""
    r = m.read_records(log_text, names)
    window = (edges[1], edges[2])
    fp, fn = ring_frequency(r, "p", window), ring_frequency(r, "n", window)
    m.check_ring_sum(fp, fn)
    m.check_common_mode(r["outp"], r["outn"], r["vcm"], CM_TOL)
    out = {"fp": fp, "fn": fn, "valid_rise": logic["valid_rise"]}
    for key in ("d", "m"):
        for q in ("code", "sum", "valid"):
            v = logic[f"{key}_{q}"]
            if v != int(v):
                raise m.MeasureError(f"{q.upper()} read {v} is not a whole number")
            out[f"{q}_{key}"] = int(v)
    if wrap and not edges[1] * max(fp, fn) < CNT_WRAP < edges[2] * max(fp, fn):
        raise m.MeasureError(f"no counter crosses the wrap in the measured sample: rings at {fp:.4g} and "
                             f"{fn:.4g} Hz")
    return out


def powerup_figures(t, waves, vdd, fig, edges):
    """When both rings run, when VALID first rises, and when the first VALID code within one count of the
    measured one comes out (s)."""
    rp, rn = waves["ringp"], waves["ringn"]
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
        header, netlist, workdir, env = sim.signoff_env("SIGNOFF_VDD")
        vdd = float(env["SIGNOFF_VDD"])
        chain = sim.chain_text(netlist)
        decks = [deck(header, netlist, chain, vdd, level, args.reltol, args.max_step) for level in ("p600", "n600")]
        for tag, _, _ in decks:
            for f in (f"{tag}.log", f"{tag}_waves.txt", f"{tag}_events.txt", f"{tag}_replay.log"):
                if os.path.exists(os.path.join(workdir, f)):
                    os.remove(os.path.join(workdir, f))
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(sim.run_deck, text, tag, workdir) for tag, text, _ in decks]
            for j in jobs:
                j.result()
        vvp = compile_replay(workdir)
        fig, waves = {}, {}
        for (tag, _, names), level in zip(decks, ("p600", "n600")):
            text = open(os.path.join(workdir, f"{tag}.log")).read()
            try:
                t, w = read_waves(os.path.join(workdir, f"{tag}_waves.txt"))
                waves[level] = (t, w)
                e = EDGES[level]
                logic = replay(vvp, workdir, tag, replay_events(t, w, vdd / 2, {"d": e[3] + T_READ, "m": e[4] + T_READ}))
                f = level_figures(text, names, logic, e, wrap=level == "n600")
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
        t_run, t_valid, t_code = powerup_figures(*waves["n600"], vdd, pu, EDGES["n600"])
        gain = m.channel_gain_cpn(fig["p600"]["code_m"], fig["n600"]["code_m"], I_TEST_NA)
        ring_ratio = ((fig["p600"]["fp"] - fig["p600"]["fn"]) / (fig["p600"]["fp"] + fig["p600"]["fn"]) -
                      (pu["fp"] - pu["fn"]) / (pu["fp"] + pu["fn"])) / (2 * I_TEST_NA)
    except (sim.BenchError, m.MeasureError, OSError, ValueError) as e:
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
