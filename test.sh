#!/usr/bin/env bash
# GuardbandWatch's test command: set up, build, run every test (the CI run of the spine included).
set -euo pipefail
cd "$(dirname "$0")"
scripts/build.sh
ctest --test-dir build --output-on-failure -j "${GBW_JOBS:-$(nproc)}"
