# ============================================================================
#  Makefile  build, lock run and tests of namlc
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS  := tt ss_hot ff_cold ss_cold
MODELS   := $(wildcard models/*.va)
OSDI     := $(patsubst models/%.va,build/osdi/%.osdi,$(MODELS))
CORE_MERGED  := build/extracted/vco_core_merged.spice
PUMP_MERGED  := build/extracted/chargepump_merged.spice
EXTRACTED    := $(CORE_MERGED) $(PUMP_MERGED)
QUASI_STATIC := build/extracted/vco_core_merged_qs.spice

.PHONY: all python-packages osdi lock noise tuning datasheet test pytest signoff pending blocks crossings clean rtl-lint synth cosim flow layout layout-plot extracted

all: osdi

# ----------------------------------------------------------------------------
#  Python packages
# ----------------------------------------------------------------------------

# Every target that runs Python, benches included, first installs the pinned
# packages of requirements.txt, but only when one of the imports below is
# missing, so a machine that has them pays one interpreter start.
PY_IMPORTS := numpy scipy matplotlib pytest

python-packages:
	@$(PYTHON) -c 'import importlib.util as u, sys; sys.exit(any(u.find_spec(m) is None for m in sys.argv[1:]))' $(PY_IMPORTS) || \
	  { echo "installing requirements.txt into $$($(PYTHON) -c 'import sys; print(sys.prefix)')"; \
	    $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt; }

# ----------------------------------------------------------------------------
#  Behavioural oscillator
# ----------------------------------------------------------------------------

osdi: $(OSDI)

build/osdi/%.osdi: models/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
#  Logic: lint, synthesis and the d_cosim library
# ----------------------------------------------------------------------------

RTL      := $(sort $(wildcard rtl/*.sv))
COSIM    := build/cosim/pll_ctrl_cosim.so

rtl-lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	verilator --lint-only -Wall --top-module pll_ctrl_cosim models/pll_ctrl_cosim.sv $(RTL)

synth: build/synth/pll_ctrl.v
	@awk '$$NF == "cells" { print "cells = " $$1; found = 1 } END { exit !found }' build/synth/stat.txt

build/synth/pll_ctrl.v: flow/synth.tcl $(RTL)
	mkdir -p $(dir $@)
	rm -f $@ build/synth/stat.txt
	yosys -q -l build/synth/yosys.log -c flow/synth.tcl

cosim: $(COSIM)

# vlnggen names the library after a .v source and writes ".so" for .sv
# sources. It also exits 0 when Verilator fails, which is why the library is
# checked before it is renamed. Each build has a folder of its own and ends
# in a rename, so benches that start together never see half a library.
$(COSIM): models/pll_ctrl_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	work=$$(mktemp -d $(CURDIR)/$(dir $@)build.XXXXXX) && \
	cd $$work && ngspice vlnggen $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1; \
	test -f $$work/.so || { cat $$work/vlnggen.log; rm -rf $$work; exit 1; }; \
	mv -f $$work/.so $(CURDIR)/$@ && rm -rf $$work

# The stock OpenROAD flow to a routed design, timed at slow and fast
flow: python-packages $(OSDI)
	$(SIGNOFF) sim signoff/namlc.toml flow --corner tt

# ----------------------------------------------------------------------------
#  Drawn blocks: oscillator core and charge pump
# ----------------------------------------------------------------------------

# The kit's cell library writes its preprocessed code under a fixed name in
# the temporary folder and removes it after use, so two layouts built at once
# (the core's two faults, built side by side) took each other's file. Each
# run gets a temporary folder of its own.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT      := tmp=$$(mktemp -d) || exit 1; TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r
KLAYOUT_END  := status=$$?; rm -rf "$$tmp"; exit $$status

layout: build/layout/vco_core.gds build/layout/chargepump.gds

build/layout/vco_core.gds: layout/vco_core.py
	mkdir -p $(dir $@)
	$(KLAYOUT) $< -rd gds=$@; $(KLAYOUT_END)

# Magic writes each finger as a device of its own, some 560 for the core, which
# made every bench that holds it about ten times slower. The benches simulate
# the same netlist with its equal fingers merged into one instance each (m),
# and with the resistor bodies that Magic leaves floating folded onto their
# nets (table written by the layout script).
extracted: $(EXTRACTED)

$(CORE_MERGED): build/layout/vco_core.gds circuits/vco_core.sp namlc/fingers.py | python-packages
	$(SIGNOFF) extract -D merged= signoff/vco_core.toml vco_core
	$(PYTHON) -m namlc.fingers build/extracted/vco_core.spice $@ build/layout/vco_core.bodies

# The same netlist on the kit's quasi-static form (rfmode=0), which the
# crossings runs give as merged= to hold the bands on both forms.
$(QUASI_STATIC): $(CORE_MERGED) namlc/fingers.py | python-packages
	$(PYTHON) -m namlc.fingers --quasi-static $< $@

layout-plot: doc/plots/vco_core_layout.png doc/plots/chargepump_layout.png

doc/plots/vco_core_layout.png: layout/vco_core.py
	mkdir -p build/layout $(dir $@)
	$(KLAYOUT) $< -rd gds=build/layout/vco_core.gds -rd png=$@; $(KLAYOUT_END)

# The pump's rows, channels and trunks are drawn by its own script, and its
# resistor bodies are folded as the core's are.
build/layout/chargepump.gds: layout/chargepump.py
	mkdir -p $(dir $@)
	$(KLAYOUT) $< -rd gds=$@; $(KLAYOUT_END)

$(PUMP_MERGED): build/layout/chargepump.gds circuits/chargepump.sp namlc/fingers.py | python-packages
	$(SIGNOFF) extract -D merged= signoff/chargepump.toml chargepump
	$(PYTHON) -m namlc.fingers build/extracted/chargepump.spice $@ build/layout/chargepump.bodies

doc/plots/chargepump_layout.png: layout/chargepump.py
	mkdir -p build/layout $(dir $@)
	$(KLAYOUT) $< -rd gds=build/layout/chargepump.gds -rd png=$@; $(KLAYOUT_END)

# ----------------------------------------------------------------------------
#  Main job: closed loop at the typical corner
# ----------------------------------------------------------------------------

# The plot is drawn from whatever settling record and step responses the run
# left, and make then returns the run's own status. signoff keeps the bench's
# output until it ends, so the bench also writes a line as each of its runs
# starts and ends into build/lock/progress.txt, which is shown as it grows.
# LOCK_JOBS ngspice runs go on at once.
LOCK_JOBS ?= 8

lock: python-packages $(OSDI) $(COSIM) $(EXTRACTED)
	mkdir -p build/lock
	rm -f build/lock/settle.dat build/lock/settle.dat.offset build/lock/settle.dat.step
	: > build/lock/progress.txt
	status=0; tail -n +1 -f build/lock/progress.txt & shown=$$!; \
	LOCK_PLOT_DATA=$(CURDIR)/build/lock/settle.dat LOCK_PROGRESS=$(CURDIR)/build/lock/progress.txt \
	  NAMLC_NGSPICE_JOBS=$(LOCK_JOBS) \
	  $(SIGNOFF) sim signoff/namlc.toml loop --corner tt --out build/lock/run || status=$$?; \
	sleep 1; kill $$shown; \
	$(PYTHON) benches/plot_lock.py build/lock/settle.dat && exit $$status

# ----------------------------------------------------------------------------
#  Noise budget at the typical corner
# ----------------------------------------------------------------------------

# The model bench writes the phase noise of its worst band by source, which
# doc/plots/phase_noise.png shows; make then returns the run's own status.
noise: python-packages $(OSDI) $(COSIM) $(EXTRACTED)
	mkdir -p build/noise
	rm -f build/noise/phase_noise.dat
	status=0; NOISE_PLOT_DATA=$(CURDIR)/build/noise/phase_noise.dat \
	  $(SIGNOFF) sim signoff/namlc.toml model --corner tt --out build/noise/run || status=$$?; \
	$(PYTHON) benches/plot_noise.py build/noise/phase_noise.dat && exit $$status

# ----------------------------------------------------------------------------
#  Tuning curves at the typical corner
# ----------------------------------------------------------------------------

# The band bench writes the frequency of every band at the window's trip
# points and at vmid, which doc/plots/tuning_curves.png shows. Its run folder
# is its own, so a full run's results in build/signoff stay for make datasheet.
tuning: python-packages $(OSDI) $(EXTRACTED)
	mkdir -p build/tuning
	rm -f build/tuning/tuning.dat
	status=0; TUNING_PLOT_DATA=$(CURDIR)/build/tuning/tuning.dat \
	  $(SIGNOFF) sim signoff/namlc.toml vco_bands --corner tt --out build/tuning/run || status=$$?; \
	$(PYTHON) benches/plot_tuning.py build/tuning/tuning.dat && exit $$status

# ----------------------------------------------------------------------------
#  Datasheet tables from a signoff run
# ----------------------------------------------------------------------------

# RUN holds the namlc and vco_core folders of one run of both configurations.
# The commit is taken from the clone that holds RUN, and must be given as
# COMMIT where git cannot tell it.
RUN ?= build/signoff

datasheet: python-packages
	$(PYTHON) -m namlc.datasheet $(RUN) $(if $(COMMIT),--commit $(COMMIT))

# ----------------------------------------------------------------------------
#  Tests run by CI
# ----------------------------------------------------------------------------

CPU_BUDGET_MIN := 190

test: python-packages $(OSDI) $(COSIM) $(EXTRACTED)
	$(MAKE) --no-print-directory rtl-lint synth
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "---- CPU time of the benches ----"
	$(PYTHON) -m namlc.cpu $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) \
	    --budget-min $(CPU_BUDGET_MIN)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest: python-packages $(OSDI)
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
#  Block benches at every corner, results kept in doc/blocks.md
# ----------------------------------------------------------------------------

blocks: python-packages $(OSDI)
	$(PYTHON) benches/run_blocks.py benches/blocks.toml $(CORNERS) > doc/blocks.md

# ----------------------------------------------------------------------------
#  Short benches at the crossings CI does not run, kept in doc/crossings.md
# ----------------------------------------------------------------------------

# The two band benches run as well on the core's quasi-static copy, at the
# signoff corners and the crossings. Misses and failed runs are written into
# the record, and make then returns the runner's own status.
crossings: python-packages $(OSDI) $(COSIM) $(EXTRACTED) $(QUASI_STATIC)
	mkdir -p build/crossings
	status=0; $(PYTHON) benches/run_crossings.py build/crossings || status=$$?; \
	$(PYTHON) benches/crossings_doc.py build/crossings/runs.json doc/crossings.md && exit $$status

clean:
	rm -rf build
