#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/bostra_ctrl/base
reports=$work/reports/ihp-sg13g2/bostra_ctrl/base
logs=$work/logs/ihp-sg13g2/bostra_ctrl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# prints the figure of one line matched by a sed expression, or fails
figure() {
  local value
  value=$(sed -nE "$1" "$2" | tail -n 1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $3 in $2"
  echo "$value"
}

smaller() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}

# stock flow
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish >"$work/make.log" 2>&1 || {
  tail -n 20 "$work/make.log" >&2
  fail "stock flow failed, see $work/make.log"
}

# left by the detailed router
[[ -f $reports/5_route_drc.rpt ]] || fail "no detailed routing report"
routing=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
[[ $routing =~ ^[0-9]+$ ]] || fail "cannot read the detailed routing report"
antenna=$(figure 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" "antenna count")

# timing, one corner at a time
setup=
hold=
electrical=0
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  figures=$work/timing_$corner.txt
  rm -f "$figures"
  CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/constraint.sdc FIGURES=$figures \
    CHECKS=$work/checks_$corner.rpt \
    openroad -no_init -threads 2 -exit "$root/flow/slack.tcl" >"$work/timing_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed, see $work/timing_$corner.log"
  [[ -f $figures ]] || fail "no timing figures at the $corner corner"

  corner_setup=$(figure 's/^setup (.*)/\1/p' "$figures" "setup slack")
  corner_hold=$(figure 's/^hold (.*)/\1/p' "$figures" "hold slack")
  for check in slew capacitance fanout; do
    count=$(figure "s/^$check ([0-9]+)$/\1/p" "$figures" "$check count")
    electrical=$((electrical + count))
  done
  setup=$(smaller "$corner_setup" "${setup:-$corner_setup}")
  hold=$(smaller "$corner_hold" "${hold:-$corner_hold}")
  echo "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns" >&2
done

echo "flow: $routing routing, $antenna antenna and $electrical slew, capacitance or fanout violations" >&2
echo "violations = $((routing + antenna + electrical))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
