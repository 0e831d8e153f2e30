import os
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_tables as rt  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "results"
ROOT = pathlib.Path(__file__).resolve().parents[1]


def table_row(table, label):
    found = [line for line in table.splitlines() if line.startswith(f"| {label} |")]
    assert len(found) == 1, label
    return [c.strip() for c in found[0].strip("|").split("|")]


def test_readme_known_answers():
    table = rt.readme_table(CASE)
    assert table_row(table, "gain at +-600 nA, untrimmed")[1:5] == ["0.765 to 1.225 cpn", "1.0013", "1.0996",
                                                                   "0.9187"]
    # the fast samples are written largest first, tt's smallest in the middle
    offset = table_row(table, "offset after one trim at 27 C / 1.8 V (10 samples)")
    assert offset[1:5] == ["+-8 nA", "-0.99 to +0.98", "-0.80 to +0.41", "-1.36 to +1.49"]
    # least cover: tt's least is written second, slow's first
    assert table_row(table, "trim cover, least (10 samples)")[2:5] == ["62.6", "58.9", "65.8"]
    # largest step: slow's largest is written second, tt's and fast's first
    assert table_row(table, "trim step, largest (10 samples)")[2:5] == ["2.43", "2.29", "2.60"]
    assert table_row(table, "model gain against transistors")[2:5] == ["+0.006", "-0.023", "+0.038"]
    assert table_row(table, "setup slack, slow / fast Liberty, 5 % derate")[2:5] == ["492.7 / 497.8", "", ""]
    assert table_row(table, "core alone: common-mode margin (core.toml)")[2:5] == ["61.6", "66.1", "56.6"]
    assert table_row(table, "phase margin, common-mode loop")[1] == ">= 55 deg"


def test_datasheet_picks_worst_with_its_corner():
    table = rt.datasheet_table(CASE)
    gain = table_row(table, "conversion gain at +-600 nA, untrimmed")
    assert gain[1:5] == ["0.765 to 1.225 (tt: 0.98 to 1.02)", "0.9187 (fast)", "1.0013", "1.0996 (slow)"]
    offset = table_row(table, "offset after one trim at 27 C and 1.8 V")
    assert offset[2:5] == ["-1.36 (fast)", "-0.99 to +0.98", "+1.49 (fast)"]
    assert table_row(table, "phase margin, common-mode loop")[2:5] == ["56.6 (fast)", "61.6", "66.0 (slow)"]
    assert table_row(table, "ring flicker referred to the input, 0.1 to 10 Hz")[2:5] == ["5.1 (slow)", "6.7",
                                                                                       "8.9 (fast)"]
    assert table_row(table, "analog supply power, IREF included")[1:5] == ["<= 110 at tt", "", "79.9", ""]


def test_source_line_names_the_run():
    line = rt.source_line(CASE)
    assert "9e00bb1 (2026-12-23" in line and "23 minutes" in line and "106 CPU-minutes" in line


@pytest.mark.parametrize("name, old, new", [
    ("rovcco.csv", "pm_cm,fast,56.6", "pm_cm,fast,n/a"),
    ("rovcco.csv", "pm_cm,fast,56.6", "pm_cm,fast,nan"),
    ("rovcco.csv", "pm_cm,fast,56.6", "pm_cm,corner9,56.6"),
    ("rovcco.csv", "row,where,value", "row,place,value"),
    ("core.csv", "core_pm_cm,tt", "other_row,tt"),
    ("figures.csv", "model,fast,ring_noise_pa,8.9\n", ""),
    ("run.txt", "commit: 9e00bb1", "commit: zzz"),
    ("run.txt", "cpu_s: 6360", "cpu_s: many"),
])
def test_garbled_or_missing_record_fails(tmp_path, name, old, new):
    record = tmp_path / "record"
    shutil.copytree(CASE, record)
    text = (record / name).read_text()
    assert old in text
    (record / name).write_text(text.replace(old, new, 1))
    with pytest.raises(rt.RecordError):
        rt.readme_table(record)
        rt.datasheet_table(record)
        rt.source_line(record)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rt.RecordError):
        rt.readme_table(tmp_path)


def test_markers_must_stand_once():
    body = "| a |"
    text = f"x\n{rt.BEGIN.format(name='t')}\nold\n{rt.END.format(name='t')}\ny\n"
    assert rt.replace_block(text, "t", body) == f"x\n{rt.BEGIN.format(name='t')}\n{body}\n{rt.END.format(name='t')}\ny\n"
    with pytest.raises(rt.RecordError):
        rt.replace_block(text + text, "t", body)
    with pytest.raises(rt.RecordError):
        rt.replace_block("no markers", "t", body)


def fake_run(tmp_path, verdict='"PASS"', ring_lines=1):
    run = tmp_path / "signoff"
    for config in rt.CONFIGS:
        (run / config / "spec").mkdir(parents=True)
        shutil.copy(CASE / f"{config}.csv", run / config / "spec" / "values.csv")
        (run / config / "report.json").write_text('{"verdict": ' + verdict + "}")
    for corner, ring, total in (("tt", 6.7, 16.2), ("slow", 5.1, 14.3), ("fast", 8.9, 18.6)):
        log = run / "rovcco" / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"ring_noise_pa = {ring}\n" * ring_lines + f"in_total_pa = {total}\n")
    return run


def test_capture_writes_a_record_that_renders(tmp_path):
    record = tmp_path / "record"
    rt.capture(fake_run(tmp_path), "9e00bb19de193dfbbfdeedaa93e821bd84fc8699", 1380, 6360, record)
    assert rt.readme_table(record) == rt.readme_table(CASE)
    assert rt.datasheet_table(record) == rt.datasheet_table(CASE)
    assert "rovcco SIGNOFF PASS" in (record / "run.txt").read_text()


@pytest.mark.parametrize("verdict, ring_lines", [("PASS", 1), ('"PASS"', 2), ('"PASS"', 0)])
def test_capture_refuses_a_garbled_run(tmp_path, verdict, ring_lines):
    with pytest.raises(rt.RecordError):
        rt.capture(fake_run(tmp_path, verdict, ring_lines), "9e00bb1", 1, 1, tmp_path / "record")


def test_datasheet_rows_at_one_corner_side_by_side():
    table = rt.datasheet_table(CASE)
    assert table_row(table, "setup slack at slow; at fast (5 % derate)")[1:5] == [">= 0", "", "492.7; 497.8", ""]
    assert table_row(table, "routing and antenna violations after detailed route")[1] == "<= 0"


def test_published_tables_are_the_records():
    assert rt.render(ROOT / "doc" / "record", check=True) == []
