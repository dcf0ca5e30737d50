#!/usr/bin/env bash
# GuardbandWatch's test command: set up, build, run every test (the CI run of the spine included).
set -euo pipefail
cd "$(dirname "$0")"
scripts/setup.sh
jobs=${GBW_JOBS:-$(nproc)}
cmake -S . -B build -DCMAKE_BUILD_TYPE=RelWithDebInfo
cmake --build build -j "$jobs"
ctest --test-dir build --output-on-failure -j "$jobs"
