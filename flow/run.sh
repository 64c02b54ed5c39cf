#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow}"

# abc hangs with a long TMPDIR
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$PWD/flow/config.mk" \
  WORK_HOME=build/flow \
  NUM_CORES="${NUM_CORES:-$(nproc)}" \
  "$@"
