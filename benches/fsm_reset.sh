#!/bin/bash
# The reset bench makes one check per output bit.
exec bash "$(dirname "$0")/common/icarus_bench.sh" unknown_outputs build/rtl/trim_fsm_reset_tb.vvp "$@"
