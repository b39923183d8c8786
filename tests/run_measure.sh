#!/usr/bin/env bash
# Known-answer runs of the bench measurements in benches/measure
# A measure_void_* case must end in an ngspice error or a non-zero exit, every other case must
# print at least one PASS line, no FAIL line and no error.
set -u
cd "$(dirname "$0")/cases"
log_dir=../../build/measure
mkdir -p "$log_dir"

misses=0
cases=0
for deck in measure_*.sp; do
  name=${deck%.sp}
  log=$log_dir/$name.log
  cases=$((cases + 1))
  ngspice -b "$deck" > "$log" 2>&1
  status=$?

  case $name in
    measure_void_*)
      if [ $status -ne 0 ] || grep -q '^Error\|^ERROR' "$log"; then
        echo "pass  $name (void input rejected)"
      else
        echo "MISS  $name gave figures from a void input"
        misses=$((misses + 1))
      fi
      ;;
    *)
      if [ $status -eq 0 ] && grep -q '^PASS' "$log" && ! grep -q '^FAIL' "$log" && ! grep -q '^Error\|^ERROR' "$log"; then
        echo "pass  $name ($(grep -c '^PASS' "$log") checks)"
      else
        grep '^FAIL\|^Error\|^ERROR' "$log"
        echo "MISS  $name (ngspice exit $status)"
        misses=$((misses + 1))
      fi
      ;;
  esac
done

if [ $cases -eq 0 ]; then
  echo "no measurement cases found"
  exit 1
fi
echo "measurement cases: $cases, misses: $misses"
[ $misses -eq 0 ]
