#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root" || exit 1
mkdir -p build/rtl build/tests
status=0

fail() {
  echo "run_control: $1"
  status=1
}

# Passes only when the closing line reports at least one pass and no failure.
check_summary() {
  local name="$1" log="$2" line
  line="$(grep -E "^$name: [0-9]+ passed, [0-9]+ failed$" "$log" | tail -n 1)"
  if [[ -z "$line" ]]; then
    fail "$name printed no summary line"
  elif [[ ! "$line" =~ ^$name:\ ([0-9]+)\ passed,\ 0\ failed$ ]] || (( BASH_REMATCH[1] == 0 )); then
    fail "$line"
  else
    echo "$line"
  fi
}

# TOOLS
for tool in iverilog ngspice; do
  command -v "$tool" >/dev/null || fail "missing tool $tool"
done
for file in rtl/clock_gate.sv rtl/control.sv tests/cases/control_cosim.sp; do
  [[ -f "$file" ]] || fail "missing file $file"
done
(( status == 0 )) || exit 1

# COSIMULATION
# The deck loads build/rtl/control.vvp, so it is rebuilt whenever the RTL is
# newer, and a failed build removes it so that a stale copy never runs.
built=1
if [[ ! -f build/rtl/control.vvp || rtl/control.sv -nt build/rtl/control.vvp ||
      rtl/clock_gate.sv -nt build/rtl/control.vvp ]]; then
  if ! iverilog -g2012 -o build/rtl/control.vvp rtl/clock_gate.sv rtl/control.sv; then
    rm -f build/rtl/control.vvp
    built=0
    fail "control.vvp does not compile"
  fi
fi
if (( built )); then
  ngspice -b tests/cases/control_cosim.sp > build/tests/control_cosim.log 2>&1 || fail "ngspice exited with $?"
  grep -E "_ns = |_rises = |_code = |_peak = |^FAIL|rror" build/tests/control_cosim.log
  check_summary cosim build/tests/control_cosim.log
fi

exit "$status"
