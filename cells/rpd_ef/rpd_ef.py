"""rpd_ef: emitter follower with a resistor pull-down (RPD).

The conventional RPD emitter follower of "A Self-Biased Feedback-Controlled
Pull-Down Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits",
Fig. 1: the reference variant of fpd_ef, with the same follower Q1.

Netlist (single-ended), as cells/rpd_ef/rpd_ef.spice:
  Q1   npn13G2  C=VCC B=X E=OUT      follower (Nx as fpd_ef's Q1)
  RPD  rppd     OUT - VT             pull-down resistor

Ports, in .subckt order (as fpd_ef): X OUT VCC VT VEE SUB.
  X, OUT   Metal2 vertical stripes (text and pin on 10/25, 10/2)
  VCC, VEE TopMetal1 rails on the top and bottom edge (126/25, 126/2)
  VT       Metal3 track (30/25, 30/2)
  SUB      the substrate: no metal label; ptap1 ties join it to VEE. In a
           Magic extraction (default style) SUB and VEE are one net, VEE.

Layout (y up): ptap1 ties and VEE stacks along the bottom edge; X pin under
Q1; Q1 at the left edge; above it RPD turned a quarter (body horizontal,
terminal A left), its A end centred on the Metal2 track of the OUT pin.
OUT is one Metal2 stripe from Q1's emitter (Metal2) up to a Via1 on RPD's
A end; RPD's B end goes up to the VT track on Metal3; Q1's collector bar goes
up on Metal1, left of RPD, to the VCC stack. The cell is as wide as Q1 and
its two edge keep-outs allow. All positions follow from the PCells'
bounding boxes and terminal shapes.
"""
from etile.cell import EDGE, VT_Y, PAD, Placed, Plan, footprint, snap, snap_up, track
from etile.devices import Device
from etile.template import TEMPLATE

NAME = "rpd_ef"
PORTS = ["X", "OUT", "VCC", "VT", "VEE", "SUB"]
LAYOUT_PORTS = ["X", "OUT", "VCC", "VT", "VEE"]
PIN_DIRECTIONS = {"X": "INPUT", "OUT": "OUTPUT"}   # LEF; the rails are INOUT power/ground

# The one sizing dict. npn13G2 le/we stay 0.9u/0.07u (the only values the
# LVS deck knows); Q1 is sized by Nx only.
SIZES = {
    "Q1": {"Nx": 2},
    "RPD": {"w": "2u", "l": "4.14u"},
    "TAP": {"w": "0.78u", "l": "0.78u"},
}
# Sizing reasoning (rails and input as in etile/sim.py: VEE 0, VT 1.3 V,
# VCC 3.3 V, X high = VCC, X low = VCC - 0.4 V at typ, both levels times the
# corner's supply_scale):
#   Q1: Nx = 2 as fpd_ef's Q1, so that the two followers differ only in the
#   pull-down; about 1 mA per emitter at typ/high, as in fpd_ef.
#   RPD: the target is fpd_ef's I_EF at typ with X high, 1.9718 mA (its
#   report), so that both cells are compared at the same current.
#   Material rppd, not rsil: about 570 ohm is needed; at rsil's 7 ohm/sq and
#   a width its rating (w x 2 mA/um) allows with margin, that is about
#   120 um of length, longer than the 80 um tile column; rppd (260 ohm/sq)
#   needs about 2 squares.
#   w: the rppd PCell's current rating is w x 1.2 mA/um (kit file
#   libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, techParams
#   key rppdG2_ipspec = 1.2e3 A/m; the PCell reads 'rppd' + 'G2' for SG13G2).
#   For 15 % over 1.97 mA, w >= 1.89u; w = 2u is rated 2.4 mA, 22 % over
#   the typ/high current (the largest of the four below).
#   l: set for the current: l = 4.14u gives 1.9715 mA at typ/high
#   (-0.02 % from 1.9718 mA; 4.13u gave 1.9758 mA, 4.15u 1.9672 mA).
#   Figures from ngspice 45, 2026-12-17, on Q1 and RPD alone: the kit
#   subcircuits `X1 vcc x out sub npn13G2 le=0.9e-6 we=0.07e-6 Nx=2` and
#   `X2 out vt sub rppd w=2e-6 l=4.14e-6`, ideal sources on VCC, VT and X,
#   sub at 0 V, `.lib cornerHBT.lib` and `.lib cornerRES.lib` of the corner,
#   `.temp`, `.options rshunt=1e12`, `.op`, the kit's .spiceinit beside the
#   deck, run with `ngspice -b`; I_RPD is the current into the VT source:
#     corner (models, temp, rails x)        X     I_RPD (mA)  VCE Q1 (V)
#     typ  (hbt_typ, res_typ, 27 C, 1)      high  1.9715      0.876
#     typ                                   low   1.3098      1.253
#     slow (hbt_wcs, res_wcs, 125 C, 0.95)  high  1.7305      0.806
#     slow                                  low   1.1710      1.160
#   Q1's collector is on VCC; its VCE (0.81 to 1.25 V above) lies inside
#   the 0.4 to 2.0 V of the valid range in the header of the kit's
#   sg13g2_hbt_mod.lib and below its vce_max = 1.6 (ic there: < 3 mA x Nx).
#   Unlike fpd_ef's pull-down, the current follows OUT: it falls by a third
#   with X low (the difference the paper's comparison is about).
#   The resistor lies horizontally above Q1; the cell width is set by Q1.

