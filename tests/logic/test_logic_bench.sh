#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
script=$root/benches/logic_bench.sh
parameters=$root/tests/cases/model_parameters_tt.txt
testbench=$root/build/model/warlume_logic_tb.vvp
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
misses=0

if [[ ! -s $testbench ]]; then
  echo "test_logic_bench: $testbench is missing (make model)"
  exit 1
fi

# expect WHAT WANTED_STDOUT|fail ARGUMENTS...
expect() {
  local what=$1 want=$2
  shift 2
  local got status
  got=$("$@" 2> "$work/stderr.txt")
  status=$?
  if [[ $want == fail ]]; then
    if [[ $status -eq 0 || -n $got ]]; then
      echo "test_logic_bench: $what should fail, got exit $status and '$got'"
      misses=$((misses + 1))
    fi
  elif [[ $status -ne 0 || $got != "$want" ]]; then
    echo "test_logic_bench: $what should print '$want', got exit $status and '$got'"
    sed 's/^/  /' "$work/stderr.txt"
    misses=$((misses + 1))
  fi
}

# the logic bench compiled against a broken copy of the sequencer
# broken NAME PATCH|- SED_EXPRESSION DESCRIPTION
broken() {
  local name=$1 patch=$2 expression=$3 description=$4
  local copy=$work/$name
  mkdir -p "$copy/rtl"
  cp "$root/rtl/warlume_cal.sv" "$copy/rtl/"
  if [[ $patch != - ]]; then
    patch -s -p1 -d "$copy" < "$patch" || return 1
  else
    { echo "// deliberate test bug: $description"; sed -e "$expression" "$root/rtl/warlume_cal.sv"; } \
      > "$copy/rtl/warlume_cal.sv"
    if diff -q <(tail -n +2 "$copy/rtl/warlume_cal.sv") "$root/rtl/warlume_cal.sv" > /dev/null; then
      echo "test_logic_bench: the $name copy did not change" >&2
      return 1
    fi
  fi
  iverilog -g2012 -s warlume_logic_tb -o "$copy/logic_tb.vvp" \
    "$root/model/warlume_model_params.sv" "$root/model/warlume_d2v_model.sv" "$root/model/warlume_ea_model.sv" \
    "$root/model/warlume_loop_model.sv" "$root/model/warlume_channel_model.sv" "$copy/rtl/warlume_cal.sv" \
    "$root/model/tb/warlume_logic_tb.sv"
}

expect "the clean sequencer" $'failures = 0\nunknown_outputs = 0' "$script" "$work/clean"
netlist=$work/clean/reset/warlume_cal_gates.v
if [[ ! -s $netlist ]]; then
  echo "test_logic_bench: no netlist from the clean run"
  exit 1
fi

# 19 calibrations flip below code 31, and each fails its held code, and all but the late flip at 0
# their residual, which one step up from code 0 still keeps within its bound
if broken flip_late "$root/tests/faults/flip_late.patch" "" ""; then
  expect "the planted fault flip_late" $'failures = 37\nunknown_outputs = 0' \
    "$script" "$work/flip_late" "$work/flip_late/logic_tb.vvp" "$parameters" "$netlist"
else
  echo "test_logic_bench: the flip_late copy did not build"
  misses=$((misses + 1))
fi

# every one of the 25 calibrations fails its done check, and nothing else
if broken done_late - 's/DONE_EDGE = 6'"'"'d48;/DONE_EDGE = 6'"'"'d49;/' \
    "done is set one edge late"; then
  expect "done one edge late" $'failures = 25\nunknown_outputs = 0' \
    "$script" "$work/done_late" "$work/done_late/logic_tb.vvp" "$parameters" "$netlist"
else
  echo "test_logic_bench: the done_late copy did not build"
  misses=$((misses + 1))
fi

# all 25 calibrations fail hpol, 19 of the 21 with a flip fail the residual bound and the 4 without
# fail the exact residual; the late flip at 0 and the clock stopped at the flip stay within their bounds
if broken half_swapped - 's/(found || flip) ? ~trim_pol : trim_pol;/(found || flip) ? trim_pol : ~trim_pol;/' \
    "the half cell's direction is swapped"; then
  expect "the half cell swapped" $'failures = 48\nunknown_outputs = 0' \
    "$script" "$work/half_swapped" "$work/half_swapped/logic_tb.vvp" "$parameters" "$netlist"
else
  echo "test_logic_bench: the half_swapped copy did not build"
  misses=$((misses + 1))
fi

if broken stopped - 's/^endmodule/  initial #100000 $finish;\nendmodule/' \
    "the simulation ends before the testbench reaches its checks"; then
  expect "a simulation that ends early" fail "$script" "$work/stopped" "$work/stopped/logic_tb.vvp" "$parameters" "$netlist"
else
  echo "test_logic_bench: the stopped copy did not build"
  misses=$((misses + 1))
fi

# the testbench's own count of checks
{
  echo "// deliberate test bug: a copy of the logic bench that expects one check more than it makes"
  sed 's/EXPECTED_CHECKS = \([0-9]*\);/EXPECTED_CHECKS = \1 + 1;/' "$root/model/tb/warlume_logic_tb.sv"
} > "$work/extra_check_tb.sv"
if grep -q 'EXPECTED_CHECKS = [0-9]* + 1;' "$work/extra_check_tb.sv" \
    && iverilog -g2012 -s warlume_logic_tb -o "$work/extra_check_tb.vvp" \
      "$root/model/warlume_model_params.sv" "$root/model/warlume_d2v_model.sv" "$root/model/warlume_ea_model.sv" \
      "$root/model/warlume_loop_model.sv" "$root/model/warlume_channel_model.sv" "$root/rtl/warlume_cal.sv" \
      "$work/extra_check_tb.sv"; then
  expect "a testbench that expects one check more" fail "$script" "$work/extra_check" "$work/extra_check_tb.vvp" "$parameters" "$netlist"
else
  echo "test_logic_bench: the extra_check copy did not build"
  misses=$((misses + 1))
fi

# parameter files
grep -v '^step_up3_v ' "$parameters" > "$work/no_step.txt"
sed 's/^step_up3_v .*/step_up3_v half/' "$parameters" > "$work/garbled.txt"
{ cat "$parameters"; grep '^half_up_v ' "$parameters"; } > "$work/twice.txt"
expect "a missing parameter file" fail "$script" "$work/missing" "$testbench" "$work/none.txt" "$netlist"
expect "a parameter file without step_up3_v" fail "$script" "$work/no_step" "$testbench" "$work/no_step.txt" "$netlist"
expect "a garbled parameter" fail "$script" "$work/garbled" "$testbench" "$work/garbled.txt" "$netlist"
expect "a parameter given twice" fail "$script" "$work/twice" "$testbench" "$work/twice.txt" "$netlist"

# inputs of the wrapper
expect "a missing testbench" fail "$script" "$work/no_tb" "$work/none.vvp" "$parameters" "$netlist"
expect "a missing netlist for the reset test" fail "$script" "$work/no_netlist" "$testbench" "$parameters" "$work/none.v"
expect "no work folder" fail env -u SIGNOFF_DIR "$script"
expect "the work folder from SIGNOFF_DIR" $'failures = 0\nunknown_outputs = 0' \
  env SIGNOFF_DIR="$work/signoff" "$script" "" "" "" "$netlist"

if [[ $misses -ne 0 ]]; then
  echo "test_logic_bench: $misses cases wrong"
  exit 1
fi
echo "test_logic_bench: 14 cases right"
