# Jars build, simulation and tests

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist venv sim test pytest signoff size-ea size-ea-full check-ea review clean

all: netlist layout cosim

# Top-level netlist from the xschem schematic
netlist: build/xschem/jars.spice

build/xschem/jars.spice: xschem/jars.sch $(wildcard xschem/*.sym) xschem/netlist.sh
	bash xschem/netlist.sh

# Test mode compiled for co-simulation in ngspice; the wrapper goes first so that its timescale carries into the logic
COSIM_VVP := build/cosim/testmode.vvp
.PHONY: cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): benches/cosim_top.sv rtl/testmode.sv
	mkdir -p $(@D)
	iverilog -g2012 -s cosim_top -o $@ benches/cosim_top.sv rtl/testmode.sv

# Python packages from PyPI, in a folder of the build
venv: $(VENV)/.done

$(VENV)/.done: sizing/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r sizing/requirements.txt
	touch $@

# Whole circuit at the typical corner, 100 uA and no load
sim: netlist
	signoff sim signoff/jars.toml pump --corner typical --samples 0

# The checks that CI runs
test: pytest signoff

pytest: venv netlist
	$(VPY) -m pytest -q tests

signoff: netlist
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Corner-based sizing of the error amplifier, logged in runs/
size-ea: venv
	$(VPY) -m sizing.cbd sizing.ea_problem --passes 4 --evals 100 --seed 1 --workers 6 \
		--log runs/size-ea.log

# The same optimiser, start and seed with every corner simulated for every candidate
size-ea-full: venv
	$(VPY) -m sizing.cbd sizing.ea_problem --mode full --passes 4 --evals 100 --seed 1 --workers 6 \
		--log runs/size-ea-full.log

# The committed sizes at every corner of the search, with no optimiser pass
check-ea: venv
	$(VPY) -m sizing.cbd sizing.ea_check --passes 0 --seed 1 --workers 8 --log runs/check-ea.log

# Benches behind the design review's findings at the three corners, logged in runs/ (make -j3 review)
REVIEW_CORNERS := typical slow fast
review: $(addprefix review-,$(REVIEW_CORNERS))

review-%: netlist
	@set -o pipefail; for bench in doubler pump reenable loop; do \
		echo "signoff sim signoff/jars.toml $$bench --corner $* --samples 0"; \
		signoff sim signoff/jars.toml $$bench --corner $* --samples 0 --out build/signoff/review-$*-$$bench || exit 1; \
	done 2>&1 | tee runs/review-$*.log

clean:
	rm -rf build

# Short benches at the crossings of the specification's ranges, logged in runs/ (outside CI)
CROSSINGS_JOBS ?= 3
.PHONY: crossings
crossings: netlist layout
	$(PYTHON) scripts/crossings.py -j $(CROSSINGS_JOBS)

# Regulator core layout from its Magic script; the .mag and .gds stay in build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-picture
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/regcore.tcl </dev/null
	test -s build/layout/regcore.gds && test -s build/layout/regcore.mag

# The datasheet's curves, from the last sign-off run of signoff/jars.toml
.PHONY: plots
plots: venv
	$(VPY) -m pip install --quiet -r doc/requirements.txt
	$(VPY) doc/plots.py --spec build/signoff/jars/spec --out doc

# The committed picture of the layout
layout-picture: layout
	$(PYTHON_EXE) doc/regcore-layout.py build/layout/regcore.gds doc/regcore-layout.png

# Test-mode screen of defect patches at three corners, outside CI, recorded in runs/
.PHONY: screen
screen:
	$(PYTHON) benches/screen.py
