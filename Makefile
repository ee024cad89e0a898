PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES = $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS = $(LEAVES:%=build/xschem/%.spice)

.PHONY: build
build: $(NETLISTS)

build/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@test -s $@
