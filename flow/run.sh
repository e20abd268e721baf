#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh -- stock ORFS flow for ctrl, then its SPICE netlist
# ---------------------------------------------------------------------------

set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

# Flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "run.sh: the flow failed, log in $work/flow.log"
    exit 1
}
echo "run.sh: flow done in $(( $(date +%s) - start )) s"

# Transistor netlist
mkdir -p "$root/build/netlist"
tclsh "$root/flow/spice.tcl" "$work/results/sky130hd/ctrl/base/ctrl.cdl" \
    "$kit/spice/sky130_fd_sc_hd.spice" "$root/build/netlist/ctrl.spice"
