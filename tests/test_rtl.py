"""The logic in Icarus: the signoff logic bench (benches/logic_bench.py) must run clean."""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_logic_bench_runs_clean(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing: the logic bench cannot run"
    r = subprocess.run([sys.executable, "benches/logic_bench.py", "--work", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"^failures = 0$", r.stdout, re.M), r.stdout
    assert re.search(r"^reset_unknowns = 0$", r.stdout, re.M), r.stdout

    # the known-answer cases ran: window edges, ring floors, rounding, the wrap
    log = (tmp_path / "logic.log").read_text()
    for case in ("SUM one below its lower edge, 399 and 320", "SUM one above its upper edge, 1081 and 1080",
                 "ring N one below its floor", "ring P one below its floor", "half-way above zero",
                 "half-way below zero", "P faster across the wrap", "ring N stopped: valid 0",
                 "IREF missing: valid 0", "RINGP edge and CLK edge in one time step", "reset across a CLK edge, in reset"):
        assert re.search(r"^ok   .*" + re.escape(case), log, re.M), f"no passed check for {case!r}"
