#!/bin/bash
set -u -o pipefail
cd "$(dirname "$0")/.." || exit 1

fail() { echo "Error: $*" >&2; exit 1; }

for tool in make openroad yosys sta python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME=${FLOW_HOME:-}"

# A sign-off run keeps the flow in its own run folder. One thread, since
# the sign-off run shares the cores among its benches.
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
rm -rf "$work"
mkdir -p "$work" || exit 1
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work"
      NUM_CORES=1)
results=$work/results/ihp-sg13g2/trim_fsm/base
logs=$work/logs/ihp-sg13g2/trim_fsm/base
reports=$work/reports/ihp-sg13g2/trim_fsm/base

# synthesis to the finished layout
# The flow's own 'make lvs' is not run because it fails as installed.
echo "flow log: $work/flow.log" >&2
"${orfs[@]}" >"$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow stopped"; }
[ -f "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"

# router violations
python3 tools/flow_figures.py route "$logs/5_2_route.log" "$reports/5_route_drc.rpt" || exit 1

# slack at one corner at a time
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$("${orfs[@]}" --no-print-directory -s "print-$key" | sed -n "s/^$key: //p")
  [ -n "$liberty" ] && [ -f "$liberty" ] || fail "no single Liberty file for the $corner corner: '$liberty'"
  TIMING_LIBERTY=$liberty TIMING_RESULTS=$results \
    sta -no_init -no_splash -exit flow/timing.tcl >"$work/timing_$corner.rpt" 2>&1 ||
    { tail -n 20 "$work/timing_$corner.rpt" >&2; fail "timing at the $corner corner stopped"; }
  python3 tools/flow_figures.py slack "$work/timing_$corner.rpt" --corner "$corner" || exit 1
done
