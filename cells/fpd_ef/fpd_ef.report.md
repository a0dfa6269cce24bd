# fpd_ef: sign-off report

Made by `make fpd_ef` from the sources of commit ed46e05 (the last commit that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).
Corners: the specification's typ and slow (section corners); every figure below comes from that run.
R1 and R2 in the formula: the schematic's resistors simulated alone at the corner (see README). I_EF by hand: the formula with the kit's sheet resistances, the drawn W and L, and VBE2 = VD1 = 0.85 V at 27 C changing by -2 mV/K (see README).

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| ties.cell | pass | fpd_ef: row y 0.000..20.160: 3 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 16.080 are 15.060 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| ties.array | pass | fpd_ef_array: row y 0.000..20.160: 9 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 16.080 are 15.060 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 9 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 16.080 are 15.060 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.array | pass | fpd_ef_array: fpd_ef fpd_ef fpd_ef / fpd_ef fpd_ef fpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] |
| lvs.netgen | pass | schematic: fpd_ef: tap RT2 (ptap1) folded: SUB joined to VEE; schematic: fpd_ef: tap RT3 (ptap1) folded: SUB joined to VEE; port order compared: layout ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] |
| template.column | pass | cell width 32.16 within the tile column 80.00 (process.io_pad_cell's width in process.io_lef) |
| layout.names | pass | every sub-cell is named fpd_ef__... (no other library cell can have its names) |
| template.bias_band | pass | no Metal3 in the bias band (the block's VB stripe may cross) |
| extract.devices | pass | extracted [('npn13g2', 1), ('npn13g2', 2), ('npn13g2', 2), ('rppd', None), ('rsil', None)] / schematic [('npn13g2', 1), ('npn13g2', 2), ('npn13g2', 2), ('rppd', None), ('rsil', None)] |
| layout.nx | pass | emitter windows drawn = Nx labels = schematic Nx |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.pins | pass | every pin's DIRECTION and USE agree with the template's rails, the cell's schematic |
| lef.stripes | pass | LEF and GDS: 2 signal pins, each one 0.30 Metal2 stripe on a track >= 1.5 from the row edges; no differential pair |
| lef.equal | pass | committed fpd_ef.lef equals the LEF regenerated in the run folder |
| no_kit_cell | pass | no cell equals a kit cell |
| sim.i_ef_formula | pass | worst 0.0001752 at slow/high (limit 0.05: limits.i_ef_formula_rel) |
| sim.vce_dc | pass | worst 1.121 at typ/high/vce_q2 (limit 1.6: limits.vce_dc_max_v); lowest VCE 0.429 V |
| sim.swing_pad | pass | worst 368.4 at slow/swing_eye_mv (limit 300: the stated swing, mV); stated 300.0 mV, specification minimum 200.0 mV |
| sim.ringing | pass | worst 176.8 at slow (limit 0: the margin left after ringing, mV, must stay above it); at slow: noise margin 189.8 mV (half the settled swing) - ringing 12.9 mV = 176.8 mV left |
| sim.delays | pass | worst 5.914 at slow/fall_delay_ps (limit 100: one bit at the stated rate, ps) |
| sim.compare | pass | extracted figures agree with the schematic's |
| sim.step | pass but for 2 listed misses | listed miss miss.step.fpd_ef.extracted.tran.slow.vce_q1_min: 0.2062 at 0.5 ps vs 0.2411 at 0.05 ps; listed miss miss.step.fpd_ef.schematic.tran.slow.vce_q1_min: 0.2079 at 0.5 ps vs 0.2426 at 0.05 ps |
| planted.fault.d1_bypassed | pass | fails LVS in both tools |
| planted.fault.r2_contact_removed | pass | fails LVS in both tools |

## ngspice on the extracted netlist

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

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1 | 0.542 | 0.870 | inside |
| typ | Q1 | 0.294 | 1.105 | below its least |
| typ | Q2 | 0.670 | 1.152 | inside |
| slow | D1 | 0.459 | 0.796 | inside |
| slow | Q1 | 0.206 (0.241 at 0.05 ps) | 0.970 | below its least |
| slow | Q2 | 0.655 | 1.130 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## ngspice on the schematic netlist

| corner | X | I_EF sim (mA) | formula (mA) | rel. error | R1 / R2 in formula (ohm) | R1 / R2 in circuit, V/I (ohm) | I_EF by hand (mA), error | VCE Q1 / Q2 / D1 (V) |
|---|---|---|---|---|---|---|---|---|
| typ | high | 1.9718 | 1.9719 | -8.47e-05 | 141.86 / 3975.1 | 141.86 / 3975.2 | 1.9641, -0.4% | 0.568 / 1.121 / 0.815 |
| typ | low | 1.9487 | 1.9486 | +1.90e-05 | 141.86 / 3975.1 | 141.86 / 3975.2 | 1.9641, +0.8% | 0.967 / 0.725 / 0.815 |
| slow | high | 1.6026 | 1.6029 | -1.75e-04 | 210.21 / 4447.2 | 210.21 / 4447.2 | 2.7394, +70.9% | 0.429 / 1.096 / 0.727 |
| slow | low | 1.5901 | 1.5901 | -1.62e-05 | 210.21 / 4447.2 | 210.21 / 4447.2 | 2.7394, +72.3% | 0.808 / 0.720 / 0.727 |

| corner | load | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|---|---|---|---|---|---|
| typ | pad | 396.5 / 399.6 | 2.83 / 2.63 | 8.34 / 6.42 | 25.7 / 47.6 | 9.9 vs 199.8 | 2.225 / 2.226 | 7.344 |
| slow | pad | 376.9 / 379.6 | 4.87 / 5.26 | 11.79 / 7.98 | 30.1 / 61.0 | 12.4 vs 189.8 | 1.827 / 1.835 | 5.727 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1 | 0.559 | 0.868 | inside |
| typ | Q1 | 0.299 | 1.094 | below its least |
| typ | Q2 | 0.678 | 1.151 | inside |
| slow | D1 | 0.465 | 0.794 | inside |
| slow | Q1 | 0.208 (0.243 at 0.05 ps) | 0.969 | below its least |
| slow | Q2 | 0.659 | 1.129 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## Planted faults

Patches tests/cases/fpd_ef/fault.*.patch applied to copies of the cell's source (deliberate test bugs), each built, compared by both LVS tools with the unchanged schematic, and simulated at typ and slow on its extraction; for a cell with a bit stream (etile.stream), the copy's extracted bit stream is run at typ at the specification's limits.function_rate_min_gbps against the cell's Verilog model.

| fault (patch) | KLayout LVS | netgen LVS | DC and transient verdicts on the extracted copy | extracted bit stream against the Verilog model |
|---|---|---|---|---|
| fault.d1_bypassed.patch | mismatch | mismatch | i_ef_formula FAIL (worst 0.925 at slow/high); vce_dc FAIL (worst 0.7291 at typ/high/vce_q2); swing_pad FAIL (typ not evaluated: ngspice tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx4:npn13g2_nx_vbic-i; slow not evaluated: ngspice tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx3:npn13g2_nx_vbic-i); ringing FAIL (typ not evaluated: ngspice tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx4:npn13g2_nx_vbic-i; slow not evaluated: ngspice tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx3:npn13g2_nx_vbic-i); delays FAIL (typ not evaluated: ngspice tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx4:npn13g2_nx_vbic-i; slow not evaluated: ngspice tran.cir exit 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x1.xx3:npn13g2_nx_vbic-i) | not run here: the cell has no bit stream (no Verilog model) |
| fault.r2_contact_removed.patch | mismatch | mismatch | i_ef_formula FAIL (typ not evaluated: resistor current not positive: I_R1=0.002796959, I_R2=-1.3e-12; slow not evaluated: resistor current not positive: I_R1=0.002190903, I_R2=-1.235e-12); vce_dc FAIL (typ not evaluated: resistor current not positive: I_R1=0.002796959, I_R2=-1.3e-12; slow not evaluated: resistor current not positive: I_R1=0.002190903, I_R2=-1.235e-12); swing_pad FAIL (worst 266.5 at slow/swing_eye_mv); ringing pass (worst 122.1 at slow); delays pass (worst 10.86 at slow/rise_delay_ps) | not run here: the cell has no bit stream (no Verilog model) |
