# etile-serdes. `make all` builds every cell (and, once it exists, the macro)
# with every sign-off step; `make test` runs the tests that gate CI.
# Python packages go into the project's own virtual environment .venv
# (git-ignored), made from PYTHON_BASE, which must be Python 3.11 or newer.
PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# The cells, in the specification's build order (section cells); a cell the
# specification does not list comes last (etile.flow.built_cells): ecl_shift,
# the level shifter from L2 to L3 (the clock and select inputs of the
# series-gated cells).
CELLS := fpd_ef rpd_ef ecl_buf ecl_dlatch ecl_mux2 bias_mirror ecl_shift

.PHONY: all setup test cells lef study sweep levels stage stream timing case view unmet clean $(CELLS)

# A passing build ends with one line (the cells built, the steps passed), then the unmet list.
all: setup cells
	@$(PYTHON) -m etile summary $(CELLS)
	@$(PYTHON) -m etile.unmet

$(PYTHON):
	@$(PYTHON_BASE) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "etile: $(PYTHON_BASE) is Python `$(PYTHON_BASE) -c 'import platform; print(platform.python_version())'`; 3.11 or newer is needed (set PYTHON_BASE)" >&2; exit 2; }
	$(PYTHON_BASE) -m venv $(VENV)

# pip runs only when the stamp is missing (a fresh .venv) or pyproject.toml is
# newer than it, so every target works offline once set up.
STAMP := $(VENV)/.etile-installed

$(STAMP): pyproject.toml $(PYTHON)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	@touch $@

setup: $(STAMP)

cells: $(CELLS)

# Every step on one cell: layout from source, DRC (cell, abutment array, and an
# array abutting each cell built before it), LVS with both tools, extraction,
# ngspice through the cell's bench at typ and slow on the extracted
# and the hand-written netlists, the LEF regenerated and compared with
# cells/<cell>/<cell>.lef (`make lef` writes it); writes
# cells/<cell>/<cell>.report.md, and fails on any miss.
$(CELLS): setup
	$(PYTHON) -m etile build $@

# Regenerate the committed LEF views only.
lef: setup
	$(PYTHON) -m etile lef $(CELLS)

# fig.fpd_vs_rpd: fpd_ef against rpd_ef, both extracted, into the pad netlist and
# lumped loads, typ and slow; table, JSON and PNG plots in build/study-result/.
study: setup
	$(PYTHON) -m etile.study

# proof.ir2_ir1_sweep: fpd_ef with only R2 changed, extracted and schematic, typ
# and slow; table and JSON in build/sweep-fpd_ef-result/.
sweep: setup
	$(PYTHON) -m etile.sweep

# The library's level scheme: ecl_buf's cascode against the two ways out it
# was chosen over, schematic-level rings and chains, typ and slow; table and
# JSON in build/levels-result/. Then where the lower level L3 is made:
# ecl_shift against the ways it was chosen over, each between an ecl_buf and
# the clock pins of one and of sdc.max_fanout ecl_dlatch, schematic level,
# typ and slow; table and JSON in build/l3-result/.
levels: setup
	$(PYTHON) cells/ecl_buf/ecl_buf_levels.py
	$(PYTHON) cells/ecl_shift/ecl_shift_levels.py

# target.ecl_buf_stage_delay and fig.kit_compare: extracted ecl_buf driving
# ecl_buf (fan-out 1 and sdc.max_fanout) and a ring of five, typ and slow,
# against the schematic; ecl_buf beside the kit's sg13g2_buf_1; table and
# JSON in build/stage-ecl_buf-result/.
stage: setup
	$(PYTHON) -m etile.stage ecl_buf

# ci.pex_sim: each streamed cell's extracted bit stream (PRBS7) against its
# Verilog model under iverilog, typ and slow. ecl_buf: through an extracted
# driver into sdc.max_fanout extracted inputs, at sdc.serial_rate_gbps and
# limits.function_rate_min_gbps. ecl_dlatch: data through an extracted
# ecl_buf, clock through an extracted ecl_buf and ecl_shift, into
# sdc.max_fanout extracted ecl_buf inputs, at half sdc.serial_rate_gbps (the
# half-rate clocking) and limits.function_rate_min_gbps. ecl_mux2: D0 and D1
# through extracted ecl_buf drivers, S through an extracted ecl_buf and
# ecl_shift, as the serialiser's last 2:1 stage runs it: output at
# sdc.serial_rate_gbps with S a clock at half that rate, and at
# limits.function_rate_min_gbps. Tables and JSON in
# build/stream-<cell>-result/. One target per cell (make -k stream runs the
# others when one fails).
STREAM_CELLS := ecl_buf ecl_dlatch ecl_mux2
.PHONY: $(addprefix stream-,$(STREAM_CELLS))
stream: $(addprefix stream-,$(STREAM_CELLS))
$(addprefix stream-,$(STREAM_CELLS)): stream-%: setup
	$(PYTHON) -m etile.stream $*

# Timing figures (the later Liberty views'), each cell between library cells
# (ecl_buf drivers, ecl_shift on the clock or select, sdc.max_fanout ecl_buf
# loads), extracted and schematic, typ and slow, and their comparison; and
# each cell's fig.kit_compare rows. ecl_dlatch: clock-to-Q, D-to-Q while
# transparent, setup and hold (bisection), beside sg13g2_dlhq_1. ecl_mux2
# (cells/ecl_mux2/ecl_mux2_timing.py): D0-to-Y, D1-to-Y and S-to-Y, each edge
# and leg, beside sg13g2_mux2_1. Tables and JSON in build/timing-<cell>-result/.
timing: setup
	$(PYTHON) -m etile.timing ecl_dlatch
	$(PYTHON) -m etile.timing ecl_mux2

# The shared case c-dlatch-swing (tests/fixtures/c-dlatch-swing/, copied from
# ../shared/cases/): ecl_dlatch extracted, clocked as the serialiser's latches
# from ideal sources at the stated levels, Q/QN into sdc.max_fanout extracted
# ecl_buf inputs, typ and slow (etile/case.py); then the same on the
# hand-written schematics. Tables and JSON in build/case-c-dlatch-swing-result/
# and build/case-c-dlatch-swing-sch-result/.
case: setup
	$(PYTHON) -m etile.case ecl_dlatch tests/fixtures/c-dlatch-swing
	$(PYTHON) -m etile.case ecl_dlatch tests/fixtures/c-dlatch-swing --schematic

# Pictures: each built cell (build/main-<cell>/<cell>.gds) and its abutment
# arrays, drawn with KLayout's LayoutView and the kit's sg13g2.lyp into
# build/view/<top>.png; a cell not built yet stops it (run `make <cell>` first).
view: setup
	$(PYTHON) -m etile.view

test: setup
	$(PYTHON) -m pytest -n $(JOBS) --dist loadgroup -q -p no:cacheprovider

unmet: setup
	@$(PYTHON) -m etile.unmet

clean:
	rm -rf build
