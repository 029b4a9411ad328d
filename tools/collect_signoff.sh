#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# collect_signoff.sh  copy a sign-off run's printouts into runs/signoff
# ------------------------------------------------------------------------------
# usage: tools/collect_signoff.sh BUILD_SIGNOFF_DIR COMMIT
set -euo pipefail
src=$1
commit=$2
dst="$(dirname "$0")/../runs/signoff"

for cfg in sokil ring_core; do
  rm -rf "$dst/$cfg"
  for dir in "$src/$cfg"/spec/*/*/; do
    bench=$(basename "$(dirname "$dir")")
    point=$(basename "$dir")
    mkdir -p "$dst/$cfg/$bench"
    cp "$dir/command.log" "$dst/$cfg/$bench/$point.txt"
  done
  { echo "# written by signoff run signoff/$cfg.toml (spec/table.md) in the CI rehearsal of commit $commit"
    cat "$src/$cfg/spec/table.md"; } > "$dst/${cfg}_table.md"
  cp "$src/$cfg/spec/values.csv" "$dst/${cfg}_values.csv"
done
