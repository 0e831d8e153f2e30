import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures as f  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


# check_setup's report as sta.tcl fences it; empty when every register is clocked and every endpoint timed
CLEAN = "check_setup begin\ncheck_setup end\n"


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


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
    assert any(line.startswith("constraints: no unclocked register pin") for line in lines)


def test_corners_not_swapped(tmp_path, capsys):
    slow = CLEAN + "setup_ns 1.5\nhold_ns 0.3\n"
    fast = CLEAN + "setup_ns 2.5\nhold_ns 0.1\n"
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
    status, out, err = run(tmp_path, capsys, slow=CLEAN + text)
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


# CONSTRAINTS: A LOST RING CLOCK

# RINGP's counter (14 Gray and 13 binary flops) and its reset synchroniser (2) lose their clock, and 42
# endpoints go unconstrained, the CLK samplers of its Gray count (s1_p) among them
UNCLOCKED_RINGP = 29
UNCONSTRAINED_RINGP = 42

def test_flow_run_known_answer(tmp_path, capsys):
    # the logs of a whole flow run (flow/run.sh) on the good design
    status, out, _ = run(tmp_path, capsys, slow=read_case("run_sta_slow.log"), fast=read_case("run_sta_fast.log"))
    assert status == 0
    assert out.splitlines()[:4] == [
        "setup_slack_slow_ns = 492.7016",
        "hold_slack_slow_ns = 0.6327",
        "setup_slack_fast_ns = 497.8132",
        "hold_slack_fast_ns = 0.1911",
    ]


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_lost_ring_clock_fails(tmp_path, capsys, corner):
    # RINGP's create_clock misspelt (RINGQ): its counter and reset synchroniser are unclocked, and OpenSTA
    # still prints a large positive setup slack
    lost = read_case("ringp_clock_lost_sta_slow.log")
    assert float(f.re.search(r"^setup_ns\s+(\S+)", lost, f.re.M).group(1)) > 400
    status, out, err = run(tmp_path, capsys, **{corner: lost})
    assert status == 1 and out == ""
    assert "unclocked register/latch pin" in err and "unconstrained endpoint" in err
    assert "u_cnt_p" in err


def test_lost_ring_clock_counts():
    checks = f.read_setup_checks(read_case("ringp_clock_lost_sta_slow.log"), "x")
    unclocked = [items for heading, items in checks.items() if "unclocked" in heading]
    unconstrained = [items for heading, items in checks.items() if "unconstrained" in heading]
    assert len(unclocked) == 1 and len(unconstrained) == 1
    assert len(unclocked[0]) == UNCLOCKED_RINGP and len(unconstrained[0]) == UNCONSTRAINED_RINGP
    assert all("u_cnt_n" not in pin for pin in unclocked[0])


def test_check_setup_report_read():
    text = ("check_setup begin\n"
            "Warning: There are 2 unclocked register/latch pins.\n"
            "  a/CLK\n"
            "  b/CLK\n"
            "Warning: There is 1 unconstrained endpoint.\n"
            "  c/D\n"
            "check_setup end\n")
    assert f.read_setup_checks(text, "x") == {"unclocked register/latch pins": ["a/CLK", "b/CLK"],
                                              "unconstrained endpoint": ["c/D"]}
    assert f.read_setup_checks(CLEAN, "x") == {}


@pytest.mark.parametrize("section", [
    "Warning: There is 1 input port missing set_input_delay.\n  CHOP\n",
    "Warning: There is 1 combinational loop in the design.\n  x/A\n",
    "Warning: There is 1 unconstrained endpoint.\n  VALID\n",
])
def test_any_check_setup_warning_fails(tmp_path, capsys, section):
    text = "check_setup begin\n" + section + "check_setup end\nsetup_ns 1.0\nhold_ns 0.1\n"
    status, out, err = run(tmp_path, capsys, fast=text)
    assert status == 1 and out == "" and "check_setup" in err


@pytest.mark.parametrize("text", [
    "setup_ns 1.0\nhold_ns 0.1\n",                                    # no report: an old or cut log
    "check_setup begin\nsetup_ns 1.0\nhold_ns 0.1\n",                   # the run stopped inside it
    "check_setup end\nsetup_ns 1.0\nhold_ns 0.1\n",                     # no start
    "check_setup end\ncheck_setup begin\nsetup_ns 1.0\nhold_ns 0.1\n",  # out of order
    CLEAN + CLEAN + "setup_ns 1.0\nhold_ns 0.1\n",                      # twice
    "check_setup begin\nError: unknown command\ncheck_setup end\nsetup_ns 1.0\nhold_ns 0.1\n",  # unread line
    "check_setup begin\n  a/CLK\ncheck_setup end\nsetup_ns 1.0\nhold_ns 0.1\n",   # an item with no heading
    "check_setup begin\nWarning: There are 3 unclocked register/latch pins.\n  a/CLK\n  b/CLK\n"
    "check_setup end\nsetup_ns 1.0\nhold_ns 0.1\n",                    # count and list disagree
])
def test_check_setup_report_refused(tmp_path, capsys, text):
    status, out, err = run(tmp_path, capsys, slow=text)
    assert status == 1 and out == "" and "flow figures:" in err
