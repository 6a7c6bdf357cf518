#!/bin/bash
set -u
cd "$(dirname "$0")/.." || exit 1

# a compiled reset bench, else the project's own
bench=${1:-}
if [ -z "$bench" ]; then
  bench=build/rtl/trim_fsm_reset_tb.vvp
  make --no-print-directory -s -f rtl/rtl.mk "$bench" >&2 || exit 1
fi
[ -f "$bench" ] || { echo "no compiled reset bench at $bench" >&2; exit 1; }

# The bench log goes to stderr because its lines are not figures.
log=$(vvp -n "$bench" 2>&1)
status=$?
printf '%s\n' "$log" >&2

summary=$(printf '%s\n' "$log" | tail -n 1)
if [[ ! $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  echo "reset bench printed no summary line" >&2
  exit 1
fi
passed=${BASH_REMATCH[1]}
failed=${BASH_REMATCH[2]}

# The bench makes one check per output bit and exits 1 exactly when one failed.
if [ $((passed + failed)) -eq 0 ] ||
   { [ "$failed" -eq 0 ] && [ "$status" -ne 0 ]; } ||
   { [ "$failed" -gt 0 ] && [ "$status" -ne 1 ]; }; then
  echo "reset bench exit status $status does not match its summary" >&2
  exit 1
fi
echo "unknown_outputs = $failed"
