"""Datasheet curves of rovcco, drawn from the inl bench's own run logs (signoff's runs).

Generated files: doc/inl_transfer.png. Run after a `signoff run` (or `signoff sim ... inl`) has left the inl
bench's logs, naming the folder that holds them:

    python3 tools/plot_datasheet.py build/signoff/rovcco doc/inl_transfer.png

It needs matplotlib (pip install matplotlib), which nothing else in the project imports. Each level line
that the inl deck prints, "level: iin I nA fP F Hz fN F Hz x X ...", gives one point; the INL curve is
each point's distance from the end-point line, in % of the span (tools/measure.py's definition).
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVEL = re.compile(r"^level: iin (\S+) nA fP (\S+) Hz fN (\S+) Hz x (\S+) ")
CORNERS = ("tt", "slow", "fast")


def netlist_kind(cells_path):
    """'core extracted' when the run's cells hold an extracted core, 'schematic' otherwise."""
    try:
        text = pathlib.Path(cells_path).read_text()
    except OSError as e:
        raise measure.MeasureError(f"cannot read the run's cells: {e}") from None
    if re.search(r"^\* core, extracted by", text, re.M):
        return "core extracted, other blocks schematic"
    return "schematic"


def read_levels(log_text):
    """(inputs in nA, x) from an inl run log. Raises MeasureError on a missing or garbled level."""
    pts = []
    for line in log_text.splitlines():
        if line.startswith("level:"):
            m = LEVEL.match(line)
            if not m:
                raise measure.MeasureError(f"garbled level line: {line!r}")
            try:
                pts.append((float(m.group(1)), float(m.group(4))))
            except ValueError as e:
                raise measure.MeasureError(f"garbled number in: {line!r}") from e
    if len(pts) != 9:
        raise measure.MeasureError(f"expected nine levels, found {len(pts)}")
    pts.sort()
    return [p[0] for p in pts], [p[1] for p in pts]


def inl_curve(inputs, outputs):
    """Each point's distance from the end-point line, in % of the output span."""
    measure.inl_pct(inputs, outputs)          # the same checks as the row's figure
    x0, x1 = inputs[0], inputs[-1]
    y0, y1 = outputs[0], outputs[-1]
    return [((y - (y0 + (y1 - y0) * (i - x0) / (x1 - x0))) / (y1 - y0)) * 100.0
            for i, y in zip(inputs, outputs)]


def main(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    netlists = set()
    for corner in CORNERS:
        logs = sorted(pathlib.Path(folder).glob(f"**/inl/{corner}/run.log"))
        if not logs:
            raise measure.MeasureError(f"no inl run log for {corner} under {folder}")
        netlists.add(netlist_kind(logs[0].parent / "cells.spice"))
        i_na, x = read_levels(logs[0].read_text())
        code = [measure.S0 * v for v in x]
        ax1.plot(i_na, code, marker="o", label=corner)
        ax2.plot(i_na, inl_curve(i_na, x), marker="o", label=corner)
    ax1.set_xlabel("input current (nA)")
    ax1.set_ylabel("S0 (fP - fN)/(fP + fN) (counts)")
    ax1.set_title("transfer, static, from ring periods")
    ax2.set_xlabel("input current (nA)")
    ax2.set_ylabel("INL (% of span)")
    ax2.set_title("end-point INL (limit 1 %)")
    for ax in (ax1, ax2):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8)
    if len(netlists) != 1:
        raise measure.MeasureError(f"the corners' runs simulated different netlists: {sorted(netlists)}")
    fig.text(0.01, 0.01, f"{netlists.pop()}, inl bench (signoff run), corners tt / slow / fast", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py SIGNOFF_OUTPUT_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
