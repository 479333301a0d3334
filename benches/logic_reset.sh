#!/bin/bash
# usage: logic_reset.sh [WORK_FOLDER [NETLIST]]
# without NETLIST the sequencer is synthesised first; the count alone goes to stdout
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
given=${2:-}
checks_expected=12

fail() {
  echo "logic_reset: $*" >&2
  exit 1
}

[[ -n $work ]] || fail "give a work folder or set SIGNOFF_DIR"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
for tool in yosys iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
  [[ -r $file ]] || fail "no cell models at $file"
done

# yosys-abc hangs where TMPDIR is long
export TMPDIR=/tmp

mkdir -p "$work/reset" || fail "cannot make $work/reset"
folder=$(cd "$work/reset" && pwd)
rm -f "$folder"/*.log "$folder"/*.vvp "$folder/stat.txt"

if [[ -n $given ]]; then
  netlist=$given
else
  netlist=$folder/warlume_cal_gates.v
  rm -f "$netlist"
  if ! LOGIC_RTL=$root/rtl/warlume_cal.sv LOGIC_NETLIST=$netlist LOGIC_STAT=$folder/stat.txt \
      yosys -q -l "$folder/yosys.log" -c "$root/benches/logic_synth.tcl" > /dev/null 2>&1; then
    fail "synthesis failed, see $folder/yosys.log"
  fi
fi

# a gate-level netlist of warlume_cal with its flip-flops
[[ -s $netlist ]] || fail "no netlist at $netlist"
grep -qE '^\s*module\s+warlume_cal\b' "$netlist" || fail "$netlist holds no module warlume_cal"
cells=$(grep -cE '^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(' "$netlist")
flops=$(grep -cE '^\s*sky130_fd_sc_hd__df\w+\s+\S+\s*\(' "$netlist")
((cells > 0 && flops > 0)) || fail "$netlist has $cells cells and $flops flip-flops"

if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s warlume_cal_reset_tb -o "$folder/reset.vvp" \
    "$root/tests/logic/warlume_cal_reset_tb.sv" "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
    > "$folder/iverilog.log" 2>&1; then
  fail "the testbench did not compile, see $folder/iverilog.log"
fi

log=$folder/reset.log
vvp -n "$folder/reset.vvp" > "$log" 2>&1
status=$?
((status == 0)) || fail "the simulation exited with $status, see $log"
if grep -qE '^(FATAL|ERROR)|^[^ ]*: error' "$log"; then
  fail "the simulation reported an error, see $log"
fi

# the summary must be whole: every check made and one count
if [[ $(grep -cE '^checks = ' "$log") -ne 1 || $(grep -E '^checks = ' "$log") != "checks = $checks_expected" ]]; then
  fail "the testbench did not make its $checks_expected checks, see $log"
fi
counts=$(grep -E '^unknown_outputs = ' "$log")
if [[ $(grep -cE '^unknown_outputs = ' "$log") -ne 1 || ! $counts =~ ^unknown_outputs\ =\ ([0-9]+)$ ]]; then
  fail "no single unknown output count in $log"
fi

echo "logic_reset: $cells cells, $flops flip-flops, $checks_expected checks, netlist $netlist" >&2
echo "unknown_outputs = ${BASH_REMATCH[1]}"
