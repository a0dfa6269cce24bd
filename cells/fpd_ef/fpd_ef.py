"""fpd_ef: self-biased feedback-controlled pull-down emitter follower.

Circuit of "A Self-Biased Feedback-Controlled Pull-Down Emitter Follower for
High-Speed Low-Power Bipolar Logic Circuits", section II.

Netlist (single-ended), as cells/fpd_ef/fpd_ef.spice:
  Q1  npn13G2  C=Y   B=X   E=OUT       follower
  Q2  npn13G2  C=OUT B=NB  E=VT        pull-down
  D1  npn13G2  C=B=Y (anode)  E=NB (cathode), diode-connected
  R1  rsil     VCC - Y
  R2  rppd     NB - VT
  D2 (the clamp) is not built.

Ports, in .subckt order: X OUT VCC VT VEE SUB.
  X, OUT   Metal2 vertical stripes (text and pin on 10/25, 10/2)
  VCC, VEE TopMetal1 rails on the top and bottom edge (126/25, 126/2)
  VT       Metal3 track (30/25, 30/2)
  SUB      the substrate: no metal label; ptap1 ties join it to VEE. In a
           Magic extraction (default style) SUB and VEE are one net, VEE.

Layout (y up): ptap1 ties and VEE stacks along the bottom edge; X pin under
Q1; the npn row D1, Q1, Q2 with the OUT pin between Q1 and Q2; above it R2
and then R1, both turned a quarter (bodies horizontal), R2 right-aligned and
R1 left-aligned; the VT track above R1; VCC stack at the right end of R1.
NB runs on Metal3 below the npn row, Y on Metal1 above the collector bars.
All positions follow from the PCells' bounding boxes and terminal shapes.
"""
from etile.cell import EDGE, VT_Y, Plan, footprint, snap, snap_up, track
from etile.devices import Device
from etile.template import TEMPLATE

NAME = "fpd_ef"
PORTS = ["X", "OUT", "VCC", "VT", "VEE", "SUB"]
LAYOUT_PORTS = ["X", "OUT", "VCC", "VT", "VEE"]
PIN_DIRECTIONS = {"X": "INPUT", "OUT": "OUTPUT"}   # LEF; the rails are INOUT power/ground

# The one sizing dict. npn13G2 le/we stay 0.9u/0.07u (the only values the
# LVS deck knows); devices are sized by Nx only.
SIZES = {
    "Q1": {"Nx": 2},
    "Q2": {"Nx": 2},
    "D1": {"Nx": 1},
    "R1": {"w": "1.5u", "l": "29.5u"},
    "R2": {"w": "1u", "l": "15.2u"},
    "TAP": {"w": "0.78u", "l": "0.78u"},
}
# Sizing reasoning (rails and input as stated in etile/sim.py: VEE 0, VT 1.3 V,
# VCC 3.3 V, X high = VCC, X low = VCC - 0.4 V at typ, both levels times the
# corner's supply_scale (cells/fpd_ef/fpd_ef_bench.py); figures from ngspice 45 on
# the schematic with the kit's models, `python -m etile.sim`, 2026-12-17):
#   I_EF about 2 mA (typ) so that OUT slews into the sg13g2_IOPadAnalog
#   netlist (about 0.15 to 0.25 pF) in a few ps: Q1 and Q2 at Nx = 2 run
#   about 1 mA per emitter, inside the model's stated range (ic below
#   3 mA per emitter); D1 carries only I_R2 and is Nx = 1.
#   R1 (rsil): its drop is VCC - VT - VBE2 - VD1, about 0.31 V (typ) and 0.37 V
#   (slow, 125 C); for I_R1 about 2.2 mA, R1 about 142 ohm: w = 1.5u l = 29.5u
#   (141.9 ohm simulated at typ). The PCell's current rating is w x 2 mA/um,
#   so w = 1u (2.0 mA) would be too narrow and 1.5u (3.0 mA) leaves 27 %.
#   R2 (rppd): I_R2 = VBE2/R2; R2 = 3975 ohm (w = 1u l = 15.2u) gives
#   I_R2/I_R1 = 0.10, the ratio section III of the paper named above found fastest
#   (context only; the specification's I_R2/I_R1 sweep is not built yet).
#   VT = 1.3 V rather than 1.2 V: Q1's base-collector voltage in DC equals the
#   drop on R1, so Q1's VCE (X high) is VBE2 + VD1 + VBE1 - (VCC - VT); at
#   VT = 1.2 V it was 0.33 V at slow, below the 0.4 V where the kit's model
#   header states the npn13G2 model valid; at 1.3 V it is 0.43 V (slow) and
#   Q2's largest VCE falls from 1.22 V to 1.12 V.
#   Over the transient (fig.vce_transient, make fpd_ef, 2026-12-17) Q1's VCE
#   falls to 0.29 V (typ) and 0.21 V (slow) on each rising edge, below 0.4 V
#   for about 10 ps (typ) and 26 ps (slow) an edge. The sizing stays: that dip
#   is the feedback that makes the pull-down active (section II of the paper:
#   Q1's current surge through R1 pulls Y down, which turns Q2 off through
#   D1), so any R1 that gives the surge a voltage to act on makes it. The
#   paper's cure for Q1 saturating is the clamp D2, which is not built; no
#   run with D2 or another R1 was made, so whether either would help here is
#   not known. The figures in that window rest on the VBIC model outside the
#   range its header states; the extracted and schematic runs agree on them.
#   The resistors lie horizontally, so R1's length sets the cell width.

