# ecl_shift: sign-off report

Made by `make ecl_shift` from the sources of commit ed46e05 (the last commit that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).
Corners: the specification's typ and slow (section corners); every figure below comes from that run.
DC: driven through an ecl_buf (hand-written schematic, on VCC and VT sources of its own) from ideal sources at ecl_buf's stated L2 levels; VB from bias_mirror's hand-written schematic. Transient: an ideal differential source at ecl_buf's stated L2 levels, 40 Gb/s, each leg into 10 fF (see README, "Logic levels").
Power (the specification's definitions.power): no device of ecl_shift is on its VCC, so the cell draws nothing from VCC: the transient's I from VCC and VT, each below 1e-5 mA, are the solver's shunt (rshunt 1e12 ohm) and, on the extracted netlist, the charge its wiring capacitance to the rails takes over the pattern, and P cell rounds to 0; the shift's cost is the two sinks' current, drawn from the driving cell through A and AN: the DC table gives each sink and the driver's VCC current with the cell on its outputs and without it.

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| ties.cell | pass | ecl_shift: row y 0.000..20.160: 2 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| ties.array | pass | ecl_shift_array: row y 0.000..20.160: 6 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 6 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.array | pass | ecl_shift_array: ecl_shift ecl_shift ecl_shift / ecl_shift ecl_shift ecl_shift, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| lvs.netgen | pass | port order: Cell ecl_shift (1) disconnected node: VCC; port order: Cell ecl_shift (1) disconnected node: VT; port order compared: layout ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| template.column | pass | cell width 19.20 within the tile column 80.00 (process.io_pad_cell's width in process.io_lef) |
| layout.names | pass | every sub-cell is named ecl_shift__... (no other library cell can have its names) |
| template.bias_band | pass | the VB track fills the bias band over the full width |
| extract.devices | pass | extracted [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None)] / schematic [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None)] |
| layout.nx | pass | emitter windows drawn = Nx labels = schematic Nx |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.pins | pass | every pin's DIRECTION and USE agree with the template's rails, the cell's Verilog model and schematic |
| lef.stripes | pass | LEF and GDS: 4 signal pins, each one 0.30 Metal2 stripe on a track >= 1.5 from the row edges; pairs (tracks apart): A/AN 3, Y/YN 3 |
| lef.equal | pass | committed ecl_shift.lef equals the LEF regenerated in the run folder |
| no_kit_cell | pass | no cell equals a kit cell |
| abut.pair.fpd_ef | pass | ecl_shift_fpd_ef_abut: ecl_shift fpd_ef ecl_shift / fpd_ef ecl_shift fpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.fpd_ef | pass | 0 errors {} in ecl_shift_fpd_ef_abut (ecl_shift and fpd_ef side by side in both orders, second row mirrored) |
| ties.abut.fpd_ef | pass | ecl_shift_fpd_ef_abut: row y 0.000..20.160: 7 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 8 ties under the VEE rail at y 40.320; greatest gap: the ties at x 33.180 and 50.340 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.rpd_ef | pass | ecl_shift_rpd_ef_abut: ecl_shift rpd_ef ecl_shift / rpd_ef ecl_shift rpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.rpd_ef | pass | 0 errors {} in ecl_shift_rpd_ef_abut (ecl_shift and rpd_ef side by side in both orders, second row mirrored) |
| ties.abut.rpd_ef | pass | ecl_shift_rpd_ef_abut: row y 0.000..20.160: 6 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 6 ties under the VEE rail at y 40.320; greatest gap: the ties at x 11.100 and 28.260 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_buf | pass | ecl_shift_ecl_buf_abut: ecl_shift ecl_buf ecl_shift / ecl_buf ecl_shift ecl_buf, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_buf | pass | 0 errors {} in ecl_shift_ecl_buf_abut (ecl_shift and ecl_buf side by side in both orders, second row mirrored) |
| ties.abut.ecl_buf | pass | ecl_shift_ecl_buf_abut: row y 0.000..20.160: 8 ties under the VEE rail at y 0.000; greatest gap: the ties at x 20.220 and 37.780 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 10 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_dlatch | pass | ecl_shift_ecl_dlatch_abut: ecl_shift ecl_dlatch ecl_shift / ecl_dlatch ecl_shift ecl_dlatch, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_dlatch | pass | 0 errors {} in ecl_shift_ecl_dlatch_abut (ecl_shift and ecl_dlatch side by side in both orders, second row mirrored) |
| ties.abut.ecl_dlatch | pass | ecl_shift_ecl_dlatch_abut: row y 0.000..20.160: 9 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 12 ties under the VEE rail at y 40.320; greatest gap: the ties at x 71.100 and 88.260 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_mux2 | pass | ecl_shift_ecl_mux2_abut: ecl_shift ecl_mux2 ecl_shift / ecl_mux2 ecl_shift ecl_mux2, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_mux2 | pass | 0 errors {} in ecl_shift_ecl_mux2_abut (ecl_shift and ecl_mux2 side by side in both orders, second row mirrored) |
| ties.abut.ecl_mux2 | pass | ecl_shift_ecl_mux2_abut: row y 0.000..20.160: 9 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 12 ties under the VEE rail at y 40.320; greatest gap: the ties at x 71.100 and 88.260 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.bias_mirror | pass | ecl_shift_bias_mirror_abut: ecl_shift bias_mirror ecl_shift / bias_mirror ecl_shift bias_mirror, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.bias_mirror | pass | 0 errors {} in ecl_shift_bias_mirror_abut (ecl_shift and bias_mirror side by side in both orders, second row mirrored) |
| ties.abut.bias_mirror | pass | ecl_shift_bias_mirror_abut: row y 0.000..20.160: 6 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.180 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 6 ties under the VEE rail at y 40.320; greatest gap: the ties at x 9.180 and 26.340 are 17.160 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| sim.levels | pass | worst 5.181 at typ/low/v_y (limit 30: stated L3 levels, each leg within 30 mV) |
| sim.swing_dc | pass | worst 1.15 at slow/y (limit 1: swing / stated swing, each leg and differential); 344.9 mV against the stated 300 mV |
| sim.sink_current | pass | worst 0.007007 at slow/high/i_sink_n (limit 0.05: stated sink current, relative, within 5%); 0.5958 mA against the stated 0.6 mA (-0.70%) |
| sim.vce_dc | pass | worst 1.231 at typ/high/vce_qi (limit 1.6: limits.vce_dc_max_v); lowest VCE 0.783 V |
| sim.swing | pass | worst 1.015 at Y-YN/slow/swing_eye_mv (limit 1: swing / stated swing (eye and settled), each leg and differential); 609.2 mV, stated 600 mV |
| sim.ringing | pass | worst 169.9 at YN/slow (limit 0: the margin left after ringing, mV, must stay above it); at slow: noise margin 170.0 mV (half the settled swing) - ringing 0.1 mV = 169.9 mV left |
| sim.delays | pass | worst 1.954 at Y/slow/fall_delay_ps (limit 25: one bit at 40 Gb/s, ps) |
| sim.compare | pass | extracted figures agree with the schematic's |
| sim.step | pass | every transient figure of the extracted and schematic netlists agrees at the maximum time step 0.05 ps with the benches' 0.5 ps, within the comparison's tolerance |

