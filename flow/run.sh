#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/babt_seq/base
reports=$work/reports/sky130hd/babt_seq/base
logs=$work/logs/sky130hd/babt_seq/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

figure() {
  local value
  value=$(awk -v key="$2" '$1 == key { print $2 }' "$1")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 in $1"
  echo "$value"
}

# STOCK FLOW
# Every run starts from synthesis because make can't see a changed constraint or hook script.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=$cores finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow failed, see build/flow/flow.log"
fi

# SIGN-OFF TIMING
# One corner is loaded at a time, and the antennas are checked in the slow session.
for corner in slow fast; do
  case $corner in
    slow) lib=$library/sky130_fd_sc_hd__ss_n40C_1v60.lib; extra=(TIMING_ANTENNAS=1) ;;
    fast) lib=$library/sky130_fd_sc_hd__ff_100C_1v95.lib; extra=() ;;
  esac
  if ! env TIMING_LIB="$lib" TIMING_RESULTS="$results" TIMING_REPORT="$work/timing_$corner" \
      SEQUENCER_SDC="$root/flow/constraint.sdc" "${extra[@]}" \
      openroad -no_init -no_splash -threads $cores -exit "$root/flow/timing.tcl" \
      > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    fail "timing at the $corner corner failed"
  fi
done

setup_slow=$(figure "$work/timing_slow.txt" setup_ns)
setup_fast=$(figure "$work/timing_fast.txt" setup_ns)
hold_slow=$(figure "$work/timing_slow.txt" hold_ns)
hold_fast=$(figure "$work/timing_fast.txt" hold_ns)
setup=$(printf '%s\n' "$setup_slow" "$setup_fast" | sort -g | head -1)
hold=$(printf '%s\n' "$hold_slow" "$hold_fast" | sort -g | head -1)

# ROUTE VIOLATIONS
# The router's last pass writes the report, which stays empty when no violation is left.
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed routing report $drc_report"
drc_listed=$(grep -c "violation type" "$drc_report" || true)
drc=$(grep -o "Number of violations = [0-9]*" "$logs/5_2_route.log" | tail -1 | awk '{print $NF}')
[[ $drc =~ ^[0-9]+$ ]] || fail "no violation count in the detailed routing log"
[ "$drc" -eq "$drc_listed" ] || fail "the routing log counts $drc violations and its report $drc_listed"
antennas=$(figure "$work/timing_slow.txt" antenna_nets)
[[ $antennas =~ ^[0-9]+$ ]] || fail "antenna count $antennas is no integer"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antennas))"
