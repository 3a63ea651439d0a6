#!/usr/bin/env bash
# misabref_tac through the stock OpenROAD flow, then routing and timing figures from the final database
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
flow_dir=$root/logic/flow
work=$root/build/flow
lib_dir=${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}/platforms/ihp-sg13g2/lib

for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# a fresh work folder each run, so that no stage is taken from an older run
rm -rf "$work"
mkdir -p "$work"
export TAC_RESULTS=$work/results/ihp-sg13g2/misabref_tac/base
export TAC_SDC_FILE=$flow_dir/constraint.sdc

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow failed; log in build/flow/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
  test -s "$TAC_RESULTS/$file" || { echo "flow left no $file" >&2; exit 1; }
done

# each check in its own session, one library corner loaded at a time
run_tcl() {
  local name=$1 script=$2
  if ! TAC_OUT=$work/$name.txt openroad -no_init -no_splash -exit "$flow_dir/$script" \
      >"$work/$name.log" 2>&1; then
    tail -n 20 "$work/$name.log" >&2
    echo "$script failed; log in build/flow/$name.log" >&2
    exit 1
  fi
  tee -a "$work/figures.txt" < "$work/$name.txt"
}

TAC_DRC_REPORT=$work/final_drc.rpt run_tcl route_violations drc.tcl
TAC_LIB=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib \
  TAC_SETUP_FIGURE=setup_slack_ns TAC_HOLD_FIGURE=hold_slack_slow_ns run_tcl slow timing.tcl
TAC_LIB=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib \
  TAC_SETUP_FIGURE=setup_slack_fast_ns TAC_HOLD_FIGURE=hold_slack_ns run_tcl fast timing.tcl
