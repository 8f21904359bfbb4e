# Sequencer through the stock flow

set -eu

config=flow/seq_flow/config.mk
work=build/seq_flow
results=ihp-sg13g2/rld_seq/base
kept=build/seq
copy=no

# --copy keeps the routed netlist and layout in build/seq for the benches and the macro;
# without it, the routed netlist is compared with the kept one
while [ $# -gt 0 ]; do
  case $1 in
    --copy) copy=yes; shift ;;
    *) echo "seq_flow: unknown argument $1 (use --copy)" >&2; exit 2 ;;
  esac
done

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "seq_flow: FLOW_HOME does not hold the stock flow" >&2; exit 1; }
for file in rtl/rld_seq.sv "$config" flow/seq_flow_report.py flow/seq_compare.py; do
  [ -f "$file" ] || { echo "seq_flow: missing $file (run from the project's root)" >&2; exit 1; }
done
if [ $copy = no ] && [ ! -f "$kept/rld_seq.v" ]; then
  echo "seq_flow: missing $kept/rld_seq.v, the routed netlist that the benches simulate: run make netlists" >&2
  exit 1
fi

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/home"

# Give the tools a home of their own, so no personal start-up file reaches them
HOME=$(pwd)/$work/home
# Keep abc's scratch path short: it hangs on a long TMPDIR or an unset TERM
TMPDIR=/tmp
TERM=${TERM:-dumb}
export HOME TMPDIR TERM
# A calling make must not pass its own flags and variables into the flow's
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# Run synthesis to the final report on two threads
echo "seq_flow: stock flow, log in $work/flow.log" >&2
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "seq_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Read violations and the worst slack of both corners
python3 flow/seq_flow_report.py "$work/reports/$results" "$work/logs/$results" --corners slow fast

routed=$work/results/$results/6_final.v
layout=$work/results/$results/6_final.gds
for file in "$routed" "$layout"; do
  [ -s "$file" ] || { echo "seq_flow: the flow wrote no $file" >&2; exit 1; }
done

# Keep the routed netlist and layout, or compare with the kept netlist
if [ $copy = yes ]; then
  mkdir -p "$kept"
  cp "$routed" "$kept/rld_seq.v.tmp"
  cp "$layout" "$kept/rld_seq.gds.tmp"
  mv "$kept/rld_seq.gds.tmp" "$kept/rld_seq.gds"
  mv "$kept/rld_seq.v.tmp" "$kept/rld_seq.v"
  echo "seq_flow: kept $kept/rld_seq.v and $kept/rld_seq.gds" >&2
else
  python3 flow/seq_compare.py "$routed" "$kept/rld_seq.v"
fi
