SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lw_bias lw_det lw_tmux lw_bbafb lw_ota lw_cmp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all schematics schematics-fresh netlists test check demo clean
.PRECIOUS: xschem/%.sch xschem/%.sym
all: netlists

# SCHEMATICS, TYPED OUT BY THEIR SCRIPTS
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: xschem/%.py tools/schgen.py
	$(PYTHON) $<

# The committed schematics must be what their scripts type out now.
schematics-fresh:
	rm -rf build/regen && mkdir -p build/regen/xschem build/regen/tools
	cp tools/schgen.py build/regen/tools/ && cp xschem/*.py build/regen/xschem/
	for script in build/regen/xschem/*.py; do $(PYTHON) $$script || exit 1; done
	diff -r -q -x '*.py' -x '__pycache__' build/regen/xschem xschem

# NETLISTS FROM THE SCHEMATICS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/netlist $*.sch >/dev/null
	@test -s $@ && grep -q '^\*\*\.subckt $* ' $@

# MEASUREMENT CODE
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF, EVERY CONFIGURATION
check: schematics-fresh netlists test
	@test -n "$(CONFIGS)"
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done
	@echo "== open items (signoff/pending)"; cat signoff/pending

# WAKE AT TYPICAL AND 10 MV
demo: netlists
	signoff sim signoff/lugwake.toml wake --corner tt --at carrier_mv=10
	@grep -h '^recovered' build/signoff/lugwake.sim.wake/spec/wake/*/command.log

clean:
	rm -rf build
