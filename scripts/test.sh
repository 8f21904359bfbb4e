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

# Test the benches' own measurements, all at once: each is one process, most of them
# one ngspice or Icarus run at a time; any failure stops the run before the sign-off
echo "== measurement tests"
mkdir -p build/tests
tests="test_block_measures test_bias_bench test_ls_bench test_pre_bench
  test_vddl_detect_bench test_measures test_powerorder_bench test_vddh_detect_bench
  test_cosim test_rules test_model_measures test_model test_seq_tb test_seq_flow_report
  test_seq_netlist test_seq_idle"
pids=""
for test in $tests; do
  python3 "tests/$test.py" > "build/tests/$test.log" 2>&1 &
  pids="$pids $!"
done
failed=""
set -- $pids
for test in $tests; do
  if wait "$1"; then verdict=passed; else verdict=FAILED; failed="$failed $test"; fi
  shift
  echo "-- $test: $verdict"
  cat "build/tests/$test.log"
done
if [ -n "$failed" ]; then
  echo "measurement tests failed:$failed"
  exit 1
fi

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
