PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CELLS := bias lnta divider mixer tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlist search sim test pytest signoff pending clean

all: deps netlist
	signoff sim signoff/dunlin_quad.toml tran --corner tt

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet numpy pytest

netlist: $(NETLISTS)

# xschem comments out the top .subckt line; the sed restores it
build/netlist/%.spice: circuits/%.sch circuits/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/$(@D) -N $*.xschem.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.xschem.spice > $@
	rm -f $(@D)/$*.xschem.spice
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

search: deps
	$(PYTHON) -m dunlin.search

sim: deps netlist
	signoff sim signoff/dunlin_quad.toml $(BENCH) --corner $(or $(CORNER),tt)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlist
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
