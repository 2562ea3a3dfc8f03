#!/usr/bin/env bash
# Set up, then the main job on its embedded default: hd's cells at the
# specification's corners, both netlists, every check; samples and reports rewritten.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
python3 -m astel characterize --out build/characterize --samples samples --reports reports
