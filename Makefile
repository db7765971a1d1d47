# MAYTAP build and checks

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := maytap_ota maytap_comp maytap_clkgen maytap_bias maytap_capnet1 maytap_capnet2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DESIGN := build/design/maytap_design.json build/design/maytap_units.spice build/design/maytap_enables.svh build/design/maytap_params.spice
SEL ?= 0

.PHONY: all venv design netlists syn build test sim check dev crossings lock clean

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

# control logic, synthesised to kit cells
syn: build/syn/maytap_ctrl.spice
build/syn/maytap_ctrl.spice: rtl/maytap_ctrl.sv syn/maytap_ctrl.tcl syn/netlist_spice.py build/design/maytap_enables.svh
	mkdir -p build/syn
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/syn/yosys.log -c syn/maytap_ctrl.tcl
	$(PY) syn/netlist_spice.py build/syn/maytap_ctrl.json $@

build: design netlists syn

test: $(VENV)/.done design
	$(PY) -m pytest -q tests

# whole modulator at typical; the spectrum lands in build/sim
sim: build
	signoff sim signoff/maytap.toml modulator --corner tt --at sel=$(SEL)
	$(PY) benches/spectrum.py --sel $(SEL) --out build/sim

# what CI runs
check: build test
	signoff run signoff/maytap.toml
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

# refresh the project's copy of the locked figures (not in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
