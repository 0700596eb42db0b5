# Argrim pixel readout channel

CORNER ?= tt
TEMP ?=
SEED ?=
SAMPLES ?= 20
CONFIG := signoff/argrim.toml

LEAVES := krummenacher csa shaper_hp shaper_int comparator peak_detector bias
XSCHEMRC := xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

export TMPDIR := /tmp

.PHONY: all netlist symbols

all: netlist

# Netlist leaves
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/xschem
	@echo "netlist $*"
	@mkdir -p $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

build/xschem:
	@mkdir -p $@

# Regenerate symbols from schematics; the .sym files are committed
symbols:
	@mkdir -p $(HOME)/.xschem
	@for cell in $(basename $(notdir $(wildcard xschem/*.sch))); do \
	  echo "symbol $$cell"; \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; exit' xschem/$$cell.sch >/dev/null 2>&1 || exit 1; \
	done
