"""The datasheet generator's readers, checks and curves (tools/plot_datasheet.py); matplotlib is not needed here."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
import plot_datasheet as pd  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "inl_levels.log"


def test_reads_nine_levels_in_order():
    i_na, x = pd.read_levels(CASE.read_text())
    assert i_na == [-600, -450, -300, -150, 0, 150, 300, 450, 600]
    assert x[0] == pytest.approx(-0.464414) and x[-1] == pytest.approx(0.466137)


def test_inl_curve_known_answer_and_sign():
    # a straight line has no INL; a bow of +0.01 at the middle of a span of 2 is +0.5 %, and -0.5 % reversed
    i = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert pd.inl_curve(i, [-1.0, -0.5, 0.0, 0.5, 1.0]) == pytest.approx([0, 0, 0, 0, 0])
    assert pd.inl_curve(i, [-1.0, -0.5, 0.01, 0.5, 1.0])[2] == pytest.approx(0.5)
    assert pd.inl_curve(i, [-1.0, -0.5, -0.01, 0.5, 1.0])[2] == pytest.approx(-0.5)


def test_missing_or_garbled_levels_fail():
    text = CASE.read_text()
    with pytest.raises(measure.MeasureError):
        pd.read_levels("\n".join(text.splitlines()[:-1]))        # a level missing
    with pytest.raises(measure.MeasureError):
        pd.read_levels(text.replace("x 0.000842483", "x nan?"))    # a garbled number
    with pytest.raises(measure.MeasureError):
        pd.read_levels(text.replace("fP 547647 Hz", "fP Hz"))      # a garbled line


def test_netlist_kind_reads_the_run_cells(tmp_path):
    extracted = tmp_path / "a.spice"
    extracted.write_text("* generated\n* core, extracted by the project\n.subckt core A\n.ends\n")
    plain = tmp_path / "b.spice"
    plain.write_text(".subckt core A\n.ends\n")
    assert pd.netlist_kind(extracted) == "core extracted, other blocks schematic"
    assert pd.netlist_kind(plain) == "schematic"
    with pytest.raises(measure.MeasureError):
        pd.netlist_kind(tmp_path / "none.spice")


# NOISE, LOOP GAIN AND START-UP CURVES

PLOTS = CASE.parent / "plots"
EXTRACTED = "* The cells of bench noise\n* core, extracted by the project\n.subckt core A\n.ends\n"


def run_folder(root, noise=None, stability=None, startup=None, corners=pd.CORNERS):
    """A signoff run folder holding the three benches' logs at every corner (startup at tt only)."""
    logs = {"noise": noise or (PLOTS / "noise.log").read_text(),
            "stability": stability or (PLOTS / "stability.log").read_text(),
            "startup": startup or (PLOTS / "startup.log").read_text()}
    for bench, text in logs.items():
        for corner in corners if bench != "startup" else ("tt",):
            run = root / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "run.log").write_text(text)
            (run / "cells.spice").write_text(EXTRACTED)
    return root


def test_noise_curve_known_answer():
    # 2 pA/rtHz at 1 Hz falling as 1/sqrt(f): 2 pA sqrt(ln 100) = 4.2919 pA rms over 0.1 to 10 Hz
    freq, density = pd.read_curve((PLOTS / "noise.log").read_text(), "noise", 2)
    assert freq[0] == pytest.approx(0.1) and freq[-1] == pytest.approx(10.0)
    assert density[5] == pytest.approx(2e-12)
    assert pd.noise_rms_pa(freq, density) == pytest.approx(4.2919, rel=1e-3)


def test_noise_curve_must_match_its_figure(tmp_path):
    text = (PLOTS / "noise.log").read_text()
    curves, kind = pd.load_noise(run_folder(tmp_path / "good", noise=text))
    assert set(curves) == set(pd.CORNERS) and kind == "core extracted, other blocks schematic"
    assert curves["slow"][2] == pytest.approx(4.29193)
    with pytest.raises(measure.MeasureError):      # the figure twice the curve's integral
        pd.load_noise(run_folder(tmp_path / "double", noise=text.replace("in_rms_pa = 4.29193",
                                                                          "in_rms_pa = 8.58386")))
    scaled = "\n".join(line.replace("E-12", "E-06") if line.startswith("curve") else line
                       for line in text.splitlines())
    with pytest.raises(measure.MeasureError):      # densities in pA/rtHz, not A/rtHz
        pd.load_noise(run_folder(tmp_path / "scaled", noise=scaled))


