#!/usr/bin/env bash
# Known-answer runs of flow/figures.py on the report sets in tests/cases/flow
# Each case is the known set with the case's own files laid over it and the files named in its
# remove list taken away. A case with an expected file must print exactly those figures, any
# other case must exit non-zero and print no figure.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases_dir=$root/tests/cases/flow
work=$root/build/flow_figures
rm -rf "$work"
mkdir -p "$work"

passed=0
failed=0
for case_dir in "$cases_dir"/*/; do
  name=$(basename "$case_dir")
  run=$work/$name
  mkdir -p "$run"
  cp -r "$cases_dir/known/reports" "$cases_dir/known/logs" "$run/"
  for part in reports logs; do
    if [ -d "$case_dir/$part" ]; then
      cp -r "$case_dir/$part/." "$run/$part/"
    fi
  done
  if [ -f "$case_dir/remove" ]; then
    while read -r file; do rm -f "$run/$file"; done < "$case_dir/remove"
  fi

  python3 "$root/flow/figures.py" "$run/reports" "$run/logs" > "$run/stdout" 2> "$run/stderr"
  status=$?

  if [ -f "$case_dir/expected" ]; then
    if [ $status -eq 0 ] && diff -q "$case_dir/expected" "$run/stdout" > /dev/null; then
      echo "pass  $name"
      passed=$((passed + 1))
    else
      echo "MISS  $name (exit $status)"
      diff "$case_dir/expected" "$run/stdout"
      cat "$run/stderr"
      failed=$((failed + 1))
    fi
  else
    if [ $status -ne 0 ] && ! grep -q ' = ' "$run/stdout"; then
      echo "pass  $name (rejected: $(head -n 1 "$run/stderr"))"
      passed=$((passed + 1))
    else
      echo "MISS  $name gave figures from a broken report set"
      cat "$run/stdout"
      failed=$((failed + 1))
    fi
  fi
done

if [ $((passed + failed)) -eq 0 ]; then
  echo "no flow figure cases found"
  exit 1
fi
echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
