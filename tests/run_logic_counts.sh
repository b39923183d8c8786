#!/usr/bin/env bash
# Known-answer runs of the count reader of the controller's sign-off bench
# A known case must print exactly its figure line, every other case must end in an error.
set -u
cd "$(dirname "$0")/cases"
reader=../../benches/logic/counts.py

misses=0
cases=0

known() {
  local log=$1 name=$2 expected=$3 output status
  cases=$((cases + 1))
  output=$(python3 "$reader" "$log" "$name" 2>&1)
  status=$?
  if [ $status -eq 0 ] && [ "$output" = "$name = $expected" ]; then
    echo "pass  $log $name ($expected)"
  else
    echo "MISS  $log $name: exit $status, printed '$output', expected '$name = $expected'"
    misses=$((misses + 1))
  fi
}

void() {
  local log=$1 name=$2 output status
  cases=$((cases + 1))
  output=$(python3 "$reader" "$log" "$name" 2>&1)
  status=$?
  if [ $status -ne 0 ] && ! grep -q "^$name = " <<< "$output"; then
    echo "pass  $log $name (rejected)"
  else
    echo "MISS  $log $name gave a count: $output"
    misses=$((misses + 1))
  fi
}

known logic_count_known.log failures 12
known logic_count_known.log unknown_outputs 7
void logic_count_missing.log failures
void logic_count_garbled.log failures
void logic_count_negative.log unknown_outputs
void logic_count_twice.log failures
void logic_count_absent.log failures

echo "count cases: $cases, misses: $misses"
[ $misses -eq 0 ]
