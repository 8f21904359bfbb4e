# Reset-voltage line driver

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/rld.toml

LEAVES := rld_amp rld_bias rld_ls rld_pre rld_vddl_detect rld_vddh_detect
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/rld_seq.spice
COSIM := build/cosim/rld_top.spice build/cosim/rld_seq.vvp
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_V := $(STDCELL)/verilog
SEQ_PORTS := clk rst_n en mode vddh_ok bias_en fast park pre ready
BENCHES := frame settle_fast settle_lp wake loop psrr offset power pd powerup
DRAWN := rld_amp rld_bias rld_ls rld_pre rld_vddl_detect rld_vddh_detect
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists layout rules layout_png typical crossings test clean seq_flow seq_idle model_params model_records plots

all: typical

netlists: $(NETLISTS) $(COSIM)

# Netlist each xschem leaf as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# Route the sequencer with the stock flow, keeping its netlist and layout in build/seq
SEQ_FLOW := flow/seq_flow.sh flow/seq_flow_report.py flow/seq_compare.py flow/seq_netlist.py \
  $(wildcard flow/seq_flow/*)
build/seq/rld_seq.v: rtl/rld_seq.sv $(SEQ_FLOW)
	sh flow/seq_flow.sh --copy

# Write the routed sequencer as the kit's transistor-level cells
build/netlist/rld_seq.spice: build/seq/rld_seq.v flow/seq_spice.py flow/seq_netlist.py \
  $(STDCELL)/spice/sg13g2_stdcell.spice $(STDCELL_V)/sg13g2_stdcell.v
	@mkdir -p build/netlist
	python3 flow/seq_spice.py $< rld_seq $(STDCELL)/spice/sg13g2_stdcell.spice \
	  $(STDCELL_V)/sg13g2_stdcell.v $@ $(SEQ_PORTS)

# Write the top level with the sequencer in co-simulation
build/cosim/rld_top.spice: spice/rld_top.spice flow/cosim_top.py
	@mkdir -p build/cosim
	python3 flow/cosim_top.py spice/rld_top.spice build/cosim/rld_seq.vvp $@

# Compile the routed sequencer for Icarus
# iverilog's 'sorry' about the kit cells' ifnone paths is filtered: it still builds, and those
# paths carry no delay.
build/cosim/rld_seq.vvp: build/seq/rld_seq.v flow/rld_seq_cosim.v \
  $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v
	@mkdir -p build/cosim
	iverilog -o $@.tmp -s rld_seq_cosim flow/rld_seq_cosim.v build/seq/rld_seq.v \
	  $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v 2> build/cosim/iverilog.log \
	  || { cat build/cosim/iverilog.log; rm -f $@.tmp; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path' build/cosim/iverilog.log || true
	mv $@.tmp $@

# Draw each analog leaf with the kit's device generators
# Magic exits 0 after an error in its script, so the GDS, written last, is the check.
layout: $(LAYOUTS)
netlists: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rhigh_marks.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "layout/$*.tcl wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/rhigh_marks.py $@

# Measure two of the kit's rules on every drawn leaf
rules: $(LAYOUTS)
	@status=0; for cell in $(DRAWN); do \
	  echo "rule check of $$cell"; \
	  $(PYTHON_EXE) layout/rule_check.py build/layout/$$cell.gds --top $$cell || status=1; \
	done; exit $$status

# Pictures of the drawn leaves for the datasheet
layout_png: $(LAYOUTS)
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Plots for the datasheet, with matplotlib in a virtual environment of their own
build/venv/matplotlib.stamp:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib
	touch $@

plots: netlists build/venv/matplotlib.stamp
	build/venv/bin/python doc/plots.py --test
	build/venv/bin/python doc/plots.py

# Run every bench at the typical corner and print the results
typical: netlists
	sh scripts/typical.sh $(CONFIG) $(BENCHES)

# Run each block's shortest bench at the crossings of the ranges (outside CI)
crossings: netlists
	sh scripts/crossings.sh

# Fit the model at every corner and keep its parameters beside it
CORNERS := tt ss_cold ss_hot ff_hot
model_params: netlists
	signoff sim $(CONFIG) model
	@mkdir -p model/params
	for corner in $(CORNERS); do \
	  cp build/signoff/rld.sim.model/spec/model/$$corner/rld_model_params.svh \
	    model/params/rld_model_params_$$corner.svh || exit 1; \
	done

# Records too long for CI, on the model at every corner
model_records:
	python3 scripts/model_records.py $(CORNERS:%=model/params/rld_model_params_%.svh)

# Route the sequencer with the stock flow and print its figures
seq_flow:
	sh flow/seq_flow.sh

# Idle current of the routed sequencer alone at ff, 85 C, VDDL 1.32 and 1.08 V (outside CI)
seq_idle: build/netlist/rld_seq.spice
	python3 scripts/seq_idle.py --netlist build/netlist/rld_seq.spice

# Build from source, run the whole sign-off and print what is pending
test:
	sh scripts/test.sh

clean:
	rm -rf build
