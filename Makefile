# meteor-lock build and test entry points
CONFIG := signoff/meteor_lock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: setup test pytest signoff loop bench block crossings layout extract search clean

test: pytest signoff

# the Python packages that the scripts, tests and plots import, into the Python that runs them
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib gdstk

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, on the drawn core
signoff: extract
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# one bench at one corner while designing, e.g. make bench BENCH=vco_start CORNER=slow
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches (VCO, pump, detector), e.g. make block BENCH=vco_block CORNER=fast
block: setup
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER)

# block benches at the crossings of process, supply, temperature and passives, into doc/crossings.md
crossings: extract
	$(PYTHON) -m meteor.crossings --jobs 4

# the reference phase rows run at slow in the sign-off; here every row takes the bench's default start
loop: extract
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ref_delay_ps=200 | grep -E 'loop|lock|f_avg'

# drawn VCO core into build/gds
layout: setup
	$(PYTHON) layout/vco_core.py

# Magic's netlist of the core, then one device per set of parallel fingers, which the
# configurations simulate (a loop run takes about half the CPU time of Magic's own netlist)
extract: layout
	signoff extract signoff/vco_core.toml vco_core -D merged=
	$(PYTHON) -m meteor.fingers build/extracted/vco_core.spice build/extracted/vco_core.merged.spice

-include mk/search.mk

clean:
	rm -rf build
