# meteor-lock build and test entry points
CONFIG := signoff/meteor_lock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: test pytest signoff loop bench block crossings layout search clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, on the drawn core
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# one bench at one corner while designing, e.g. make bench BENCH=vco_start CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches (VCO, pump, detector), e.g. make block BENCH=vco_block CORNER=fast
block:
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER)

# block benches at the crossings of process, supply, temperature and passives, into doc/crossings.md
crossings:
	$(PYTHON) -m meteor.crossings --jobs 4

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) | grep -E 'loop|lock|f_avg'

# drawn VCO core into build/gds
layout:
	$(PYTHON) layout/vco_core.py

-include mk/search.mk

clean:
	rm -rf build
