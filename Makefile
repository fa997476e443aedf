# ---------------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of the Fantail mixer
# ---------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   = fm_quad fm_lo_bias fm_trim_dac fm_opamp fm_feedback
NETLISTS = $(LEAVES:%=build/netlist/%.spice)
DRAWN    = fm_quad fm_lo_bias fm_trim_dac fm_rfcore
PEX      = build/pex/fm_rfcore.spice
CONFIGS  = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout model test mixer signoff check characterise loop-check crossings plots wirings-plot layout-plot
.PHONY: schematic-plots schematic-op model-sweeps model-trim clean

all: netlists layout model

# ----------------------------------------------------------------- netlists
# xschem needs a writable HOME with a .xschem folder, and parallel runs
# can cut a netlist short unless undo is kept in memory.
netlists: $(NETLISTS) $(PEX)

build/netlist/%.spice: xschem/%.sch | build/netlist build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	grep -q '^.subckt $* ' $@
	grep -q '^.ends' $@

build/netlist build/xhome/.xschem:
	mkdir -p $@

# ----------------------------------------------------------------- model
# OpenVAF compiles the Verilog-A model; the .osdi is never committed.
model: build/model/fantail_mixer.osdi

build/model/fantail_mixer.osdi: model/fantail_mixer.va | build/model
	openvaf $< -o $@

build/model:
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

# ----------------------------------------------------------------- extraction
# The drawn core is simulated on its own extraction with parallel fingers
# merged. It is part of the netlists, not of the layout, because signoff
# extract stops on an LVS mismatch and the core's LVS fault builds only the
# layout. The old file is removed first, so a failed run leaves none behind.
build/pex/fm_rfcore.spice: build/layout/fm_rfcore.mag layout/merge_fingers.py \
                           spice/fm_rfcore.spice signoff/fm_rfcore.toml \
                           $(filter-out %/fm_rfcore.spice,$(DRAWN:%=build/netlist/%.spice))
	rm -f $@ build/extracted/fm_rfcore.spice
	signoff extract signoff/fm_rfcore.toml fm_rfcore
	$(PYTHON) layout/merge_fingers.py build/extracted/fm_rfcore.spice $@

# ----------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q

# main job: conversion gain and power at the typical corner
mixer: netlists layout model
	signoff sim signoff/fantail.toml mixer --corner tt

signoff: netlists layout model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: netlists layout model test signoff

# ----------------------------------------------------------------- characterisation
# Trim reach, end steps and spread at the four corners, with mismatch
# samples at tt; about 25 CPU minutes, outside CI. --wirings adds the gate
# wiring study that the trim authority figure plots.
CHARACTERISE_FLAGS ?= --jobs 3
characterise: netlists
	$(PYTHON) benches/characterise.py $(CHARACTERISE_FLAGS)

# Transient loop method against the AC analysis, LO off, outside CI
loop-check: netlists layout model
	signoff sim signoff/fantail.toml loop --corner tt --at lo_amp=0 --out build/loop_check

# Shortest testbenches at the crossing corners, then the mixer and loop
# testbenches with resistors and capacitors both high and both low at every
# transistor corner, both temperature ends and both supply ends, after the
# power-down testbench at the slow and cold crossings; outside CI. signoff
# sim exits non-zero where a crossing misses a row, so the passive run,
# which has the known pair_headroom miss at fs, comes last.
CROSSINGS = ff_hot_low,ss_hot_rlow,ff_cold_rhigh
PASSIVE_CROSSINGS = tt_rchigh,tt_rclow,ss_rchigh,ss_rclow,ff_rchigh,ff_rclow,sf_rchigh,sf_rclow,fs_rchigh,fs_rclow
CROSSING_JOBS ?= 4
# The power-down testbench at the slow and the cold crossings, and slow
# transistors with both passive ends at low supply and both temperatures
WAKE_CROSSINGS = ss_hot_rlow,ff_cold_rhigh
WAKE_PASSIVE_CROSSINGS = ss_rchigh,ss_rclow
crossings: netlists layout model
	signoff sim benches/crossings.toml mixer loop noise startup dac trim_4sigma --corner $(CROSSINGS) \
	  -j $(CROSSING_JOBS) --out build/crossings
	signoff sim benches/crossings.toml powerdown --corner $(WAKE_CROSSINGS) \
	  -j $(CROSSING_JOBS) --out build/crossings_powerdown
	signoff sim benches/crossings.toml powerdown --corner $(WAKE_PASSIVE_CROSSINGS) \
	  --at temp=-40,85 --at vdd=1.71 -j $(CROSSING_JOBS) --out build/crossings_powerdown_passives
	signoff sim benches/crossings.toml mixer loop --corner $(PASSIVE_CROSSINGS) \
	  --at temp=-40,85 --at vdd=1.71,1.89 -j $(CROSSING_JOBS) --out build/crossings_passives

