# Argrim pixel readout channel

CORNER ?= tt
TEMP ?=
SEED ?=
SAMPLES ?=
JOBS ?= 8
CONFIG := signoff/argrim.toml

LEAVES := krummenacher csa shaper_hp shaper_int comparator peak_detector bias
BENCHES := channel tran noise leak calib trim threshold power stab startup rstn_pulse hits pkd_lin model logic
XSCHEMRC := xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COSIM := build/rtl/sar_cal_cosim.so

export TMPDIR := /tmp
# The kit's xschemrc, which xschem/xschemrc sources, takes the kit's name from PDK
export PDK ?= sky130A

SIM_FLAGS := --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) $(if $(SEED),--seed $(SEED)) $(if $(SAMPLES),--samples $(SAMPLES))

.PHONY: all netlist rtl layout symbols test signoff mc acquisition model-check flow crossings peaking-crossings supply-dip datasheet $(BENCHES)

all: netlist rtl layout

# Netlist leaves
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

# Regenerate symbols from schematics; the .sym files are committed
symbols:
	@mkdir -p $(HOME)/.xschem
	@for cell in $(basename $(notdir $(wildcard xschem/*.sch))); do \
	  echo "symbol $$cell"; \
	  xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; exit' xschem/$$cell.sch >/dev/null 2>&1 || exit 1; \
	done

# Build the calibration logic for d_cosim
rtl: $(COSIM)

$(COSIM): rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	@mkdir -p build/rtl
	@echo "vlnggen sar_cal_cosim"
	@# vlnggen names the library only after a .v argument, so the wrapper is linked under that name
	@cd build/rtl && ln -sf ../../rtl/sar_cal_cosim.sv sar_cal_cosim.v && ngspice vlnggen sar_cal_cosim.v ../../rtl/sar_cal.sv >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { echo "vlnggen wrote no library"; cat build/rtl/vlnggen.log; exit 1; }

# Draw the comparator core
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl layout/route.tcl
	@echo "layout comparator"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl >build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@test -s $@ || { echo "magic wrote no layout"; cat build/layout.log; exit 1; }

# Run one bench at one corner
$(BENCHES): netlist rtl layout
	signoff sim $(CONFIG) $@ $(SIM_FLAGS) -j $(JOBS) --out build/sim/$@-$(CORNER)

# The threshold bench belongs to the comparator core's own configuration
threshold: CONFIG := signoff/comparator.toml

# Measurement tests, then the whole sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Stamp each run with the commit and changes of the tree it ran on; signoff empties its folder first
SIGNOFF_ALL = for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  python3 -m meas.source build/stamp/$$name || exit 1; \
	  echo "signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; \
	  cp build/stamp/$$name/source.txt build/signoff/$$name/; \
	done

test: netlist rtl layout
	python3 -m pytest -q tests
	@$(SIGNOFF_ALL)

signoff: netlist rtl layout
	@$(SIGNOFF_ALL)

# Record the 20-seed calibration run at one corner, failures too
# SEED draws another set of samples and SAMPLES changes their count, and the record's command names both.
MC_SAMPLES = $(or $(SAMPLES),20)
MC_COMMAND = make mc CORNER=$(CORNER)$(if $(SEED), SEED=$(SEED))$(if $(SAMPLES), SAMPLES=$(SAMPLES))

mc: netlist rtl layout
	python3 -m meas.source build/stamp/mc-$(CORNER)
	-signoff sim $(CONFIG) calib --corner $(CORNER) --samples $(MC_SAMPLES) $(if $(SEED),--seed $(SEED)) -j $(JOBS) --out build/sim/mc-$(CORNER)
	cp build/stamp/mc-$(CORNER)/source.txt build/sim/mc-$(CORNER)/
	python3 -m meas.record build/sim/mc-$(CORNER) runs/calib-20-seeds-$(CORNER) "$(MC_COMMAND)"

# Record start-up and calibration at 0, 3 and 10 nA at the three corners, failures too
ATTEMPT ?= acquisition
acquisition: netlist rtl layout
	python3 -m meas.source build/stamp/$(ATTEMPT)
	-signoff sim $(CONFIG) startup calib --corner tt,ss_cold,ff_hot --samples 0 --at leak=0,3n,10n -j $(JOBS) --out build/sim/$(ATTEMPT)
	cp build/stamp/$(ATTEMPT)/source.txt build/sim/$(ATTEMPT)/
	python3 -m meas.record build/sim/$(ATTEMPT) runs/$(ATTEMPT) "make acquisition ATTEMPT=$(ATTEMPT)"

# Check the behavioural model on its known answers, then against the transistors
model-check: netlist
	python3 -m pytest -q tests/test_model.py
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim/model-$(CORNER)

# Place and route the calibration logic
flow:
	bash flow/run.sh

# Run the shortest benches once at the crossings of the specification's ranges, and record them
CROSSINGS := ss_cold,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high
crossings: netlist rtl layout
	python3 -m meas.source build/stamp/crossings
	-signoff sim runs/crossings.toml tran trim startup stab --corner $(CROSSINGS) -j $(JOBS) --out build/sim/crossings
	cp build/stamp/crossings/source.txt build/sim/crossings/
	python3 -m meas.record build/sim/crossings runs/crossings "make crossings"

# Peaking time and gain at every crossing of process, supply and temperature, recorded under runs/
PEAKING_CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' runs/peaking_crossings.toml | paste -sd,)
peaking-crossings: netlist rtl layout
	python3 -m meas.source build/stamp/peaking-crossings
	-signoff sim runs/peaking_crossings.toml tran --corner $(PEAKING_CROSSINGS) --samples 0 -j $(JOBS) --out build/sim/peaking-crossings
	cp build/stamp/peaking-crossings/source.txt build/sim/peaking-crossings/
	python3 -m meas.record build/sim/peaking-crossings runs/peaking-crossings "make peaking-crossings"

# Supply dip with the front-end reset held, recorded under runs/
supply-dip: netlist rtl layout
	python3 -m meas.source build/stamp/supply-dip
	-signoff sim runs/supply_dip.toml supply_dip --corner tt,ss_cold,ff_hot --samples 0 --at leak=0,10n -j $(JOBS) --out build/sim/supply-dip
	cp build/stamp/supply-dip/source.txt build/sim/supply-dip/
	python3 -m meas.record build/sim/supply-dip runs/supply-dip "make supply-dip"

# Redraw the datasheet plots and results tables from the last sign-off runs
datasheet: layout
	python3 doc/plots.py
	python3 doc/results.py
	$(PYTHON_EXE) doc/layout_plot.py