def test_unity_crossing_known_answer():
    # 1000/(1+jf/10) crosses 0 dB at 10 kHz with -89.94 deg; with a pole at 10 kHz, 7.86 kHz and -128.1 deg
    text = (PLOTS / "stability.log").read_text()
    fc, phase = pd.unity_crossing(*pd.read_curve(text, "dm", 3))
    assert fc == pytest.approx(1e4, rel=0.01) and phase == pytest.approx(-89.94, abs=0.3)
    assert pd.phase_margin(phase) == pytest.approx(90.06, abs=0.3)
    fc, phase = pd.unity_crossing(*pd.read_curve(text, "cm", 3))
    assert fc == pytest.approx(7861.5, rel=0.01) and pd.phase_margin(phase) == pytest.approx(51.9, abs=0.5)


def test_unity_crossing_takes_the_first_falling_crossing_in_either_order():
    freq = [1.0, 10.0, 100.0, 1000.0, 10000.0]
    assert pd.unity_crossing(freq, [-6.0, 6.0, 12.0, 6.0, -6.0], [0, 0, 0, -90, -90])[0] == pytest.approx(
        math.sqrt(1000.0 * 10000.0))
    assert pd.unity_crossing(freq, [6.0, -6.0, 6.0, 12.0, -6.0], [0, -90, 0, 0, 0])[0] == pytest.approx(
        math.sqrt(10.0 * 1.0))
    with pytest.raises(measure.MeasureError):
        pd.unity_crossing(freq, [-1.0, -2.0, -3.0, -4.0, -5.0], [0, 0, 0, 0, 0])


def test_phase_margin_sign_and_wrap():
    assert pd.phase_margin(-118.39) == pytest.approx(61.61)
    assert pd.phase_margin(118.39) == pytest.approx(-61.61)
    assert pd.phase_margin(-300.0) == pytest.approx(-120.0)
    assert pd.phase_margin(-480.0) == pytest.approx(60.0)


def test_loop_gain_curves_must_match_their_figures(tmp_path):
    text = (PLOTS / "stability.log").read_text()
    curves, _ = pd.load_loop_gain(run_folder(tmp_path / "good", stability=text))
    assert curves["fast", "cm"][5] == pytest.approx(51.9002)
    for i, damaged in enumerate((text.replace("pm_dm_deg = 90.0573", "pm_dm_deg = -90.0573"),
                                 text.replace("fc_cm_hz = 7861.51", "fc_cm_hz = 15723"),
                                 text.replace("curve cm 1 ", "curve dm 1 "))):
        with pytest.raises(measure.MeasureError):
            pd.load_loop_gain(run_folder(tmp_path / str(i), stability=damaged))


def test_startup_curve_known_answer(tmp_path):
    (time, outp, outn, vcm, vdda, ring_sum, settle_s), _ = pd.load_startup(run_folder(tmp_path))
    assert settle_s == pytest.approx(30.597e-6)
    assert time[-1] == pytest.approx(99.695e-6) and vdda[-1] == pytest.approx(1.79996)
    assert ring_sum[-1] == pytest.approx(19.7465e-6)
    assert (outp[-1] + outn[-1]) / 2 - vcm[-1] == pytest.approx(-0.005583, abs=1e-5)


@pytest.mark.parametrize("old, new", [
    ("1.97465E-05\ncase 2", "19.7465\ncase 2"),                     # ICP + ICN in uA, not A
    ("0.525671 0.525625 0.531231", "0.525671 0.525625 0.631231"),  # common mode 100 mV off at the end
    ("case 1: settled after 30.597 us", "case 1: settled after 130.597 us"),  # curve ends before settling
    ("case 1: settled after 30.597 us", "case 1: did not settle"),            # no settling time
])
def test_startup_curve_checks(tmp_path, old, new):
    text = (PLOTS / "startup.log").read_text()
    assert old in text
    with pytest.raises(measure.MeasureError):
        pd.load_startup(run_folder(tmp_path, startup=text.replace(old, new)))


