#!/usr/bin/env bash
# GuardbandWatch's test command: set up, build, run every test (the CI run included), then the
# tests that stand on the list of unmet figures (label listed_miss; tests/repo/listed_misses.sh).
set -euo pipefail
cd "$(dirname "$0")"
scripts/build.sh
status=0
ctest --test-dir build --output-on-failure -LE listed_miss -j "${GBW_JOBS:-$(nproc)}" || status=1
tests/repo/listed_misses.sh build unmet.tsv || status=1
exit $status