## ngspice on the extracted netlist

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

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 0.000 / 0.000 | 0.000 |
| slow | 0.000 / 0.000 | 0.000 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | QI | 0.850 | 1.242 | inside |
| typ | QIN | 0.848 | 1.239 | inside |
| typ | QS | 0.811 | 0.888 | inside |
| typ | QSN | 0.812 | 0.888 | inside |
| slow | QI | 0.859 | 1.200 | inside |
| slow | QIN | 0.857 | 1.198 | inside |
| slow | QS | 0.728 | 0.820 | inside |
| slow | QSN | 0.728 | 0.820 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## ngspice on the schematic netlist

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
| typ | 1e-14 | Y | 366.1 / 390.0 | 0.88 / 1.27 | 7.48 / 7.63 | 0.3 / 0.0 | 0.0 vs 195.0 |
| typ | 1e-14 | YN | 366.3 / 390.0 | 0.88 / 1.26 | 7.48 / 7.62 | 0.3 / 0.0 | 0.0 vs 195.0 |
| typ | 1e-14 | Y - YN | 732.4 / 780.0 | 1.07 / 1.07 | 7.55 / 7.56 | 0.0 / 0.0 | 0.1 vs 390.0 |
| slow | 1e-14 | Y | 309.8 / 340.0 | 1.22 / 1.74 | 7.47 / 7.79 | 0.2 / 0.0 | 0.1 vs 170.0 |
| slow | 1e-14 | YN | 309.9 / 340.0 | 1.21 / 1.74 | 7.47 / 7.79 | 0.2 / 0.0 | 0.1 vs 170.0 |
| slow | 1e-14 | Y - YN | 619.5 / 680.0 | 1.47 / 1.47 | 7.64 / 7.64 | 0.0 / 0.0 | 0.1 vs 340.0 |

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 0.000 / -0.000 | 0.000 |
| slow | 0.000 / -0.000 | 0.000 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | QI | 0.850 | 1.242 | inside |
| typ | QIN | 0.848 | 1.239 | inside |
| typ | QS | 0.817 | 0.886 | inside |
| typ | QSN | 0.818 | 0.886 | inside |
| slow | QI | 0.859 | 1.200 | inside |
| slow | QIN | 0.857 | 1.198 | inside |
| slow | QS | 0.734 | 0.817 | inside |
| slow | QSN | 0.735 | 0.818 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## Planted faults

No planted fault of the specification targets ecl_shift: fault.bias_track_on_vee is planted in ecl_buf (the tail it names is ecl_buf's; the sinks here sit on the same track); fault.d1_bypassed and fault.r2_contact_removed need an FPD follower and fault.mux_select_reversed a mux.
