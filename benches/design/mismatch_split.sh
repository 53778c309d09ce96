#!/bin/bash
# LNA bias mismatch split over fixed seeds

set -euo pipefail
samples=${1:-60}
root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$kit" ] || { echo "mismatch split: no kit library at $kit" >&2; exit 1; }

# Write one folder a seed
for seed in $(seq 1 "$samples"); do
  folder=$root/build/mismatch_split/s$seed
  mkdir -p "$folder"
  printf '%s\n' "* tt_mm, seed $seed" ".lib $kit tt_mm" ".temp 27" ".option seed=$seed" > "$folder/header.spice"
  echo ".param vdd=1.8" > "$folder/corner.spice"
  cp "$root/benches/design/spiceinit" "$folder/.spiceinit"
done

# Run eight seeds at a time, one thread each
echo "mismatch split: $samples seeds at tt_mm" >&2
seq 1 "$samples" | xargs -P 8 -I{} sh -c \
  'cd "$1/build/mismatch_split/s$2" && ngspice -b "$1/benches/design/mismatch_split.sp" > run.log 2>&1; grep "^split" run.log | sed "s/^/$2 /"' \
  sh "$root" {} | sort -n > "$root/build/mismatch_split/split.txt"
echo "mismatch split: $(wc -l < "$root/build/mismatch_split/split.txt") of $samples seeds printed" >&2
