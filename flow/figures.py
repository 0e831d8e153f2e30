import argparse
import json
import math
import re
import sys

# No slack here can exceed the longest clock period (1 ms), so a larger one means that no path was timed
# and OpenSTA reported its infinity.
SLACK_LIMIT_NS = 1e6


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error


def read_slacks(text, source):
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_ns\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"{source}: expected one '{kind}_ns' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FigureError(f"{source}: {kind} slack '{found[0]}' is not a number") from error
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise FigureError(f"{source}: {kind} slack {found[0]} means no path was timed")
        slacks[kind] = value
    return slacks


CHECK_BEGIN = "check_setup begin"
CHECK_END = "check_setup end"
CHECK_HEADING = re.compile(r"^Warning: There (is|are) (\d+) (.+?)\.$")


def read_setup_checks(text, source):
    """{warning: [items]} of check_setup -verbose between its fences; every line must be read."""
    lines = text.splitlines()
    begins = [n for n, line in enumerate(lines) if line.strip() == CHECK_BEGIN]
    ends = [n for n, line in enumerate(lines) if line.strip() == CHECK_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise FigureError(f"{source}: no complete check_setup report "
                          f"({len(begins)} '{CHECK_BEGIN}', {len(ends)} '{CHECK_END}')")
    checks, counts, heading = {}, {}, None
    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        match = CHECK_HEADING.match(line.strip())
        if match and not line[0].isspace():
            heading = match.group(3)
            if heading in checks:
                raise FigureError(f"{source}: check_setup reports '{heading}' twice")
            checks[heading] = []
            counts[heading] = int(match.group(2))
        elif line[0].isspace() and heading is not None:
            checks[heading].append(line.strip())
        else:
            raise FigureError(f"{source}: unread line in the check_setup report: {line.strip()!r}")
    for heading, items in checks.items():
        if len(items) != counts[heading]:
            raise FigureError(f"{source}: check_setup counts {counts[heading]} {heading}, lists {len(items)}")
    return checks


def constraint_faults(checks, source):
    """Refuse a log whose check_setup found anything: an unclocked register pin or an unconstrained endpoint
    (a lost ring clock), or any other missing constraint."""
    if checks:
        found = "; ".join(f"{len(items)} {heading} ({', '.join(items[:3])}{', ...' if len(items) > 3 else ''})"
                          for heading, items in checks.items())
        raise FigureError(f"{source}: check_setup: {found}")


def read_metrics(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{source}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FigureError(f"{source}: not a table of metrics")
    return metrics


def metric(metrics, key, source, integer):
    if key not in metrics:
        raise FigureError(f"{source}: metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{source}: metric {key} = {value!r} is not a number")
    if value < 0:
        raise FigureError(f"{source}: metric {key} = {value} is negative (not measured)")
    if integer and value != int(value):
        raise FigureError(f"{source}: metric {key} = {value} is not a count")
    return int(value) if integer else float(value)


def route_violations(metrics, source):
    drc = metric(metrics, "detailedroute__route__drc_errors", source, integer=True)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", source, integer=True)
    return drc, antenna


def block_size(metrics, source):
    return {
        "cells": metric(metrics, "finish__design__instance__count__stdcell", source, integer=True),
        "taps": metric(metrics, "finish__design__instance__count__class:tap_cell", source, integer=True),
        "cell_area": metric(metrics, "finish__design__instance__area__stdcell", source, integer=False),
        "core_area": metric(metrics, "finish__design__core__area", source, integer=False),
    }


def report(slow, fast, route, final):
    drc, antenna = route_violations(read_metrics(route[1], route[0]), route[0])
    size = block_size(read_metrics(final[1], final[0]), final[0])
    for path, text in (slow, fast):
        constraint_faults(read_setup_checks(text, path), path)
    slow_slacks = read_slacks(slow[1], slow[0])
    fast_slacks = read_slacks(fast[1], fast[0])
    return [
        f"setup_slack_slow_ns = {slow_slacks['setup']:.4f}",
        f"hold_slack_slow_ns = {slow_slacks['hold']:.4f}",
        f"setup_slack_fast_ns = {fast_slacks['setup']:.4f}",
        f"hold_slack_fast_ns = {fast_slacks['hold']:.4f}",
        f"violations = {drc + antenna}",
        f"detailed route: {drc} DRC violations, {antenna} antenna nets",
        "constraints: no unclocked register pin, no unconstrained endpoint at slow and fast (check_setup)",
        f"cells: {size['cells']} ({size['taps']} of them tap cells), cell area {size['cell_area']:.0f} um^2",
        f"core area: {size['core_area']:.0f} um^2",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sta-slow", required=True)
    parser.add_argument("--sta-fast", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--final-metrics", required=True)
    args = parser.parse_args(argv)

    try:
        lines = report(*[(path, read_text(path)) for path in
                         (args.sta_slow, args.sta_fast, args.route_metrics, args.final_metrics)])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
