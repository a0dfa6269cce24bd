# etile-serdes. `make all` builds every cell (and, once it exists, the macro)
# with every sign-off step; `make test` runs the tests that gate CI.
PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := fpd_ef

.PHONY: all setup test cells lef unmet clean $(CELLS)

all: setup cells unmet

setup:
	@$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'

cells: $(CELLS)

# Every step on one cell: layout from source, DRC (cell and abutment array),
# LVS with both tools, extraction, ngspice at typ and slow on the extracted
# and the hand-written netlists, LEF; writes cells/<cell>/<cell>.lef and
# cells/<cell>/<cell>.report.md, and fails on any miss.
$(CELLS):
	$(PYTHON) -m etile build $@

# Regenerate the committed LEF views only.
lef:
	$(PYTHON) -m etile lef $(CELLS)

test: setup
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup -q -p no:cacheprovider

unmet:
	@$(PYTHON) -m etile.unmet

clean:
	rm -rf build
