# rpd_ef: sign-off report

Made by `make rpd_ef` from the sources of commit ed46e05 (the last commit that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).
Corners: the specification's typ and slow (section corners); every figure below comes from that run.
The current at typ with X high is judged against fpd_ef's I_EF at typ with X high, simulated on fpd_ef's hand-written schematic in the same run.

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| ties.cell | pass | rpd_ef: row y 0.000..20.160: 2 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 9.060 are 8.040 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| ties.array | pass | rpd_ef_array: row y 0.000..20.160: 6 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 9.060 are 8.040 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 6 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 9.060 are 8.040 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.array | pass | rpd_ef_array: rpd_ef rpd_ef rpd_ef / rpd_ef rpd_ef rpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] |
| lvs.netgen | pass | schematic: rpd_ef: tap RT1 (ptap1) folded: SUB joined to VEE; schematic: rpd_ef: tap RT2 (ptap1) folded: SUB joined to VEE; port order compared: layout ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['X', 'OUT', 'VCC', 'VT', 'VEE', 'SUB'] |
| template.column | pass | cell width 10.08 within the tile column 80.00 (process.io_pad_cell's width in process.io_lef) |
| layout.names | pass | every sub-cell is named rpd_ef__... (no other library cell can have its names) |
| template.bias_band | pass | no Metal3 in the bias band (the block's VB stripe may cross) |
| extract.devices | pass | extracted [('npn13g2', 2), ('rppd', None)] / schematic [('npn13g2', 2), ('rppd', None)] |
| layout.nx | pass | emitter windows drawn = Nx labels = schematic Nx |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.pins | pass | every pin's DIRECTION and USE agree with the template's rails, the cell's schematic |
| lef.stripes | pass | LEF and GDS: 2 signal pins, each one 0.30 Metal2 stripe on a track >= 1.5 from the row edges; no differential pair |
| lef.equal | pass | committed rpd_ef.lef equals the LEF regenerated in the run folder |
| no_kit_cell | pass | no cell equals a kit cell |
| abut.pair.fpd_ef | pass | rpd_ef_fpd_ef_abut: rpd_ef fpd_ef rpd_ef / fpd_ef rpd_ef fpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.fpd_ef | pass | 0 errors {} in rpd_ef_fpd_ef_abut (rpd_ef and fpd_ef side by side in both orders, second row mirrored) |
| ties.abut.fpd_ef | pass | rpd_ef_fpd_ef_abut: row y 0.000..20.160: 7 ties under the VEE rail at y 0.000; greatest gap: the ties at x 11.100 and 26.160 are 15.060 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 8 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 16.080 are 15.060 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| sim.current_match | pass | worst 0.000144 at typ/high (limit 0.05: stated: equal to fpd_ef's I_EF at typ/high, relative); I_RPD 1.9715 mA against fpd_ef's I_EF 1.9718 mA (-0.01%) |
| sim.vce_dc | pass | worst 1.253 at typ/low/vce_q1 (limit 1.6: limits.vce_dc_max_v); lowest VCE 0.806 V |
| sim.swing_pad | pass | worst 324.9 at slow/swing_eye_mv (limit 300: the stated swing, mV); stated 300.0 mV, specification minimum 200.0 mV |
| sim.ringing | pass | worst 168.1 at slow (limit 0: the margin left after ringing, mV, must stay above it); at slow: noise margin 176.4 mV (half the settled swing) - ringing 8.3 mV = 168.1 mV left |
| sim.delays | pass | worst 14.75 at slow/fall_delay_ps (limit 100: one bit at the stated rate, ps) |
| sim.compare | pass | extracted figures agree with the schematic's |
| sim.step | pass | every transient figure of the extracted and schematic netlists agrees at the maximum time step 0.05 ps with the benches' 0.5 ps, within the comparison's tolerance |

## ngspice on the extracted netlist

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

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | Q1 | 0.877 | 1.253 | inside |
| slow | Q1 | 0.806 | 1.160 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## ngspice on the schematic netlist

| corner | X | I_RPD (mA) | RPD in circuit, V/I (ohm) | VBE Q1 (V) | VCE Q1 (V) | OUT (V) |
|---|---|---|---|---|---|---|
| typ | high | 1.9715 | 570.0 | 0.876 | 0.876 | 2.424 |
| typ | low | 1.3098 | 570.0 | 0.853 | 1.253 | 2.047 |
| slow | high | 1.7305 | 632.3 | 0.806 | 0.806 | 2.329 |
| slow | low | 1.1710 | 632.3 | 0.780 | 1.160 | 1.975 |

| corner | load | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|---|---|---|---|---|---|
| typ | pad | 358.6 / 376.3 | 3.53 / 11.79 | 8.83 / 25.10 | 0.2 / -0.3 | 6.1 vs 188.2 | 1.605 / 1.604 | 5.296 |
| slow | pad | 325.4 / 352.9 | 4.56 / 14.57 | 10.26 / 29.85 | 0.2 / -0.5 | 8.2 vs 176.4 | 1.419 / 1.422 | 4.447 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | Q1 | 0.877 | 1.253 | inside |
| slow | Q1 | 0.806 | 1.160 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## Planted faults

No planted fault of the specification targets rpd_ef: fault.d1_bypassed needs D1 and fault.r2_contact_removed needs R2, and rpd_ef has neither (Q1 and its pull-down resistor only); fault.mux_select_reversed and fault.bias_track_on_vee target cells not built yet.
