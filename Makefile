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
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest 2>/dev/null || \
		{ echo "pip refused; virtual environment in $(VENV)"; \
		$(PYTHON) -m venv $(VENV) && \
		$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest; }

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

# the model bench alone, make model CORNER=ss_hot
.PHONY: model
model: deps netlist build/gds/lo_core.gds
	signoff sim signoff/dunlin_quad.toml model --corner $(or $(CORNER),tt) --out build/model/$(or $(CORNER),tt)

sim: deps netlist
	signoff sim signoff/dunlin_quad.toml $(BENCH) --corner $(or $(CORNER),tt)

# one blas thread, as in the benches
pytest: deps
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed whole
# once all are done
signoff: deps netlist build/gds/lo_core.gds build/netlist/lo_core.spice
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: deps
	@$(MAKE) --no-print-directory pytest signoff pending

clean:
	rm -rf build

# outside ci: duty bench over supply and lo at every corner, and at tt at 85 c
.PHONY: envelope
envelope: deps netlist
	$(PYTHON) -m dunlin.envelope

.PHONY: gds layout-plot

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/gds/lo_core.gds

# magic exits 0 after a script error, so only a written gds counts
build/gds/lo_core.gds: layout/lo_core.tcl build/netlist/divider.spice build/netlist/mixer.spice
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lo_core.tcl < /dev/null > build/gds/lo_core.log 2>&1 || \
		{ tail -20 build/gds/lo_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; grep -i -B2 -A5 error build/gds/lo_core.log | tail -20; exit 1; }

# lvs schematic of the drawn core: the leaf netlists under lo_core
build/netlist/lo_core.spice: build/netlist/divider.spice build/netlist/mixer.spice circuits/lo_core.spice
	cat $^ | grep -v '^\.end$$' > $@

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-plot: doc/lo_core_layout.png

doc/lo_core_layout.png: build/gds/lo_core.gds doc/lo_core_layout.py
	$(KLAYOUT_PYTHON) doc/lo_core_layout.py
# datasheet plots in doc/ from fresh runs of the model, s11 and duty benches and
# from doc/envelope.csv (make envelope); the second make finds a new virtual
# environment on PATH
.PHONY: plots plot-images
PLOT_RUNS := build/plots
PLOT_CORNERS := tt ss_cold ss_hot ff_cold

plots: deps netlist build/gds/lo_core.gds build/netlist/lo_core.spice
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib 2>/dev/null || \
		{ echo "pip refused; virtual environment in $(VENV)"; \
		{ test -x $(VENV)/bin/python3 || $(PYTHON) -m venv $(VENV); } && \
		$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib; }
	@$(MAKE) --no-print-directory plot-images

# signoff sim exits 1 on a missed row, which the plot shows
plot-images:
	rm -rf $(PLOT_RUNS)
	signoff sim signoff/dunlin_quad.toml model --corner tt --out $(PLOT_RUNS)/model || test $$? -eq 1
	for corner in $(PLOT_CORNERS); do \
		signoff sim signoff/dunlin_quad.toml s11 --corner $$corner --out $(PLOT_RUNS)/s11_$$corner || test $$? -eq 1 || exit 1; \
	done
	signoff sim signoff/dunlin_quad.toml duty --corner tt --at flo=4.88e9 --out $(PLOT_RUNS)/duty || test $$? -eq 1
	$(PYTHON) doc/plots.py --model $(PLOT_RUNS)/model/spec/model/tt \
		--s11 $(foreach corner,$(PLOT_CORNERS),$(corner)=$(PLOT_RUNS)/s11_$(corner)/spec/s11/$(corner)) \
		--duty $(PLOT_RUNS)/duty/spec/duty/tt_flo_4880000000.0 \
		--envelope doc/envelope.csv --out doc

# outside ci: the start bench after a 1 us supply ramp with the lo running, at
# tt, ff_cold and two mismatch samples at tt, each on one core; a run that does
# not divide is printed as a miss and does not stop the others
.PHONY: restart
RESTART_RUNS := build/restart
restart: deps netlist build/gds/lo_core.gds build/netlist/lo_core.spice
	rm -rf $(RESTART_RUNS); mkdir -p $(RESTART_RUNS); pids=""; \
	for corner in tt ff_cold; do \
		signoff sim signoff/dunlin_quad.toml start --corner $$corner --at tramp=1e-6 --at flo=4.97e9 --at pause=0 -j 1 \
			--out $(RESTART_RUNS)/$$corner > $(RESTART_RUNS)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff sim signoff/dunlin_quad.toml start --corner tt --samples 2 --at tramp=1e-6 --at flo=4.97e9 --at pause=0 -j 2 \
		--out $(RESTART_RUNS)/tt_sample > $(RESTART_RUNS)/tt_sample.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid; done; \
	for run in tt ff_cold tt_sample; do echo "$$run:"; grep -E "^(start|row)" $(RESTART_RUNS)/$$run.log; done

# outside ci: iip3 over tone level at tt, three single-core runs at a time
.PHONY: iip3-sweep
iip3-sweep: deps netlist build/gds/lo_core.gds build/netlist/lo_core.spice
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m dunlin.iip3_sweep
