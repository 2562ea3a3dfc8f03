#!/usr/bin/env bash
# Set up, then every test (a fresh ngspice run of CI's sample of cells included).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
python3 -m pytest -q -p no:cacheprovider --durations=25 tests   # the slowest tests, for the CI budget
