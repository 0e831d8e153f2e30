#!/usr/bin/env python3
"""Writes doc/crossings.md from the runs that `make crossings` leaves, one folder a run."""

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
GENERATOR = "tools/crossings_record.py"


RecordError = rr.RecordError


# ---------------------------------------------------------------- configuration and limits

def read_config(path, root=ROOT, seen=None):
    """The [[corner]] and [[spec]] entries of a configuration and the files it includes, each spec row
    with the file that holds it."""
    seen = set() if seen is None else seen
    full = (root / path).resolve()
    if full in seen:
        return {"corner": [], "spec": []}
    seen.add(full)
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise RecordError(f"cannot read the configuration {path}: {e}") from None
    out = {"corner": [], "spec": []}
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        sub = read_config(inc, root, seen)
        out["corner"] += sub["corner"]
        out["spec"] += sub["spec"]
    out["corner"] += data.get("corner", [])
    out["spec"] += [dict(r, origin=str(path)) for r in data.get("spec", [])]
    return out


def limit_text(lo, hi):
    return " and ".join(t for t in (f"at least {lo:g}" if lo is not None else "",
                                    f"at most {hi:g}" if hi is not None else "") if t)


def within(value, lo, hi):
    return (lo is None or value >= lo) and (hi is None or value <= hi)


# ---------------------------------------------------------------- one run

def read_run(folder):
    """One run: its command and dates (run.txt), signoff's rows (console.log) and figures (values.csv)."""
    folder = pathlib.Path(folder)
    fields = rr.read_run_txt(folder / "run.txt")

    words = shlex.split(fields["command"])
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise RecordError(f"{folder}/run.txt: not a signoff sim command: {fields['command']!r}")
    config, benches, options, i = words[2], [], {}, 3
    while i < len(words):
        if words[i].startswith("-"):
            if i + 1 >= len(words):
                raise RecordError(f"{folder}/run.txt: option {words[i]} has no value")
            options[words[i]] = words[i + 1]
            i += 2
        else:
            benches.append(words[i])
            i += 1
    if "--corner" not in options or "," in options["--corner"] or "--out" not in options:
        raise RecordError(f"{folder}/run.txt: a crossing run names one --corner and its --out")
    at = dict(one.split("=", 1) for one in options.get("--at", "").split(",") if "=" in one)

    try:
        console = (folder / "console.log").read_text()
    except OSError as e:
        raise RecordError(f"cannot read signoff's output: {e}") from None
    netlist = rr.netlist_line(console)
    schematic = netlist[1] if netlist and netlist[0] == "schematic" and netlist[1] else "none"
    statuses = {}
    for name, status, text in re.findall(r"^row (\S+), ([^:]+): (.*)$", console, re.M):
        statuses[name] = (status, text)
    if not statuses:
        raise RecordError(f"{folder}/console.log: no row lines (garbled or empty)")

    values = {}
    path = folder / "run" / "spec" / "values.csv"
    try:
        with open(path, newline="") as f:
            table = list(csv.DictReader(f))
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e}") from None
    for r in table:
        try:
            values.setdefault(r["row"], []).append((float(r["value"]), r["where"], r["netlist"]))
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path}: garbled line {r}") from None
    return {"folder": str(folder), "command": fields["command"], "started": fields["started"],
            "finished": fields["finished"], "exit": fields["exit"], "config": config, "benches": benches,
            "corner": options["--corner"], "at": at, "samples": options.get("--samples"),
            "statuses": statuses, "values": values, "schematic": schematic}


