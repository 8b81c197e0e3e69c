#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/ring_monitor_logic/base
logs=$work/logs/ihp-sg13g2/ring_monitor_logic/base
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  tail -n 30 "$1" >&2
  echo "flow: $2, see ${1#$root/}" >&2
  exit 1
}

# FLOW
# Every run starts clean, because the stock flow does not notice a changed
# configuration or constraint file.
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the OpenROAD flow failed"

# TIMING
for corner in slow fast; do
  case $corner in
    slow) library=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) library=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_RESULTS=$results FLOW_SDC=$root/flow/ring_monitor_logic.sdc FLOW_LIBERTY=$library \
    openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || fail "$work/timing_$corner.log" "timing at $corner failed"
done

# FIGURES
python3 "$root/flow/figures.py" --route "$logs/5_2_route.json" \
  --timing slow="$work/timing_slow.log" --timing fast="$work/timing_fast.log"

times > "$work/times"
echo "flow CPU time (user and system of every tool): $(tail -n 1 "$work/times")"
