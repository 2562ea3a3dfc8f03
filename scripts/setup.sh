#!/usr/bin/env bash
# Fresh machine set-up: the Python packages ASTEL imports, and a check that the
# tools and the kit it drives are where this machine kind keeps them.
set -euo pipefail
cd "$(dirname "$0")/.."
PIP_ROOT_USER_ACTION=ignore python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
for tool in ngspice sta yosys magic netgen; do
  command -v "$tool" >/dev/null || { echo "setup: $tool not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: nokit: PDK_ROOT does not hold sky130A" >&2; exit 1; }
