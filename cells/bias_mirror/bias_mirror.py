"""bias_mirror: the current reference of the library's tails.

A reference branch from VCC to VEE whose base-emitter voltage is the bias
track VB: every tail (an npn13G2 Nx = 1 with its base on VB and an emitter
resistor equal to RER, as in ecl_buf) mirrors the reference current one to
one.

Netlist, as cells/bias_mirror/bias_mirror.spice:
  RREF  rppd     VCC - VB            reference resistor
  QR    npn13G2  C=B=VB  E=ER        diode-connected reference transistor (Nx = 1)
  RER   rppd     ER - VEE            emitter resistor

Ports, in .subckt order: VB VCC VT VEE SUB.
  VB       the bias track: Metal3 0.50 wide at y = 18.06 over the full width
           (30/25, 30/2; Plan.bias()), driven here
  VCC, VEE TopMetal1 rails on the top and bottom edge (126/25, 126/2)
  VT       the VT track (Metal3, 30/25, 30/2), passed through: no device of
           this cell is on it
  SUB      the substrate: no metal label; ptap1 ties join it to VEE. In a
           Magic extraction (default style) SUB and VEE are one net, VEE.
Internal net: ER (QR's emitter, RER's A end), named by a net label.

Layout (y up): ptap1 ties and VEE stacks along the bottom edge; QR above
them at the left edge; above QR, RREF upright (A end down, B end up) at the
left edge and RER turned a quarter (body horizontal, A end left, B end
right) at the right edge. VB: RREF's A end and QR's collector are joined on
Metal1 (a riser from the collector bar's left end and a jog from the A end),
QR's base bar is strapped to its collector bar on Metal1 at their right end
(as fpd_ef's D1), and a Metal2 riser in the gap between RREF and RER goes
from a Via1 on that jog up, under the VT track, to a Via2 on the VB track.
ER: a Metal2 link from QR's emitter (Metal2) to a Metal2 riser that ends on
a Via1 on RER's A end. VEE: a Metal1..Metal3 stack on RER's B end and a
Metal3 line down, over QR, to the VEE stack of the right-hand tie. VCC:
RREF's B end up on Metal1 to a VCC stack. The cell is as wide as QR and its
two edge keep-outs allow. All positions follow from the PCells' bounding
boxes and terminal shapes.
"""
from etile.cell import BIAS_Y, EDGE, PAD, RAIL_STACK_IN, TAP_Y, VT_Y, VT_W, Plan, footprint, snap, snap_up, track
from etile.devices import Device
from etile.template import TEMPLATE

NAME = "bias_mirror"
PORTS = ["VB", "VCC", "VT", "VEE", "SUB"]
LAYOUT_PORTS = ["VB", "VCC", "VT", "VEE"]
PIN_DIRECTIONS = {}   # LEF: every port is a rail or track (VB is a POWER-use pin)

