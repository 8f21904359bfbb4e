#!/bin/sh
# Crossing runs outside CI
set -eu
config=signoff/crossings/rld_crossings.toml
corners="x_ss_cold x_ff_hot_low x_ss_cold_bcs x_ff_hot_wcs x_sf_cold x_sf_hot x_fs_cold x_fs_hot x_ss_cold_split x_sf_cold_split"
out=build/crossings
mkdir -p $out

# Run one bench at every crossing (called back through xargs)
if [ "${1:-}" = "--bench" ]; then
  bench=$2
  : > $out/$bench.txt
  for corner in $corners; do
    echo "  $bench at $corner"
    if signoff sim $config $bench --corner $corner > $out/$bench.$corner.log 2>&1; then :; else
      echo "$bench $corner: signoff sim failed, see $out/$bench.$corner.log" >> $out/$bench.txt
    fi
    grep -E "^$bench $corner:|^row " $out/$bench.$corner.log | sed "s/^row /$bench $corner: row /" >> $out/$bench.txt || true
  done
  exit 0
fi

# Each block's shortest bench: loop (amplifier, bias bank), ls (shifter, detector,
# precharge step), wake (the whole circuit, sequencer acting)
echo "Crossing runs: loop, ls and wake at $(echo $corners | wc -w) corners"
printf '%s\n' loop ls wake | xargs -P 3 -n 1 sh "$0" --bench
cat $out/loop.txt $out/ls.txt $out/wake.txt > $out/summary.txt
echo
echo "Rows missed at a crossing:"
grep -E "row .*(missed|not met|fail)" -i $out/summary.txt || echo "  none"
echo "All figures: $out/summary.txt"
