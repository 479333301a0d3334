#!/bin/bash
# usage: logic_bench.sh [WORK_FOLDER [TESTBENCH [PARAMETERS [NETLIST]]]]
# the logic bench and the reset test of the synthesised sequencer; the two counts alone go to stdout
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
testbench=${2:-$root/build/model/warlume_logic_tb.vvp}
parameters=${3:-$root/tests/cases/model_parameters_tt.txt}
netlist=${4:-}

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

[[ -n $work ]] || fail "give a work folder or set SIGNOFF_DIR"
command -v vvp > /dev/null || fail "vvp not found"
[[ -s $testbench ]] || fail "no testbench at $testbench (make model)"
[[ -r $parameters ]] || fail "no parameter file at $parameters"

mkdir -p "$work/logic" || fail "cannot make $work/logic"
folder=$(cd "$work/logic" && pwd)
log=$folder/logic_bench.log
rm -f "$log"

vvp -n "$testbench" "+params=$parameters" > "$log" 2>&1
status=$?
((status == 0)) || fail "the testbench exited with $status, see $log"
if grep -qE '^(FATAL|ERROR)' "$log"; then
  fail "the testbench reported an error, see $log"
fi

# the summary must be whole: every check made, one count, and a line for each failure
summary=$(grep -E '^checks = ' "$log")
if [[ $(grep -cE '^checks = ' "$log") -ne 1 || ! $summary =~ ^checks\ =\ ([0-9]+)\ of\ ([0-9]+)$ ]]; then
  fail "no single check count in $log"
fi
checks=${BASH_REMATCH[1]}
if ((checks == 0 || checks != BASH_REMATCH[2])); then
  fail "the testbench made $checks of ${BASH_REMATCH[2]} checks, see $log"
fi
counts=$(grep -E '^failures = ' "$log")
if [[ $(grep -cE '^failures = ' "$log") -ne 1 || ! $counts =~ ^failures\ =\ ([0-9]+)$ ]]; then
  fail "no single failure count in $log"
fi
failures=${BASH_REMATCH[1]}
lines=$(grep -cE '^FAIL ' "$log")
((lines == failures)) || fail "$failures failures counted but $lines reported, see $log"

reset=$("$root/benches/logic_reset.sh" "$work" "$netlist") || fail "the reset test did not run"
[[ $reset =~ ^unknown_outputs\ =\ [0-9]+$ ]] || fail "the reset test printed '$reset'"

echo "logic_bench: $checks checks, $failures failed, log $log" >&2
echo "failures = $failures"
echo "$reset"
