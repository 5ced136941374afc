#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock OpenROAD flow and final timing of the controller
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cell_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work"
work=$(cd "$work" && pwd)

logs=$work/logs/sky130hd/pufref_tmctl/base
results=$work/results/sky130hd/pufref_tmctl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# last integer after a pattern in a file
last_count() {
  local value
  value=$(grep -o "$1 *[0-9][0-9]*" "$2" 2>/dev/null | tail -n 1 | grep -o '[0-9][0-9]*$') \
    || fail "no '$1' in $2"
  echo "$value"
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# Run from the work folder, so that nothing the flow leaves behind lands
# outside it.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" > "$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow failed, see $work/flow.log"
fi

# ----------------------------------------------------------------------------
# Final timing, each Liberty alone
# ----------------------------------------------------------------------------
for corner in slow fast; do
  case $corner in
    slow) liberty=$cell_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$cell_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  FLOW_RESULTS=$results FLOW_LIBERTY=$liberty \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "sta failed at the $corner Liberty, see $work/sta_$corner.log"
  if grep -q '^Error\|^Warning' "$work/sta_$corner.log"; then
    grep '^Error\|^Warning' "$work/sta_$corner.log" >&2
    fail "sta reported a problem at the $corner Liberty"
  fi
done

slack() {
  local value
  value=$(grep "^$1 " "$work/sta_$2.log" | tail -n 1 | awk '{print $2}')
  [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $1 figure in $work/sta_$2.log"
  echo "$value"
}

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
route_drc=$(last_count 'Number of violations =' "$logs/5_2_route.log")
antenna_nets=$(last_count 'ANT-0002\] Found' "$logs/5_2_route.log")
antenna_pins=$(last_count 'ANT-0001\] Found' "$logs/5_2_route.log")

flow_checks=0
for metric in setup_violation_count hold_violation_count max_slew max_cap max_fanout; do
  count=$(last_count "\"finish__timing__drv__$metric\":" "$logs/6_report.json")
  flow_checks=$((flow_checks + count))
done

electrical_slow=$(last_count 'electrical_violations' "$work/sta_slow.log")
electrical_fast=$(last_count 'electrical_violations' "$work/sta_fast.log")

violations=$((route_drc + antenna_nets + antenna_pins + flow_checks + electrical_slow + electrical_fast))

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
area=$(grep -o '"finish__design__instance__area__stdcell": *[0-9.]*' "$logs/6_report.json" | awk '{print $2}')
[[ $area =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "no cell area in $logs/6_report.json"
die_area=$(grep -o '"finish__design__die__area": *[0-9.]*' "$logs/6_report.json" | awk '{print $2}')
[[ $die_area =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "no die area in $logs/6_report.json"
cells=$(last_count '"finish__design__instance__count__stdcell":' "$logs/6_report.json")
tap_cells=$(last_count '"finish__design__instance__count__class:tap_cell":' "$logs/6_report.json")

setup_slow=$(slack setup_ns slow)
hold_slow=$(slack hold_ns slow)
setup_fast=$(slack setup_ns fast)
hold_fast=$(slack hold_ns fast)

echo "route_drc = $route_drc"
echo "antenna_nets = $antenna_nets"
echo "antenna_pins = $antenna_pins"
echo "flow_timing_checks = $flow_checks"
echo "electrical_slow = $electrical_slow"
echo "electrical_fast = $electrical_fast"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die_area"
echo "cells = $cells"
echo "tap_cells = $tap_cells"
echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "violations = $violations"
