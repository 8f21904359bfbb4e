#!/bin/sh
# Crossing runs outside CI
set -eu
corners="x_ss_cold x_ff_hot_low x_ss_cold_bcs x_ff_hot_wcs x_sf_cold x_sf_hot x_fs_cold x_fs_hot x_ss_cold_split x_sf_cold_split"
out=build/crossings
mkdir -p $out

# Run one bench of one configuration at every crossing (called back through xargs)
if [ "${1:-}" = "--bench" ]; then
  name=$2
  bench=$3
  config=$out/${name}_crossings.toml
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

# Write each configuration's copy with the crossing corners
for name in rld rld_bias rld_ls rld_pre rld_vddl_detect rld_vddh_detect; do
  { echo "include = \"signoff/$name.toml\""; cat signoff/crossings/corners.toml; } > $out/${name}_crossings.toml
done

# Each block's shortest bench: loop (amplifier, bias bank), ls (shifters, detector,
# precharge step), wake (the whole circuit, sequencer acting), and each drawn leaf's
# own bench (the VDDH detector's: thresholds, start-up, drops and currents)
benches="rld:loop rld:wake rld_bias:bias rld_ls:ls rld_pre:pre rld_vddl_detect:vddl_detect rld_vddh_detect:vddh_detect"
echo "Crossing runs: $(echo $benches | wc -w) benches at $(echo $corners | wc -w) corners"
printf '%s\n' $benches | tr ':' ' ' | xargs -P 3 -n 2 sh "$0" --bench
for pair in $benches; do cat $out/${pair#*:}.txt; done > $out/summary.txt
echo
echo "Rows missed at a crossing:"
grep -E "row .*(missed|not met|fail)" -i $out/summary.txt || echo "  none"
echo "All figures: $out/summary.txt"
