#!/usr/bin/env bash
# rovcco set-up: installs what the build, the benches and the tests use, on a fresh machine of the chip kind
# (Debian with the kit in $PDK_ROOT and ngspice, Icarus Verilog, Yosys and signoff in /usr/local).
# Idempotent: it installs only what is missing, and fails when a tool it cannot install is absent.
set -euo pipefail

need_apt=()
command -v make >/dev/null || need_apt+=(make)
command -v git >/dev/null || need_apt+=(git)
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  apt-get install -y -qq "${need_apt[@]}"
fi

# Python packages the measurement code and its tests import
python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy
python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q pytest
# the layout script's Python (make layout uses $PYTHON_EXE when it is set)
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || "${PYTHON_EXE:-python3}" -m pip install -q klayout

missing=0
for tool in ngspice iverilog vvp magic netgen signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: required tool '$tool' is missing (it comes with the machine's image, not from a registry)" >&2
    missing=1
  fi
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; missing=1; }
exit $missing
