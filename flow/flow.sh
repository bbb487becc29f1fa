#!/bin/sh
# Erdo sequencer through the kit's stock OpenROAD flow: flow/flow.sh [WORK [TARGET...]]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow/orfs}
[ $# -gt 0 ] && shift

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

# Yosys's abc hangs where TERM is unset or dumb, or where TMPDIR is long.
export TMPDIR=/tmp
export TERM=xterm

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
[ $# -gt 0 ] && exit 0

# Timing of the routed design, one corner a session. With both corners loaded,
# the ripple clocks' latency mixes them and shows hold misses that are not there.
for corner in slow fast; do
    ERDO_CORNER=$corner make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="6_erdo_timing_$corner"
done
