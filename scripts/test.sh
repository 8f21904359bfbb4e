#!/bin/sh
# Build, test and sign off
set -eu
status=0

# Build the netlists from source
echo "== build"
make netlists

# Measure two of the kit's rules on every drawn leaf
echo "== own rule check on the drawn leaves"
make rules || status=1

# Test the benches' own measurements
echo "== measurement tests"
python3 tests/test_block_measures.py
python3 tests/test_bias_bench.py
python3 tests/test_ls_bench.py
python3 tests/test_pre_bench.py
python3 tests/test_vddl_detect_bench.py
python3 tests/test_measures.py
python3 tests/test_powerorder_bench.py
python3 tests/test_vddh_detect_bench.py
python3 tests/test_cosim.py
python3 tests/test_rules.py
python3 tests/test_model_measures.py
python3 tests/test_model.py
python3 tests/test_seq_tb.py
python3 tests/test_seq_flow_report.py
python3 tests/test_seq_netlist.py
python3 tests/test_seq_idle.py

# Run the whole sign-off of each configuration
# The whole driver's configuration runs beside the leaves' own: its longest runs
# leave cores idle near its end, which the leaves' runs fill.
run_config() {
  name=$(basename "$1" .toml)
  start=$(date +%s)
  signoff run "$1" > "build/signoff.$name.log" 2>&1 || true
  echo "$name took $(( $(date +%s) - start )) s" > "build/signoff.$name.time"
}
mkdir -p build
run_config signoff/rld.toml &
whole=$!
for config in signoff/*.toml; do
  case $config in *.limits.toml|signoff/rld.toml) continue ;; esac
  run_config "$config"
done
wait $whole
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  log=build/signoff.$(basename "$config" .toml).log
  echo "== signoff run $config"
  cat "$log"
  cat "build/signoff.$(basename "$config" .toml).time"
  verdict=$(tail -n 1 "$log")
  case $verdict in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "sign-off of $config did not pass: $verdict"; status=1 ;;
  esac
done

# Print what is still open
echo "== signoff/pending"
cat signoff/pending
exit $status
