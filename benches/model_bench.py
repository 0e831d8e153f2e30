"""model: the real-number model against the transistors at one corner (gain_err_pct, sndr_db)."""

import concurrent.futures
import os
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import measure as m  # noqa: E402
import simulation as sim  # noqa: E402

ROOT = sim.ROOT
RTL = ["rtl/rovcco_gray_counter.sv", "rtl/rovcco_dig.sv"]
MODEL = ["model/rovcco_model.sv", "benches/tb_rovcco_model.sv"]

I_FS_NA = 600.0
FE_POINTS_NA = (150.0, 300.0, 450.0, 600.0)        # front-end sweep, each sign from zero outwards
RING_ICTRL_UA = (4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0)
DELVTO = 0.01                                       # V, gate shift for the ring's sensitivities
IU_NOM = 18.5e-9                                    # A, DAC unit for the front end's load
IT_NOM = 10.0e-6                                    # A, V-I share for the DAC's load
V_RING_NODE = 0.8                                   # V, mirror outputs held near the ring's virtual ground
CM_TOL_DC = 0.05                                    # V, output common mode against VCM at each static input
STAGES = 3                                          # inverters a ring
IR_IDLE = 2.65e-6                                   # A, the ring's own current at zero input (ICTRL / 4)

FS = 1000.0
TONE_HZ = 1.0
TONE_SAMPLES = 10000                                # 10 s: ten tone periods, 0.1 Hz bins
BAND = (0.1, 10.0)
NOISE_SEED = 7
N_SETTLE = 4

# ---------------------------------------------------------------- decks

SUPPLY = """
VSUP vsup 0 {vdd}
RSUP vsup vdda 1
VREFS vref 0 {vdd}
IREF vref iref 1u
RREF vref iref 1G
"""

SENSOR = """
IIN inn inp {iin}
RS inp nrs 1k
RCT nrs inn 10meg
CDL nrs inn 100n
"""

MIRRORS = """
VMP {p} icpm 0
VMN {n} icnm 0
XRMP vdda 0 icpm iop ring_mirror
XRMN vdda 0 icnm ion ring_mirror
VOP iop 0 {vring}
VON ion 0 {vring}
"""


def frontend_deck(vdd):
    """Front end and bias, the V-I drains into the ring mirrors with the DAC's common share beside them."""
    c = ["set num_threads=1", "op"]
    names = []
    for sign, tag in ((1, "u"), (-1, "d")):
        pts = [0.0] + [sign * x for x in FE_POINTS_NA]
        c.append(f"dc IIN 0 {pts[-1] * 1e-9:g} {sign * FE_POINTS_NA[0] * 1e-9:g}")
        c += ["let fe_p = vmp#branch", "let fe_n = vmn#branch",
              "let fe_cm = (v(outp) + v(outn)) / 2 - v(vcm)"]
        for j, x in enumerate(pts):
            for q in ("p", "n", "cm"):
                name = f"fe_{tag}{j}_{q}"
                c += [f"let r = fe_{q}[{j}]", f"echo rec {name} $&r"]
                names.append(name)
    body = (SUPPLY.format(vdd=vdd) + SENSOR.format(iin=0) +
            "XB vdda 0 iref vbp vcm bias\n"
            "XF vdda 0 inp inn outp outn icp icn vcm vbp frontend\n" +
            MIRRORS.format(p="icp", n="icn", vring=V_RING_NODE) +
            f"IDP vdda icpm {31.5 * IU_NOM:g}\nIDN vdda icnm {31.5 * IU_NOM:g}\n")
    return body, c, names


def dac_deck(vdd):
    """The trim DAC into the ring mirrors, with the V-I share beside it: op at codes 32, 0 and 63."""
    trim = "\n".join(f"VT{b} t{b} 0 0" for b in range(6))
    body = (SUPPLY.format(vdd=vdd) + "XB vdda 0 iref vbp vcm bias\n" + trim + "\n" +
            "XD vdda 0 t0 t1 t2 t3 t4 t5 dp dn iref trim_dac\n" +
            MIRRORS.format(p="dp", n="dn", vring=V_RING_NODE) +
            f"IVP vdda icpm {IT_NOM:g}\nIVN vdda icnm {IT_NOM:g}\n")
    c = ["set num_threads=1"]
    names = []
    for code in (32, 0, 63):
        c += [f"alter vt{b} dc = {vdd if (code >> b) & 1 else 0:g}" for b in range(6)]
        c += ["op", "let r = i(vmp)", f"echo rec dac_c{code}_p $&r", "let r = i(vmn)", f"echo rec dac_c{code}_n $&r"]
        names += [f"dac_c{code}_p", f"dac_c{code}_n"]
    return body, c, names


