#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bench.sh    trim logic testbench and reset test in Icarus
# ----------------------------------------------------------------------------

set -uo pipefail
cd "$(dirname "$0")/.."

status=0

# A bench that ran and counted its failures leaves the verdict to the count,
# so this exits 0 on failures = 3 too. A missing count, or a count that its
# exit code contradicts (a crash after the count), makes it exit 1.
run() {
  local bench=$1 figure=$2 output code lines value
  output=$(vvp -N "$bench" 2>&1)
  code=$?
  printf '%s\n' "$output"
  lines=$(printf '%s\n' "$output" | grep -c "^$figure = ")
  value=$(printf '%s\n' "$output" | sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p")
  if [ "$lines" != 1 ] || [ -z "$value" ]; then
    echo "logic: $bench printed no single line '$figure = N' (exit code $code)" >&2
    status=1
  elif { [ "$value" = 0 ] && [ "$code" != 0 ]; } || { [ "$value" != 0 ] && [ "$code" = 0 ]; }; then
    echo "logic: $bench counted $value and exited with $code" >&2
    status=1
  fi
}

run build/logic/cal_tb.vvp failures
run build/logic/cal_reset_tb.vvp reset_x_outputs
exit $status
