# bias_mirror: sign-off report

Made by `make bias_mirror` from the sources of commit ed46e05 (the last commit that touched cells/ other than reports and LEF views, tests/cases/, tech/ or etile/).
Corners: the specification's typ and slow (section corners); every figure below comes from that run.
The load: 9 tails as ecl_buf's schematic draws its tail, collectors at 1.5 V times the corner's supply scale; state one_tail has tail 1 on and the rest off, state max_tails every tail on (see README, "Bias").

| step | verdict | detail |
|---|---|---|
| drc.cell | pass | 0 errors {} |
| drc.array | pass | 0 errors {} |
| ties.cell | pass | bias_mirror: row y 0.000..20.160: 2 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 7.140 are 6.120 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| ties.array | pass | bias_mirror_array: row y 0.000..20.160: 6 ties under the VEE rail at y 0.000; greatest gap: the ties at x 1.020 and 7.140 are 6.120 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 6 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 7.140 are 6.120 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.array | pass | bias_mirror_array: bias_mirror bias_mirror bias_mirror / bias_mirror bias_mirror bias_mirror, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| lvs.klayout | pass | cell: substrate port(s) ['SUB'] made internal for the cell-alone run (no layout label can name the substrate); port order compared: layout ['VB', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['VB', 'VCC', 'VT', 'VEE', 'SUB'] |
| lvs.netgen | pass | port order: Cell bias_mirror (0) disconnected node: VT; port order: Cell bias_mirror (1) disconnected node: VT; port order compared: layout ['VB', 'VCC', 'VT', 'VEE', 'SUB'] / schematic ['VB', 'VCC', 'VT', 'VEE', 'SUB'] |
| template.column | pass | cell width 8.16 within the tile column 80.00 (process.io_pad_cell's width in process.io_lef) |
| layout.names | pass | every sub-cell is named bias_mirror__... (no other library cell can have its names) |
| template.bias_band | pass | the VB track fills the bias band over the full width |
| extract.devices | pass | extracted [('npn13g2', 1), ('rppd', None), ('rppd', None)] / schematic [('npn13g2', 1), ('rppd', None), ('rppd', None)] |
| layout.nx | pass | emitter windows drawn = Nx labels = schematic Nx |
| lef.check | pass | pins on their shapes, size on the grid |
| lef.pins | pass | every pin's DIRECTION and USE agree with the template's rails, the cell's schematic |
| lef.stripes | pass | LEF and GDS: no signal pin (rails only) |
| lef.equal | pass | committed bias_mirror.lef equals the LEF regenerated in the run folder |
| no_kit_cell | pass | no cell equals a kit cell |
| abut.pair.fpd_ef | pass | bias_mirror_fpd_ef_abut: bias_mirror fpd_ef bias_mirror / fpd_ef bias_mirror fpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.fpd_ef | pass | 0 errors {} in bias_mirror_fpd_ef_abut (bias_mirror and fpd_ef side by side in both orders, second row mirrored) |
| ties.abut.fpd_ef | pass | bias_mirror_fpd_ef_abut: row y 0.000..20.160: 7 ties under the VEE rail at y 0.000; greatest gap: the ties at x 9.180 and 24.240 are 15.060 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 8 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 16.080 are 15.060 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.rpd_ef | pass | bias_mirror_rpd_ef_abut: bias_mirror rpd_ef bias_mirror / rpd_ef bias_mirror rpd_ef, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.rpd_ef | pass | 0 errors {} in bias_mirror_rpd_ef_abut (bias_mirror and rpd_ef side by side in both orders, second row mirrored) |
| ties.abut.rpd_ef | pass | bias_mirror_rpd_ef_abut: row y 0.000..20.160: 6 ties under the VEE rail at y 0.000; greatest gap: the ties at x 9.180 and 17.220 are 8.040 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 6 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 9.060 are 8.040 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_buf | pass | bias_mirror_ecl_buf_abut: bias_mirror ecl_buf bias_mirror / ecl_buf bias_mirror ecl_buf, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_buf | pass | 0 errors {} in bias_mirror_ecl_buf_abut (bias_mirror and ecl_buf side by side in both orders, second row mirrored) |
| ties.abut.ecl_buf | pass | bias_mirror_ecl_buf_abut: row y 0.000..20.160: 8 ties under the VEE rail at y 0.000; greatest gap: the ties at x 9.180 and 26.740 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 10 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.580 are 17.560 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_dlatch | pass | bias_mirror_ecl_dlatch_abut: bias_mirror ecl_dlatch bias_mirror / ecl_dlatch bias_mirror ecl_dlatch, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_dlatch | pass | 0 errors {} in bias_mirror_ecl_dlatch_abut (bias_mirror and ecl_dlatch side by side in both orders, second row mirrored) |
| ties.abut.ecl_dlatch | pass | bias_mirror_ecl_dlatch_abut: row y 0.000..20.160: 9 ties under the VEE rail at y 0.000; greatest gap: the ties at x 9.180 and 26.190 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 12 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| abut.pair.ecl_mux2 | pass | bias_mirror_ecl_mux2_abut: bias_mirror ecl_mux2 bias_mirror / ecl_mux2 bias_mirror ecl_mux2, each outline (prBoundary) on its neighbours' edges, row 1 mirrored (MX) on row 0's rail edge |
| drc.abut.ecl_mux2 | pass | 0 errors {} in bias_mirror_ecl_mux2_abut (bias_mirror and ecl_mux2 side by side in both orders, second row mirrored) |
| ties.abut.ecl_mux2 | pass | bias_mirror_ecl_mux2_abut: row y 0.000..20.160: 9 ties under the VEE rail at y 0.000; greatest gap: the ties at x 9.180 and 26.190 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000); row y 20.160..40.320: 12 ties under the VEE rail at y 40.320; greatest gap: the ties at x 1.020 and 18.030 are 17.010 apart (limit 20.000); longest end stretch: the row's left end (x 0.000) and the tie at x 1.020 are 1.020 apart (limit 10.000) |
| sim.tail_current | pass | worst 0.02201 at slow/max_tails/i_t1 (limit 0.05: stated: the tail current of each corner, within 5%); 1.6626 mA against the stated 1.7 mA (-2.20%) |
| sim.vce_dc | pass | worst 1.244 at typ/max_tails/vce_t1 (limit 1.6: limits.vce_dc_max_v); lowest VCE 0.856 V |
| sim.compare | pass | extracted figures agree with the schematic's |

## ngspice on the extracted netlist

| corner | state | I_REF (mA) | VB (V) | tail 1 (mA) | tail 9 (mA) | all tails (mA) | stated tail (mA) | VCE QR / tail 1 / tail 9 (V) |
|---|---|---|---|---|---|---|---|---|
| typ | one_tail | 2.0084 | 1.179 | 2.0316 | 0.0000 (off) | 2.0316 | 2 | 0.923 / 1.240 / 0.200 (off) |
| typ | max_tails | 2.0132 | 1.174 | 2.0011 | 2.0011 | 18.0098 | 2 | 0.922 / 1.244 / 1.244 |
| slow | one_tail | 1.7280 | 1.100 | 1.7309 | 0.0000 (off) | 1.7309 | 1.7 | 0.860 / 1.182 / 0.190 (off) |
| slow | max_tails | 1.7394 | 1.086 | 1.6626 | 1.6626 | 14.9633 | 1.7 | 0.856 / 1.192 / 1.192 |

No transient test: bias_mirror has no logic; its stated test is DC: the tail current it sets in one tail and in the most tails the template lets it feed, at typ and slow.

## ngspice on the schematic netlist

| corner | state | I_REF (mA) | VB (V) | tail 1 (mA) | tail 9 (mA) | all tails (mA) | stated tail (mA) | VCE QR / tail 1 / tail 9 (V) |
|---|---|---|---|---|---|---|---|---|
| typ | one_tail | 2.0084 | 1.179 | 2.0316 | 0.0000 (off) | 2.0316 | 2 | 0.923 / 1.240 / 0.200 (off) |
| typ | max_tails | 2.0132 | 1.174 | 2.0011 | 2.0011 | 18.0098 | 2 | 0.922 / 1.244 / 1.244 |
| slow | one_tail | 1.7280 | 1.100 | 1.7309 | 0.0000 (off) | 1.7309 | 1.7 | 0.860 / 1.182 / 0.190 (off) |
| slow | max_tails | 1.7394 | 1.086 | 1.6626 | 1.6626 | 14.9633 | 1.7 | 0.856 / 1.192 / 1.192 |

No transient test: bias_mirror has no logic; its stated test is DC: the tail current it sets in one tail and in the most tails the template lets it feed, at typ and slow.

## Planted faults

No planted fault of the specification targets bias_mirror: fault.bias_track_on_vee is planted in ecl_buf (the cell whose tail the bias track feeds); fault.d1_bypassed and fault.r2_contact_removed need an FPD follower and fault.mux_select_reversed a mux.
