import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import run_record as rr  # noqa: E402

RUN = "command: signoff sim a.toml trim --corner tt\nstarted: 2026-12-23T04:39:30Z\n" \
      "finished: 2026-12-23T05:15:18Z, exit status 1\n"


def test_run_txt_known_answer(tmp_path):
    p = tmp_path / "run.txt"
    p.write_text(RUN)
    f = rr.read_run_txt(p)
    assert f["command"] == "signoff sim a.toml trim --corner tt"
    assert f["finished"] == "2026-12-23T05:15:18Z" and f["exit"] == 1


def test_unfinished_run_only_where_allowed(tmp_path):
    p = tmp_path / "run.txt"
    p.write_text(RUN.splitlines(True)[0] + RUN.splitlines(True)[1])
    assert "exit" not in rr.read_run_txt(p, finished=False)
    with pytest.raises(rr.RecordError):
        rr.read_run_txt(p)


@pytest.mark.parametrize("text", [
    RUN.replace("started: 2026-12-23T04:39:30Z", "started: yesterday"),
    RUN.replace(", exit status 1", ""),
    RUN.replace("command: ", "cmd: "),
])
def test_garbled_or_missing_run_txt_fails(tmp_path, text):
    p = tmp_path / "run.txt"
    p.write_text(text)
    with pytest.raises(rr.RecordError):
        rr.read_run_txt(p)
    with pytest.raises(rr.RecordError):
        rr.read_run_txt(tmp_path / "none.txt")


def test_netlist_line():
    assert rr.netlist_line("row x, met: 1\nNot a sign-off. Schematic of bias, ring; runs in b\n") == \
        ("schematic", "bias, ring")
    assert rr.netlist_line("Not a sign-off. Extracted; runs in b\n") == ("extracted", None)
    assert rr.netlist_line("row x, met: 1\n") is None


def test_mv_figures_known_answer_and_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vcm_mv = 412.5\nnoise = 3\nmin_margin_mv = -2.25\n")
    assert rr.mv_figures(log) == {"vcm_mv": 412.5, "min_margin_mv": -2.25}
    log.write_text("vcm_mv = n/a\n")
    with pytest.raises(rr.RecordError):
        rr.mv_figures(log)
    with pytest.raises(rr.RecordError):
        rr.mv_figures(tmp_path / "missing.log")


def test_run_table_says_an_unfinished_run():
    run = {"command": "signoff sim a.toml levels", "started": "2026-12-23T04:39:30Z", "netlist": "schematic"}
    assert "| Finished | not recorded: the run did not finish |" in rr.run_table(run)
    run.update(finished="2026-12-23T05:00:00Z", exit=1)
    assert "| Finished | 2026-12-23T05:00:00Z (exit status 1) |" in rr.run_table(run)
