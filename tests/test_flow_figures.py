import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures as f  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run(tmp_path, capsys, **replace):
    paths = {"slow": case("sta_slow.log"), "fast": case("sta_fast.log"),
             "route": case("route.json"), "final": case("final.json")}
    for key, text in replace.items():
        paths[key] = str(tmp_path / key)
        with open(paths[key], "w") as handle:
            handle.write(text)
    status = f.main(["--sta-slow", paths["slow"], "--sta-fast", paths["fast"],
                     "--route-metrics", paths["route"], "--final-metrics", paths["final"]])
    out = capsys.readouterr()
    return status, out.out, out.err


# KNOWN ANSWERS

def test_known_answer(tmp_path, capsys):
    status, out, _ = run(tmp_path, capsys)
    assert status == 0
    lines = out.splitlines()
    assert lines[:5] == [
        "setup_slack_slow_ns = 492.7110",
        "hold_slack_slow_ns = 0.6310",
        "setup_slack_fast_ns = 497.8153",
        "hold_slack_fast_ns = -0.0512",
        "violations = 5",
    ]
    assert "cells: 3897 (950 of them tap cells), cell area 28270 um^2" in lines
    assert "core area: 71731 um^2" in lines


def test_corners_not_swapped(tmp_path, capsys):
    slow = "setup_ns 1.5\nhold_ns 0.3\n"
    fast = "setup_ns 2.5\nhold_ns 0.1\n"
    _, out, _ = run(tmp_path, capsys, slow=slow, fast=fast)
    assert "setup_slack_slow_ns = 1.5000" in out and "hold_slack_fast_ns = 0.1000" in out
    _, out, _ = run(tmp_path, capsys, slow=fast, fast=slow)
    assert "setup_slack_slow_ns = 2.5000" in out and "hold_slack_fast_ns = 0.3000" in out


def test_negative_slack_keeps_its_sign():
    assert f.read_slacks("setup_ns -12.25\nhold_ns -0.5\n", "x") == {"setup": -12.25, "hold": -0.5}


def test_violations_add_drc_and_antenna(tmp_path, capsys):
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 7}
    _, out, _ = run(tmp_path, capsys, route=json.dumps(route))
    assert "violations = 7" in out
    route = {"detailedroute__route__drc_errors": 11, "detailedroute__antenna__violating__nets": 0}
    _, out, _ = run(tmp_path, capsys, route=json.dumps(route))
    assert "violations = 11" in out


# MISSING OR GARBLED

@pytest.mark.parametrize("text", [
    "",                                        # empty log
    "setup_ns 492.7\n",                        # hold missing
    "hold_ns 0.6\n",                           # setup missing
    "setup_ns 1.0\nsetup_ns 2.0\nhold_ns 0.1\n",   # repeated
    "setup_ns 4.9x\nhold_ns 0.1\n",            # garbled
    "setup_ns nan\nhold_ns 0.1\n",             # not a number
    "setup_ns 1e+30\nhold_ns 0.1\n",           # no path timed
    "setup_ns 1.0\nhold_ns -1e+30\n",          # no path timed, negative
])
def test_slack_log_refused(tmp_path, capsys, text):
    status, out, err = run(tmp_path, capsys, slow=text)
    assert status == 1
    assert out == "" and "flow figures:" in err


@pytest.mark.parametrize("text", [
    "",                                                                  # empty
    "{\"detailedroute__route__drc_errors\": 0",                          # truncated
    "{\"detailedroute__antenna__violating__nets\": 0}",                  # DRC count missing
    "{\"detailedroute__route__drc_errors\": 0}",                         # antenna count missing
    "{\"detailedroute__route__drc_errors\": \"0\", "
    "\"detailedroute__antenna__violating__nets\": 0}",                   # a string
    "{\"detailedroute__route__drc_errors\": -1, "
    "\"detailedroute__antenna__violating__nets\": 0}",                   # not measured
    "[0, 0]",                                                            # not a table
])
def test_route_metrics_refused(tmp_path, capsys, text):
    status, out, _ = run(tmp_path, capsys, route=text)
    assert status == 1 and out == ""


def test_final_metrics_missing_area_refused(tmp_path, capsys):
    with open(case("final.json")) as handle:
        final = json.load(handle)
    del final["finish__design__core__area"]
    status, out, _ = run(tmp_path, capsys, final=json.dumps(final))
    assert status == 1 and out == ""


def test_missing_file_refused(capsys):
    status = f.main(["--sta-slow", case("no_such.log"), "--sta-fast", case("sta_fast.log"),
                     "--route-metrics", case("route.json"), "--final-metrics", case("final.json")])
    assert status == 1
    assert capsys.readouterr().out == ""
