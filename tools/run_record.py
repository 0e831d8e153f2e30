"""The record that a make target writes beside a run outside CI (run.txt) and signoff's last console line."""

import datetime
import pathlib
import re


class RecordError(RuntimeError):
    pass


def read_run_txt(path, finished=True):
    """{command, started[, finished, exit]} from run.txt; exit is an int. With finished=False a run still
    going (no 'finished:' line) is read too."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise RecordError(f"cannot read the run's record {path}: {e}") from None
    fields = dict(re.findall(r"^(command|started|finished): (.+)$", text, re.M))
    needed = ("command", "started", "finished") if finished else ("command", "started")
    if any(key not in fields for key in needed):
        raise RecordError(f"{path}: needs the lines {', '.join(needed)} (did the run finish?)")
    if "finished" in fields:
        mm = re.fullmatch(r"(\S+), exit status (\d+)", fields["finished"])
        if not mm:
            raise RecordError(f"{path}: garbled 'finished:' line {fields['finished']!r}")
        fields["finished"], fields["exit"] = mm.group(1), int(mm.group(2))
    for key in ("started", "finished"):
        if key in fields:
            try:
                datetime.datetime.fromisoformat(fields[key].replace("Z", "+00:00"))
            except ValueError:
                raise RecordError(f"{path}: {key} is not a date: {fields[key]!r}") from None
    return fields


def netlist_line(console_text):
    """('schematic', 'extracted' or 'configured', the blocks simulated as schematics or None) from signoff's
    closing line 'Not a sign-off. Schematic of A, B; runs in ...'; None when the line is missing."""
    mm = re.search(r"^Not a sign-off\. (Schematic|Extracted|Configured)(?: of ([^;]+))?;", console_text, re.M)
    return (mm.group(1).lower(), mm.group(2)) if mm else None


def log_figures(path, text=None, name=r"\w+"):
    """{name: value} of the "NAME = value" lines of a bench log whose name matches `name`; a value that is
    not a number raises."""
    if text is None:
        try:
            text = pathlib.Path(path).read_text()
        except OSError as e:
            raise RecordError(f"cannot read {path}: {e}") from None
    figures = {}
    for key, value in re.findall(r"^(" + name + r") = (\S+)\s*$", text, re.M):
        try:
            figures[key] = float(value)
        except ValueError:
            raise RecordError(f"{path}: {key} = {value!r} is not a number") from None
    return figures


def mv_figures(path, text=None):
    """The "NAME_mv = value" figures of a bench log."""
    return log_figures(path, text, r"\w+_mv")


def run_table(run):
    """The markdown lines of a run's command, start, finish and netlist."""
    lines = ["| Run | |", "|---|---|", f"| Command | `{run['command']}` |", f"| Started | {run['started']} |"]
    if "finished" in run:
        lines.append(f"| Finished | {run['finished']} (exit status {run['exit']}) |")
    else:
        lines.append("| Finished | not recorded: the run did not finish |")
    return lines + [f"| Netlist | {run['netlist']} |"]
