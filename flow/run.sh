#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  stock ORFS flow of kf_cal into build/flow
# ---------------------------------------------------------------------------

set -e
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

KF_ROOT=$(pwd)
export KF_ROOT

# abc hangs where TERM is unset or dumb and TMPDIR is long
TMPDIR=/tmp
TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && TERM=xterm
export TMPDIR TERM

rm -rf build/flow
mkdir -p build/flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$KF_ROOT/flow/config.mk" \
  WORK_HOME="$KF_ROOT/build/flow" NUM_CORES="${FLOW_CORES:-2}" "${@:-finish}"
