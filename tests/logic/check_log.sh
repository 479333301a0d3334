#!/bin/bash
# usage: check_log.sh LOG EXIT_STATUS
set -u

log=${1:-}
status=${2:-}

if [[ -z $log || ! -r $log ]]; then
  echo "check_log: no readable log '$log'" >&2
  exit 2
fi
if [[ ! $status =~ ^[0-9]+$ ]]; then
  echo "check_log: bad exit status '$status'" >&2
  exit 2
fi

counts=$(grep -E '^failures = ' "$log")
lines=$(grep -cE '^failures = ' "$log")
if [[ $lines -ne 1 ]]; then
  echo "check_log: expected one failure count in $log, found $lines" >&2
  exit 2
fi
if [[ ! $counts =~ ^failures\ =\ ([0-9]+)$ ]]; then
  echo "check_log: unreadable failure count '$counts'" >&2
  exit 2
fi

failures=${BASH_REMATCH[1]}
if [[ $failures -ne 0 || $status -ne 0 ]]; then
  echo "check_log: failures = $failures, exit status $status" >&2
  exit 1
fi
echo "check_log: failures = 0"
