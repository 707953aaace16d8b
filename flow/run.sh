#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Calibration logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

work=${1:?usage: flow/run.sh WORK_FOLDER [TARGET...]}
shift
targets=${*:-finish}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
here=$(cd "$(dirname "$0")" && pwd)

# The flow runs from the work folder, so files that its tools drop into the
# current folder stay out of $FLOW_HOME.
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$PWD" NUM_CORES=1 $targets