RING_DEVICES = {"p": "m.xr.xmp1.msky130_fd_pr__pfet_01v8", "n": "m.xr.xmn1.msky130_fd_pr__nfet_01v8"}


def ring_deck(vdd):
    """One ring fed through its mirror, with its own supply filter as in the CCO and the logic's pin as its
    load: frequency at each control current, then the sensitivity to a gate shift of one PMOS and one NMOS."""
    body = (f"VSUP vdda 0 {vdd:g}\n.param ictrl=10u\n"
            "XRF vdda vdp 0 sky130_fd_pr__res_high_po w=1 l=12\n"
            "XCF vdp 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40\n"
            "ICT vdda ictrl {ictrl}\n"
            "XR vdp 0 ictrl out ring\n"
            "CL out 0 10f\n"
            f".ic v(xr.n1)=0 v(xr.n2)={vdd:g}\n")
    vth = vdd / 2

    def period_run(name, t_stop):
        return [f"tran 10n {t_stop:g} 0",
                f"let t0 = -1", f"let t1 = -1",
                f"meas tran t0 when v(out)={vth:g} rise=1 from=20u",
                f"meas tran t1 when v(out)={vth:g} rise=16 from=20u",
                "let r = 15 / (t1 - t0)", f"echo rec {name} $&r"]

    c = ["set num_threads=1", "save v(out)"]
    names = []
    for i in RING_ICTRL_UA:
        # 15 periods after 20 us; no corner's ring is slower than 0.045 MHz per uA of ICTRL up to 18 uA
        t_stop = 20e-6 + 16 / (0.045e6 * i)
        c += [f"alterparam ictrl = {i * 1e-6:g}", "reset", *period_run(f"ring_f{i:g}", t_stop)]
        names.append(f"ring_f{i:g}")
    t_idle = 20e-6 + 16 / (0.045e6 * 10.0)
    c += ["alterparam ictrl = 10u", "reset", *period_run("ring_s0", t_idle)]
    names.append("ring_s0")
    for d, dev in RING_DEVICES.items():
        for sign, tag in ((1, "up"), (-1, "dn")):
            c += [f"alter {dev} delvto={sign * DELVTO:g}", *period_run(f"ring_s{d}_{tag}", t_idle)]
            names.append(f"ring_s{d}_{tag}")
        c.append(f"alter {dev} delvto=0")
    return body, c, names


def device_noise_deck(vdd, ir):
    """Gate-referred noise of one ring PMOS and one ring NMOS, each a diode at the ring's current (the gate
    follows the drain through an ideal amplifier, so the input source sees the device alone)."""
    body = (f"VSUP vdda 0 {vdd:g}\n"
            f"IBP dp 0 {ir:g}\n"
            "XMP dp gp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58\n"
            "EGP gxp 0 dp 0 1\nVINP gp gxp dc 0 ac 1\n"
            f"IBN vdda dn {ir:g}\n"
            "XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            "EGN gxn 0 dn 0 1\nVINN gn gxn dc 0 ac 1\n")
    c = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         "noise v(dp) vinp dec 10 0.1 1000", "setplot noise1", "wrdata device_noise_p.txt inoise_spectrum",
         "noise v(dn) vinn dec 10 0.1 1000", "setplot noise3", "wrdata device_noise_n.txt inoise_spectrum"]
    return body, c, []


def input_noise_deck(vdd):
    """The noise bench's circuit (output after the ring mirrors): input-referred density to 1 kHz."""
    body = (SUPPLY.format(vdd=vdd).replace("IREF vref iref 1u\nRREF vref iref 1G\n", "IREF vdda iref 1u\n")
            .replace("VREFS vref 0 " + f"{vdd}\n", "") +
            "XB vdda 0 iref vbp vcm bias\n"
            "XF vdda 0 inp inn outp outn icp icn vcm vbp frontend\n" +
            MIRRORS.format(p="icp", n="icn", vring=1.0) +
            "HOUT nout 0 poly(2) vop von 0 1 -1\n"
            "IIN inn inp dc 0 ac 1\nRS inp nrs 1k\nRCT nrs inn 10meg\nCDL nrs inn 100n\n")
    c = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
         "let r = (v(outp) + v(outn)) / 2 - v(vcm)", "echo rec nz_cm $&r",
         "noise v(nout) iin dec 10 0.1 1000", "setplot noise1", "wrdata input_noise.txt inoise_spectrum"]
    return body, c, ["nz_cm"]


