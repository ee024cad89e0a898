PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES = $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS = $(LEAVES:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run build test pytest signoff pending tools clean layout layout-plot

all: run

tools:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "error: PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }
	@for tool in xschem ngspice signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done

build: tools $(NETLISTS)

# xschem needs its user folder, which an empty HOME lacks
# a parent netlist carries copies of its children, so any schematic remakes them all
build/xschem/%.spice: design/%.sch $(wildcard design/*.sch design/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@test -s $@

run: build
	signoff sim signoff/caelum.toml dc --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending: figures not met and parts not built"
	@cat signoff/pending

test: build pytest signoff pending

# the drawn core: one Magic script draws ota and int1_core into build/layout/int1_core.gds
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_core.tcl </dev/null
	@test -s build/layout/int1_core.gds

# PYTHON_EXE is a Python with the klayout module
layout-plot: layout
	$(PYTHON_EXE) docs/layout_plot.py build/layout/int1_core.gds int1_core docs/layout.png

clean:
	rm -rf build
