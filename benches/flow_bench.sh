#!/bin/sh
# ---------------------------------------------------------------------------
# flow_bench.sh  OpenROAD flow of kf_cal, then its slack and violations
# ---------------------------------------------------------------------------

set -e
cd "$(dirname "$0")/.."

log=${SIGNOFF_DIR:-build}/flow.log
mkdir -p "$(dirname "$log")"

# The flow's own output stays in the log, so that none of its lines is read
# as a figure.
if ! flow/run.sh > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "flow_bench: the flow failed, see $log" >&2
  exit 1
fi

python3 scripts/kflogic.py build/flow
