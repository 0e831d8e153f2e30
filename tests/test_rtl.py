"""The logic's known-answer cases (tests/rtl/tb_rovcco_dig.sv) in Icarus: ratio code, sign, rounding,
the 14-bit wrap, the SUM and ring windows, no unknown output after reset."""
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ["rtl/rovcco_gray_counter.sv", "rtl/rovcco_dig.sv"]


def run_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing: the logic's cases cannot run"
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *RTL, "tests/rtl/tb_rovcco_dig.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, check=True, capture_output=True,
                         text=True, timeout=300).stdout
    return out


def test_rtl_cases(tmp_path):
    out = run_bench(tmp_path)
    m = re.search(r"^failures = (\d+)$", out, re.M)
    assert m, "the bench printed no failure count:\n" + out
    oks = re.findall(r"^ok ", out, re.M)
    fails = re.findall(r"^FAIL .*$", out, re.M)
    assert int(m.group(1)) == len(fails), out
    assert not fails, "\n".join(fails)
    assert len(oks) == 10, f"expected 10 cases, saw {len(oks)}:\n{out}"
