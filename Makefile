# trestle-if

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/trestle.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold
LONG_SAMPLES ?= 4096
SIM_DIR = build/signoff/trestle.sim.$(1)/spec/$(1)/$(2)

.PHONY: all tables typ typ-long tt-header segment-check corners mc blocks test check model trim core datasheet

all: check

tables:
	$(PYTHON) scripts/gmid_tables.py --out build/tables

typ:
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt
	$(SIGNOFF) sim $(CONFIG) path_step --corner tt
	$(SIGNOFF) sim $(CONFIG) trimbank --corner tt
	$(MAKE) typ-long

# Records outside signoff's time limit use the header and cells that the
# 512-sample tt run of `make typ` left in its folder.
TT_HEADER := $(CURDIR)/$(call SIM_DIR,modulator,tt)/header.spice
TT_RUN = SIGNOFF_HEADER=$(TT_HEADER) \
  SIGNOFF_NETLIST=$(CURDIR)/$(call SIM_DIR,modulator,tt)/cells.spice \
  SIGNOFF_VDD=1.2 SIGNOFF_VCM=0.6 SIGNOFF_VREFP=0.85 SIGNOFF_VREFN=0.35 \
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

corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) modulator --corner $$corner || exit 1; done

blocks:
	for bench in ota settle switches trimbank comparator clockgen startup; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	$(PYTHON) -m pytest -q -s

# The model bench over the 8 fixed mismatch seeds, two runs at a time
mc:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 8 -j 2 --out build/signoff/mc.$(CORNER)

check: test
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

model trim core datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1