GAP = 0.60      # device bounding box to device bounding box
Y_NPN = 4.60    # bottom of Q1's bounding box
X_PIN_Y0 = 1.70
M2W = 0.30      # signal pin stripe width
M1W = 0.40
M3W = 0.40
M1_GAP = 0.30   # Metal1 to other Metal1 of another net (rule M1.b asks 0.18)
PIN_EDGE = 1.5  # signal pin stripes keep this far from the row edges


def npn(nx):
    return Device.of("npn13G2", Nx=int(nx), le="0.9u", we="0.07u")


def devices(sizes=SIZES):
    s = sizes
    return {
        "Q1": npn(s["Q1"]["Nx"]),
        "RPD": Device.of("rppd", **s["RPD"]),
        "TAP": Device.of("ptap1", **s["TAP"]),
    }


def plan(d, sizes=SIZES) -> Plan:
    q1, rpd, tap = d["Q1"], d["RPD"], d["TAP"]
    H = TEMPLATE.row_h
    site = TEMPLATE.site_w

    # Widths: Q1, the resistor turned a quarter ('90': terminal A left, B right),
    # and two ties with a gap between them.
    fr = footprint(rpd, "90")
    row_npn = EDGE + q1.width + EDGE
    row_r = EDGE + (fr[2] - fr[0]) + EDGE
    row_tap = EDGE + tap.width + GAP + tap.width + EDGE
    W = snap_up(max(row_npn, row_r, row_tap), site)
    p = Plan(NAME, W, H)
    p.rails()

    # Q1 at the left edge.
    yc = snap(Y_NPN - q1.bbox[1])
    Q1 = p.place("Q1", q1, EDGE - q1.bbox[0], yc)

    # RPD above Q1: its A end centred on the Metal2 track of OUT, the track as
    # far right as RPD's bounding box may go (W - EDGE).
    a0 = Placed("RPD", rpd, 0, 0, "90").pbox("A")
    ac = (a0[0] + a0[2]) / 2                      # A centre from RPD's origin
    xo = track(W - EDGE - fr[2] + ac)
    if xo > W - EDGE - fr[2] + ac + 1e-6:
        xo = round(xo - site, 4)
    R = p.place("RPD", rpd, xo - ac, Q1.bbox[3] + GAP - fr[1], "90")
    if R.bbox[0] < EDGE or R.bbox[2] > W - EDGE:
        raise ValueError(f"{NAME}: RPD's box {R.bbox} is inside an edge keep-out")
    if R.bbox[3] > VT_Y - 0.6:
        raise ValueError(f"{NAME}: RPD's top {R.bbox[3]} reaches the VT track at {VT_Y}")
    if R.bbox[1] < Q1.bbox[3] + GAP - 1e-6:
        raise ValueError(f"{NAME}: RPD overlaps Q1")

    # Substrate ties along the VEE edge: both ends and, if the cell is wider
    # than the template's tie pitch, evenly between; each with a VEE stack.
    # (Plan.ties_along_vee, etile/cell.py)
    p.ties_along_vee(tap)

    # VCC: Q1's collector bar up on Metal1, at its left end (left of RPD), to the VCC rail.
    c_q1 = Q1.pbox("C")
    xv = snap(c_q1[0] + PAD[1] / 2)
    a1 = R.pbox("A")
    if xv + PAD[1] / 2 + M1_GAP > xo - PAD[1] / 2:
        raise ValueError(f"{NAME}: the VCC riser at x {xv} is too close to RPD's A end at x {xo}")
    yv = p.vcc(xv)
    p.rect("metal1", xv - PAD[1] / 2, c_q1[1], xv + PAD[1] / 2, yv)

    # VT: RPD's B end up to the VT track on Metal3.
    b1 = R.pbox("B")
    xb = snap((b1[0] + b1[2]) / 2)
    yb = snap((b1[1] + b1[3]) / 2)
    p.stack(xb, yb, 1, 3)
    p.rect("metal3", xb - M3W / 2, yb, xb + M3W / 2, VT_Y)

    # X: Metal2 pin under Q1, joined to Q1's base bar by Metal1 and Via1.
    bq1 = Q1.pbox("B")
    xx = track((bq1[0] + bq1[2]) / 2)
    top_x = snap(bq1[1] - 0.30)
    p.rect("metal2", xx - M2W / 2, X_PIN_Y0, xx + M2W / 2, top_x)
    p.rect("metal1", xx - M1W / 2, top_x - 0.45, xx + M1W / 2, bq1[3])
    p.square("via1", xx, top_x - 0.20, 0.29)
    p.rect("metal2", xx - 0.24, top_x - 0.44, xx + 0.24, top_x)
    p.port("X", "metal2", xx - M2W / 2, X_PIN_Y0, xx + M2W / 2, top_x)

    # OUT: Metal2 pin from Q1's emitter (Metal2) up to RPD's A end, joined there by Via1.
    e_q1 = Q1.pbox("E")
    ya = snap((a1[1] + a1[3]) / 2)
    if not (e_q1[0] + M2W / 2 <= xo <= e_q1[2] - M2W / 2):
        raise ValueError(f"{NAME}: the OUT track x {xo} misses Q1's emitter {e_q1}")
    for pin, xp in (("X", xx), ("OUT", xo)):
        if xp - M2W / 2 < PIN_EDGE or xp + M2W / 2 > W - PIN_EDGE:
            raise ValueError(f"{NAME}: {pin} pin at x {xp} is within {PIN_EDGE} of a row edge")
    y0 = snap(yc - 0.3)
    p.rect("metal2", xo - M2W / 2, y0, xo + M2W / 2, ya)
    p.stack(xo, ya, 1, 2)
    p.port("OUT", "metal2", xo - M2W / 2, y0, xo + M2W / 2, ya)
    return p
