# ---------------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of the Fantail mixer
# ---------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   = fm_quad fm_lo_bias fm_trim_dac fm_opamp fm_feedback
NETLISTS = $(LEAVES:%=build/netlist/%.spice)
DRAWN    = fm_quad fm_lo_bias fm_trim_dac fm_rfcore
CONFIGS  = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout test mixer signoff check characterise loop-check crossings plots wirings-plot layout-plot clean

all: netlists layout

# ----------------------------------------------------------------- netlists
# xschem needs a writable HOME with a .xschem folder, and parallel runs
# can cut a netlist short unless undo is kept in memory.
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | build/netlist build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	grep -q '^.subckt $* ' $@
	grep -q '^.ends' $@

build/netlist build/xhome/.xschem:
	mkdir -p $@

# ----------------------------------------------------------------- layout
# Each script draws one cell into build/layout and reports Magic's DRC
# count last; a script that stops early leaves no such line.
layout: build/layout/fm_rfcore.mag

build/layout/%.mag: layout/%.tcl | build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || true
	@grep -q '^$*: DRC errors 0$$' build/layout/$*.log || \
	  { grep '^drc:\|rror' build/layout/$*.log; rm -f $@; exit 1; }

build/layout/fm_rfcore.mag: $(filter-out %/fm_rfcore.mag,$(DRAWN:%=build/layout/%.mag))

build/layout:
	mkdir -p $@

# ----------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q

# main job: conversion gain and power at the typical corner
mixer: netlists layout
	signoff sim signoff/fantail.toml mixer --corner tt

signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlists layout test signoff

# ----------------------------------------------------------------- characterisation
# Trim reach, end steps and spread at the four corners, with mismatch
# samples at tt; about 25 CPU minutes, outside CI. --wirings adds the gate
# wiring study that the trim authority figure plots.
CHARACTERISE_FLAGS ?= --jobs 3
characterise: netlists
	$(PYTHON) benches/characterise.py $(CHARACTERISE_FLAGS)

# Transient loop method against the AC analysis, LO off, outside CI
loop-check: netlists layout
	signoff sim signoff/fantail.toml loop --corner tt --at lo_amp=0 --out build/loop_check

# Shortest testbenches at the crossing corners, outside CI
CROSSINGS = ff_hot_low,ss_hot_rlow,ff_cold_rhigh
crossings: netlists layout
	signoff sim benches/crossings.toml mixer loop noise startup dac trim_4sigma --corner $(CROSSINGS) \
	  --out build/crossings

# committed figures from a sign-off run (RUN=folder picks another), and the
# gate wiring study from characterisation results made with --wirings
RUN   ?= build/signoff/fantail
PLOTS  = offset_trim offset_code noise_frequency loop_gain
plots:
	for plot in $(PLOTS); do \
	  MPLCONFIGDIR=$(CURDIR)/build/mpl $(PYTHON) doc/figures/plot_$$plot.py $(RUN) || exit 1; \
	done

wirings-plot:
	MPLCONFIGDIR=$(CURDIR)/build/mpl $(PYTHON) doc/figures/plot_trim_authority.py

# committed picture of the drawn core
layout-plot: layout
	klayout -zz -r doc/figures/plot_layout.py

clean:
	rm -rf build
