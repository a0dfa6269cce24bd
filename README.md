# etile-serdes

Open SiGe bipolar ECL/CML leaf cells for the IHP SG13G2 kit (`ihp-sg13g2`
under `PDK_ROOT`), and the flow that signs each one off: layout from a Python
source, the kit's DRC, LVS with both the kit's KLayout deck and netgen,
Magic extraction, ngspice at the specification's corners, and a LEF view.
The serialiser macro (PRBS generator and 4:1 serialiser in pad-pitch tile
columns) is built from these cells later; what is not built yet is on the
unmet list (`unmet.yaml`, printed by `make unmet` and at the end of CI).

Limits, corners and the build list come from the etile-serdes specification
(`../shared/spec/`); nothing here restates a limit as its own number.

## Set-up on a fresh machine

Two commands, from the repository root, each installing what it needs
into the project's own virtual environment `.venv` (git-ignored; made by
`python3 -m venv`, then `pip install -e '.[test]'`: PyYAML, klayout,
matplotlib, pytest, pytest-xdist):

    make all     # build and sign off every cell (today: fpd_ef, rpd_ef, ecl_buf, ecl_dlatch, ecl_mux2, bias_mirror, ecl_shift); writes each cell's report
    make test    # the tests that gate CI (the command .ci/run calls)

A passing `make all` ends with one line giving the cells built and the steps
passed (`python -m etile summary`, read from each cell's run folder), then the
unmet list, grouped under headings (cells, macro, proofs, faults, damage,
checks, figures, targets, listed misses). `make view` then draws each built
cell (see "Where to look").

Three studies run on their own (each also runs, and gates, inside `make test`):

    make study   # fpd_ef against rpd_ef (fig.fpd_vs_rpd): table, JSON, PNG plots in build/study-result/
    make sweep   # the I_R2/I_R1 sweep of fpd_ef (proof.ir2_ir1_sweep): table, JSON in build/sweep-fpd_ef-result/
    make levels  # the library's level scheme (L2) against the two it was chosen over, then where L3 is made
                 # against the ways it was chosen over: tables, JSON in build/levels-result/ and build/l3-result/

and four on the logic cells (each also gates inside `make test`):

    make stream  # the extracted bit streams of ecl_buf, ecl_dlatch and ecl_mux2 against their Verilog models
                 # (make stream-ecl_buf, stream-ecl_dlatch, stream-ecl_mux2): tables, JSON in build/stream-<cell>-result/
    make stage   # ecl_buf's stage delay (chain and ring) and its kit comparison: build/stage-ecl_buf-result/
    make timing  # ecl_dlatch's clock-to-Q, D-to-Q, setup and hold, ecl_mux2's D0-, D1- and S-to-Y,
                 # and their kit comparisons: build/timing-<cell>-result/
    make case    # the shared case c-dlatch-swing on ecl_dlatch, extracted and then schematic:
                 # build/case-c-dlatch-swing-result/ and build/case-c-dlatch-swing-sch-result/

The machine must have Python 3.11 or newer as `python3` (or name another
with `make PYTHON_BASE=...`), Magic, netgen, KLayout, ngspice, Icarus Verilog (iverilog, vvp),
Yosys and GNU patch on PATH, the kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) and
a Python with the klayout module for the kit's `run_drc.py`/`run_lvs.py`
(`$PYTHON_EXE`, else `/opt/eda/bin/python3`). The versions this project was
run with (each printed by the tool itself on 2026-12-17): Python 3.11.7,
Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ngspice-45, Icarus Verilog
13.0, Yosys 0.69, the klayout module 0.30.12. Every tool run sets `PDK=ihp-sg13g2` itself (the shell's
PDK may name another kit). `.ci/run` installs any missing apt package it
uses (make, git, patch), runs `make setup` (the `.venv`), checks the tools
and the kit and names what is missing, runs `make test` with an empty HOME,
judges its own time against the specification's `limits.ci_minutes_max`, and
prints the unmet list.
CI's time, before and after the shared builds, is under "CI's time" below.

Bad input stops a command with one line naming what is wrong and where,
exit status 2, before any run folder is made:

- a missing tool (every tool a build needs is looked for first), kit file,
  cell or specification, or a kit that is not there (the name `nokit`);
- an empty cell folder ("cells/mycell has no mycell.py");
- a specification without a key the run reads, or with a key that holds
  the wrong kind of value (the one list is `etile.spec.NEEDED`; a test scans
  `etile/` and `cells/` for every key read and fails on one not listed);
- a schematic without its `.subckt` or `.ends`, with an incomplete device
  line, a model that is not one of the specification's process.devices
  ("model npn99G9 on line 27 is not a device of the kit"), or a port the
  cell does not have (named with the schematic's line);
- a garbled netlist or report.

`python -m etile.stream` on a cell whose kind in the specification's section
cells is `no_logic` says that the cell has no logic. A Python error in a
cell's own source or bench prints one line with that file and line (at
import or in `devices()` before any run folder is made; in `plan()` or a
bench function, when the flow calls it). Ctrl-C prints `etile: interrupted`
and exits 130 after stopping the tools the run started; the next run starts
from fresh run folders. A traceback means a bug in the flow itself. A tool
that fails in the middle of a run (a report that is missing or cannot be
read) also stops with one line; its run folder under `build/` keeps the
tool's log that the line names.