GAP = 0.60      # device bounding box to device bounding box
Y_NPN = 4.60    # bottom of the npn row's bounding boxes
NB_IN = 0.50    # NB Metal3 line centre above the npn row bottom
Y_LINE = 2.50   # Y Metal1 line centre above the npn origin
X_PIN_Y0 = 1.70
M2W = 0.30      # signal pin stripe width
M3W = 0.40
M1W = 0.40


def npn(nx):
    return Device.of("npn13G2", Nx=int(nx), le="0.9u", we="0.07u")


def devices(sizes=SIZES):
    s = sizes
    tap = Device.of("ptap1", **s["TAP"])
    return {
        "Q1": npn(s["Q1"]["Nx"]), "Q2": npn(s["Q2"]["Nx"]), "D1": npn(s["D1"]["Nx"]),
        "R1": Device.of("rsil", **s["R1"]), "R2": Device.of("rppd", **s["R2"]),
        "TAP": tap,
    }


def plan(d, sizes=SIZES) -> Plan:
    q1, q2, d1, r1, r2, tap = d["Q1"], d["Q2"], d["D1"], d["R1"], d["R2"], d["TAP"]
    H = TEMPLATE.row_h

    # Widths: the npn row (with the NB drop column right of Q2) and the two resistor rows.
    row_npn = EDGE + d1.width + GAP + q1.width + GAP + q2.width + GAP + 1.0 + EDGE
    row_r1 = EDGE + r1.height + EDGE        # turned a quarter: height becomes width
    row_r2 = EDGE + r2.height + EDGE
    W = snap_up(max(row_npn, row_r1, row_r2, 3 * EDGE + 4 * tap.width), TEMPLATE.site_w)
    p = Plan(NAME, W, H)
    p.rails()

    # npn row: D1, Q1, Q2.
    yc = snap(Y_NPN - min(q1.bbox[1], q2.bbox[1], d1.bbox[1]))
    x = EDGE
    D1 = p.place("D1", d1, x - d1.bbox[0], yc)
    x += d1.width + GAP
    Q1 = p.place("Q1", q1, x - q1.bbox[0], yc)
    x += q1.width + GAP
    Q2 = p.place("Q2", q2, x - q2.bbox[0], yc)
    npn_top = max(D1.bbox[3], Q1.bbox[3], Q2.bbox[3])

    # Resistor rows, bodies horizontal: '90' puts terminal A left, B right.
    f2, f1 = footprint(r2, "90"), footprint(r1, "90")
    R2 = p.place("R2", r2, W - EDGE - f2[2], npn_top + GAP - f2[1], "90")
    R1 = p.place("R1", r1, EDGE - f1[0], R2.bbox[3] + GAP - f1[1], "90")
    if R1.bbox[3] > VT_Y - 0.6:
        raise ValueError(f"{NAME}: R1 row top {R1.bbox[3]} reaches the VT track at {VT_Y}")

    # Substrate ties along the VEE edge: both ends and evenly between, at most
    # the template's tie pitch apart (three at this width); each with a VEE
    # stack (Plan.ties_along_vee, etile/cell.py).
    p.ties_along_vee(tap)

    # Y: Metal1 line above the collector bars, from R1's A end to Q1's collector.
    yy = snap(yc + Y_LINE)
    a1 = R1.pbox("A")
    c_d1, c_q1 = D1.pbox("C"), Q1.pbox("C")
    p.rect("metal1", a1[0], yy - M1W / 2, c_q1[2], yy + M1W / 2)
    if R2.bbox[0] < a1[2] + GAP:
        raise ValueError(f"{NAME}: R2 reaches the Y riser at x {a1[2]}")
    p.rect("metal1", a1[0], yy - M1W / 2, a1[2], a1[3])                   # riser from R1 A
    p.rect("metal1", c_d1[0], c_d1[1], c_d1[2], yy)                       # D1 collector up
    p.rect("metal1", c_q1[0], c_q1[1], c_q1[2], yy)                       # Q1 collector up
    p.net_label("Y", "metal1", (a1[2] + c_d1[0]) / 2, yy)
    b_d1 = D1.pbox("B")
    p.rect("metal1", c_d1[2] - 0.325, b_d1[1], c_d1[2], c_d1[3])          # D1 base to collector

    # NB: Metal3 line below the npn row from D1's emitter to R2's B end.
    nb = snap(Y_NPN + NB_IN)
    e_d1 = D1.pbox("E")
    xd = snap((e_d1[0] + e_d1[2]) / 2)
    p.stack(xd, yc, 2, 3)
    p.rect("metal3", xd - M3W / 2, nb - M3W / 2, xd + M3W / 2, yc)
    b2 = R2.pbox("B")
    xr = snap((b2[0] + b2[2]) / 2)
    yr = snap((b2[1] + b2[3]) / 2)
    if xr < Q2.bbox[2] + GAP:
        raise ValueError(f"{NAME}: R2's NB end at x {xr} is over Q2")
    p.stack(xr, yr, 1, 3)
    p.rect("metal3", xr - M3W / 2, nb - M3W / 2, xr + M3W / 2, yr)
    p.rect("metal3", xd - M3W / 2, nb - M3W / 2, xr + M3W / 2, nb + M3W / 2)
    p.net_label("NB", "metal3", (xd + xr) / 2, nb)
    bq2 = Q2.pbox("B")
    xb = snap((bq2[0] + bq2[2]) / 2)
    p.rect("metal1", xb - M1W / 2, nb, xb + M1W / 2, bq2[3])
    p.stack(xb, nb, 1, 3)

    # VT: Q2's emitter and R2's A end up to the VT track on Metal3.
    e_q2 = Q2.pbox("E")
    xe = snap((e_q2[0] + e_q2[2]) / 2)
    p.stack(xe, yc, 2, 3)
    p.rect("metal3", xe - M3W / 2, yc, xe + M3W / 2, VT_Y)
    a2 = R2.pbox("A")
    xa = snap((a2[0] + a2[2]) / 2)
    ya = snap((a2[1] + a2[3]) / 2)
    p.stack(xa, ya, 1, 3)
    p.rect("metal3", xa - M3W / 2, ya, xa + M3W / 2, VT_Y)

    # VCC: R1's B end up to the VCC rail.
    b1 = R1.pbox("B")
    xv = snap((b1[0] + b1[2]) / 2)
    yv = p.vcc(xv)
    p.rect("metal1", b1[0], b1[1], b1[2], yv)

    # X: Metal2 pin under Q1, joined to Q1's base bar by Metal1 and Via1.
    bq1 = Q1.pbox("B")
    xx = track((bq1[0] + bq1[2]) / 2)
    top_x = snap(bq1[1] - 0.30)
    p.rect("metal2", xx - M2W / 2, X_PIN_Y0, xx + M2W / 2, top_x)
    p.rect("metal1", xx - M1W / 2, top_x - 0.45, xx + M1W / 2, bq1[3])
    p.square("via1", xx, top_x - 0.20, 0.29)
    p.rect("metal2", xx - 0.24, top_x - 0.44, xx + 0.24, top_x)
    p.port("X", "metal2", xx - M2W / 2, X_PIN_Y0, xx + M2W / 2, top_x)

    # OUT: Metal2 pin between Q1 and Q2; Q1's emitter (Metal2) and Q2's collector (Metal1, Via1).
    xo = track((Q1.bbox[2] + Q2.bbox[0]) / 2)
    e_q1 = Q1.pbox("E")
    c_q2 = Q2.pbox("C")
    yo = snap((c_q2[1] + c_q2[3]) / 2)
    p.rect("metal2", e_q1[2] - 0.5, yc - 0.3, xo + M2W / 2, yc + 0.3)
    p.rect("metal1", xo - 0.24, c_q2[1], c_q2[0] + 0.3, c_q2[3])
    p.square("via1", xo, yo, 0.29)
    p.rect("metal2", xo - 0.24, yo - 0.24, xo + 0.24, yo + 0.24)
    out_top = snap(yc + Y_LINE + 0.5)
    p.rect("metal2", xo - M2W / 2, yc - 0.3, xo + M2W / 2, out_top)
    p.port("OUT", "metal2", xo - M2W / 2, yc - 0.3, xo + M2W / 2, out_top)
    return p
