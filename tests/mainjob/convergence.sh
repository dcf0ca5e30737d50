#!/usr/bin/env bash
# A1 (specification, section 5): the bench's time-step settings against the largest allowed
# step halved, on the same 4 samples of the fixed seed; every written value of the two
# libraries is compared by test_convergence.
set -euo pipefail
gbw=$1
run_dir=$2
workers=${GBW_WORKERS:-$(nproc)}
rm -rf "$run_dir"
mkdir -p "$run_dir/base" "$run_dir/half"
tmax=$("$gbw" time-steps | awk '$1 == "tmax_ps" {print $2}')
[ -n "$tmax" ] || { echo "could not read the bench's tmax"; exit 1; }
half=$(awk -v t="$tmax" 'BEGIN {printf "%.6g", t / 2}')
"$gbw" characterize --samples 4 --workers "$workers" --run-dir "$run_dir/base" --out "$run_dir/base.lib"
"$gbw" characterize --samples 4 --workers "$workers" --run-dir "$run_dir/half" --out "$run_dir/half.lib" --tmax-ps "$half"
