#!/usr/bin/env bash
# usage: run_flow.sh [RUN_DIR], by default $SIGNOFF_DIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:?name a run folder}}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
export TMPDIR=/tmp

# every run starts empty, so make finds nothing up to date
mkdir -p "$run"
work=$(cd "$run" && pwd)/orfs
rm -rf "$work"
mkdir "$work"

# The kit's DRC deck asks for four threads. A copy in the run folder asks for one.
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
grep -qx 'threads(1)' "$work/drc.lydrc"

start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 KLAYOUT_DRC_FILE="$work/drc.lydrc" finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s, log in $work/flow.log"

python3 "$root/flow/flow_report.py" "$work/logs/sky130hd/autreg_trim/base" "$work/reports/sky130hd/autreg_trim/base"
