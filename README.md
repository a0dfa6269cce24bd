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
(`pip install -e '.[test]'`: PyYAML, klayout, matplotlib, pytest, pytest-xdist):

    make all     # build and sign off every cell (today: fpd_ef, rpd_ef); writes LEF and report
    make test    # the tests that gate CI (the command .ci/run calls)

Two studies run on their own (each also runs, and gates, inside `make test`):

    make study   # fpd_ef against rpd_ef (fig.fpd_vs_rpd): table, JSON, PNG plots in build/study-result/
    make sweep   # the I_R2/I_R1 sweep of fpd_ef (proof.ir2_ir1_sweep): table, JSON in build/sweep-fpd_ef-result/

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
| `make <cell>` (`fpd_ef`, `rpd_ef`) | `python -m etile build <cell>`: layout from `cells/<cell>/<cell>.py` into `build/main-<cell>/`, DRC on the cell, on its abutment array and on an array abutting each cell built before it in both orders, LVS (KLayout deck on the GDS, netgen on Magic's extraction) against `cells/<cell>/<cell>.spice`, extracted devices and Nx against the schematic, ngspice through the cell's bench at typ and slow on the extracted netlist and on the schematic, their comparison, the LEF compared with the committed one (a LEF that differs is written to `cells/<cell>/` and the step fails), report into `cells/<cell>/<cell>.report.md`; exits 1 on any miss |
| `make lef` | regenerate the committed LEF views only |
| `make study` | `python -m etile.study`: fpd_ef and rpd_ef extracted (and their schematics, for the comparison) into the pad and lumped loads at typ and slow; exits 1 on a gate's miss |
| `make sweep` | `python -m etile.sweep`: fpd_ef with R2 set per point, extracted and schematic, typ and slow; exits 1 on a gate's miss |
| `make test` | `pytest -n $(nproc) --dist loadgroup` over `tests/` |
| `make unmet` | print the unmet list |
| `make clean` | remove `build/` |

GDS, extraction output and waveforms stay in `build/` (never committed).

## Repository

| path | what |
|---|---|
| `etile/` | one module per flow step: `spec`, `kit`, `template`, `devices` (PCells through `klayout -zz`), `magic` (tech copy and patch, runner), `cell` (cell driver: Magic Tcl, boundary, abutment arrays), `drc`, `extract`, `lvs_klayout`, `lvs_netgen`, `damage_sch`, `netlist` (netlists for ngspice, sense sources) and `sim` (what every bench shares), `lef`, `nokitcell`, `flow` (every step on one cell), `study` (fig.fpd_vs_rpd), `sweep` (proof.ir2_ir1_sweep), `unmet`, `citime` |
| `cells/<cell>/` | side by side: the cell's source `<cell>.py` (sizes and sizing reasoning, placement, wiring), its hand-written schematic `<cell>.spice`, its bench `<cell>_bench.py`, its LEF `<cell>.lef` and its report `<cell>.report.md` |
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
  inner node cut, a device's l each side of netgen's tolerance) and a control
  patch.

