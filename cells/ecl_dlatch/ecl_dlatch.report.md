# ecl_dlatch: sign-off report

Made by `make ecl_dlatch` from the sources of commit ed46e05 (the last commit that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).
Corners: the specification's typ and slow (section corners); every figure below comes from that run.
DC: D/DN driven through an ecl_buf (hand-written schematic) from ideal sources at ecl_buf's stated L2 levels; CLK/CLKN through an ecl_buf and an ecl_shift (hand-written schematics) from ideal sources at the same levels; VB from bias_mirror's hand-written schematic. The hold states are set by their history (a transient of 1000 ns: transparent with D at the stored value, the clock to opaque at 100 ps, D to its value at 300 ps; read at its last point, settled over the last 200 ns), and every state's Q is checked to be the one asked for.
Transient: the clock held high (transparent) through the same ecl_buf and ecl_shift; D and DN from an ideal differential source at the stated levels, 40 Gb/s, each leg into 20 fF (see README, "Logic levels").

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| ties.cell | pass | ecl_dlatch: row y 0.000..20.160: 5 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| ties.array | pass | ecl_dlatch_array: row y 0.000..20.160: 15 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 15 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.array | pass | ecl_dlatch_array: ecl_dlatch ecl_dlatch ecl_dlatch / ecl_dlatch ecl_dlatch ecl_dlatch, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['D', 'DN', 'CLK', 'CLKN', 'Q', 'QN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['D', 'DN', 'CLK', 'CLKN', 'Q', 'QN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| lvs.netgen | pass | schematic: ecl_dlatch: tap RT4 (ptap1) folded: SUB joined to VEE; schematic: ecl_dlatch: tap RT5 (ptap1) folded: SUB joined to VEE; port order compared: layout ['D', 'DN', 'CLK', 'CLKN', 'Q', 'QN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['D', 'DN', 'CLK', 'CLKN', 'Q', 'QN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| template.column | pass | cell width 70.08 within the tile column 80.00 (process.io_pad_cell's width in process.io_lef) |
| layout.names | pass | every sub-cell is named ecl_dlatch__... (no other library cell can have its names) |
| template.bias_band | pass | the VB track fills the bias band over the full width |
| extract.devices | pass | extracted [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None)] / schematic [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None)] |
| layout.nx | pass | emitter windows drawn = Nx labels = schematic Nx |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.pins | pass | every pin's DIRECTION and USE agree with the template's rails, the cell's Verilog model and schematic |
| lef.stripes | pass | LEF and GDS: 6 signal pins, each one 0.30 Metal2 stripe on a track >= 1.5 from the row edges; pairs (tracks apart): CLK/CLKN 3, D/DN 3, Q/QN 3 |
| lef.equal | pass | committed ecl_dlatch.lef equals the LEF regenerated in the run folder |
| no_kit_cell | pass | no cell equals a kit cell |
| abut.pair.fpd_ef | pass | ecl_dlatch_fpd_ef_abut: ecl_dlatch fpd_ef ecl_dlatch / fpd_ef ecl_dlatch fpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.fpd_ef | pass | 0 errors {} in ecl_dlatch_fpd_ef_abut (ecl_dlatch and fpd_ef side by side in both orders, second row mirrored) |
| ties.abut.fpd_ef | pass | ecl_dlatch_fpd_ef_abut: row y 0.000..20.160: 13 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 11 ties under the VEE rail at y 40.320; greatest gap: the ties at x 33.180 and 50.190 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.rpd_ef | pass | ecl_dlatch_rpd_ef_abut: ecl_dlatch rpd_ef ecl_dlatch / rpd_ef ecl_dlatch rpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.rpd_ef | pass | 0 errors {} in ecl_dlatch_rpd_ef_abut (ecl_dlatch and rpd_ef side by side in both orders, second row mirrored) |
| ties.abut.rpd_ef | pass | ecl_dlatch_rpd_ef_abut: row y 0.000..20.160: 12 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 9 ties under the VEE rail at y 40.320; greatest gap: the ties at x 11.100 and 28.110 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_buf | pass | ecl_dlatch_ecl_buf_abut: ecl_dlatch ecl_buf ecl_dlatch / ecl_buf ecl_dlatch ecl_buf, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_buf | pass | 0 errors {} in ecl_dlatch_ecl_buf_abut (ecl_dlatch and ecl_buf side by side in both orders, second row mirrored) |
| ties.abut.ecl_buf | pass | ecl_dlatch_ecl_buf_abut: row y 0.000..20.160: 14 ties under the VEE rail at y 0.000; greatest gap: the ties at x 71.100 and 88.660 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 13 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| sim.levels | pass | worst 27.08 at typ/hold_q1_d0/v_qn (limit 30: stated library levels, each leg within 30 mV, every state) |
| sim.swing_dc | pass | worst 1.099 at slow/q (limit 1: swing / stated swing, each leg and differential, over every pair of states); 329.7 mV (hold_q1_d0 - hold_q0_d1) against the stated 300 mV |
| sim.tail_current | pass | worst 0.03206 at typ/track_d1 (limit 0.05: bias_mirror's stated tail current, relative, every state); 1.9359 mA against bias_mirror's stated 2 mA (-3.21%) |
| sim.vce_dc | pass | worst 1.26 at typ/track_d1/vce_qdn (limit 1.6: limits.vce_dc_max_v, every npn13G2 in every state); lowest VCE 0.384 V |
| sim.swing | pass | worst 1.112 at Q/slow/swing_settled_mv (limit 1: swing / stated swing (eye and settled), each leg and differential); 333.7 mV, stated 300 mV |
| sim.ringing | pass | worst 137 at Q/slow (limit 0: the margin left after ringing, mV, must stay above it); at slow: noise margin 166.9 mV (half the settled swing) - ringing 29.9 mV = 137.0 mV left |
| sim.delays | pass | worst 9.808 at QN/slow/fall_delay_ps (limit 25: one bit at 40 Gb/s, ps) |
| sim.compare | pass but for 4 listed misses | listed miss miss.compare.ecl_dlatch.tran.slow.leg_n.fall_time_ps: 5.063 vs 3.991; listed miss miss.compare.ecl_dlatch.tran.typ.diff.fall_time_ps: 4.88 vs 3.881; listed miss miss.compare.ecl_dlatch.tran.typ.leg_n.rise_time_ps: 6.64 vs 4.352; listed miss miss.compare.ecl_dlatch.tran.typ.rise_time_ps: 6.57 vs 4.398 |
| sim.step | pass | every transient figure of the extracted and schematic netlists agrees at the maximum time step 0.05 ps with the benches' 0.5 ps, within the comparison's tolerance |

## ngspice on the extracted netlist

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

| corner | state | tail VCE (V) | tail current (mA) | bias_mirror's stated (mA) | difference |
|---|---|---|---|---|---|
| typ | track_d1 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | track_d0 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q1_d1 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q1_d0 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q0_d1 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q0_d0 | 0.384 | 1.9359 | 2 | -3.21% |
| slow | track_d1 | 0.426 | 1.6521 | 1.7 | -2.82% |
| slow | track_d0 | 0.426 | 1.6521 | 1.7 | -2.82% |
| slow | hold_q1_d1 | 0.426 | 1.6520 | 1.7 | -2.82% |
| slow | hold_q1_d0 | 0.426 | 1.6520 | 1.7 | -2.82% |
| slow | hold_q0_d1 | 0.426 | 1.6520 | 1.7 | -2.82% |
| slow | hold_q0_d0 | 0.426 | 1.6520 | 1.7 | -2.82% |

| corner | least DC swing Q / QN (mV) | differential (mV) | stated single-ended / differential (mV) |
|---|---|---|---|
| typ | 361.9 / 361.9 | 723.8 | 300 / 600 |
| slow | 329.7 / 329.7 | 659.4 | 300 / 600 |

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

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1N | 0.565 | 0.848 | inside |
| typ | D1P | 0.563 | 0.846 | inside |
| typ | Q1N | 0.442 | 1.117 | inside |
| typ | Q1P | 0.433 | 1.119 | inside |
| typ | Q2N | 0.612 | 1.152 | inside |
| typ | Q2P | 0.612 | 1.160 | inside |
| typ | QCA | 0.503 | 0.898 | inside |
| typ | QCAN | 0.492 | 0.867 | inside |
| typ | QD | 0.865 | 1.424 | inside |
| typ | QDN | 0.862 | 1.261 | inside |
| typ | QH | 0.438 | 0.910 | inside |
| typ | QHN | 0.458 | 0.754 | inside |
| typ | QK | 0.715 | 0.873 | inside |
| typ | QKN | 1.213 | 1.262 | inside |
| typ | QT | 0.372 | 0.398 | below its least |
| slow | D1N | 0.534 | 0.774 | inside |
| slow | D1P | 0.529 | 0.772 | inside |
| slow | Q1N | 0.361 | 0.957 | below its least |
| slow | Q1P | 0.361 | 0.963 | below its least |
| slow | Q2N | 0.623 | 1.103 | inside |
| slow | Q2P | 0.622 | 1.108 | inside |
| slow | QCA | 0.480 | 0.816 | inside |
| slow | QCAN | 0.470 | 0.795 | inside |
| slow | QD | 0.812 | 1.283 | inside |
| slow | QDN | 0.809 | 1.206 | inside |
| slow | QH | 0.421 | 0.836 | inside |
| slow | QHN | 0.432 | 0.761 | inside |
| slow | QK | 0.672 | 0.792 | inside |
| slow | QKN | 1.116 | 1.154 | inside |
| slow | QT | 0.411 | 0.439 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## ngspice on the schematic netlist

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

| corner | state | tail VCE (V) | tail current (mA) | bias_mirror's stated (mA) | difference |
|---|---|---|---|---|---|
| typ | track_d1 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | track_d0 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q1_d1 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q1_d0 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q0_d1 | 0.384 | 1.9359 | 2 | -3.21% |
| typ | hold_q0_d0 | 0.384 | 1.9359 | 2 | -3.21% |
| slow | track_d1 | 0.426 | 1.6521 | 1.7 | -2.82% |
| slow | track_d0 | 0.426 | 1.6521 | 1.7 | -2.82% |
| slow | hold_q1_d1 | 0.426 | 1.6520 | 1.7 | -2.82% |
| slow | hold_q1_d0 | 0.426 | 1.6520 | 1.7 | -2.82% |
| slow | hold_q0_d1 | 0.426 | 1.6520 | 1.7 | -2.82% |
| slow | hold_q0_d0 | 0.426 | 1.6520 | 1.7 | -2.82% |

| corner | least DC swing Q / QN (mV) | differential (mV) | stated single-ended / differential (mV) |
|---|---|---|---|
| typ | 361.9 / 361.9 | 723.8 | 300 / 600 |
| slow | 329.7 / 329.7 | 659.4 | 300 / 600 |

| corner | load | leg | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|---|
| typ | 2e-14 | Q | 359.5 / 365.7 | 4.60 / 5.72 | 4.40 / 3.11 | 34.8 / 146.9 | 41.8 vs 182.9 |
| typ | 2e-14 | QN | 358.1 / 366.4 | 4.07 / 6.94 | 4.35 / 3.12 | 31.2 / 140.6 | 38.0 vs 183.2 |
| typ | 2e-14 | Q - QN | 726.9 / 732.1 | 5.80 / 4.92 | 4.00 / 3.88 | 172.3 / 177.3 | 63.4 vs 366.1 |
| slow | 2e-14 | Q | 332.4 / 334.4 | 6.16 / 7.54 | 6.70 / 4.14 | 29.8 / 120.2 | 28.4 vs 167.2 |
| slow | 2e-14 | QN | 332.3 / 335.3 | 5.67 / 8.36 | 6.60 / 3.99 | 28.9 / 116.7 | 28.2 vs 167.7 |
| slow | 2e-14 | Q - QN | 664.7 / 669.7 | 7.43 / 6.75 | 5.31 / 5.45 | 145.0 / 146.2 | 55.5 vs 334.9 |

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 4.249 / 2.319 | 14.021 |
| slow | 4.057 / 2.417 | 12.717 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1N | 0.567 | 0.849 | inside |
| typ | D1P | 0.562 | 0.847 | inside |
| typ | Q1N | 0.426 | 1.113 | inside |
| typ | Q1P | 0.422 | 1.115 | inside |
| typ | Q2N | 0.612 | 1.150 | inside |
| typ | Q2P | 0.610 | 1.157 | inside |
| typ | QCA | 0.497 | 0.896 | inside |
| typ | QCAN | 0.483 | 0.865 | inside |
| typ | QD | 0.872 | 1.434 | inside |
| typ | QDN | 0.867 | 1.286 | inside |
| typ | QH | 0.426 | 0.917 | inside |
| typ | QHN | 0.449 | 0.772 | inside |
| typ | QK | 0.714 | 0.872 | inside |
| typ | QKN | 1.212 | 1.279 | inside |
| typ | QT | 0.375 | 0.394 | below its least |
| slow | D1N | 0.536 | 0.774 | inside |
| slow | D1P | 0.533 | 0.772 | inside |
| slow | Q1N | 0.363 | 0.957 | below its least |
| slow | Q1P | 0.363 | 0.960 | below its least |
| slow | Q2N | 0.622 | 1.103 | inside |
| slow | Q2P | 0.622 | 1.106 | inside |
| slow | QCA | 0.475 | 0.812 | inside |
| slow | QCAN | 0.466 | 0.793 | inside |
| slow | QD | 0.820 | 1.288 | inside |
| slow | QDN | 0.817 | 1.225 | inside |
| slow | QH | 0.417 | 0.840 | inside |
| slow | QHN | 0.429 | 0.778 | inside |
| slow | QK | 0.672 | 0.792 | inside |
| slow | QKN | 1.112 | 1.159 | inside |
| slow | QT | 0.413 | 0.437 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## Planted faults

No planted fault of the specification targets ecl_dlatch: fault.mux_select_reversed is planted in ecl_mux2, fault.bias_track_on_vee in ecl_buf, the two FPD faults in fpd_ef.
