# trestle-if

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/trestle.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT_PYTHON ?= build/layout-venv/bin/python
CORNER ?= tt
MC_JOBS ?= 8
CORNERS := tt ss_cold ss_hot ff_cold
LONG_SAMPLES ?= 4096
SIM_DIR = build/signoff/trestle.sim.$(1)/spec/$(1)/$(2)

.PHONY: all tables typ typ-long tt-header segment-check corners crossed mc blocks test check model drift trim trim-study offset-study core datasheet

all: check

tables:
	$(PYTHON) scripts/gmid_tables.py --out build/tables

typ: core
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt
	$(SIGNOFF) sim $(CONFIG) path_step --corner tt
	$(SIGNOFF) sim $(CONFIG) trimbank --corner tt

# Records outside signoff's time limit use the header and cells that the
# 512-sample tt run of `make typ` left in its folder.
TT_HEADER := $(CURDIR)/$(call SIM_DIR,modulator,tt)/header.spice
TT_RUN = SIGNOFF_HEADER=$(TT_HEADER) \
  SIGNOFF_NETLIST=$(CURDIR)/$(call SIM_DIR,modulator,tt)/cells.spice \
  SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_VCM=0.6 SIGNOFF_VREFP=0.85 SIGNOFF_VREFN=0.35 \
  SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/trestle.sim.modulator/spice \
  SIGNOFF_DIR=$$PWD $(PYTHON) $(CURDIR)/benches/modulator.py

tt-header:
	@test -f $(TT_HEADER) || { echo "run make typ first: no tt header in $(TT_HEADER)" >&2; exit 1; }

typ-long: tt-header
	mkdir -p build/long
	cd build/long && $(TT_RUN) --samples $(LONG_SAMPLES) | tee figures.txt

# The 512-sample record at tt twice, once in one piece and once restarted from
# its state at every checkpoint, then compared bit by bit.
segment-check: tt-header
	rm -rf build/segments && mkdir -p build/segments/continuous build/segments/restarted
	(cd build/segments/continuous && $(TT_RUN) --checkpoint-every 0 > figures.txt) & continuous=$$!; \
	(cd build/segments/restarted && $(TT_RUN) --restart-every-checkpoint > figures.txt); restarted=$$?; \
	wait $$continuous && [ $$restarted = 0 ]
	cat build/segments/continuous/figures.txt build/segments/restarted/figures.txt
	$(PYTHON) scripts/compare_records.py build/segments/continuous build/segments/restarted

corners: core
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) modulator --corner $$corner || exit 1; done

# Each block's short bench once at the crossed corners, outside CI
CROSSED_CORNERS := ss_cold_high,ff_hot_low,ff_cold_slow_rc,ss_hot_fast_rc
CROSSED_BENCHES := ota ota_step settle switches trimbank comparator clockgen path_step startup
crossed: core
	mkdir -p build
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 4 --out build/signoff/crossed | tee build/crossed.txt

blocks: core
	for bench in ota settle switches trimbank comparator clockgen startup; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	$(PYTHON) -m pytest -q -s

# Every configuration is run even when an earlier one fails.
check: test core
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# The layout interpreter is the kit's Python with gdstk added (.ci/run makes it).
core:
	@test -x $(LAYOUT_PYTHON) || { echo "no $(LAYOUT_PYTHON): make a venv from \$$PYTHON_EXE with --system-site-packages and install gdstk" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/core.py

# The whole modulator over 8 fixed mismatch seeds at one corner, outside CI
# (make mc CORNER=ss_cold)
mc: core
	mkdir -p build
	$(SIGNOFF) sim benches/mc.toml modulator --corner $(CORNER) --samples 8 -j $(MC_JOBS) --out build/signoff/mc | tee build/mc.txt

# The model of errors and noise at one corner (make model CORNER=ss_cold). The
# bench's own log holds the parameters and says which figures are the model's.
MODEL_LOG = build/signoff/model-$(CORNER)/spec/model/$(CORNER)/command.log
model: core
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/signoff/model-$(CORNER)
	@cat $(MODEL_LOG)

# The codes picked at tt, stepped and modelled at every locked and crossed
# corner, outside CI (a code trimmed at 27 C drifts over supply and temperature)
DRIFT_CORNERS := tt,ss_cold,ss_hot,ff_cold,$(CROSSED_CORNERS)
drift: core
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/drift-tt | tee build/drift-tt.txt
	codes=$$(sed -n 's/.*code_a=\([0-9]*\).*code_b=\([0-9]*\).*/\1,\2/p' build/drift-tt.txt); \
	test -n "$$codes" || { echo "make drift: no codes in build/drift-tt.txt" >&2; exit 1; }; \
	echo "codes picked at tt: $$codes"; \
	MODEL_CODES=$$codes $(SIGNOFF) sim benches/crossed.toml model --corner $(DRIFT_CORNERS) --samples 0 -j 4 \
	  --out build/signoff/drift | tee build/drift.txt

# The production trim on a capture of both paths at all 16 codes (make trim
# CAPTURE=part.npz); without CAPTURE, on the committed model part
CAPTURE ?= tests/cases/trim_part.npz
trim:
	$(PYTHON) -m trestle.trim $(CAPTURE)

# The trim procedure on 500 model parts at each of three noise levels, outside CI
trim-study:
	mkdir -p build
	$(PYTHON) scripts/trim_study.py | tee build/trim-study.txt

# How a path's offset biases its bits over the capture's large tone, and the
# share of the circuit's offset spread that the bit-density limit refuses, on
# 600 model parts, outside CI
offset-study:
	mkdir -p build
	$(PYTHON) scripts/offset_bias_study.py | tee build/offset-study.txt

datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1
