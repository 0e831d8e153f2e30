import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "cells/rovcco.spice"             # the whole analog chain (the analog top)
CM_TOL = 0.1                            # V, output common mode against VCM


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist assembly

def subckts_in(text):
    return {s.lower() for s in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def inline(path, known, seen=None):
    """Text of `path` with its .include lines resolved: a file whose subcircuits are all in `known` (the
    leaf cells that signoff supplies in SIGNOFF_NETLIST) is dropped, any other is inlined once."""
    seen = set() if seen is None else seen
    full = path if os.path.isabs(path) else os.path.join(ROOT, path)
    if full in seen:
        return ""
    seen.add(full)
    try:
        text = open(full).read()
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e}") from None
    out = []
    for line in text.splitlines():
        mm = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if mm:
            inc = mm.group(1).replace("$ROOT/", "")
            inc_full = inc if os.path.isabs(inc) else os.path.join(ROOT, inc)
            try:
                defs = subckts_in(open(inc_full).read())
            except OSError as e:
                raise BenchError(f"cannot read {inc} (included by {path}): {e}") from None
            if defs and defs <= known:
                out.append(f"* {line.strip()}: supplied by signoff")
                continue
            out.append(inline(inc, known | subckts_in("\n".join(out)), seen))
            continue
        out.append(line)
    return "\n".join(out)


def chain_text(netlist_path):
    """The levels above the leaf cells: frontend, cco and rovcco, with leaf cells left to the netlist."""
    known = subckts_in(open(netlist_path).read())
    parts = []
    for f in ("cells/frontend.spice", "cells/cco.spice", TOP):
        body = inline(f, known | subckts_in("\n".join(parts)))
        new = subckts_in(body) - known - subckts_in("\n".join(parts))
        if new:
            parts.append(body)
    text = "\n".join(parts)
    if "rovcco" not in subckts_in(text) | known:
        raise BenchError(f"{TOP} defines no subckt rovcco")
    return text


def signoff_env(*extra):
    """What signoff hands a command bench: (header text, netlist path, run folder, {SIGNOFF_name: value} of
    the extra names). Raises BenchError when a variable is missing (a run outside signoff)."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") + extra
    missing = [k for k in names if k not in os.environ]
    if missing:
        raise BenchError(f"{missing[0]} is not set (run it through signoff)")
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    return (header, os.path.abspath(os.environ["SIGNOFF_NETLIST"]), os.path.abspath(os.environ["SIGNOFF_DIR"]),
            {k: os.environ[k] for k in extra})


def run_deck(text, tag, workdir):
    path = os.path.join(workdir, f"{tag}.sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(workdir, f"{tag}.log")
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=lf, stderr=subprocess.STDOUT)
    out = open(log).read()
    bad = [l for l in out.splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|no such vector|aborted", l, re.I)]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {tag} (exit {r.returncode}): " + "; ".join(bad[:3]) +
                         f" (see {log})")
