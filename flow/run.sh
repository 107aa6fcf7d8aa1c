#!/usr/bin/env bash
# Stock ORFS flow of cal_logic, then timing at each corner alone and the routing figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
config=$root/flow/config.mk
corners=(slow fast)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# At most 4 cores unless FLOW_CORES says otherwise, because CI runs the flow beside the ngspice benches
cores=$(nproc)
limit=${FLOW_CORES:-4}
if [ "$cores" -gt "$limit" ]; then
  cores=$limit
fi

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

# Fresh run folder
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results flow.log timing_*.rpt timing_*.log

# Flow
start=$(date +%s)
if ! orfs > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
results=$work/results/ihp-sg13g2/cal_logic/base
reports=$work/reports/ihp-sg13g2/cal_logic/base
logs=$work/logs/ihp-sg13g2/cal_logic/base

# Timing with one corner loaded at a time
for corner in "${corners[@]}"; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(orfs -s "print-$key" | sed -n "s/^$key: //p")
  if [ -z "$liberty" ]; then
    echo "error: the platform gives no $key" >&2
    exit 1
  fi
  if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/cal_logic.sdc \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "timing_$corner.rpt" 2> "timing_$corner.log"; then
    cat "timing_$corner.log" >&2
    echo "error: timing at $corner failed, see $work/timing_$corner.rpt" >&2
    exit 1
  fi
done
echo "note: flow and timing took $(( $(date +%s) - start )) s on $cores cores"

# Figures
python3 "$root/flow/report.py" \
  --drc "$reports/5_route_drc.rpt" \
  --route-metrics "$logs/5_2_route.json" \
  --final-metrics "$logs/6_report.json" \
  slow="$work/timing_slow.rpt" fast="$work/timing_fast.rpt"