@pytest.mark.parametrize("damage", [
    lambda t: "\n".join(x for x in t.splitlines() if not x.startswith("curve")),   # no curve
    lambda t: t.replace("curve noise 1 2E-12", "curve noise 1"),                  # a column missing
    lambda t: t.replace("curve noise 1 2E-12", "curve noise 1 nan"),              # not finite
    lambda t: t.replace("curve noise 1 2E-12", "curve noise 1 2E-1Z"),            # not a number
    lambda t: t.replace("curve noise 1 2E-12", "curve noise 0.01 2E-12"),         # out of order
    lambda t: t.replace("in_rms_pa = 4.29193", "in_rms_pa = 4.2919e"),           # garbled figure
    lambda t: t.replace("in_rms_pa = 4.29193", "in_rms_pa = 4.29193\nin_rms_pa = 4.29193"),  # figure twice
])
def test_missing_or_garbled_curve_or_figure_fails(tmp_path, damage):
    text = (PLOTS / "noise.log").read_text()
    assert "curve noise 1 2E-12" in text
    with pytest.raises(measure.MeasureError):
        pd.load_noise(run_folder(tmp_path, noise=damage(text)))


@pytest.mark.parametrize("bench, loader", [("noise", pd.load_noise), ("stability", pd.load_loop_gain),
                                           ("startup", pd.load_startup)])
def test_a_missing_corner_fails_and_nothing_is_drawn(tmp_path, bench, loader):
    folder = run_folder(tmp_path / "run")
    corner = "tt" if bench == "startup" else "slow"
    (folder / "spec" / bench / corner / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        loader(folder)
    assert pd.main([str(folder), str(tmp_path / "out"), "noise", "loop_gain", "startup"]) == 1
    assert not (tmp_path / "out").exists()


def test_corners_on_different_netlists_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "noise" / "fast" / "cells.spice").write_text(".subckt core A\n.ends\n")
    with pytest.raises(measure.MeasureError):
        pd.load_noise(folder)


def test_only_the_run_itself_is_read(tmp_path):
    # a planted fault's runs of the same bench lie under faults/, and are never read
    folder = tmp_path / "run"
    run_folder(folder / "faults" / "miller_cap_dropped_digit" / "run")
    with pytest.raises(measure.MeasureError):
        pd.load_loop_gain(folder)


# ---------------------------------------------------------------- model spectrum

def model_folder(root, codes_of=None, printed=None):
    """A run folder with the model bench's records at every corner: a 1 Hz tone of 600 counts and one
    spur 60 dB below it at 3 Hz (SNDR 60 dB), 10 s at 1 kHz."""
    k = np.arange(10000)
    codes = 600 * np.sin(2 * np.pi * 10 * k / 10000) + 0.6 * np.sin(2 * np.pi * 30 * k / 10000)
    for corner in pd.CORNERS:
        run = root / "spec" / "model" / corner
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("* core, extracted by magic\n")
        c = codes if codes_of is None else codes_of(corner, codes)
        np.savetxt(run / "model_codes.txt", c)
        (run / "command.log").write_text(f"gain_err_pct = 0.01\nsndr_db = {printed or 60.0}\n")
    return root


def test_model_spectrum_known_answer(tmp_path):
    spectra, kind = pd.load_sndr(model_folder(tmp_path))
    freq, dbc, sndr = spectra["tt"]
    assert sndr == 60.0 and kind.startswith("core extracted")
    assert dbc[list(freq).index(3.0)] == pytest.approx(-60.0, abs=1e-6)
    assert dbc[list(freq).index(1.0)] == pytest.approx(0.0)


def test_model_spectrum_must_match_its_figure_and_exist(tmp_path):
    with pytest.raises(pd.measure.MeasureError, match="printed"):
        pd.load_sndr(model_folder(tmp_path / "a", printed=66.02))       # the spur halved in the figure
    with pytest.raises(pd.measure.MeasureError, match="slow"):
        pd.load_sndr(model_folder(tmp_path / "b", codes_of=lambda c, x: x[:9050] if c == "slow" else x))
    folder = model_folder(tmp_path / "c")
    (folder / "spec" / "model" / "fast" / "model_codes.txt").unlink()
    with pytest.raises(pd.measure.MeasureError, match="fast"):
        pd.load_sndr(folder)


def test_reads_levels_with_their_period_counts():
    line = "level: iin {i} nA fP 409440 Hz over 12 periods fN 1.01411E+06 Hz over 30 periods x {x} output CM " \
           "error -0.00431955 V"
    text = "\n".join(line.format(i=i, x=-i / 1412.5) for i in (600, -600, 0, 150, -150, 300, -300, 450, -450))
    inputs, x = pd.read_levels(text)
    assert inputs[0] == -600 and inputs[-1] == 600
    assert x[0] == pytest.approx(600 / 1412.5) and x[-1] == pytest.approx(-600 / 1412.5)
    with pytest.raises(pd.measure.MeasureError):
        pd.read_levels(text.replace("over 12 periods", "over many periods"))
