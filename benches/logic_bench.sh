#!/bin/sh
# ---------------------------------------------------------------------------
# logic_bench.sh  kf_cal reset test and model bench in Icarus
# ---------------------------------------------------------------------------

set -e
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# The testbench goes first, so that kf_cal takes its timescale. A bench
# that stops early prints no figure, and vvp -N turns $fatal into a non-zero
# exit.
run() {
  name=$1
  shift
  iverilog -g2012 -Wno-timescale -o "$work/$name.vvp" -s "$name" "$@" rtl/kf_cal.sv \
    2> "$work/$name.compile.log" || { cat "$work/$name.compile.log" >&2; exit 1; }
  vvp -N "$work/$name.vvp" > "$work/$name.log" 2>&1 || { cat "$work/$name.log" >&2; exit 1; }
  cat "$work/$name.log"
}

run kf_cal_reset_tb tb/kf_cal_reset_tb.sv
run kf_cal_model_tb tb/kf_cal_model_tb.sv tb/kf_cal_model_pair.sv model/kf_model.sv
