SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := lw_bias lw_prgate lw_det lw_tmux lw_bbafb lw_ota lw_cmp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists layout layout-plot plots test check demo clean
all: netlists layout model

# NETLISTS FROM THE SCHEMATICS
netlists: $(NETLISTS) build/netlist/lw_bba.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/netlist $*.sch >/dev/null
	@test -s $@ && grep -q '^\*\*\.subckt $* ' $@

# The drawn amplifier's schematic: both leaf cells as subcircuits, then the level above.
build/netlist/lw_bba.spice: build/netlist/lw_bbafb.spice build/netlist/lw_ota.spice spice/lw_bba.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/%,$^) > $@
	cat spice/lw_bba.spice >> $@

# DRAWN AMPLIFIER
# The script writes lw_bba.gds into the folder that it runs in.
layout: build/layout/lw_bba.gds

build/layout/lw_bba.gds: layout/lw_bba.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lw_bba.tcl </dev/null >lw_bba.log 2>&1 || { tail -20 lw_bba.log; exit 1; }
	@test -s $@

# The layout plot in doc/ is written by this target from the built GDS.
layout-plot: build/layout/lw_bba.gds
	$(PYTHON_EXE) tools/layout_plot.py $< doc/lw_bba_layout.png

include model/model.mk

# DATASHEET
# The plots and the table of characteristics are written from the signoff run in RUN.
RUN ?= build/signoff/lugwake
plots: model
	python3 -m venv build/plotenv && build/plotenv/bin/pip install -q --disable-pip-version-check matplotlib
	build/plotenv/bin/python tools/datasheet_plots.py $(RUN) doc
	$(PYTHON) tools/datasheet_table.py $(RUN) doc/datasheet.md README.md

# MEASUREMENT CODE
test: model
	$(PYTHON) -m pytest -q tests

# SIGN-OFF, EVERY CONFIGURATION
# The configurations run side by side, each into its own log, which is printed whole once all have ended;
# the check fails if any of them does.
check: netlists layout model test
	@test -n "$(CONFIGS)"
	@mkdir -p build/check
	@pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$failed

include sweeps/sweeps.mk

# WAKE AT TYPICAL AND 10 MV
demo: netlists
	signoff sim signoff/lugwake.toml wake --corner tt --at carrier_mv=10
	@grep -h '^recovered' build/signoff/lugwake.sim.wake/spec/wake/*/command.log

clean:
	rm -rf build
