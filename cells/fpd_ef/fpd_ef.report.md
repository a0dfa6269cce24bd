# fpd_ef: sign-off report

Made by `make fpd_ef` on 2026-12-17 19:02 UTC, commit e169421 with uncommitted changes, run folder `build/main-fpd_ef`.
Corners: the specification's typ and slow (section corners); every figure below comes from that run.

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] |
| lvs.netgen | pass | schematic: fpd_ef: tap RT2 (ptap1) folded: SUB joined to VEE; schematic: fpd_ef: tap RT3 (ptap1) folded: SUB joined to VEE; port order compared: layout ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] |
| extract.devices | pass | extracted [('npn13g2', 1), ('npn13g2', 2), ('npn13g2', 2), ('rppd', None), ('rsil', None)] / schematic [('npn13g2', 1), ('npn13g2', 2), ('npn13g2', 2), ('rppd', None), ('rsil', None)] |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.equal | pass | written to cells/ by this build |
| no_kit_cell | pass | no cell equals a kit cell |
| sim.i_ef_formula | pass | worst 0.0001758 at slow/high (limit 0.05) |
| sim.vce_dc | pass | worst 1.217 at typ/high/vce_q2 (limit 1.6) |
| sim.swing_pad | pass | worst 359 at slow/swing_eye_mv (limit 300) |
| sim.ringing | pass | worst 174.3 at slow (limit 0) |
| sim.delays | pass | worst 5.792 at slow/fall_delay_ps (limit 100) |
| sim.compare | pass | extracted figures agree with the schematic's |
| planted.fault.d1_bypassed | pass | fails LVS in both tools |
| planted.fault.r2_contact_removed | pass | fails LVS in both tools |

## ngspice on the extracted netlist

| corner | X | I_EF sim (mA) | formula (mA) | rel. error | VCE Q1 / Q2 / D1 (V) |
|---|---|---|---|---|---|
| typ | high | 2.0695 | 2.0697 | -1.05e-04 | 0.474 / 1.217 / 0.815 |
| typ | low | 2.0494 | 2.0494 | +3.56e-06 | 0.873 / 0.822 / 0.815 |
| slow | high | 1.5962 | 1.5964 | -1.76e-04 | 0.334 / 1.191 / 0.727 |
| slow | low | 1.5857 | 1.5858 | -4.77e-05 | 0.713 / 0.814 / 0.727 |

| corner | pad swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|
| typ | 394.6 / 399.6 | 3.19 / 2.69 | 9.12 / 6.08 | 37.0 / 65.3 | 17.1 vs 199.8 |
| slow | 359.0 / 379.4 | 5.56 / 5.79 | 14.04 / 7.99 | 31.3 / 78.7 | 15.4 vs 189.7 |

## ngspice on the schematic netlist

| corner | X | I_EF sim (mA) | formula (mA) | rel. error | VCE Q1 / Q2 / D1 (V) |
|---|---|---|---|---|---|
| typ | high | 2.0695 | 2.0697 | -1.05e-04 | 0.474 / 1.217 / 0.815 |
| typ | low | 2.0494 | 2.0494 | +3.56e-06 | 0.873 / 0.822 / 0.815 |
| slow | high | 1.5962 | 1.5964 | -1.76e-04 | 0.334 / 1.191 / 0.727 |
| slow | low | 1.5857 | 1.5858 | -4.77e-05 | 0.713 / 0.814 / 0.727 |

| corner | pad swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|
| typ | 395.8 / 399.6 | 3.00 / 2.21 | 8.91 / 5.93 | 35.7 / 53.4 | 16.2 vs 199.8 |
| slow | 370.3 / 379.4 | 5.36 / 5.08 | 13.45 / 7.43 | 30.2 / 75.1 | 15.4 vs 189.7 |
## Planted faults

Patches tests/cases/fpd_ef/fault.*.patch applied to copies of the cell's source (deliberate test bugs), each built, compared by both LVS tools with the unchanged schematic, and simulated at typ and slow on its extraction.

| fault (patch) | KLayout LVS | netgen LVS | DC and transient verdicts on the extracted copy |
|---|---|---|---|
| fault.d1_bypassed.patch | mismatch | mismatch | i_ef_formula FAIL (worst 1.514 at slow/high); vce_dc FAIL (worst 0.764 at typ/high/vce_q2); swing_pad FAIL (not evaluated: ngspice /work/main/build/main-fpd_ef-fault.d1_bypassed-tran-typ/tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx3:n); ringing FAIL (not evaluated: ngspice /work/main/build/main-fpd_ef-fault.d1_bypassed-tran-typ/tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx3:n); delays FAIL (not evaluated: ngspice /work/main/build/main-fpd_ef-fault.d1_bypassed-tran-typ/tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx3:n) |
| fault.r2_contact_removed.patch | mismatch | mismatch | i_ef_formula FAIL (not evaluated: resistor current not positive: I_R1=0.002787435, I_R2=-1.2e-12); vce_dc FAIL (not evaluated: resistor current not positive: I_R1=0.002787435, I_R2=-1.2e-12); swing_pad FAIL (worst 221.2 at slow/swing_eye_mv); ringing pass (worst 71.18 at slow); delays pass (worst 20.58 at slow/rise_delay_ps) |
