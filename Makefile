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

.PHONY: netlist bench trim test check clean

netlist: $(NETLISTS) $(LVS_NETLISTS)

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

clean:
	rm -rf build
