#!/bin/sh
# Calibration logic bench and reset test under Icarus: tests/logic/run.sh [OUTPUT_DIR]

root=$(cd "$(dirname "$0")/../.." && pwd) || exit 1
out=${1:-$root/build/logic}
mkdir -p "$out" || exit 1
status=0

# Compile and run each bench
for bench in cal_logic_tb cal_logic_reset_tb; do
  rm -f "$out/$bench.vvp" "$out/$bench.log"
  if ! iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" \
      "$root/rtl/cal_logic.sv" "$root/tests/logic/front_end.sv" "$root/tests/logic/$bench.sv"; then
    echo "$bench: compile failed"
    status=1
    continue
  fi
  vvp -n "$out/$bench.vvp" +cases="$root/tests/cases/cal_logic_cases.txt" > "$out/$bench.log" 2>&1
  rc=$?
  cat "$out/$bench.log"
  if [ $rc -ne 0 ]; then
    echo "$bench: vvp exited with $rc"
    status=1
  fi
done

# Each figure printed exactly once, else the run counts as failed
for figure in failures:cal_logic_tb unknown_outputs:cal_logic_reset_tb; do
  name=${figure%%:*}
  log=$out/${figure#*:}.log
  count=$(grep -c "^$name = [0-9][0-9]*\$" "$log" 2>/dev/null)
  if [ "$count" != 1 ]; then
    echo "$name: not printed once by ${figure#*:}"
    status=1
  fi
done

exit $status
