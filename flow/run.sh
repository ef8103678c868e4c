#!/usr/bin/env bash
# Runs sar_logic through the stock flow into OUT and prints its figures: flow/run.sh OUT
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUT" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

export SAR_ROOT=$root
export WORK_HOME=$out
export RESULTS_DIR=$out/results/sky130hd/sar_logic/base
export REPORTS_DIR=$out/reports/sky130hd/sar_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

# A fresh run every time, since the flow's make would keep an earlier run's results
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/activity"

fail() {
  echo "$1, see $2" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# Flow on four threads, since pin access and detailed routing take most of its time
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=4 finish \
  > "$out/flow.log" 2>&1 || fail "the flow failed" "$out/flow.log"
flow_seconds=$(( $(date +%s) - start ))

# Activity on the routed netlist: back-to-back conversions, and triggered at 500 kS/s with the
# background on
mkdir -p "$out/activity"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s activity_tb -o "$out/activity/activity.vvp" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" "$RESULTS_DIR/6_final.v" \
  "$root/tests/logic/activity_tb.sv" > "$out/activity/build.log" 2>&1 \
  || fail "the activity testbench did not build" "$out/activity/build.log"

activity() {
  vvp -n "$out/activity/activity.vvp" +vcd="$out/activity/$1.vcd" +workload="$1" > "$out/activity/$1.log" 2>&1 \
    || fail "the $1 activity run failed" "$out/activity/$1.log"
  grep -qx "conversions = $2" "$out/activity/$1.log" \
    || fail "the $1 activity run did not make $2 conversions" "$out/activity/$1.log"
}
activity continuous 64
activity triggered 32
grep -qx "background_pairs = [1-9][0-9]*" "$out/activity/triggered.log" \
  || fail "the triggered activity run completed no background pair" "$out/activity/triggered.log"

# Power at the typical corner for each workload
for workload in continuous triggered; do
  TYPICAL_LIB=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib ACTIVITY_VCD=$out/activity/$workload.vcd \
    POWER_REPORT=$REPORTS_DIR/6_power_$workload.rpt \
    openroad -no_init -threads 1 -exit "$root/flow/power.tcl" > "$out/power_$workload.log" 2>&1 \
    || fail "the $workload power report failed" "$out/power_$workload.log"
done

python3 "$root/flow/figures.py" "$out"
echo "flow_minutes = $(( (flow_seconds + 30) / 60 ))"