def reference_deck(vdd):
    """The whole analog chain (cells/rovcco.spice) at -600 and +600 nA, TRIM 32, from ring periods."""
    body = (".param iin=0\n" + SUPPLY.format(vdd=vdd) + SENSOR.format(iin="{iin}") +
            f"VT5 vt5 0 {vdd:g}\nRT5 vt5 trim5 10k\n" +
            "".join(f"RT{b} 0 trim{b} 10k\n" for b in range(5)) +
            "XDUT vdda 0 inp inn iref trim0 trim1 trim2 trim3 trim4 trim5 ringp ringn rovcco\n"
            "CLP ringp 0 10f\nCLN ringn 0 10f\n"
            f".ic v(xdut.xcco.xringp.n1)=0 v(xdut.xcco.xringp.n2)={vdd:g} "
            f"v(xdut.xcco.xringn.n1)=0 v(xdut.xcco.xringn.n2)={vdd:g}\n")
    vth = vdd / 2
    c = ["set num_threads=1", "save v(ringp) v(ringn) v(xdut.outp) v(xdut.outn) v(xdut.vcm)"]
    names = []
    for tag, iin in (("n600", -I_FS_NA), ("p600", I_FS_NA)):
        c += [f"alterparam iin = {iin * 1e-9:g}", "reset", "tran 10n 80u 0"]
        for ring, r in (("ringp", "p"), ("ringn", "n")):
            c += [f"let {r}0 = -1", f"let {r}1 = -1",
                  f"meas tran {r}0 when v({ring})={vth:g} rise=1 from=20u",
                  f"meas tran {r}1 when v({ring})={vth:g} rise=16 from=20u",
                  f"let r = 15 / ({r}1 - {r}0)", f"echo rec ref_{tag}_f{r} $&r"]
        c += ["let r = -1", "meas tran r avg v(xdut.outp) from=20u to=80u", "let a = r",
              "meas tran r avg v(xdut.outn) from=20u to=80u", "let a = a + r",
              "meas tran r avg v(xdut.vcm) from=20u to=80u", "let a = a / 2 - r",
              f"echo rec ref_{tag}_cm $&a"]
        names += [f"ref_{tag}_fp", f"ref_{tag}_fn", f"ref_{tag}_cm"]
    return body, c, names


def full_deck(tag, header, netlist, chain, body, control):
    return "\n".join([f"* model bench: {tag}", header, f".include {netlist}", chain, body,
                      ".control", *control, ".endc", ".end"]) + "\n"


# ---------------------------------------------------------------- measurements

def frontend_params(rec):
    """IT, Ioff and the k table [(iin A, k)] from the front end's sweep records."""
    pts = []
    for tag, sign in (("u", 1), ("d", -1)):
        xs = [0.0] + [sign * x for x in FE_POINTS_NA]
        for j, x in enumerate(xs):
            cm = rec[f"fe_{tag}{j}_cm"]
            if abs(cm) > CM_TOL_DC:
                raise m.MeasureError(f"front end at {x:+.0f} nA: output common mode {cm * 1e3:+.1f} mV from VCM")
            pts.append((x * 1e-9, rec[f"fe_{tag}{j}_p"], rec[f"fe_{tag}{j}_n"]))
    return k_table(pts)


def k_table(points):
    """points [(iin, I(ICP), I(ICN))], zero input among them: (IT, Ioff, [(iin, k)]) with
    ICP - ICN = 2 k(Iin) Iin + Ioff; k at zero input is the mean slope of the two nearest points."""
    by = {}
    for x, p, n in points:
        by[round(x * 1e15)] = (x, m._finite(p, "I(ICP)"), m._finite(n, "I(ICN)"))
    if 0 not in by:
        raise m.MeasureError("front end: no zero-input point")
    xs = sorted(v[0] for v in by.values())
    if len(xs) < 3 or xs[0] >= 0 or xs[-1] <= 0:
        raise m.MeasureError("front end: points on both sides of zero are needed")
    _, p0, n0 = by[0]
    it = (p0 + n0) / 2
    ioff = p0 - n0
    if not it > 0:
        raise m.MeasureError(f"front end: tail share {it:g} A is not positive")
    table = []
    for x in xs:
        _, p, n = by[round(x * 1e15)]
        if x != 0:
            table.append((x, (p - n - ioff) / (2 * x)))
    lo = max(x for x, _ in table if x < 0)
    hi = min(x for x, _ in table if x > 0)
    dlo = by[round(lo * 1e15)]
    dhi = by[round(hi * 1e15)]
    k0 = ((dhi[1] - dhi[2]) - (dlo[1] - dlo[2])) / (2 * (hi - lo))
    table.append((0.0, k0))
    table.sort()
    for x, k in table:
        if not k > 0:
            raise m.MeasureError(f"front end: k = {k:.3f} at {x * 1e9:+.0f} nA: wrong sign or dead V-I stage")
    return it, ioff, table


