#!/bin/sh
# Runs the stock OpenROAD flow on cal_logic from scratch; every output goes under the work folder given.
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Reports of an earlier run must never stand in for this one.
rm -rf "$work/logs" "$work/reports" "$work/results" "$work/objects"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"
