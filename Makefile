# ------------------------------------------------------------------------------
# Makefile               minrot netlists, benches and sign-off
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
CORNER   ?= tt
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM   := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists block lock lock-behavioural unit signoff test clean

all: netlists

setup:
	bash scripts/setup.sh

# ---- netlists from the schematics ---------------------------------------------
netlists: $(NETLISTS) build/netlist/cells.spice

build/netlist/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $< > /dev/null
	@grep -q '^\*\*\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/netlist/cells.spice: $(NETLISTS) scripts/cells.tcl
	tclsh scripts/cells.tcl $@ $(NETLISTS)

# ---- one design deck of a block (make block DECK=benches/blocks/vco.sp) -------
block: netlists
	tclsh scripts/run_block.tcl $(DECK) $(CORNER)

clean:
	rm -rf build

# ---- closed loop on transistors, with its lock-transient plot -----------------
lock: netlists
	tclsh benches/lock.tcl --corner $(CORNER) --verbose --plot build/lock-$(CORNER).png

# ---- closed loop on behavioural blocks (loop values, not sign-off) -------------
lock-behavioural:
	tclsh benches/lock.tcl --behavioural --corner $(CORNER) --verbose

# ---- tests and sign-off ----------------------------------------------------------
unit:
	tclsh tests/run.tcl

signoff: netlists
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

test: unit signoff
