# Eurza build and verification

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists rtl typ corners crossed test unit signoff pending clean layout layout-png lvs drc flow datasheet

all: netlists rtl layout

# Netlist leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

TYPICAL_INPUTS := -0.87,-0.3141,0.05,0.4503,0.87
CORNER_INPUTS := 0.4503,0.87
comma := ,
CORNERS := tt_27C_1v80,ss_100C_1v70,ss_m20C_1v70,ff_100C_1v90,ff_m20C_1v90
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Convert the five typical inputs
typ: all
	signoff sim signoff/eurza.toml convert --corner tt_27C_1v80 --at vin=$(TYPICAL_INPUTS) --out build/typ

# Convert two inputs at every corner, then the comparator's mismatch set and the block benches
corners: all
	signoff sim signoff/eurza.toml convert --corner $(CORNERS) --at vin=$(CORNER_INPUTS) --out build/corners/convert
	signoff sim signoff/eurza.toml trim --corner $(CORNERS) --out build/corners/trim
	signoff sim signoff/eurza.toml decide overdrive phase sampling --corner $(CORNERS) --out build/corners/blocks

# Run each block's shortest bench at the crossed corners, outside CI
CROSSED := ff_100C_1v70,ss_lowrc_100C_1v70,ff_highrc_m20C_1v90

# Each run goes on after a failed row, so that every crossing is recorded
crossed: all
	-signoff sim crossed/crossed.toml decide overdrive phase sampling --corner $(CROSSED) --out build/crossed/blocks
	-signoff sim crossed/crossed.toml trim --corner $(CROSSED) --out build/crossed/trim
	-signoff sim crossed/crossed.toml convert --corner $(CROSSED) --at vin=$(CORNER_INPUTS) --out build/crossed/convert

# Run the measurement code's own tests
unit:
	$(PYTHON) -m unittest discover -s tests/unit -p 'test_*.py' -v

# Sign off every configuration, list what is still open, then write the datasheet
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory datasheet || status=1; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: all unit rtl-test signoff

