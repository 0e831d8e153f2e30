#!/usr/bin/env python3
"""Writes doc/mismatch.md from the logs of one `make mismatch30` run of the trim bench, and its section on the
levels bench from one `make mismatch-levels` run (--levels)."""

import argparse
import csv
import pathlib
import re
import shlex
import statistics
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
    figures = rr.log_figures(path, text, "|".join(map(re.escape, FIGURES)))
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
             *rr.run_table(run)]
    lines += ["",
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


# ---------------------------------------------------------------- levels over mismatch

LEVELS_HEADING = "## Levels over mismatch"
LEVELS_FIGURES = ("min_margin_mv", "vcm_mv", "window_mv")


def read_levels_sample(path):
    """{min_margin_mv, vcm_mv, window_mv, binding} of one levels sample's log, or {"failure": text} when the
    run printed no figure."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e}") from None
    figures = rr.mv_figures(path, text)
    if not figures:
        errors = re.findall(r"^ERROR: (.+)$", text, re.M)
        tail = [line.strip() for line in text.splitlines() if line.strip()][-1:] or ["(empty log)"]
        return {"failure": errors[0] if errors else f"no figures; the log ends with: {tail[0]}"}
    missing = [n for n in LEVELS_FIGURES if n not in figures]
    if missing:
        raise RecordError(f"{path}: garbled, {', '.join(missing)} missing")
    margins = {n: v for n, v in figures.items() if re.match(r"(top|bot|ota|out|cmfb|mir)_", n)}
    if not margins:
        raise RecordError(f"{path}: garbled, no margin figures")
    binding = min(margins, key=margins.get)
    if abs(margins[binding] - figures["min_margin_mv"]) > 1e-3 * max(1.0, abs(figures["min_margin_mv"])):
        raise RecordError(f"{path}: min_margin_mv is not the least margin ({binding} = {margins[binding]})")
    return {name: figures[name] for name in LEVELS_FIGURES} | {"binding": binding}


def collect_levels(record_dir):
    """The run's record and, for each corner of its command, its samples in sample order."""
    record_dir = pathlib.Path(record_dir)
    run, samples, corners = read_run(record_dir / "run.txt")
    _, run["netlist"] = read_console(record_dir / "console.log")
    levels_dir = record_dir / "run" / "spec" / "levels"
    result = {}
    for corner in corners:
        folders = sorted((int(mm.group(1)), d) for d in levels_dir.glob(f"{corner}_sample_*")
                         if (mm := re.fullmatch(re.escape(corner) + r"_sample_(\d+)", d.name)))
        if len(folders) != samples:
            raise RecordError(f"{levels_dir}: {len(folders)} samples at {corner}, the command asked for {samples}")
        result[corner] = [dict(read_levels_sample(folder / "run.log"), sample=n) for n, folder in folders]
    return run, samples, result


def levels_summary(samples, limit):
    """Least margin (its sample and the margin that sets it), VCM's mean, sigma and span, the least window,
    and the samples that fail the row or printed nothing."""
    good = [s for s in samples if "failure" not in s]
    failing = [s["sample"] for s in samples if "failure" in s or s["min_margin_mv"] < limit]
    if len(good) < 2:
        return {"measured": len(good), "failing": failing}
    least = min(good, key=lambda s: s["min_margin_mv"])
    vcm = [s["vcm_mv"] for s in good]
    return {"measured": len(good), "failing": failing,
            "least": (least["min_margin_mv"], least["sample"], least["binding"]),
            "vcm": (statistics.mean(vcm), statistics.stdev(vcm), min(vcm), max(vcm)),
            "window": min(s["window_mv"] for s in good)}


def render_levels(run, samples, result, limit):
    lines = [LEVELS_HEADING, "",
             f"The levels bench at {samples} mismatch samples a corner, at slow and at the two crossings with the "
             "narrowest headroom window. This section is generated by tools/mismatch_record.py --levels from the "
             "logs of one `make mismatch-levels` run; edit the generator, not the file. The window must be at "
             f"least 2 x (115 mV + 3 sigma of VCM); the row's limit is {limit:g} mV.", "",
             *rr.run_table(run)]
    lines += ["",
              "| Corner | Samples | Measured | Least margin (mV) | Set by | VCM mean (mV) | VCM sigma (mV) "
              "| VCM span (mV) | Least window (mV) | 2 x (115 + 3 sigma) (mV) | Samples failing the row |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, ss in result.items():
        summ = levels_summary(ss, limit)
        fail_text = ", ".join(str(n) for n in summ["failing"]) or "none"
        if "least" not in summ:
            lines.append(f"| {corner} | {len(ss)} | {summ['measured']} | | | | | | | | {fail_text} |")
            continue
        least, at, binding = summ["least"]
        mean, sigma, lo, hi = summ["vcm"]
        lines.append(f"| {corner} | {len(ss)} | {summ['measured']} | {least:.1f} (sample {at}) | {binding} | "
                     f"{mean:.1f} | {sigma:.2f} | {lo:.1f} to {hi:.1f} | {summ['window']:.1f} | "
                     f"{2 * (115 + 3 * sigma):.1f} | {fail_text} |")
    failed = [(c, s) for c, ss in result.items() for s in ss if "failure" in s]
    if failed:
        lines += ["", "Samples that printed no figure:", ""]
        lines += [f"- {c}, sample {s['sample']}: {s['failure']}" for c, s in failed]
    return "\n".join(lines) + "\n"


def levels_limit(path=ROOT / "signoff" / "rovcco.toml"):
    """The levels row's minimum from the sign-off configuration."""
    try:
        spec = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise RecordError(f"cannot read the rows of {path}: {e}") from None
    found = [r["min"] for r in spec if r.get("name") == "levels" and "min" in r]
    if len(found) != 1:
        raise RecordError(f"{path} has no single levels row with a minimum")
    return found[0]


def splice(existing, trim_text=None, levels_text=None):
    """The document with its trim part or its levels section replaced; the other part is kept."""
    head, sep, tail = existing.partition(LEVELS_HEADING)
    levels_part = sep + tail if sep else ""
    trim_part = head.rstrip("\n") + "\n" if head.strip() else ""
    if trim_text is not None:
        trim_part = trim_text.rstrip("\n") + "\n"
    if levels_text is not None:
        levels_part = levels_text
    return trim_part + ("\n" + levels_part if trim_part and levels_part else levels_part)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("record_dir", help="run.txt (command and dates), console.log and run/ (the --out folder)")
    ap.add_argument("--out", required=True, help="the Markdown file to write")
    ap.add_argument("--limits", default=str(LIMITS))
    ap.add_argument("--levels", action="store_true", help="the run is of the levels bench: rewrite its section")
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out)
    try:
        existing = out.read_text() if out.exists() else ""
        if a.levels:
            run, samples, result = collect_levels(a.record_dir)
            text = splice(existing, levels_text=render_levels(run, samples, result, levels_limit()))
        else:
            run, samples, result = collect(a.record_dir)
            text = splice(existing, trim_text=render(run, samples, result, row_limits(a.limits)))
    except RecordError as e:
        print(f"mismatch_record: {e}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
