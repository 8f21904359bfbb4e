#!/bin/sh
# Sequencer testbench on the RTL and the netlist

set -u
cd "$(dirname "$0")/../.." || exit 1

name=seq_tb
bench=tests/seq_tb/rld_seq_tb.sv
rtl=rtl/rld_seq.sv
netlist=build/seq/rld_seq.v
model=model/rld_model.sv
default_design=yes

# Other designs or models, each a list of files
while [ $# -gt 0 ]; do
  case $1 in
    --rtl) rtl=${2:?}; default_design=no; shift 2 ;;
    --netlist) netlist=${2:?}; default_design=no; shift 2 ;;
    --model) model=${2:?}; shift 2 ;;
    *) echo "seq_tb: unknown argument $1 (use --rtl FILES, --netlist FILES, --model FILES)" >&2; exit 2 ;;
  esac
done

. tests/seq_common.sh
check_inputs "$netlist" $default_design "$rtl" $bench $model $rtl

# Run the bench on each design and add up its failures
total=0
for label in RTL netlist; do
  if [ $label = RTL ]; then design=$rtl; else design=$netlist; fi
  compile $label rld_seq_tb $bench $model $design
  run_count $label failures
  echo "seq_tb: $count failures on the $label"
  total=$((total + count))
done
echo "failures = $total"
