#!/usr/bin/env python3
"""Writes doc/mismatch.md from the logs of one `make mismatch30` run of the trim bench."""

import argparse
import csv
import pathlib
import re
import shlex
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import run_record as rr  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rovcco.limits.toml"
FIGURES = ("offset_na", "cover_na", "step_na", "gain_cpn", "superposition_na", "code", "step_code")
ROWS = {"offset": "offset_na", "trim_cover": "cover_na", "trim_step": "step_na"}


RecordError = rr.RecordError


# ---------------------------------------------------------------- inputs

def read_run(path):
    """The command and dates that the make target wrote beside the run's folder, its samples and corners."""
    fields = rr.read_run_txt(path, finished=False)
    words = shlex.split(fields["command"])
    try:
        samples = int(words[words.index("--samples") + 1])
        corners = words[words.index("--corner") + 1].split(",")
    except (ValueError, IndexError):
        raise RecordError(f"{path}: the command names no --samples N and --corner list") from None
    return fields, samples, corners


def row_limits(path=LIMITS):
    """{row: (min, max)} of the trim rows, from the locked limits (None where a side is open)."""
    try:
        spec = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise RecordError(f"cannot read the rows of {path}: {e}") from None
    found = {r["name"]: (r.get("min"), r.get("max")) for r in spec if r.get("name") in ROWS}
    if set(found) != set(ROWS):
        raise RecordError(f"{path} lacks the rows {sorted(set(ROWS) - set(found))}")
    return found


def read_sample(path):
    """Figures, the largest step's source, warnings and the failure message of one sample's log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e}") from None
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise RecordError(f"{path}: {name} = {value!r} is not a number") from None
    failure = re.findall(r"^trim bench: (.+)$", text, re.M)
    if figures and set(figures) != set(FIGURES):
        raise RecordError(f"{path}: garbled, figures {sorted(set(FIGURES) - set(figures))} missing")
    if not figures and not failure:
        tail = [line.strip() for line in text.splitlines() if line.strip()][-1:] or ["(empty log)"]
        failure = [f"no figures; the log ends with: {tail[0]}"]
    step = re.search(r"^\s*largest step: (\d+) -> (\d+), ([\d.]+) nA, (measured|bit weights)$", text, re.M)
    if figures and not step:
        raise RecordError(f"{path}: garbled, no 'largest step' line")
    return {
        "figures": figures,
        "failure": failure[0] if failure else None,
        "step_at": f"{step.group(1)} -> {step.group(2)}" if step else "",
        "step_source": step.group(4) if step else "",
        "warnings": re.findall(r"^\s*warning: (.+)$", text, re.M),
    }


def read_values(path):
    """{(row, where): (value, netlist)} from signoff's values.csv."""
    try:
        with open(path, newline="") as f:
            table = list(csv.DictReader(f))
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e}") from None
    out = {}
    for r in table:
        try:
            out[(r["row"], r["where"])] = (float(r["value"]), r["netlist"])
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path}: garbled line {r}") from None
    return out


