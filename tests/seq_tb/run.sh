#!/bin/sh
# Sequencer testbench on the RTL and the netlist

set -u
cd "$(dirname "$0")/../.." || exit 1

name=seq_tb
bench=tests/seq_tb/rld_seq_tb.sv
rtl=rtl/rld_seq.sv
netlist=build/seq/rld_seq.v
model=model/rld_model.sv
rtl_probes=tests/seq_tb/rtl_probes.svh
netlist_probes=
default_design=yes

# Other designs or models, each a list of files, and their probes
# Without --netlist-probes, the probes are written from the netlist's flops and latches.
while [ $# -gt 0 ]; do
  case $1 in
    --rtl) rtl=${2:?}; default_design=no; shift 2 ;;
    --netlist) netlist=${2:?}; default_design=no; shift 2 ;;
    --model) model=${2:?}; shift 2 ;;
    --rtl-probes) rtl_probes=${2:?}; shift 2 ;;
    --netlist-probes) netlist_probes=${2:?}; shift 2 ;;
    *) echo "seq_tb: unknown argument $1 (use --rtl FILES, --netlist FILES, --model FILES," \
         "--rtl-probes FILE, --netlist-probes FILE)" >&2; exit 2 ;;
  esac
done

. tests/seq_common.sh
check_inputs "$netlist" $default_design "$rtl" $bench $model $rtl $rtl_probes $netlist_probes

# Run the bench on each design and add up its failures
total=0
for label in RTL netlist; do
  include_dir=$work/$label
  mkdir -p "$include_dir"
  if [ $label = RTL ]; then
    design=$rtl
    cp "$rtl_probes" "$include_dir/seq_probes.svh"
  else
    design=$netlist
    if [ -n "$netlist_probes" ]; then
      cp "$netlist_probes" "$include_dir/seq_probes.svh"
    else
      echo "seq_tb: probes of the flops and latches in $netlist"
      python3 tests/seq_tb/netlist_probes.py $netlist "$include_dir/seq_probes.svh" \
        || fail "no probes of the netlist's flops and latches"
    fi
  fi
  compile $label rld_seq_tb $bench $model $design
  run_count $label failures
  echo "seq_tb: $count failures on the $label"
  total=$((total + count))
done
echo "failures = $total"
