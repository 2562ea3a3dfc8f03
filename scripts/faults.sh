#!/usr/bin/env bash
# The planted faults (tests/faults/*.patch, the fixed list in tests/faultrun.py),
# each applied to a copy of the project or of the kit, run afresh (a store of
# their own under build/faults), caught or not by the unchanged harness;
# writes reports/faults.md. ngspice workers: ASTEL_JOBS (default: every core).
set -euo pipefail
cd "$(dirname "$0")/.."
rm -rf build/faults
python3 tests/faultrun.py --work build/faults --report reports/faults.md \
    --command "bash scripts/faults.sh" "$@"