def read_console(path):
    """signoff's row lines {row: status} and the netlist it names ("schematic", "extracted", "configured")."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise RecordError(f"cannot read signoff's output: {e}") from None
    statuses = dict(re.findall(r"^row (\S+), ([^:]+): ", text, re.M))
    netlist = rr.netlist_line(text)
    if not statuses or not netlist:
        raise RecordError(f"{path}: no row lines or no netlist line (garbled, or the run did not finish)")
    kind, blocks = netlist
    if kind == "schematic" and blocks:
        return statuses, f"schematics of {blocks}; every other block from its layout's extraction"
    return statuses, kind


def collect(record_dir):
    """The run's record: command and dates, and for each corner its samples' figures in sample order."""
    record_dir = pathlib.Path(record_dir)
    run, samples, corners = read_run(record_dir / "run.txt")
    statuses, netlist = read_console(record_dir / "console.log")
    run["netlist"] = netlist
    trim_dir = record_dir / "run" / "spec" / "trim"
    values = read_values(record_dir / "run" / "spec" / "values.csv")
    result = {}
    for corner in corners:
        result[corner] = []
        folders = sorted((int(mm.group(1)), d) for d in trim_dir.glob(f"{corner}_sample_*")
                         if (mm := re.fullmatch(re.escape(corner) + r"_sample_(\d+)", d.name)))
        if len(folders) != samples:
            raise RecordError(f"{trim_dir}: {len(folders)} samples at {corner}, the command asked for {samples}")
        for n, folder in folders:
            log = folder / "command.log"
            if not log.exists():
                raise RecordError(f"missing log {log}: sample {n} at {corner} did not run")
            s = read_sample(log)
            s["sample"] = n
            for row, figure in ROWS.items():
                key = (row, f"{corner} sample {n}")
                if key in values:
                    if not s["figures"] or abs(values[key][0] - s["figures"][figure]) > 1e-3 * max(1.0, abs(values[key][0])):
                        raise RecordError(f"{corner} sample {n}: {row} is {values[key][0]} in values.csv, "
                                          f"{s['figures'].get(figure, 'missing')} in its log")
                elif s["figures"] and not statuses.get(row, "").startswith("not measured"):
                    # signoff lists a row's values only when every run measured it
                    raise RecordError(f"values.csv has no {row} for {corner} sample {n}, and signoff does not "
                                      f"say the row is not measured")
            result[corner].append(s)
    return run, samples, result


# ---------------------------------------------------------------- judgement and text

def misses(sample, limits):
    """[(row, text)] of the rows that the sample fails; a sample with no figures fails every row."""
    if not sample["figures"]:
        return [(row, f"not measured: {sample['failure']}") for row in ROWS]
    out = []
    for row, figure in ROWS.items():
        lo, hi = limits[row]
        v = sample["figures"][figure]
        if lo is not None and v < lo or hi is not None and v > hi:
            bound = " and ".join(t for t in (f"at least {lo:g}" if lo is not None else "",
                                             f"at most {hi:g}" if hi is not None else "") if t)
            out.append((row, f"{v:.3f} nA ({bound})"))
    return out


def corner_summary(samples):
    good = [s for s in samples if s["figures"]]
    if not good:
        return None
    offsets = [s["figures"]["offset_na"] for s in good]
    least = min(good, key=lambda s: s["figures"]["cover_na"])
    worst = max(good, key=lambda s: s["figures"]["step_na"])
    return {
        "measured": len(good),
        "offset": (min(offsets), max(offsets)),
        "cover": (least["figures"]["cover_na"], least["sample"]),
        "step": (worst["figures"]["step_na"], worst["sample"], worst["step_at"], worst["step_source"]),
        "warnings": sum(1 for s in good if s["warnings"]),
    }


def render(run, samples, result, limits, generator="tools/mismatch_record.py"):
    lines = [f"# Trim rows at {samples} mismatch samples a corner", "",
             f"This file is generated by {generator} from the logs of one `make mismatch30` run; "
             "edit the generator, not the file.", "",
             "The trim bench searches the code at 27 C and 1.8 V on each sample's own process and mismatch, then "
             "measures offset, trim cover and the largest step at the corner through the gain of the same run. "
             "The major carries (15 to 16, 31 to 32, 47 to 48) are measured directly and the other steps come "
             "from the bit weights.", "",
             "| Run | |", "|---|---|",
             f"| Command | `{run['command']}` |",
             f"| Started | {run['started']} |"]
    if "finished" in run:
        lines.append(f"| Finished | {run['finished']} (exit status {run['exit']}) |")
    else:
        lines.append("| Finished | not recorded: the run did not finish |")
    lines += [f"| Netlist | {run['netlist']} |", "",
              "## Summary", "",
              "| Corner | Samples | Measured | Offset range (nA) | Least cover (nA) | Largest step (nA) "
              "| Superposition warnings | Samples failing a row |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, ss in result.items():
        failing = [s["sample"] for s in ss if misses(s, limits)]
        summ = corner_summary(ss)
        fail_text = ", ".join(str(n) for n in failing) or "none"
        if summ is None:
            lines.append(f"| {corner} | {len(ss)} | 0 | | | | | {fail_text} |")
            continue
        step, at_sample, step_at, source = summ["step"]
        lines.append(f"| {corner} | {len(ss)} | {summ['measured']} | {summ['offset'][0]:+.2f} to "
                     f"{summ['offset'][1]:+.2f} | {summ['cover'][0]:.1f} (sample {summ['cover'][1]}) | {step:.3f} "
                     f"(sample {at_sample}, {step_at}, {source}) | {summ['warnings']} | {fail_text} |")
    lines += ["", "Limits (locked): " + ", ".join(
        f"{row} " + " and ".join(t for t in (f"at least {lo:g}" if lo is not None else "",
                                             f"at most {hi:g}" if hi is not None else "") if t) + " nA"
        for row, (lo, hi) in limits.items()) + ".", ""]

    lines += ["## Failures", ""]
    failures = [(c, s, row, text) for c, ss in result.items() for s in ss for row, text in misses(s, limits)]
    if failures:
        lines += ["| Corner | Sample | Row | Figure or reason |", "|---|---|---|---|"]
        lines += [f"| {c} | {s['sample']} | {row} | {text.replace('|', '/')} |" for c, s, row, text in failures]
    else:
        lines.append("No sample fails a row.")
    lines.append("")

    for corner, ss in result.items():
        lines += [f"## Samples at {corner}", "",
                  "| Sample | Code | Offset (nA) | Cover (nA) | Largest step (nA) | Step at | From | Gain (count/nA) "
                  "| Superposition error (nA) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for s in ss:
            f = s["figures"]
            if not f:
                lines.append(f"| {s['sample']} | | not measured | | | | | | |")
                continue
            mark = " (warning)" if s["warnings"] else ""
            lines.append(f"| {s['sample']} | {f['code']:.0f} | {f['offset_na']:+.3f} | {f['cover_na']:.2f} | "
                         f"{f['step_na']:.3f} | {s['step_at']} | {s['step_source']} | {f['gain_cpn']:.4f} | "
                         f"{f['superposition_na']:+.3f}{mark} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("record_dir", help="run.txt (command and dates), console.log and run/ (the --out folder)")
    ap.add_argument("--out", required=True, help="the Markdown file to write")
    ap.add_argument("--limits", default=str(LIMITS))
    a = ap.parse_args(argv)
    try:
        run, samples, result = collect(a.record_dir)
        text = render(run, samples, result, row_limits(a.limits))
    except RecordError as e:
        print(f"mismatch_record: {e}", file=sys.stderr)
        return 1
    pathlib.Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
