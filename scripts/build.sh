#!/usr/bin/env bash
# Set-up and build of GuardbandWatch into build/ (used by main.sh and test.sh).
set -euo pipefail
cd "$(dirname "$0")/.."
scripts/setup.sh
jobs=${GBW_JOBS:-$(nproc)}
cmake -S . -B build -DCMAKE_BUILD_TYPE=RelWithDebInfo
cmake --build build -j "$jobs"
