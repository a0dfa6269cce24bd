# etile-serdes. `make all` builds every cell (and, once it exists, the macro)
# with every sign-off step; `make test` runs the tests that gate CI.
PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := fpd_ef rpd_ef

.PHONY: all setup test cells lef study sweep unmet clean $(CELLS)

all: setup cells unmet

setup:
	@$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'

cells: $(CELLS)

# Every step on one cell: layout from source, DRC (cell, abutment array, and an
# array abutting each cell built before it), LVS with both tools, extraction,
# ngspice through the cell's bench at typ and slow on the extracted
# and the hand-written netlists, LEF; writes cells/<cell>/<cell>.lef and
# cells/<cell>/<cell>.report.md, and fails on any miss.
$(CELLS):
	$(PYTHON) -m etile build $@

# Regenerate the committed LEF views only.
lef:
	$(PYTHON) -m etile lef $(CELLS)

# fig.fpd_vs_rpd: fpd_ef against rpd_ef, both extracted, into the pad netlist and
# lumped loads, typ and slow; table, JSON and PNG plots in build/study-result/.
study: setup
	$(PYTHON) -m etile.study

# proof.ir2_ir1_sweep: fpd_ef with only R2 changed, extracted and schematic, typ
# and slow; table and JSON in build/sweep-fpd_ef-result/.
sweep: setup
	$(PYTHON) -m etile.sweep

test: setup
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup -q -p no:cacheprovider

unmet:
	@$(PYTHON) -m etile.unmet

clean:
	rm -rf build
