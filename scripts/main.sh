#!/usr/bin/env bash
# Set up, then the main job on its embedded default: the hd tt spine.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
python3 -m astel spine --out build/spine --samples samples --reports reports
