#!/usr/bin/env bash
# The CI run (specification, section 13; issue 7): hd or4_2 at tt with every shipped arc (A, B, C,
# D -> X in one deck set per sample) and its input pin capacitance, the CI sample count of the
# specification (limits row S1 ci_samples, read from the project's copy tests/fixtures/limits.tsv),
# the fixed seed, characterized from scratch, then every sign-off gate on every arc. Any failed gate
# fails this test (and CI).
set -euo pipefail
gbw=$1
run_dir=$2
workers=${GBW_WORKERS:-$(nproc)}
limits="$(cd "$(dirname "$0")/../fixtures" && pwd)/limits.tsv"
samples=$(awk -F'\t' '$1 == "S1" && $2 == "ci_samples" { print $3 }' "$limits")
case "$samples" in
  ''|*[!0-9]*) echo "ci_run.sh: no whole ci_samples (S1) in $limits" >&2; exit 1 ;;
esac
rm -rf "$run_dir"
mkdir -p "$run_dir"
"$gbw" run --samples "$samples" --workers "$workers" --run-dir "$run_dir" --report "$run_dir/report.tsv" \
  --out "$run_dir/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib"