# Two-tone intercept on transistors, in band (5 and 6 MHz) and out of band
# (20 and 35 MHz, lower product at 5 MHz), outside CI; TWO_TONE_CORNERS
# picks the corners.
TWO_TONE_CORNERS ?= tt
.PHONY: two-tone
two-tone: netlists layout model
	signoff sim benches/two_tone.toml two_tone --corner $(TWO_TONE_CORNERS) \
	  -j 2 --out build/two_tone/in_band
	signoff sim benches/two_tone.toml two_tone --corner $(TWO_TONE_CORNERS) \
	  --at band=1 --at level_low=-43 --at level_high=-37 -j 2 --out build/two_tone/out_of_band

# Trim readings of two samples (the fewest that signoff draws) and of the
# four-sigma case against the same codes run for 2 us, outside CI;
# SETTLE_CORNERS picks the corners.
SETTLE_CORNERS ?= tt
.PHONY: settle-check
settle-check: netlists layout model
	signoff sim benches/settle_check.toml settle_check --corner $(SETTLE_CORNERS) \
	  --samples 2 -j 2 --out build/settle_check/samples
	signoff sim benches/settle_check.toml settle_check_4sigma --corner $(SETTLE_CORNERS) \
	  --samples 0 -j 2 --out build/settle_check/4sigma

# ----------------------------------------------------------------- model records
# Sweeps and trim search on the model fitted in a sign-off run (RUN), outside
# CI; tables go to build/records. TRIM_RUN picks another run's trim samples,
# and RECORD_CORNERS a shorter list of corners.
RUN            ?= build/signoff/fantail
RECORD_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
TRIM_RUN       ?= $(RUN)

model-sweeps: model
	$(PYTHON) benches/model_sweeps.py $(RUN) --corners $(RECORD_CORNERS)

model-trim: model
	$(PYTHON) benches/model_trim.py $(RUN) --trim-run $(TRIM_RUN) --corners $(RECORD_CORNERS)

# committed figures from a sign-off run (RUN=folder picks another), the IF
# figure with make model-sweeps' tables, and the gate wiring study from
# characterisation results made with --wirings
PLOTS  = offset_trim offset_code noise_frequency loop_gain gain_if
plots:
	for plot in $(PLOTS); do \
	  MPLCONFIGDIR=$(CURDIR)/build/mpl $(PYTHON) doc/figures/plot_$$plot.py $(RUN) || exit 1; \
	done

wirings-plot:
	MPLCONFIGDIR=$(CURDIR)/build/mpl $(PYTHON) doc/figures/plot_trim_authority.py

# ----------------------------------------------------------------- schematic sheets
# Operating point at tt that the sheets are annotated with
schematic-op: netlists
	$(PYTHON) xschem/op_tt.py

# Committed pictures of the sheets. xschem prints SVG without an X server,
# and rsvg-convert (librsvg2-bin) and ImageMagick turn it into a small PNG.
# Each area is x1 y1 x2 y2 in sheet units, because xschem's own fit leaves
# text out.
SHEETS                 = fm_quad fm_lo_bias fm_trim_dac fm_opamp fm_feedback
PLOT_AREA_fm_quad      = -460 -420 820 540
PLOT_AREA_fm_lo_bias   = -560 -540 1380 380
PLOT_AREA_fm_trim_dac  = -1000 -1340 1960 460
PLOT_AREA_fm_opamp     = -700 -500 3340 1200
PLOT_AREA_fm_feedback  = -340 -190 1800 490
PLOT_WIDTH_fm_trim_dac = 2000
PLOT_WIDTH_fm_opamp    = 2600

schematic-plots: $(SHEETS:%=doc/figures/%.png)

doc/figures/%.png: xschem/%.sch | build/plots build/xhome/.xschem
	set -- $(PLOT_AREA_$*); \
	width=$(or $(PLOT_WIDTH_$*),1600); height=$$((width * ($$4 - $$2) / ($$3 - $$1))); \
	HOME=$(CURDIR)/build/xhome xschem -n -x -q --rcfile $(XSCHEMRC) \
	  --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command "xschem line_width 1.5; xschem print svg $(CURDIR)/build/plots/$*.svg $$width $$height $$*; exit" \
	  $< < /dev/null
	rsvg-convert -b white build/plots/$*.svg -o build/plots/$*.png
	convert build/plots/$*.png -colors 16 PNG8:$@

build/plots:
	mkdir -p $@

# committed picture of the drawn core
layout-plot: layout
	klayout -zz -r doc/figures/plot_layout.py

clean:
	rm -rf build
