# ecl_buf: sign-off report

Made by `make ecl_buf` from the sources of commit ed46e05 (the last commit that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).
Corners: the specification's typ and slow (section corners); every figure below comes from that run.
DC: driven through an ecl_buf (hand-written schematic) from ideal sources at the stated levels; VB from bias_mirror's hand-written schematic. Transient: an ideal differential source at the stated levels, 40 Gb/s, each leg into 20 fF (see README, "Logic levels").

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| ties.cell | pass | ecl_buf: row y 0.000..20.160: 4 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| ties.array | pass | ecl_buf_array: row y 0.000..20.160: 12 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 12 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.array | pass | ecl_buf_array: ecl_buf ecl_buf ecl_buf / ecl_buf ecl_buf ecl_buf, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| lvs.netgen | pass | schematic: ecl_buf: tap RT3 (ptap1) folded: SUB joined to VEE; schematic: ecl_buf: tap RT4 (ptap1) folded: SUB joined to VEE; port order compared: layout ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['A', 'AN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| template.column | pass | cell width 54.72 within the tile column 80.00 (process.io_pad_cell's width in process.io_lef) |
| layout.names | pass | every sub-cell is named ecl_buf__... (no other library cell can have its names) |
| template.bias_band | pass | the VB track fills the bias band over the full width |
| extract.devices | pass | extracted [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None)] / schematic [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None)] |
| layout.nx | pass | emitter windows drawn = Nx labels = schematic Nx |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.pins | pass | every pin's DIRECTION and USE agree with the template's rails, the cell's Verilog model and schematic |
| lef.stripes | pass | LEF and GDS: 4 signal pins, each one 0.30 Metal2 stripe on a track >= 1.5 from the row edges; pairs (tracks apart): A/AN 3, Y/YN 3 |
| lef.equal | pass | committed ecl_buf.lef equals the LEF regenerated in the run folder |
| no_kit_cell | pass | no cell equals a kit cell |
| abut.pair.fpd_ef | pass | ecl_buf_fpd_ef_abut: ecl_buf fpd_ef ecl_buf / fpd_ef ecl_buf fpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.fpd_ef | pass | 0 errors {} in ecl_buf_fpd_ef_abut (ecl_buf and fpd_ef side by side in both orders, second row mirrored) |
| ties.abut.fpd_ef | pass | ecl_buf_fpd_ef_abut: row y 0.000..20.160: 11 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 10 ties under the VEE rail at y 40.320; greatest gap: the ties at x 33.180 and 50.740 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.rpd_ef | pass | ecl_buf_rpd_ef_abut: ecl_buf rpd_ef ecl_buf / rpd_ef ecl_buf rpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.rpd_ef | pass | 0 errors {} in ecl_buf_rpd_ef_abut (ecl_buf and rpd_ef side by side in both orders, second row mirrored) |
| ties.abut.rpd_ef | pass | ecl_buf_rpd_ef_abut: row y 0.000..20.160: 10 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 8 ties under the VEE rail at y 40.320; greatest gap: the ties at x 11.100 and 28.660 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| sim.levels | pass | worst 9.268 at typ/low/v_y (limit 30: stated library levels, each leg within 30 mV) |
| sim.swing_dc | pass | worst 1.155 at slow/y (limit 1: swing / stated swing, each leg and differential); 346.4 mV against the stated 300 mV |
| sim.tail_current | pass | worst 0.01387 at slow/high (limit 0.05: bias_mirror's stated tail current, relative); 1.7236 mA against bias_mirror's stated 1.7 mA (+1.39%) |
| sim.vce_dc | pass | worst 1.261 at typ/high/vce_qan (limit 1.6: limits.vce_dc_max_v); lowest VCE 0.448 V |
| sim.swing | pass | worst 1.17 at Y/slow/swing_eye_mv (limit 1: swing / stated swing (eye and settled), each leg and differential); 351.0 mV, stated 300 mV |
| sim.ringing | pass | worst 146.8 at Y/slow (limit 0: the margin left after ringing, mV, must stay above it); at slow: noise margin 175.6 mV (half the settled swing) - ringing 28.7 mV = 146.8 mV left |
| sim.delays | pass | worst 8.185 at YN/slow/fall_delay_ps (limit 25: one bit at 40 Gb/s, ps) |
| sim.compare | pass but for 1 listed miss | listed miss miss.compare.ecl_buf.tran.typ.leg_n.rise_time_ps: 5.537 vs 4.365 |
| sim.step | pass | every transient figure of the extracted and schematic netlists agrees at the maximum time step 0.05 ps with the benches' 0.5 ps, within the comparison's tolerance |
| planted.fault.bias_track_on_vee | pass | fails LVS in both tools; fails the extracted bit stream against the model |

## ngspice on the extracted netlist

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

Least and greatest VCE over the transient (fig.vce_transient):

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

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## ngspice on the schematic netlist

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

| corner | load | leg | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|---|
| typ | 2e-14 | Y | 383.6 / 384.1 | 4.07 / 5.03 | 4.54 / 3.07 | 49.9 / 166.8 | 36.8 vs 192.0 |
| typ | 2e-14 | YN | 381.8 / 384.6 | 3.58 / 6.02 | 4.36 / 3.07 | 49.6 / 162.6 | 37.1 vs 192.3 |
| typ | 2e-14 | Y - YN | 767.8 / 768.7 | 5.13 / 4.33 | 3.87 / 3.76 | 211.8 / 215.9 | 71.3 vs 384.3 |
| slow | 2e-14 | Y | 348.9 / 351.2 | 5.58 / 6.60 | 6.64 / 4.04 | 40.0 / 132.2 | 30.1 vs 175.6 |
| slow | 2e-14 | YN | 349.1 / 351.9 | 5.07 / 7.26 | 6.62 / 3.89 | 39.9 / 130.1 | 29.8 vs 176.0 |
| slow | 2e-14 | Y - YN | 698.1 / 703.1 | 6.55 / 5.94 | 5.04 / 5.23 | 166.4 / 168.8 | 55.3 vs 351.6 |

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 4.339 / 2.312 | 14.318 |
| slow | 4.130 / 2.409 | 12.949 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1N | 0.566 | 0.849 | inside |
| typ | D1P | 0.568 | 0.847 | inside |
| typ | Q1N | 0.415 | 1.149 | inside |
| typ | Q1P | 0.421 | 1.152 | inside |
| typ | Q2N | 0.572 | 1.169 | inside |
| typ | Q2P | 0.572 | 1.172 | inside |
| typ | QA | 0.869 | 1.435 | inside |
| typ | QAN | 0.864 | 1.299 | inside |
| typ | QCA | 0.465 | 0.902 | inside |
| typ | QCAN | 0.451 | 0.867 | inside |
| typ | QT | 1.086 | 1.235 | inside |
| slow | D1N | 0.544 | 0.773 | inside |
| slow | D1P | 0.545 | 0.771 | inside |
| slow | Q1N | 0.359 | 0.983 | below its least |
| slow | Q1P | 0.362 | 0.985 | below its least |
| slow | Q2N | 0.592 | 1.113 | inside |
| slow | Q2P | 0.593 | 1.117 | inside |
| slow | QA | 0.819 | 1.288 | inside |
| slow | QAN | 0.814 | 1.238 | inside |
| slow | QCA | 0.453 | 0.816 | inside |
| slow | QCAN | 0.443 | 0.796 | inside |
| slow | QT | 1.080 | 1.196 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## Planted faults

Patches tests/cases/ecl_buf/fault.*.patch applied to copies of the cell's source (deliberate test bugs), each built, compared by both LVS tools with the unchanged schematic, and simulated at typ and slow on its extraction; for a cell with a bit stream (etile.stream), the copy's extracted bit stream is run at typ at the specification's limits.function_rate_min_gbps against the cell's Verilog model.

| fault (patch) | KLayout LVS | netgen LVS | DC and transient verdicts on the extracted copy | extracted bit stream against the Verilog model |
|---|---|---|---|---|
| fault.bias_track_on_vee.patch | mismatch | mismatch | levels FAIL (worst 389 at typ/low/v_y); swing_dc FAIL (worst 0 at typ/y); tail_current FAIL (worst 1 at typ/high); vce_dc FAIL (worst 2.102 at slow/high/vce_qt); swing FAIL (worst -1.688e-05 at Y/slow/swing_eye_mv); ringing FAIL (worst -0.1249 at Y-YN/typ); delays FAIL (worst inf at Y/typ/eye closed) | FAIL (typ, 10 Gb/s: 127 bit errors of 127; driver's output 127 of 127; fails bits, swing_diff, swing_Y, swing_YN, driver_bits, driver_swing_diff, driver_swing_Y, driver_swing_YN; none of them a listed miss) |
