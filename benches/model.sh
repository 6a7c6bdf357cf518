#!/bin/bash
set -euo pipefail
root=$(pwd)
run=${SIGNOFF_DIR:?}
cd "$run"

# the corner's models and cells under the names that the decks include
ln -sf "${SIGNOFF_HEADER:?}" model_header.spice
ln -sf "${SIGNOFF_NETLIST:?}" model_cells.spice

simulate() {
  local name=$1 deck=$2
  shift 2
  # The notes on stderr would break the echoed lines that the fit reads.
  if ! ngspice -b "$@" "$root/benches/model/$deck.sp" > "$name.log" 2> "$name.err"; then
    echo "ngspice failed on $name (see $run/$name.log and $name.err)" >&2
    return 1
  fi
  if grep -qiwE "error|aborted|too small" "$name.log" "$name.err"; then
    echo "ngspice reported an error on $name (see $run/$name.log and $name.err)" >&2
    return 1
  fi
}

# The block simulations share nothing, so they run side by side on one
# thread each, and the bench takes about as long as its longest run.
# At a skewed reference only code_diff is judged, so only the trim part runs.
nominal=$(awk -v skew="${SIGNOFF_IREF_SKEW:?}" 'BEGIN { print (skew == 1.0) }')
runs=()
simulate trim trim & runs+=($!)
if [ "$nominal" = 1 ]; then
  simulate rf_gain rf_gain & runs+=($!)
  simulate quad_if quad_if & runs+=($!)
  simulate noise noise & runs+=($!)
  for level in 40 26; do
    simulate "levels_$level" levels -D "level=$level" & runs+=($!)
  done
fi
failed=0
for process in "${runs[@]}"; do
  wait "$process" || failed=1
done
[ "$failed" = 0 ] || exit 1

if [ "$nominal" = 1 ]; then
  PYTHONPATH="$root" python3 -m model.bench "$run"
else
  PYTHONPATH="$root" python3 -m model.bench "$run" --trim-only
fi
