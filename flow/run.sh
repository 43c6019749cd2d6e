#!/usr/bin/env bash
# trim_cal through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
case "$work/" in
  "$(realpath "$FLOW_HOME")"/*) echo "work folder $work lies inside FLOW_HOME"; exit 1 ;;
esac
threads=2
started=$(date +%s)

# clear the results of an earlier run
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results,timing}
mkdir -p "$work/timing"
echo "flow work folder: $work"

# repair after the tree against the SDC read again
cat >"$work/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(TRIM_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=$threads OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" "$@"
}

# run the stock flow step by step
cd "$work"
for step in synth floorplan place cts route finish; do
  echo "== $step ($(( $(date +%s) - started )) s)"
  if ! flow_make "$step" >"$work/$step.log" 2>&1; then
    tail -n 40 "$work/$step.log"
    echo "flow step $step failed, log in $work/$step.log"
    exit 1
  fi
done
results=$work/results/sky130hd/trim_cal/base
logs=$work/logs/sky130hd/trim_cal/base
echo "flow done in $(( $(date +%s) - started )) s"

# read one figure from a metrics file of the flow
metric() {
  python3 - "$1" "$2" <<'PY'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if value is None:
    sys.exit(f"{sys.argv[2]} missing from {sys.argv[1]}")
print(value)
PY
}
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)
taps=$(metric "$logs/6_report.json" finish__design__instance__count__class:tap_cell)
core_area=$(metric "$logs/6_report.json" finish__design__core__area)
die_area=$(metric "$logs/6_report.json" finish__design__die__area)
echo "cells: $cells placed ($taps of them taps, fill not counted), core area $core_area um2, die area $die_area um2"

# time the routed design at one corner per session
cat >"$work/timing/report.tcl" <<'TCL'
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
adjust_rc -res_factor $::env(TIMING_RC) -cc_factor $::env(TIMING_RC) -gndc_factor $::env(TIMING_RC)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no timed path at this corner"
}
puts [format "corner slack %.4f %.4f" $setup $hold]
TCL

# Scale the extracted wires by 11 % toward each corner, since the platform has
# one set of extraction rules.
setup_worst=""
hold_worst=""
for corner in slow fast; do
  case $corner in
    slow) rc=1.11 ;;
    fast) rc=0.89 ;;
  esac
  variable=${corner^^}_LIB_FILES
  lib=$(flow_make --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
  [[ -f $lib ]] || { echo "no Liberty file for the $corner corner in flow/config.mk"; exit 1; }
  echo "== timing at $corner ($(basename "$lib" .lib), wires x $rc)"
  report=$work/timing/$corner.rpt
  if ! TIMING_ODB=$results/6_final.odb TIMING_LIB=$lib TIMING_RC=$rc \
      TIMING_RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
      TIMING_SPEF=$work/timing/$corner.spef TIMING_SDC=$root/flow/trim_cal.sdc \
      openroad -no_init -threads $threads -exit "$work/timing/report.tcl" >"$report" 2>&1; then
    tail -n 20 "$report"
    echo "timing at $corner failed, report in $report"
    exit 1
  fi
  unset setup hold
  read -r setup hold < <(sed -n 's/^corner slack //p' "$report") || true
  if [[ -z ${setup:-} || -z ${hold:-} ]]; then
    echo "no slack in $report"
    exit 1
  fi
  echo "$corner: setup slack $setup ns, hold slack $hold ns"
  setup_worst=$(python3 -c "print(min(float(v) for v in '$setup $setup_worst'.split()))")
  hold_worst=$(python3 -c "print(min(float(v) for v in '$hold $hold_worst'.split()))")
done

echo "flow and timing took $(( $(date +%s) - started )) s"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
