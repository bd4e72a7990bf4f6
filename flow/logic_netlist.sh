#!/usr/bin/env bash
# usage: logic_netlist.sh OUTPUT.spice
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
output=${1:?name the SPICE netlist to write}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
export TMPDIR=/tmp

# the flow's own synthesis step, with flow/config.mk, in a folder of its own
folder=$(mkdir -p "$(dirname "$output")" && cd "$(dirname "$output")" && pwd)
work=$folder/orfs
rm -rf "$work" "$output"
mkdir "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 synth > "$work/synth.log" 2>&1; then
  tail -n 40 "$work/synth.log" >&2
  echo "synthesis failed, log in $work/synth.log" >&2
  exit 1
fi

LOGIC_NETLIST=$work/results/sky130hd/autreg_trim/base/1_2_yosys.v \
LOGIC_SPICE_LIBRARY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
LOGIC_SPICE=$folder/$(basename "$output") \
  yosys -q -l "$work/write_spice.log" -c "$root/flow/logic_netlist.tcl"
if ! grep -q ' sky130_fd_sc_hd__dlclkp_[0-9]*$' "$output"; then
  echo "$output holds no integrated clock gate" >&2
  rm -f "$output"
  exit 1
fi
