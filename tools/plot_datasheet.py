"""Datasheet curves of rovcco, drawn from the benches' logs in a signoff run folder (spec/BENCH/CORNER)."""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVEL = re.compile(r"^level: iin (\S+) nA fP (\S+) Hz (?:over \d+ periods )?fN (\S+) Hz (?:over \d+ periods )?x (\S+) ")
SETTLED = re.compile(r"^case 1: settled after (\S+) us")
CORNERS = ("tt", "slow", "fast")
NOISE_BAND_HZ = (0.1, 10.0)
NOISE_TOLERANCE = 0.02      # curve's integral against in_rms_pa, relative
CROSSOVER_TOLERANCE = 1.1   # curve's 0 dB point against fc_*_hz, as a ratio
MARGIN_TOLERANCE_DEG = 3.0  # curve's phase margin against pm_*_deg
CM_WINDOW_V = 0.02          # startup bench's settled window: output common mode against VCM
RING_SUM_A = (16e-6, 24e-6)  # startup bench's settled window: ICP + ICN
MIN_POINTS = 5


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name}: not finite: {text!r}")
    return value


def netlist_kind(cells_path):
    """'core extracted' when the run's cells hold an extracted core, 'schematic' otherwise."""
    try:
        text = pathlib.Path(cells_path).read_text()
    except OSError as e:
        raise measure.MeasureError(f"cannot read the run's cells: {e}") from None
    if re.search(r"^\* core, extracted by", text, re.M):
        return "core extracted, other blocks schematic"
    return "schematic"


def run_logs(folder, bench, corners=CORNERS):
    """({corner: log text}, netlist kind) of one bench's runs, every corner simulating the same netlists."""
    # Only the run's own spec folder: a planted fault's runs of the same bench lie under faults/.
    texts, kinds = {}, set()
    for corner in corners:
        log = pathlib.Path(folder) / "spec" / bench / corner / "run.log"
        try:
            texts[corner] = log.read_text()
        except OSError:
            raise measure.MeasureError(f"no {bench} run log for {corner}: {log}") from None
        kinds.add(netlist_kind(log.parent / "cells.spice"))
    if len(kinds) != 1:
        raise measure.MeasureError(f"the {bench} corners simulated different netlists: {sorted(kinds)}")
    return texts, kinds.pop()


