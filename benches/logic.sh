#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

simulate() {
  local log=$1
  shift
  if ! vvp -n "$@" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "logic: vvp failed, see $log" >&2
    exit 1
  fi
}

# a figure must be printed exactly once, as a whole number
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
    echo "logic: no single '$name' line in $log" >&2
    exit 1
  fi
  printf '%s\n' "$lines"
}

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null; then
    echo "logic: $tool not found" >&2
    exit 1
  fi
done

# build, the testbench around the behavioural view
iverilog -g2012 -I views -o "$out/ct_cal_tb.vvp" tests/logic/ct_cal_tb.sv views/cold_tick.sv rtl/ct_cal.sv
iverilog -g2012 -o "$out/ct_cal_reset_tb.vvp" tests/logic/ct_cal_reset_tb.sv rtl/ct_cal.sv

# run
simulate "$out/ct_cal_tb.log" "$out/ct_cal_tb.vvp" +cases="$root/tests/cases"
simulate "$out/ct_cal_reset_tb.log" "$out/ct_cal_reset_tb.vvp"

# cases and figures
grep -E ': (pass|fail)' "$out/ct_cal_tb.log" || true
grep -E 'unknown bits$' "$out/ct_cal_reset_tb.log" || true
figure failures "$out/ct_cal_tb.log"
figure supervision_failures "$out/ct_cal_tb.log"
figure unknown_outputs "$out/ct_cal_reset_tb.log"
