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
(`pip install -e '.[test]'`: PyYAML, klayout, pytest, pytest-xdist):

    make all     # build and sign off every cell (today: fpd_ef); writes LEF and report
    make test    # the tests that gate CI (the command .ci/run calls)

The machine must have Magic, netgen, KLayout, ngspice 45 on PATH, the kit at
`$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) and a Python with the
klayout module for the kit's `run_drc.py`/`run_lvs.py` (`$PYTHON_EXE`, else
`/opt/eda/bin/python3`). Every tool run sets `PDK=ihp-sg13g2` itself (the
shell's PDK may name another kit). `.ci/run` installs the Python packages
and any missing apt package it uses (make, git, patch), checks the tools and
the kit and names what is missing, runs `make test` with an empty HOME,
judges its own time against the specification's `limits.ci_minutes_max`, and
prints the unmet list.

## Make targets

| target | what it does |
|---|---|
| `make all` | `setup`, every cell, `unmet` |
| `make setup` | `pip install -e '.[test]'` |
| `make fpd_ef` | `python -m etile build fpd_ef`: layout from `cells/fpd_ef/fpd_ef.py` into `build/main-fpd_ef/`, DRC on the cell and its abutment array, LVS (KLayout deck on the GDS, netgen on Magic's extraction) against `cells/fpd_ef/fpd_ef.spice`, extracted devices and Nx against the schematic, ngspice at typ and slow on the extracted netlist and on the schematic, their comparison, LEF regenerated into `cells/fpd_ef/fpd_ef.lef`, report into `cells/fpd_ef/fpd_ef.report.md`; exits 1 on any miss |
| `make lef` | regenerate the committed LEF views only |
| `make test` | `pytest -n $(nproc) --dist loadgroup` over `tests/` |
| `make unmet` | print the unmet list |
| `make clean` | remove `build/` |

GDS, extraction output and waveforms stay in `build/` (never committed).

## Repository

| path | what |
|---|---|
| `etile/` | one module per flow step: `spec`, `kit`, `template`, `devices` (PCells through `klayout -zz`), `magic` (tech copy and patch, runner), `cell` (cell driver: Magic Tcl, boundary, abutment array), `drc`, `extract`, `lvs_klayout`, `lvs_netgen`, `netlist` and `sim` (ngspice), `lef`, `nokitcell`, `flow` (every step on one cell), `unmet`, `citime` |
| `cells/<cell>/` | side by side: the cell's source `<cell>.py` (sizes and sizing reasoning, placement, wiring), its hand-written schematic `<cell>.spice`, its LEF `<cell>.lef` and its report `<cell>.report.md` |
| `tech/` | `ihp-sg13g2-magic.patch` (corrections applied to a copy of the kit's Magic tech, each changed line's reason in its header) and `netgen_setup.tcl` (sources the kit's netgen setup, then makes Nx count) |
| `tests/` | the gates; `tests/cases/` holds inputs the project wrote (fault patches, trimmed and truncated reports), `tests/fixtures/` files taken from elsewhere |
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
  track (for the cells that have a current source) takes its own Metal3
  track; no such cell is built yet.
- **Signal pins**: Metal2 vertical stripes 0.30 wide on the Metal2 tracks
  (x = 0.24 + k x 0.48), kept at least 1.5 from the row edges; a
  differential signal is a pair of such stripes (fpd_ef is single-ended: a
  differential output is two fpd_ef side by side).
- **Substrate ties**: ptap1 0.78 x 0.78 at y 0.30 to 1.08 along the VEE edge,
  at both ends of every cell and at most 20 apart between them (rule LU.b),
  each tied to VEE by its via stack. No ntap1 is needed by the cells built so
  far (the npn13G2 collector wells are the PCell's own).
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
supply_scale. The DC VCE of every npn13G2 of fpd_ef at typ and slow, with X
held high and low, each within the specification's limits.vce_dc_max_v:

Run: `make fpd_ef`, 2026-12-17 19:52 UTC, commit cbcf2e7 (ngspice 45 on the
Magic-extracted netlist; the hand-written schematic gives the same DC values).

| corner | X | VCE Q1 (V) | VCE Q2 (V) | VCE D1 (V) |
|---|---|---|---|---|
| typ | high | 0.568 | 1.121 | 0.815 |
| typ | low | 0.967 | 0.725 | 0.815 |
| slow | high | 0.429 | 1.096 | 0.727 |
| slow | low | 0.808 | 0.720 | 0.727 |

The largest is Q2's 1.121 V (typ, X high); the least is Q1's 0.429 V (slow,
X high), whose base-collector voltage is the drop across R1.

## fpd_ef: the self-biased feedback-controlled pull-down emitter follower

Circuit as in "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits", section II: Q1 (follower, C=Y B=X E=OUT), Q2
(pull-down, C=OUT B=NB E=VT), R1 (rsil, VCC to Y), R2 (rppd, NB to VT), D1
(a diode-connected npn13G2, anode Y, cathode NB). D2, the optional clamp, is
not built: Q1 keeps the least DC VCE shown in the table above, and the
transient's overshoot and ringing stand in the table below; a run with the
clamp was not made, so whether it would help is not known. Sizes and the
reasoning behind them are in the SIZES block of `cells/fpd_ef/fpd_ef.py`.

Stated test conditions (`etile/sim.py`): X from an ideal source at the
levels of a CML stage whose load hangs from VCC (X high = VCC, X low =
VCC - 0.4 V); the DC test holds X high and then low; the transient drives X
with a fixed 28-bit pattern at 10 Gb/s with edges whose 10-90 % time is the
specification's sdc.input_transition_ps, OUT loaded by the kit's
sg13g2_IOPadAnalog SPICE netlist (IOVDD 3.3 V, VDD 1.2 V, both scaled with
the corner).

**Stated swing at the pad: 300 mV single-ended** (the specification's
minimum is limits.swing_pad_single_ended_min_mv).

Figures of the run above (`make fpd_ef`, 2026-12-17 19:52 UTC, commit
cbcf2e7, extracted netlist; the whole table, with the schematic's figures
beside, is in `cells/fpd_ef/fpd_ef.report.md`):

| corner | I_EF sim / formula, X high (mA) | worst rel. error | pad swing eye (mV) | delay rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|
| typ | 1.9718 / 1.9719 | 8.5e-5 | 395.7 | 2.98 / 3.08 | 27.3 / 55.3 | 10.9 vs 199.8 |
| slow | 1.6026 / 1.6029 | 1.8e-4 | 368.4 | 5.04 / 5.91 | 30.7 / 64.4 | 12.9 vs 189.8 |

I_EF is Q2's collector current. The section II formula is fed with the
simulated VBE2 and VD1 at the same operating point and with R1 and R2 as the
hand-written schematic draws them, each simulated alone at the corner (kit
model at the corner's res section and temperature, 0.1 V across it); the
in-circuit V/I of the resistors would make the formula equal I_R1 - I_R2 by
Kirchhoff's law alone, so it is reported beside, not used.

Ringing is judged as in "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits", section III: by the margin it leaves to the
next gate's threshold (half the settled swing); ringing is the swing back
towards the threshold after an edge's first peak. The specification sets no
number, so the gate is that this margin stays above zero. Overshoot and
undershoot move the pad away from the threshold, so they take no margin;
they are reported, not judged.

Each figure is compared with the same bench on the hand-written schematic
(`etile.sim.compare`: DC within 2 %, delays and 20-80 % times within 20 % or
0.3 ps, swing within 10 %, overshoot and ringing within 30 % or 2 mV; rise
and fall order of delays and edge times checked). `tests/test_sim.py` checks
on a real extracted/schematic figure pair (`tests/cases/fpd_ef/figures.*.json`)
that every transient figure doubled or halved is caught, and that a swapped
edge (delay and 20-80 % time of rise and fall exchanged) is caught at each
corner. A swap of the delays alone is not caught where rise and fall delays
differ by less than the tolerance (0.1 ps apart at typ): such a swap changes
no figure by more than the simulations' own spread.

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
- KLayout sometimes crashes (segmentation fault) in the kit's DRC deck; one
  CI run here lost the abutment array's DRC that way. A crash writes no
  verdict and is never read as a pass: the same check is run again, at most
  three runs in all, each logged. DRC runs with one thread a run
  (`--density_thr=1`), as several run side by side under pytest-xdist.
- The kit's SG13_dev PCell library writes fixed-name files into the
  temporary folder each time KLayout starts; every kit tool run therefore
  gets a temporary folder of its own under `build/tmp`.

## Packages

Every package named by the issue and the specification is served by the
registries this project uses; none was replaced.
