#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/hohvik_bist/base
logs=$work/logs/ihp-sg13g2/hohvik_bist/base

fail() { echo "run_flow: $*" >&2; exit 1; }
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under $FLOW_HOME"

# FLOW
# Every run starts from an empty folder, so no stage is skipped on a stale result.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# ROUTING
violations=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# TIMING
# One corner at a time, with the routed design's own parasitics and the SDC's 5% derate.
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  report=$work/timing_$corner.log
  if ! CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$report" 2>&1; then
    tail -n 20 "$report" >&2
    fail "timing at the $corner corner stopped, see $report"
  fi
  line=$(grep -E "^corner $corner unannotated [0-9]+ setup -?[0-9.]+ hold -?[0-9.]+$" "$report") \
    || fail "no slack line at the $corner corner, see $report"
  read -r _ _ _ unannotated _ corner_setup _ corner_hold <<<"$line"
  [ "$unannotated" -eq 0 ] || fail "$unannotated nets without parasitics at the $corner corner, see $report"
  echo "$corner: setup $corner_setup ns, hold $corner_hold ns" >&2
  setup=$(printf '%s\n%s\n' "$setup" "$corner_setup" | sed '/^$/d' | sort -g | head -n 1)
  hold=$(printf '%s\n%s\n' "$hold" "$corner_hold" | sed '/^$/d' | sort -g | head -n 1)
done
echo "flow: $(( $(date +%s) - start )) s wall, logs in $work" >&2

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
