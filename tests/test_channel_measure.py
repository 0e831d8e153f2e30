"""Known-answer tests of the channel bench's measurement code in tools/measure.py."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure as m  # noqa: E402

MeasureError = m.MeasureError


# ---------------------------------------------------------------- records

def test_read_records_known_answer():
    log = "noise\nrec p0 1.0213e-03\nrec vcm 0.91\nrec c15 0\n"
    r = m.read_records(log, ["p0", "vcm", "c15"])
    assert r == {"p0": pytest.approx(1.0213e-3), "vcm": pytest.approx(0.91), "c15": 0.0}


@pytest.mark.parametrize("log", [
    "",                                          # missing log
    "rec p0 1e-3\n",                             # a record missing
    "rec p0 1e-3\nrec vcm nan\n",                # not a number
    "rec p0 1e-3\nrec vcm 0.9x\n",               # garbled
    "rec p0 1e-3\nrec vcm 0.9\nrec vcm 0.9\n",   # repeated
])
def test_read_records_refuses_missing_or_garbled(log):
    with pytest.raises(MeasureError):
        m.read_records(log, ["p0", "vcm"])


def test_read_records_refuses_no_text():
    with pytest.raises(MeasureError):
        m.read_records(None, ["p0"])


# ---------------------------------------------------------------- gain

def test_channel_gain_known_answer():
    # +600 nA reads 601 counts, -600 nA reads -599 counts: 1200 counts over 1200 nA
    assert m.channel_gain_cpn(601 * 16, -599 * 16) == pytest.approx(1.0, rel=1e-12)
    assert m.channel_gain_cpn(9600, -9600) == pytest.approx(1.0, rel=1e-12)
    assert m.channel_gain_cpn(4800, -4800) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("cp, cn", [
    (-9600, 9600),   # swapped sign
    (9600, 9600),    # both positive
    (0, -9600),      # a dead level
    (9600, 0),
])
def test_channel_gain_refuses_wrong_sign(cp, cn):
    with pytest.raises(MeasureError):
        m.channel_gain_cpn(cp, cn)


# ---------------------------------------------------------------- power-up

def test_running_since_known_answer():
    # two stray edges while the supply ramps, then a steady 1 us ring from 12 us
    t = np.concatenate([[2e-6, 7e-6], 12e-6 + np.arange(50) * 1e-6])
    assert m.running_since(t, 1e-6) == pytest.approx(12e-6)


def test_running_since_a_ring_that_stops_fails():
    t = 1e-6 + np.arange(20) * 1e-6
    t = np.concatenate([t, [t[-1] + 30e-6]])
    with pytest.raises(MeasureError):
        m.running_since(t, 1e-6)


@pytest.mark.parametrize("t", [[], [1e-6], [2e-6, 1e-6, 3e-6]])
def test_running_since_refuses_garbled(t):
    with pytest.raises(MeasureError):
        m.running_since(t, 1e-6)


# ---------------------------------------------------------------- wrdata records

def test_load_columns_known_answer_and_refusals(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    d = m.load_columns(str(p), 3, 2, "record")
    assert d.shape == (2, 3) and d[1, 2] == 4.0
    with pytest.raises(MeasureError, match="shape"):
        m.load_columns(str(p), 2, 2, "record")
    with pytest.raises(MeasureError, match="shape"):
        m.load_columns(str(p), 3, 3, "record")
    with pytest.raises(MeasureError, match="missing"):
        m.load_columns(str(tmp_path / "none.txt"), 3, 1, "record")
    p.write_text("time v(a) v(b)\n0 1 2\n1e-9 x 4\n")
    with pytest.raises(MeasureError, match="garbled"):
        m.load_columns(str(p), 3, 1, "record")
