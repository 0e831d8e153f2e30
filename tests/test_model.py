"""The real-number model (model/rovcco_model.sv) and the model bench's measurements (benches/model_bench.py)."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402
import model_bench as mb  # noqa: E402


# ---------------------------------------------------------------- the model in Icarus

def run_kat(tmp_path, params=None):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing: the model's cases cannot run"
    tb = (ROOT / "tests/rtl/tb_model_kat.sv").read_text()
    if params is not None:
        tb = tb.replace("tests/cases/model/params_kat.txt", str(params))
    src = tmp_path / "tb.sv"
    src.write_text(tb)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "model/rovcco_model.sv", str(src)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_model_known_answers(tmp_path):
    r = run_kat(tmp_path)
    out = r.stdout
    mm = re.search(r"^failures = (\d+)$", out, re.M)
    assert mm, "the model's bench printed no failure count:\n" + out + r.stderr
    fails = re.findall(r"^FAIL .*$", out, re.M)
    assert int(mm.group(1)) == len(fails) == 0, "\n".join(fails)
    assert len(re.findall(r"^ok ", out, re.M)) == 14, out


def test_model_refuses_a_missing_or_garbled_parameter_file(tmp_path):
    r = run_kat(tmp_path, tmp_path / "none.txt")
    assert "cannot open" in r.stdout + r.stderr and "failures =" not in r.stdout
    bad = tmp_path / "bad.txt"
    bad.write_text((ROOT / "tests/cases/model/params_kat.txt").read_text().replace("iu 2.000000e-08\n", ""))
    r = run_kat(tmp_path, bad)
    assert "lacks it, iu or a table" in r.stdout + r.stderr and "failures =" not in r.stdout
    bad.write_text("it 1e-5\niu 2e-8\nk 0 garbled\n")
    r = run_kat(tmp_path, bad)
    assert "failures =" not in r.stdout


# ---------------------------------------------------------------- block-run arithmetic

def frontend_points(it=10e-6, ioff=2e-9, k=lambda x: 8.0, xs=(-600e-9, -300e-9, 0.0, 300e-9, 600e-9)):
    return [(x, it + k(x) * x + ioff / 2, it - k(x) * x - ioff / 2) for x in xs]


def test_k_table_known_answer():
    it, ioff, tab = mb.k_table(frontend_points(k=lambda x: 8.0 - 1e6 * abs(x)))
    assert it == pytest.approx(10e-6)
    assert ioff == pytest.approx(2e-9)
    d = dict(tab)
    assert d[600e-9] == pytest.approx(7.4) and d[-300e-9] == pytest.approx(7.7)
    assert d[0.0] == pytest.approx(7.7)          # mean slope between -300 and +300 nA


def test_k_table_refuses_a_swapped_sign_or_missing_points():
    swapped = [(x, n, p) for x, p, n in frontend_points()]
    with pytest.raises(m.MeasureError, match="wrong sign"):
        mb.k_table(swapped)
    with pytest.raises(m.MeasureError, match="zero-input"):
        mb.k_table([p for p in frontend_points() if p[0] != 0])
    with pytest.raises(m.MeasureError, match="both sides"):
        mb.k_table([p for p in frontend_points() if p[0] >= 0])
    with pytest.raises(m.MeasureError):
        mb.k_table([(0.0, float("nan"), 1e-5), (1e-7, 1e-5, 1e-5), (-1e-7, 1e-5, 1e-5)])


def test_frontend_params_refuse_a_common_mode_off_window():
    rec = {}
    for tag, sign in (("u", 1), ("d", -1)):
        xs = [0.0] + [sign * x for x in mb.FE_POINTS_NA]
        for j, x in enumerate(xs):
            rec[f"fe_{tag}{j}_p"] = 10e-6 + 8 * x * 1e-9
            rec[f"fe_{tag}{j}_n"] = 10e-6 - 8 * x * 1e-9
            rec[f"fe_{tag}{j}_cm"] = 0.0
    it, ioff, tab = mb.frontend_params(rec)
    assert it == pytest.approx(10e-6) and ioff == pytest.approx(0, abs=1e-18) and len(tab) == 9
    rec["fe_d4_cm"] = -0.2
    with pytest.raises(m.MeasureError, match="common mode"):
        mb.frontend_params(rec)


def test_dac_unit_known_answer_and_mismatch():
    rec = {"dac_c32_p": 32 * 18e-9, "dac_c32_n": 31 * 18e-9, "dac_c0_p": 0.0, "dac_c63_p": 63 * 18e-9}
    iu, steered = mb.dac_unit(rec)
    assert iu == pytest.approx(18e-9) and steered == pytest.approx(18e-9)
    rec["dac_c63_p"] = 63 * 20e-9
    with pytest.raises(m.MeasureError, match="steered"):
        mb.dac_unit(rec)


def test_ring_table_must_rise():
    rec = {f"ring_f{i:g}": 0.06e6 * i for i in mb.RING_ICTRL_UA}
    tab = mb.ring_table(rec)
    assert tab[0] == (4e-6, pytest.approx(0.24e6))
    rec["ring_f12"] = rec["ring_f10"]
    with pytest.raises(m.MeasureError, match="does not rise"):
        mb.ring_table(rec)
    rec["ring_f12"] = -15.0                    # a measure that did not run
    with pytest.raises(m.MeasureError):
        mb.ring_table(rec)


def test_sensitivity_known_answer_in_both_orders():
    assert mb.sensitivity(1.005e6, 0.995e6, 1e6, 0.01) == pytest.approx(0.5)
    assert mb.sensitivity(0.995e6, 1.005e6, 1e6, 0.01) == pytest.approx(0.5)
    assert mb.sensitivity(1.01e6, 0.99e6, 1e6, 0.01) == pytest.approx(1.0)
    with pytest.raises(m.MeasureError):
        mb.sensitivity(1e6, -1.0, 1e6)


def test_ring_noise_psd_adds_every_stage():
    psd = mb.ring_noise_psd([1.0], [1e-5], [2e-5], 0.3, 0.1)
    assert psd[0] == pytest.approx(3 * ((0.3e-5) ** 2 + (0.1 * 2e-5) ** 2))


# ---------------------------------------------------------------- noise sequences and SNDR

def test_colored_noise_has_its_density():
    rng = np.random.default_rng(1)
    x = mb.colored_noise([0.01, 1000.0], [2e-12, 2e-12], 20000, 1000.0, rng)
    # white 2 pA/rtHz up to 500 Hz: 2 pA x sqrt(500) = 44.7 pA rms
    assert np.std(x) == pytest.approx(2e-12 * np.sqrt(500), rel=0.03)
    # 1/f: density 1e-6/sqrt(f); rms 0.1..10 Hz is 1e-6 sqrt(ln 100) = 2.146e-6
    f = np.logspace(-2, 3, 60)
    x = mb.colored_noise(f, 1e-6 / np.sqrt(f), 100000, 1000.0, np.random.default_rng(2))
    p = np.abs(np.fft.rfft(x)) ** 2 * 2 / (x.size * 1000.0)
    fk = np.fft.rfftfreq(x.size, 1e-3)
    band = (fk >= 0.1) & (fk <= 10)
    assert np.sqrt(p[band].sum() * fk[1]) == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=0.1)


def test_colored_noise_refuses_a_garbled_spectrum():
    rng = np.random.default_rng(1)
    for f, d in (([1, 1], [1, 1]), ([1, 2], [1, -1]), ([0, 2], [1, 1]), ([1, 2], [1])):
        with pytest.raises(m.MeasureError):
            mb.colored_noise(f, d, 100, 1000.0, rng)


def tone(n=10000, spur=0.001, spur_bin=30):
    k = np.arange(n)
    return np.sin(2 * np.pi * 10 * k / n) + spur * np.sin(2 * np.pi * spur_bin * k / n)


def test_sndr_known_answers():
    assert mb.sndr_db(tone(), 1000.0, 1.0, (0.1, 10.0)) == pytest.approx(60.0, abs=1e-6)
    assert mb.sndr_db(tone(spur=0.002), 1000.0, 1.0, (0.1, 10.0)) == pytest.approx(53.98, abs=0.01)
    # a spur outside the band (20 Hz) is not counted; one just inside (10 Hz) is
    x = tone(spur=0.01, spur_bin=200) + 1e-4 * np.sin(2 * np.pi * 100 * np.arange(10000) / 10000)
    assert mb.sndr_db(x, 1000.0, 1.0, (0.1, 10.0)) == pytest.approx(80.0, abs=0.01)
    assert mb.sndr_db(5.0 + tone(), 1000.0, 1.0, (0.1, 10.0)) == pytest.approx(60.0, abs=1e-6)


def test_sndr_refuses_incoherent_or_garbled_records():
    with pytest.raises(m.MeasureError, match="coherent"):
        mb.sndr_db(tone(n=10050), 1000.0, 1.0, (0.1, 10.0))
    with pytest.raises(m.MeasureError):
        mb.sndr_db(np.full(10000, np.nan), 1000.0, 1.0, (0.1, 10.0))
    with pytest.raises(m.MeasureError, match="no tone"):
        mb.sndr_db(np.sin(2 * np.pi * 10 * np.arange(10000) / 10000), 1000.0, 1.0, (0.1, 10.0))


def test_gain_error_known_answers():
    assert mb.gain_err_pct(1.03, 1.0) == pytest.approx(3.0)
    assert mb.gain_err_pct(1.0, 1.03) == pytest.approx(-2.9126, abs=1e-4)
    assert mb.gain_err_pct(1.0, -1.0) == pytest.approx(-200.0)
    with pytest.raises(m.MeasureError, match="dead"):
        mb.gain_err_pct(1.0, 0.0)


def test_read_spectrum_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        mb.read_spectrum(str(tmp_path / "none.txt"), "x")
    p = tmp_path / "s.txt"
    p.write_text("frequency inoise_spectrum\n" + "\n".join(f"{f} {1e-12}" for f in range(1, 20)))
    f, s = mb.read_spectrum(str(p), "x")
    assert f[0] == 1 and s[-1] == 1e-12
    p.write_text("frequency inoise_spectrum\n" + "\n".join(f"{f} {-1e-12}" for f in range(1, 20)))
    with pytest.raises(m.MeasureError):
        mb.read_spectrum(str(p), "x")
    p.write_text("frequency inoise_spectrum\n1 2 3\n")
    with pytest.raises(m.MeasureError):
        mb.read_spectrum(str(p), "x")


def test_params_round_trip_through_the_model(tmp_path):
    text = mb.params_text("tt", 10e-6, 4e-9, 20e-9, [(-6e-7, 7.5), (0.0, 8.0), (6e-7, 7.5)],
                          [(4e-6, 4e5), (16e-6, 8e5)])
    p = tmp_path / "p.txt"
    p.write_text(text)
    r = run_kat(tmp_path, p)
    assert re.search(r"^failures = 0$", r.stdout, re.M), r.stdout + r.stderr


def test_signoff_env_refuses_a_run_outside_signoff(monkeypatch, tmp_path):
    import simulation as sim
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(sim.BenchError, match="SIGNOFF_HEADER"):
        sim.signoff_env("SIGNOFF_VDD")
    (tmp_path / "h.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    with pytest.raises(sim.BenchError, match="SIGNOFF_VDD"):
        sim.signoff_env("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    header, netlist, workdir, env = sim.signoff_env("SIGNOFF_VDD")
    assert header == "* tt\n" and os.path.isabs(netlist) and env == {"SIGNOFF_VDD": "1.8"}
