#!/bin/sh
# Builds and runs the logic bench around the model, then the reset test.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

make --no-print-directory build/logic_bench > "$out/build.log" 2>&1 || {
  cat "$out/build.log" >&2
  echo "logic bench: build failed" >&2
  exit 1
}

./build/logic_bench > "$out/cases.log"
status=$?
cat "$out/cases.log"
[ $status -eq 0 ] || { echo "logic bench: exit $status" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$out/cases.log" && grep -Eq '^cases = [0-9]+$' "$out/cases.log" || {
  echo "logic bench: no summary lines" >&2
  exit 1
}

# The reset test prints its own figure and fails on an unknown output
tests/reset/run_reset.sh "$out" 2> "$out/reset.err" | grep -E '^(reset_unknown_outputs|checks) = '
grep -Eq '^reset_unknown_outputs = [0-9]+$' "$out/reset.log" || {
  cat "$out/reset.err" >&2
  echo "logic bench: the reset test did not run" >&2
  exit 1
}
exit 0
