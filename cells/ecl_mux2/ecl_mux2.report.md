# ecl_mux2: sign-off report

Made by `make ecl_mux2` from the sources of commit ed46e05 (the last commit that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).
Corners: the specification's typ and slow (section corners); every figure below comes from that run.
DC: D0/D0N and D1/D1N each driven through an ecl_buf (hand-written schematic) from ideal sources at ecl_buf's stated L2 levels; S/SN through an ecl_buf and an ecl_shift (hand-written schematics) from ideal sources at the same levels; VB from bias_mirror's hand-written schematic. States: every combination of S, D0 and D1 (Y = D1 where S is high, D0 where S is low), each set by the sources and an operating point; every state's Y, S, D0 and D1 are checked to be the ones asked for.
Transient: S held low (D0 selected) through the same ecl_buf and ecl_shift; D0 with the pattern and D1 with its complement (the unselected pair toggling), each pair from an ideal differential source at the stated levels, 40 Gb/s, each leg into 20 fF (see README, "Logic levels").

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| ties.cell | pass | ecl_mux2: row y 0.000..20.160: 5 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| ties.array | pass | ecl_mux2_array: row y 0.000..20.160: 15 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 15 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.array | pass | ecl_mux2_array: ecl_mux2 ecl_mux2 ecl_mux2 / ecl_mux2 ecl_mux2 ecl_mux2, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['D0', 'D0N', 'D1', 'D1N', 'S', 'SN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['D0', 'D0N', 'D1', 'D1N', 'S', 'SN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| lvs.netgen | pass | schematic: ecl_mux2: tap RT4 (ptap1) folded: SUB joined to VEE; schematic: ecl_mux2: tap RT5 (ptap1) folded: SUB joined to VEE; port order compared: layout ['D0', 'D0N', 'D1', 'D1N', 'S', 'SN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] / schematic ['D0', 'D0N', 'D1', 'D1N', 'S', 'SN', 'Y', 'YN', 'VCC', 'VT', 'VB', 'VEE', 'SUB'] |
| template.column | pass | cell width 70.08 within the tile column 80.00 (process.io_pad_cell's width in process.io_lef) |
| layout.names | pass | every sub-cell is named ecl_mux2__... (no other library cell can have its names) |
| template.bias_band | pass | the VB track fills the bias band over the full width |
| extract.devices | pass | extracted [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None)] / schematic [('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('npn13g2', 1), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None), ('rppd', None)] |
| layout.nx | pass | emitter windows drawn = Nx labels = schematic Nx |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.pins | pass | every pin's DIRECTION and USE agree with the template's rails, the cell's Verilog model and schematic |
| lef.stripes | pass | LEF and GDS: 8 signal pins, each one 0.30 Metal2 stripe on a track >= 1.5 from the row edges; pairs (tracks apart): D0/D0N 3, D1/D1N 3, S/SN 3, Y/YN 3 |
| lef.equal | pass | committed ecl_mux2.lef equals the LEF regenerated in the run folder |
| no_kit_cell | pass | no cell equals a kit cell |
| abut.pair.fpd_ef | pass | ecl_mux2_fpd_ef_abut: ecl_mux2 fpd_ef ecl_mux2 / fpd_ef ecl_mux2 fpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.fpd_ef | pass | 0 errors {} in ecl_mux2_fpd_ef_abut (ecl_mux2 and fpd_ef side by side in both orders, second row mirrored) |
| ties.abut.fpd_ef | pass | ecl_mux2_fpd_ef_abut: row y 0.000..20.160: 13 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 11 ties under the VEE rail at y 40.320; greatest gap: the ties at x 33.180 and 50.190 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.rpd_ef | pass | ecl_mux2_rpd_ef_abut: ecl_mux2 rpd_ef ecl_mux2 / rpd_ef ecl_mux2 rpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.rpd_ef | pass | 0 errors {} in ecl_mux2_rpd_ef_abut (ecl_mux2 and rpd_ef side by side in both orders, second row mirrored) |
| ties.abut.rpd_ef | pass | ecl_mux2_rpd_ef_abut: row y 0.000..20.160: 12 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 9 ties under the VEE rail at y 40.320; greatest gap: the ties at x 11.100 and 28.110 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_buf | pass | ecl_mux2_ecl_buf_abut: ecl_mux2 ecl_buf ecl_mux2 / ecl_buf ecl_mux2 ecl_buf, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_buf | pass | 0 errors {} in ecl_mux2_ecl_buf_abut (ecl_mux2 and ecl_buf side by side in both orders, second row mirrored) |
| ties.abut.ecl_buf | pass | ecl_mux2_ecl_buf_abut: row y 0.000..20.160: 14 ties under the VEE rail at y 0.000; greatest gap: the ties at x 71.100 and 88.660 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 13 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_dlatch | pass | ecl_mux2_ecl_dlatch_abut: ecl_mux2 ecl_dlatch ecl_mux2 / ecl_dlatch ecl_mux2 ecl_dlatch, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_dlatch | pass | 0 errors {} in ecl_mux2_ecl_dlatch_abut (ecl_mux2 and ecl_dlatch side by side in both orders, second row mirrored) |
| ties.abut.ecl_dlatch | pass | ecl_mux2_ecl_dlatch_abut: row y 0.000..20.160: 15 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 15 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| sim.levels | pass | worst 27.74 at typ/s1_d0_0_d1_1/v_yn (limit 30: stated library levels, each leg within 30 mV, every state) |
| sim.swing_dc | pass | worst 1.094 at slow/y (limit 1: swing / stated swing, each leg and differential, over every pair of states); 328.3 mV (s1_d0_0_d1_1 - s1_d0_1_d1_0) against the stated 300 mV |
| sim.tail_current | pass | worst 0.03383 at typ/s1_d0_0_d1_0 (limit 0.05: bias_mirror's stated tail current, relative, every state); 1.9323 mA against bias_mirror's stated 2 mA (-3.38%) |
| sim.vce_dc | pass | worst 1.259 at typ/s1_d0_0_d1_0/vce_qb (limit 1.6: limits.vce_dc_max_v, every npn13G2 in every state); lowest VCE 0.385 V |
| sim.swing | pass | worst 1.113 at Y/slow/swing_settled_mv (limit 1: swing / stated swing (eye and settled), each leg and differential); 333.9 mV, stated 300 mV |
| sim.ringing | pass | worst 135 at Y/slow (limit 0: the margin left after ringing, mV, must stay above it); at slow: noise margin 167.0 mV (half the settled swing) - ringing 32.0 mV = 135.0 mV left |
| sim.delays | pass | worst 8.562 at YN/slow/fall_delay_ps (limit 25: one bit at 40 Gb/s, ps) |
| sim.compare | pass but for 5 listed misses | listed miss miss.compare.ecl_mux2.tran.slow.diff.rise_time_ps: 6.826 vs 5.222; listed miss miss.compare.ecl_mux2.tran.slow.leg_n.fall_time_ps: 4.793 vs 3.831; listed miss miss.compare.ecl_mux2.tran.typ.diff.rise_time_ps: 4.96 vs 3.946; listed miss miss.compare.ecl_mux2.tran.typ.leg_n.rise_time_ps: 6.51 vs 4.754; listed miss miss.compare.ecl_mux2.tran.typ.rise_time_ps: 6.658 vs 4.996 |
| sim.step | pass | every transient figure of the extracted and schematic netlists agrees at the maximum time step 0.05 ps with the benches' 0.5 ps, within the comparison's tolerance |
| planted.fault.mux_select_reversed | pass | fails LVS in both tools; fails the extracted bit stream against the model |

## ngspice on the extracted netlist

| corner | state | D0 / D0N (V) | D1 / D1N (V) | S / SN (V) | Y / YN (V) | OP / ON (V) | TE / T1 / T0 (V) | VB (V) | tail (mA) | I_EF Y / YN (mA) | VCE QT / QS / QSN (V) | VCE QB / QBN / QA / QAN (V) | VCE QCA / QCAN (V) | VCE Q1 / Q2 / D1 on Y (V) | VCE Q1 / Q2 / D1 on YN (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | s1_d0_0_d1_0 | 2.041 / 2.419 | 2.041 / 2.419 | 1.554 / 1.176 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 0.866 / 1.243 | 1.259 / 0.876 / 0.882 / 0.499 | 0.543 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s1_d0_0_d1_1 | 2.041 / 2.419 | 2.419 / 2.041 | 1.554 / 1.176 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 0.866 / 1.243 | 0.876 / 1.240 / 0.499 / 0.863 | 0.561 / 0.562 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s1_d0_1_d1_0 | 2.419 / 2.041 | 2.041 / 2.419 | 1.554 / 1.176 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 0.866 / 1.243 | 1.240 / 0.876 / 0.863 / 0.499 | 0.562 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s1_d0_1_d1_1 | 2.419 / 2.041 | 2.419 / 2.041 | 1.554 / 1.176 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 0.866 / 1.243 | 0.876 / 1.259 / 0.499 / 0.882 | 0.561 / 0.543 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s0_d0_0_d1_0 | 2.041 / 2.419 | 2.041 / 2.419 | 1.176 / 1.554 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 1.243 / 0.866 | 0.882 / 0.499 / 1.259 / 0.876 | 0.543 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s0_d0_0_d1_1 | 2.041 / 2.419 | 2.419 / 2.041 | 1.176 / 1.554 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 1.243 / 0.866 | 0.863 / 0.499 / 1.240 / 0.876 | 0.562 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s0_d0_1_d1_0 | 2.419 / 2.041 | 2.041 / 2.419 | 1.176 / 1.554 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 1.243 / 0.866 | 0.499 / 0.863 / 0.876 / 1.240 | 0.561 / 0.562 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s0_d0_1_d1_1 | 2.419 / 2.041 | 2.419 / 2.041 | 1.176 / 1.554 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 1.243 / 0.866 | 0.499 / 0.882 / 0.876 / 1.259 | 0.561 / 0.543 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| slow | s1_d0_0_d1_0 | 1.967 / 2.309 | 1.967 / 2.308 | 1.515 / 1.175 | 1.980 / 2.309 | 2.801 / 3.134 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 0.794 / 1.134 | 1.168 / 0.823 / 0.829 / 0.483 | 0.513 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s1_d0_0_d1_1 | 1.967 / 2.309 | 2.308 / 1.967 | 1.515 / 1.175 | 2.309 / 1.980 | 3.134 / 2.802 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 0.794 / 1.134 | 0.823 / 1.143 / 0.483 / 0.803 | 0.526 / 0.539 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s1_d0_1_d1_0 | 2.309 / 1.967 | 1.967 / 2.308 | 1.515 / 1.175 | 1.980 / 2.309 | 2.802 / 3.134 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 0.794 / 1.134 | 1.143 / 0.823 / 0.803 / 0.483 | 0.539 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s1_d0_1_d1_1 | 2.309 / 1.967 | 2.308 / 1.967 | 1.515 / 1.175 | 2.309 / 1.980 | 3.134 / 2.801 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 0.794 / 1.134 | 0.823 / 1.168 / 0.483 / 0.829 | 0.526 / 0.513 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s0_d0_0_d1_0 | 1.967 / 2.308 | 1.967 / 2.309 | 1.175 / 1.515 | 1.980 / 2.309 | 2.801 / 3.134 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 1.134 / 0.794 | 0.829 / 0.483 / 1.168 / 0.823 | 0.513 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s0_d0_0_d1_1 | 1.967 / 2.308 | 2.309 / 1.967 | 1.175 / 1.515 | 1.980 / 2.309 | 2.802 / 3.134 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 1.134 / 0.794 | 0.803 / 0.483 / 1.143 / 0.823 | 0.539 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s0_d0_1_d1_0 | 2.308 / 1.967 | 1.967 / 2.309 | 1.175 / 1.515 | 2.309 / 1.980 | 3.134 / 2.802 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 1.134 / 0.794 | 0.483 / 0.803 / 0.823 / 1.143 | 0.526 / 0.539 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s0_d0_1_d1_1 | 2.308 / 1.967 | 2.309 / 1.967 | 1.175 / 1.515 | 2.309 / 1.980 | 3.134 / 2.801 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 1.134 / 0.794 | 0.483 / 0.829 / 0.823 / 1.168 | 0.526 / 0.513 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |

| corner | state | tail VCE (V) | tail current (mA) | bias_mirror's stated (mA) | difference |
|---|---|---|---|---|---|
| typ | s1_d0_0_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s1_d0_0_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s1_d0_1_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s1_d0_1_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_0_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_0_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_1_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_1_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| slow | s1_d0_0_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s1_d0_0_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s1_d0_1_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s1_d0_1_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_0_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_0_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_1_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_1_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |

| corner | least DC swing Y / YN (mV) | differential (mV) | stated single-ended / differential (mV) |
|---|---|---|---|
| typ | 361.3 / 361.3 | 722.5 | 300 / 600 |
| slow | 328.3 / 328.3 | 656.6 | 300 / 600 |

| corner | load | leg | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|---|
| typ | 2e-14 | Y | 351.9 / 365.6 | 4.50 / 6.10 | 6.66 / 3.65 | 45.9 / 166.9 | 34.0 vs 182.8 |
| typ | 2e-14 | YN | 354.6 / 366.4 | 3.92 / 7.30 | 6.51 / 3.66 | 45.6 / 161.6 | 34.5 vs 183.2 |
| typ | 2e-14 | Y - YN | 706.7 / 732.1 | 5.98 / 5.16 | 4.96 / 4.66 | 206.2 / 211.6 | 65.5 vs 366.0 |
| slow | 2e-14 | Y | 333.9 / 333.9 | 5.98 / 7.80 | 8.38 / 4.84 | 36.2 / 136.8 | 32.0 vs 167.0 |
| slow | 2e-14 | YN | 334.1 / 335.1 | 5.50 / 8.56 | 7.86 / 4.79 | 36.1 / 130.4 | 30.7 vs 167.5 |
| slow | 2e-14 | Y - YN | 668.0 / 669.0 | 7.49 / 6.83 | 6.83 / 6.67 | 164.7 / 171.1 | 56.8 vs 334.5 |

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 4.252 / 2.323 | 14.033 |
| slow | 4.060 / 2.420 | 12.727 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1N | 0.559 | 0.848 | inside |
| typ | D1P | 0.555 | 0.846 | inside |
| typ | Q1N | 0.451 | 1.140 | inside |
| typ | Q1P | 0.450 | 1.147 | inside |
| typ | Q2N | 0.591 | 1.165 | inside |
| typ | Q2P | 0.590 | 1.168 | inside |
| typ | QA | 0.862 | 1.367 | inside |
| typ | QAN | 0.858 | 1.241 | inside |
| typ | QB | 0.462 | 0.867 | inside |
| typ | QBN | 0.474 | 0.746 | inside |
| typ | QCA | 0.486 | 0.893 | inside |
| typ | QCAN | 0.472 | 0.863 | inside |
| typ | QS | 1.222 | 1.251 | inside |
| typ | QSN | 0.713 | 0.873 | inside |
| typ | QT | 0.371 | 0.398 | below its least |
| slow | D1N | 0.535 | 0.774 | inside |
| slow | D1P | 0.530 | 0.773 | inside |
| slow | Q1N | 0.370 | 0.974 | below its least |
| slow | Q1P | 0.373 | 0.981 | below its least |
| slow | Q2N | 0.608 | 1.110 | inside |
| slow | Q2P | 0.605 | 1.112 | inside |
| slow | QA | 0.808 | 1.235 | inside |
| slow | QAN | 0.805 | 1.189 | inside |
| slow | QB | 0.448 | 0.809 | inside |
| slow | QBN | 0.454 | 0.766 | inside |
| slow | QCA | 0.467 | 0.812 | inside |
| slow | QCAN | 0.455 | 0.793 | inside |
| slow | QS | 1.105 | 1.138 | inside |
| slow | QSN | 0.671 | 0.792 | inside |
| slow | QT | 0.410 | 0.440 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## ngspice on the schematic netlist

| corner | state | D0 / D0N (V) | D1 / D1N (V) | S / SN (V) | Y / YN (V) | OP / ON (V) | TE / T1 / T0 (V) | VB (V) | tail (mA) | I_EF Y / YN (mA) | VCE QT / QS / QSN (V) | VCE QB / QBN / QA / QAN (V) | VCE QCA / QCAN (V) | VCE Q1 / Q2 / D1 on Y (V) | VCE Q1 / Q2 / D1 on YN (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | s1_d0_0_d1_0 | 2.041 / 2.419 | 2.041 / 2.419 | 1.554 / 1.176 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 0.866 / 1.243 | 1.259 / 0.876 / 0.882 / 0.499 | 0.543 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s1_d0_0_d1_1 | 2.041 / 2.419 | 2.419 / 2.041 | 1.554 / 1.176 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 0.866 / 1.243 | 0.876 / 1.240 / 0.499 / 0.863 | 0.561 / 0.562 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s1_d0_1_d1_0 | 2.419 / 2.041 | 2.041 / 2.419 | 1.554 / 1.176 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 0.866 / 1.243 | 1.240 / 0.876 / 0.863 / 0.499 | 0.562 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s1_d0_1_d1_1 | 2.419 / 2.041 | 2.419 / 2.041 | 1.554 / 1.176 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.498 / 1.875 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 0.866 / 1.243 | 0.876 / 1.259 / 0.499 / 0.882 | 0.561 / 0.543 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s0_d0_0_d1_0 | 2.041 / 2.419 | 2.041 / 2.419 | 1.176 / 1.554 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 1.243 / 0.866 | 0.882 / 0.499 / 1.259 / 0.876 | 0.543 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s0_d0_0_d1_1 | 2.041 / 2.419 | 2.419 / 2.041 | 1.176 / 1.554 | 2.058 / 2.419 | 2.935 / 3.300 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 0.9950 / 1.0047 | 0.385 / 1.243 / 0.866 | 0.863 / 0.499 / 1.240 / 0.876 | 0.562 / 0.561 | 0.916 / 0.758 / 0.795 | 0.552 / 1.119 / 0.795 |
| typ | s0_d0_1_d1_0 | 2.419 / 2.041 | 2.041 / 2.419 | 1.176 / 1.554 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 1.243 / 0.866 | 0.499 / 0.863 / 0.876 / 1.240 | 0.561 / 0.562 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| typ | s0_d0_1_d1_1 | 2.419 / 2.041 | 2.419 / 2.041 | 1.176 / 1.554 | 2.419 / 2.058 | 3.300 / 2.935 | 0.632 / 1.875 / 1.498 | 1.177 | 1.9323 | 1.0047 / 0.9950 | 0.385 / 1.243 / 0.866 | 0.499 / 0.882 / 0.876 / 1.259 | 0.561 / 0.543 | 0.552 / 1.119 / 0.795 | 0.916 / 0.758 / 0.795 |
| slow | s1_d0_0_d1_0 | 1.967 / 2.309 | 1.967 / 2.308 | 1.515 / 1.175 | 1.980 / 2.309 | 2.801 / 3.134 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 0.794 / 1.134 | 1.168 / 0.823 / 0.829 / 0.483 | 0.513 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s1_d0_0_d1_1 | 1.967 / 2.309 | 2.308 / 1.967 | 1.515 / 1.175 | 2.309 / 1.980 | 3.134 / 2.802 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 0.794 / 1.134 | 0.823 / 1.143 / 0.483 / 0.803 | 0.526 / 0.539 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s1_d0_1_d1_0 | 2.309 / 1.967 | 1.967 / 2.308 | 1.515 / 1.175 | 1.980 / 2.309 | 2.802 / 3.134 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 0.794 / 1.134 | 1.143 / 0.823 / 0.803 / 0.483 | 0.539 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s1_d0_1_d1_1 | 2.309 / 1.967 | 2.308 / 1.967 | 1.515 / 1.175 | 2.309 / 1.980 | 3.134 / 2.801 | 0.658 / 1.453 / 1.792 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 0.794 / 1.134 | 0.823 / 1.168 / 0.483 / 0.829 | 0.526 / 0.513 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s0_d0_0_d1_0 | 1.967 / 2.308 | 1.967 / 2.309 | 1.175 / 1.515 | 1.980 / 2.309 | 2.801 / 3.134 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 1.134 / 0.794 | 0.829 / 0.483 / 1.168 / 0.823 | 0.513 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s0_d0_0_d1_1 | 1.967 / 2.308 | 2.309 / 1.967 | 1.175 / 1.515 | 1.980 / 2.309 | 2.802 / 3.134 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0694 / 1.0777 | 0.427 / 1.134 / 0.794 | 0.803 / 0.483 / 1.143 / 0.823 | 0.539 / 0.526 | 0.779 / 0.745 / 0.702 | 0.448 / 1.074 / 0.702 |
| slow | s0_d0_1_d1_0 | 2.308 / 1.967 | 1.967 / 2.309 | 1.175 / 1.515 | 2.309 / 1.980 | 3.134 / 2.802 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 1.134 / 0.794 | 0.483 / 0.803 / 0.823 / 1.143 | 0.526 / 0.539 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |
| slow | s0_d0_1_d1_1 | 2.308 / 1.967 | 2.309 / 1.967 | 1.175 / 1.515 | 2.309 / 1.980 | 3.134 / 2.801 | 0.658 / 1.792 / 1.453 | 1.094 | 1.6439 | 1.0777 / 1.0694 | 0.427 / 1.134 / 0.794 | 0.483 / 0.829 / 0.823 / 1.168 | 0.526 / 0.513 | 0.448 / 1.074 / 0.702 | 0.779 / 0.745 / 0.702 |

| corner | state | tail VCE (V) | tail current (mA) | bias_mirror's stated (mA) | difference |
|---|---|---|---|---|---|
| typ | s1_d0_0_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s1_d0_0_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s1_d0_1_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s1_d0_1_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_0_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_0_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_1_d1_0 | 0.385 | 1.9323 | 2 | -3.38% |
| typ | s0_d0_1_d1_1 | 0.385 | 1.9323 | 2 | -3.38% |
| slow | s1_d0_0_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s1_d0_0_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s1_d0_1_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s1_d0_1_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_0_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_0_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_1_d1_0 | 0.427 | 1.6439 | 1.7 | -3.30% |
| slow | s0_d0_1_d1_1 | 0.427 | 1.6439 | 1.7 | -3.30% |

| corner | least DC swing Y / YN (mV) | differential (mV) | stated single-ended / differential (mV) |
|---|---|---|---|
| typ | 361.3 / 361.3 | 722.5 | 300 / 600 |
| slow | 328.3 / 328.3 | 656.6 | 300 / 600 |

| corner | load | leg | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | overshoot / undershoot (mV) | ringing vs margin (mV) |
|---|---|---|---|---|---|---|---|
| typ | 2e-14 | Y | 365.5 / 365.8 | 4.06 / 5.03 | 5.00 / 2.99 | 48.0 / 167.2 | 37.7 vs 182.9 |
| typ | 2e-14 | YN | 364.2 / 366.5 | 3.56 / 6.14 | 4.75 / 2.99 | 48.5 / 160.5 | 37.7 vs 183.2 |
| typ | 2e-14 | Y - YN | 731.3 / 732.2 | 5.22 / 4.36 | 3.95 / 3.81 | 207.8 / 213.6 | 75.1 vs 366.1 |
| slow | 2e-14 | Y | 331.8 / 334.1 | 5.52 / 6.72 | 7.41 / 3.97 | 34.9 / 134.0 | 32.8 vs 167.1 |
| slow | 2e-14 | YN | 331.9 / 335.1 | 4.98 / 7.40 | 7.29 / 3.83 | 35.4 / 130.7 | 32.1 vs 167.5 |
| slow | 2e-14 | Y - YN | 663.8 / 669.2 | 6.61 / 6.00 | 5.22 / 5.41 | 162.6 / 166.8 | 58.1 vs 334.6 |

| corner | I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW) |
|---|---|---|
| typ | 4.239 / 2.309 | 13.989 |
| slow | 4.047 / 2.407 | 12.686 |

Least and greatest VCE over the transient (fig.vce_transient):

| corner | device | least VCE (V) | greatest VCE (V) | model's stated range 0.4 to 2 V |
|---|---|---|---|---|
| typ | D1N | 0.564 | 0.849 | inside |
| typ | D1P | 0.562 | 0.847 | inside |
| typ | Q1N | 0.432 | 1.132 | inside |
| typ | Q1P | 0.437 | 1.136 | inside |
| typ | Q2N | 0.592 | 1.167 | inside |
| typ | Q2P | 0.589 | 1.170 | inside |
| typ | QA | 0.868 | 1.368 | inside |
| typ | QAN | 0.864 | 1.249 | inside |
| typ | QB | 0.464 | 0.868 | inside |
| typ | QBN | 0.476 | 0.750 | inside |
| typ | QCA | 0.477 | 0.889 | inside |
| typ | QCAN | 0.462 | 0.859 | inside |
| typ | QS | 1.233 | 1.253 | inside |
| typ | QSN | 0.714 | 0.873 | inside |
| typ | QT | 0.375 | 0.394 | below its least |
| slow | D1N | 0.540 | 0.773 | inside |
| slow | D1P | 0.540 | 0.772 | inside |
| slow | Q1N | 0.371 | 0.970 | below its least |
| slow | Q1P | 0.375 | 0.972 | below its least |
| slow | Q2N | 0.608 | 1.109 | inside |
| slow | Q2P | 0.608 | 1.111 | inside |
| slow | QA | 0.816 | 1.234 | inside |
| slow | QAN | 0.812 | 1.195 | inside |
| slow | QB | 0.452 | 0.809 | inside |
| slow | QBN | 0.460 | 0.773 | inside |
| slow | QCA | 0.462 | 0.804 | inside |
| slow | QCAN | 0.452 | 0.788 | inside |
| slow | QS | 1.109 | 1.138 | inside |
| slow | QSN | 0.672 | 0.792 | inside |
| slow | QT | 0.413 | 0.437 | inside |

Step check (sim.step): every figure above was simulated again with the maximum time step 0.05 ps instead of the benches' 0.5 ps (`tran 0.1p <stop> 0 0.05p`, nothing else changed). A figure with a second value in brackets moved by more than the comparison's tolerance: it rests on the solver's step, not on the circuit, and its row is on the unmet list (miss.step); every other figure agreed within that tolerance.

## Planted faults

Patches tests/cases/ecl_mux2/fault.*.patch applied to copies of the cell's source (deliberate test bugs), each built, compared by both LVS tools with the unchanged schematic, and simulated at typ and slow on its extraction; for a cell with a bit stream (etile.stream), the copy's extracted bit stream is run at typ at the specification's limits.function_rate_min_gbps against the cell's Verilog model.

| fault (patch) | KLayout LVS | netgen LVS | DC and transient verdicts on the extracted copy | extracted bit stream against the Verilog model |
|---|---|---|---|---|
| fault.mux_select_reversed.patch | mismatch | mismatch | levels FAIL (typ not evaluated: ecl_mux2 ecl_mux2_pex.spice corner typ, DC state s1_d0_0_d1_1: Y - YN = -361.3 mV, but the state has Y high; slow not evaluated: ecl_mux2 ecl_mux2_pex.spice corner slow, DC state s1_d0_0_d1_1: Y - YN = -328.3 mV, but the state has Y high); swing_dc FAIL (typ not evaluated: ecl_mux2 ecl_mux2_pex.spice corner typ, DC state s1_d0_0_d1_1: Y - YN = -361.3 mV, but the state has Y high; slow not evaluated: ecl_mux2 ecl_mux2_pex.spice corner slow, DC state s1_d0_0_d1_1: Y - YN = -328.3 mV, but the state has Y high); tail_current FAIL (typ not evaluated: ecl_mux2 ecl_mux2_pex.spice corner typ, DC state s1_d0_0_d1_1: Y - YN = -361.3 mV, but the state has Y high; slow not evaluated: ecl_mux2 ecl_mux2_pex.spice corner slow, DC state s1_d0_0_d1_1: Y - YN = -328.3 mV, but the state has Y high); vce_dc FAIL (typ not evaluated: ecl_mux2 ecl_mux2_pex.spice corner typ, DC state s1_d0_0_d1_1: Y - YN = -361.3 mV, but the state has Y high; slow not evaluated: ecl_mux2 ecl_mux2_pex.spice corner slow, DC state s1_d0_0_d1_1: Y - YN = -328.3 mV, but the state has Y high); swing FAIL (worst -1.272 at YN/typ/swing_eye_mv); ringing FAIL (worst -577.3 at Y-YN/typ); delays FAIL (worst inf at Y/typ/eye closed) | FAIL (typ, 10 Gb/s: 127 bit errors of 254; fails bits, swing_Y, swing_YN; none of them a listed miss) |
