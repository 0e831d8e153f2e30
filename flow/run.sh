#!/bin/bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
results=$work/results/sky130hd/rovcco_dig/base
logs=$work/logs/sky130hd/rovcco_dig/base
export TMPDIR=/tmp

# STOCK FLOW
# Always from scratch, so that a figure can never come from an earlier run.
rm -rf "$work"
mkdir -p "$work"
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# ONE CORNER A SESSION
# The slack comes from our own OpenSTA session on 6_final.odb and 6_final.spef, with only one corner's
# Liberty loaded. The DRC, antenna and size figures come from the flow's own metrics.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$("${flow[@]}" --no-print-directory -s "print-$variable" | sed -n "s/^$variable: *//p")
    if [[ -z $lib || ! -f $lib ]]; then
        echo "flow: cannot read $variable from flow/config.mk" >&2
        exit 1
    fi
    ROVCCO_LIB=$lib ROVCCO_RESULTS=$results ROVCCO_SDC=$root/flow/rovcco_dig.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log"
        echo "flow: OpenSTA failed at the $corner corner" >&2
        exit 1
    }
done

python3 "$root/flow/figures.py" \
    --sta-slow "$work/sta_slow.log" --sta-fast "$work/sta_fast.log" \
    --route-metrics "$logs/5_2_route.json" --final-metrics "$logs/6_report.json"
