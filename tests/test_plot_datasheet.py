"""The datasheet generator's parser and INL curve (tools/plot_datasheet.py); matplotlib is not needed here."""
import pathlib
import sys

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