def judge(run, root=ROOT):
    """[(bench, row, figure text, limit text, origin, status, reason)] for every row that the run's benches
    measure, the worst value judged against the limit from the configuration's own files."""
    config = read_config(run["config"], root)
    out = []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in run["benches"]:
            continue
        name, lo, hi = row["name"], row.get("min"), row.get("max")
        locked = row["origin"].endswith(".limits.toml")
        limit = (limit_text(lo, hi) + " " + row.get("unit", "")).strip()
        if row.get("stretch"):
            limit += " (stretch)"
        said = run["statuses"].get(name)
        if said is None:
            raise RecordError(f"{run['folder']}: signoff printed no line for row {name}")
        got = run["values"].get(name, [])
        if any(where.split()[0] != run["corner"] for _, where, _ in got):
            raise RecordError(f"{run['folder']}: row {name} has values from another corner than {run['corner']}")
        reason = ""
        if not got:
            if not said[0].startswith("not measured"):
                raise RecordError(f"{run['folder']}: row {name} is {said[0]!r} but values.csv has no figure")
            status, figure, reason = "not measured", "", said[1]
        else:
            worst = min(got, key=lambda v: min([v[0] - lo if lo is not None else float("inf"),
                                                hi - v[0] if hi is not None else float("inf")]))
            ok = all(within(v[0], lo, hi) for v in got)
            status = "met" if ok else "missed"
            if said[0].split()[0] != status:
                raise RecordError(f"{run['folder']}: row {name}: signoff says {said[0]!r}, the limits say {status}")
            unit = row.get("unit", "")
            figure = f"{worst[0]:.4g} {unit}".strip()
            if len(got) > 1:
                figure += (f" (worst of {len(got)} samples, {min(v[0] for v in got):.4g} to "
                           f"{max(v[0] for v in got):.4g})")
            netlists = {v[2] for v in got}
            status += " on the " + "/".join(sorted(netlists))
        corners = row.get("corners")
        if corners and row.get("reason") and run["corner"] not in corners:
            # a row that the specification names at fewer corners (the typical gain) is shown, not judged
            status = "not judged here"
            reason = f"the row holds at {', '.join(corners)} alone"
        out.append((bench, name, figure, limit, "locked" if locked else "project", status, reason))
    if not out:
        raise RecordError(f"{run['folder']}: no row of {run['config']} measures {run['benches']}")
    return out


LEVELS_FIGURES = ("min_margin_mv", "vcm_mv", "ceiling_mv", "floor_mv", "window_mv")


def read_levels(run):
    """The levels bench's window at the run's corner from its log: the least margin and the margin that sets
    it, VCM, the ceiling and floor lines and the window (mV); None when the run has no levels bench."""
    if "levels" not in run["benches"]:
        return None
    where = run["corner"] + "".join(f"_{k}_{v}" for k, v in run["at"].items())
    path = pathlib.Path(run["folder"]) / "run" / "spec" / "levels" / where / "run.log"
    figures = rr.mv_figures(path)
    missing = [n for n in LEVELS_FIGURES if n not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} (garbled, or the run stopped)")
    margins = {n: v for n, v in figures.items()
               if re.match(r"(top|bot|ota|out|cmfb|mir)_", n) and n != "min_margin_mv"}
    if not margins:
        raise RecordError(f"{path}: no margin figures")
    binding = min(margins, key=margins.get)
    if abs(margins[binding] - figures["min_margin_mv"]) > 1e-3 * max(1.0, abs(figures["min_margin_mv"])):
        raise RecordError(f"{path}: min_margin_mv {figures['min_margin_mv']} is not the least margin "
                          f"({binding} = {margins[binding]})")
    if abs(figures["ceiling_mv"] - figures["floor_mv"] - figures["window_mv"]) > 0.01:
        raise RecordError(f"{path}: window_mv is not ceiling_mv - floor_mv")
    got = [v for v, _, _ in run["values"].get("levels", [])]
    if got and abs(got[0] - figures["min_margin_mv"]) > 1e-3 * max(1.0, abs(got[0])):
        raise RecordError(f"{path}: min_margin_mv {figures['min_margin_mv']} differs from values.csv ({got[0]})")
    return dict(figures, binding=binding)