def dac_unit(rec):
    """The DAC unit Iu from the common part at code 32 (ICP + ICN = 63 Iu), and the steered unit from codes
    0 and 63 (I(ICP) rises by 63 Iu), which must agree within 5 %."""
    total = rec["dac_c32_p"] + rec["dac_c32_n"]
    iu = total / 63
    steered = (rec["dac_c63_p"] - rec["dac_c0_p"]) / 63
    if not iu > 0 or not steered > 0:
        raise m.MeasureError(f"DAC: unit {iu:g} A, steered unit {steered:g} A: not positive")
    if abs(steered / iu - 1) > 0.05:
        raise m.MeasureError(f"DAC: steered unit {steered:g} A against the common {iu:g} A")
    return iu, steered


def ring_table(rec):
    """[(ICTRL A, f Hz)], rising with the current."""
    tab = [(i * 1e-6, rec[f"ring_f{i:g}"]) for i in RING_ICTRL_UA]
    f = [x[1] for x in tab]
    if not all(v > 0 for v in f) or any(b <= a for a, b in zip(f, f[1:])):
        raise m.MeasureError("ring: frequency does not rise with its control current: " +
                             " ".join(f"{v:.4g}" for v in f))
    return tab


def sensitivity(f_up, f_dn, f0, dv=DELVTO):
    """Relative frequency change per volt of gate shift, from +dv and -dv runs."""
    for v, n in ((f_up, "f(+dv)"), (f_dn, "f(-dv)"), (f0, "f0")):
        if not m._finite(v, n) > 0:
            raise m.MeasureError(f"ring sensitivity: {n} = {v} is not a frequency")
    return abs(f_up - f_dn) / (2 * dv * f0)


def read_spectrum(path, name):
    """(frequency, density) from a wrdata file of one noise spectrum."""
    f, s = m.load_columns(path, 2, 10, name).T
    if np.any(np.diff(f) <= 0) or np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise m.MeasureError(f"{name}: {path} is not a rising, positive spectrum")
    return f, s


def ring_noise_psd(freq, vn_p, vn_n, s_p, s_n, stages=STAGES):
    """One-sided PSD (1/Hz) of a ring's relative frequency: every stage's PMOS and NMOS gate noise (V/rtHz)
    through its sensitivity (1/V)."""
    return stages * ((s_p * np.asarray(vn_p)) ** 2 + (s_n * np.asarray(vn_n)) ** 2)


def colored_noise(freq, density, n, fs, rng):
    """n samples at fs of a Gaussian sequence whose one-sided density (unit/rtHz) follows (freq, density),
    interpolated on log axes, held at its end values beyond them, with no DC."""
    f = m._finite_array(freq, "noise frequencies")
    d = m._finite_array(density, "noise density")
    if f.size != d.size or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(d <= 0) or f[0] <= 0:
        raise m.MeasureError("noise spectrum: frequencies must rise and densities be positive")
    fk = np.fft.rfftfreq(n, 1 / fs)
    dk = np.exp(np.interp(np.log(np.maximum(fk, f[0])), np.log(f), np.log(d)))
    dk[0] = 0.0
    amp = dk * np.sqrt(n * fs / 2)
    x = amp * (rng.standard_normal(fk.size) + 1j * rng.standard_normal(fk.size)) / np.sqrt(2)
    if n % 2 == 0:
        x[-1] = amp[-1] * rng.standard_normal()
    return np.fft.irfft(x, n)


