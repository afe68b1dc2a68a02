# ============================================================================
#  Makefile  build, lock run and tests of namlc
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS  := tt ss_hot ff_cold
OSDI     := build/osdi/vco_behav.osdi

.PHONY: all osdi lock test pytest signoff pending blocks clean

all: osdi

# ----------------------------------------------------------------------------
#  Behavioural oscillator
# ----------------------------------------------------------------------------

osdi: $(OSDI)

$(OSDI): models/vco_behav.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
#  Main job: closed loop at the typical corner
# ----------------------------------------------------------------------------

# The run exits non-zero while the loop bench has a row with no figure yet
# (agreement_pct), so its status is ignored here; the plot fails when the
# run left no settling data.
lock: $(OSDI)
	mkdir -p build/lock
	rm -f build/lock/settle.dat build/lock/settle.dat.offset
	-LOCK_PLOT_DATA=$(CURDIR)/build/lock/settle.dat $(SIGNOFF) sim signoff/namlc.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py build/lock/settle.dat

# ----------------------------------------------------------------------------
#  Tests run by CI
# ----------------------------------------------------------------------------

test: $(OSDI)
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
#  Block benches at every corner, results kept in doc/blocks.md
# ----------------------------------------------------------------------------

blocks: $(OSDI)
	$(PYTHON) benches/run_blocks.py benches/blocks.toml $(CORNERS) > doc/blocks.md

clean:
	rm -rf build
