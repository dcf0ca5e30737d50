#!/usr/bin/env bash
# GuardbandWatch's main job on its embedded default: the hd read-port set at tt (or4_2, nor4_2,
# mux2_1, a211oi_1, xor2_1, inv_8), every shipped arc, 100 samples of the fixed seed per cell, each
# cell characterized and signed off in run/main/<cell>/, the library of the cells that pass in
# run/main/, its gates and its report (gbw library).
set -euo pipefail
cd "$(dirname "$0")"
scripts/build.sh
mkdir -p run/main
build/bin/gbw library --workers "${GBW_JOBS:-$(nproc)}" --run-dir run/main "$@"
