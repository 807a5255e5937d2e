#!/bin/bash
# Runs gilda_logic through the kit's stock ORFS flow; every output goes under the run folder
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh RUN_FOLDER}")
mkdir -p "$work"

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export GILDA_ROOT=$(dirname "$here")

make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
  NUM_CORES=${FLOW_CORES:-3} finish
