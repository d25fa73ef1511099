CELLS := termination ladder gain_cells steering cascode_bias buffer
CONFIG := signoff/noon_ladder.toml
CORNER ?= tt
TEMP ?=
NETLIST_DIR := build/netlist
LVS_DIR := build/lvs
XSCHEM_HOME := build/xschem_home

SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(patsubst xschem/%.sch,$(NETLIST_DIR)/%.spice,$(SCHEMATICS))
LVS_NETLISTS := $(patsubst xschem/%.sch,$(LVS_DIR)/%.spice,$(SCHEMATICS))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

BENCHES := ac noise p1db function trim model stability steering steering_step gain_cells cascode_off law_fine startup

# CORNER=tt, or a process with TEMP: ss with -30 is ss_cold, ss with 85 is ss_hot, ff is ff_hot
CORNER_NAME := $(strip $(if $(filter tt ss_cold ss_hot ff_hot,$(CORNER)),$(CORNER),\
  $(if $(filter ss,$(CORNER)),$(if $(filter -30,$(TEMP)),ss_cold,$(if $(filter 85,$(TEMP)),ss_hot,)),\
  $(if $(filter ff,$(CORNER)),ff_hot,))))

# drawn blocks: layout/NAME.tcl draws build/layout/NAME.gds and signoff/NAME.toml judges it
DRAWN += ladder
DRAWN += steering
DRAWN += gain_cells
DRAWN += core

LAYOUT_JOBS ?= 2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: netlist corner bench $(BENCHES:%=bench-%) trim test check signoff law model agc datasheet clean layout draw extract layout-png

netlist: $(NETLISTS) $(LVS_NETLISTS) $(NETLIST_DIR)/core.spice $(LVS_DIR)/core.spice

# the core is hand-written SPICE over three leaf cells: the simulation netlist holds
# the core alone (its leaves are listed cells), the LVS netlist the whole hierarchy
$(NETLIST_DIR)/core.spice: spice/core.spice
	@mkdir -p $(NETLIST_DIR)
	cp $< $@

$(LVS_DIR)/core.spice: spice/core.spice $(LVS_DIR)/ladder.spice $(LVS_DIR)/gain_cells.spice $(LVS_DIR)/steering.spice
	@mkdir -p $(LVS_DIR)
	cat $(LVS_DIR)/ladder.spice $(LVS_DIR)/gain_cells.spice $(LVS_DIR)/steering.spice $< > $@

# xschem writes no netlist unless HOME holds a .xschem folder
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(NETLIST_DIR) -N $*.spice $< >$(NETLIST_DIR)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing its subcircuit"; exit 1; }

# wire-load estimates carry lvs_ignore, so the LVS netlist leaves them out
$(LVS_DIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(LVS_DIR) $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(LVS_DIR) -N $*.spice $< >$(LVS_DIR)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "LVS netlist of $* is missing its subcircuit"; exit 1; }

# every bench runs; a missed row or a failed run is listed at the end and fails the target
bench: netlist corner
	@missed=""; \
	for name in $(BENCHES); do \
	  signoff sim $(CONFIG) $$name --corner $(CORNER_NAME) || missed="$$missed $$name"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a missed row or a failed run at $(CORNER_NAME):$$missed"; exit 1; fi

$(BENCHES:%=bench-%): bench-%: netlist corner
	signoff sim $(CONFIG) $* --corner $(CORNER_NAME)

corner:
	@test -n "$(CORNER_NAME)" || { echo "no corner for CORNER=$(CORNER) TEMP=$(TEMP): use tt, ss with TEMP=-30 or 85, or ff"; exit 1; }

trim:
	@test -n "$(GAINS)" || { echo "usage: make trim GAINS=file"; exit 2; }
	tclsh scripts/trim.tcl $(GAINS)

law:
	tclsh scripts/law_report.tcl

# the model bench at the four corners side by side, each in its own run folder; the
# parameter files go to build/model/CORNER/params.txt, and only from a run whose exit
# status and log (scripts/sim_log.tcl) show both rows met
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model: netlist
	@mkdir -p build/model
	@jobs=""; \
	for corner in $(MODEL_CORNERS); do \
	  rm -f build/model/$$corner/params.txt; \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/run_$$corner -j 1 > build/model/$$corner.log 2>&1 & \
	  jobs="$$jobs $$!:$$corner"; \
	done; \
	failed=""; \
	for job in $$jobs; do \
	  corner=$${job#*:}; status=0; \
	  wait $${job%%:*} || status=1; \
	  tclsh scripts/sim_log.tcl build/model/$$corner.log model model_agreement cells_matched || status=1; \
	  if [ $$status = 0 ]; then \
	    mkdir -p build/model/$$corner; \
	    cp build/model/run_$$corner/spec/model/$$corner/params.txt build/model/$$corner/params.txt || status=1; \
	  fi; \
	  [ $$status = 0 ] || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "model bench failed at:$$failed (see build/model/CORNER.log)"; exit 1; fi

# the tuner's AGC loop around the model at every corner; the parameter files come from
# the last signoff run unless MODEL_DIR=build/model names those of make model
MODEL_DIR ?= build/signoff/$(basename $(notdir $(CONFIG)))/spec/model
agc:
	tclsh scripts/agc.tcl -params $(MODEL_DIR)

test:
	tclsh tests/run.tcl

signoff: netlist draw extract
	signoff run $(CONFIG)

check: test signoff
	@echo "pending items:"
	@cat signoff/pending

draw: $(DRAWN:%=build/layout/%.gds)

# the gain cells line their tap inputs up with the ladder's taps, read from ladder.mag,
# and the core places all three blocks
build/layout/gain_cells.gds: build/layout/ladder.gds
build/layout/core.gds: build/layout/ladder.gds build/layout/gain_cells.gds build/layout/steering.gds

# the core as Magic extracts it, with the fingers of each transistor joined so that
# the benches of the whole LNA run on it in reasonable time
extract: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds scripts/merge_fingers.tcl $(LVS_DIR)/core.spice
	signoff extract signoff/core.toml core
	tclsh scripts/merge_fingers.tcl build/extracted/core.spice $@

# every drawn block, then its own sign-off: DRC, LVS, extraction and its row
layout: netlist draw extract
	@failed=""; \
	for name in $(DRAWN); do \
	  signoff run signoff/$$name.toml -j $(LAYOUT_JOBS) || failed="$$failed $$name"; \
	done; \
	if [ -n "$$failed" ]; then echo "drawn blocks not signed off:$$failed"; exit 1; fi

# Magic waits on its console after a script error, so stdin is closed and the GDS is checked
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout of $* was not written, see build/layout/$*.log"; exit 1; }

# doc/layout_NAME.png is generated, never edited: KLayout in batch ($(PYTHON_EXE) with the
# klayout module) draws build/layout/NAME.gds in the kit's layer colours
layout-png: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 1200

# doc/datasheet.md and doc/plots/ are generated, never edited: they are read from the last
# signoff run of $(CONFIG), which this target does not start, and from build/agc/agc_table.md
datasheet: layout-png
	tclsh scripts/datasheet.tcl -config $(CONFIG) -signoff build/signoff/$(basename $(notdir $(CONFIG)))

clean:
	rm -rf build