def read_curve(log_text, name, columns):
    """The "curve NAME X Y ..." lines of a log as `columns` arrays, X strictly increasing."""
    rows = []
    for line in log_text.splitlines():
        parts = line.split()
        if parts[:2] != ["curve", name]:
            continue
        if len(parts) != 2 + columns:
            raise measure.MeasureError(f"garbled curve line: {line!r}")
        try:
            row = [float(p) for p in parts[2:]]
        except ValueError:
            raise measure.MeasureError(f"garbled number in: {line!r}") from None
        if not all(map(math.isfinite, row)):
            raise measure.MeasureError(f"not a finite number in: {line!r}")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise measure.MeasureError(f"curve {name}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) <= 0):
        raise measure.MeasureError(f"curve {name}: its abscissa is not strictly increasing")
    return list(data)


def read_figure(log_text, name):
    """The figure printed once as "name = number"."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text)
    if len(found) != 1:
        raise measure.MeasureError(f"figure {name} printed {len(found)} times, not once")
    return number(found[0], name)


def read_levels(log_text):
    """(inputs in nA, x) from an inl run log. Raises MeasureError on a missing or garbled level."""
    pts = []
    for line in log_text.splitlines():
        if line.startswith("level:"):
            m = LEVEL.match(line)
            if not m:
                raise measure.MeasureError(f"garbled level line: {line!r}")
            try:
                pts.append((float(m.group(1)), float(m.group(4))))
            except ValueError as e:
                raise measure.MeasureError(f"garbled number in: {line!r}") from e
    if len(pts) != 9:
        raise measure.MeasureError(f"expected nine levels, found {len(pts)}")
    pts.sort()
    return [p[0] for p in pts], [p[1] for p in pts]


def inl_curve(inputs, outputs):
    """Each point's distance from the end-point line, in % of the output span."""
    measure.inl_pct(inputs, outputs)          # the same checks as the row's figure
    x0, x1 = inputs[0], inputs[-1]
    y0, y1 = outputs[0], outputs[-1]
    return [((y - (y0 + (y1 - y0) * (i - x0) / (x1 - x0))) / (y1 - y0)) * 100.0
            for i, y in zip(inputs, outputs)]


def noise_rms_pa(freq, density):
    """rms in pA over the noise band of a density in A/rtHz."""
    return 1e12 * measure.integrate_noise(freq, np.asarray(density) ** 2, *NOISE_BAND_HZ)


def unity_crossing(freq, gain_db, phase_deg):
    """(frequency, phase) at the first falling 0 dB crossing, interpolated in log f."""
    for i in range(len(freq) - 1):
        if gain_db[i] >= 0 > gain_db[i + 1]:
            share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
            f = math.exp(math.log(freq[i]) + share * (math.log(freq[i + 1]) - math.log(freq[i])))
            return f, phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
    raise measure.MeasureError("the loop gain never falls through 0 dB")


def phase_margin(phase_deg):
    """180 deg plus the phase, in [-180, 180), as the stability bench reports it."""
    pm = 180.0 + phase_deg
    return pm - 360.0 * math.floor((pm + 180.0) / 360.0)


# LOADERS

def load_inl(folder):
    texts, kind = run_logs(folder, "inl")
    return {c: read_levels(t) for c, t in texts.items()}, kind


def load_noise(folder):
    texts, kind = run_logs(folder, "noise")
    curves = {}
    for corner, text in texts.items():
        freq, density = read_curve(text, "noise", 2)
        rms = read_figure(text, "in_rms_pa")
        own = noise_rms_pa(freq, density)
        if abs(own / rms - 1) > NOISE_TOLERANCE:
            raise measure.MeasureError(
                f"noise at {corner}: the curve integrates to {own:.4g} pA rms, the bench printed {rms:.4g}")
        curves[corner] = (freq, density, rms)
    return curves, kind


def load_loop_gain(folder):
    texts, kind = run_logs(folder, "stability")
    curves = {}
    for corner, text in texts.items():
        for loop in ("dm", "cm"):
            freq, gain, phase = read_curve(text, loop, 3)
            fc = read_figure(text, f"fc_{loop}_hz")
            pm = read_figure(text, f"pm_{loop}_deg")
            own_fc, own_phase = unity_crossing(freq, gain, phase)
            if not 1 / CROSSOVER_TOLERANCE <= own_fc / fc <= CROSSOVER_TOLERANCE:
                raise measure.MeasureError(
                    f"{loop} loop at {corner}: the curve crosses 0 dB at {own_fc:.4g} Hz, the bench printed {fc:.4g}")
            if abs(phase_margin(own_phase) - pm) > MARGIN_TOLERANCE_DEG:
                raise measure.MeasureError(
                    f"{loop} loop at {corner}: the curve's margin is {phase_margin(own_phase):.1f} deg, "
                    f"the bench printed {pm:.1f}")
            curves[corner, loop] = (freq, gain, phase, fc, own_phase, pm)
    return curves, kind


def load_startup(folder):
    texts, kind = run_logs(folder, "startup", ("tt",))
    text = texts["tt"]
    time, outp, outn, vcm, vdda, ring_sum = read_curve(text, "ramp", 6)
    settled = [m.group(1) for m in map(SETTLED.match, text.splitlines()) if m]
    if len(settled) != 1:
        raise measure.MeasureError(f"the supply-ramp case's settling time printed {len(settled)} times, not once")
    settle_s = number(settled[0], "settling time") * 1e-6
    if time[-1] < settle_s:
        raise measure.MeasureError(f"the ramp curve ends at {time[-1]:.3g} s, before it settles at {settle_s:.3g} s")
    measure.check_common_mode(outp[-1], outn[-1], vcm[-1], CM_WINDOW_V)
    measure.check_window("ICP + ICN at the curve's end", ring_sum[-1], *RING_SUM_A)
    return (time, outp, outn, vcm, vdda, ring_sum, settle_s), kind


def load_sndr(folder):
    """The model bench's tone records at every corner: (frequency, power in dBc, SNDR) each."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
    import model_bench

    spectra, kinds = {}, set()
    for corner in CORNERS:
        run = pathlib.Path(folder) / "spec" / "model" / corner
        try:
            text = (run / "command.log").read_text()
            codes = np.loadtxt(run / "model_codes.txt", ndmin=1)
        except (OSError, ValueError) as e:
            raise measure.MeasureError(f"no usable model run for {corner}: {e}") from None
        kinds.add(netlist_kind(run / "cells.spice"))
        printed = read_figure(text, "sndr_db")
        try:
            own = model_bench.sndr_db(codes, model_bench.FS, model_bench.TONE_HZ, model_bench.BAND)
        except measure.MeasureError as e:
            raise measure.MeasureError(f"model at {corner}: {e}") from None
        if abs(own - printed) > 0.01:
            raise measure.MeasureError(f"model at {corner}: the codes give {own:.3f} dB, the bench printed {printed:.3f}")
        x = codes - codes.mean()
        power = np.abs(np.fft.rfft(x)) ** 2
        freq = np.fft.rfftfreq(x.size, 1 / model_bench.FS)
        tone = int(round(model_bench.TONE_HZ * x.size / model_bench.FS))
        spectra[corner] = (freq[1:], 10 * np.log10(power[1:] / power[tone]), printed)
    if len(kinds) != 1:
        raise measure.MeasureError(f"the model corners took their parameters from different netlists: {sorted(kinds)}")
    return spectra, kinds.pop()


# DRAWING

def finish(plt, fig, kind, bench, corners, folder, out):
    """Caption naming the netlist, the bench, its corners and the run folder; then the file."""
    fig.text(0.01, 0.01, f"{kind}; {bench} bench at {' / '.join(corners)}; run folder {folder}", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def draw_inl(plt, data, kind, folder, out):
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner, (i_na, x) in data.items():
        ax1.plot(i_na, [measure.S0 * v for v in x], marker="o", label=corner)
        ax2.plot(i_na, inl_curve(i_na, x), marker="o", label=corner)
    ax1.set_xlabel("input current (nA)")
    ax1.set_ylabel("S0 (fP - fN)/(fP + fN) (counts)")
    ax1.set_title("transfer, static, from ring periods")
    ax2.set_xlabel("input current (nA)")
    ax2.set_ylabel("INL (% of span)")
    ax2.set_title("end-point INL (limit 1 %)")
    for ax in (ax1, ax2):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8)
    finish(plt, fig, kind, "inl", data, folder, out)


def draw_noise(plt, data, kind, folder, out):
    from matplotlib import ticker

    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for corner, (freq, density, rms) in data.items():
        ax.loglog(freq, density * 1e12, label=f"{corner} ({rms:.1f} pA rms, 0.1 to 10 Hz)")
    ax.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 3, 5)))
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axis.set_minor_formatter(ticker.NullFormatter())
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (pA/rtHz)")
    ax.set_title("input-referred noise density, Randles load")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    finish(plt, fig, kind, "noise", data, folder, out)


def draw_loop_gain(plt, data, kind, folder, out):
    fig, axes = plt.subplots(2, 2, figsize=(8, 5.2), dpi=100, sharex="col")
    corners = list(dict.fromkeys(c for c, _ in data))
    for col, (loop, title) in enumerate((("dm", "differential loop"), ("cm", "common-mode loop"))):
        mag, ph = axes[0][col], axes[1][col]
        for corner in corners:
            freq, gain, phase, fc, phase_fc, pm = data[corner, loop]
            line, = mag.semilogx(freq, gain, label=f"{corner}: {fc / 1e3:.3g} kHz, PM {pm:.1f} deg")
            ph.semilogx(freq, phase, color=line.get_color())
            mag.plot([fc], [0], "o", color=line.get_color(), markersize=4)
            ph.plot([fc], [phase_fc], "o", color=line.get_color(), markersize=4)
            ph.vlines(fc, phase_fc - pm, phase_fc, color=line.get_color(), linewidth=2, alpha=0.5)
        mag.axhline(0, color="k", linewidth=0.6)
        ph.axhline(-180, color="k", linewidth=0.6)
        mag.set_title(title)
        mag.set_ylabel("loop gain (dB)")
        ph.set_ylabel("phase (deg)")
        ph.set_xlabel("frequency (Hz)")
        ph.set_ylim(-360, 45)
        ph.set_yticks(range(-360, 46, 90))
        mag.legend(fontsize=7)
        for ax in (mag, ph):
            ax.grid(True, which="both", alpha=0.3)
    finish(plt, fig, kind, "stability", corners, folder, out)


def draw_startup(plt, data, kind, folder, out):
    time, outp, outn, vcm, vdda, ring_sum, settle_s = data
    t_us = time * 1e6
    fig, (volts, amps) = plt.subplots(2, 1, figsize=(5.6, 4.6), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": (2, 1)})
    volts.plot(t_us, vdda, label="VDDA")
    volts.plot(t_us, outp, label="OUTP")
    volts.plot(t_us, outn, "--", label="OUTN")
    volts.plot(t_us, vcm, label="VCM")
    volts.set_ylabel("voltage (V)")
    volts.set_title("start-up from a 20 us supply ramp, tt")
    amps.plot(t_us, ring_sum * 1e6, color="C4")
    amps.axhspan(RING_SUM_A[0] * 1e6, RING_SUM_A[1] * 1e6, color="C2", alpha=0.15, label="settled window")
    amps.set_ylabel("ICP + ICN (uA)")
    amps.set_xlabel("time (us)")
    for ax in (volts, amps):
        ax.axvline(settle_s * 1e6, color="k", linestyle=":", linewidth=1)
        ax.grid(True, alpha=0.3)
    volts.text(settle_s * 1e6, 0.1, f" settled at {settle_s * 1e6:.1f} us", fontsize=8)
    volts.legend(fontsize=8, loc="center right")
    amps.legend(fontsize=8, loc="lower right")
    finish(plt, fig, kind, "startup (supply ramp)", ["tt"], folder, out)


def draw_sndr(plt, data, kind, folder, out):
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for corner, (freq, dbc, sndr) in data.items():
        ax.semilogx(freq, dbc, linewidth=0.6, label=f"{corner}: SNDR {sndr:.1f} dB")
    ax.axvspan(0.1, 10.0, color="C2", alpha=0.1, label="0.1 to 10 Hz band")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power (dB below the tone)")
    ax.set_title("model: 600 nA tone at 1 Hz, 10 s, with noise", fontsize=10)
    ax.set_ylim(-160, 10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    finish(plt, fig, f"model on block runs, {kind.split(',')[0]}", "model", data, folder, out)


PLOTS = {
    "inl": ("inl_transfer.png", load_inl, draw_inl),
    "noise": ("noise_density.png", load_noise, draw_noise),
    "loop_gain": ("loop_gain.png", load_loop_gain, draw_loop_gain),
    "startup": ("startup.png", load_startup, draw_startup),
    "sndr": ("sndr_spectrum.png", load_sndr, draw_sndr),
}


def main(argv):
    if len(argv) < 2 or any(name not in PLOTS for name in argv[2:]):
        print(f"usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER [{'] ['.join(PLOTS)}]", file=sys.stderr)
        return 2
    folder, out = argv[0], pathlib.Path(argv[1])
    names = argv[2:] or list(PLOTS)

    # every log read and checked before any file is written
    try:
        loaded = {name: PLOTS[name][1](folder) for name in names}
    except measure.MeasureError as e:
        print(f"plot_datasheet: {e}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    for name, (data, kind) in loaded.items():
        PLOTS[name][2](plt, data, kind, folder, out / PLOTS[name][0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
