#!/bin/bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
misses=0

expect() {
  local want=$1 what=$2 log=$3 status=$4
  "$here/check_log.sh" "$log" "$status" > /dev/null 2>&1
  local got=$?
  if [[ ( $want == pass && $got -ne 0 ) || ( $want == fail && $got -eq 0 ) ]]; then
    echo "test_check_log: $what should $want, exit $got"
    misses=$((misses + 1))
  fi
}

printf 'checker test, mismatch reported as it must be: x\nfailures = 0\n' > "$work/clean.log"
printf 'FAIL a\nFAIL b\nfailures = 2\n' > "$work/two.log"
printf 'failures = 10\n' > "$work/ten.log"
printf 'some output\n' > "$work/none.log"
printf 'failures = zero\n' > "$work/garbled.log"
printf 'failures = 0 \n' > "$work/trailing.log"
printf 'failures = 0\nfailures = 1\n' > "$work/twice.log"
: > "$work/empty.log"

expect pass "a clean log" "$work/clean.log" 0
expect fail "a clean log with a non-zero exit" "$work/clean.log" 1
expect fail "two failures" "$work/two.log" 1
expect fail "two failures with exit 0" "$work/two.log" 0
expect fail "ten failures" "$work/ten.log" 0
expect fail "no failure count" "$work/none.log" 0
expect fail "a garbled count" "$work/garbled.log" 0
expect fail "a count with trailing text" "$work/trailing.log" 0
expect fail "two counts" "$work/twice.log" 0
expect fail "an empty log" "$work/empty.log" 0
expect fail "a missing log" "$work/missing.log" 0
expect fail "a missing exit status" "$work/clean.log" ""
expect fail "a garbled exit status" "$work/clean.log" "ok"

if [[ $misses -ne 0 ]]; then
  echo "test_check_log: $misses cases wrong"
  exit 1
fi
echo "test_check_log: 13 cases right"
