"""The channel bench's replay of recorded edges into the logic (benches/channel_bench.py, benches/tb_channel_replay.sv)."""

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import channel_bench as cb  # noqa: E402
import measure as m  # noqa: E402

VDD = 1.8


def square(t, f, phase=0.0, vdd=VDD):
    """A square wave of frequency f sampled at t, with 2 ns linear edges."""
    x = (t * f + phase) % 1.0
    period = 1 / f
    rise = np.clip(x * period / 2e-9, 0, 1)
    fall = np.clip((x - 0.5) * period / 2e-9, 0, 1)
    return vdd * np.where(x < 0.5, rise, 1 - fall)


# ---------------------------------------------------------------- edges

def test_logic_edges_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.9, 1.8])
    times, values, first = cb.logic_edges(t, v, 0.9)
    assert first == 0
    assert list(values) == [1, 0, 1]
    assert times == pytest.approx([0.5, 2.5, 4.0])


def test_logic_edges_alternate_when_a_sample_sits_on_the_threshold():
    t = np.arange(5.0)
    v = np.array([1.8, 0.9, 1.8, 0.0, 1.8])       # 0.9 counts as high: no edge at t = 1
    times, values, first = cb.logic_edges(t, v, 0.9)
    assert first == 1
    assert list(values) == [0, 1]
    assert np.all(np.diff(values) != 0)


def test_logic_edges_refuse_garbled_waveforms():
    with pytest.raises(m.MeasureError):
        cb.logic_edges([0.0, 0.0, 1.0], [0.0, 1.8, 0.0], 0.9)
    with pytest.raises(m.MeasureError):
        cb.logic_edges([0.0, 1.0], [0.0, float("nan")], 0.9)
    with pytest.raises(m.MeasureError):
        cb.logic_edges([0.0, 1.0, 2.0], [0.0, 1.8], 0.9)


def test_replay_events_are_in_time_order_with_reads():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    waves = {"clk": np.array([0, 1.8, 1.8, 0]), "rst_n": np.array([0, 0, 1.8, 1.8]),
             "ringp": np.array([1.8, 0, 1.8, 0]), "ringn": np.array([0, 0, 0, 0.0])}
    lines = cb.replay_events(t, waves, 0.9, {"m": 2.9e-6, "d": 0.2e-6}).splitlines()
    times = [float(x.split()[0]) for x in lines]
    assert times == sorted(times)
    assert lines[:4] == ["0.000000 clk 0", "0.000000 rst_n 0", "0.000000 ringp 1", "0.000000 ringn 0"]
    assert "200.000000 read_d 0" in lines and "2900.000000 read_m 0" in lines
    assert "500.000000 clk 1" in lines and "2500.000000 clk 0" in lines


def test_read_waves_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        cb.read_waves(str(tmp_path / "none.txt"))
    p = tmp_path / "w.txt"
    p.write_text("time v(clk) v(rst_n)\n" + "\n".join(f"{i} 0 0" for i in range(2000)))
    with pytest.raises(m.MeasureError, match="shape"):
        cb.read_waves(str(p))


# ---------------------------------------------------------------- the logic on replayed edges

def synthetic_level(fp, fn, t_end=5.2e-3):
    """Rings at fp and fn, reset released at 5 us, CLK rising at 20 us + k ms: the records of a level."""
    t = np.arange(0, t_end, 1e-9 * 97)
    clk = np.zeros_like(t)
    for k in range(6):
        e = 20e-6 + k * 1e-3
        clk += np.clip((t - e) / 10e-9, 0, 1) - np.clip((t - e - 0.5e-3) / 10e-9, 0, 1)
    return t, {"clk": VDD * clk, "rst_n": VDD * np.clip((t - 5e-6) / 10e-9, 0, 1),
               "ringp": square(t, fp, 0.13), "ringn": square(t, fn, 0.61)}


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing: the replay cannot run"
    return cb.compile_replay(str(tmp_path_factory.mktemp("replay")))


def test_replay_known_code(vvp, tmp_path):
    # rings at 1.0 and 0.44 MHz: 1000 and 440 counts a 1 ms sample; after CLK edge 5 (at 4.02 ms) the outputs
    # hold the sample between edges 2 and 3: CODE = round(16 S0 x 560 / 1440) LSB
    fp, fn = 1.0e6, 0.44e6
    t, w = synthetic_level(fp, fn)
    rec = cb.replay(vvp, str(tmp_path), "lvl", cb.replay_events(t, w, VDD / 2, {"d": 3.024e-3, "m": 4.024e-3}))
    want = round(16 * m.S0 * 560 / 1440)
    assert abs(rec["m_code"] - want) <= 16 * m.S0 * 2 / 1440 + 1       # one count of either ring
    assert rec["m_sum"] in (1439, 1440, 1441)
    assert rec["m_valid"] == 1 and rec["d_valid"] == 0                # VALID from the 5th edge after reset
    assert 4.02e-3 < rec["valid_rise"] < 4.03e-3


def test_replay_swapped_rings_give_a_negative_code(vvp, tmp_path):
    t, w = synthetic_level(0.44e6, 1.0e6)
    rec = cb.replay(vvp, str(tmp_path), "lvl", cb.replay_events(t, w, VDD / 2, {"d": 3.024e-3, "m": 4.024e-3}))
    assert rec["m_code"] < -16 * 500


def test_replay_stopped_ring_reads_invalid(vvp, tmp_path):
    t, w = synthetic_level(1.0e6, 0.44e6)
    w["ringn"] = np.zeros_like(t)
    rec = cb.replay(vvp, str(tmp_path), "lvl", cb.replay_events(t, w, VDD / 2, {"d": 3.024e-3, "m": 4.024e-3}))
    assert rec["m_valid"] == 0 and rec["valid_rise"] == -1.0


def test_replay_refuses_a_garbled_event_file(vvp, tmp_path):
    with pytest.raises(cb.sim.BenchError, match="failed"):
        cb.replay(vvp, str(tmp_path), "lvl", "0.0 clk 0\n1.0 clk\n")
    with pytest.raises(cb.sim.BenchError, match="failed"):
        cb.replay(vvp, str(tmp_path), "lvl", "5.0 clk 0\n1.0 clk 1\n")
    with pytest.raises(cb.sim.BenchError, match="failed"):
        cb.replay(vvp, str(tmp_path), "lvl", "0.0 clock 0\n")
