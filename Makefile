PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all demo test unit-test rtl-test model-test generated check-generated signoff pending clean layout crossings flow model-sweeps core-rc

all: $(VENV)/done build/cosim/autreg_trim.vvp build/logic_netlist/autreg_trim.spice

include rtl/Makefile.inc

$(VENV)/done:
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib
	touch $@

# magic exits 0 after a script error, so the log is shown and the missing GDS fails the rule
layout: $(LAYOUTS) build/extracted/core_merged.spice

build/layout/core.gds: build/layout/power_stage.gds build/layout/gate_driver.gds build/layout/phase_gen.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	test -f $@ || { cat build/layout/$*.log; exit 1; }

# the whole converter is signed off on the core's extraction with its fingers merged
build/extracted/core_merged.spice: build/layout/core.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON_BASE) scripts/merge_fingers.py build/extracted/core.spice $@

generated:
	$(PYTHON_BASE) scripts/gen_output_cap.py circuits/output_cap.spice
	$(PYTHON_BASE) scripts/gen_divider.py circuits/divider.spice

check-generated:
	mkdir -p build
	$(PYTHON_BASE) scripts/gen_output_cap.py build/output_cap.spice
	cmp build/output_cap.spice circuits/output_cap.spice
	$(PYTHON_BASE) scripts/gen_divider.py build/divider.spice
	cmp build/divider.spice circuits/divider.spice

demo: all layout
	$(SIGNOFF) sim signoff/autreg.toml regulation --corner tt --samples 0 --out build/demo
	$(PYTHON) scripts/plot_regulation.py build/demo

unit-test: $(VENV)/done check-generated
	$(PYTHON) -m pytest -q tests

signoff: all layout
	$(SIGNOFF) run signoff/autreg.toml -j $(JOBS)

PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

# the picture of the core in doc/, drawn from the built layout
doc/core_layout.png: build/layout/core.gds scripts/plot_layout.py
	$(PYTHON_KLAYOUT) scripts/plot_layout.py build/layout/core.gds $@

# the specification's crossings, once outside CI; both runs go to the end, failures too
crossings: all layout
	-$(SIGNOFF) run signoff/crossings/converter.toml -j $(JOBS)
	-$(SIGNOFF) run signoff/crossings/drawn_core.toml -j $(JOBS)

# The model bench at each corner, four at a time, then the model over load, input and 1 ms
# records from the parameters that each run wrote. A corner whose run fails stops the sweeps.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model-sweeps: all layout
	rm -rf build/model
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/autreg.toml model --corner $$corner -j 1 --out build/model/$$corner > build/model_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) scripts/model_sweeps.py build/model doc

# the core bench once on a resistance and capacitance extraction of the core, outside CI
core-rc: all layout
	-$(SIGNOFF) run signoff/rc/core.toml -j $(JOBS)

# the trim logic's gate-level netlist for the no-load bench, from the flow's own synthesis
build/logic_netlist/autreg_trim.spice: rtl/autreg_trim.sv flow/config.mk flow/logic_netlist.sh flow/logic_netlist.tcl
	bash flow/logic_netlist.sh $@

# the trim logic through the kit's OpenROAD flow; every run starts afresh in build/flow
flow:
	bash flow/run_flow.sh build/flow

test: all unit-test rtl-test model-test layout
	bash scripts/run_signoff.sh $(SIGNOFF) $(JOBS)

clean:
	rm -rf build