# The one sizing dict. npn13G2 le/we stay 0.9u/0.07u (the only values the
# LVS deck knows); QR is sized by Nx only.
SIZES = {
    "QR": {"Nx": 1},
    "RREF": {"w": "2u", "l": "7.9u"},
    "RER": {"w": "4u", "l": "1.7u"},
    "TAP": {"w": "0.78u", "l": "0.78u"},
}
# Sizing reasoning (rails as etile/sim.py states them; figures from ngspice 45
# on the hand-written schematic with the kit's models, 2026-12-17; measured
# values in the cell's report and the README, "Bias"):
#   The reference current is (VCC - VB)/RREF with VB = VBE(QR) + I x RER,
#   about 1.18 V at typ: RREF about 1.04 kohm gives 2.0 mA at typ (the
#   library's stated tail current); at slow VCC is 5 % lower, VBE lower and
#   rppd higher, and the current falls to about 1.73 mA (stated 1.7 mA).
#   QR and RER equal the tail's npn13G2 and RE (ecl_buf's schematic), so the
#   mirror is one to one; RER drops about 0.26 V, which makes the copy follow
#   the resistor ratio more than the VBE match.
#   No beta helper: its extra VBE would put QR's collector near 2 VBE + the
#   RER drop and add a device whose VCE must stay within limits.vce_dc_max_v;
#   the simple mirror loses about 1.5 % (typ) and 4 % (slow) of tail current
#   from one tail to the nine the template lets it feed (the base currents),
#   inside the stated 5 %.
#   RREF w = 2u, RER w = 4u: the rppd rating w x 1.2 mA/um gives 2.4 and
#   4.8 mA against the 2.0 mA they carry at typ.
# Geometric reasons:
#   QR, Nx = 1, is the widest device (6.70 um); with the 0.60 edge keep-out
#   on each side it sets the cell width, 8.16 um (17 sites).
#   RREF stands upright (2.40 um wide) and RER lies turned a quarter
#   (2.92 um wide), side by side above QR: 0.60 + 2.40 + 0.60 + 2.92 + 0.60
#   = 7.12 um fits the width QR sets, which RREF turned (9.12 um wide) or RER
#   upright (4.40 um wide) beside RREF would not. RREF's top then reaches
#   y 18.57, under the VT and VB tracks (Metal3), which only Metal1 (RREF's
#   B end to VCC) and Metal2 (the VB riser) cross.
#   Two ptap1 ties (one at each end): the cell, 8.16 um wide, is narrower
#   than the template's tie pitch (20 um; etile.ties judges the GDS).

GAP = 0.60       # device bounding box to device bounding box
M1W = 0.40
M2W = 0.30
M3W = 0.40
# The ER riser's foot above the top of QR's emitter terminal (Metal2.pin): the
# PCell's emitter Metal2 reaches 0.03 above its pin shape and 0.18 right of
# it, where the riser stands, and Metal2 spacing (M2.b) is 0.21.
ER_CLEAR = 0.40


def npn(nx):
    return Device.of("npn13G2", Nx=int(nx), le="0.9u", we="0.07u")


def devices(sizes=SIZES):
    s = sizes
    return {
        "QR": npn(s["QR"]["Nx"]),
        "RREF": Device.of("rppd", **s["RREF"]),
        "RER": Device.of("rppd", **s["RER"]),
        "TAP": Device.of("ptap1", **s["TAP"]),
    }


