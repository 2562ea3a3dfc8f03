#!/usr/bin/env bash
# Copy the specification's values into the test fixtures; tests/test_spec.py
# compares what ASTEL uses and writes with this copy.
set -euo pipefail
cd "$(dirname "$0")/.."
src=${1:-../shared/SPEC.toml}
[ -f "$src" ] || { echo "copy_spec: $src not found" >&2; exit 1; }
cp "$src" tests/fixtures/SPEC.toml.tmp && mv tests/fixtures/SPEC.toml.tmp tests/fixtures/SPEC.toml
echo "copy_spec: $src -> tests/fixtures/SPEC.toml"