A cell's report is a function of its sources: it names the commit of the
sources it was built from (the last commit that touched `cells/` other than
reports and LEF views, `tests/cases/`, `tech/` or `etile/`, with "with
uncommitted changes" where the work tree differs there), and no clock time,
so `make all` on an unchanged clone leaves `git status` clean. A test makes
every cell's report again from the test run's sign-off and planted-fault runs
(the code `make <cell>` runs: `etile.flow.cell_report`, `write_cell_report`)
and finds it equal to the committed one: after a change under those folders,
run `make all` (and `make lef` where a layout changed) and commit what they
write. Only a run in which every step passes writes the committed report; a
run with a failed step writes its report into its run folder
(`build/main-<cell>/<cell>.report.md`), names it in its last line, and leaves
the committed one as it was (`tests/test_report.py` runs `python -m etile
build rpd_ef` on a copy of the cells folder whose LEF is changed, so that
lef.equal fails, and checks this).

## Make targets

| target | what it does |
|---|---|
| `make all` | `setup`, every cell, then one line (`python -m etile summary`: the cells built and the steps passed, from `build/main-<cell>/signoff.json`) and the unmet list |
| `make setup` | the `.venv` (from `PYTHON_BASE`, default `python3`, 3.11 or newer) and `pip install -e '.[test]'` into it, only when `.venv/.etile-installed` is missing or older than `pyproject.toml`: once set up, every target runs offline |
| `make <cell>` (`fpd_ef`, `rpd_ef`, `ecl_buf`, `ecl_dlatch`, `ecl_mux2`, `bias_mirror`, `ecl_shift`) | `python -m etile build <cell>`: layout from `cells/<cell>/<cell>.py` into `build/main-<cell>/`, DRC on the cell, on its abutment array and on an array abutting each cell built before it in both orders, each of those arrays shown to abut (`abut.array`, `abut.pair.<other>`: `etile/abut.py`, see "Abutment" below), the substrate ties of the cell and of each array against the template's tie pitch (`ties.cell`, `ties.array`, `ties.abut.<other>`: `etile/ties.py`, see "Substrate ties" below), the bias band (template), LVS (KLayout deck on the GDS, netgen on Magic's extraction) against `cells/<cell>/<cell>.spice`, extracted devices and Nx against the schematic, ngspice through the cell's bench at typ and slow on the extracted netlist and on the schematic, their comparison, the step check (`sim.step`: each netlist's transients again at a tenfold finer maximum step, see "The solver's step" below), the LEF regenerated into the run folder (`lef.check`: pins on their shapes, size on the grid; `lef.pins`: each pin's DIRECTION and USE against the template's rails, the cell's Verilog model and its schematic, `etile/pins.py`, see "LEF pins" below; `lef.stripes`: each signal pin's Metal2 stripe and each differential pair against the template, in the LEF and in the GDS's pin shapes, `etile/stripes.py`, see "Signal pin stripes and pairs" below) and compared with the committed one (`lef.equal`; `make lef` writes the committed view), every sub-cell named after the cell (`layout.names`); report into `cells/<cell>/<cell>.report.md` (or `--views <folder>`) when every step passes, else into `build/main-<cell>/<cell>.report.md` only, named in the last line; exits 1 on any miss |
| `make lef` | regenerate the committed LEF views (the only command that writes them); a LEF that fails `lef.check`, `lef.pins` or `lef.stripes` is not written: its problems are printed, it stays in `build/lef-<cell>/`, the committed view is left as it was, and the command exits 1 |
| `make study` | `python -m etile.study`: fpd_ef and rpd_ef extracted (and their schematics, for the comparison) into the pad and lumped loads at typ and slow, each extracted point again at the step check's maximum step; exits 1 on a gate's miss |
| `make sweep` | `python -m etile.sweep`: fpd_ef with R2 set per point, extracted and schematic, typ and slow; exits 1 on a gate's miss |
| `make stream` | `make stream-ecl_buf stream-ecl_dlatch stream-ecl_mux2` (`python -m etile.stream <cell>`): the extracted bit stream against the cell's Verilog model, typ and slow; ecl_buf at 40 Gb/s (30 and 20 where it fails) and 10 Gb/s, ecl_dlatch clocked at 20 and 10 Gb/s, ecl_mux2's output at 40 and 10 Gb/s with S a clock at half the output rate (30 and 20 Gb/s where 40 fails); exits 1 on a miss that is not listed (`make -k stream` runs all three) |
| `make stage` | `python -m etile.stage ecl_buf`: stage delay (chain at fan-out 1 and 4, ring of five), extracted and schematic, typ and slow; fig.kit_compare; exits 1 on a gate's miss |
| `make levels` | `python cells/ecl_buf/ecl_buf_levels.py`: ecl_buf's cascode against the pair without cascode and against CML without followers, schematic rings and chains, typ and slow; exits 2 on a run that gives no figure. Then `python cells/ecl_shift/ecl_shift_levels.py`: where L3 is made (ecl_shift's diode, half its sink, an rppd drop, a follower in each cell) into one and sdc.max_fanout ecl_dlatch clock inputs, schematic, typ and slow |
| `make timing` | `python -m etile.timing ecl_dlatch`: clock-to-Q, D-to-Q, setup and hold (bisection), extracted and schematic, typ and slow; fig.kit_compare beside sg13g2_dlhq_1. Then `python -m etile.timing ecl_mux2` (the experiment in `cells/ecl_mux2/ecl_mux2_timing.py`, the shared parts in `etile/timing.py`): D0-to-Y, D1-to-Y, S-to-Y, each edge and leg, extracted and schematic, typ and slow; fig.kit_compare beside sg13g2_mux2_1. Each exits 1 on a miss that is not listed |
| `make case` | `python -m etile.case ecl_dlatch tests/fixtures/c-dlatch-swing` (`etile/case.py`): the shared case c-dlatch-swing (copied byte for byte into `tests/fixtures/`) on the extracted ecl_dlatch at typ and slow, Q/QN into sdc.max_fanout extracted ecl_buf inputs; exits 1 on a miss that is not listed. Then the same with `--schematic` (the comparison's reference: its bits and clock phase judged, its swings reported) |
| `make view` | `python -m etile.view`: each built cell and its abutment arrays to PNG in `build/view/` (KLayout's LayoutView, the kit's `sg13g2.lyp`) |
| `make test` | `pytest -n $(nproc) --dist loadgroup` over `tests/` |
| `make unmet` | print the unmet list, grouped under headings |
| `make clean` | remove `build/` |

GDS, extraction output and waveforms stay in `build/` (never committed).

## Where to look

`make <cell>` leaves everything of a build in its run folder
`build/main-<cell>/` (under `ETILE_BUILD` when set):

| what | file |
|---|---|
| the cell's layout | `<cell>.gds`, top cell `<cell>`, with the template outline on prBoundary 189/0. Not `<cell>_magic.gds` (Magic's raw output, without the outline) and not the arrays below |
| the abutment array | `<cell>_array.gds`, top `<cell>_array`: the cell 3 wide, 2 rows, the second row mirrored; `python -m etile.abut <gds>` judges whether its cells abut; `python -m etile.ties <gds>...` judges the substrate ties of this or any GDS |
| the cell beside each cell built before it | `<cell>_<other>_abut.gds`, top `<cell>_<other>_abut` (both orders; the other cell's own build is in `abut-<other>/`) |
| DRC marker database (the kit's deck) | `drc_<top>/<gds name>_<top>_full.lyrdb` for each of the three, with the deck's output in `drc_<top>/run_drc.log`: e.g. `drc_rpd_ef/rpd_ef_rpd_ef_full.lyrdb`, `drc_rpd_ef_array/rpd_ef_array_rpd_ef_array_full.lyrdb`. `klayout build/main-<cell>/<cell>.gds -l <the kit's sg13g2.lyp> -m <the .lyrdb>` opens the layout with the markers |
| LVS, the kit's KLayout deck | `lvs/klayout/<cell>.lvsdb` and `lvs/klayout/<cell>.log` (the cell alone), `lvs/klayout_ports/<cell>__ports.lvsdb` and `.log` (the port-order wrapper), each with the deck's output in `run_lvs.out`; the wrapper's inputs in `lvs/klayout_ports_in/` |
| LVS, netgen | `lvs/netgen/cell.report` (Magic's extraction against the schematic) and `lvs/netgen/ports.report` (port order), netgen's output in `cell.out` and `ports.out` |
| extracted netlists | `<cell>_pex.spice` (with parasitics, simulated) and `<cell>_lvs.spice` (for netgen) |
| the LEF regenerated | `<cell>.lef` (compared with `cells/<cell>/<cell>.lef`); `python -m etile.pins <lef>...` judges each pin's DIRECTION and USE; `python -m etile.stripes <lef>...` each signal pin's stripe and each pair's distance |

The pictures: `make view` (`python -m etile.view [cells...]`) draws each
built cell's `<cell>.gds` and every array GDS beside it to
`build/view/<top>.png`, 1600 px wide, with the kit's layer properties
(`libs.tech/klayout/tech/sg13g2.lyp`) on a black background; a cell not
built yet stops it with one line naming the missing GDS.

The report of each cell, with every step's verdict, is
`cells/<cell>/<cell>.report.md` (committed), or `<folder>/<cell>.report.md`
with `python -m etile build --views <folder> <cell>`; a build with a failed
step writes it into `build/main-<cell>/<cell>.report.md` instead and names it
in its last line. Under `make test` the shared builds and sign-offs are in
`build/ci-shared-<run>/` (`build-<cell>/`, `signoff-<cell>/`,
`fault-<cell>-<fault>/`), the simulations in `build/<run name>-<corner>-gw<n>/`.

## CI's time

The tests share one build of each cell per test run (`etile/shared.py`):
the first test, on whichever pytest-xdist worker, that needs a cell's layout
and extraction (`shared.built`), its sign-off (`shared.signed`) or one of its
planted-fault runs (`shared.fault`) computes it under a file lock in
`build/ci-shared-<run>/` (made by `tests/conftest.py` on the controller before
the workers start); every other test waits for the lock and reads the
stored result. A result that could not be made is stored as its error and
every later caller fails with it. What is shared is read only: a test that
damages or patches a cell works on a copy (`flow.patched_copy`,
`drc.damage_spacing`). `tests/test_shared.py` checks that two processes
compute a key once and read the same result, that a failure is stored and
returned to the next caller, and that a missing folder or a garbled stored
result is an error. The tests that read a cell's sign-off share its xdist
group, so no worker waits long on another's lock.

What changed, counted from the tests' code: at 151130f one CI run laid out
and extracted the repository's cells 22 times (four sign-offs and their six
abutment partners, the layout, spacing (four), study (two), sweep, stage,
stream and report tests, and the report test's partner) and signed rpd_ef
off twice (the report test ran `python -m etile build` again); the sweep
simulated fpd_ef's sign-off benches a second time. Since 1a60195 each
cell is built once and signed off once, the planted-fault runs are shared
by their test and the report test, and the report test checks every cell's
report, not only rpd_ef's (the Ctrl-C test still starts `python -m etile
build fpd_ef` twice and stops it; the other command-line tests stop before
any build). Builds were the cheap part (3 s for rpd_ef);
the cost of a cell is its simulations, DRC and LVS runs.

| run | commit | cores | tests | time |
|---|---|---|---|---|
| `.ci/run`, fresh clone, empty HOME, `taskset -c 0,1`, other jobs on cores 2-7 | 151130f (before) | 2 | 563 passed | 15.3 min |
| the same, nothing else running | 151130f (before) | 2 | 563 passed | 16.1 min |
| the same, nothing else running | 360d99d (shared builds; tests reading fpd_ef's sign-off still in groups of their own) | 2 | 672 passed | 16.4 min |
| the same, nothing else running | 1a60195 (after) | 2 | 676 passed | 14.6 min |
| `pytest -n 8 --dist loadgroup --durations=0`, nothing else running | 151130f (before) | 8 | 563 passed | 4.8 min wall, 28.7 min user CPU |
| the same | 1a60195 (after) | 8 | 676 passed | 4.5 min wall, 27.7 min user CPU |
| `.ci/run`, fresh clone, empty HOME, nothing else running | 1c07c33 (one test more: a failing build through the command line) | 8 | 677 passed | 5.8 min |
| `.ci/run`, fresh clone, empty HOME, `taskset -c 0,1`, other jobs on cores 2-7 | dde69ee (ecl_dlatch, ecl_shift and their tests) | 2 | 974 passed, 1 failed (the Ctrl-C test: 21.7 s from SIGINT to exit, over its 10 s; a pool thread ran its next tool to the end; fixed at 1929c1a) | 23.4 min |
| `make test` (`pytest -n 8 --dist loadgroup`), a refactoring's builds on cores 6-7 | 68fdd35 | 8 | 975 passed | 13.4 min wall, 51.5 min user CPU |
| `.ci/run`, fresh clone, empty HOME, `taskset -c 0,1`, nothing else running | 5cb2596 (the same cells, the Ctrl-C fix) | 2 | 976 passed | 23.0 min |
| `make test`, nothing else running, the stream tests in one xdist group | a0cee67 (ecl_mux2 and its tests) | 8 | 1268 passed | 25.5 min wall, 77.8 min user CPU |
| the same, each cell's stream tests in an xdist group of their own | 89c1f0b | 8 | 1268 passed | 16.3 min wall, 73.8 min user CPU |
| `.ci/run`, fresh clone, empty HOME, `taskset -c 0,1`, nothing else running | 120a3e1 (ecl_mux2; the same code as 89c1f0b) | 2 | 1268 passed | 42.5 min |

(All on 2026-12-18 on this 8-core machine; the limit is the specification's
limits.ci_minutes_max. The same commit's two-core time varied by about a
minute between runs.) At 360d99d the layout and sweep tests, which read
fpd_ef's shared sign-off, ran in xdist groups of their own: on two workers
one of them waited on the other's lock, a core idle; in fpd_ef's group since
1a60195 they do not. The 113 tests the same change added (pictures, the
power read from waveform files, Ctrl-C and the other one-line errors, the
specification's keys, the merge, the shared folder, the grouped list) take
about 1.0 min of the two-core run (their share of the 8-core run's summed
test durations).

**With ecl_dlatch and ecl_shift** (issue 13): the two-core run went from
14.6 to 23.0 min (the two cells' sign-offs, faults and damage, DRC
abutting up to five earlier cells, ecl_dlatch's bit stream and timing, the
L3 study's runs, and the rest of their tests), inside
limits.ci_minutes_max. The split between the two cells was not measured.
The tests of both bit streams then shared one xdist group (each cell's
has its own since 8c96c9e), so they ran one after another on one worker:
`pytest tests/test_stream.py -n 4` alone took
8.6 min (2026-12-18, at d8926e9 with its listed-miss rows not yet
committed), most of the 8-core run's 13.4 min; on two cores the other
worker's share is the longer one.

**With ecl_mux2** (issue 14): the two-core run went from 23.0 to 42.5 min,
inside limits.ci_minutes_max (60 min) with 17.5 min to spare. What the
cell added: its sign-off with DRC abutting four earlier cells (and
bias_mirror's and ecl_shift's with it), its damage and planted fault (the
fault's run now includes the copy's extracted bit stream, as does ecl_buf's
fault), its bit stream (254 output bits at 40 and 10 Gb/s, typ and slow,
extracted and schematic, and a planted copy) and its timing; the summed
user CPU of the 8-core run went from 51.5 to 73.8 min. The split between
these parts was not measured. The 8-core run had been bounded by the one
xdist group that held every stream test (25.5 min wall, most of it one
worker running the three cells' streams one after another); since 8c96c9e
each cell's stream tests have a group of their own (16.3 min). On two
cores the bound is the summed work, not one group.

**Per-cell cost** before ecl_dlatch (each cell's share of the summed test durations of the
8-core run at 1a60195, times the two-core run's 14.6 min; the study split
between fpd_ef and rpd_ef, the sweep counted to fpd_ef, the stage and level
studies to ecl_buf):

| part | two-core minutes |
|---|---|
| ecl_buf (logic: sign-off, faults, damage, stream, stage, levels) | 5.1 |
| fpd_ef (no logic, with the sweep and half the study) | 2.7 |
| bias_mirror (no logic; DRC abutting three cells) | 2.3 |
| rpd_ef (no logic, with half the study) | 1.8 |
| everything else (LVS probes, errors, pictures, power, units) | 2.7 |

**Projection** (made at 1a60195, before ecl_dlatch; the two cells since
added 8.4 min to the two-core run, against the 7.7 min it assumed for
ecl_dlatch alone) for every design the specification lists, on two cores,
from those figures and stated assumptions (not measured): no-logic cells
(fpd_ef, rpd_ef, bias_mirror, apd_cc_ef taken as fpd_ef) 9.5 min; logic
cells as ecl_buf (ecl_buf, ecl_mux2, ecl_xor2, cmos2ecl, ecl2cmos, lvds_out)
5.1 min each, 30.6 min; the two sequential cells (ecl_dlatch, ecl_dff)
assumed 1.5 times ecl_buf, 15.3 min; the DRC of each cell abutting every
earlier cell grows with the square of the cell count (6 pair arrays now, 66
at twelve cells; one kit DRC run took 15.5 to 24 s here, most of it the
deck's own start), about 9 min more; the fixed part 2.7 min. That is about
67 min for the cells alone, over limits.ci_minutes_max on two cores. The
macro (prbs_gen and ser4, their extracted bit stream at typ and slow) is not
estimated: its netlist is many times ecl_buf's stream deck of six
instances, whose tests alone take about 2.2 min of the two-core run. The
routed block adds little by the notes' run times (OpenROAD 1.7 s, merge 2 s,
kit DRC 21 s, kit LVS 6 s on two cores). On this machine's eight cores the
run is about 3.2 times shorter (4.5 against 14.6 min), so the cells would
take about 21 min, plus the macro's streams. On two cores the list does not
fit as the tests stand: what would bring it down is fewer tool starts (one
kit DRC run per cell over a sheet holding the cell, its array and its
abutment arrays side by side, instead of one run each), not fewer checks.
That is not built yet; CI's own time is judged against
limits.ci_minutes_max at the end of every run (`etile/citime.py`).

## Repository

| path | what |
|---|---|
| `etile/` | one module per flow step: `spec`, `kit`, `template`, `devices` (PCells through `klayout -zz`), `magic` (tech copy and patch, runner), `cell` (cell driver: Magic Tcl, boundary, abutment arrays), `abut` (whether an array's cells abut, from their outlines), `drc` (the kit's deck run and its report counted; `LAYERS`, every layer the cells draw with the deck's rule that a planted error on it must raise), `extract`, `lvs_klayout`, `lvs_netgen`, `damage_sch`, `netlist` (netlists for ngspice, sense sources) and `sim` (what every bench shares), `lef`, `pins` (each LEF pin's DIRECTION and USE against the template's rails, the Verilog model and the schematic), `stripes` (each signal pin's Metal2 stripe and each differential pair against the template), `nokitcell`, `flow` (every step on one cell, the report, the build's summary line), `shared` (one build, sign-off and planted-fault run of each cell per test run, shared by the tests), `view` (pictures), `study` (fig.fpd_vs_rpd), `sweep` (proof.ir2_ir1_sweep), `stream` (a logic cell's bit stream against its model, clocked where its bench names clock pins), `stage` (stage delay, input capacitance, the kit's Liberty and fig.kit_compare), `timing` (a latch's clock-to-Q, D-to-Q, setup and hold, and its fig.kit_compare), `case` (a latch's case from ideal sources and expected bits: the shared case c-dlatch-swing), `unmet`, `citime` |
| `cells/<cell>/` | side by side: the cell's source `<cell>.py` (sizes and sizing reasoning, placement, wiring), its hand-written schematic `<cell>.spice`, its bench `<cell>_bench.py`, its LEF `<cell>.lef` and its report `<cell>.report.md`, and its Verilog model `<cell>.v` where it has logic; `cells/ecl_buf/ecl_buf_levels.py` is the L2 level study, `cells/ecl_shift/ecl_shift_levels.py` the L3 study |
| `tech/` | `ihp-sg13g2-magic.patch` (corrections applied to a copy of the kit's Magic tech, each changed line's reason in its header) and `netgen_setup.tcl` (sources the kit's netgen setup, then makes Nx count) |
| `tests/` | the gates; `tests/cases/` holds inputs the project wrote (fault patches, trimmed and truncated reports), `tests/fixtures/` files taken from elsewhere (`c-dlatch-swing/`, the shared case, byte for byte; `c-abut-gap/`, the shared case's README byte for byte and the SHA-256 of its three GDS, which are not committed, as the project commits no GDS: the test reads them from `../shared/cases/c-abut-gap/` and fails without them; `c-drc-layers/`, the same for the shared case's six GDS, read from `../shared/cases/c-drc-layers/`; `c-lef-direction/` and `c-pair-tracks/`, the shared cases, byte for byte) |
| `unmet.yaml` | the one list of what the specification asks for and is not built or met |

## Template

All numbers in um; each cell's origin is its lower left corner.

- **Tile column width**: read at build time from the kit's IO LEF
  (specification section process.io_lef), the SIZE of the macro named in
  section process.io_pad_cell (`etile.template.column_width()`); never typed.
  A LEF without that macro, or a kit named `nokit`, stops with an error
  naming it. With the installed kit,
  `python3 -c 'from etile import template; print(template.pad_size())'`
  printed `(80.0, 180.0)` (width, height of sg13g2_IOPadAnalog) on 2026-12-17.
- **Tile height**: the pad cell's height, read from the same LEF SIZE (180.0
  in the run above). A tile holds 8 rows of 20.16 (161.28); the 18.72 left at
  its top is kept for the column's TopMetal2 strap connections, which are not
  drawn yet (no tile is built in this issue).
- **Rows**: height 20.16 (= 42 x 0.48 = 48 x 0.42, on both the Metal1/3/5
  and Metal2/4 track pitches); cell widths are multiples of the 0.48 site.
  A tile is a column of rows; rows alternate R0 and MX so that each
  TopMetal1 rail is shared by two rows.
- **VCC and VEE on the thick top metals**: in a cell, VEE is a TopMetal1 rail
  2.40 wide centred on the bottom edge and VCC a TopMetal1 rail 2.40 wide
  centred on the top edge, each over the full cell width, reached from
  Metal1 by via stacks centred 0.55 inside the edge. TopMetal2 carries the
  vertical VCC/VEE straps of a tile column (block level, not in the leaf cells).
- **VT and bias**: VT on its own horizontal Metal3 track, 0.50 wide, centred
  at y = 17.22, over the full cell width so it joins along a row. The bias
  track VB on its own horizontal Metal3 track, 0.50 wide, centred at
  y = 18.06 (43 x 0.42), over the full cell width, in every cell with a
  tail (ecl_buf) and in bias_mirror, which drives it; its LEF pin is a
  POWER-use pin, a secondary supply of the block, as VT's. Every other cell
  keeps the band y 17.81 to 18.31 free of Metal3, so that the block's VB
  stripe can cross it. The step `template.bias_band` of each sign-off
  checks both (a test plants a Metal3 square in the band of a cell without
  VB, and a cut across the track of a cell with it; each is caught).
- **Signal pins**: each signal pin one Metal2 vertical stripe 0.30 wide on a
  Metal2 track (x = 0.24 + k x 0.48), kept at least 1.5 from the row edges;
  a differential signal is a pair of such stripes side by side, three tracks
  apart (two 0.30 stripes on neighbouring tracks would leave 0.18, below
  rule M2.b's 0.21), so that a router takes the two legs out of the cell
  together. A pair is named by its true leg P and its complement P + "N"
  (A/AN, D/DN, CLK/CLKN, D0/D0N, D1/D1N, S/SN, Q/QN, Y/YN). Every pair of
  every built cell holds it: ecl_buf's and ecl_shift's A/AN and Y/YN,
  ecl_dlatch's CLK/CLKN, D/DN and Q/QN, ecl_mux2's S/SN, D1/D1N, Y/YN and
  D0/D0N; the sign-off step `lef.stripes` judges it (see "Signal pin
  stripes and pairs"). fpd_ef is single-ended: a differential output is two fpd_ef side
  by side. The numbers are `etile.template.TEMPLATE` (`pin_w`, `pin_edge`,
  `pair_tracks`).
- **Substrate ties**: ptap1 0.78 x 0.78 (its pSD box y 0.30 to 1.14) under
  the VEE rail, at both ends of every cell and evenly between, each tied to
  VEE by its via stack. The tie pitch is 20 (`TEMPLATE.tie_pitch`, the value
  of the kit's LU.b): neighbouring ties' centres at most 20 apart, and a
  cell's first and last tie at most 10 from its edges, so that cells
  abutted in any order keep the pitch across the seam. The kit's deck does
  not check this in these cells (its LU.b measures from the N+ Activ of
  FETs); the sign-off's tie steps do (see "Substrate ties: the pitch the
  kit's deck does not check"). No ntap1 is needed by the cells built so far
  (the npn13G2 collector wells are the PCell's own).
- **Seal to the pad edge**: a tile column's edges are the pad cell's edges
  (no gap: columns abut as the pads do). Inside it, every device keeps 0.60
  from its cell's left and right edges, so no device lies closer than 0.60
  to the column edge.

### Supplies and VT

VEE = 0 V (the substrate), VT = 1.3 V, VCC = 3.3 V (VCC - VT = 2.0 V;
"A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits", section III, used 2.1 V). VCC is the pad ring's IOVDD value. VT sits
0.1 V above the 1.2 V core rail on a rail of its own: at 1.2 V, Q1's DC VCE
at the slow corner (X high) was 0.33 V, below the 0.4 V from which the kit's
npn13G2 model library states the model valid (its header, "Valid range for
model").
At the slow corner every rail above VEE is scaled by the specification's
supply_scale. The DC VCE of every npn13G2 of fpd_ef and rpd_ef at typ and
slow, with X held high and low, each within the specification's
limits.vce_dc_max_v:

Run: `make fpd_ef` and `make rpd_ef`, 2026-12-17 21:06 UTC, commit b5b75ec
(ngspice 45 on the Magic-extracted netlists; the hand-written schematics
give the same DC values).

| corner | X | fpd_ef Q1 (V) | fpd_ef Q2 (V) | fpd_ef D1 (V) | rpd_ef Q1 (V) |
|---|---|---|---|---|---|
| typ | high | 0.568 | 1.121 | 0.815 | 0.876 |
| typ | low | 0.967 | 0.725 | 0.815 | 1.253 |
| slow | high | 0.429 | 1.096 | 0.727 | 0.806 |
| slow | low | 0.808 | 0.720 | 0.727 | 1.160 |

The largest is rpd_ef's Q1 at 1.253 V (typ, X low); the least is fpd_ef's
Q1 at 0.429 V (slow, X high), whose base-collector voltage is the drop across
R1. These are DC values: over the transient fpd_ef's Q1 dips below 0.4 V on
each rising edge (see "Transient VCE").

### Logic levels

The library's one choice for its current-mode cells, made with ecl_buf
(the SG13G2 toolchain notes, section 7, give the ways out it was chosen
among), and for the lower gate of its series-gated cells, made with
ecl_dlatch (section 8; "The lower level L3" below). Three levels, named by
where they are made:

| level | where | high | low | at typ (V) | at slow (V) |
|---|---|---|---|---|---|
| L1, collector level | the load nodes inside a cell (ecl_buf's OP, ON) | VCC | VCC - the swing | 3.300 / 2.916 | 3.134 / 2.783 |
| L2, follower level | every logic cell's data inputs and outputs (ecl_buf's A, AN, Y, YN; ecl_dlatch's D, DN, Q, QN; ecl_mux2's D0, D0N, D1, D1N, Y, YN) | L1 high - VBE | L1 low - VBE | 2.419 / 2.039 | 2.309 / 1.962 |
| L3, gate level | ecl_shift's outputs Y, YN, and the clock and select inputs of the series-gated cells (ecl_dlatch's CLK, CLKN; ecl_mux2's S, SN) | L2 high - VBE | L2 low - VBE | 1.554 / 1.175 | 1.516 / 1.171 |

(The L1 and L2 figures are ecl_buf's own nodes in the DC test below, driven
by an ecl_buf; the stated L2 levels the benches drive are 2.42 / 2.03 V at
typ and 2.30 / 1.96 V at slow, `STATED_LEVELS_V` in
`cells/ecl_buf/ecl_buf_bench.py`, and each output leg must come within 30 mV
of them at both corners: the gate `sim.levels`.)

Which outputs may drive which inputs:

- an L2 output (ecl_buf's Y, YN, ecl_dlatch's Q, QN, ecl_mux2's Y, YN)
  drives L2 inputs: ecl_buf's A, AN, ecl_dlatch's D, DN, ecl_mux2's D0,
  D0N, D1, D1N, ecl_shift's A, AN, and the data
  inputs of every later logic cell, which keep the same input stage (a
  cascoded pair on follower-level inputs);
- an L3 output (ecl_shift's Y, YN, and only those) drives one L3 input: the
  clock of ecl_dlatch, the select of ecl_mux2, and the clock and select
  inputs of the later series-gated cells (ecl_dff, ecl_xor2). An L2 output on an L3
  input, or L3 on an L2 input, is not characterised and not part of the
  library (the pair it drives would saturate, or its tail would);
- L1 appears at no pin of a built cell; fpd_ef's and rpd_ef's X take L1 (a
  CML load hanging from VCC, their stated input), and their OUT drives the
  pad. An L2 signal on X, or fpd_ef's OUT on a logic input, is not
  characterised and not part of the library.

Swing: stated **300 mV single-ended on each leg and 600 mV differential**
(Y - YN), at typ and slow, in the DC test and over the transient (eye and
settled). ecl_buf delivers 380 mV single-ended, 760 mV differential at typ
and 346 / 693 mV at slow (DC, extracted). The stated single-ended swing is
not below the specification's limits.swing_pad_single_ended_min_mv.

**What does not hold.** The DC tests and each cell's own transient bench
reach the stated swing. Sampled at the centre of each bit in a bit stream
(the per-leg measure 2 (v - mid), mid the middle of the stated levels), it
is not reached everywhere, and each such sample is a listed miss
(`miss.stream.*`, `miss.case.*`):
- **ecl_dlatch clocked as the serialiser clocks it does not hold it at
  either corner.** Every leg loses most of its swing after each clock edge.
  The shared case c-dlatch-swing (ideal sources, 20 Gb/s) leaves each leg
  64 / 66 mV at typ and 141 / 144 mV at slow. Its own stream leaves each
  leg 41 to 156 mV. Why, and why it is not mended here: "ecl_dlatch's
  model, bit stream and timing" below. A serialiser built from this latch
  does not have the stated swing on its latches' outputs.
- ecl_buf's own stream misses it at slow, 10 Gb/s (278.2 mV a leg) and at
  typ, 40 Gb/s (268.0 mV). Its followers ring after an edge.
- ecl_mux2's stream misses it at typ and slow (its section).

**The way out: a cascode.** A pair driven by followers has its off device
at VBE(follower) + VBE(pair), above limits.vce_dc_max_v at any supply (the
notes, section 7). ecl_buf puts a cascode (npn13G2, base on VCC) on each pair
collector: the pair's collectors then sit one VBE below VCC whatever the
load, the off pair device at about 1.26 V (typ), and the cascode's own VCE
is one VBE minus the swing (0.55 V typ, 0.51 V slow), which is why the swing
is kept near 0.38 V. What it costs, from `make levels`
(`cells/ecl_buf/ecl_buf_levels.py`: hand-written schematics, kit models, no
layout; the stage delay from a ring of five stages with one inversion, the
DC VCE from the middle stage of a chain of three driven at the scheme's own
levels; each variant at the same 2 mA tail from bias_mirror's schematic and
the same resistors):

Run: `make levels`, 2026-12-18, commit 13eeaf5 (the delays and VCE as in its first run at ae2b73f; the power per stage now the
specification's, section definitions.power, with the current the stages sink into VT beside it):

| variant | corner | stage delay (ps) | delay / cascode | power per stage = VCC x I(VCC) (mW) | sunk into VT per stage (mA) | largest DC VCE (V) | device (state) | within limits.vce_dc_max_v (1.6 V) |
|---|---|---|---|---|---|---|---|---|
| (a) cascode | typ | 3.50 | 1.00 | 14.376 | 2.352 | 1.260 | QAN, A high | yes |
| (b) no cascode | typ | 2.54 | 0.72 | 14.572 | 2.411 | 1.797 | QAN, A high | no |
| (c) CML, no followers | typ | 2.08 | 0.59 | 6.970 | -0.000 | 2.091 | QT, A high | no |
| (a) cascode | slow | 5.09 | 1.00 | 12.855 | 2.410 | 1.207 | QT, A high | yes |
| (b) no cascode | slow | 3.51 | 0.69 | 12.960 | 2.443 | 1.678 | QAN, A high | no |
| (c) CML, no followers | slow | 3.00 | 0.59 | 5.543 | -0.000 | 2.012 | QT, A high | no |

The pair without cascode has 27 % less delay at typ (the cascode costs 38 %
more delay at typ and 45 % at slow, against the notes' "about 35 %") but
puts the off pair device at 1.80 V (typ). CML without followers (inputs at
L1) is faster still, but with this tail its QT sits at 2.09 V: the pair's
emitters follow the inputs up to one VBE below VCC (the notes' 1.10 V for
a direct-coupled CML latch was measured on another arrangement, not this
one). The third way the notes name, a larger Nx, lowers each VBE by about
26 mV times ln(Nx ratio): taking 0.2 V off two VBEs needs an Nx ratio of
about 47 (arithmetic on the notes' figure; not simulated).

DC VCE of every npn13G2 of ecl_buf when driven by an ecl_buf, A high and A
low, typ and slow, each within limits.vce_dc_max_v (run: `make ecl_buf`,
2026-12-17, commit ae2b73f, extracted netlist; the schematic gives the same values to the
digits shown):

| corner | A | A / AN in (V) | Y / YN (V) | OP / ON (V) | TE / VB (V) | tail (mA) | I_EF Y / YN (mA) | VCE QT / QA / QAN / QCA / QCAN (V) | VCE Q1 / Q2 / D1 on Y (V) | VCE Q1 / Q2 / D1 on YN (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | high | 2.419 / 2.039 | 2.419 / 2.039 | 3.300 / 2.916 | 1.494 / 1.179 | 2.0271 | 1.0047 / 0.9945 | 1.234 / 0.876 / 1.261 / 0.547 / 0.545 | 0.552 / 1.119 / 0.795 | 0.935 / 0.739 / 0.795 |
| typ | low | 2.039 / 2.419 | 2.039 / 2.419 | 2.916 / 3.300 | 1.494 / 1.179 | 2.0271 | 0.9945 / 1.0047 | 1.234 / 1.261 / 0.876 / 0.545 / 0.547 | 0.935 / 0.739 / 0.795 | 0.552 / 1.119 / 0.795 |
| slow | high | 2.308 / 1.962 | 2.309 / 1.962 | 3.134 / 2.783 | 1.448 / 1.098 | 1.7236 | 1.0777 / 1.0689 | 1.206 / 0.823 / 1.173 / 0.513 / 0.514 | 0.448 / 1.074 / 0.702 | 0.797 / 0.727 / 0.702 |
| slow | low | 1.962 / 2.308 | 1.962 / 2.309 | 2.783 / 3.134 | 1.448 / 1.098 | 1.7236 | 1.0689 / 1.0777 | 1.206 / 1.173 / 0.823 / 0.514 / 0.513 | 0.797 / 0.727 / 0.702 | 0.448 / 1.074 / 0.702 |

| corner | DC swing Y / YN (mV) | differential (mV) | stated single-ended / differential (mV) |
|---|---|---|---|
| typ | 379.7 / 379.7 | 759.5 | 300 / 600 |
| slow | 346.4 / 346.4 | 692.8 | 300 / 600 |

The largest is the off pair device (QAN with A high, QA with A low) at
1.261 V (typ); the least the follower Q1 on the high leg at 0.448 V (slow),
whose base-collector voltage is the drop on R1, as in fpd_ef. bias_mirror's
(next section) are QR at 0.92 V and each tail at 1.24 V or below.

### The lower level L3

The clock and select inputs of a series-gated cell sit on the lower pair of
its stack, under the data pairs; they need a level one VBE below L2 (the
SG13G2 toolchain notes, section 8). The library makes it in a cell of its
own, **ecl_shift** (`cells/ecl_shift/`): on each leg a diode-connected
npn13G2 from an L2 output down to the L3 net and an npn13G2 sink on the
bias track with its emitter resistor RS (about 0.67 mA at typ, 0.60 mA at
slow; a third of a tail, not the library's one-to-one tail). It is the
notes' way (b), the diode below the driving buffer's FPD output, moved out
of the buffer into a cell of its own: ecl_buf stays as signed off, and any
L2 output (ecl_buf's Y, YN, ecl_dlatch's Q, QN) can feed a shifter.

- **Levels**: L3 high / low 1.554 / 1.175 V at typ and 1.516 / 1.171 V at
  slow, ecl_shift driven by an ecl_buf (its bench's DC test, hand-written
  schematic, `python -m etile.sim ecl_shift`, 2026-12-18, at commit
  585beb9 with RS l 1.6u, as committed); stated as
  1.55 / 1.18 V and 1.52 / 1.17 V, each leg within 30 mV (`sim.levels` of
  ecl_shift's sign-off); the swing passes through unchanged (379 mV a leg
  at typ, 345 mV at slow, DC).
- **Which outputs drive it**: only ecl_shift's Y, YN (above, "Which outputs
  may drive which inputs"). ecl_buf does not offer L3, and no variant of it
  is built. **ecl_shift's stated fan-out is one clock or select input**
  (10 fF: one ecl_dlatch CLK input took 8.71 fF at slow): its sink alone
  pulls a leg down (the diode turns off), and into that load at
  sdc.serial_rate_gbps its eye is 609.2 mV differential at slow, extracted
  (`make all`, 2026-12-18, commit 596cfe1), against the stated 600 mV. A serialiser gives each clocked cell its own
  ecl_shift (19.20 um wide) on the clock buffer's L2 net. Into four latch
  clock inputs the latch still latches (the study below) but the shifter's
  own eye is below the stated swing; that load is not part of the library.
- **Serialiser clocking: half rate.** For sdc.serial_rate_gbps (40 Gb/s)
  the last 2:1 stage of the 4:1 serialiser selects on both halves of a
  20 GHz clock, and the latches before it run at 20 Gb/s on that clock;
  the clock path carries 1 and 0 in turn at 40 Gb/s, which ecl_shift's
  transient pattern holds (its last five bits).
- **Power**: no device of ecl_shift is on its own VCC, so its power by the
  specification's definitions.power is 0 mW; its sinks' current (2 x 0.67 mA
  at typ) flows from the driving ecl_buf's followers through the diodes.
  The driver's FPD gives up most of it from its own pull-down: its VCC
  current rises by 0.254 mA (4.5117 against 4.2575 mA, with and without
  the shifter, typ, DC), 0.84 mW at VCC; the driving follower's Q1 keeps
  0.418 V at slow (0.448 V without the shifter).

DC VCE of every npn13G2 of ecl_dlatch, tail included, in every logic state
at typ and slow, driven by the library's own cells (D through an ecl_buf,
CLK through an ecl_buf and an ecl_shift, VB from bias_mirror; the hold
states set by their history: README "ecl_dlatch"), each within
limits.vce_dc_max_v (run: `make all`, 2026-12-18, sources of commit 596cfe1, extracted netlist;
the schematic's are the same within 3 mV; every column in
`cells/ecl_dlatch/ecl_dlatch.report.md`):

| corner | state | D / DN (V) | CLK / CLKN (V) | Q / QN (V) | OP / ON (V) | TE / TD / TH (V) | VB (V) | tail (mA) | I_EF Q / QN (mA) | VCE QT / QK / QKN (V) | VCE QD / QDN / QH / QHN (V) | VCE QCA / QCAN (V) | VCE Q1 / Q2 / D1 on Q (V) | VCE Q1 / Q2 / D1 on QN (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | track_d1 | 2.419 / 2.040 | 1.554 / 1.176 | 2.419 / 2.057 | 3.300 / 2.934 | 0.632 / 1.498 / 1.875 | 1.178 | 1.9359 | 1.0047 / 0.9949 | 0.384 / 0.866 / 1.243 | 0.876 / 1.260 / 0.498 / 0.882 | 0.560 / 0.542 | 0.552 / 1.119 / 0.795 | 0.917 / 0.757 / 0.795 |
| typ | track_d0 | 2.040 / 2.419 | 1.554 / 1.176 | 2.057 / 2.419 | 2.934 / 3.300 | 0.632 / 1.498 / 1.875 | 1.178 | 1.9359 | 0.9949 / 1.0047 | 0.384 / 0.866 / 1.243 | 1.260 / 0.876 / 0.882 / 0.498 | 0.542 / 0.560 | 0.917 / 0.757 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | hold_q1_d1 | 2.419 / 2.040 | 1.176 / 1.554 | 2.419 / 2.057 | 3.300 / 2.934 | 0.632 / 1.875 / 1.498 | 1.178 | 1.9359 | 1.0014 / 0.9949 | 0.384 / 1.243 / 0.866 | 0.498 / 0.865 / 0.876 / 1.243 | 0.560 / 0.559 | 0.552 / 1.119 / 0.795 | 0.917 / 0.757 / 0.795 |
| typ | hold_q1_d0 | 2.040 / 2.419 | 1.176 / 1.554 | 2.419 / 2.057 | 3.300 / 2.934 | 0.632 / 1.875 / 1.498 | 1.178 | 1.9359 | 1.0014 / 0.9949 | 0.384 / 1.243 / 0.866 | 0.498 / 0.854 / 0.876 / 1.231 | 0.560 / 0.571 | 0.552 / 1.119 / 0.795 | 0.917 / 0.757 / 0.795 |
| typ | hold_q0_d1 | 2.419 / 2.040 | 1.176 / 1.554 | 2.057 / 2.419 | 2.934 / 3.300 | 0.632 / 1.875 / 1.498 | 1.178 | 1.9359 | 0.9949 / 1.0014 | 0.384 / 1.243 / 0.866 | 0.854 / 0.498 / 1.231 / 0.876 | 0.571 / 0.560 | 0.917 / 0.757 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | hold_q0_d0 | 2.040 / 2.419 | 1.176 / 1.554 | 2.057 / 2.419 | 2.934 / 3.300 | 0.632 / 1.875 / 1.498 | 1.178 | 1.9359 | 0.9949 / 1.0014 | 0.384 / 1.243 / 0.866 | 0.865 / 0.498 / 1.243 / 0.876 | 0.559 / 0.560 | 0.917 / 0.757 / 0.795 | 0.552 / 1.119 / 0.795 |
| slow | track_d1 | 2.308 / 1.965 | 1.515 / 1.173 | 2.309 / 1.978 | 3.134 / 2.800 | 0.657 / 1.452 / 1.794 | 1.096 | 1.6521 | 1.0777 / 1.0693 | 0.426 / 0.795 / 1.136 | 0.823 / 1.170 / 0.481 / 0.829 | 0.525 / 0.512 | 0.448 / 1.074 / 0.702 | 0.781 / 0.743 / 0.702 |
| slow | track_d0 | 1.965 / 2.308 | 1.515 / 1.173 | 1.978 / 2.309 | 2.800 / 3.134 | 0.657 / 1.452 / 1.794 | 1.096 | 1.6521 | 1.0693 / 1.0777 | 0.426 / 0.795 / 1.136 | 1.170 / 0.823 / 0.829 / 0.481 | 0.512 / 0.525 | 0.781 / 0.743 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | hold_q1_d1 | 2.309 / 1.965 | 1.173 / 1.515 | 2.308 / 1.979 | 3.134 / 2.800 | 0.657 / 1.794 / 1.452 | 1.096 | 1.6520 | 1.0700 / 1.0693 | 0.426 / 1.136 / 0.795 | 0.481 / 0.815 / 0.823 / 1.156 | 0.525 / 0.525 | 0.448 / 1.073 / 0.702 | 0.781 / 0.744 / 0.702 |
| slow | hold_q1_d0 | 1.965 / 2.309 | 1.173 / 1.515 | 2.308 / 1.979 | 3.134 / 2.800 | 0.657 / 1.794 / 1.452 | 1.096 | 1.6520 | 1.0700 / 1.0693 | 0.426 / 1.136 / 0.795 | 0.481 / 0.795 / 0.823 / 1.137 | 0.525 / 0.545 | 0.448 / 1.073 / 0.702 | 0.781 / 0.744 / 0.702 |
| slow | hold_q0_d1 | 2.309 / 1.965 | 1.173 / 1.515 | 1.979 / 2.308 | 2.800 / 3.134 | 0.657 / 1.794 / 1.452 | 1.096 | 1.6520 | 1.0693 / 1.0700 | 0.426 / 1.136 / 0.795 | 0.795 / 0.481 / 1.137 / 0.823 | 0.545 / 0.525 | 0.781 / 0.744 / 0.702 | 0.448 / 1.073 / 0.702 |
| slow | hold_q0_d0 | 1.965 / 2.309 | 1.173 / 1.515 | 1.979 / 2.308 | 2.800 / 3.134 | 0.657 / 1.794 / 1.452 | 1.096 | 1.6520 | 1.0693 / 1.0700 | 0.426 / 1.136 / 0.795 | 0.815 / 0.481 / 1.156 / 0.823 | 0.525 / 0.525 | 0.781 / 0.744 / 0.702 | 0.448 / 1.073 / 0.702 |

The largest is the off data device QDN (QD) at 1.260 V, transparent, typ;
the hold pair's off device reaches 1.243 V. **The tail QT sits at
0.384 V DC at typ and 0.426 V at slow**, below the 0.4 V from which the
kit's npn13G2 model states itself valid at typ; its current is 1.9359 mA
against the stated 2.0 mA (-3.2 %) at typ and 1.6521 against 1.7 mA
(-2.8 %) at slow, within bias_mirror's stated 5 % (ecl_buf's tail, at
1.23 V, is 1.4 % above the stated current at typ). Over the transparent
transient (fig.vce_transient, the same run) QT ranges 0.372 to 0.398 V at
typ (below the model's stated least) and 0.411 to 0.439 V at slow (inside);
clocked at 20 GHz (the study below, schematic) it dips to 0.268 V at typ
and 0.325 V at slow. The stack adds up to the supply as the notes found:
the headroom the tail lacks is what L3 being one VBE below L2 costs.

ecl_mux2 is the same stack with S on the lower level: its table, every
npn13G2 in all eight states of S, D0 and D1 at typ and slow, is under
"ecl_mux2: the 2:1 multiplexer" (largest 1.259 V; the tail at 0.385 V DC
at typ and 0.427 V at slow).

**The choice, against the ways the notes measured** (`make levels`, its
second part `python cells/ecl_shift/ecl_shift_levels.py`, run on
2026-12-18 at commit 596cfe1: hand-written
schematics, kit models; an ecl_buf drives each variant's clock path into
the clock pins of one and of sdc.max_fanout ecl_dlatch, clocked at half of
sdc.serial_rate_gbps with D changing in the middle of the opaque half;
first latch's Q into sdc.max_fanout ecl_buf inputs; the DC columns from an
`op` with CLK and D high; the shift's power as the specification's
definitions.power, over the transient: VCC times the driver's current less
that of an identical unloaded ecl_buf, or the followers' own VCC current
for (a)):

| variant | corner | latches on the clock | L3 high / low (V) | tail DC VCE (V) | latch's I from VCC (mA) | tail least VCE, transient (V) | shift rise / fall (ps) | clock-to-Q (ps) | shift's power (mW, per latch) | largest DC VCE of the shift (V), device | within limits.vce_dc_max_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| (b) diode (ecl_shift as drawn: the choice) | typ | 1 | 1.554 / 1.180 | 0.388 | 4.1499 | 0.268 | 0.76 / 0.72 | 6.29 | 0.990 (0.990) | 1.234, QI | yes |
| (b) diode (ecl_shift as drawn: the choice) | typ | 4 | 1.553 / 1.181 | 0.389 | 4.1412 | 0.280 | 2.89 / 2.45 | 6.42 | 1.370 (0.343) | 1.235, QI | yes |
| (b) diode (ecl_shift as drawn: the choice) | slow | 1 | 1.516 / 1.182 | 0.435 | 3.9546 | 0.325 | 1.21 / 1.15 | 9.15 | 0.856 (0.856) | 1.209, QI | yes |
| (b) diode (ecl_shift as drawn: the choice) | slow | 4 | 1.514 / 1.188 | 0.437 | 3.9342 | 0.326 | 4.65 / 3.70 | 9.11 | 1.128 (0.282) | 1.210, QI | yes |
| (b) diode, sink at about half | typ | 1 | 1.580 / 1.205 | 0.413 | 4.1545 | 0.297 | 1.06 / 0.99 | 6.35 | 0.570 (0.570) | 1.238, QI | yes |
| (b) diode, sink at about half | typ | 4 | 1.579 / 1.207 | 0.413 | 4.1456 | 0.325 | 4.39 / 3.76 | 5.84 | 0.825 (0.206) | 1.239, QI | yes |
| (b) diode, sink at about half | slow | 1 | 1.548 / 1.214 | 0.466 | 3.9596 | 0.363 | 1.61 / 1.57 | 9.16 | 0.496 (0.496) | 1.213, QI | yes |
| (b) diode, sink at about half | slow | 4 | 1.545 / 1.219 | 0.466 | 3.9388 | 0.379 | 6.30 / 5.25 | 8.54 | 0.627 (0.157) | 1.213, QI | yes |
| (c) rppd drop instead of the diode | typ | 1 | 1.762 / 1.395 | 0.589 | 4.1711 | 0.405 | 6.31 / 5.70 | 5.58 | 0.870 (0.870) | 1.441, QI | yes |
| (c) rppd drop instead of the diode | typ | 4 | 1.753 / 1.399 | 0.582 | 4.1611 | 0.418 | does not latch: Q changed after 0 opening clock edges, not the 8 the data asks for | - | 0.885 (0.221) | 1.434, QI | yes |
| (c) rppd drop instead of the diode | slow | 1 | 1.662 / 1.340 | 0.576 | 3.9660 | 0.440 | 7.29 / 6.78 | 8.37 | 0.798 (0.798) | 1.354, QI | yes |
| (c) rppd drop instead of the diode | slow | 4 | 1.640 / 1.352 | 0.560 | 3.9438 | 0.441 | does not latch: Q changed after 0 opening clock edges, not the 8 the data asks for | - | 0.810 (0.202) | 1.336, QI | yes |
| (a) follower in each clocked cell | typ | 1 | 1.567 / 1.195 | 0.400 | 4.1520 | 0.288 | 0.80 / 0.73 | 6.36 | 4.409 (4.409) | 2.105, QFN | no |
| (a) follower in each clocked cell | typ | 4 | 1.568 / 1.198 | 0.403 | 4.1389 | 0.312 | 0.79 / 0.77 | 6.42 | 17.604 (4.401) | 2.102, QFN | no |
| (a) follower in each clocked cell | slow | 1 | 1.531 / 1.199 | 0.449 | 3.9561 | 0.347 | 1.24 / 1.15 | 9.10 | 3.696 (3.696) | 1.936, QFN | no |
| (a) follower in each clocked cell | slow | 4 | 1.531 / 1.206 | 0.456 | 3.9250 | 0.365 | 1.25 / 1.29 | 9.62 | 14.444 (3.611) | 1.929, QFN | no |

- (a), a follower per clock leg inside each clocked cell, is as fast as the
  diode at any fan-out but costs 4.4 mW a latch at typ, puts its follower
  at 2.1 V VCE (collector on VCC, emitter on L3), above
  limits.vce_dc_max_v, and its two followers and sinks would not fit
  ecl_dlatch into the 80 um column (the latch is 70.08 um without them).
- (c), an rppd drop instead of the diode, leaves the tail 0.59 V, but the
  drop's resistance and the clock inputs' capacitance slow the shift to
  6 to 7 ps into one latch, and into four the latch does not latch at
  20 GHz at either corner.
- (b), the diode, is the fastest for its power at both fan-outs. Its cost is
  the tail's headroom: 0.388 V DC at typ (the study's `op`; the sign-off's
  0.384 V). Halving the sink raises it to 0.413 V, but then ecl_shift's eye
  into one clock input at slow is 599.0 mV against the stated 600 mV (a
  scratch run of its bench, RS l 2.2u, 2026-12-18): the stated swing was
  kept, and the tail's headroom is reported, not gated (the specification
  bounds DC VCE from above only).

### Bias

bias_mirror (cells/bias_mirror/) is the reference: RREF (rppd, from VCC) into
QR, a diode-connected npn13G2 Nx = 1 with its emitter resistor RER (rppd, as
ecl_buf's RE); QR's base-emitter node is the bias track VB. Every tail of the
library is an npn13G2 Nx = 1 with its base on VB and an emitter resistor
equal to RER (ecl_buf's QT and RE), a one-to-one mirror.

- **Stated tail current: 2.0 mA at typ and 1.7 mA at slow, each tail within
  5 %** (`STATED_TAIL_MA`, `TAIL_TOL_REL` in
  `cells/bias_mirror/bias_mirror_bench.py`; the gates `sim.tail_current` of
  bias_mirror and of ecl_buf, whose bench drives VB from bias_mirror's
  schematic).
- **One bias_mirror per row**, at the row's left end (its VB track joins the
  row's tails; the block's VB stripe, like VT's, runs along it). It feeds
  **at most 9 tails**: the tails that fit along the rest of an 80 um row,
  one npn13G2 Nx = 1 (6.70 um) and its 0.60 gap each beside the 8.16 um
  mirror: floor((80 - 8.16) / 7.30) = 9 (a test recomputes it from the IO
  LEF, bias_mirror's LEF and the PCell). A row of ecl_buf (54.72 um) holds
  one ecl_buf and its mirror.
- Its DC test (it has no logic and no transient test): nine tails as
  ecl_buf's schematic draws its tail, collectors held at 1.5 V times the
  corner's supply scale (about where ecl_buf's pair emitters sit, 1.49 V at
  typ); state one_tail has tail 1 on and the others off (their emitter
  resistors end at VT's voltage, above VB), state max_tails all nine on.

Run: `make bias_mirror`, 2026-12-17, commit ae2b73f (extracted netlist):

| corner | state | I_REF (mA) | VB (V) | tail 1 (mA) | tail 9 (mA) | all tails (mA) | stated tail (mA) | VCE QR / tail 1 / tail 9 (V) |
|---|---|---|---|---|---|---|---|---|
| typ | one_tail | 2.0084 | 1.179 | 2.0316 | 0.0000 (off) | 2.0316 | 2 | 0.923 / 1.240 / 0.200 (off) |
| typ | max_tails | 2.0132 | 1.174 | 2.0011 | 2.0011 | 18.0098 | 2 | 0.922 / 1.244 / 1.244 |
| slow | one_tail | 1.7280 | 1.100 | 1.7309 | 0.0000 (off) | 1.7309 | 1.7 | 0.860 / 1.182 / 0.190 (off) |
| slow | max_tails | 1.7394 | 1.086 | 1.6626 | 1.6626 | 14.9633 | 1.7 | 0.856 / 1.192 / 1.192 |

From one tail to nine the tail current falls by 1.5 % at typ and 3.9 % at
slow (the tails' base currents through RREF); both stay within the stated
5 %. No beta helper: its extra VBE would raise QR's collector and add a
device to keep within limits.vce_dc_max_v.

## Cells and their benches

A cell is a folder `cells/<cell>/` and its name in the Makefile's `CELLS`
(in the specification's build order; a test checks the two agree). The
folder holds, side by side:

- `<cell>.py`: NAME, PORTS, SIZES (the one sizing dict, with the sizing
  reasoning), `devices()` and `plan()` (see `etile/cell.py`);
- `<cell>.spice`: the hand-written schematic both LVS tools compare with;
- `<cell>_bench.py`: what is particular to the cell's simulations: how its
  devices are found in any netlist by their connections (`roles`), where
  currents are sensed (`SENSE`), its input levels, the DC quantities it
  measures (`dc_lets`), the figures it states (`STATED_SWING_PAD_MV`, its
  current), the DC verdicts that gate (`dc_judges`), its report table, and
  the planted faults of the specification that target it (`FAULTS`, with
  the patches in `tests/cases/<cell>/`, or `NO_FAULTS` saying why none do);
- `<cell>.lef` and `<cell>.report.md`, written by `make <cell>`;
- in `tests/cases/<cell>/`: the layout damage patches (one contact removed,
  inner node cut, a device's l each side of netgen's tolerance; a cell with
  a differential input also the two legs of its input pair swapped) and a
  control patch; the real figure pair (`figures.extracted.json`,
  `figures.schematic.json`) that the comparison's tests damage.

A bench may also say (each optional; `cells/ecl_buf/ecl_buf_bench.py`,
`cells/bias_mirror/bias_mirror_bench.py`, `cells/ecl_dlatch/ecl_dlatch_bench.py`
and `cells/ecl_mux2/ecl_mux2_bench.py` use them):

- `INPUT_N`, `OUTPUT_N`, `LEG_NAMES`: a differential cell. The complement
  input is driven with the complement, the complement output carries the
  same load; each leg is measured (the complement against the inverted
  pattern) and so is their difference;
- `STATES` and `dc_drive(r, conv, nets, corner)`: DC states other than the
  input held high and low, and how each is set (ecl_buf: through a driving
  ecl_buf; bias_mirror: one tail or nine);
- `support(corner, rails)`: the library's circuits around the cell in every
  deck (ecl_buf: bias_mirror's schematic on VB, from a VCC source of its own
  so that the cell's power is its own);
- `input_levels(rails, corner)`: levels stated per corner;
- `TRAN = False` with `NO_TRAN` (why): a cell with no transient test;
- `RATE_GBPS`, `LOAD`, `tran_judges()`: the transient's rate, load and
  verdicts, where they are not the output stages' (10 Gb/s, the pad).
- a state set by its history (`etile.sim.History` in place of the state's
  control lines in `dc_drive`), where the cell has more than one DC
  solution (ecl_dlatch holding), and `dc_state_check(state, values,
  corner)`: a state that lands in another solution is an error;
- `CLOCK`, `CLOCK_N`, `CLOCK_DRIVER`, `DATA_DRIVER`, `FANOUT_CELL`,
  `TRANSPARENT` in the bench's bit-stream section: a clocked cell's pins
  and the library cells around it in its stream (ecl_dlatch); with
  `INPUT2`, `INPUT2_N` and `SELECT_HIGH` in place of `TRANSPARENT`, a 2:1
  multiplexer whose select is the clock (ecl_mux2);
- `tran_drive(...)`: more sources in the transient than the input's
  pattern (ecl_mux2: the unselected data pair).

The series-gated benches (ecl_dlatch, ecl_mux2) share, in `etile/sim.py`:
the library cells around the cell (`lower_level_support`: the select or
clock through an ecl_buf and an ecl_shift, bias_mirror on VB, each on
rails of its own; `data_driver`), the roles of a series-gated circuit
(`series_gated_roles`), the stated L2 figures (`buffer_figures`,
`stated_input_levels`), and `StateTable`: the gates and report tables
over a table of DC states (levels, the least swing over every pair of
states, the tail current, the VCE of every npn13G2), each bench assigning
the judges it takes by name. Their layouts share the series gate's drawing
(`series_gate_*` in `etile/cell.py`); each cell file keeps the lines its
damage patches reach.

`etile/sim.py` keeps what every bench shares: the corners and rails, the
ngspice runner, the transient into the pad or a capacitor, the waveform
measures (swing, delays, 20-80 % times, overshoot, ringing, each npn13G2's
VCE extremes, each rail's mean current, the current sunk into VT and the
cell's power), the judges and the extracted-against-schematic comparison. A new cell needs only its folder
and its name in `CELLS`: `make <cell>` and every generic test (sign-off
steps, the bias band, DRC with each earlier cell abutting, schematic-side
LVS damage taken from its own devices and its first two ports, layout
damage, spacing damage, LEF damage) pick it up.

**Power.** Every power the project reports is the specification's (section
definitions.power): VCC times the mean current into the cell from its VCC
source over the stated pattern. The current a cell sinks into VT is drawn
from VCC and is not credited back; it is reported beside the power as a
positive current ("sunk into VT"). One function does the arithmetic,
`etile.sim.power_drawn`, for the benches, the study, the sweep, the stage
study and the level study; it refuses a run in which VCC delivers no
current, VT does not lie between VEE and VCC, or more than 1e-5 mA flows out
of VT into the cell. Until commit 151130f the reports credited VT's current
back (VCC x I(VCC) + VT x I(VT), I(VT) negative), which put them 21 %
(ecl_buf) to 39 % (fpd_ef, rpd_ef) below VCC x I(VCC). `tests/test_power.py`
computes VCC times the time-weighted mean of I(VCC) from the waveform file
and deck of fpd_ef's and ecl_buf's transient benches, of the stage study's
chain and ring and of the level study's ring (hand-written schematics, typ),
with a reader of its own, and finds each reported power within 0.1 %; the
old accounting computed from the same files fails that comparison. The
power entries of the figure pairs in `tests/cases/<cell>/figures.*.json`
were recomputed from each file's own mean VCC and VT currents, not
simulated again.

**The solver's step.** Every transient deck of the project writes one
`tran` line, `etile.sim.tran_line`: `tran 0.1p <stop> 0 0.5p`, a print
step `TSTEP_PS` of 0.1 ps and a maximum time step `TMAX_PS` of 0.5 ps (the
solver's own step control did not cut below 0.5 ps in the benches' runs:
fpd_ef's 3000 ps run holds about 6000 points). Until commit 4733767 the constant was
named `STEP_PS = 0.1  # maximum time step` while the line wrote 5 x it as
the maximum step. A figure stands for the circuit only if it does not
rest on that step, so the sign-off runs the step check (`sim.step`,
`etile.sim.step_check`): each netlist's transients at typ and slow again
with the maximum step 0.05 ps (`STEP_REFINE` = 10), every transient figure
(each leg's swing, delays, 20-80 % times, overshoot, ringing, levels, each
npn13G2's least and greatest VCE, the rail currents and the power) within
the comparison's own tolerance ("Extracted against schematic"). A figure
that moves further fails the step unless the unmet list holds its row
`miss.step.<cell>.<netlist>.<figure>`; the report then prints the refined
value in brackets beside it. `make study` does the same for each extracted
point (`miss.step.study.<cell>.<corner>.<load>.<figure>`). A refined run
that did not run at its step (fewer time points than 0.05 ps gives) or
that records the benches' step is an error, never a comparison of a run
with itself. What the check does not cover, said plainly: it compares two
steps, not a converged limit (a figure inside the tolerance at 0.05 ps is
not shown to stay there at finer steps); and the runs of `make stage`,
`make timing`, `make stream`, `make levels`, `make sweep` and `make case`
are not step-checked: their figures rest on the benches' 0.5 ps step alone.
A look at two of them, not a gate (2026-12-19, sources of 0645fe2:
`etile.timing.main` for ecl_mux2 and ecl_dlatch on the schematics at typ
and slow, once as is and once with `sim.tran_line` wrapped to 0.05 ps,
build folders outside the project), moved none of ecl_mux2's 182 or
ecl_dlatch's 94 compared figures by more than a quarter of the comparison's
allowance, but it turned one of `make timing`'s gates: ecl_dlatch's tail
current at slow, 1.6178 mA (4.8 % below the stated 1.7 mA) at 0.5 ps, is
1.6102 mA (5.3 % below, past the 5 % tolerance) at 0.05 ps. That gate's
pass at the benches' step stands 0.2 points from its limit.
At the sign-off's runs of 2026-12-19 (every cell, both netlists) only
fpd_ef's Q1 least VCE at slow moved past the tolerance; the next largest
moves were fpd_ef's slow overshoot at the pad (extracted 30.7 to 25.3 mV,
59 % of its allowance; schematic 62 %) and its slow ringing (extracted
39 %). Why that one figure cannot be
mended: "Transient VCE (fig.vce_transient)".

### Sub-cell names

Every cell of a library cell's GDS other than the cell itself is named
`<cell>__<name>`: the device wrappers (`fpd_ef__dev_npn13G2_Nx2_le0p9u_we0p07u`)
and the kit's PCell variants inside them (`fpd_ef__npn13G2_1`), renamed by
`etile.devices.generate` right after KLayout writes them (`$` becomes `_`), so
no two cells of the library can share a sub-cell name and a block's merge
(KLayout's default cell conflict handling, as the flow's GDS merge reads
GDS) keeps each cell as it was built. Magic's extraction flattens
`<cell>__*`. Checked three ways:

- the sign-off step `layout.names`: every sub-cell is named `<cell>__...`
  (a planted `rpd_ef_x`, one underscore, fails; `rpd_ef__x` passes);
- `tests/test_merge.py` reads the GDS of every built cell into one layout
  with KLayout's default conflict handling, places one of each, and finds
  each placed cell, flattened, equal (XOR empty on every layer, texts
  included) to its own GDS. Its planted case, a copy of rpd_ef's GDS whose
  rppd sub-cell is renamed to the name fpd_ef's GDS gives its own rppd
  (another resistor), fails in either read order; missing and garbled GDS
  are errors. The same check on the four cells' GDS of commit 151130f
  (KLayout's names) found every cell different from its own GDS;
- the abutment arrays read the second cell's GDS into the first's layout as
  it is (`etile.cell.build_pair_array`, no renaming), and refuse two GDS
  that share a cell name.

### Abutment: what the arrays' DRC zero stands on

A zero from the kit's DRC on an array says something about cells side by
side only if they are side by side: arrays whose cells stand 20 um apart,
or overlap by a site, are also clean in the kit's DRC (the shared case
c-abut-gap). So each array the sign-off builds (the cell's 3 x 2 array and
each pair array) is also judged from its GDS by `etile/abut.py`, as the
steps `abut.array` and `abut.pair.<other>` of the cell's report. No tool
runs: each instance's outline (its cell's prBoundary 189/0, placed) must
share its left and right edges with its neighbours' in the row; every
row's instances have one bottom and top; row 0 is placed R0 and row 1 MX,
magnification 1, each of row 1's outlines with its bottom on the top of the
row 0 outlines under it (the rail edge); both rows start at one x; the rows
hold the cells the builders place (`etile.cell.array_rows`, `pair_rows`);
the array's top cell draws nothing of its own. Coordinates are compared in
database units: 0.001 um off is a miss, named by instance (`<cell> [row r
#c]`) and by the gap or overlap in um. A missing or unreadable GDS, a
missing top cell or a cell with no outline is an error naming it.
`python -m etile.abut <gds>...` judges any array GDS whose top cell is
named as the sign-off names its arrays (`<cell>_array`, `<a>_<b>_abut`),
exiting 1 on a miss.

`tests/test_abut.py` runs the shared case (as built: abuts; gap20: four
20.000 um gaps, each pair named; overlap048: two 0.480 um overlaps), every
instance and row moved 0.001 um each way alone, each term of the judgement
failing alone, bad input, and three deliberate builder bugs
(`tests/cases/abut/*.patch`, applied to a copy of `etile/cell.py`: 20 um
gaps, row 0 overlapping by a site, row 1 unmirrored) on two small cells and
on the test run's builds of rpd_ef and fpd_ef, with a comment-only control
patch through the same path. `tests/test_cells.py` judges every array each
sign-off built. What this does not show: that a cell's shapes stay inside
its outline's left and right edges (the rails are centred on its top and
bottom edges by the template). No step checks that. The DRC on the arrays
sees the real shapes side by side, but a shape past the edge that merges
with a neighbour's on the same layer would be clean there. A read of the
seven cells built from the sources of 0f3158d (`make -j 7 cells`), with the
klayout module, found no shape past either edge.

The extracted netlists are the same as with KLayout's names but for the
order of their capacitor lines (compared line by line, each capacitor's two
nets sorted, on the four cells of commit 151130f and of this change).

### Substrate ties: the pitch the kit's deck does not check

The kit's deck has a tie-distance rule, LU.b (no N+ Activ in PWell farther
than 20 um from a pSD tie), but it measures from the N+ Activ of FETs only (`nact_fet` in its latch-up table), and these
cells hold npn13G2 and resistors: it reports nothing on ecl_dlatch with its
ties 34 or 68 um apart (the shared case c-tie-gap). So the template's rule
is read from each layout by `etile/ties.py` (no tool runs, no cell source is
read), as the steps `ties.cell`, `ties.array` and `ties.abut.<other>` of the
cell's report:

