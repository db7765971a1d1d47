# MAYTAP build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := maytap_ota maytap_comp maytap_clkgen maytap_bias maytap_capnet1 maytap_capnet2
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%.sub.spice)
DESIGN := build/design/maytap_design.json build/design/maytap_units.spice build/design/maytap_units_drawn.spice build/design/maytap_enables.svh build/design/maytap_params.spice
SEL ?= 0

.PHONY: all venv design netlists syn cosim kit-cells logic-match logic flow build layout pex picture test sim model check dev crossings plots long-spectrum lock clean

all: build

# project environment
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# coefficients, capacitor arrays and bench parameters
design: $(DESIGN)
$(DESIGN) &: maytap/design.py maytap/model.py maytap/measure.py $(VENV)/.done
	$(PY) -m maytap.design --out build/design

# leaf cells from xschem; a private HOME keeps xschem's start-up files out of the user's
netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/*.sym xschem/xschemrc
	mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	test -s $@

# the same cells as subcircuits, for decks that load a cell that signoff does not supply
build/netlist/%.sub.spice: build/netlist/%.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' $< > $@
	grep -q '^\.ends' $@

# the first integrator's schematic with its extracted wiring loads, for the whole-modulator benches
build/netlist/maytap_int1_wired.spice: spice/maytap_int1.spice spice/maytap_int1_loads.spice
	mkdir -p build/netlist
	awk 'FNR == NR { loads = loads $$0 "\n"; next } /^\.ends maytap_int1/ { printf "%s", loads } { print }' spice/maytap_int1_loads.spice spice/maytap_int1.spice > $@
	grep -B1 '^\.ends maytap_int1' $@ | grep -q '^cwo1n'

# control logic, synthesised to kit cells
syn: build/syn/maytap_ctrl.spice
build/syn/maytap_ctrl.spice: rtl/maytap_ctrl.sv syn/maytap_ctrl.tcl syn/netlist_spice.py build/design/maytap_enables.svh
	mkdir -p build/syn
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/syn/yosys.log -c syn/maytap_ctrl.tcl
	$(PY) syn/netlist_spice.py build/syn/maytap_ctrl.json $@
build/syn/maytap_ctrl.v: build/syn/maytap_ctrl.spice

# gate netlist for ngspice's d_cosim, with the kit's functional models
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
cosim: build/syn/maytap_ctrl.vvp
build/syn/maytap_ctrl.vvp: build/syn/maytap_ctrl.v syn/maytap_ctrl_cosim.v
	iverilog -g2012 $(GATE_MODELS) -s maytap_ctrl_cosim -o $@ syn/maytap_ctrl_cosim.v build/syn/maytap_ctrl.v

# kit cells that the benches simulate as transistors, with junction areas
kit-cells: build/syn/kit_cells.spice
build/syn/kit_cells.spice: syn/kit_cells.py build/syn/maytap_ctrl.spice
	$(PY) syn/kit_cells.py --netlist build/syn/maytap_ctrl.spice --out $@

# gate netlist against the RTL on the ringdown stimulus
logic-match: build/syn/maytap_ctrl.v syn/maytap_ctrl_lines.vh
	iverilog -g2012 -DRTL -I build/design -I syn -s maytap_ctrl_match_tb -o build/syn/match_rtl.vvp \
	  syn/maytap_ctrl_match_tb.v syn/maytap_ctrl_cosim.v rtl/maytap_ctrl.sv
	iverilog -g2012 $(GATE_MODELS) -I syn -s maytap_ctrl_match_tb -o build/syn/match_gate.vvp \
	  syn/maytap_ctrl_match_tb.v syn/maytap_ctrl_cosim.v build/syn/maytap_ctrl.v
	vvp -n build/syn/match_rtl.vvp > build/syn/match_rtl.txt
	vvp -n build/syn/match_gate.vvp > build/syn/match_gate.txt
	@if cmp -s build/syn/match_rtl.txt build/syn/match_gate.txt; then \
	  echo "logic-match: RTL and gate netlist agree in all $$(grep -c ' high \| low ' build/syn/match_gate.txt) half cycles"; \
	else diff build/syn/match_rtl.txt build/syn/match_gate.txt | head -20; echo "logic-match: RTL and gate netlist differ"; exit 1; fi

# logic testbench and reset test, on the RTL and the gate netlist
logic: design build/syn/maytap_ctrl.v
	$(PY) tests/logic/bench.py

# logic through the stock OpenROAD flow, in build/flow
flow: build/syn/maytap_ctrl.v
	$(PY) flow/flow.py

build: design netlists syn cosim kit-cells build/netlist/maytap_int1_wired.spice

# first integrator drawn by script; Magic writes the generated cells beside it
layout: build/layout/maytap_int1.gds
build/layout/maytap_int1.gds: layout/maytap_int1.tcl build/design/maytap_units.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/maytap_int1.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@grep "^layout:" build/layout/magic.log
	test -s $@

# the drawn first integrator for trials of the whole modulator (not in CI): flat extraction, parallel fingers merged
pex: build/pex/maytap_int1.spice
build/pex/maytap_int1.spice: build/layout/maytap_int1.gds layout/extract.tcl layout/merge_fingers.py
	mkdir -p build/pex
	cd build/pex && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl > extract.log 2>&1 || (tail -20 extract.log; exit 1)
	grep -q 'exttospice finished' build/pex/extract.log
	$(PY) layout/merge_fingers.py build/pex/maytap_int1_flat.spice $@

# picture of the first integrator for the design notes
picture: doc/maytap_int1_layout.png
doc/maytap_int1_layout.png: build/layout/maytap_int1.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

test: $(VENV)/.done design
	$(PY) -m pytest -q tests

# whole modulator at typical; the spectrum lands in build/sim
sim: build
	signoff sim signoff/maytap.toml modulator --corner tt --at sel=$(SEL)
	$(PY) benches/spectrum.py --sel $(SEL) --out build/sim

# behavioural model from the block benches at one corner, e.g. make model CORNER=ss_cold
model: build
	signoff sim signoff/maytap.toml model --corner $(CORNER)

# what CI runs
check: build layout test
	signoff run signoff/maytap.toml
	signoff run signoff/maytap_int1.toml
	@echo "== signoff/pending"; cat signoff/pending

# one block testbench at one corner, e.g. make dev BENCH=maytap_comp_tb CORNER=ss_cold
BENCH ?= maytap_comp_tb
CORNER ?= tt
dev: build
	$(PY) benches/dev/prepare.py --corner $(CORNER)
	cd benches/dev && ngspice -b $(BENCH).sp

# every block testbench at the crossings of the ranges, judged against the block budgets (not in CI)
crossings: build
	$(PY) benches/dev/crossings.py --out build/crossings

# datasheet plots and tables from a whole signoff run, e.g. make plots LABEL=CI-72a9fd5 after make check
LABEL ?= signoff run of $(shell git rev-parse --short HEAD)
plots: design
	$(PY) doc/plots.py --signoff build/signoff/maytap --label "$(LABEL)"
	$(PY) doc/datasheet_table.py --run "$(LABEL)=build/signoff/maytap" --run "$(LABEL)=build/signoff/maytap_int1"

# whole modulator at tt over a long record, not in CI: about 75 minutes of CPU for 1,024 cycles
CYCLES ?= 1024
long-spectrum: build pex
	$(PY) doc/long_spectrum.py --sel $(SEL) --cycles $(CYCLES)

# refresh the project's copy of the locked figures (not in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
