# Reset-voltage line driver

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/rld.toml

LEAVES := rld_amp rld_bias rld_ls rld_pre rld_vddl_detect
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/rld_seq.spice
BENCHES := frame settle_fast settle_lp wake loop psrr offset power pd ls powerup

.PHONY: all netlists typical test clean

all: typical

netlists: $(NETLISTS)

# Netlist each xschem leaf as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# Synthesise the sequencer onto the kit's standard cells
build/netlist/rld_seq.spice: rtl/rld_seq.sv flow/synth_seq.sh flow/seq_spice.py
	@mkdir -p build/netlist build/seq
	sh flow/synth_seq.sh $@

# Run every bench at the typical corner and print the results
typical: netlists
	sh scripts/typical.sh $(CONFIG) $(BENCHES)

# Build from source, run the whole sign-off and print what is pending
test:
	sh scripts/test.sh

clean:
	rm -rf build
