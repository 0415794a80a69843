# FERIT build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_mixer lo_buffer div2 if_mixer bb_amp bias
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists sim test signoff pending clean

all: netlists

netlists: $(NETLISTS)

# Netlist a leaf as a subcircuit in its symbol's port order
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build
