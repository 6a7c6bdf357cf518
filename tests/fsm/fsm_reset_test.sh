#!/bin/bash
set -u
build=${1:?build folder}
script=benches/fsm_reset.sh
passed=0
failed=0

expect() {
  local name=$1 want_status=$2 want_output=$3
  shift 3
  local output status
  output=$(bash "$script" "$@" 2>/dev/null)
  status=$?
  if { [ "$want_status" -eq 0 ] && [ "$status" -eq 0 ] && [ "$output" = "$want_output" ]; } ||
     { [ "$want_status" -ne 0 ] && [ "$status" -ne 0 ]; }; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "FAIL $name: exit $status, printed '$output'"
  fi
}

# garbled bench log
garbled=$build/garbled_reset_tb
printf 'module garbled; initial begin $display("3 passed"); $finish_and_return(0); end endmodule\n' > "$garbled.sv"
"${IVERILOG:-iverilog}" -o "$garbled.vvp" "$garbled.sv" || exit 1

# summary that disagrees with the exit status
mismatch=$build/mismatch_reset_tb
printf 'module mismatch; initial begin $display("12 passed, 0 failed"); $finish_and_return(1); end endmodule\n' > "$mismatch.sv"
"${IVERILOG:-iverilog}" -o "$mismatch.vvp" "$mismatch.sv" || exit 1

expect "clean FSM" 0 "unknown_outputs = 0" "$build/trim_fsm_reset_tb.vvp"
expect "three unknown bits" 0 "unknown_outputs = 3" "$build/unknown_outputs_reset_tb.vvp"
expect "missing bench" 1 "" "$build/no_such_bench.vvp"
expect "not a compiled bench" 1 "" "$garbled.sv"
expect "garbled summary" 1 "" "$garbled.vvp"
expect "status against summary" 1 "" "$mismatch.vvp"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
