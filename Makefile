PYTHON ?= python3
VENV := build/venv

# a system python3 that refuses pip gets a virtual environment under build/,
# first on PATH, so that the benches' python3 is the same one
ifneq ($(wildcard $(VENV)/bin/python3),)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CELLS := bias lnta divider mixer tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlist search sim test pytest signoff pending clean

all: deps
	@$(MAKE) --no-print-directory netlist
	@$(MAKE) --no-print-directory sim BENCH=tran

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest 2>/dev/null || \
		{ echo "pip refused; virtual environment in $(VENV)"; \
		$(PYTHON) -m venv $(VENV) && \
		$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check numpy pytest; }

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

test: deps
	@$(MAKE) --no-print-directory pytest signoff pending

clean:
	rm -rf build
