#!/bin/sh
# Sequencer reset test on the netlist

set -u
cd "$(dirname "$0")/../.." || exit 1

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

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "seq_reset: $*" >&2
  exit 1
}

# Check the tools and inputs
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || fail "missing tool $tool"
done
for file in $bench $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v; do
  [ -f "$file" ] || fail "missing $file"
done
for file in $netlist; do
  [ -f "$file" ] || fail "missing $file: run make netlists first"
done
if [ $default_design = yes ] && [ "$rtl" -nt "$netlist" ]; then
  fail "$netlist is older than $rtl: run make netlists first"
fi

work=$(mktemp -d "${TMPDIR:-/tmp}/seq_reset.XXXXXX") || fail "no scratch folder"
trap 'rm -rf "$work"' EXIT

# Compile with the kit's cell models
echo "seq_reset: compiling"
if ! iverilog -g2012 -o "$work/reset.vvp" -s rld_seq_reset_tb "$bench" $netlist \
     "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/reset.err"; then
  grep -v 'sorry: ifnone with an edge-sensitive path' "$work/reset.err" | sed 's/ = /=/g' >&2
  fail "the netlist does not compile"
fi
grep -v 'sorry: ifnone with an edge-sensitive path' "$work/reset.err" | sed 's/ = /=/g' >&2

# Run, and pass on one count
echo "seq_reset: running"
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1
status=$?
grep -v -e '^unknown_outputs = ' -e '\$finish called' "$work/reset.log" | sed 's/ = /=/g'
[ $status -eq 0 ] || fail "the run exited with $status"
grep -qx 'seq_reset: done' "$work/reset.log" || fail "the run did not reach its end"
[ "$(grep -c '^unknown_outputs = ' "$work/reset.log")" -eq 1 ] || fail "the run printed no single count"
count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
[ -n "$count" ] || fail "the run's count is unreadable"
echo "unknown_outputs = $count"
