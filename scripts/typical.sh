#!/bin/sh
# Typical-corner run of every bench
set -eu
config=$1
shift
name=$(basename "$config" .toml)

# Run one bench (called back through xargs)
if [ "$1" = "--one" ]; then
  bench=$2
  extra=""
  [ "$bench" = offset ] && extra="--samples 40"
  if signoff sim "$config" "$bench" --corner tt $extra > "build/typical.$bench.log" 2>&1; then
    echo "  done $bench"
  else
    echo "  FAILED $bench (build/typical.$bench.log)"
    exit 1
  fi
  exit 0
fi

# Run the benches, four at a time, each ngspice on one thread
mkdir -p build
echo "Running $# benches at tt"
printf '%s\n' "$@" | xargs -P "${JOBS:-4}" -n 1 sh "$0" "$config" --one

# Print one table of every row
echo
echo "Results at tt (signoff sim): every analog leaf extracted by Magic (the table labels the whole-circuit rows \"on the schematic\"), the sequencer as logic or as the kit's transistors"
first=yes
for bench in "$@"; do
  table=build/signoff/$name.sim.$bench/spec/table.md
  [ -f "$table" ] || { echo "no table for $bench"; exit 1; }
  if [ $first = yes ]; then head -n 2 "$table"; first=no; fi
  tail -n +3 "$table"
done
