# FERIT build and sign-off

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_mixer lo_buffer div2 if_mixer bb_amp bias
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all netlists model unit sim signoff pending results test clean image-check

all: netlists model

netlists: $(NETLISTS)

# Netlist a leaf as a subcircuit in its symbol's port order
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Receiver model for OpenVAF
model: build/ferit_rx.osdi

build/ferit_rx.osdi: model/ferit_rx.va
	@mkdir -p build
	openvaf $< -o $@
	@test -s $@ || { echo "model: $@ was not written"; exit 1; }

# Tests of the measurement code
unit:
	tclsh tests/all.tcl

# Receiver at the typical corner, with the drawn stack extracted
sim: netlists model layout merged
	signoff sim signoff/ferit.toml rx --corner tt
	@cat build/signoff/ferit.sim.rx/spec/table.md

# Every configuration, whole. The configurations run at once, because the
# drawn cells' own are small and would otherwise wait in line behind the
# receiver's; each log is printed whole when every run has ended.
SIGNOFF_LOGS := build/signoff-logs

signoff: netlists model layout merged
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS); \
	runs=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff: starting $$config"; \
	  signoff run -j $(JOBS) $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1 & \
	  runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "signoff: signoff/$${run#*:}.toml"; \
	  cat $(SIGNOFF_LOGS)/$${run#*:}.log; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

# rx image window against the image tone settled alone, outside make test
image-check: netlists layout merged
	tclsh benches/image_check.tcl tt ss_hot

# README tables from the last whole run
results:
	@tclsh doc/results.tcl build/signoff/ferit "$(RUN)"

test: unit signoff

clean:
	rm -rf build

# Every configuration's rows at the crossed corners, outside make test. A
# configuration whose rows miss still leaves its table, so signoff sim's
# status is not taken; the page fails by itself when a table is missing.
CROSSED_OUT ?= build/crossed
CROSSED_CORNERS := ff_hot_low,ss_cold_high,ss_passive_bcs,ff_passive_wcs
CROSSED_RUN ?= make crossed on commit $(shell git rev-parse --short HEAD)
CROSSED_BENCHES_ferit := rx s11 stab nf startup wake pd model
CROSSED_BENCHES_lna_mixer := stack
CROSSED_BENCHES_lo_buffer := lo_buffer
CROSSED_BENCHES_div2 := quad
CROSSED_BENCHES_if_mixer := if_mixer
CROSSED_BENCHES_bb_amp := bb_amp
CROSSED_BENCHES_bias := bias

define crossed_sim
-signoff sim -j $(JOBS) --out $(CROSSED_OUT)/$(1) --corner $(CROSSED_CORNERS) benches/crossed/$(1).toml $(CROSSED_BENCHES_$(1))

endef

.PHONY: crossed

crossed: netlists model layout merged
	@rm -rf $(CROSSED_OUT)
	$(foreach config,ferit $(DRAWN),$(call crossed_sim,$(config)))
	tclsh doc/crossed.tcl $(CROSSED_OUT) doc/crossed_corners.md "$(CROSSED_RUN)" ferit $(DRAWN)

# Drawn cells: their GDS, and one picture of them all for the documents
DRAWN := lna_mixer lo_buffer div2 if_mixer bb_amp bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
.PRECIOUS: build/layout/%.gds build/merged/%.spice

layout: $(LAYOUTS)

# Check for the GDS afterwards, because Magic exits 0 when its script fails
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# Extraction for the receiver benches, with the parallel fingers merged
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: merged

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/cells/%.spice layout/merge_fingers.tcl
	@mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $*
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

layout-png: doc/layout.png

doc/layout.png: $(LAYOUTS) layout/cells_png.py
	$(PYTHON_EXE) layout/cells_png.py $@ $(LAYOUTS)

# I/Q balance in 100 mismatch samples at each slow corner, outside make test.
# The summary is written whatever signoff sim returns, so that samples that
# miss a row are recorded too, and it fails by itself when samples are lost.
IQ_SAMPLES := 100
IQ_JOBS ?= 5
IQ_OUT ?= build/iq100

.PHONY: iq100

iq100: netlists layout merged
	-signoff sim -j $(IQ_JOBS) --out $(IQ_OUT) --corner ss_hot,ss_cold --samples $(IQ_SAMPLES) signoff/ferit.toml iq
	tclsh benches/iq_sweep.tcl $(IQ_OUT) $(IQ_SAMPLES) doc/iq_mismatch.md

# Datasheet plots from a sign-off run, outside make test
PLOT_RUN ?= build/signoff/ferit
PLOT_NAME ?=
PLOT_DIR ?= doc

.PHONY: plots

# Update the package lists before installing gnuplot, because a fresh
# machine may have none
plots: layout-png
	@test -n "$(PLOT_NAME)" || { echo 'plots: name the run, e.g. make plots PLOT_NAME="CI of abc1234"'; exit 1; }
	@command -v gnuplot > /dev/null || { \
	  echo "plots: installing gnuplot-nox"; \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -qq && apt-get install -y -qq gnuplot-nox > /dev/null; }
	tclsh doc/plots.tcl $(PLOT_RUN) "$(PLOT_NAME)" $(PLOT_DIR)

# Model swept in power at every corner, outside make test. The record is
# written whatever signoff sim returns, so that failing corners show in it.
LIN_OUT ?= build/linearity
LIN_NAME ?= a run of make linearity

.PHONY: linearity

linearity: netlists model layout merged
	-signoff sim -j 4 --out $(LIN_OUT) --corner tt,ss_cold,ss_hot,ff_cold signoff/ferit.toml iip3
	tclsh model/linearity.tcl $(LIN_OUT) doc/linearity.md "$(LIN_NAME)"

# Datasheet from its template and the last whole run, outside make test
DATASHEET_RUN ?= build/signoff/ferit
DATASHEET_CELL_RUNS ?= build/signoff
DATASHEET_NAME ?=

.PHONY: datasheet

datasheet:
	@test -n "$(DATASHEET_NAME)" || { echo 'datasheet: name the run, e.g. make datasheet DATASHEET_NAME="CI of abc1234"'; exit 1; }
	tclsh doc/datasheet.tcl $(DATASHEET_RUN) $(DATASHEET_CELL_RUNS) "$(DATASHEET_NAME)" doc/datasheet.in.md doc/datasheet.md

# Divider supply current by device group at tt, outside make test
.PHONY: div2-power

div2-power: netlists
	tclsh benches/blocks/div2_split.tcl build/cells/div2.spice build/cells/div2_split.spice
	signoff sim benches/blocks/div2_power.toml div2_power --corner tt --out build/div2_power

# Impedances of the next stages that the model's RF and IF block benches
# stand fixed loads in for (model/rf_block.sp, model/if_block.sp), outside
# make test
.PHONY: rf-load

rf-load: netlists model merged
	signoff sim benches/blocks/blocks.toml rf_load if_tank --corner $(or $(CORNER),tt) --out build/rf_load
