#!/bin/sh
# Runs the reset test in Icarus and prints reset_unknown_outputs.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_tb.vvp" "$root/tests/reset/reset_tb.sv" "$root/rtl/ctrl.sv"
vvp -n "$out/reset_tb.vvp" > "$out/reset.log"
cat "$out/reset.log"

# A run that did not reach its last line is a failure, not a pass
line=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$out/reset.log") || {
  echo "reset test: no result line" >&2
  exit 1
}
count=${line#reset_unknown_outputs = }
[ "$count" -eq 0 ]
