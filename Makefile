# ----------------------------------------------------------------------------
# Makefile    Builds netlists and runs the hilq tests
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := bias core injector comparator buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlists/%.spice)

.PHONY: all netlists test whole signoff crossings clean

all: netlists

# ---------------------------------------------------------------- netlists
# xschem exits 1 without a netlist when HOME has no .xschem folder, and
# parallel runs need the undo buffer in memory.
netlists: $(NETLISTS)

$(BUILD)/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- tests and runs
test: netlists
	tclsh tests/all.tcl

whole: netlists
	signoff sim signoff/hilq.toml whole --corner tt --samples 0

signoff: netlists
	signoff run signoff/hilq.toml

# ---------------------------------------------------------------- crossings
# Block benches at the corners and the crossings of the specification's
# ranges, outside CI. A failed row still writes the report.
CROSSINGS := $(BUILD)/signoff/crossings/spec

crossings: netlists
	signoff run benches/crossings.toml > $(BUILD)/crossings.log 2>&1 || true
	tclsh scripts/crossings.tcl benches/crossings.toml $(CROSSINGS)/values.csv \
	  $(CROSSINGS)/table.md $(BUILD)/crossings.log doc/crossings.md

clean:
	rm -rf $(BUILD)