def crossing_of(run, root=ROOT):
    """(key, title) of the crossing a run stands at: the corner of its configuration with --at applied."""
    config = read_config(run["config"], root)
    corner = next((c for c in config["corner"] if c["name"] == run["corner"]), None)
    if corner is None:
        raise RecordError(f"{run['folder']}: corner {run['corner']} is not in {run['config']}")
    vdd = float(run["at"].get("vdd", corner["vdd"]))
    temp = float(run["at"].get("temp", corner["temp"]))
    rc = corner.get("res", "typical")
    title = (f"{corner['process']} devices, {temp:g} C, {vdd:g} V, res {rc}, cap {corner.get('cap', 'typical')} "
             f"(corner {corner['name']}" + "".join(f", {k}={v}" for k, v in run["at"].items()) + ")")
    return (corner["process"], temp, vdd, rc, corner.get("cap", "typical")), title


# ---------------------------------------------------------------- document

def render(runs, root=ROOT):
    crossings = {}
    for i, run in enumerate(runs, 1):
        key, title = crossing_of(run, root)
        crossings.setdefault(key, (title, []))[1].append((i, run, judge(run, root)))
    lines = ["# Crossings", "",
             f"This file is generated by {GENERATOR} from the runs of `make crossings`; edit the generator, "
             "not the file.", "",
             "Before the corners count as closed, each block's shortest bench runs once at the crossings that the "
             "specification's ranges allow: slow and cold at the high supply, fast and hot at the low supply "
             "(also the gain crossing of design review R3), the passives against the transistors, and the short "
             "benches (levels, stability, startup) at every corner of crossings/range.toml, the skewed process "
             "corners among them. These runs "
             "are outside CI. The table of runs names the blocks that each run simulates as schematics; every other "
             "block is simulated from its layout's extraction (signoff's figures say 'on the schematic' while any "
             "block is a schematic). Each figure is judged against the "
             "limits read from the configuration's files (locked rows from the locked limits file, the project's own rows from the "
             "sign-off configuration). A failure stays in the table.", ""]
    failures = []
    for title, entries in crossings.values():
        lines += [f"## {title}", "",
                  "| Bench | Row | Figure | Limit | Limit from | Status | Run |", "|---|---|---|---|---|---|---|"]
        for i, run, rows in entries:
            for bench, name, figure, limit, origin, status, reason in rows:
                shown = status + (f": {reason}" if reason else "")
                lines.append(f"| {bench} | {name} | {figure} | {limit} | {origin} | {shown.replace('|', '/')} "
                             f"| {i} |")
                if not status.startswith(("met", "not judged")):
                    failures.append((title, name, figure or reason, status))
        lines.append("")
    windows = [(crossing_of(run, root)[1], i, read_levels(run)) for i, run in enumerate(runs, 1)]
    windows = [w for w in windows if w[2] is not None]
    if windows:
        lines += ["## Headroom window", "",
                  "The levels bench's least margin, the margin that sets it, VCM and the window between the "
                  "ceiling line (VCM plus the least top-chain margin) and the floor line (VCM less the least "
                  "bottom-chain margin), worst case over both trim end codes and the three inputs (mV).", "",
                  "| Crossing | Least margin | Set by | VCM | Ceiling | Floor | Window | Run |",
                  "|---|---|---|---|---|---|---|---|"]
        for title, i, w in windows:
            lines.append(f"| {title} | {w['min_margin_mv']:.1f} | {w['binding']} | {w['vcm_mv']:.0f} | "
                         f"{w['ceiling_mv']:.0f} | {w['floor_mv']:.0f} | {w['window_mv']:.0f} | {i} |")
        lines.append("")
    lines += ["## Runs", "", "| Run | Command | Schematics | Started | Finished | Exit status |",
              "|---|---|---|---|---|---|"]
    for i, run in enumerate(runs, 1):
        lines.append(f"| {i} | `{run['command']}` | {run['schematic']} | {run['started']} | {run['finished']} "
                     f"| {run['exit']} |")
    lines += ["", "## Rows not met", ""]
    if failures:
        lines += [f"- {title}: {name} {status} ({what})" for title, name, what, status in failures]
    else:
        lines.append("Every row that these runs measure is met at every crossing.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("runs", nargs="+", help="run folders (run.txt, console.log, run/spec/values.csv)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        text = render([read_run(f) for f in a.runs])
    except RecordError as e:
        print(f"crossings_record: {e}", file=sys.stderr)
        return 1
    pathlib.Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
