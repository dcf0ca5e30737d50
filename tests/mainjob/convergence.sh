#!/usr/bin/env bash
# A1 (specification, section 5) on the CI run's group decks: every group deck of the CI run
# folder runs the nominal draws and its Monte-Carlo sample(s) from sample 0
# (bench::kA1MonteCarloSamples) at its own settings and at its reference (a quarter of the
# largest step, a tenth of reltol); test_convergence judges every value of a1.tsv.
set -euo pipefail
gbw=$1
run_dir=$2
workers=${GBW_WORKERS:-$(nproc)}
[ -f "$run_dir/groups.tsv" ] || { echo "no groups.tsv in $run_dir: the CI run did not plan its group decks" >&2; exit 1; }
rm -rf "$run_dir/a1" "$run_dir/a1.tsv"
"$gbw" converge --run-dir "$run_dir" --sample 0 --workers "$workers" --tsv "$run_dir/a1.tsv"
