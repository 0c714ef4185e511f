#!/bin/sh
# Reset test of the logic in Icarus; prints unknown_outputs
set -u
cd "$(dirname "$0")/../.."
run="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$run"

fail() { echo "reset: $*" >&2; exit 1; }

command -v iverilog >/dev/null || fail "iverilog is not installed"
command -v vvp >/dev/null || fail "vvp is not installed"

iverilog -g2012 -o "$run/reset.vvp" -s reset_tb benches/logic/reset_tb.sv rtl/rx_*.sv \
  >"$run/compile.log" 2>&1 || { cat "$run/compile.log" >&2; fail "compile failed"; }

timeout 300 vvp -n "$run/reset.vvp" >"$run/reset.log" 2>&1 || { cat "$run/reset.log" >&2; fail "simulation failed"; }
line=$(grep -E '^unknown_outputs = [0-9]+$' "$run/reset.log") || { cat "$run/reset.log" >&2; fail "no unknown_outputs line in the log"; }
echo "$line"
