# trestle-if

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/trestle.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold
LONG_SAMPLES ?= 4096
SIM_DIR = build/signoff/trestle.sim.$(1)/spec/$(1)/$(2)

.PHONY: all tables typ typ-long corners mc blocks test check model trim core datasheet

all: check

tables:
	$(PYTHON) scripts/gmid_tables.py --out build/tables

typ:
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt
	$(SIGNOFF) sim $(CONFIG) path_step --corner tt
	$(SIGNOFF) sim $(CONFIG) trimbank --corner tt
	$(MAKE) typ-long

# The long record runs outside signoff's time limit, with the header and cells
# that the 512-sample run above left in its folder.
typ-long:
	mkdir -p build/long
	cd build/long && SIGNOFF_DIR=$(CURDIR)/build/long \
	  SIGNOFF_HEADER=$(CURDIR)/$(call SIM_DIR,modulator,tt)/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/$(call SIM_DIR,modulator,tt)/cells.spice \
	  SIGNOFF_VDD=1.2 SIGNOFF_VCM=0.6 SIGNOFF_VREFP=0.85 SIGNOFF_VREFN=0.35 \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/trestle.sim.modulator/spice \
	  $(PYTHON) $(CURDIR)/benches/modulator.py --samples $(LONG_SAMPLES) | tee $(CURDIR)/build/long/figures.txt

corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) modulator --corner $$corner || exit 1; done

blocks:
	for bench in ota settle switches trimbank comparator clockgen startup; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	$(PYTHON) -m pytest -q -s

check: test
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

mc model trim core datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1
