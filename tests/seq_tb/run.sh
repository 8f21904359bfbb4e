#!/bin/sh
# Sequencer testbench on the RTL and the netlist

set -u
cd "$(dirname "$0")/../.." || exit 1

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

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "seq_tb: $*" >&2
  exit 1
}

# Check the tools and inputs
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || fail "missing tool $tool"
done
for file in $bench $model $rtl $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v; do
  [ -f "$file" ] || fail "missing $file"
done
for file in $netlist; do
  [ -f "$file" ] || fail "missing $file: run make netlists first"
done
if [ $default_design = yes ] && [ "$rtl" -nt "$netlist" ]; then
  fail "$netlist is older than $rtl: run make netlists first"
fi

work=$(mktemp -d "${TMPDIR:-/tmp}/seq_tb.XXXXXX") || fail "no scratch folder"
trap 'rm -rf "$work"' EXIT

# Compile and run one design
# Each run must reach its last line and print one count; anything else fails the runner.
total=0
run_design() {
  label=$1
  shift
  echo "seq_tb: compiling on the $label"
  if ! iverilog -g2012 -o "$work/$label.vvp" -s rld_seq_tb "$bench" $model "$@" \
       "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/$label.err"; then
    grep -v 'sorry: ifnone with an edge-sensitive path' "$work/$label.err" | sed 's/ = /=/g' >&2
    fail "the $label does not compile"
  fi
  grep -v 'sorry: ifnone with an edge-sensitive path' "$work/$label.err" | sed 's/ = /=/g' >&2

  echo "seq_tb: running on the $label"
  vvp -n "$work/$label.vvp" > "$work/$label.log" 2>&1
  status=$?
  grep -v -e '^failures = ' -e '\$finish called' "$work/$label.log" | sed 's/ = /=/g'
  [ $status -eq 0 ] || fail "the $label run exited with $status"
  grep -qx 'seq_tb: done' "$work/$label.log" || fail "the $label run did not reach its end"
  [ "$(grep -c '^failures = ' "$work/$label.log")" -eq 1 ] || fail "the $label run printed no single count"
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$label.log")
  [ -n "$count" ] || fail "the $label run's count is unreadable"
  echo "seq_tb: $count failures on the $label"
  total=$((total + count))
}

run_design RTL $rtl
run_design netlist $netlist
echo "failures = $total"
