#!/usr/bin/env bash
# The CI run of the spine (the scope; specification, section 13): hd or4_2 A->X at tt,
# 100 samples, the fixed seed, characterized from scratch, then every sign-off gate. Any failed
# gate fails this test (and CI).
set -euo pipefail
gbw=$1
run_dir=$2
workers=${GBW_WORKERS:-$(nproc)}
rm -rf "$run_dir"
mkdir -p "$run_dir"
"$gbw" run --samples 100 --workers "$workers" --run-dir "$run_dir" --report "$run_dir/report.tsv" \
  --out "$run_dir/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib"
