#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
rules=$PDK_ROOT/sky130A/libs.tech/openlane
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS
for tool in make yosys openroad; do
  command -v $tool > /dev/null || fail "missing: $tool"
done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
test -n "${PDK_ROOT:-}" && test -d "$cells" || fail "PDK_ROOT does not hold sky130A with sky130_fd_sc_hd"
case $work in
  "$root"/build/*|"$root"/build) ;;
  "$root"*) fail "the working folder $work lies inside the source tree" ;;
esac

# ORFS
# abc hangs where TMPDIR is long, so it is kept short.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-3}
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results,timing}
results=$work/results/sky130hd/control/base
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS stopped, see $work/flow.log"
fi
test -s "$results/6_final.odb" || fail "no 6_final.odb in $results"

# ROUTE VIOLATIONS
route_log=$work/logs/sky130hd/control/base/5_2_route.log
test -s "$route_log" || fail "no detailed routing log $route_log"
violations=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"

# SIGN-OFF TIMING
# Each Liberty corner is timed in its own session, slow with maximum and fast with minimum RC.
mkdir -p "$work/timing"
declare -A lib=([slow]=$cells/sky130_fd_sc_hd__ss_n40C_1v60.lib [fast]=$cells/sky130_fd_sc_hd__ff_100C_1v95.lib)
declare -A rc=([slow]=$rules/rules.openrcx.sky130A.max.calibre [fast]=$rules/rules.openrcx.sky130A.min.calibre)
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
lines=()
for corner in slow fast; do
  if ! CONTROL_CORNER=$corner CONTROL_OUT="$work/timing" CONTROL_LIB=${lib[$corner]} CONTROL_RC_RULES=${rc[$corner]} \
      CONTROL_ODB="$results/6_final.odb" CONTROL_SDC="$root/flow/control.sdc" \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    fail "timing at $corner stopped, see $work/timing/$corner.log"
  fi
  grep -q 'ERROR' "$work/timing/$corner.log" && fail "timing at $corner reported an error, see $work/timing/$corner.log"
  test -f "$work/timing/$corner.check_setup.rpt" || fail "no check_setup report at $corner"
  test -s "$work/timing/$corner.check_setup.rpt" && fail "check_setup at $corner is not clean, see $work/timing/$corner.check_setup.rpt"
  for check in setup hold decision_setup decision_hold clock_gate_setup clock_gate_hold; do
    slack=$(awk -v check=$check '$1 == check { print $2 }' "$work/timing/$corner.slack" 2> /dev/null || true)
    [[ $slack =~ $number ]] || fail "no $check slack at $corner in $work/timing/$corner.slack"
    # OpenSTA gives a huge slack when nothing is constrained.
    awk -v slack="$slack" 'BEGIN { exit !(slack > -1e6 && slack < 1e6) }' || fail "$check at $corner is unconstrained ($slack)"
    lines+=("${check}_slack_ns = $slack")
  done
done

# FIGURES
printf '%s\n' "${lines[@]}"
echo "route_violations = $violations"
