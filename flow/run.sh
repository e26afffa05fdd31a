#!/usr/bin/env bash
# Purlin logic through the stock flow
set -euo pipefail

usage="usage: flow/run.sh purlin_rx|purlin_tx|purlin_rx/rx_lane_slice [SETTING=VALUE ...] [ORFS target ...]"
design=${1:?$usage}
shift
targets=("$@")
[ ${#targets[@]} -gt 0 ] || targets=(finish)

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
config=$here/$design/config.mk
[ -f "$config" ] || { echo "flow: no configuration $config" >&2; exit 2; }
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"

# Run make from the work folder, since some steps write into the current folder
# A block works in its parent's folder, where the stock BLOCKS rule looks for its results.
work=${PURLIN_FLOW_WORK:-$root/build/flow}/${design%%/*}
mkdir -p "$work"
cd "$work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$config" WORK_HOME="$work" "${targets[@]}"
