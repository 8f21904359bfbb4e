# Steps shared by the sequencer's runners, sourced with $name set to the runner's name

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "$name: $*" >&2
  exit 1
}

# Check the tools and inputs, then make a scratch folder
# check_inputs NETLIST DEFAULT_DESIGN RTL FILE...: a default netlist must be newer than the RTL.
check_inputs() {
  netlist_files=$1
  default_design=$2
  rtl_files=$3
  shift 3
  for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "missing tool $tool"
  done
  for file in "$@" $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v; do
    [ -f "$file" ] || fail "missing $file"
  done
  for file in $netlist_files; do
    [ -f "$file" ] || fail "missing $file: run make netlists first"
  done
  if [ "$default_design" = yes ] && [ "$rtl_files" -nt "$netlist_files" ]; then
    fail "$netlist_files is older than $rtl_files: run make netlists first"
  fi
  work=$(mktemp -d "${TMPDIR:-/tmp}/$name.XXXXXX") || fail "no scratch folder"
  trap 'rm -rf "$work"' EXIT
}

# Compile with the kit's cell models
# compile LABEL TOP FILE...: iverilog's 'sorry' about the cells' ifnone paths is harmless.
# Includes are looked up in $include_dir first, where one is set.
compile() {
  label=$1
  top=$2
  shift 2
  echo "$name: compiling on the $label"
  if ! iverilog -g2012 ${include_dir:+-I"$include_dir"} -o "$work/$label.vvp" -s "$top" "$@" \
       "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/$label.err"; then
    grep -v 'sorry: ifnone with an edge-sensitive path' "$work/$label.err" | sed 's/ = /=/g' >&2
    fail "the $label does not compile"
  fi
  grep -v 'sorry: ifnone with an edge-sensitive path' "$work/$label.err" | sed 's/ = /=/g' >&2
}

# Run, and read the one count that the run prints
# run_count LABEL FIGURE: the run must reach its 'NAME: done' line; the count goes to $count.
run_count() {
  label=$1
  figure=$2
  echo "$name: running on the $label"
  vvp -n "$work/$label.vvp" > "$work/$label.log" 2>&1
  status=$?
  grep -v -e "^$figure = " -e '\$finish called' "$work/$label.log" | sed 's/ = /=/g'
  [ $status -eq 0 ] || fail "the $label run exited with $status"
  grep -qx "$name: done" "$work/$label.log" || fail "the $label run did not reach its end"
  [ "$(grep -c "^$figure = " "$work/$label.log")" -eq 1 ] || fail "the $label run printed no single count"
  count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$label.log")
  [ -n "$count" ] || fail "the $label run's count is unreadable"
}
