#!/usr/bin/env bash
# The tests that stand on the list of unmet figures (ctest label listed_miss): test cases of the
# project that fail today for a reason unmet.tsv states. They are run, never skipped or swapped
# for passing ones, and their results printed; they do not fail the test command while they fail
# (the developers' rules: a test case that fails stays in, as a listed miss that does not fail
# CI). This script fails when one of them fails without a row of unmet.tsv naming the test, when
# one passes while unmet.tsv still names it (the row is stale).
#
#   listed_misses.sh BUILD_DIR UNMET_TSV
set -uo pipefail
build=$1
unmet=$2
[[ -f $unmet ]] || { echo "listed misses: no $unmet" >&2; exit 1; }
names=$(ctest --test-dir "$build" -N -L listed_miss | sed -n 's/^ *Test *#[0-9]*: *//p')
if [[ -z $names ]]; then echo "== tests on the list of unmet figures: none (no test of label listed_miss) =="; exit 0; fi
log=$build/listed_misses.log
ctest --test-dir "$build" -L listed_miss --output-on-failure >"$log" 2>&1
failed=$(sed -n 's/^[[:space:]]*[0-9][0-9]* - \([^ ]*\) (.*/\1/p' "$log")
status=0
echo "== tests on the list of unmet figures (ctest -L listed_miss; log $log) =="
while IFS= read -r t; do
  [[ -z $t ]] && continue
  listed=0
  awk -F'\t' -v t="$t" 'NR > 1 && index($0, t) { f = 1 } END { exit !f }' "$unmet" && listed=1
  if grep -qxF "$t" <<<"$failed"; then
    if [[ $listed -eq 1 ]]; then
      echo "  FAILS (listed in unmet.tsv): $t"
    else
      echo "  FAILS and is NOT in unmet.tsv: $t" >&2
      status=1
    fi
  else
    if [[ $listed -eq 1 ]]; then
      echo "  PASSES but unmet.tsv still names it (remove the row): $t" >&2
      status=1
    else
      echo "  PASSES and is not listed: $t (it no longer belongs to label listed_miss)" >&2
      status=1
    fi
  fi
done <<<"$names"
exit $status
