#!/bin/bash
set -u
cd "$(dirname "$0")/../.." || exit 1
figure=${1:?figure name}
default=${2:?compiled bench}

# a compiled bench, else the project's own
bench=${3:-}
if [ -z "$bench" ]; then
  bench=$default
  make --no-print-directory -s -f rtl/rtl.mk "$bench" >&2 || exit 1
fi
[ -f "$bench" ] || { echo "no compiled bench at $bench" >&2; exit 1; }

# The bench log goes to stderr because its lines are not figures.
log=$(vvp -n "$bench" 2>&1)
status=$?
printf '%s\n' "$log" >&2

summary=$(printf '%s\n' "$log" | tail -n 1)
if [[ ! $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  echo "bench $bench printed no summary line" >&2
  exit 1
fi
passed=${BASH_REMATCH[1]}
failed=${BASH_REMATCH[2]}

# The bench exits 1 exactly when a check failed.
if [ $((passed + failed)) -eq 0 ] ||
   { [ "$failed" -eq 0 ] && [ "$status" -ne 0 ]; } ||
   { [ "$failed" -gt 0 ] && [ "$status" -ne 1 ]; }; then
  echo "bench $bench exit status $status does not match its summary" >&2
  exit 1
fi
echo "$figure = $failed"
