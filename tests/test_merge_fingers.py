import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers as mf  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core A B G S VDD
X0 A G S VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=6 ps=21 w=20 l=1
X1 S G A VDD sky130_fd_pr__pfet_01v8_lvt ad=7 pd=22 as=1.5k ps=30 w=20 l=1
X2 B G S VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=1
X3 A G S VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=2
X4 A B VDD sky130_fd_pr__res_high_po w=1 l=76
Cw0 A B 1.5e-15
.ends core
"""


def devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("XMF")]


def test_parallel_fingers_merge_with_their_areas_by_terminal():
    text, fingers, count = mf.merge(NETLIST)
    assert (fingers, count) == (4, 3)
    first = devices(text)[0]
    assert first[1:6] == ["A", "G", "S", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
    p = dict(t.split("=") for t in first[6:])
    assert p["w"] == "40" and p["nf"] == "2" and p["l"] == "1"
    # X1 is drawn S..A: its as (1.5k) belongs to A, its ad (7) to S
    assert float(p["ad"]) == pytest.approx(5 + 1500) and float(p["as"]) == pytest.approx(6 + 7)
    assert float(p["pd"]) == pytest.approx(20.5 + 30) and float(p["ps"]) == pytest.approx(21 + 22)


def test_other_nets_lengths_and_lines_stay_apart():
    text, _, _ = mf.merge(NETLIST)
    rows = devices(text)
    assert sorted((r[1], r[3], dict(t.split("=") for t in r[6:])["l"]) for r in rows) == \
        [("A", "S", "1"), ("A", "S", "2"), ("B", "S", "1")]
    assert "X4 A B VDD sky130_fd_pr__res_high_po w=1 l=76" in text
    assert "Cw0 A B 1.5e-15" in text
    assert text.index(".subckt") < text.index("XMF0") < text.index(".ends")


def test_continuation_lines_join():
    text, fingers, _ = mf.merge(NETLIST.replace("ps=21 w=20 l=1", "ps=21\n+ w=20 l=1"))
    assert fingers == 4


@pytest.mark.parametrize("bad", [
    NETLIST.replace("as=6 ", "as=six "),
    NETLIST.replace("as=6 ", ""),
    NETLIST.replace("as=6 ", "as=6 m=2 "),
    NETLIST.replace(".subckt core A B G S VDD\n", ""),
    "+ w=1\n" + NETLIST,
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(mf.NetlistError):
        mf.merge(bad)


def test_missing_file_fails(tmp_path):
    assert mf.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
