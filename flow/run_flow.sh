#!/bin/sh
# Runs the receive logic through the stock OpenROAD flow under $FLOW_HOME (sky130hd) with the
# project's flow/config.mk and flow/constraint.sdc, from synthesis to the routed and filled
# design. Every product stays under build/flow. The flow's own LVS target is not called.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"
exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_SOURCE="$root" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-1}" \
    finish
