"""logic: compile and run the self-checking bench of rovcco_dig around the model; print its two figures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/rovcco_gray_counter.sv", "rtl/rovcco_dig.sv", "model/rovcco_model.sv", "benches/tb_rovcco_logic.sv"]
TOP = "tb_rovcco_logic"
FIGURES = ("failures", "reset_unknowns")
MIN_CHECKS = 100          # the bench makes about 240; fewer means cases were skipped
RUN_TIMEOUT_S = 300       # a hung run, not a slow one: the bench takes about a second


class BenchError(RuntimeError):
    pass


def parse(text):
    """{figure: count} from the bench's output. Raises BenchError when the "done" marker is missing, a figure
    is missing, repeated or not a whole number, or the failure count disagrees with the FAIL lines."""
    if not isinstance(text, str):
        raise BenchError("bench output: not text")
    lines = text.splitlines()
    if "done" not in (line.strip() for line in lines):
        raise BenchError("the bench did not reach its end (no \"done\")")
    figures = {}
    for name in FIGURES:
        found = [line for line in lines if re.match(rf"^{name}\s*=", line)]
        if len(found) != 1:
            raise BenchError(f"{name}: printed {len(found)} times")
        m = re.fullmatch(rf"{name}\s*=\s*(\d+)\s*", found[0])
        if not m:
            raise BenchError(f"{name}: garbled line {found[0]!r}")
        figures[name] = int(m.group(1))
    fails = sum(1 for line in lines if line.startswith("FAIL "))
    oks = sum(1 for line in lines if line.startswith("ok "))
    if fails != figures["failures"]:
        raise BenchError(f"failures = {figures['failures']} but {fails} FAIL lines")
    if oks + fails < MIN_CHECKS:
        raise BenchError(f"only {oks + fails} checks ran, at least {MIN_CHECKS} expected")
    return figures


def build(work):
    vvp = os.path.join(work, "tb_rovcco_logic.vvp")
    cmd = ["iverilog", "-g2012", "-s", TOP, "-o", vvp] + [os.path.join(ROOT, s) for s in SOURCES]
    try:
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise BenchError(f"iverilog: {e}") from None
    if r.returncode != 0:
        raise BenchError(f"compile failed:\n{r.stdout}{r.stderr}")
    return vvp


def simulate(vvp, log):
    try:
        r = subprocess.run(["vvp", "-n", vvp], cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as e:
        raise BenchError(f"vvp: {e}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"the run did not end within {RUN_TIMEOUT_S} s") from None
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the run failed (status {r.returncode}):\n{r.stdout[-2000:]}{r.stderr}")
    return r.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", help="build folder (default: $SIGNOFF_DIR, else a new temporary folder)")
    a = ap.parse_args(argv)
    work = a.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="rovcco_logic_")
    os.makedirs(work, exist_ok=True)
    log = os.path.join(work, "logic.log")
    try:
        out = simulate(build(work), log)
        figures = parse(out)
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    for line in out.splitlines():
        if line.startswith("FAIL "):
            print(line)
    print(f"logic: {sum(1 for line in out.splitlines() if line.startswith(('ok ', 'FAIL ')))} checks, log in {log}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
