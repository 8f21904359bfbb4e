# Sequencer synthesis

set -eu

out=${1:?usage: sh flow/synth_seq.sh OUT.spice}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
build=build/seq

# Keep abc's scratch path short: it hangs on a long TMPDIR or an unset TERM
TMPDIR=/tmp
TERM=${TERM:-dumb}
export TMPDIR TERM

for file in rtl/rld_seq.sv "$liberty" "$cells/spice/sg13g2_stdcell.spice" "$cells/verilog/sg13g2_stdcell.v"; do
  [ -f "$file" ] || { echo "synth_seq: missing $file" >&2; exit 1; }
done
mkdir -p "$build" "$(dirname "$out")"
rm -f "$build/rld_seq.v" "$build/rld_seq.json" "$out"

# Synthesise onto the kit cells
# The kit cells come in as black boxes first, so the hand-placed clock gate and buffers resolve
# and stay as they are.
echo "synth_seq: yosys, log in $build/yosys.log"
yosys -q -l "$build/yosys.log" -p "
  read_liberty -lib $liberty
  read_slang rtl/rld_seq.sv --top rld_seq
  hierarchy -check -top rld_seq
  synth -top rld_seq -flatten -nofsm
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean -purge
  check -assert -mapped
  tee -o $build/stat.txt stat -liberty $liberty
  write_verilog -noattr $build/rld_seq.v
  write_json $build/rld_seq.json
" || { echo "synth_seq: yosys failed, see $build/yosys.log" >&2; exit 1; }

# Type out the transistor-level subcircuit
python3 flow/seq_spice.py "$build/rld_seq.json" rld_seq \
  "$cells/spice/sg13g2_stdcell.spice" "$cells/verilog/sg13g2_stdcell.v" "$out.tmp" \
  || { rm -f "$out.tmp"; echo "synth_seq: netlist writer failed" >&2; exit 1; }

# Check the port order that the blocks above rely on
ports="vddl vss clk rst_n en mode bias_en fast park pre ready"
grep -q "^\.subckt rld_seq $ports\$" "$out.tmp" \
  || { rm -f "$out.tmp"; echo "synth_seq: subcircuit ports are not: $ports" >&2; exit 1; }
mv "$out.tmp" "$out"
echo "synth_seq: wrote $out and $build/rld_seq.v"
