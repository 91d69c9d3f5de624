# uwb_rx build

SHELL := /bin/bash
CELLS := lna lna_bias mixint latch dline tmplgen seq
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEMRC := xschem/xschemrc
export PDK ?= ihp-sg13g2

.PHONY: all netlists cosim test clean
all: netlists cosim

netlists: $(NETLISTS)

# Netlist one leaf cell, and make its top a real subcircuit
build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/netlists $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlists/$*.log; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no subcircuit $*"; exit 1; }

clean:
	rm -rf build
