#!/bin/sh
# Sequencer reset test on the netlist

set -u
cd "$(dirname "$0")/../.." || exit 1

name=seq_reset
bench=tests/seq_reset/rld_seq_reset_tb.sv
rtl=rtl/rld_seq.sv
netlist=build/seq/rld_seq.v
default_design=yes

# Another design, as a list of files
while [ $# -gt 0 ]; do
  case $1 in
    --netlist) netlist=${2:?}; default_design=no; shift 2 ;;
    *) echo "seq_reset: unknown argument $1 (use --netlist FILES)" >&2; exit 2 ;;
  esac
done

. tests/seq_common.sh
check_inputs "$netlist" $default_design "$rtl" $bench

compile netlist rld_seq_reset_tb $bench $netlist
run_count netlist unknown_outputs
echo "unknown_outputs = $count"
