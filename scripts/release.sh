#!/usr/bin/env bash
# Tag a release: refused while GAPS.md holds a row (a model left out, an item
# of the specification not built, a planted case not caught) or cannot be read.
set -euo pipefail
cd "$(dirname "$0")/.."
tag=${1:?usage: scripts/release.sh TAG}
[ -f GAPS.md ] || { echo "release: GAPS.md is missing; no release without the gap list" >&2; exit 1; }
rows=$(grep -cE '^\|[[:space:]]*`?(model|scope|check)\.' GAPS.md || true)
if [ "$rows" -ne 0 ]; then
  echo "release: GAPS.md holds $rows row(s); no release is tagged while it holds a row" >&2
  exit 1
fi
other=$(grep -E '^\|' GAPS.md | grep -vE '^\|[[:space:]]*(id|-+)[[:space:]]*\|' || true)
if [ -n "$other" ]; then
  echo "release: GAPS.md holds a row of no known kind: ${other%%$'\n'*}" >&2
  exit 1
fi
git tag -a "$tag" -m "ASTEL $tag"
echo "release: tagged $tag"
