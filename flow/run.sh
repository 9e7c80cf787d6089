#!/usr/bin/env bash
# ==============================================================================
# run.sh  stock OpenROAD flow of the wake-up sequencer
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
design=wake_sequencer
start=$(date +%s)

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
export PROJECT_ROOT=$root
export NUM_CORES=2

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Slack and violations
# ------------------------------------------------------------------------------
# The final database is timed again at each corner with the extracted SPEF,
# and the figures come from that run alone.

results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
export RESULTS_DIR=$results REPORTS_DIR=$reports
export SDC_PATH=$root/flow/wake_sequencer.sdc
export SLOW_LIB=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

openroad -exit -no_init -threads 2 "$root/flow/check.tcl" > "$work/check.log" 2>&1 || {
  cat "$work/check.log"; echo "final check failed" >&2; exit 1; }
cat "$work/check.log" | grep -E '^[a-z_]+ = ' || true

drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" 2>/dev/null || true)
[ -f "$reports/5_route_drc.rpt" ] || { echo "no routing DRC report" >&2; exit 1; }
setup=$(awk '$1 ~ /^setup_slack_/ {print $3}' "$work/check.log" | sort -g | head -n 1)
hold=$(awk '$1 ~ /^hold_slack_/ {print $3}' "$work/check.log" | sort -g | head -n 1)
antenna=$(awk '$1 == "antenna_nets" {print $3}' "$work/check.log")
unrouted=$(awk '$1 == "unrouted_nets" {print $3}' "$work/check.log")

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for value in "$setup" "$hold" "$antenna" "$unrouted" "$drc"; do
  [[ $value =~ $number ]] || { echo "a figure could not be read" >&2; exit 1; }
done

echo "routing_drc = $drc"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + antenna + unrouted ))"
echo "flow_seconds = $(( $(date +%s) - start ))"