def plan(d, sizes=SIZES) -> Plan:
    qr, rref, rer, tap = d["QR"], d["RREF"], d["RER"], d["TAP"]
    H = TEMPLATE.row_h
    site = TEMPLATE.site_w

    # Widths: QR; RREF upright beside RER turned a quarter ('90': A left, B right);
    # two ties with a gap between them.
    fe = footprint(rer, "90")
    row_npn = EDGE + qr.width + EDGE
    row_r = EDGE + rref.width + GAP + (fe[2] - fe[0]) + EDGE
    row_tap = EDGE + tap.width + GAP + tap.width + EDGE
    W = snap_up(max(row_npn, row_r, row_tap), site)
    p = Plan(NAME, W, H)
    p.rails()
    p.bias()

    # Substrate ties along the VEE edge: both ends and, if the cell is wider
    # than the template's tie pitch, evenly between; each with a VEE stack.
    # (Plan.ties_along_vee, etile/cell.py)
    tie_x = p.ties_along_vee(tap)
    tie_top = max(pl.bbox[3] for pl in p.places)

    # QR at the left edge, its box a GAP above the ties' boxes.
    QR = p.place("QR", qr, EDGE - qr.bbox[0], tie_top + GAP - qr.bbox[1])
    if QR.bbox[2] > W - EDGE + 1e-6:
        raise ValueError(f"{NAME}: QR's box {QR.bbox} is inside the right edge keep-out")

    # RREF upright at the left edge, RER turned a quarter at the right edge, both a GAP above QR.
    y_r = QR.bbox[3] + GAP
    RREF = p.place("RREF", rref, EDGE - rref.bbox[0], y_r - rref.bbox[1])
    RER = p.place("RER", rer, W - EDGE - fe[2], y_r - fe[1], "90")
    if RER.bbox[0] < RREF.bbox[2] + GAP - 1e-6:
        raise ValueError(f"{NAME}: RER's box {RER.bbox} is within {GAP} of RREF's {RREF.bbox}")
    if RREF.bbox[3] > H - RAIL_STACK_IN - PAD[5] / 2:
        raise ValueError(f"{NAME}: RREF's top {RREF.bbox[3]} reaches the VCC rail stack")

    # VB: QR's collector and RREF's A end joined on Metal1 (a riser from the left
    # end of the collector bar up to a jog that extends the A end to the right),
    # QR's base bar strapped to its collector bar at their right end (QR
    # diode-connected), and a Metal2 riser on the Metal2 track in the gap between
    # RREF and RER, from a Via1 on the jog up (under the VT track) to a Via2 on
    # the VB track.
    c = QR.pbox("C")
    b = QR.pbox("B")
    a_ref = RREF.pbox("A")
    xv = track((RREF.bbox[2] + RER.bbox[0]) / 2)
    if xv - PAD[1] / 2 < RREF.bbox[2] - 1e-6 or xv + PAD[1] / 2 > RER.bbox[0] + 1e-6:
        raise ValueError(f"{NAME}: the VB riser at x {xv} does not fit between RREF and RER")
    yj = snap((a_ref[1] + a_ref[3]) / 2)
    p.rect("metal1", c[0], c[1], c[0] + M1W, a_ref[3])                # collector riser
    p.rect("metal1", a_ref[0], a_ref[1], max(c[0] + M1W, xv + PAD[1] / 2), a_ref[3])   # jog
    p.rect("metal1", c[2] - 0.325, b[1], c[2], c[3])                  # base to collector
    p.square("metal1", xv, yj, PAD[1])
    p.square("via1", xv, yj, 0.29)
    p.square("metal2", xv, yj, PAD[2])
    p.rect("metal2", xv - M2W / 2, yj, xv + M2W / 2, BIAS_Y)
    p.stack(xv, BIAS_Y, 2, 3)
    if BIAS_Y - PAD[3] / 2 < VT_Y + VT_W / 2 + 0.21:
        raise ValueError(f"{NAME}: the VB stack's Metal3 pad reaches the VT track")

    # ER: a Metal2 riser on RER's A end (Via1 there) that starts ER_CLEAR above
    # QR's emitter terminal, and a Metal2 link from the emitter up onto the
    # riser's foot: the link is the one joint between them.
    e = QR.pbox("E")
    a_er = RER.pbox("A")
    xe = snap((a_er[0] + a_er[2]) / 2)
    ye = snap(a_er[1] + PAD[1] / 2)
    if xe - PAD[2] / 2 < xv + PAD[2] / 2 + 0.5:
        raise ValueError(f"{NAME}: the ER riser at x {xe} is too close to the VB riser at x {xv}")
    ylink = snap((e[1] + e[3]) / 2)
    yr0 = snap(e[3] + ER_CLEAR)
    p.rect("metal2", e[2] - 0.5, ylink, xe + M2W / 2, yr0 + 0.3)             # link
    p.rect("metal2", xe - M2W / 2, yr0, xe + M2W / 2, ye)                    # riser
    p.stack(xe, ye, 1, 2)
    p.net_label("ER", "metal2", xe, snap((yr0 + ye) / 2))

    # VEE: RER's B end down on Metal3 (over QR) to the VEE stack of the right-hand tie.
    b_er = RER.pbox("B")
    xg = tie_x[-1]
    if not (b_er[0] - PAD[1] / 2 < xg < b_er[2] + PAD[1] / 2):
        raise ValueError(f"{NAME}: the VEE line at x {xg} misses RER's B end {b_er}")
    yg = snap(b_er[1] + PAD[1] / 2)
    p.stack(xg, yg, 1, 3)
    p.rect("metal3", xg - M3W / 2, TAP_Y, xg + M3W / 2, yg)

    # VCC: RREF's B end up on Metal1 to a VCC stack.
    b_ref = RREF.pbox("B")
    xc = snap((b_ref[0] + b_ref[2]) / 2)
    yc = p.vcc(xc)
    p.rect("metal1", b_ref[0], b_ref[1], b_ref[2], yc)
    return p