# Comparator layout, drawn by its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/comparator.tcl) < /dev/null > magic.log 2>&1 \
	  || { tail -30 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@"; tail -30 build/layout/magic.log; exit 1; }

# Picture of the layout, committed in doc/
PYTHON_EXE ?= python3

layout-png: build/layout/comparator.gds
	$(PYTHON_EXE) layout/plot.py $< doc/comparator_layout.png

# Layout checks, made by signoff on the comparator's own configuration
lvs: all
	signoff run signoff/comparator.toml --only lvs,pex

drc: layout
	signoff run signoff/comparator.toml --only drc

# Controller library for d_cosim
RTL_SOURCES := rtl/eurza_weights.sv rtl/eurza_controller.sv rtl/eurza_cosim.sv
RTL_TESTS := $(basename $(notdir $(wildcard tests/rtl/*_tb.sv)))
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
VERILATED := build/rtl/verilated

.PHONY: rtl-test

rtl: build/rtl/eurza_cosim.so

# Write the port tables the way ngspice's vlnggen does, then stop if the port
# order differs, because d_cosim maps its node lists onto the ports in order.
build/rtl/eurza_cosim.so: $(RTL_SOURCES)
	@echo "rtl: verilating eurza_cosim"
	@rm -rf $(VERILATED) && mkdir -p $(VERILATED)
	verilator --cc -sv -Wall --top-module eurza_cosim --prefix Vlng --Mdir $(VERILATED) $(RTL_SOURCES)
	sed -n 's/^ *VL_IN\([0-9]*\)(&\([^)]*\));.*/VL_DATA(\1,\2)/p' $(VERILATED)/Vlng.h > $(VERILATED)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([^)]*\));.*/VL_DATA(\1,\2)/p' $(VERILATED)/Vlng.h > $(VERILATED)/outputs.h
	sed -n 's/^ *VL_INOUT\([0-9]*\)(&\([^)]*\));.*/VL_DATA(\1,\2)/p' $(VERILATED)/Vlng.h > $(VERILATED)/inouts.h
	@printf 'VL_DATA(16,in_vec,8,0)\n' | cmp -s - $(VERILATED)/inputs.h \
	  || { echo "rtl: input ports are not in_vec[8:0]"; cat $(VERILATED)/inputs.h; exit 1; }
	@printf 'VL_DATA(,out_high,25,0)\nVL_DATA(,out_low,31,0)\n' | cmp -s - $(VERILATED)/outputs.h \
	  || { echo "rtl: output ports are not out_high[25:0], out_low[31:0]"; cat $(VERILATED)/outputs.h; exit 1; }
	@test ! -s $(VERILATED)/inouts.h || { echo "rtl: unexpected inout ports"; exit 1; }
	@echo "rtl: compiling the d_cosim library"
	verilator --cc --build --exe --build-jobs 2 -sv --top-module eurza_cosim --prefix Vlng --Mdir $(VERILATED) \
	  --CFLAGS -fpic --CFLAGS -I$(NGSPICE_SHIM) \
	  $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $(RTL_SOURCES) \
	  > $(VERILATED)/build.log 2>&1 || { tail -30 $(VERILATED)/build.log; exit 1; }
	g++ -shared $(VERILATED)/verilator_shim.o $(VERILATED)/verilated.o $(VERILATED)/verilated_threads.o \
	  $(VERILATED)/Vlng__ALL.a -pthread -o $@
	@echo "rtl: wrote $@"

# Copy the weight package for Icarus
# Icarus 13 rejects array parameters, so its copy declares WEIGHT as a const
# package variable with the same values. Verilator and Yosys read the original.
ICARUS_WEIGHTS := build/rtl/eurza_weights_icarus.sv
ICARUS_SOURCES := $(ICARUS_WEIGHTS) $(filter-out rtl/eurza_weights.sv,$(RTL_SOURCES))

$(ICARUS_WEIGHTS): rtl/eurza_weights.sv
	@mkdir -p $(dir $@)
	sed 's/^\( *\)localparam \(logic signed \[WIDTH-1:0\] WEIGHT \[128\]\)/\1const \2/' $< > $@
	@grep -q '^ *const logic signed \[WIDTH-1:0\] WEIGHT \[128\]' $@ \
	  || { echo "rtl: no WEIGHT [128] array in $<"; rm -f $@; exit 1; }

# Run every Icarus bench in tests/rtl
rtl-test: $(ICARUS_SOURCES)
	@mkdir -p build/rtl/tests
	@set -eo pipefail; for test in $(RTL_TESTS); do \
	  echo "rtl-test: $$test"; \
	  iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -s $$test -o build/rtl/tests/$$test.vvp \
	    $(ICARUS_SOURCES) tests/rtl/$$test.sv; \
	  vvp -n build/rtl/tests/$$test.vvp | tee build/rtl/tests/$$test.log; \
	  grep -q ' 0 failures$$' build/rtl/tests/$$test.log; \
	done
	@echo "rtl-test: all benches passed"

# Convert in input short at three trims, then at TRIM 8 with live pins, outside CI
# FINE must rise or fall steadily with TRIM, and stay within 4 codes across the pins.
.PHONY: short

short: all
	signoff sim signoff/eurza.toml short -j 2 --corner tt_27C_1v80 --at trim=0,8,15 --at vin=0 --out build/short/trim
	signoff sim signoff/eurza.toml short -j 2 --corner tt_27C_1v80 --at trim=8 --at vin=0.87,-0.87 --out build/short/pins
	@for log in build/short/trim/spec/short/*/run.log build/short/pins/spec/short/*/run.log; do \
	  echo "== $$(basename $$(dirname $$log))"; \
	  grep -E '^(code|coarse|fine|ones|ones_density|pin_current_na) = ' $$log || { echo "short: no figures in $$log"; exit 1; }; \
	done

# Real-number model
MODEL_BUILD := build/model

.PHONY: rom model model-corners model-sweep sensitive inl-yield

# Extract the model's parameters at each row's corners, run the model and compare it with the transistors
model: all
	signoff sim signoff/eurza.toml model -j 2 --out $(MODEL_BUILD)/bench

# Refit the decimator ROM on the loop parameters extracted at the five corners
rom: all
	signoff sim model/rom.toml ratios --corner $(CORNERS) -j 2 --out $(MODEL_BUILD)/rom
	$(PYTHON) model/fit_rom.py --spread 4 --params $(MODEL_BUILD)/rom/spec/ratios/*/params.txt --build $(MODEL_BUILD)/rom/fit

# Convert the two inputs most sensitive to the P1 transfer on transistors at every corner, outside CI
# The noise rows have no run with an input, so signoff's verdict on them is ignored here, and the
# comparison stops if any conversion is missing.
SENSITIVE := $(MODEL_BUILD)/sensitive

sensitive: all
	signoff sim model/rom.toml ratios --corner $(CORNERS) -j 2 --out $(SENSITIVE)/ratios
	$(PYTHON) model/sensitive.py find --params $(SENSITIVE)/ratios/spec/ratios/*/params.txt \
	  --build $(SENSITIVE)/build > $(SENSITIVE)/inputs.txt
	-signoff sim signoff/eurza.toml model --corner $(CORNERS) --at vin=$$(cat $(SENSITIVE)/inputs.txt) \
	  --samples 0 -j 4 --out $(SENSITIVE)/transistors
	$(PYTHON) model/sensitive.py compare --runs $(SENSITIVE)/transistors/spec/model \
	  --corners $(subst $(comma), ,$(CORNERS)) --inputs $$(tr , ' ' < $(SENSITIVE)/inputs.txt)

# INL over 100 drawn C1 mismatches at tt and at the worst corner, outside CI
YIELD := $(MODEL_BUILD)/yield

inl-yield: all
	signoff sim model/rom.toml ratios --corner $(CORNERS) -j 2 --out $(YIELD)/ratios
	signoff sim model/rom.toml ratios --corner tt_27C_1v80 --samples 2 -j 2 --out $(YIELD)/samples
	$(PYTHON) model/inl_yield.py --params $(YIELD)/ratios/spec/ratios/*/params.txt \
	  --sample $(YIELD)/samples/spec/ratios/*/params.txt --draws 100 --jobs 4 --build $(YIELD)/build

# Model INL and codes at the corner estimates, outside CI
model-corners:
	$(PYTHON) model/inl_corners.py --build $(MODEL_BUILD)/corners --out $(MODEL_BUILD)/corners

# Loop sizing sweep, outside CI
model-sweep:
	@mkdir -p $(MODEL_BUILD)
	$(PYTHON) model/sweep.py --build $(MODEL_BUILD)/sweep --out $(MODEL_BUILD)/sweep.txt

# Controller through the stock sky130_fd_sc_hd OpenROAD flow
flow: all
	signoff sim signoff/eurza.toml flow --out build/flow

# Datasheet from the last signoff run; matplotlib lives in a venv of its own
DATASHEET_PYTHON ?= build/venv/bin/python

$(DATASHEET_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

datasheet: $(DATASHEET_PYTHON)
	$(DATASHEET_PYTHON) doc/datasheet.py

clean:
	rm -rf build
