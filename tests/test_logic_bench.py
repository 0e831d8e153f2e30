"""Tests of the logic bench's runner (benches/logic_bench.py): the parse of the bench's output and its failures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_bench as lb  # noqa: E402


def output(oks=120, fails=(), failures=None, reset_unknowns=0, done=True, extra=()):
    lines = [f"ok   zero input, edge {i}: code 0 sum 1440 valid 1 (dP 720 dN 720)" for i in range(oks)]
    lines += [f"FAIL {what}" for what in fails]
    lines.append("simulated 190.0 ms")
    lines.append(f"failures = {len(fails) if failures is None else failures}")
    lines.append(f"reset_unknowns = {reset_unknowns}")
    lines += list(extra)
    if done:
        lines.append("done")
    lines.append("benches/tb_rovcco_logic.sv:480: $finish called at 190010694593 (1ps)")
    return "\n".join(lines) + "\n"


# ---- known answers ----

def test_a_clean_run_reads_zero_and_zero():
    assert lb.parse(output()) == {"failures": 0, "reset_unknowns": 0}


def test_failures_and_unknowns_are_read_apart():
    got = lb.parse(output(fails=["ring N stopped, edge 9: code 0", "reset: 3 output bits unknown"],
                          reset_unknowns=3))
    assert got == {"failures": 2, "reset_unknowns": 3}
    got = lb.parse(output(fails=["a", "b", "c"], reset_unknowns=2))
    assert got == {"failures": 3, "reset_unknowns": 2}


# ---- missing or garbled output ----

def test_a_run_without_its_done_marker_fails():
    with pytest.raises(lb.BenchError, match="done"):
        lb.parse(output(done=False))


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures =", "failures = 1 2"])
def test_a_garbled_failure_count_fails(line):
    text = output().replace("failures = 0", line)
    with pytest.raises(lb.BenchError):
        lb.parse(text)


def test_a_garbled_unknown_count_fails():
    with pytest.raises(lb.BenchError):
        lb.parse(output().replace("reset_unknowns = 0", "reset_unknowns = 0x1"))


@pytest.mark.parametrize("name", ["failures", "reset_unknowns"])
def test_a_missing_figure_fails(name):
    text = "\n".join(line for line in output().splitlines() if not line.startswith(name))
    with pytest.raises(lb.BenchError, match=name):
        lb.parse(text)


def test_a_repeated_figure_fails():
    with pytest.raises(lb.BenchError):
        lb.parse(output(extra=["failures = 0"]))


def test_a_count_that_disagrees_with_the_fail_lines_fails():
    with pytest.raises(lb.BenchError, match="FAIL lines"):
        lb.parse(output(fails=["one"], failures=0))
    with pytest.raises(lb.BenchError, match="FAIL lines"):
        lb.parse(output(failures=1))


def test_a_run_with_too_few_checks_fails():
    with pytest.raises(lb.BenchError, match="checks"):
        lb.parse(output(oks=10))


@pytest.mark.parametrize("text", [None, b"done\nfailures = 0\n", ""])
def test_no_text_fails(text):
    with pytest.raises(lb.BenchError):
        lb.parse(text)


# ---- the runner ----

def test_a_failed_compile_exits_non_zero(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tb_rovcco_logic; initial begin $display(\"done\") end\n")   # no semicolon
    monkeypatch.setattr(lb, "SOURCES", lb.SOURCES[:-1] + [str(broken)])
    assert lb.main(["--work", str(tmp_path / "work")]) == 1
    assert "compile failed" in capsys.readouterr().err


def test_a_run_that_stops_early_exits_non_zero(tmp_path, monkeypatch, capsys):
    early = tmp_path / "early.sv"
    early.write_text("module tb_rovcco_logic;\n  initial begin\n    $display(\"failures = 0\");\n"
                     "    $display(\"reset_unknowns = 0\");\n    $fatal(1, \"stopped\");\n  end\nendmodule\n")
    monkeypatch.setattr(lb, "SOURCES", [str(early)])
    assert lb.main(["--work", str(tmp_path / "work")]) == 1
    assert "failures" not in capsys.readouterr().out