def sndr_db(codes, fs, f_tone, band):
    """SNDR (dB) of a coherently sampled tone: the tone's bin against every other bin in the band, DC out."""
    x = m._finite_array(codes, "codes")
    n = x.size
    cycles = f_tone * n / fs
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
        raise m.MeasureError(f"{n} samples at {fs:g} Hz hold {cycles:g} tone periods: not coherent")
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    fk = np.fft.rfftfreq(n, 1 / fs)
    k_tone = int(round(cycles))
    inband = (fk >= band[0] - 1e-9) & (fk <= band[1] + 1e-9)
    inband[0] = False
    if not inband[k_tone]:
        raise m.MeasureError(f"the tone at {f_tone:g} Hz is outside the band {band}")
    signal = p[k_tone]
    rest = p[inband].sum() - signal
    if not signal > 0 or not rest > 0:
        raise m.MeasureError("no tone or no noise in the band")
    return 10 * np.log10(signal / rest)


def gain_err_pct(g_model, g_ref):
    """Model gain against the transistors', in %."""
    gm_, gr = m._finite(g_model, "model gain"), m._finite(g_ref, "transistor gain")
    if abs(gr) < 1e-3:
        raise m.MeasureError(f"transistor gain {gr:g} count/nA: a dead channel has no gain to compare")
    return 100.0 * (gm_ / gr - 1.0)


def params_text(corner, it, ioff, iu, k_tab, f_tab):
    lines = [f"# rovcco_model parameters at corner {corner}, written by benches/model_bench.py from its block runs",
             f"it {it:.6e}", f"ioff {ioff:.6e}", f"iu {iu:.6e}"]
    lines += [f"k {x:.6e} {k:.6f}" for x, k in k_tab]
    lines += [f"f {i:.6e} {f:.6e}" for i, f in f_tab]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- run

