#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root" || exit 1
out="${SIGNOFF_DIR:-build/tests/logic}"
mkdir -p "$out"
status=0

fail() {
  echo "run_logic: $1"
  status=1
}

# Prints the figure line of a log, or fails when it is missing or repeated.
figure() {
  local name="$1" log="$2" lines
  lines="$(grep -cE "^$name = [0-9]+$" "$log")"
  if [[ "$lines" != 1 ]]; then
    fail "$log holds $lines lines of $name"
  else
    grep -E "^$name = [0-9]+$" "$log"
  fi
}

# TOOLS
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run_logic: missing tool $tool"; exit 1; }
done

# LOGIC BENCH AROUND THE MODEL
if iverilog -g2012 -o "$out/logic_tb.vvp" rtl/clock_gate.sv rtl/control.sv model/borsar_model.sv tests/logic_tb.sv \
     > "$out/logic_tb.log" 2>&1; then
  vvp -n "$out/logic_tb.vvp" +parameters=tests/cases/ideal_parameters.txt +quiet \
    >> "$out/logic_tb.log" 2>&1 || fail "logic_tb exited with $?"
  grep -E "^(FAIL|logic_tb:)" "$out/logic_tb.log" | head -n 40
  figure failures "$out/logic_tb.log"
else
  cat "$out/logic_tb.log"
  fail "logic_tb does not compile"
fi

# RESET TEST
if iverilog -g2012 -o "$out/logic_reset_tb.vvp" rtl/clock_gate.sv rtl/control.sv tests/logic_reset_tb.sv \
     > "$out/logic_reset_tb.log" 2>&1; then
  vvp -n "$out/logic_reset_tb.vvp" >> "$out/logic_reset_tb.log" 2>&1 || fail "logic_reset_tb exited with $?"
  grep -E "^(unknown |FAIL|logic_reset_tb:)" "$out/logic_reset_tb.log" | head -n 40
  figure unknown_outputs "$out/logic_reset_tb.log"
  figure reset_failures "$out/logic_reset_tb.log"
else
  cat "$out/logic_reset_tb.log"
  fail "logic_reset_tb does not compile"
fi

exit "$status"
