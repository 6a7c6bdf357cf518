#!/bin/bash
exec bash "$(dirname "$0")/common/icarus_bench.sh" failures build/rtl/fsm_bench.vvp "$@"