def run_model(workdir, params, noise_rows, samples):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise sim.BenchError(f"{tool} is missing")
    with open(os.path.join(workdir, "model.params"), "w") as f:
        f.write(params)
    np.savetxt(os.path.join(workdir, "model_noise.txt"), noise_rows, fmt="%.6e")
    vvp = os.path.join(workdir, "model.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, p) for p in RTL + MODEL],
                       capture_output=True, text=True)
    if r.returncode:
        raise sim.BenchError(f"iverilog failed: {r.stderr.strip()}")
    r = subprocess.run(["vvp", "-n", vvp, "+noise=model_noise.txt", "+out=model_codes.txt",
                        f"+samples={samples}", f"+tone={TONE_HZ:g}"], cwd=workdir, capture_output=True,
                       text=True, timeout=900)
    with open(os.path.join(workdir, "model.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode or "done" not in r.stdout.split():
        raise sim.BenchError(f"the model run failed (exit {r.returncode}): {r.stdout[-300:]} {r.stderr[-300:]}")
    rec = m.read_records(r.stdout, ["code_p600", "code_n600", "bad_static", "bad_tone"])
    codes = np.loadtxt(os.path.join(workdir, "model_codes.txt"), ndmin=1)
    if codes.size != samples:
        raise m.MeasureError(f"the model wrote {codes.size} codes, not {samples}")
    return rec, codes / m.LSB_PER_COUNT


def main():
    t_start = time.time()
    try:
        header, netlist, workdir, env = sim.signoff_env("SIGNOFF_VDD", "SIGNOFF_CORNER")
        vdd = float(env["SIGNOFF_VDD"])
        chain = sim.chain_text(netlist)
        for f in ("device_noise_p.txt", "device_noise_n.txt", "input_noise.txt", "model_codes.txt"):
            if os.path.exists(os.path.join(workdir, f)):
                os.remove(os.path.join(workdir, f))

        # block runs and the whole-chain reference, side by side
        decks = {"reference": reference_deck(vdd), "ring": ring_deck(vdd), "frontend": frontend_deck(vdd),
                 "dac": dac_deck(vdd), "input_noise": input_noise_deck(vdd),
                 "device_noise": device_noise_deck(vdd, IR_IDLE)}
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            jobs = {tag: pool.submit(sim.run_deck, full_deck(tag, header, netlist, chain, body, ctl), tag, workdir)
                    for tag, (body, ctl, _) in decks.items()}
            for j in jobs.values():
                j.result()
        rec = {}
        for tag, (_, _, names) in decks.items():
            if names:
                rec.update(m.read_records(open(os.path.join(workdir, f"{tag}.log")).read(), names))

        # model parameters from the block runs
        it, ioff, k_tab = frontend_params(rec)
        iu, iu_steered = dac_unit(rec)
        f_tab = ring_table(rec)
        s_p = sensitivity(rec["ring_sp_up"], rec["ring_sp_dn"], rec["ring_s0"])
        s_n = sensitivity(rec["ring_sn_up"], rec["ring_sn_dn"], rec["ring_s0"])
        params = params_text(env["SIGNOFF_CORNER"], it, ioff, iu, k_tab, f_tab)

        # transistor reference: the whole chain's static transfer (what the channel measures, design notes)
        x = {}
        for tag in ("n600", "p600"):
            fp, fn = rec[f"ref_{tag}_fp"], rec[f"ref_{tag}_fn"]
            m.check_ring_sum(fp, fn)
            if abs(rec[f"ref_{tag}_cm"]) > sim.CM_TOL:
                raise m.MeasureError(f"reference at {tag}: output common mode {rec[f'ref_{tag}_cm']:+.3f} V off")
            x[tag] = m.ratio_code(fp, fn)
        g_ref = (x["p600"] - x["n600"]) / (2 * I_FS_NA)

        # noise sequences: input-referred current and each ring's flicker as frequency noise
        f_in, d_in = read_spectrum(os.path.join(workdir, "input_noise.txt"), "input noise")
        f_p, vn_p = read_spectrum(os.path.join(workdir, "device_noise_p.txt"), "ring PMOS noise")
        f_n, vn_n = read_spectrum(os.path.join(workdir, "device_noise_n.txt"), "ring NMOS noise")
        if not np.allclose(f_p, f_n):
            raise m.MeasureError("ring device spectra on different frequencies")
        psd_y = ring_noise_psd(f_p, vn_p, vn_n, s_p, s_n)
        # a relative shift y of one ring moves (fP - fN)/(fP + fN) by y/2; both rings are independent
        ring_in_pa = m.S0 * m.integrate_noise(f_p, psd_y / 2, *BAND) / abs(g_ref) * 1e3
        in_pa = m.integrate_noise(f_in, d_in ** 2, *BAND) * 1e12
        rng = np.random.default_rng(NOISE_SEED)
        rows = TONE_SAMPLES + N_SETTLE
        noise = np.column_stack([colored_noise(f_in, d_in, rows, FS, rng),
                                 colored_noise(f_p, np.sqrt(psd_y), rows, FS, rng),
                                 colored_noise(f_p, np.sqrt(psd_y), rows, FS, rng)])

        mrec, codes = run_model(workdir, params, noise, TONE_SAMPLES)
        if mrec["bad_static"] or mrec["bad_tone"]:
            raise m.MeasureError(f"the model's logic gave {mrec['bad_static']:.0f} static and {mrec['bad_tone']:.0f} "
                                 "tone samples with VALID low or unknown CODE")
        g_model = (mrec["code_p600"] - mrec["code_n600"]) / (2 * I_FS_NA)
        err = gain_err_pct(g_model, g_ref)
        sndr = sndr_db(codes, FS, TONE_HZ, BAND)
    except (sim.BenchError, m.MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1

    with open(os.path.join(workdir, "params.txt"), "w") as f:
        f.write(params)
    print(f"  block runs: IT {it * 1e6:.4f} uA, Ioff {ioff * 1e9:+.3f} nA, k {k_tab[0][1]:.4f} .. "
          f"{dict(k_tab)[0.0]:.4f} .. {k_tab[-1][1]:.4f}, Iu {iu * 1e9:.3f} nA (steered {iu_steered * 1e9:.3f} nA)")
    print("  ring F: " + ", ".join(f"{i * 1e6:g} uA {fr / 1e6:.4f} MHz" for i, fr in f_tab))
    print(f"  ring sensitivity to a gate shift: PMOS {s_p:.4f}/V, NMOS {s_n:.4f}/V")
    print(f"  reference (whole chain, ring periods): x {x['n600']:+.3f} / {x['p600']:+.3f} counts")
    print(f"  model: CODE {mrec['code_n600']:+.3f} / {mrec['code_p600']:+.3f} counts at -600 / +600 nA")
    print(f"gain_err_pct = {err:.4f}")
    print(f"gain_model_cpn = {g_model:.5f}")
    print(f"gain_ref_cpn = {g_ref:.5f}")
    print(f"in_noise_pa = {in_pa:.3f}")
    print(f"ring_noise_pa = {ring_in_pa:.3f}")
    print(f"in_total_pa = {np.hypot(in_pa, ring_in_pa):.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"  {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