- a tie is the deck's ptap (Activ and pSD, outside NWell and PWell:block)
  whose net reaches a VEE label on TopMetal1 through Cont, the metals and
  vias. A p+ tap with no Cont (the npn13G2 PCell's ring) is no tie; a
  contacted one on another net is a miss;
- a row is the outlines (prBoundary 189/0) with one bottom and top, from the
  leftmost to the rightmost; its VEE edge is the one a VEE rail
  (TopMetal1 on the VEE net) covers over the row's length;
- every tie must lie in a row's outline, under that row's VEE rail; in each
  row neighbouring ties' centres are at most `TEMPLATE.tie_pitch` (20)
  apart, and the first and last at most half of it from the row's ends.

Each miss names the row, the two ties (centre x) or the end, and the
distance; a passing step names each row's greatest gap and longest end
stretch. The builder places the ties by the same pitch
(`Plan.ties_along_vee`); the cells keep no pitch of their own.
`python -m etile.ties <gds>...` judges any GDS's top cell, exiting 1 on a
miss and 2 on bad input.

`tests/test_ties.py` runs the shared case (as built passes; the other two
are refused, naming ties 18.030 and 52.050, and 1.020 and 69.060); a gap,
a left end and a right end each at its limit and 0.005 um past it, in
either row of a two-row layout while the other passes; the greatest gap and
the longest end in both orders; p+ taps without Cont or in NWell, a tap off
the VEE net, a tie off the rail, a tie outside every outline, a row with no
tie or no VEE rail; bad input; on each built cell, each ptap1 instance
removed in turn, against what the remaining instances' placements give
(on the cells of `make -j 7 cells` at de09c1c, 2026-12-20, read with the
test's own helpers: any one removal fails in the five wider cells and
passes in rpd_ef and bias_mirror, whose remaining end tie stays within 10
of both edges); a deliberate bug (`tests/cases/ties/`, applied to
a copy of ecl_dlatch's source) that leaves its middle tie out, whose build
fails both tie steps, with a comment-only control that passes; and the
kit's DRC on the case's middle_tie_removed, which gives 0. What this does
not check: a placed block (the check measures across gaps between a row's
outlines, but no block is built yet, so none is judged), and LU.b itself
for cells with FETs (cmos2ecl and ecl2cmos, not built), where the kit's
deck runs it.

### DRC: which layers the count is shown to read

The sign-off's DRC step (`flow.drc_step`: `drc.run`, then `drc.judge`) runs
the kit's `run_drc.py --no_density` on the cell, on its array and on each
pair array, and counts the report item by item, whatever the category
(`drc.parse_lyrdb`); any item fails the step (limits.drc_errors_max). A
count that left out one layer's rules would still say 0 on a clean cell,
so `tests/test_drc_layers.py` shows, layer by layer, that it does not:

- the shared case c-drc-layers (rpd_ef with one spacing error on one of
  Metal1 to Metal5 and TopMetal1): through the step, each file gives
  exactly the rule and count the case's README names (1 M1.b, 1 M2.b, 1
  M3.b, 1 M4.b, 1 M5.b, 3 TM1.b) and fails; rpd_ef as built gives 0 and
  passes;
- `etile.drc.LAYERS` tables the 35 layers the seven cells draw (the test
  reads every built cell's GDS and requires exactly these). 18 have a
  spacing rule of their own: Activ (Act.b), GatPoly (Gat.b), Cont (Cnt.b),
  nSD.block (nSDB.b), pSD (pSD.b), SalBlock (Sal.b), EXTBlock (EXTB.b),
  Metal1 to Metal5 (M1.b to M5.b), Via1 to Via4 (V1.b to V4.b), TopVia1
  (TV1.b), TopMetal1 (TM1.b). 9 have only the deck's offgrid check:
  Activ.mask, the pin layers of Metal1, Metal2, Metal3 and TopMetal1,
  EmWind, Substrate, PolyRes, prBoundary. 8 have no rule of their own:
  RES, HeatTrans, HeatRes and TEXT (the deck's offgrid table leaves them
  out), TRANS (read only inside the deck's npn and filler rules) and the
  three label layers Metal2.text, Metal3.text, TopMetal1.text;
- each of the 27 with a rule is planted one error on a copy of the built
  rpd_ef (`drc.plant`, 5 um right of the cell; a cut between boxes of the
  layers it joins, a pin inside its metal): two boxes of the layer's least
  width one grid step (0.005 um, the template's grid; a test checks it
  against the deck's `GRID`) closer than the
  spacing rule, or one box 0.001 um off the grid. The report must hold
  that rule alone and the step must fail. The same plant at the limit (the
  gap equal to the rule, the box on the grid) must give 0 errors and pass;
- the kit's own report of rpd_ef as built declares 862 categories; given
  one item of each, the count is 862, each category once;
- three deliberate bugs (`tests/cases/drc/*.patch`, applied to a copy of
  `etile/drc.py`): a count that skips every `TM1.` category, the deck run
  with `--no_feol`, a count that skips every `_Offgrid` category. Each
  loses the plants it should (TopMetal1; Activ, GatPoly and Cont; EmWind)
  and no other of six; a comment-only control loses none. A skip that
  leaves a report with items but a count of 0 is refused by `drc.run`
  (the deck's exit 1 beside an empty count) rather than passed.

What this does not show: the deck's device and latch-up rules (npn13G2,
npnG2, Rppd, Rsil, LU) have no planted error, and of a layer's rules only
the planted one is run through the kit (Metal1's width rule M1.a, for one,
is not); a count that skipped those is caught only by the 862-category
test, which reads the parser, not a kit run. The 8 layers with no rule of
their own have nothing to plant. Run here on 2026-12-19 at 23e9080
(`pytest -n 8 tests/test_drc_layers.py`, with the seven cells built in the
run): 77 passed in 176 s; again at 8b8a033, 77 passed in 134 s. Of the kit's runs alone, from scripts run here the
same day: the six case files side by side, 10 s; the 54 plants (27 past, 27
at the limit) seven at a time, about 100 s.

### LEF pins: what DIRECTION and USE are judged against

A placer and router take a cell's pins from its LEF: an output declared
INPUT is an input to them. The LEF writer takes the directions from the
table `PIN_DIRECTIONS` of the cell's source and the USE of the rails from
`etile.template.RAILS`; the step `lef.pins` (`etile/pins.py`) never reads
`PIN_DIRECTIONS`. It judges the LEF against the cell's other views, read
afresh:

- **Rails and tracks** (VCC, VT, VB USE POWER; VEE, the 0 V rail, USE
  GROUND; each DIRECTION INOUT). The LEF's own geometry is a second witness,
  as the writer and the check read the same table: a pin with a PORT
  rectangle over the cell's full width is a rail or track, USE GROUND where
  that rectangle holds the bottom edge y = 0 (where the template puts VEE),
  USE POWER elsewhere. A rail of the template with no such rectangle, and a
  full-width pin that is not a rail, are refused.
- **Signal pins**: USE SIGNAL, and the DIRECTION of the port in the cell's
  Verilog model `cells/<cell>/<cell>.v` (`input wire A`: INPUT; `output
  wire Y`: OUTPUT), which every cell the specification lists as logic or
  sequential must have (a missing one is an error naming it), and the
  port's role in the hand-written schematic `cells/<cell>/<cell>.spice`, in
  every cell. In the schematic, a port on an npn13G2's emitter, or on its
  collector where that is not also its base, is driven by the cell: OUTPUT.
  A port on nothing but bases, or on the collector-base node of a
  diode-connected npn13G2 (ecl_shift's A), is INPUT. Any other port's role
  (on resistors only, or on another kind of device) is undecided, and an
  undecided signal pin is refused. Where the model and the schematic
  disagree with each other, that is refused too.
- **The pins** are the schematic's ports but the substrate, and the model's
  ports, no more and no fewer.

Each refusal names the pin, what the LEF says and what it should be, e.g.
for the shared case c-lef-direction (`tests/fixtures/c-lef-direction/`):
"pin Y: DIRECTION INPUT; the model ecl_mux2.v declares it output".
`python -m etile.pins <lef>...` judges any LEF of the library's cells (exit
1 on a problem, 2 on a LEF, model or schematic that cannot be read).
`tests/test_pins.py` runs the case; every committed view; on every cell,
each pin alone given each other DIRECTION and USE or losing either line, a
pin removed or added, a rail cut short of the width, a signal pin over the
full width, VCC's and VEE's rectangles exchanged; each term of the
judgement failing alone on a small cell; the model reader against Yosys's
reading of every model; and deliberate bugs (`tests/cases/pins/*.patch`,
applied to copies: ecl_mux2's Y and YN as INPUT and its S as OUTPUT,
rpd_ef's OUT as INPUT, ecl_dlatch's CLK left out of `PIN_DIRECTIONS`, each
with the copy's committed LEF regenerated from it so that `lef.equal`
passes; VT left out of and VEE as POWER in the template's table) through
the sign-off's own LEF steps and `make lef`'s writer, with a comment-only
control patch through the same path.

What this does not judge: SHAPE ABUTMENT on the rails (the writer writes it;
nothing reads it back); USE CLOCK (no pin uses it: the clock and select
inputs are USE SIGNAL, and the check asks SIGNAL of every pin that is not a
rail). The model reader knows ANSI port lists of single-bit ports only (a
vector port or a list of bare names is an error naming the file), and the
schematic's rule knows npn13G2 terminals only: a cell whose pins sit on MOS
devices (cmos2ecl, ecl2cmos, not built) will be refused as undecided until
the rule names their terminals.

### Signal pin stripes and pairs

The template's "Signal pins" rule, judged by the step `lef.stripes`
(`etile/stripes.py`) on the LEF regenerated in the run folder and on the
GDS's pin shapes, and by `make lef` before it writes a view:

- **The stripe** of a signal pin (a pin that is not a rail of the template).
  In the LEF, what a router reads: a vertical run over which the pin's
  Metal2 PORT rectangles cover the full 0.30 band of one x position, and
  are exactly that band somewhere along it (a via pad on the stripe, or a
  jog leaving it to one side, does not cut it; a jog, a pad or a wide plate
  alone is no stripe), longer than it is wide. In the GDS: the pin-purpose
  box on Metal2 (10/2) that holds the pin's label (10/25); the GDS's
  signal labels must be the LEF's signal pins, none missing and none more.
  Each signal pin has exactly one, 0.30 wide, centred on a Metal2 track, 1.5 or more from
  both row edges.
- **Each pair** (P and P + "N", both signal pins): the two stripes three
  tracks (1.44) apart and side by side (their y spans share some y).

Each refusal names the pin or the pair, the stripes' x and the distance,
e.g. for the shared case c-pair-tracks (`tests/fixtures/c-pair-tracks/`,
ecl_mux2's view of 8edd83e): "pair Y / YN: stripes at x 56.400 and 13.680,
42.720 um (89 tracks) apart, where the template's pair is 3 tracks (1.44 um)
apart". `python -m etile.stripes <lef>...` judges any LEF (exit 1 on a
problem, 2 on a LEF that cannot be read). `tests/test_stripes.py` runs the
case (ecl_buf's view passes, ecl_mux2's is refused for Y / YN alone); every
committed view; on every committed view each pair alone with its
complement one track nearer or farther, or moved until the two stripes
share no y (touching: refused; sharing one grid step: passes); each term
one grid step past its limit on small cells (off a track, inside the edge
distance on either side, a pair one grid step or one track off the
distance, two stripes, none); the GDS reader on small layouts, and a GDS
with a signal label fewer or more than the view, or none; that the
naming rule finds every pair the cells' benches name; and, on the test
run's builds, that every built cell's GDS pin shapes give the committed
view's stripes, and a deliberate bug (`tests/cases/stripes/`, applied to a
copy: ecl_mux2's outputs back above the followers, the copy's view
regenerated from its layout so that `lef.equal` passes) through the
sign-off's own LEF steps and `make lef`'s writer, with a comment-only
control through the same path.

What this does not judge: a pair is found by its names only, so two legs
named otherwise (say OUTP/OUTM) would be judged as two single-ended pins;
the benches' pairs are all named P/PN (a test). Nothing judges where along
a stripe a router can land a via (the Metal3 over it is OBS in the LEF).

## fpd_ef: the self-biased feedback-controlled pull-down emitter follower

Circuit as in "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits", section II: Q1 (follower, C=Y B=X E=OUT), Q2
(pull-down, C=OUT B=NB E=VT), R1 (rsil, VCC to Y), R2 (rppd, NB to VT), D1
(a diode-connected npn13G2, anode Y, cathode NB). D2, the optional clamp, is
not built; a run with the clamp was not made, so whether it would help is
not known (see "Transient VCE" below). Sizes and the reasoning behind them
are in the SIZES block of `cells/fpd_ef/fpd_ef.py`.

Stated test conditions (`cells/fpd_ef/fpd_ef_bench.py` and `etile/sim.py`):
X from an ideal source at the levels of a CML stage whose load hangs from
VCC: at typ X high = VCC and X low = VCC - 0.4 V; both levels are scaled
with the supplies, so at slow X high = 3.135 V and X low = 2.755 V (0.95 x
3.3 and 0.95 x 2.9 V: a 0.38 V input swing, where VCC - 0.4 V would be
2.735 V); the DC test holds X high and then low; the transient drives X
with a fixed 28-bit pattern at 10 Gb/s with edges whose 10-90 % time is the
specification's sdc.input_transition_ps, OUT loaded by the kit's
sg13g2_IOPadAnalog SPICE netlist (IOVDD 3.3 V, VDD 1.2 V, both scaled with
the corner).

**Stated swing at the pad: 300 mV single-ended** (the specification's
minimum is limits.swing_pad_single_ended_min_mv), for fpd_ef and rpd_ef.

Figures of `make fpd_ef`, 2026-12-17 21:06 UTC, commit b5b75ec, extracted netlist (the schematic's beside them, and every
verdict, in `cells/fpd_ef/fpd_ef.report.md`; the second table's power columns from `make all`, 2026-12-18, commit 13eeaf5, whose
report gave every other figure of both tables unchanged):

| corner | X | I_EF sim (mA) | formula (mA) | rel. error | R1 / R2 in formula (ohm) | R1 / R2 in circuit, V/I (ohm) | I_EF by hand (mA), error | VCE Q1 / Q2 / D1 (V) |
|---|---|---|---|---|---|---|---|---|
| typ | high | 1.9718 | 1.9719 | -8.47e-05 | 141.86 / 3975.1 | 141.86 / 3975.2 | 1.9641, -0.4% | 0.568 / 1.121 / 0.815 |
| typ | low | 1.9487 | 1.9486 | +1.90e-05 | 141.86 / 3975.1 | 141.86 / 3975.2 | 1.9641, +0.8% | 0.967 / 0.725 / 0.815 |
| slow | high | 1.6026 | 1.6029 | -1.75e-04 | 210.21 / 4447.2 | 210.21 / 4447.2 | 2.7394, +70.9% | 0.429 / 1.096 / 0.727 |
| slow | low | 1.5901 | 1.5901 | -1.62e-05 | 210.21 / 4447.2 | 210.21 / 4447.2 | 2.7394, +72.3% | 0.808 / 0.720 / 0.727 |

| corner | load | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|---|---|---|---|---|---|
| typ | pad | 395.7 / 399.6 | 2.98 / 3.08 | 8.47 / 6.58 | 27.3 / 55.3 | 10.9 vs 199.8 | 2.234 / 2.234 | 7.371 |
| slow | pad | 368.4 / 379.6 | 5.04 / 5.91 | 12.16 / 8.49 | 30.7 / 64.4 | 12.9 vs 189.8 | 1.832 / 1.841 | 5.742 |

I_EF is Q2's collector current. The section II formula is fed with the
simulated VBE2 and VD1 at the same operating point and with R1 and R2 as the
hand-written schematic draws them, each simulated alone at the corner (kit
model at the corner's res section and temperature, 0.1 V across it); the
in-circuit V/I of the resistors would make the formula equal I_R1 - I_R2 by
Kirchhoff's law alone, so it is reported beside, not used. Even so the
formula check is close to Kirchhoff's law: VCC - VT - VBE2 - VD1 is the drop
on R1, so with simulated junction drops and the resistors' own values it
catches a broken topology (a bypassed D1, an open R2: see the report's
planted faults) but says little about whether the design is right.

**I_EF by hand.** What a designer predicts before simulating: the same
formula with R1 and R2 from the kit's sheet resistances (`rsh_rsil`,
`rsh_rppd` of the corner's section of the kit's `cornerRES.lib`, with the
`tc1`, `tc2` of their model cards in `resistors_mod.lib` at the corner's
temperature) and the drawn W and L, and with VBE2 = VD1 = 0.85 V at 27 C
changing by -2 mV/K (stated assumptions, not fitted). The column "by hand"
above gives it beside the simulation. At typ it is within 1 %; at slow it is
far off, because VCC - VT - 2 VBE, the drop that sets I_R1, is about 0.3 V
out of 2 V: the -2 mV/K guess puts each junction about 0.1 V low at 125 C,
which nearly doubles that drop. The lesson for the library: fpd_ef's
current follows the junction drops closely, and a hand estimate needs the
junctions' temperature behaviour at this current density, not a rule of
thumb.

Ringing is judged as in "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits", section III: by the margin it leaves to the
next gate's threshold (half the settled swing); ringing is the swing back
towards the threshold after an edge's first peak. The specification sets no
number, so the gate is that this margin stays above zero. Overshoot and
undershoot move the pad away from the threshold, so they take no margin;
they are reported, not judged.

## rpd_ef: the resistor pull-down emitter follower (the reference)

Circuit as in "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower
for High-Speed Low-Power Bipolar Logic Circuits", Fig. 1 (section I): Q1 as
in fpd_ef (npn13G2, Nx = 2; C=VCC B=X E=OUT) and one pull-down resistor RPD
(rppd, w 2u, l 4.14u) from OUT to VT. rppd rather than rsil: rsil's 7 ohm/sq
would need about 120 um of length for 570 ohm, longer than the tile column;
w = 2u for the PCell's current rating (w x 1.2 mA/um) with 22 % over the
largest DC current. Ports, pins and template as fpd_ef's; the cell is 10.08 um
wide. Same input, same pad load, same stated swing as fpd_ef.

**Stated DC current: the current through RPD at typ with X high equals
fpd_ef's I_EF at typ with X high within 5 %** (the gate `sim.current_match`;
fpd_ef's is simulated on its schematic in the same run). Unlike fpd_ef's, the
RPD's current follows OUT: it falls by a third with X low.

Figures of `make rpd_ef`, 2026-12-17 21:06 UTC, commit b5b75ec, extracted netlist (the schematic's beside them, and every
verdict, in `cells/rpd_ef/rpd_ef.report.md`; the second table's power columns from `make all`, 2026-12-18, commit 13eeaf5, whose
report gave every other figure of both tables unchanged):

| corner | X | I_RPD (mA) | RPD in circuit, V/I (ohm) | VBE Q1 (V) | VCE Q1 (V) | OUT (V) |
|---|---|---|---|---|---|---|
| typ | high | 1.9715 | 570.0 | 0.876 | 0.876 | 2.424 |
| typ | low | 1.3098 | 570.0 | 0.853 | 1.253 | 2.047 |
| slow | high | 1.7305 | 632.3 | 0.806 | 0.806 | 2.329 |
| slow | low | 1.1710 | 632.3 | 0.780 | 1.160 | 1.975 |

| corner | load | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|---|---|---|---|---|---|
| typ | pad | 358.4 / 376.3 | 3.56 / 11.95 | 8.86 / 25.40 | 0.2 / -0.3 | 6.1 vs 188.2 | 1.605 / 1.604 | 5.297 |
| slow | pad | 324.9 / 352.9 | 4.60 / 14.75 | 10.32 / 30.18 | 0.2 / -0.5 | 8.3 vs 176.4 | 1.419 / 1.422 | 4.448 |

No planted fault of the specification targets rpd_ef (it has no D1 and no
R2); its report says so. Every damage kind runs on its copies: one contact
removed (X to Q1's base), the OUT node's own wiring cut between Q1's emitter
and RPD (rpd_ef has one input and no inner node), RPD's l each side of
netgen's tolerance, spacing below rule, a LEF pin off its shape, the
schematic's ports swapped and its W/L just past each tool's tolerance.

## ecl_buf: the differential buffer

Circuit (`cells/ecl_buf/ecl_buf.spice`; sizes and reasoning in the SIZES
block of `cells/ecl_buf/ecl_buf.py`): the pair QA/QAN (inputs A/AN at L2)
with the cascodes QCA/QCAN (bases on VCC) and the load resistors RLA/RLAN
(rppd, about 190 ohm) from VCC; the tail QT on the bias track VB with RE
(rppd) to VEE; on each load node an FPD follower as in fpd_ef, at about
1 mA (Q1, Q2, D1 npn13G2 Nx = 1; R1 rppd w 2u l 2u; R2 rppd w 0.5u
l 14.5u), giving Y (the follower on OP) and YN (on ON); Y follows A. Eleven
npn13G2, all Nx = 1, and seven rppd. Layout: 54.72 um wide, two npn rows,
mirror-symmetric about the centre line but for the pin names (A's leg
left, AN's right); A/AN below the tail's RE, Y/YN between the rows, each
pair three Metal2 tracks apart; four ptap1 ties.

Stated tests (`cells/ecl_buf/ecl_buf_bench.py`), at typ and slow on the
extracted netlist and on the schematic:

- DC, driven by an ecl_buf (its hand-written schematic) from ideal sources
  at the stated L2 levels, VB from bias_mirror's schematic: the levels of
  both legs in both input states within 30 mV of the stated levels
  (`sim.levels`), the swing of each leg at least 300 mV and the difference at
  least 600 mV (`sim.swing_dc`), the tail current against bias_mirror's
  stated value (`sim.tail_current`), the VCE of all eleven npn13G2
  (`sim.vce_dc`);
- transient: an ideal differential source at the stated L2 levels with the
  fixed 28-bit pattern at the specification's sdc.serial_rate_gbps
  (40 Gb/s) and sdc.input_transition_ps edges, **each output leg into 20 fF
  to VEE** (stated; about the input of a few ecl_buf and their wiring, not
  derived from them); swing (eye and settled) of each leg and of Y - YN at
  least the stated swing (`sim.swing`), every edge of each leg within one
  bit (`sim.delays`), the ringing leaving margin (`sim.ringing`), and each
  npn13G2's VCE range (fig.vce_transient).

Figures of `make ecl_buf`, 2026-12-17, commit ae2b73f, extracted netlist (the schematic's
beside them, and every verdict, in `cells/ecl_buf/ecl_buf.report.md`; the power table from `make all`,
2026-12-18, commit 13eeaf5, whose report gave the first table's figures unchanged):

| corner | load | leg | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|---|
| typ | 2e-14 | Y | 369.6 / 384.0 | 4.56 / 5.99 | 5.65 / 3.66 | 48.2 / 163.7 | 33.8 vs 192.0 |
| typ | 2e-14 | YN | 372.1 / 384.6 | 4.01 / 6.94 | 5.54 / 3.67 | 47.5 / 158.7 | 34.2 vs 192.3 |
| typ | 2e-14 | Y - YN | 742.5 / 768.6 | 5.78 / 5.09 | 4.62 / 4.43 | 206.2 / 210.6 | 62.6 vs 384.3 |
| slow | 2e-14 | Y | 351.0 / 351.1 | 6.09 / 7.47 | 7.69 / 4.82 | 40.2 / 129.7 | 28.7 vs 175.6 |
| slow | 2e-14 | YN | 351.1 / 352.0 | 5.61 / 8.19 | 7.33 / 4.76 | 39.9 / 126.2 | 28.3 vs 176.0 |
| slow | 2e-14 | Y - YN | 702.1 / 703.1 | 7.29 / 6.66 | 6.23 / 6.16 | 164.1 / 167.0 | 53.1 vs 351.5 |

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 4.347 / 2.321 | 14.346 |
| slow | 4.138 / 2.416 | 12.972 |

Delays are from each input edge's 50 % crossing to the leg's (or the
difference's) threshold crossing, the largest over the pattern's edges.
The rising edge of a leg is slower than its fall (the FPD follower's
pull-down is active, its pull-up the follower alone), and each falling
edge undershoots by about 160 mV into 20 fF at typ: the FPD's fast
pull-down overshoots a light load (the notes, section 7, saw the same at
20 fF); the undershoot moves the leg away from the threshold and takes no
margin. The extracted rise times of the legs are about 1.1 ps (24 to 27 %)
longer than the schematic's at typ, 0.7 to 1.1 ps (10 to 14 %) at slow:
YN's at typ differs by more than the comparison's 20 % and
is a listed miss on the unmet list (`miss.compare.ecl_buf.tran.typ.leg_n.rise_time_ps`;
the extraction adds about 1.6 fF on each output, 1.5 fF on each load node
and 1.9 fF on each follower's NB node). The stage delay of the
specification's target.ecl_buf_stage_delay (extracted ecl_buf into
extracted ecl_buf) is not measured here; it stays on the unmet list.

Planted fault **fault.bias_track_on_vee** (`tests/cases/ecl_buf/fault.bias_track_on_vee.patch`,
a deliberate test bug on a copy): QT's base taken off the VB track and
joined to VEE through a Metal4 strap. Both LVS tools fail it; on its
extraction the DC and transient verdicts are reported beside them in the
report (the tail carries no current, so the levels, swing and tail current
verdicts fail). Damage on copies: one contact removed (the via stack
between QT's base and VB), the inner node TE cut (the Metal2 line joining
the pair's emitters to QT's collector), the two legs of the input pair
swapped, R2P's l each side of netgen's tolerance, spacing below rule, a
LEF pin off its shape, the schematic's first two ports (A, AN) swapped and
its W/L just past each tool's tolerance; a control copy matches.

## ecl_dlatch: the D latch

Circuit (`cells/ecl_dlatch/ecl_dlatch.spice`; sizes and reasoning in the
SIZES block of `cells/ecl_dlatch/ecl_dlatch.py`): the library's first
series-gated and first sequential cell. On the upper level the data pair
QD/QDN (D, DN at L2) and the hold pair QH/QHN, whose bases take the cell's
own outputs (QH's base is Q, QHN's is QN), share the collectors CA/CAN,
the cascodes QCA/QCAN (bases on VCC) and the loads RLA/RLAN as in ecl_buf;
on the lower level the clock pair QK (CLK, collector on TD, the data pair's
emitters) and QKN (CLKN, collector on TH, the hold pair's), CLK/CLKN at L3;
the tail QT on VB with RE; an FPD follower on each load node: Q (on OP) and
QN (on ON). **Transparent while CLK is high** (CLK above CLKN): Q follows
D; while CLK is low the hold pair keeps Q. Fifteen npn13G2, all Nx = 1,
seven rppd, the same sizes as ecl_buf's. Layout: 70.08 um wide (inside the
80 um column), two npn rows, mirror-symmetric about the centre line: the
centre column RE / QT, then per side the clock device (lower) and a hold
device (upper; the hold pair is drawn crossed, QH on the right, so that
each output reaches the hold base on its own side and only the two hold
collector lines cross the centre), the data device with its cascode, the
follower, the diode with R1 and the load, R2 outermost; CLK/CLKN and D/DN
as Metal2 pin pairs under RE, Q/QN above the upper row; five ptap1 ties.

Stated tests (`cells/ecl_dlatch/ecl_dlatch_bench.py`), at typ and slow on
the extracted netlist and on the schematic:

- DC in every logic state, driven by the library's own cells: D through an
  ecl_buf, CLK through an ecl_buf and an ecl_shift (hand-written
  schematics) from ideal sources at the stated L2 levels, VB from
  bias_mirror. States: transparent with D high and low (`track_d1`,
  `track_d0`) and holding Q high or low with D at either value (`hold_q1_d1`,
  `hold_q1_d0`, `hold_q0_d1`, `hold_q0_d0`). A hold state has two DC
  solutions, so it is set by its history (`etile.sim.History`: a transient
  transparent with D at the stored value, the clock to opaque at 100 ps, D
  to its value at 300 ps, read at its last point after 1 us, every quantity
  settled over the last 200 ns; backward Euler), and each state's Q is
  checked to be the one asked for: a state that lands in the other
  solution is an error. Gates, each over every state: the levels of Q and
  QN within 30 mV of the stated L2 levels (`sim.levels`), the swing of each
  leg and of Q - QN (`sim.swing_dc`), the tail current against
  bias_mirror's (`sim.tail_current`), the VCE of all fifteen npn13G2
  (`sim.vce_dc`). The table is under "The lower level L3".
- transient, transparent (CLK held high through the same ecl_buf and
  ecl_shift): D from an ideal differential source at the stated levels,
  the fixed 28-bit pattern at sdc.serial_rate_gbps with
  sdc.input_transition_ps edges, each output leg into 20 fF (as ecl_buf);
  swing, delays, ringing and fig.vce_transient as ecl_buf's. The clocked
  behaviour is the bit stream's and the timing figures' (below).

Figures of `make all`, 2026-12-18, sources of commit 596cfe1 (extracted;
every verdict and the schematic's figures in
`cells/ecl_dlatch/ecl_dlatch.report.md`):

| corner | load | leg | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|---|
| typ | 2e-14 | Q | 350.2 / 365.5 | 5.19 / 7.01 | 6.57 / 3.77 | 38.2 / 144.4 | 42.8 vs 182.8 |
| typ | 2e-14 | QN | 350.7 / 366.1 | 4.56 / 8.33 | 6.64 / 3.80 | 33.1 / 141.1 | 38.6 vs 183.0 |
| typ | 2e-14 | Q - QN | 715.3 / 731.6 | 6.81 / 5.88 | 4.93 / 4.88 | 173.4 / 173.8 | 60.3 vs 365.8 |
| slow | 2e-14 | Q | 334.4 / 333.7 | 7.03 / 8.80 | 7.73 / 5.07 | 32.4 / 120.2 | 29.9 vs 166.9 |
| slow | 2e-14 | QN | 334.5 / 335.1 | 6.46 / 9.81 | 7.53 / 5.06 | 29.5 / 115.2 | 29.7 vs 167.6 |
| slow | 2e-14 | Q - QN | 668.9 / 668.8 | 8.58 / 7.79 | 6.54 / 6.48 | 145.0 / 147.9 | 55.2 vs 334.4 |

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 4.260 / 2.330 | 14.058 |
| slow | 4.069 / 2.429 | 12.756 |

The extracted rise times at typ are about 50 % longer than the schematic's
(6.6 against 4.4 ps), past the comparison's 20 %: four figures of the
comparison are listed misses on the unmet list
(`miss.compare.ecl_dlatch.*`). Magic's extraction puts about 5.5 fF on Q
and 6.3 fF on QN (the lines to the hold pair) and 4.6 to 4.9 fF on TD;
removing TD's extracted capacitance alone took Q's rise time at typ from
6.73 to 5.54 ps (a scratch run of the layout work, not part of the
project's runs). Moving the data pair next to the centre to shorten TD was
estimated at about 0.3 ps and not drawn; TD on Metal5, narrower output
lines and moved lines between the rows each changed the figures by 0.2 ps
or less.

No planted fault of the specification targets ecl_dlatch (its report says
so). Damage on copies: one contact removed, the inner node cut, a device's
l each side of netgen's tolerance, the D legs swapped
(`damage.asymmetric_inputs_swapped`) and the CLK legs swapped
(`damage.asymmetric_inputs_swapped_clock`), spacing below rule, a LEF pin
off its shape, the schematic's first two ports swapped and its W/L just
past each tool's tolerance; a control copy matches.

## ecl_mux2: the 2:1 multiplexer

Circuit (`cells/ecl_mux2/ecl_mux2.spice`; sizes in the SIZES block of
`cells/ecl_mux2/ecl_mux2.py`): the serialiser's 2:1 stage, ecl_dlatch's
circuit with its hold pair made a second data pair. On the upper level the
D1 pair QB/QBN (D1, D1N at L2, emitters T1) and the D0 pair QA/QAN (D0, D0N
at L2, emitters T0) share the collectors CA/CAN, the cascodes QCA/QCAN and
the loads RLA/RLAN; on the lower level the select pair QS (S, collector T1)
and QSN (SN, collector T0), S/SN at L3; the tail QT on VB with RE; an FPD
follower on each load node: Y (on OP) and YN (on ON). **Y = D1 while S is
high (S above SN), Y = D0 while S is low.** Fifteen npn13G2, all Nx = 1,
seven rppd, each the size of its counterpart in ecl_dlatch. Layout: 70.08 um
wide (inside the 80 um column), ecl_dlatch's floor plan, drawn by the same
functions of `etile/cell.py` (`series_gate_*`): the select devices where the
latch has its clock pair, the D1 pair where it has its data pair, the D0
pair in the upper row where it has its hold pair, but not crossed (no
output feeds it: each D0 collector joins its own side's cascode emitter).
Which select device feeds which pair is one constant, `T1_SIDE`. Pins, all
Metal2 stripes on the two tracks either side of the centre line, each pair
side by side three tracks apart (the template's pair), a mirror image about
the centre line; from the bottom up: S left / SN right and D1 / D1N above
them under RE (where the latch has CLK and D), YN left / Y right in the
upper row under QT's emitter strap (each joined to its follower by a Metal3
line about 21 um long), D0 / D0N above the upper row; five ptap1 ties.
Magic's extraction (kit tech; summed C lines of `ecl_mux2_pex.spice`,
`make ecl_mux2`, 2026-12-19) puts 4.0 fF on each of Y and YN (the latch's Q
and QN, the same sum: 4.0 fF), 4.7 fF on T1, 4.5 fF on T0 and 4.0 fF on TE.
The outputs' lines to the centre cost about 1.9 fF a leg: with Y and YN
each above its own follower (89 tracks apart, as the layout was until the
pair rule was checked) the same sum was 2.1 fF.

Stated tests (`cells/ecl_mux2/ecl_mux2_bench.py`; what it shares with
ecl_dlatch's bench is in `etile/sim.py`: the library cells around the cell,
the roles of a series-gated circuit, `StateTable`), at typ and slow on the
extracted netlist and on the schematic:

- DC in all eight states of (S, D0, D1) (`s1_d0_0_d1_1`: S high, D0 low, D1
  high), driven by the library's own cells: D0 and D1 each through an
  ecl_buf, S through an ecl_buf and an ecl_shift (hand-written schematics)
  from ideal sources at the stated L2 levels, VB from bias_mirror; each
  state's Y, S, D0 and D1 are checked to be the ones asked for. Gates over
  every state: the levels of Y and YN within 30 mV of the stated L2 levels
  (`sim.levels`), the swing of each leg and of Y - YN over every pair of
  states (`sim.swing_dc`), the tail current against bias_mirror's
  (`sim.tail_current`), the VCE of all fifteen npn13G2 (`sim.vce_dc`).
- transient: S held low (D0 selected) through the same ecl_buf and
  ecl_shift; D0 with the fixed 28-bit pattern at sdc.serial_rate_gbps and
  D1 with its complement (the unselected pair toggling), each leg into 20 fF;
  swing, delays, ringing and fig.vce_transient as ecl_buf's.

**DC VCE of every npn13G2, every state of S, D0 and D1, driven by the
library's own cells** (run: `make all`, 2026-12-18, sources of commit
c076cbf, extracted netlist; the schematic's table in
`cells/ecl_mux2/ecl_mux2.report.md`):

| corner | state | Y / YN (V) | TE / T1 / T0 (V) | tail (mA) | VCE QT / QS / QSN (V) | VCE QB / QBN / QA / QAN (V) | VCE QCA / QCAN (V) | VCE Q1 / Q2 / D1 on Y (V) | VCE Q1 / Q2 / D1 on YN (V) |
|---|---|---|---|---|---|---|---|---|---|
| typ | s1_d0_0_d1_0 | 2.058 / 2.419 | 0.632 / 1.498 / 1.875 | 1.9323 | 0.385 / 0.866 / 1.243 | 1.259 / 0.876 / 0.882 / 0.499 | 0.543 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s1_d0_0_d1_1 | 2.419 / 2.058 | 0.632 / 1.498 / 1.875 | 1.9323 | 0.385 / 0.866 / 1.243 | 0.876 / 1.240 / 0.499 / 0.863 | 0.561 / 0.562 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s1_d0_1_d1_0 | 2.058 / 2.419 | 0.632 / 1.498 / 1.875 | 1.9323 | 0.385 / 0.866 / 1.243 | 1.240 / 0.876 / 0.863 / 0.499 | 0.562 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s1_d0_1_d1_1 | 2.419 / 2.058 | 0.632 / 1.498 / 1.875 | 1.9323 | 0.385 / 0.866 / 1.243 | 0.876 / 1.259 / 0.499 / 0.882 | 0.561 / 0.543 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s0_d0_0_d1_0 | 2.058 / 2.419 | 0.632 / 1.875 / 1.498 | 1.9323 | 0.385 / 1.243 / 0.866 | 0.882 / 0.499 / 1.259 / 0.876 | 0.543 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s0_d0_0_d1_1 | 2.058 / 2.419 | 0.632 / 1.875 / 1.498 | 1.9323 | 0.385 / 1.243 / 0.866 | 0.863 / 0.499 / 1.240 / 0.876 | 0.562 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s0_d0_1_d1_0 | 2.419 / 2.058 | 0.632 / 1.875 / 1.498 | 1.9323 | 0.385 / 1.243 / 0.866 | 0.499 / 0.863 / 0.876 / 1.240 | 0.561 / 0.562 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s0_d0_1_d1_1 | 2.419 / 2.058 | 0.632 / 1.875 / 1.498 | 1.9323 | 0.385 / 1.243 / 0.866 | 0.499 / 0.882 / 0.876 / 1.259 | 0.561 / 0.543 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| slow | s1_d0_0_d1_0 | 1.980 / 2.309 | 0.658 / 1.453 / 1.792 | 1.6439 | 0.427 / 0.794 / 1.134 | 1.168 / 0.823 / 0.829 / 0.483 | 0.513 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s1_d0_0_d1_1 | 2.309 / 1.980 | 0.658 / 1.453 / 1.792 | 1.6439 | 0.427 / 0.794 / 1.134 | 0.823 / 1.143 / 0.483 / 0.803 | 0.526 / 0.539 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s1_d0_1_d1_0 | 1.980 / 2.309 | 0.658 / 1.453 / 1.792 | 1.6439 | 0.427 / 0.794 / 1.134 | 1.143 / 0.823 / 0.803 / 0.483 | 0.539 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s1_d0_1_d1_1 | 2.309 / 1.980 | 0.658 / 1.453 / 1.792 | 1.6439 | 0.427 / 0.794 / 1.134 | 0.823 / 1.168 / 0.483 / 0.829 | 0.526 / 0.513 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s0_d0_0_d1_0 | 1.980 / 2.309 | 0.658 / 1.792 / 1.453 | 1.6439 | 0.427 / 1.134 / 0.794 | 0.829 / 0.483 / 1.168 / 0.823 | 0.513 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s0_d0_0_d1_1 | 1.980 / 2.309 | 0.658 / 1.792 / 1.453 | 1.6439 | 0.427 / 1.134 / 0.794 | 0.803 / 0.483 / 1.143 / 0.823 | 0.539 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s0_d0_1_d1_0 | 2.309 / 1.980 | 0.658 / 1.792 / 1.453 | 1.6439 | 0.427 / 1.134 / 0.794 | 0.483 / 0.803 / 0.823 / 1.143 | 0.526 / 0.539 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s0_d0_1_d1_1 | 2.309 / 1.980 | 0.658 / 1.792 / 1.453 | 1.6439 | 0.427 / 1.134 / 0.794 | 0.483 / 0.829 / 0.823 / 1.168 | 0.526 / 0.513 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |

The largest is the off upper device of the selected pair (QB with S high
and D1 low, QA with S low and D0 low) at 1.259 V (typ), inside
limits.vce_dc_max_v; the unselected pair's devices sit at 0.48 to 0.88 V.
The off select device takes 1.243 V (typ). The tail QT sits at 0.385 V DC
at typ and 0.427 V at slow (the latch's 0.384 / 0.426 V: the same stack),
below the 0.4 V the npn13G2 model states as its floor at typ, and draws
1.9323 mA against bias_mirror's stated 2.0 mA (-3.38 %; slow 1.6439 against
1.7 mA, -3.30 %), inside bias_mirror's 5 %. The least DC swing is 361.3 mV
per leg at typ and 328.3 mV at slow, and the worst level 27.74 mV from the
stated level (YN low at typ, 2.058 V against 2.03 V): 2.3 mV inside the 30
mV gate, as the latch's.

Transient (`make ecl_mux2` from the sources of commit 1f15d96, 2026-12-19,
extracted; every verdict in the report; the DC table above is unchanged in
that run): each leg's eye at least 351.9 mV at typ and 333.9 mV at slow;
delays 3.92 to 7.30 ps at typ and 5.50 to 8.56 ps at slow; the ringing
leaves 135.0 mV of margin (slow). Power (definitions.power): 14.033 mW at
typ (4.252 mA from VCC, 2.323 mA sunk into VT) and 12.727 mW at slow. Five
extracted figures are past the comparison's 20 % against the schematic's:
the Y and YN rise times at typ (6.66 and 6.51 against 5.00 and 4.75 ps),
Y - YN's rise time at typ and at slow (4.96 against 3.95 ps, 6.83 against
5.22 ps) and YN's fall time at slow (4.79 against 3.83 ps): listed misses
(`miss.compare.ecl_mux2.*`). The outputs' Metal3 lines to the centre tracks
add about 1.9 fF a leg; the follower and load wiring is drawn as ecl_buf's
and ecl_dlatch's, whose rise times miss the same way.

**fault.mux_select_reversed** (`tests/cases/ecl_mux2/fault.mux_select_reversed.patch`,
a deliberate test bug applied to a copy): `T1_SIDE` flipped, so the select
device whose base is the S pin feeds the D0 pair and SN's feeds the D1
pair, pins unchanged (S and SN exchanged at the select pair). Both LVS
tools fail it, every DC and transient verdict on its extraction fails
(each DC state's Y is the other input's; in the transient the output
follows D1, the complement of the pattern), and its extracted bit stream
at typ, 10 Gb/s against the model has 127 bit errors of 254 (each output
bit comes from the unselected input, wrong wherever the two inputs
differ): the report's "Planted faults" table
(`make ecl_mux2`), and `tests/test_cell_faults.py` (the step
`planted.fault.mux_select_reversed` passes only when both LVS tools and the
stream fail it). Damage on copies: one contact removed (the VB stack), the
inner node TE cut, D0 swapped with D1 (`damage.asymmetric_inputs_swapped`:
the pins named D0 and D1 exchanged), S swapped with SN
(`damage.asymmetric_inputs_swapped_clock`), R2P's l each side of netgen's
tolerance, spacing below rule, a LEF pin off its shape, the schematic's
ports and W/L; a control copy matches.

## ecl_shift: the L2-to-L3 shifter

Circuit and stated figures under "The lower level L3" above
(`cells/ecl_shift/`): QS/QSN, diode-connected npn13G2 from A/AN down to
Y/YN; QI/QIN, npn13G2 sinks on VB with RS/RSN (rppd w 1u l 1.6u) to VEE;
four npn13G2 Nx = 1, two rppd, two ptap1 ties; 19.20 um wide, the diode in
the lower row and the sink turned above it on each side, RS upright at the
outer edge. VCC and VT are template rails with no device on them.

Stated tests (`cells/ecl_shift/ecl_shift_bench.py`): DC driven by an
ecl_buf at the stated L2 levels, A high and A low: the L3 levels
(`sim.levels`), the swing (`sim.swing_dc`), each sink's current against
the stated 0.67 / 0.60 mA within 5 % (`sim.sink_current`), the VCE of its
four npn13G2 (`sim.vce_dc`), with the driving ecl_buf's follower VCE and
VCC current beside them; transient from an ideal L2 source at
sdc.serial_rate_gbps, each leg into 10 fF (one clock input, its stated
fan-out): swing, delays, ringing, fig.vce_transient. It has the Verilog
model `cells/ecl_shift/ecl_shift.v` (Y follows A; x where the input legs
are equal or unknown). Its own bit stream is not run: its output level
(L3) is not its input's, so it cannot drive a copy of itself as the stream
code's driver does; its function is exercised in ecl_dlatch's stream,
where it drives the clock.

Figures of `make all`, 2026-12-18, sources of commit 596cfe1 (extracted;
the report `cells/ecl_shift/ecl_shift.report.md`):

| corner | A | A / AN in, L2 (V) | Y / YN out, L3 (V) | ES / ESN / VB (V) | sink Y / YN (mA) | VCE QS / QSN / QI / QIN (V) | driver's follower VCE, Q1 on A / on AN (V) | driver's I from VCC with / without the cell (mA) |
|---|---|---|---|---|---|---|---|---|
| typ | high | 2.411 / 2.032 | 1.554 / 1.175 | 0.323 / 0.321 / 1.178 | 0.6706 / 0.6663 | 0.857 / 0.857 / 1.231 / 0.854 | 0.523 / 0.904 | 4.5117 / 4.2575 |
| typ | low | 2.032 / 2.411 | 1.175 / 1.554 | 0.321 / 0.323 / 1.178 | 0.6663 / 0.6706 | 0.857 / 0.857 / 0.854 / 1.231 | 0.904 / 0.523 | 4.5117 / 4.2575 |
| slow | high | 2.299 / 1.954 | 1.516 / 1.171 | 0.316 / 0.314 / 1.097 | 0.5990 / 0.5958 | 0.783 / 0.783 / 1.200 / 0.857 | 0.418 / 0.765 | 4.3103 / 4.0615 |
| slow | low | 1.954 / 2.299 | 1.171 / 1.516 | 0.314 / 0.316 / 1.097 | 0.5958 / 0.5990 | 0.783 / 0.783 / 0.857 / 1.200 | 0.765 / 0.418 | 4.3103 / 4.0615 |

| corner | DC swing Y / YN (mV) | differential (mV) | stated single-ended / differential (mV) | stated L3 low / high (V), within (mV) | stated sink (mA), within |
|---|---|---|---|---|---|
| typ | 379.0 / 379.0 | 758.1 | 300 / 600 | 1.18 / 1.55, 30 | 0.67, 5% |
| slow | 344.9 / 344.9 | 689.8 | 300 / 600 | 1.17 / 1.52, 30 | 0.6, 5% |

| corner | load | leg | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|---|
| typ | 1e-14 | Y | 362.2 / 390.0 | 0.96 / 1.44 | 7.48 / 7.70 | 0.2 / 0.0 | 0.0 vs 195.0 |
| typ | 1e-14 | YN | 362.4 / 390.0 | 0.96 / 1.43 | 7.48 / 7.70 | 0.2 / 0.0 | 0.0 vs 195.0 |
| typ | 1e-14 | Y - YN | 724.5 / 780.0 | 1.19 / 1.20 | 7.59 / 7.60 | 0.0 / 0.0 | 0.1 vs 390.0 |
| slow | 1e-14 | Y | 304.7 / 340.0 | 1.32 / 1.95 | 7.48 / 7.91 | 0.1 / 0.0 | 0.1 vs 170.0 |
| slow | 1e-14 | YN | 304.8 / 340.0 | 1.32 / 1.95 | 7.48 / 7.91 | 0.2 / 0.0 | 0.1 vs 170.0 |
| slow | 1e-14 | Y - YN | 609.2 / 680.0 | 1.63 / 1.63 | 7.70 / 7.71 | 0.0 / 0.0 | 0.1 vs 340.0 |

One of the generic schematic-damage cases is a listed miss: with VCC and VT
exchanged on its `.subckt` line netgen fails ecl_shift's schematic, but the
kit's KLayout deck matches, since neither rail has a device and the deck
drops empty nets (as with bias_mirror's VT);
`miss.lvs_alone.ecl_shift.ports_VCC_VT_swapped.klayout`. Its first two
ports (A, AN) swapped fail both tools.

## bias_mirror: the bias reference

Circuit and stated figures under "Bias" above; 8.16 um wide (QR, the
widest device, with its two edge keep-outs), RREF upright and RER turned a
quarter above QR, two ptap1 ties. It passes every sign-off step fpd_ef
passes, DRC abutting fpd_ef, rpd_ef and ecl_buf in both orders included.
It has no logic, so no transient test and no fig.vce_transient row; its
report says so. No planted fault of the specification targets it
(fault.bias_track_on_vee is planted in ecl_buf, whose tail the track feeds);
its report says so. Damage on copies: one contact removed (the via between
the VB riser and QR), the inner node ER cut (QR's emitter to RER), RREF's l
each side of netgen's tolerance, spacing, a LEF pin off its shape, the
schematic's first two ports (VB, VCC) swapped and its W/L just past each
tool's tolerance; a control copy matches.

Figures of `make bias_mirror`, 2026-12-17, commit ae2b73f, extracted netlist (the schematic
gives the same values to the digits shown; every verdict in
`cells/bias_mirror/bias_mirror.report.md`): the table under "Bias" above.

## ecl_buf's model, bit stream and stage delay

**Verilog model** `cells/ecl_buf/ecl_buf.v`: ports A, AN, Y, YN (both legs
of each pair; no supplies); Y follows A and YN follows AN. With the two
input legs equal (or an x or z on either) there is no differential input,
and the model drives both outputs to x (its comment says so). No delays:
Liberty and its delays are not written yet. Yosys (`read_verilog`) and
iverilog (`-g2005 -Wall`) read it without a warning (`tests/test_stream.py`).

**The extracted bit stream against the model** (`make stream`, its part
`make stream-ecl_buf`, `etile/stream.py`; the specification's ci.pex_sim).
The pattern: **PRBS7, x^7 + x^6 + 1, a Fibonacci LFSR seeded with all
ones, one full period of 127 bits** (the bit out is the XOR of stages 7
and 6, then shifted into stage 1; `PRBS_POLY`, `PRBS_SEED` in
`etile/stream.py`, checked by its tests against the recurrence and the
period). An ideal differential source at the stated L2 levels with the
specification's sdc.input_transition_ps edges drives one extracted ecl_buf
(the driver), which drives the extracted ecl_buf under test, whose legs
drive the inputs of sdc.max_fanout (4) more extracted ecl_buf; one
bias_mirror (schematic) on VB feeds the six tails.

**Sampling, since commit d8926e9: at the centre of each output bit**, found
from the output's own zero crossings: their mean phase on the UI grid (a
circular mean), plus half a UI, the whole-bit offset from the latency.
Until then the sample was each bit's centre plus the latency measured from
the source's 50 % points, which fall a quarter bit (6.25 ps at 40 Gb/s)
after the bit boundary: every sample sat a quarter bit after the output's
crossing, on the edge at slow (an independent run of the extracted stream,
its own decks and PRBS, found it; at the eye's centre the least |Y - YN| at
slow, 40 Gb/s was 335.7 mV against the 304.2 mV reported). **At every
sample** each bit must equal the Verilog model's (iverilog on the same
bits, driver and cell in series), |Y - YN| must be at least half the
stated differential swing (300 mV), and **each leg's own swing** must be
at least the stated 300 mV: 2 (v - mid) on the side the model's bit puts
the leg, mid the middle of the stated levels (a leg on the wrong side
counts negative). The driver's output (the cell's input) is judged the
same way against the model on the source's bits: an inverted leg drawn
into every instance cancels between driver and cell and shows only there.
Each leg's overshoot, undershoot and ringing over the stream are reported
beside (not judged; the stream's JSON holds them for every rate). Run at
the specification's sdc.serial_rate_gbps, at 30 and 20 Gb/s where it
fails there, and, as the gate, at limits.function_rate_min_gbps.

Run: `python -m etile.stream ecl_buf` from the sources of commit 596cfe1, 2026-12-18 (extracted netlist):

| corner | rate (Gb/s) | bits | errors | least abs(Y - YN) (mV) at bit | least swing Y (mV) at bit | least swing YN (mV) at bit | phase (ps) | crossing to sample, least (ps) | latency (ps) | driver's output: errors, least abs(v), least swing of each leg (mV) | fails | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 40 | 127 | 0 | 372.9 at 16 | 335.1 at 71 | 268.0 at 14 | 16.52 | 11.83 | 10.27 | 0, 325.3, 308.6 / 315.8 | swing_YN | FAIL |
| typ | 30 | 127 | 0 | 288.3 at 54 | 186.4 at 6 | 235.5 at 54 | 16.16 | 15.63 | 9.91 | 0, 376.4, 365.7 / 350.2 | swing_diff, swing_Y, swing_YN | FAIL |
| typ | 20 | 127 | 0 | 376.4 at 9 | 365.7 at 9 | 346.2 at 6 | 16.31 | 24.12 | 10.06 | 0, 360.3, 341.1 / 348.5 | - | pass |
| typ | 10 | 127 | 0 | 366.9 at 28 | 339.1 at 14 | 343.7 at 120 | 16.42 | 49.23 | 10.17 | 0, 376.7, 365.8 / 370.6 | - | pass |
| slow | 40 | 127 | 0 | 335.9 at 17 | 317.3 at 11 | 324.5 at 53 | 19.50 | 11.34 | 13.25 | 0, 328.9, 305.3 / 310.6 | - | pass |
| slow | 10 | 127 | 0 | 321.5 at 28 | 278.2 at 28 | 282.5 at 114 | 20.19 | 49.53 | 13.94 | 0, 338.9, 321.4 / 326.1 | swing_Y, swing_YN | FAIL |

**The rate reached, by the new sampling: 40 Gb/s at slow, 20 Gb/s at
typ.** Every bit equals the model's at every rate and corner. At typ,
40 Gb/s the YN leg's least swing at a sample is 268.0 mV, and at slow,
10 Gb/s (the function rate, which gates) Y's is 278.2 mV and YN's
282.5 mV, against the stated 300 mV: the sample lands on the FPD
followers' ringing after an edge (about 100 mV at typ, 82 mV at slow; the
legs overshoot by about 149 mV at typ, Y - YN by 219 mV). Those three
leg swings are listed misses (`miss.stream.ecl_buf.*`), and the
specification's ci.pex_sim, which asks for the stated swing as well as the
function, is on the unmet list while they stand. The same stream on the
hand-written schematic is the independent simulation: the least sampled
values, the latency and the overshoot and ringing of the cell and of the
driver must agree with the extracted run's within the comparison's
tolerances; where the ringing sits at another phase of the sample (the
schematic's latency is 1.9 ps shorter) the least sampled values differ by
more, and those figures are listed misses (`miss.stream.ecl_buf.compare.*`).
Planted bugs (patches on copies, `tests/cases/ecl_buf/stream.*.patch`),
each failing the comparison in `tests/test_stream.py`: the output legs'
pin names exchanged in the layout (with every instance from the copy the
driver's stream is wrong at every bit; with the cell under test alone from
the copy, the cell's is), and a model that delays its outputs by one bit.
A truncated waveform, a model that does not compile, and a sample count
short by one are errors.

**Stage delay** (target.ecl_buf_stage_delay; `make stage`,
`etile/stage.py`): the extracted ecl_buf under test driven by an extracted
ecl_buf from an ideal source (the pattern 001101001011 at 10 Gb/s, so each
edge settles), loaded by one extracted ecl_buf (and by sdc.max_fanout);
delay from the differential zero crossing of its input (A - AN, made by the
driver) to that of its output, the largest rising and falling over the
pattern, the stage delay their mean; the tail current (the cell's VEE pin
current less its VB pin current, which is QT's collector current) and the
power per stage: VCC times the mean current from its own VCC source, with
the current it sinks into its own VT source beside it (the specification's
definitions.power). A second way: a ring of five
ecl_buf with one inversion (the last stage's legs crossed), stage delay =
period / 10. Both on the extracted netlists and on the schematics, typ and
slow.

Run: `make stage`, 2026-12-18, commit 13eeaf5 (every figure but the currents' and powers' as in its run at dd46541):

| netlist | corner | run | delay rise / fall (ps) | least rise / fall (ps) | stage delay (ps) | tail (mA) | I from VCC / sunk into VT (mA) | power per stage = VCC x I(VCC) (mW) | static power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| extracted | typ | chain fan-out 1 | 4.67 / 4.25 | 4.37 / 4.21 | 4.46 | 2.0230 | 4.273 / 2.250 | 14.099 | 14.044 |
| extracted | typ | chain fan-out 4 | 6.01 / 5.74 | 5.73 / 5.69 | 5.87 | 2.0115 | 4.308 / 2.284 | 14.217 | 14.014 |
| extracted | typ | ring of 5 | 4.19 / 4.19 (means) | - | 4.19 | 2.0037 | 4.379 / 2.376 | 14.452 | - |
| extracted | slow | chain fan-out 1 | 6.27 / 5.95 | 6.10 / 5.89 | 6.11 | 1.7146 | 4.073 / 2.358 | 12.768 | 12.726 |
| extracted | slow | chain fan-out 4 | 8.03 / 7.83 | 7.87 / 7.79 | 7.93 | 1.6887 | 4.088 / 2.370 | 12.815 | 12.664 |
| extracted | slow | ring of 5 | 5.88 / 5.88 (means) | - | 5.88 | 1.6907 | 4.116 / 2.425 | 12.903 | - |
| schematic | typ | chain fan-out 1 | 3.91 / 3.56 | 3.68 / 3.53 | 3.73 | 2.0231 | 4.268 / 2.245 | 14.083 | 14.044 |
| schematic | typ | chain fan-out 4 | 5.05 / 4.83 | 4.81 / 4.79 | 4.94 | 2.0116 | 4.292 / 2.268 | 14.163 | 14.014 |
| schematic | typ | ring of 5 | 3.50 / 3.50 (means) | - | 3.50 | 2.0037 | 4.356 / 2.352 | 14.373 | - |
| schematic | slow | chain fan-out 1 | 5.43 / 5.15 | 5.31 / 5.11 | 5.29 | 1.7146 | 4.069 / 2.354 | 12.756 | 12.726 |
| schematic | slow | chain fan-out 4 | 6.96 / 6.80 | 6.83 / 6.75 | 6.88 | 1.6888 | 4.073 / 2.356 | 12.770 | 12.664 |
| schematic | slow | ring of 5 | 5.09 / 5.09 (means) | - | 5.09 | 1.6906 | 4.100 / 2.410 | 12.854 | - |

| netlist | corner | chain fan-out 1 (ps) | ring (ps) | (ring - chain) / chain | ring period (ps), periods | ring diff. swing p-p (mV) |
|---|---|---|---|---|---|---|
| extracted | typ | 4.46 | 4.19 | -6.0% | 41.91, 23 | 1092 |
| extracted | slow | 6.11 | 5.88 | -3.8% | 58.81, 16 | 951 |
| schematic | typ | 3.73 | 3.50 | -6.2% | 35.04, 28 | 1064 |
| schematic | slow | 5.29 | 5.09 | -3.9% | 50.87, 19 | 916 |

**target.ecl_buf_stage_delay is met**: 4.46 ps at typ against the
specification's 5.0 ps (extracted, fan-out 1, mean of rise 4.67 and fall
4.25 ps); `tests/test_stage.py` gates it. The ring gives 4.19 ps, 6 % less
at typ and 4 % less at slow; the difference is reported, not gated (no
bound for it can be stated without the result). Where it comes from, as far
as was looked into: the chain takes the largest edge of its pattern (the
mean of its least rise and fall, 4.29 ps, is 2.3 % above the ring's), its
first edge follows 400 ps of quiet after the DC start, and the kit's
npn13G2 model heats itself with a time constant (rth x cth of its model
card, about 4.9 ns for Nx = 1) longer than the run, so the chain starts
from a state where one pair device is hot; a scratch run with self-heating
off made rise and fall equal (not part of the project's runs). The schematic
ring (3.50 ps at typ) equals the level study's (3.50 ps), an independent
deck of the same circuit, and so does its power per stage (14.373 against
14.376 mW). The extracted figures agree with the schematic's
within the comparison's tolerances (the largest difference 16 % against 20 %).

## ecl_buf beside the kit (fig.kit_compare)

ecl_buf beside the kit's nearest cell, sg13g2_buf_1, at typ (`make stage`,
2026-12-18, commit 13eeaf5). Area: each cell's LEF outline. Delay: ecl_buf's stage delay from
the chain above (one ecl_buf input as the load); the kit's from its Liberty
(`sg13g2_stdcell_typ_1p20V_25C.lib`, the A to X arc, mean of cell_rise and
cell_fall, bilinear in its tables) at the same load, the capacitance of one
ecl_buf input (8.221 fF: the extracted A input's charge over the stated
swing, ramped by an ideal source with AN complementary) and at **18.6 ps
input transition, the least its tables hold**: the specification's
sdc.input_transition_ps (10 ps) lies below them, and a point outside a
table is an error, not an extrapolation. Power: at **1 GHz toggle** (a half
period of 500 ps, in which every edge of both cells completes, as the
Liberty's per-edge energies assume): the kit's internal energies times the
rate, its leakage and the load's C V^2 f at 1.2 V; ecl_buf's is VCC times
its mean current from VCC over the chain's pattern (the specification's
definitions.power: the current it sinks into VT is not credited back),
nearly all static (the static figure
beside: at 1 GHz it lies between the two). Power-delay product = power x
delay.

| cell | area (um2) | W x H (um) | delay rise / fall / mean (ps) | power (mW) | power-delay product (fJ) |
|---|---|---|---|---|---|
| ecl_buf (extracted, chain fan-out 1) | 1103.16 | 54.72 x 20.16 | 4.67 / 4.25 / 4.46 | 14.099 (static 14.044) | 62.9 |
| sg13g2_buf_1 (Liberty) | 7.26 | 1.92 x 3.78 | 70.85 / 70.49 / 70.67 | 0.0234 (internal 0.0116, leakage 1.10e-07, load 0.0118) | 1.66 |

The capacitance of one input:

| netlist | corner | C of A / AN (fF) | charge A up / down (fC) | stated swing (V) |
|---|---|---|---|---|
| extracted | typ | 8.221 / 8.074 | 3.417 / -2.996 | 0.390 |
| schematic | typ | 7.099 / 6.969 | 2.979 / -2.558 | 0.390 |

ecl_buf is about 16 times faster into this load and about 150 times larger, and
draws about 600 times the power at 1 GHz (its current flows whatever the
rate); its power-delay product is 38 times the kit cell's at this rate
(with the power that credited VT's current back, used until 151130f, the
ratios were 480 and 30). The
kit cell's figure is from its Liberty, not simulated here.

## ecl_dlatch's model, bit stream and timing

**Verilog model** `cells/ecl_dlatch/ecl_dlatch.v`: ports D, DN, CLK, CLKN,
Q, QN (both legs of each pair; no supplies). Transparent while CLK = 1 and
CLKN = 0 (Q follows D, QN follows DN), holding while CLK = 0 and CLKN = 1.
Equal or x/z legs of D while transparent give x on both outputs, and x is
held; equal or x/z legs of CLK give x, which stays after the clock turns to
holding; equal or x/z legs of D while holding leave the held value as it
is. No delays (no Liberty view yet). Yosys (`read_verilog`, and
`read_slang`) and iverilog (`-g2005 -Wall`) read it without a warning.
`tests/test_dlatch_model.py` runs it through 33 input steps against a
Python statement of that function; every model patch in
`tests/cases/ecl_dlatch/` (transparent on the wrong phase, each of the two
"stays x" rules broken, a held value lost when the data legs become equal;
and the stream's wrong-phase model) compiles and fails.

**The extracted bit stream against the model** (`make stream-ecl_dlatch`;
the same code as ecl_buf's: the clock pins come from the cell's bench,
`CLOCK`, `CLOCK_N`, `CLOCK_DRIVER`, `TRANSPARENT`, so that ecl_mux2's
select needs no change to it). D: PRBS7 from an ideal L2 source through an
extracted ecl_buf; CLK: an ideal L2 clock through an extracted ecl_buf and
an extracted ecl_shift; Q/QN into sdc.max_fanout extracted ecl_buf inputs;
bias_mirror's schematic on VB (nine tails, the most one feeds). The clock
runs one period per bit, transparent from a quarter to three quarters of
each data bit, so the data changes in the middle of the opaque phase and
both holding and following are exercised. **Rates: 20 Gb/s, the rate of
the serialiser's latches for sdc.serial_rate_gbps under half-rate clocking
(`CLOCKED_RATE_DIVISOR` in `etile/stream.py`; "The lower level L3"), and
limits.function_rate_min_gbps (10 Gb/s, the gate)**, typ and slow. Sampled
at the centre of each output bit (from Q - QN's own crossings) against the
model under iverilog (sampled in the hold), with the swing verdict of each
leg and of Q - QN at every sample; and at the pins every Q crossing must
fall in a transparent phase and every D crossing in an opaque one.
Planted bugs (patches on copies, each failing in `tests/test_stream.py`):
the CLK legs swapped in a layout copy (`stream.clock_legs_swapped.patch`:
the bits come out the same at their own bit centres, and every one of the
63 output crossings falls outside a transparent phase), and a model
transparent on the wrong phase (`stream.model_wrong_phase.patch`: bit
errors).

Run: `python -m etile.stream ecl_dlatch` from the sources of commit 596cfe1, 2026-12-18 (extracted netlists):

| corner | rate (Gb/s) | bits | errors | least abs(Q - QN) (mV) at bit | least swing Q (mV) at bit | least swing QN (mV) at bit | phase (ps) | crossing to sample, least (ps) | latency (ps) | driver's output: errors, least abs(v), least swing of each leg (mV) | fails | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 20 | 127 | 0 | 208.0 at 0 | 40.9 at 0 | 53.5 at 6 | 32.12 | 24.61 | 25.87 | 0, 371.2, 364.0 / 352.7 | swing_diff, swing_Q, swing_QN | FAIL |
| typ | 10 | 127 | 0 | 207.5 at 0 | 41.0 at 0 | 156.3 at 20 | 44.58 | 49.82 | 38.33 | 0, 375.9, 364.0 / 376.8 | swing_diff, swing_Q, swing_QN | FAIL |
| slow | 20 | 127 | 0 | 195.3 at 19 | 83.5 at 0 | 128.1 at 13 | 36.30 | 24.64 | 30.05 | 0, 336.8, 289.2 / 290.4 | swing_diff, swing_Q, swing_QN, driver_swing_Y, driver_swing_YN | FAIL |
| slow | 10 | 127 | 0 | 225.4 at 0 | 90.9 at 0 | 146.1 at 20 | 50.02 | 49.76 | 43.77 | 0, 322.1, 301.3 / 307.0 | swing_diff, swing_Q, swing_QN | FAIL |

| corner | rate (Gb/s) | clock period (ps) | output crossings outside a transparent phase | clock to output, least / greatest (ps) | least left of the transparent phase (ps) | input crossings outside an opaque phase | least hold / setup of the input (ps) |
|---|---|---|---|---|---|---|---|
| typ | 20 | 50.00 | 0 | 7.76 / 8.42 | 16.94 | 0 | 10.92 / 12.92 |
| typ | 10 | 100.00 | 0 | 7.85 / 8.22 | 42.10 | 0 | 23.47 / 25.40 |
| slow | 20 | 50.00 | 0 | 10.15 / 10.77 | 14.45 | 0 | 10.68 / 13.46 |
| slow | 10 | 100.00 | 0 | 11.09 / 11.43 | 38.71 | 0 | 22.97 / 26.13 |

**Every bit equals the model's at both rates and corners; the stated swing
is not reached at the samples**: the least |Q - QN| at a sample is about
200 mV and a leg's swing falls to 41 mV (typ, 20 Gb/s). The centre of each
output bit falls about one clock-to-Q after the closing clock edge, where
Q and QN carry a disturbance as the hold pair takes over from the data
pair: the held leg moves by up to about 150 mV at the clock rate, on the
hand-written schematic as well (the timing run's least held Q - QN after a
closing edge, 203.9 mV at typ, is the same dip). This is a weakness of the
latch as drawn, not of the stream (the case below finds where it comes
from, and why it is not mended). Each missed swing is a listed miss
(`miss.stream.ecl_dlatch.*`), with the schematic comparison's differences
(`miss.stream.ecl_dlatch.compare.*`), and ci.pex_sim stays on the unmet
list. The drive of D at slow, 20 Gb/s (the driving ecl_buf's legs 289.2 /
290.4 mV) misses as ecl_buf's own stream does.

**The shared case c-dlatch-swing** (`make case`, `etile/case.py`, and in
CI `tests/test_case.py`). The case's files are copied byte for byte into
`tests/fixtures/c-dlatch-swing/`, and a test checks the copy against the
shared case. The case:
- the extracted ecl_dlatch, clocked as the serialiser's latches: 20 Gb/s
  data, the clock transparent from a quarter to three quarters of each bit;
- D/DN and CLK/CLKN from ideal sources. Reading the case checks that they
  sit at the stated L2 and L3 levels (the benches' `STATED_LEVELS_V`), are
  complements, lie on one bit grid, and that D carries the expected bits;
- Q/QN each into sdc.max_fanout extracted ecl_buf inputs, VB from
  bias_mirror's schematic, typ and slow.

It is sampled and judged as the stream is (the same code). Reported beside
the verdicts, over the run:
- the tail QT's least VCE and its least and greatest current;
- the greatest peak-to-peak movement of a held leg over one clock period,
  the low leg and the high leg.

The same case on the hand-written schematics is the comparison's
reference.

Run: `python -m etile.case ecl_dlatch tests/fixtures/c-dlatch-swing` (and
`--schematic`), 2026-12-18, sources of commit 42e2ebe:

| netlist | corner | errors | least abs(Q - QN) (mV) | least swing Q / QN (mV) | sample after the closing edge (ps) | held low / high leg's movement (mV p-p) | tail VCE least / greatest (V) | tail current least / greatest (mA) |
|---|---|---|---|---|---|---|---|---|
| extracted | typ | 0 | 268.1 | 64.4 / 66.0 | 8.15 | 304.6 / 73.0 | 0.264 / 0.382 | 1.646 / 2.205 |
| extracted | slow | 0 | 209.2 | 140.7 / 143.6 | 10.47 | 217.0 / 90.6 | 0.316 / 0.439 | 1.461 / 1.823 |
| schematic | typ | 0 | 281.4 | 192.1 / 177.3 | 6.63 | 258.0 / 57.6 | 0.263 / 0.389 | 1.594 / 2.216 |
| schematic | slow | 0 | 230.5 | 79.9 / 79.9 | 9.32 | 244.3 / 70.7 | 0.323 / 0.439 | 1.437 / 1.834 |

Every bit is right, and every output crossing falls while the latch is
transparent. The stated swing is not reached at either corner, on either
netlist. The six swing misses of the extracted run are listed
(`miss.case.c-dlatch-swing.<corner>.*`). So are the nine figures in which
the extracted run differs from the schematic's past the comparison's
tolerance (`miss.case.c-dlatch-swing.compare.*`). CI runs the case at typ
and slow. A bit error, or an output crossing outside a transparent phase,
fails CI: no listed miss covers it. A listed row whose figure passes also
fails CI.

**Where the loss comes from.** At each clock crossing, opening and
closing:
- the clock pair's common emitter TE follows the crossing down, about half
  the L3 swing;
- the tail, already at 0.38 V DC at typ, drops to 0.26 V, below the 0.4 V
  from which the kit's npn13G2 model states itself valid, and saturates.
  Its current falls from 1.94 to 1.65 mA, then overshoots to 2.2 mA;
- the upper pair being switched on must first pull its emitters down. They
  floated up while its clock device was off: about 0.2 to 0.25 V at
  20 GHz, 0.38 V at DC. That charge, and TE's, come from the current that
  should reach the load;
- the hold pair's bases are the outputs themselves.

The load node of the leg that is low therefore rises for a few ps after
every clock edge. It rings back and is still moving at the sample, which
lies one clock-to-Q after the closing edge.

Scratch runs of this session examined the mechanism: ngspice on the
extracted netlist of 42e2ebe, with elements replaced in the netlist. They
are not part of the project's runs:
- QT replaced by an ideal current source: the least leg swing rose only to
  about 120 to 150 mV at typ and 210 to 230 mV at slow;
- with, in addition, the hold pair's bases buffered and every extracted
  capacitance removed: the held leg still moved about 110 to 150 mV p-p;
- the clock raised 0.2 V, as if L3 were closer to L2: about 100 mV at typ.

**Why it is not mended here.** The disturbance is larger than the margin
the stated levels leave. At slow the high leg sits 29 mV above the level
the per-leg measure needs (2.309 against 2.280 V). The levels gate
(`sim.levels`) lets the low leg sit at most 48 mV lower than it does. Removing the disturbance needs more headroom
under the tail, or more swing. The stack adds up to the 3.3 V supply with
nothing to spare (the SG13G2 toolchain notes, section 8):
- a smaller shift to L3 would be a resistor drop. The L3 study above found
  that slower, and unable to drive four latches;
- more swing takes the cascodes' VCE (one VBE less the swing) down to the
  model's 0.4 V.

Resizing inside the latch (loads, the followers' R1 and R2) was also tried
in scratch runs. It found sizes that pass this case and 127-bit PRBS7 at
20 and 10 Gb/s at the centre of each output bit: loads l 1.4u, R1 l 2.5u,
R2 l 60u, with least leg swings of 314 to 382 mV. They were not adopted:
- the held leg still moved about 0.25 V p-p;
- the sample sat on the disturbance's falling side: 2 ps earlier, the least
  leg swing was 230 mV;
- R2 of 60 um would be four rppd in series per leg, making the cell about
  8 um wider. Magic's extraction gives a bent rppd PCell the wrong length
  (243.5 um for 60 um), so one bent device is not an option.

The latch therefore stays as signed off. The misses stay listed, and
ci.pex_sim stays on the unmet list.


**Timing** (`make timing`, `etile/timing.py`): the figures a Liberty view
of the latch will hold, at typ and slow, on the extracted netlists and on
the hand-written schematics (the same code path). D through an ecl_buf
from an ideal L2 source with sdc.input_transition_ps edges; CLK through an
ecl_buf and an ecl_shift; Q/QN into sdc.max_fanout ecl_buf inputs;
bias_mirror's schematic on VB; every delay at the latch's own pins: from
the input difference's zero crossing to Q - QN's zero crossing and to each
leg's own 50 % crossing, each edge and each leg separately, the worst
(greatest) and least beside. **Setup and hold**: one D edge at an offset
from the closing CLK edge; the latch holds a value when Q - QN ends the run
at least 300 mV (half the stated differential swing, the |Q - QN| with
which the bit stream reads a bit) on that value's side and, within 25 ps
(one bit at sdc.serial_rate_gbps) of the later of the closing CLK edge and
the D edge at the pins, is below 150 mV on that side for the last time and
then reaches 300 mV; setup is the least CLK-after-D time at the pins at
which it captures the new value, hold the least D-after-CLK time at which
it keeps the old one, **found by bisection to 0.2 ps** of the D edge's
offset in +-12.8 ps (seven rounds; the first failing offset is printed
beside). A simpler criterion (Q - QN above 300 mV after the edge) is not
monotonic in the offset: the held Q - QN dips to about 205 mV after every
closing edge, even with D settled long before (`close_min_mv` in the
table; reported, not gated, as no limit for a transient dip is stated).

Run: `python -m etile.timing ecl_dlatch` from the sources of commit 596cfe1, 2026-12-18:

| netlist | corner | arc | Q - QN rise / fall (ps) | Q rise / fall (ps) | QN rise / fall (ps) | worst Q - QN (ps) | worst leg (ps) | least leg (ps) |
|---|---|---|---|---|---|---|---|---|
| extracted | typ | clock-to-Q (CLK rising) | 8.18 / 8.30 | 6.30 / 9.53 | 6.10 / 9.55 | 8.30 | 9.55 | 6.10 |
| extracted | typ | D-to-Q (transparent) | 6.99 / 6.49 | 5.39 / 7.26 | 5.10 / 8.31 | 6.99 | 8.31 | 5.10 |
| extracted | slow | clock-to-Q (CLK rising) | 11.57 / 11.67 | 9.31 / 12.36 | 9.10 / 12.42 | 11.67 | 12.42 | 9.10 |
| extracted | slow | D-to-Q (transparent) | 9.34 / 8.90 | 7.86 / 9.16 | 7.86 / 9.97 | 9.34 | 9.97 | 7.86 |
| schematic | typ | clock-to-Q (CLK rising) | 6.48 / 6.70 | 4.96 / 7.45 | 4.96 / 7.40 | 6.70 | 7.45 | 4.96 |
| schematic | typ | D-to-Q (transparent) | 5.68 / 5.36 | 4.42 / 5.72 | 4.39 / 6.50 | 5.68 | 6.50 | 4.39 |
| schematic | slow | clock-to-Q (CLK rising) | 9.43 / 9.67 | 7.62 / 10.01 | 7.64 / 9.95 | 9.67 | 10.01 | 7.62 |
| schematic | slow | D-to-Q (transparent) | 7.83 / 7.56 | 6.84 / 7.54 | 7.16 / 8.14 | 7.83 | 8.14 | 6.84 |

| netlist | corner | setup D rise / fall (ps) (first failing) | worst setup (ps) | hold D rise / fall (ps) (first failing) | worst hold (ps) | least Q - QN held: D moving / after closing (mV) | tail (mA) | I from VCC / sunk into VT (mA) | P = VCC x I(VCC) (mW) | static (mW) | runs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted | typ | 1.39 (1.19) / 1.46 (1.26) | 1.46 | -0.98 (-1.19) / -1.06 (-1.26) | -0.98 | 333.1 / 203.9 | 1.9183 | 4.214 / 2.285 | 13.906 | 13.705 | 10 |
| extracted | slow | 2.49 (2.29) / 2.72 (2.52) | 2.72 | 0.48 (0.29) / 0.22 (0.03) | 0.48 | 310.6 / 207.5 | 1.6175 | 4.013 / 2.371 | 12.580 | 12.420 | 10 |
| schematic | typ | 1.36 (1.15) / 1.36 (1.15) | 1.36 | -1.15 (-1.36) / -1.15 (-1.36) | -1.15 | 333.5 / 202.6 | 1.9190 | 4.200 / 2.270 | 13.859 | 13.705 | 10 |
| schematic | slow | 2.18 (1.97) / 2.18 (1.97) | 2.18 | -0.74 (-0.94) / -0.74 (-0.94) | -0.74 | 308.6 / 209.1 | 1.6178 | 3.999 / 2.357 | 12.537 | 12.420 | 10 |

Nine extracted clock-to-Q and D-to-Q figures at typ differ from the
schematic's by 21 to 23 % of the larger, past the comparison's 20 %, and the extracted hold at slow is
+0.48 / +0.22 ps against the schematic's -0.74 ps: thirteen figures of the
comparison are listed misses (`miss.timing.ecl_dlatch.*`), for the
latch's wiring capacitance (ecl_dlatch's section above). The comparison
itself (`tests/test_timing.py`) catches, on unit figure sets, a factor of 2
on every figure, a swapped edge, a swapped leg (Q for QN) and min for max,
and a factor of 2 on the real schematic figures wherever a value lies more
than 0.3 ps from zero.

## ecl_dlatch beside the kit (fig.kit_compare)

ecl_dlatch beside the kit's nearest cell, sg13g2_dlhq_1, at typ
(`sg13g2_stdcell_typ_1p20V_25C.lib`) and at slow
(`sg13g2_stdcell_slow_1p08V_125C.lib`, the kit's slow file at 125 C, the
specification's slow temperature), from the same `make timing` run. Delay:
clock-to-Q, the latch's extracted CLK-rising to Q - QN (rise, fall, mean)
into its load of sdc.max_fanout ecl_buf inputs; the kit's GATE to Q arc
(mean of cell_rise and cell_fall, bilinear in its tables) at the same load
(four ecl_buf input capacitances, measured as stage.py measures ecl_buf's)
and at **18.6 ps input transition, the least its tables hold**
(sdc.input_transition_ps, 10 ps, lies below them; a point outside a table
is an error). Area: each cell's LEF outline. Power: the latch's is the
specification's definitions.power (VCC times its mean current from VCC over
the timing run's pattern; the current it sinks into VT beside, not credited
back); the kit's at 1 GHz from its Liberty: GATE toggling, D one edge a
period while GATE is low, its internal energies times the rate, leakage and
the load's C V^2 f. Power-delay product = power x mean delay.

At typ:

| cell | area (um2) | W x H (um) | clock-to-Q rise / fall / mean (ps) | power (mW) | power-delay product (fJ) |
|---|---|---|---|---|---|
| ecl_dlatch (extracted, LEF ecl_dlatch.lef) | 1412.81 | 70.08 x 20.16 | 8.18 / 8.30 / 8.24 | 13.906 (static 13.705; 2.285 mA sunk into VT) | 114.6 |
| sg13g2_dlhq_1 (Liberty, GATE->Q) | 30.84 | 8.16 x 3.78 | 243.56 / 238.18 / 240.87 | 0.0639 (internal 0.0402, leakage 3.69e-07, load 0.0237) | 15.39 |

At slow:

| cell | area (um2) | W x H (um) | clock-to-Q rise / fall / mean (ps) | power (mW) | power-delay product (fJ) |
|---|---|---|---|---|---|
| ecl_dlatch (extracted, LEF ecl_dlatch.lef) | 1412.81 | 70.08 x 20.16 | 11.57 / 11.67 / 11.62 | 12.580 (static 12.420; 2.371 mA sunk into VT) | 146.1 |
| sg13g2_dlhq_1 (Liberty, GATE->Q) | 30.84 | 8.16 x 3.78 | 407.22 / 402.62 / 404.92 | 0.0552 (internal 0.0321, leakage 1.70e-06, load 0.0231) | 22.35 |

ecl_dlatch's clock-to-Q is about 29 times shorter than sg13g2_dlhq_1's at
typ and 35 times at slow, into the same load; the latch is 46 times larger
and draws about 220 times the power at 1 GHz (its current flows whatever
the rate); its power-delay product is 7.4 times the kit cell's at typ and
6.5 times at slow. The kit cell's figures are from its Liberty, not
simulated here.

## ecl_mux2's model, bit stream and timing

**Verilog model** `cells/ecl_mux2/ecl_mux2.v`: ports D0, D0N, D1, D1N, S,
SN, Y, YN (both legs of each pair; no supplies); combinational, no delays
(no Liberty view yet). Y = D1 while S = 1 and SN = 0, Y = D0 while S = 0
and SN = 1, YN its complement; equal or x/z legs of S give x on both
outputs, and so do equal or x/z legs of the selected data pair; the
unselected pair does not matter. Yosys (`read_verilog`, `read_slang`) and
iverilog (`-g2005 -Wall`) read it without a warning.
`tests/test_mux2_model.py` drives all 4096 combinations of the six inputs
in 0, 1, x and z against a Python statement of that function (the model
runner, shared with ecl_dlatch's test, is `tests/verilog_model.py`); each
model patch in `tests/cases/ecl_mux2/` compiles and fails: the select's
sense reversed (`model.select_sense_reversed`), x on the unselected pair
making Y x, equal select legs picking D0, equal legs of the selected pair
passing a value, and the stream's reversed model.

**The extracted bit stream against the model** (`make stream-ecl_mux2`,
`etile/stream.py`; the bench names the second data input `INPUT2`,
`INPUT2_N` and `SELECT_HIGH`, and the same code runs it). As the
serialiser's last 2:1 stage runs it: **the output at sdc.serial_rate_gbps
(40 Gb/s) with S a clock at half the output rate (20 GHz; the README's
half-rate clocking), and at limits.function_rate_min_gbps (10 Gb/s, S at 5
GHz)**, typ and slow. The output carries two periods of the library's PRBS7
(254 bits), split as a serialiser splits its stream: D0 takes the even bits
(PRBS7 from seed 0b0000111), D1 the odd (seed 0b1111111), 127 bits each at
half the output rate, each from an ideal L2 source through an extracted
ecl_buf, each changing in the middle of an output bit in which the other
input is selected (as the serialiser's latches deliver them; checked at
the pins as a condition of the test); S from an ideal L2 clock through an
extracted ecl_buf and an extracted ecl_shift; Y/YN into sdc.max_fanout
extracted ecl_buf inputs. Ten tails are more than one bias_mirror feeds
(nine, "Bias"): the mux, its loads, the select's ecl_buf and ecl_shift on
one bias_mirror (8 tails), the two data drivers on a second (2). Sampled at
the centre of each output bit against the model under iverilog, with the
swing verdict of each leg and of Y - YN at every sample; each driver's
output against its own model. Planted bugs (patches on copies, each failing
in `tests/test_stream.py`): the select legs swapped at the pins in a
layout copy (`stream.select_legs_swapped`: bit errors, the data phases
still as the test asks) and the model's select reversed
(`stream.model_select_reversed`: bit errors); and the specification's
fault.mux_select_reversed (above).

Run: `python -m etile.stream ecl_mux2` from the sources of commit 1f15d96, 2026-12-19 (extracted netlists; 30 and 20 Gb/s are the rates tried below the top rate, reported, not gated):

| corner | rate (Gb/s) | bits | errors | least abs(Y - YN) (mV) at bit | least swing Y (mV) at bit | least swing YN (mV) at bit | phase (ps) | crossing to sample, least (ps) | latency (ps) | drivers' outputs (D0; D1): errors, least abs(v), least swing of each leg (mV) | fails | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 40 | 254 | 0 | 314.6 at 9 | 263.6 at 49 | 249.6 at 141 | 19.69 | 11.94 | 13.44 | 0, 376.2, 376.7 / 372.3; 0, 370.7, 362.0 / 354.3 | swing_Y, swing_YN | FAIL |
| typ | 30 | 254 | 0 | 264.0 at 24 | 165.8 at 12 | 172.4 at 28 | 19.20 | 15.69 | 12.95 | 0, 358.8, 356.3 / 345.0; 0, 358.9, 349.7 / 361.0 | swing_diff, swing_Y, swing_YN | FAIL |
| typ | 20 | 254 | 0 | 364.8 at 15 | 324.1 at 54 | 306.0 at 6 | 19.43 | 24.29 | 13.18 | 0, 374.0, 365.2 / 370.4; 0, 373.1, 367.6 / 372.3 | - | pass |
| typ | 10 | 254 | 0 | 343.8 at 14 | 313.8 at 19 | 315.4 at 215 | 19.61 | 49.38 | 13.36 | 0, 374.6, 361.3 / 364.6; 0, 373.2, 360.0 / 364.7 | - | pass |
| slow | 40 | 254 | 0 | 343.2 at 3 | 326.4 at 3 | 332.1 at 125 | 23.66 | 11.21 | 17.41 | 0, 351.5, 283.9 / 304.8; 0, 360.7, 303.3 / 305.8 | driver_swing_Y | FAIL |
| slow | 30 | 254 | 0 | 285.7 at 15 | 229.4 at 15 | 233.5 at 238 | 24.92 | 16.02 | 18.67 | 0, 354.0, 338.8 / 345.7; 0, 352.1, 344.2 / 348.8 | swing_diff, swing_Y, swing_YN | FAIL |
| slow | 20 | 254 | 0 | 248.1 at 28 | 224.8 at 19 | 232.8 at 223 | 24.67 | 24.25 | 18.42 | 0, 332.5, 321.4 / 325.9; 0, 331.7, 317.1 / 325.0 | swing_diff, swing_Y, swing_YN | FAIL |
| slow | 10 | 254 | 0 | 303.9 at 28 | 260.8 at 54 | 263.8 at 237 | 24.99 | 49.39 | 18.74 | 0, 342.9, 328.8 / 331.9; 0, 342.0, 327.7 / 332.1 | swing_Y, swing_YN | FAIL |

| corner | rate (Gb/s) | select period (ps) | D0 crossings outside D1's phases | D0: least after its deselection / before its selection (ps) | D1 crossings outside D0's phases | D1: least after its deselection / before its selection (ps) |
|---|---|---|---|---|---|---|
| typ | 40 | 50.00 | 0 of 63 | 11.16 / 13.30 | 0 of 63 | 10.84 / 13.01 |
| typ | 30 | 66.67 | 0 of 63 | 15.41 / 17.50 | 0 of 63 | 15.09 / 16.79 |
| typ | 20 | 100.00 | 0 of 63 | 23.78 / 25.81 | 0 of 63 | 23.45 / 25.42 |
| typ | 10 | 200.00 | 0 of 63 | 48.77 / 50.86 | 0 of 63 | 48.46 / 50.47 |
| slow | 40 | 50.00 | 0 of 63 | 10.77 / 13.80 | 0 of 63 | 10.51 / 13.63 |
| slow | 30 | 66.67 | 0 of 63 | 14.65 / 18.21 | 0 of 63 | 14.41 / 17.89 |
| slow | 20 | 100.00 | 0 of 63 | 23.22 / 26.55 | 0 of 63 | 22.97 / 26.09 |
| slow | 10 | 200.00 | 0 of 63 | 48.17 / 51.60 | 0 of 63 | 47.94 / 51.28 |

**Every bit equals the model's at every rate and corner, and every data
crossing falls where its input is not selected; the stated swing is not
reached at every sample.** At typ, 40 Gb/s each leg's least swing at a
sample is 250 to 264 mV against the stated 300 mV: an output bit lasts
25 ps, about three select-path stage delays, and the sample falls on a leg
still settling after the select's edge (overshoot and undershoot up to
142.5 mV); the hand-written schematic misses it too (144 mV). At slow,
10 Gb/s each leg's least swing is 261 to 264 mV: Y's settled low is
1.982 V, 148 mV below the
2.13 V midpoint of the stated levels, so the settled swing by the stream's
measure is 296 mV before any ringing. At slow, 40 Gb/s the driving
ecl_buf's Y leg (283.9 mV) misses as ecl_buf's own stream does. Each is a
listed miss (`miss.stream.ecl_mux2.*`), with the schematic comparison's
differences (`miss.stream.ecl_mux2.compare.*`); ci.pex_sim stays on the
unmet list.

**Timing** (`make timing`, second part: `python -m etile.timing ecl_mux2`;
the experiment in `cells/ecl_mux2/ecl_mux2_timing.py`, what it shares with
ecl_dlatch's in `etile/timing.py`): the figures a Liberty view of the mux
will hold, at typ and slow, extracted and on the hand-written schematics.
D0 and D1 each through an ecl_buf, S through an ecl_buf and an ecl_shift,
Y/YN into sdc.max_fanout ecl_buf inputs, two bias_mirror (as in the
stream). Events: D0 rising and falling while selected, D1 the same, S
rising and falling with D1 = 1, D0 = 0 (Y with S) and with D1 = 0, D0 = 1
(Y against S), and each data input moving while unselected. Each delay at
the mux's own pins, from the input difference's zero crossing to Y - YN's
and to each leg's own 50 % crossing, each edge and each leg separately,
the worst (greatest) and least beside; the stage delay (the
specification's definitions.stage_delay) the mean of the difference's rise
and fall. Functional checks: at the end of every event Y - YN is on the
function's side by at least 300 mV (half the stated differential swing);
while the unselected input moves it stays above 150 mV on that side (the
least beside; a dip between the two is reported, not gated, as for the
latch's held value).

Run: `python -m etile.timing ecl_mux2` from the sources of commit 1f15d96, 2026-12-19:

| netlist | corner | path | Y - YN rise / fall (ps) | Y rise / fall (ps) | YN rise / fall (ps) | worst Y - YN (ps) | worst leg (ps) | least leg (ps) | stage delay (ps) |
|---|---|---|---|---|---|---|---|---|---|
| extracted | typ | D0-to-Y (S low) | 6.49 / 6.00 | 4.91 / 6.60 | 4.86 / 7.69 | 6.49 | 7.69 | 4.86 | 6.24 |
| extracted | typ | D1-to-Y (S high) | 5.92 / 6.10 | 5.07 / 6.74 | 4.91 / 6.52 | 6.10 | 6.74 | 4.91 | 6.01 |
| extracted | typ | S-to-Y, D1 = 1, D0 = 0 (Y with S) | 8.06 / 8.04 | 5.88 / 9.33 | 5.58 / 9.51 | 8.06 | 9.51 | 5.58 | 8.05 |
| extracted | typ | S-to-Y, D1 = 0, D0 = 1 (Y against S) | 7.84 / 8.67 | 5.60 / 10.17 | 5.96 / 9.33 | 8.67 | 10.17 | 5.60 | 8.25 |
| extracted | typ | S-to-Y (both; means) | 7.95 / 8.36 | - | - | 8.67 | 10.17 | 5.58 | 8.15 |
| extracted | slow | D0-to-Y (S low) | 8.72 / 8.23 | 7.24 / 8.43 | 7.43 / 9.38 | 8.72 | 9.38 | 7.24 | 8.47 |
| extracted | slow | D1-to-Y (S high) | 8.11 / 8.36 | 7.66 / 8.59 | 7.51 / 8.39 | 8.36 | 8.59 | 7.51 | 8.24 |
| extracted | slow | S-to-Y, D1 = 1, D0 = 0 (Y with S) | 11.46 / 11.32 | 8.68 / 12.15 | 8.33 / 12.51 | 11.46 | 12.51 | 8.33 | 11.39 |
| extracted | slow | S-to-Y, D1 = 0, D0 = 1 (Y against S) | 11.11 / 11.77 | 8.33 / 12.62 | 8.71 / 12.16 | 11.77 | 12.62 | 8.33 | 11.44 |
| extracted | slow | S-to-Y (both; means) | 11.29 / 11.54 | - | - | 11.77 | 12.62 | 8.33 | 11.41 |
| schematic | typ | D0-to-Y (S low) | 5.37 / 5.00 | 4.31 / 5.13 | 4.50 / 5.98 | 5.37 | 5.98 | 4.31 | 5.19 |
| schematic | typ | D1-to-Y (S high) | 4.90 / 5.11 | 4.59 / 5.25 | 4.58 / 5.10 | 5.11 | 5.25 | 4.58 | 5.00 |
| schematic | typ | S-to-Y, D1 = 1, D0 = 0 (Y with S) | 6.57 / 6.58 | 4.82 / 7.27 | 4.56 / 7.43 | 6.58 | 7.43 | 4.56 | 6.57 |
| schematic | typ | S-to-Y, D1 = 0, D0 = 1 (Y against S) | 6.35 / 6.99 | 4.56 / 7.76 | 4.86 / 7.25 | 6.99 | 7.76 | 4.56 | 6.67 |
| schematic | typ | S-to-Y (both; means) | 6.46 / 6.78 | - | - | 6.99 | 7.76 | 4.56 | 6.62 |
| schematic | slow | D0-to-Y (S low) | 7.48 / 7.10 | 6.95 / 6.91 | 8.51 / 7.64 | 7.48 | 8.51 | 6.91 | 7.29 |
| schematic | slow | D1-to-Y (S high) | 6.98 / 7.23 | 8.79 / 7.05 | 8.57 / 6.90 | 7.23 | 8.79 | 6.90 | 7.11 |
| schematic | slow | S-to-Y, D1 = 1, D0 = 0 (Y with S) | 9.64 / 9.51 | 7.38 / 9.84 | 7.08 / 10.18 | 9.64 | 10.18 | 7.08 | 9.58 |
| schematic | slow | S-to-Y, D1 = 0, D0 = 1 (Y against S) | 9.30 / 9.82 | 7.05 / 10.14 | 7.50 / 9.83 | 9.82 | 10.14 | 7.05 | 9.56 |
| schematic | slow | S-to-Y (both; means) | 9.47 / 9.67 | - | - | 9.82 | 10.18 | 7.05 | 9.57 |

| netlist | corner | least Y - YN while the unselected input moves (mV) | tail (mA) | I from VCC / sunk into VT (mA) | P = VCC x I(VCC) (mW) | static (mW) | runs |
|---|---|---|---|---|---|---|---|
| extracted | typ | 335.6 | 1.9226 | 4.222 / 2.291 | 13.933 | 13.717 | 2 |
| extracted | slow | 304.7 | 1.6257 | 4.025 / 2.380 | 12.619 | 12.444 | 2 |
| schematic | typ | 333.3 | 1.9228 | 4.204 / 2.273 | 13.875 | 13.717 | 2 |
| schematic | slow | 303.2 | 1.6258 | 4.008 / 2.362 | 12.565 | 12.444 | 2 |

Every leg's fall delay at typ, on every path (6.52 to 10.17 ps against
the schematic's 5.10 to 7.76 ps), and the worst-leg figures that take them,
thirteen figures, are past the comparison's 20 %: the outputs' Metal3 lines
to the centre tracks (about 1.9 fF a leg, "ecl_mux2: the 2:1 multiplexer")
slowed the legs' falls, which the followers' Q2 pull down, by 0.2 to
0.4 ps against the layout with each output above its own follower (the
run at 8c96c9e, 2026-12-18, when three of them missed), and changed their
rises by 0.1 ps or less. At slow three legs' rise and fall come in the
other order than on the schematic (D0-to-Y on YN, D1-to-Y on Y and YN; on
the schematic at slow the rising leg rests about 3 ps on a shelf at its
own 50 % level, so a leg's own crossing is ill-defined there; the
difference's figures agree): sixteen listed misses
(`miss.timing.ecl_mux2.*`). The comparison (`tests/test_mux2_timing.py`)
catches, on unit figure sets, a factor of 2, a swapped edge, a swapped leg
and min for max, each in both orders; a copy of the schematic with S and
SN exchanged (`tests/cases/ecl_mux2/timing.select_legs_exchanged.patch`)
fails the functional check. For context, the SG13G2 toolchain notes,
section 8, measured a mux schematic at typ at 4.0 ps data to output and 5.7
to 6.2 ps select to output at the pins; this cell's schematic gives 5.0 to
5.2 ps and 6.6 ps (its own circuit, load and measure).

## ecl_mux2 beside the kit (fig.kit_compare)

ecl_mux2 beside the kit's sg13g2_mux2_1, at typ and at slow (the Liberty
files of ecl_dlatch's comparison), from the same `make timing` run and by
the same rules: the kit's arcs read at 18.6 ps input transition (the least
its tables hold) and at the mux's own load, four ecl_buf inputs; D0-to-Y
beside A0->X, D1-to-Y beside A1->X, S-to-Y beside S->X (its default arc);
area from each LEF; the mux's power by definitions.power, the kit's at
1 GHz with S toggling and A0, A1 at different values. Power-delay product
= power x the greatest stage delay (S-to-Y; the kit's S->X).

At typ:

| cell | area (um2) | W x H (um) | D0-to-Y / A0->X rise / fall / mean (ps) | D1-to-Y / A1->X rise / fall / mean (ps) | S-to-Y / S->X rise / fall / mean (ps) | power (mW) | power-delay product (fJ) |
|---|---|---|---|---|---|---|---|
| ecl_mux2 (extracted, LEF ecl_mux2.lef) | 1412.81 | 70.08 x 20.16 | 6.49 / 6.00 / 6.24 | 5.92 / 6.10 / 6.01 | 7.95 / 8.36 / 8.15 | 13.933 (static 13.717; 2.291 mA sunk into VT) | 113.6 |
| sg13g2_mux2_1 (Liberty) | 18.14 | 4.8 x 3.78 | 173.83 / 194.40 / 184.11 | 173.71 / 194.57 / 184.14 | 176.71 / 196.04 / 186.37 | 0.0743 (internal 0.0269, leakage 2.46e-07, load 0.0474) | 13.84 |

At slow:

| cell | area (um2) | W x H (um) | D0-to-Y / A0->X rise / fall / mean (ps) | D1-to-Y / A1->X rise / fall / mean (ps) | S-to-Y / S->X rise / fall / mean (ps) | power (mW) | power-delay product (fJ) |
|---|---|---|---|---|---|---|---|
| ecl_mux2 (extracted, LEF ecl_mux2.lef) | 1412.81 | 70.08 x 20.16 | 8.72 / 8.23 / 8.47 | 8.11 / 8.36 / 8.24 | 11.29 / 11.54 / 11.41 | 12.619 (static 12.444; 2.380 mA sunk into VT) | 144.0 |
| sg13g2_mux2_1 (Liberty) | 18.14 | 4.8 x 3.78 | 300.58 / 333.24 / 316.91 | 300.46 / 333.76 / 317.11 | 305.31 / 333.11 / 319.21 | 0.0685 (internal 0.0222, leakage 1.06e-06, load 0.0463) | 21.86 |

ecl_mux2's select-to-output is 23 times shorter than sg13g2_mux2_1's S->X
at typ and 28 times at slow, and its data-to-output (D0-to-Y) 30 and 37
times, into the same load; it is 78 times larger and draws about 190 times
the power at 1 GHz; its power-delay product is 8.2 times the kit cell's at
typ and 6.6 times at slow. The kit cell's figures are from its Liberty, not
simulated here.

## Transient VCE (fig.vce_transient)

The least and greatest VCE of every npn13G2 over the transient into the pad,
at typ and slow, beside the range in which the kit's npn13G2 model states
itself valid (read at run time from the header of the kit's
`sg13g2_hbt_mod.lib`, "Valid range for model": 0.4 to 2.0 V). Both
netlists are in each cell's report, each with its step check (see "The
solver's step"); the extracted one:

From `make -j 7 cells`, 2026-12-20, sources of commit ed46e05 (reports
committed in 55be85e; every figure as in the runs at 4733767, 1c40b00,
0645fe2, dbc6a2f, 5099129, ef953f4, 8b8a033, 7aa4140 and de09c1c); a value in brackets is the step check's run at the
maximum step 0.05 ps, where the figure moved past the comparison's
tolerance:

| cell | corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|---|
| fpd_ef | typ | D1 | 0.542 | 0.870 | inside |
| fpd_ef | typ | Q1 | 0.294 | 1.105 | below its least |
| fpd_ef | typ | Q2 | 0.670 | 1.152 | inside |
| fpd_ef | slow | D1 | 0.459 | 0.796 | inside |
| fpd_ef | slow | Q1 | 0.206 (0.241 at 0.05 ps) | 0.970 | below its least |
| fpd_ef | slow | Q2 | 0.655 | 1.130 | inside |
| rpd_ef | typ | Q1 | 0.877 | 1.253 | inside |
| rpd_ef | slow | Q1 | 0.806 | 1.160 | inside |

**fpd_ef's Q1 least VCE at slow is not a figure of the circuit: it rests on
the solver's step, and this is not mended.** The shared case c-vce-step
(committed byte for byte as `tests/fixtures/c-vce-step/`; CI runs it,
`tests/test_step.py`) is one rising edge of fpd_ef's slow bench, extracted,
into the pad; the project's bench on the case's input gives 0.2061, 0.2413
and 0.2654 V at the maximum steps 0.5, 0.05 and 0.02 ps, as the case
states. Runs on copies of the bench's slow deck made for this look
(2026-12-19, ngspice 45, only the `tran` line or one `.options` entry
changed) gave 0.284 V at 0.01 ps; at 0.005 ps and finer the deck stops at
the input's PWL corner ("timestep too small"), with Q1's VCE already at
0.33 to 0.37 V there against 0.26 V at 0.5 ps. Gear integration moves the
same way. At 0.5 ps, reltol 1e-4 or 1e-5, trtol 1 and chgtol 1e-17 to
1e-19, each alone, moved it by 2.1 mV at most (the solver's step control
did not cut below the maximum step); reltol 1e-6 gave 0.225 V (the step
control then cut steps), and reltol 1e-6 at 0.05 ps, or chgtol 1e-18 with
trtol 1, stopped at the input's PWL corner. The same look found where it comes from: one npn13G2
(Nx 2, hbt_wcs, 125 C) as an emitter follower alone, 200 ohm to 3.135 V on
its collector, 0.25 pF and a 2 mA sink on its emitter, its base a smooth
tanh step from 2.755 to 3.135 V, gives a least VCE of 0.213, 0.260, 0.289,
0.307, 0.323, 0.345 and 0.361 V at the maximum steps 0.5, 0.05, 0.02,
0.01, 0.005, 0.002 and 0.001 ps: it keeps rising about 17 mV a halving,
with no settled value. On a copy of the kit's model card with its
quasi-saturation parameters vo and gamm set to 0 the same follower gives
0.2512 and 0.2511 V at 0.5 and 0.05 ps; self-heating off, avalanche off,
the parasitic substrate transistor off, tr 0 or rci 0 each left the move
in place. So the least VCE the model gives once the base-collector
junction is forward-biased (VCE below about 0.4 V, outside the range the
model's header states) depends on the step through the model's
quasi-saturation terms, not on this cell's netlist, and no step the
benches can run gives it a settled value. What holds at every step tried:
the verdict (below the model's stated least), and the time Q1 spends
below 0.4 V on each rising edge at slow, 26.5, 25.2, 24.9 and 24.8 ps at
0.5, 0.05, 0.02 and 0.01 ps (from the same runs). The figure stays in the
tables with the refined value beside it, and its rows stay on the unmet
list (`miss.step.fpd_ef.<netlist>.tran.slow.vce_q1_min`, and the study's
`miss.step.study.fpd_ef.*.vce_q1_min` for the pad at slow and 250 and
500 fF at slow, 500 fF at typ). Every other figure of every cell's
bench, Q1's least VCE at typ among them (0.294 against 0.299 V at
0.05 ps), passed the step check.

ecl_buf, from `make ecl_buf`, 2026-12-17, commit ae2b73f (extracted; each leg into 20 fF at
40 Gb/s):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1N | 0.572 | 0.848 | inside |
| typ | D1P | 0.569 | 0.846 | inside |
| typ | Q1N | 0.435 | 1.151 | inside |
| typ | Q1P | 0.435 | 1.156 | inside |
| typ | Q2N | 0.576 | 1.167 | inside |
| typ | Q2P | 0.575 | 1.171 | inside |
| typ | QA | 0.866 | 1.424 | inside |
| typ | QAN | 0.861 | 1.284 | inside |
| typ | QCA | 0.473 | 0.907 | inside |
| typ | QCAN | 0.461 | 0.873 | inside |
| typ | QT | 1.087 | 1.235 | inside |
| slow | D1N | 0.546 | 0.774 | inside |
| slow | D1P | 0.544 | 0.772 | inside |
| slow | Q1N | 0.360 | 0.982 | below its least |
| slow | Q1P | 0.362 | 0.985 | below its least |
| slow | Q2N | 0.595 | 1.114 | inside |
| slow | Q2P | 0.596 | 1.117 | inside |
| slow | QA | 0.814 | 1.281 | inside |
| slow | QAN | 0.809 | 1.226 | inside |
| slow | QCA | 0.458 | 0.824 | inside |
| slow | QCAN | 0.449 | 0.803 | inside |
| slow | QT | 1.081 | 1.196 | inside |

ecl_buf's follower Q1 (Q1P, Q1N) dips to about 0.36 V at slow, below the
model's stated least, as fpd_ef's Q1 does and for the same reason; every
other npn13G2 of ecl_buf stays inside. The pair's greatest VCE over the
transient (1.424 V at typ) is above its DC value (1.261 V); where in the
edge it peaks was not looked into.

ecl_dlatch and ecl_shift (`make all`, 2026-12-18, sources of commit
596cfe1; every device's row in `cells/ecl_dlatch/ecl_dlatch.report.md` and
`cells/ecl_shift/ecl_shift.report.md`, extracted and schematic): over
ecl_dlatch's transparent transient its followers' Q1 dip to 0.361 V at slow
(below the model's stated least, as ecl_buf's) and its tail QT ranges 0.372
to 0.398 V at typ (below) and 0.411 to 0.439 V at slow (inside); clocked at
20 GHz it dips further (0.268 V at typ, "The lower level L3"). Every other
npn13G2 of ecl_dlatch, and all four of ecl_shift, stay inside the stated
range.

fpd_ef's Q1 leaves the stated range on every rising edge; the DC check
(the table under "Supplies and VT") cannot see it. Read from the waveform
files of the runs at 4733767 (`build/main-fpd_ef-pex-tran-<corner>/tran.txt`,
sample to sample), Q1's VCE stays below 0.4 V for about 10 ps (typ) and
26 to 26.5 ps (slow) after each of the pattern's five rising edges, and
above it for the rest of the 2.8 ns pattern. The
sizing stays, and the reason is in SIZES: the dip is the feedback that
makes the pull-down active (section II: Q1's current surge through R1 pulls
Y down, which turns Q2 off through D1). The paper's cure for Q1 saturating
is the clamp D2, which is not built; no run with D2 or another R1 was made,
so whether either would help here is not known. What the figures in that
window rest on is the VBIC model outside the range its header states; the
extracted and schematic runs agree on them within the comparison's
tolerance, but both run at the same step, so that agreement says nothing
of the step (the step check does). rpd_ef's Q1 stays inside the range.

## fpd_ef against rpd_ef (fig.fpd_vs_rpd)

Both extracted cells, the same input, equal DC current at typ with X high,
at typ and slow, into the sg13g2_IOPadAnalog netlist (`pad`) and into
lumped capacitors of 20 to 500 fF to VEE without the pad. Power is the
specification's (definitions.power): VCC times the cell's mean current from
VCC over the pattern; the current the cell sinks into VT is drawn from VCC,
is not credited back, and is reported beside it (the input's drive and the
pad's own rails are not in it). `make study` writes the plots.

Run: `make study`, 2026-12-18, commit 13eeaf5 (extracted netlists; every figure but the currents' and powers' as in its run at b5b75ec;
the gate compared every figure and slope with the schematics' and found them
within tolerance; the schematics' table is in the run's `study.json`):

| corner | load | cell | delay rise / fall (ps) | 20-80 % rise / fall (ps) | swing eye (mV) | overshoot / undershoot (mV) | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|---|---|---|---|---|---|
| typ | pad | fpd_ef | 2.98 / 3.08 | 8.47 / 6.58 | 395.7 | 27.3 / 55.3 | 2.234 / 2.234 | 7.371 |
| typ | pad | rpd_ef | 3.56 / 11.95 | 8.86 / 25.40 | 358.4 | 0.2 / -0.3 | 1.605 / 1.604 | 5.297 |
| typ | 20f | fpd_ef | 0.62 / 0.42 | 7.09 / 6.89 | 399.3 | 15.1 / 15.1 | 2.174 / 2.177 | 7.174 |
| typ | 20f | rpd_ef | 0.76 / 0.87 | 7.42 / 7.61 | 376.8 | 1.3 / 0.2 | 1.591 / 1.593 | 5.250 |
| typ | 50f | fpd_ef | 1.10 / 0.95 | 6.81 / 5.79 | 398.3 | 31.2 / 20.5 | 2.181 / 2.184 | 7.197 |
| typ | 50f | rpd_ef | 1.55 / 2.42 | 7.41 / 8.61 | 376.8 | 0.0 / -0.0 | 1.592 / 1.594 | 5.253 |
| typ | 100f | fpd_ef | 2.07 / 2.16 | 6.95 / 5.65 | 399.3 | 39.5 / 58.4 | 2.209 / 2.212 | 7.290 |
| typ | 100f | rpd_ef | 2.68 / 6.22 | 7.61 / 14.63 | 376.8 | 0.0 / -0.0 | 1.596 / 1.598 | 5.267 |
| typ | 250f | fpd_ef | 5.25 / 5.63 | 10.72 / 8.02 | 399.3 | 39.3 / 81.4 | 2.294 / 2.300 | 7.571 |
| typ | 250f | rpd_ef | 5.20 / 21.53 | 9.73 / 36.23 | 356.7 | 0.0 / -0.0 | 1.611 / 1.614 | 5.317 |
| typ | 500f | fpd_ef | 10.17 / 10.62 | 19.56 / 12.61 | 395.1 | 25.1 / 71.7 | 2.383 / 2.400 | 7.862 |
| typ | 500f | rpd_ef | 8.36 / 47.64 | 17.32 / 71.68 | 260.2 | 0.0 / -0.0 | 1.637 / 1.640 | 5.402 |
| slow | pad | fpd_ef | 5.04 / 5.91 | 12.16 / 8.49 | 368.4 | 30.7 / 64.4 | 1.832 / 1.841 | 5.742 |
| slow | pad | rpd_ef | 4.60 / 14.75 | 10.32 / 30.18 | 324.9 | 0.2 / -0.5 | 1.419 / 1.422 | 4.448 |
| slow | 20f | fpd_ef | 1.20 / 1.38 | 7.10 / 6.42 | 379.4 | 18.7 / 22.3 | 1.776 / 1.783 | 5.567 |
| slow | 20f | rpd_ef | 1.02 / 1.19 | 7.38 / 7.67 | 353.6 | 1.3 / 0.2 | 1.405 / 1.411 | 4.403 |
| slow | 50f | fpd_ef | 1.98 / 2.50 | 6.98 / 6.10 | 374.7 | 35.6 / 56.2 | 1.788 / 1.796 | 5.605 |
| slow | 50f | rpd_ef | 2.04 / 3.16 | 7.42 / 9.28 | 353.6 | 0.0 / -0.0 | 1.406 / 1.412 | 4.407 |
| slow | 100f | fpd_ef | 3.42 / 4.31 | 8.16 / 6.81 | 379.4 | 44.7 / 81.7 | 1.816 / 1.824 | 5.692 |
| slow | 100f | rpd_ef | 3.43 / 7.37 | 7.84 / 16.12 | 353.5 | 0.0 / -0.0 | 1.409 / 1.416 | 4.418 |
| slow | 250f | fpd_ef | 7.73 / 8.99 | 15.32 / 10.16 | 351.4 | 37.6 / 83.6 | 1.869 / 1.887 | 5.859 |
| slow | 250f | rpd_ef | 6.37 / 23.72 | 11.36 / 39.77 | 322.2 | 0.0 / -0.0 | 1.423 / 1.429 | 4.460 |
| slow | 500f | fpd_ef | 15.55 / 15.17 | 29.47 / 15.38 | 379.5 | 22.2 / 70.9 | 1.926 / 1.968 | 6.039 |
| slow | 500f | rpd_ef | 10.45 / 51.58 | 24.27 / over a bit | 233.1 | 0.0 / -0.0 | 1.444 / 1.452 | 4.528 |

The study's step check (each extracted point again at the maximum step
0.05 ps; `etile.study.run` and `judge` on the extracted netlists of the
`make -j 7 cells` run at f603118, 2026-12-19, every point, not `make study`
itself, which was not run again): no figure of the table above moved past
the comparison's tolerance; the only figure that did is fpd_ef's Q1 least
VCE, which the table does not show (at slow into the pad 0.206 against
0.241 V, into 250 fF 0.194 against 0.239 V, into 500 fF 0.193 against
0.247 V; at typ into 500 fF 0.237 against 0.275 V), for the reason under
"Transient VCE (fig.vce_transient)"; its four rows are on the unmet list.

| corner | cell | fall / rise delay against load (ps/pF) |
|---|---|---|
| typ | fpd_ef | 21.5 / 20.1 |
| typ | rpd_ef | 99.2 / 15.5 |
| slow | fpd_ef | 28.6 / 29.9 |
| slow | rpd_ef | 106.5 / 19.2 |

| corner | fpd_ef wins from (fall delay) | (mean of rise and fall delay) |
|---|---|---|
| typ | every load (below 20 fF) | every load (below 20 fF) |
| slow | 27 fF | 30 fF |

Into the pad at typ, fpd_ef's fall delay is 3.08 ps against rpd_ef's 11.95 ps
(3.9 times shorter) and its 20-80 % fall 6.58 against 25.40 ps; its rise delay
is 2.98 against 3.56 ps; its cell power is 7.371 against 5.297 mW (39 %
higher: rpd_ef's current falls to 1.31 mA with X low, fpd_ef's stays near
1.95 mA). At slow the fall delay is 5.91 against 14.75 ps (2.5 times).
Against the independent schematic run at typ with an ideal 570 ohm
pull-down (fall delay 4.5 times shorter, cell power 32 % higher): the
project's schematics give 4.5 times (2.63 against 11.79 ps) and 39 %
(7.344 against 5.296 mW) in the same study run; extraction takes the ratio
to 3.9, mostly by slowing fpd_ef's fall (2.63 to 3.08 ps, while rpd_ef's
moves from 11.79 to 11.95 ps). The independent run's cell power (32 %
higher) does not say how it counted VT's current, so it is not set beside
these figures; a later independent simulation of the committed schematics
(its own decks) found 7.34 and 5.30 mW drawn from VCC, which the project's
schematics give (7.344 and 5.296 mW). Into lumped loads the fall delay grows by
21.5 ps/pF for fpd_ef and 99.2 ps/pF for rpd_ef at typ (4.6 times), while
fpd_ef's rise slope (20.1 ps/pF) is a little steeper than rpd_ef's (15.5).
fpd_ef wins on fall delay at every load of the study at typ (its 0.42 ps
against 0.87 ps at 20 fF); at slow it starts to win at about 27 fF (30 fF on
the mean of rise and fall). Into 500 fF at slow rpd_ef's fall does not
reach its 20 % point before the next input edge, and its eye closes to
233 mV, below the stated 300 mV. The paper's ratios (2.7 times on
pull-down delay, about 10 times on pull-down drive at 1 mW) are context
only: another process, load and power.

## The I_R2/I_R1 sweep (proof.ir2_ir1_sweep)

fpd_ef with only R2 changed: R2's drawn l times each factor, set on R2's
device line of the extracted netlist of the design's layout (the layout is
not rebuilt per point, so the wiring parasitics are the design's), and the
same on the schematic; R2 in the formula is that point's. At typ and slow,
into the pad. Gates (`etile/sweep.py`): every point yields every figure (a
point that does not stays in the table as a miss and must be on the unmet
list), the ratios at typ span at least 0.03 to 0.5, the design's point
equals the sign-off's figures within the comparison's tolerances, and each
point's extracted figures agree with its schematic's. The paper's 0.1
optimum is context only.

Run: `make sweep`, 2026-12-18, commit 13eeaf5 (extracted netlist; every figure but the currents' and powers' as in its run at b5b75ec;
every point also ran on the schematic and was compared):

| R2 l factor | corner | I_R2/I_R1 | I_EF sim / formula (mA) | delay rise / fall (ps) | 20-80 % fall (ps) | swing eye (mV) | overshoot / undershoot (mV) | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|---|---|---|---|---|---|---|
| 3.6 | typ | 0.026 | 2.324 / 2.324 | 3.42 / 2.97 | 6.42 | 398.4 | 0.4 / 64.1 | 2.524 / 2.527 | 8.330 |
| 3.6 | slow | 0.026 | 1.894 / 1.894 | 5.61 / 5.64 | 8.17 | 378.5 | 5.8 / 73.9 | 2.083 / 2.099 | 6.530 |
| 2.5 | typ | 0.038 | 2.242 / 2.242 | 3.29 / 2.93 | 6.41 | 397.2 | 8.9 / 62.2 | 2.429 / 2.431 | 8.016 |
| 2.5 | slow | 0.039 | 1.827 / 1.828 | 5.44 / 5.62 | 8.16 | 373.9 | 13.2 / 72.5 | 2.004 / 2.018 | 6.283 |
| 1.7 | typ | 0.058 | 2.142 / 2.142 | 3.14 / 2.95 | 6.44 | 398.4 | 18.5 / 59.8 | 2.341 / 2.342 | 7.724 |
| 1.7 | slow | 0.058 | 1.744 / 1.745 | 5.27 / 5.67 | 8.22 | 368.8 | 22.0 / 70.1 | 1.927 / 1.939 | 6.042 |
| 1.25 | typ | 0.079 | 2.049 / 2.049 | 3.04 / 3.01 | 6.51 | 397.5 | 24.8 / 57.4 | 2.277 / 2.278 | 7.513 |
| 1.25 | slow | 0.080 | 1.667 / 1.667 | 5.13 / 5.78 | 8.34 | 363.5 | 27.9 / 67.2 | 1.870 / 1.880 | 5.864 |
| 1 (design) | typ | 0.100 | 1.972 / 1.972 | 2.98 / 3.08 | 6.58 | 395.7 | 27.3 / 55.3 | 2.234 / 2.234 | 7.371 |
| 1 (design) | slow | 0.101 | 1.603 / 1.603 | 5.04 / 5.91 | 8.49 | 368.4 | 30.7 / 64.4 | 1.832 / 1.841 | 5.742 |
| 0.7 | typ | 0.145 | 1.827 / 1.827 | 2.94 / 3.31 | 6.81 | 395.3 | 27.9 / 51.0 | 2.170 / 2.170 | 7.161 |
| 0.7 | slow | 0.146 | 1.483 / 1.483 | 4.93 / 6.27 | 8.87 | 373.4 | 31.8 / 58.5 | 1.774 / 1.782 | 5.563 |
| 0.45 | typ | 0.228 | 1.600 / 1.600 | 3.04 / 3.87 | 7.43 | 395.7 | 25.4 / 43.1 | 2.101 / 2.100 | 6.932 |
| 0.45 | slow | 0.229 | 1.296 / 1.296 | 4.94 / 7.17 | 9.80 | 373.2 | 28.7 / 48.3 | 1.714 / 1.719 | 5.373 |
| 0.3 | typ | 0.341 | 1.330 / 1.330 | 3.28 / 5.02 | 8.77 | 395.3 | 20.2 / 32.2 | 2.049 / 2.048 | 6.760 |
| 0.3 | slow | 0.343 | 1.075 / 1.075 | 5.15 / 8.92 | 11.62 | 372.2 | 22.5 / 35.0 | 1.670 / 1.674 | 5.236 |
| 0.22 | typ | 0.458 | 1.075 / 1.075 | 3.56 / 7.01 | 11.05 | 394.7 | 14.3 / 20.9 | 2.020 / 2.018 | 6.665 |
| 0.22 | slow | 0.461 | 0.869 / 0.869 | 5.47 / 11.67 | 14.66 | 367.6 | 15.7 / 21.5 | 1.647 / 1.650 | 5.164 |
| 0.17 | typ | 0.578 | 0.831 / 0.831 | 3.89 / 10.60 | 15.22 | 392.9 | 8.0 / 9.7 | 2.007 / 2.006 | 6.625 |
| 0.17 | slow | 0.580 | 0.674 / 0.674 | 5.88 / 16.39 | 20.30 | 367.9 | 8.5 / 8.3 | 1.639 / 1.641 | 5.139 |

The fall delay at typ is least (2.93 ps) at I_R2/I_R1 = 0.04 and grows
slowly to 3.08 ps at the design's 0.10, then fast (7.0 ps at 0.46, 10.6 ps
at 0.58): a large I_R2 leaves less current for Q2's pull-down. The design's
0.10 is within 0.15 ps of the least fall delay at 8 % less power than the
0.04 point (7.37 against 8.02 mW) and with less undershoot (55 against
62 mV). One point is a listed miss on the unmet list: at R2 l x0.17
(I_R2/I_R1 0.58) the extracted overshoot and undershoot differ from the
schematic's by more than the comparison's tolerance (8.0 against 4.5 mV
overshoot at typ); every other figure of that point agrees, and the point
stays in the table.

## Extracted against schematic

Each figure is compared with the same bench on the hand-written schematic
(`etile.sim.compare`: DC within 2 % (currents with a 10 nA floor), delays
and 20-80 % times within 20 % or 0.3 ps, swing within 10 %, overshoot and
ringing within 30 % or 2 mV, the least and greatest transient VCE within
10 % or 30 mV, power within 3 %, delay-against-load slopes within 20 %;
rise and fall order of delays and edge times checked; a least value above
its greatest in either set fails whatever the tolerance; an edge that did
not complete before the next input edge agrees only with the same). A
figure that differs fails the step `sim.compare` unless the unmet list
holds its row `miss.compare.<cell>.<figure>` (a listed miss, shown in the
report); a listed row whose figure agrees again fails the step, so the row
must go. Both netlists run at the same maximum step, so the comparison
cannot see a figure that rests on the step; the step check does ("The
solver's step"). The VCE
tolerance was set from the study's points, where the largest difference was
22 mV (fpd_ef's D1 and Q1 least VCE into 500 and 100 fF). `tests/test_sim.py`
checks on real extracted/schematic figure pairs of both cells
(`tests/cases/<cell>/figures.*.json`) that every figure above its floor,
doubled or halved, is caught, that a swapped edge (delay and 20-80 % time of
rise and fall exchanged) is caught at each corner (on each leg and on the
difference, for ecl_buf), that the least and greatest VCE of each npn13G2
exchanged are caught (QT's VCE range in ecl_buf at slow, 1.08 to 1.20 V, is
narrower than the 10 % tolerance: the order check catches it), that
ecl_buf's YN leg inverted is caught, and that bias_mirror's current summed
over the tails of one state read in the other is caught. A swap of the delays
alone is not caught where rise and fall delays differ by less than the
tolerance (0.1 ps apart at typ for fpd_ef): such a swap changes no figure by
more than the simulations' own spread.

## Notes on the kit's tools

- The kit's Magic tech is corrected on a copy (`tech/ihp-sg13g2-magic.patch`):
  the npn13G2 emitter contact is connected to Metal1, and the npn13g2
  extraction line writes le and we in the right order.
- netgen's kit setup ignores Nx; `tech/netgen_setup.tcl` adds it back as an
  integer property. netgen compares rsil/rppd w and l within 1 % and, with
  Magic's netlist as the first circuit, npn13G2 le/we exactly. The KLayout
  deck compares every device parameter exactly.
- Both LVS tools match top-level ports by name; each LVS step therefore also
  compares a wrapper that instantiates the cell by position, so a swapped
  `.subckt` port order fails LVS.
- Both LVS tools and run_drc.py can exit 0 on a failure: every verdict is
  read from the report, and a missing, truncated or unparsed report is an
  error.
- ngspice 45 with the kit's npn13G2 model gives, once a device saturates
  (VCE below about 0.4 V), a VCE that keeps moving as the maximum time
  step is refined, through the model's quasi-saturation terms (vo, gamm);
  see "Transient VCE (fig.vce_transient)". The sign-off's step check finds
  any reported figure that moves so.
- KLayout sometimes crashes (segmentation fault) in the kit's DRC deck; one
  CI run here lost the abutment array's DRC that way. A crash writes no
  verdict and is never read as a pass: the same check is run again, at most
  three runs in all, each logged. DRC runs with one thread a run
  (`--density_thr=1`), as several run side by side under pytest-xdist.
- The rppd PCell's current rating (`CbResCurrent` in the kit's PCell
  library) also works out a contact limit (techparams `rppdG2_ikspec`,
  0.30 mA a contact) but returns only the width rating (`rppdG2_ipspec`,
  1.2 mA/um); rpd_ef's RPD is sized to the returned width rating. At slow,
  ngspice prints the rppd model's "voltage is greater than specified by
  vmax" warning on rpd_ef's decks; the run goes on and its operating point
  is the one reported (a warning is not read as an error).
- bias_mirror's VT is a port with no device on it (the VT track passes
  through). The kit's KLayout deck drops that empty net from both netlists,
  so KLayout LVS does not check VT there; netgen reports "disconnected node:
  VT" for both circuits and pairs the two by name. The LEF check finds the
  VT pin on its shape. The kit's deck also merges the ptap1 ties of a cell
  into one device (areas summed), so it checks the total tie area, not the
  number of ties; their places are judged by the tie steps (see "Substrate
  ties: the pitch the kit's deck does not check").
- KLayout names PCell variant cells alike in every layout (`npn13G2`,
  `npn13G2$1`, `rppd`, ...), so the same name meant a different device in
  each cell's GDS, and reading two cells' GDS into one layout with KLayout's
  default conflict handling overlaid them into one cell without a warning
  ("OpenROAD with custom ECL row cells on SG13G2: notes", section "Seen
  with the project's own cells"). Every sub-cell of a cell's GDS is now named
  `<cell>__<name>` (`etile.devices.unique_name`; `$` becomes `_`), see
  "Sub-cell names".
- The kit's SG13_dev PCell library writes fixed-name files into the
  temporary folder each time KLayout starts; every kit tool run therefore
  gets a temporary folder of its own under `build/tmp`.

## Packages

Every package named by the issues and the specification is served by the
registries this project uses; none was replaced. matplotlib (the study's
plots) comes from PyPI like the others.
