# Surrogate sizing search of the VCO core and the charge pump (not part of CI)
PYTHON ?= python3
SEARCH_WORKERS ?= 4
SEARCH_FLAGS ?=

.PHONY: search

search:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m meteor.search --workers $(SEARCH_WORKERS) $(SEARCH_FLAGS)
