#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1
build=build/logic
cosim=build/rtl/warlume_cal_cosim.vvp
mkdir -p "$build" || exit 1

for tool in iverilog vvp ngspice yosys; do
  if ! command -v "$tool" > /dev/null; then
    echo "logic-test: $tool not found" >&2
    exit 1
  fi
done

tests/logic/test_check_log.sh || exit 1
result=0

# icarus bench
rm -f "$build/warlume_cal_tb.vvp" "$build/warlume_cal_tb.log"
if iverilog -g2012 -Wall -s warlume_cal_tb -o "$build/warlume_cal_tb.vvp" \
    rtl/warlume_cal.sv tests/logic/warlume_cal_tb.sv; then
  vvp -n "$build/warlume_cal_tb.vvp" > "$build/warlume_cal_tb.log" 2>&1
  status=$?
  grep -E '^(FAIL|failures|checker)' "$build/warlume_cal_tb.log" | tail -20
  tests/logic/check_log.sh "$build/warlume_cal_tb.log" "$status" || result=1
else
  echo "logic-test: the Icarus bench did not compile" >&2
  result=1
fi

# reset test of the synthesised netlist, against copies that must fail
tests/logic/test_logic_reset.sh || result=1

# logic bench around the channel model, against broken copies and bad inputs
tests/logic/test_logic_bench.sh || result=1

# co-simulation through the SPICE fragment
# ngspice waits forever when d_cosim cannot open its .vvp, so the file is checked first
rm -f "$build/warlume_seq_check.log"
if [[ -s $cosim ]]; then
  ngspice -b tests/logic/warlume_seq_check.spice > "$build/warlume_seq_check.log" 2>&1
  status=$?
  grep -E '^(FAIL|failures|calibrated)' "$build/warlume_seq_check.log"
  tests/logic/check_log.sh "$build/warlume_seq_check.log" "$status" || result=1
else
  echo "logic-test: $cosim is missing (make rtl)" >&2
  result=1
fi

exit $result
