#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
script=$root/benches/logic_reset.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
misses=0

# expect WHAT WANTED_STDOUT|fail ARGUMENTS...
expect() {
  local what=$1 want=$2
  shift 2
  local got status
  got=$("$@" 2> "$work/stderr.txt")
  status=$?
  if [[ $want == fail ]]; then
    if [[ $status -eq 0 || -n $got ]]; then
      echo "test_logic_reset: $what should fail, got exit $status and '$got'"
      misses=$((misses + 1))
    fi
  elif [[ $status -ne 0 || $got != "$want" ]]; then
    echo "test_logic_reset: $what should print '$want', got exit $status and '$got'"
    sed 's/^/  /' "$work/stderr.txt"
    misses=$((misses + 1))
  fi
}

expect "the synthesised sequencer" "unknown_outputs = 0" "$script" "$work/clean"
netlist=$work/clean/reset/warlume_cal_gates.v
if [[ ! -s $netlist ]]; then
  echo "test_logic_reset: no netlist from the clean run"
  exit 1
fi

# mag[2] is x at each of the 12 checks
{
  echo "// deliberate test bug: a copy of the synthesised netlist with mag[2] forced to x,"
  echo "// which the reset test must count once at every check"
  awk '/^endmodule/ && !done { print "  assign mag[2] = 1'"'"'bx;"; done = 1 } { print }' "$netlist"
} > "$work/forced.v"
expect "mag[2] forced to x" "unknown_outputs = 12" "$script" "$work/forced" "$work/forced.v"

{
  echo "// deliberate test bug: a copy of the synthesised netlist that ends the simulation"
  echo "// before the testbench reaches its checks"
  awk '/^endmodule/ && !done { print "  initial #100 $finish;"; done = 1 } { print }' "$netlist"
} > "$work/stopped.v"
expect "a simulation that ends early" fail "$script" "$work/stopped" "$work/stopped.v"

expect "a missing netlist" fail "$script" "$work/missing" "$work/none.v"
expect "the RTL in place of a netlist" fail "$script" "$work/rtl" "$root/rtl/warlume_cal.sv"
: > "$work/empty.v"
expect "an empty netlist" fail "$script" "$work/empty" "$work/empty.v"
expect "no work folder" fail env -u SIGNOFF_DIR "$script"
expect "the work folder from SIGNOFF_DIR" "unknown_outputs = 0" env SIGNOFF_DIR="$work/signoff" "$script" "" "$netlist"

if [[ $misses -ne 0 ]]; then
  echo "test_logic_reset: $misses cases wrong"
  exit 1
fi
echo "test_logic_reset: 8 cases right"
