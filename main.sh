#!/usr/bin/env bash
# GuardbandWatch's main job on its embedded default: hd sky130_fd_sc_hd__or4_2 A->X at tt, 100
# samples of the fixed seed, characterized, written to run/main/, and signed off.
set -euo pipefail
cd "$(dirname "$0")"
scripts/build.sh
mkdir -p run/main
build/bin/gbw run --workers "${GBW_JOBS:-$(nproc)}" --run-dir run/main --report run/main/report.tsv "$@"