`etile/sim.py` keeps what every bench shares: the corners and rails, the
ngspice runner, the transient into the pad or a capacitor, the waveform
measures (swing, delays, 20-80 % times, overshoot, ringing, each npn13G2's
VCE extremes, each rail's mean current and power), the judges and the
extracted-against-schematic comparison. A new cell with no logic needs
only its folder and its name in `CELLS`: `make <cell>` and every generic
test (sign-off steps, DRC with each earlier cell abutting, schematic-side
LVS damage taken from its own devices, layout damage, spacing damage, LEF
damage) pick it up.

## fpd_ef: the self-biased feedback-controlled pull-down emitter follower

Circuit as in "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits", section II: Q1 (follower, C=Y B=X E=OUT), Q2
(pull-down, C=OUT B=NB E=VT), R1 (rsil, VCC to Y), R2 (rppd, NB to VT), D1
(a diode-connected npn13G2, anode Y, cathode NB). D2, the optional clamp, is
not built; a run with the clamp was not made, so whether it would help is
not known (see "Transient VCE" below). Sizes and the reasoning behind them
are in the SIZES block of `cells/fpd_ef/fpd_ef.py`.

Stated test conditions (`cells/fpd_ef/fpd_ef_bench.py` and `etile/sim.py`):
X from an ideal source at the levels of a CML stage whose load hangs from
VCC (X high = VCC, X low = VCC - 0.4 V, both times the corner's
supply_scale); the DC test holds X high and then low; the transient drives X
with a fixed 28-bit pattern at 10 Gb/s with edges whose 10-90 % time is the
specification's sdc.input_transition_ps, OUT loaded by the kit's
sg13g2_IOPadAnalog SPICE netlist (IOVDD 3.3 V, VDD 1.2 V, both scaled with
the corner).

**Stated swing at the pad: 300 mV single-ended** (the specification's
minimum is limits.swing_pad_single_ended_min_mv), for fpd_ef and rpd_ef.

<<FPD_TABLE>>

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

<<RPD_TABLE>>

No planted fault of the specification targets rpd_ef (it has no D1 and no
R2); its report says so. Every damage kind runs on its copies: one contact
removed (X to Q1's base), the OUT node's own wiring cut between Q1's emitter
and RPD (rpd_ef has one input and no inner node), RPD's l each side of
netgen's tolerance, spacing below rule, a LEF pin off its shape, the
schematic's ports swapped and its W/L just past each tool's tolerance.

## Transient VCE (fig.vce_transient)

The least and greatest VCE of every npn13G2 over the transient into the pad,
at typ and slow, beside the range in which the kit's npn13G2 model states
itself valid (read at run time from the header of the kit's
`sg13g2_hbt_mod.lib`, "Valid range for model": 0.4 to 2.0 V). Both
netlists are in each cell's report; the extracted one:

<<VCE_TABLE>>

fpd_ef's Q1 leaves the stated range on every rising edge; the DC check
(the table under "Supplies and VT") cannot see it. <<VCE_DWELL>> The
sizing stays, and the reason is in SIZES: the dip is the feedback that
makes the pull-down active (section II: Q1's current surge through R1 pulls
Y down, which turns Q2 off through D1). The paper's cure for Q1 saturating
is the clamp D2, which is not built; no run with D2 or another R1 was made,
so whether either would help here is not known. What the figures in that
window rest on is the VBIC model outside the range its header states; the
extracted and schematic runs agree on them within the comparison's
tolerance. rpd_ef's Q1 stays inside the range.

## fpd_ef against rpd_ef (fig.fpd_vs_rpd)

Both extracted cells, the same input, equal DC current at typ with X high,
at typ and slow, into the sg13g2_IOPadAnalog netlist (`pad`) and into
lumped capacitors of 20 to 500 fF to VEE without the pad. Power is the mean
over the pattern of each rail's current times its voltage (VCC delivers, VT
takes current back); the cell's power is their sum (the input's drive and
the pad's own rails are not in it). `make study` writes the plots.

<<STUDY_TABLE>>

<<STUDY_WORDS>>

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

<<SWEEP_TABLE>>

<<SWEEP_WORDS>>

## Extracted against schematic

Each figure is compared with the same bench on the hand-written schematic
(`etile.sim.compare`: DC within 2 % (currents with a 10 nA floor), delays
and 20-80 % times within 20 % or 0.3 ps, swing within 10 %, overshoot and
ringing within 30 % or 2 mV, the least and greatest transient VCE within
10 % or 30 mV, power within 3 %, delay-against-load slopes within 20 %;
rise and fall order of delays and edge times checked; an edge that did not
complete before the next input edge agrees only with the same). The VCE
tolerance was set from the study's points, where the largest difference was
22 mV (fpd_ef's D1 and Q1 least VCE into 500 and 100 fF). `tests/test_sim.py`
checks on real extracted/schematic figure pairs of both cells
(`tests/cases/<cell>/figures.*.json`) that every figure above its floor,
doubled or halved, is caught, that a swapped edge (delay and 20-80 % time of
rise and fall exchanged) is caught at each corner, and that the least and
greatest VCE of each npn13G2 exchanged are caught. A swap of the delays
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
