"""ecl_buf: differential current-mode buffer with a cascoded pair and FPD followers.

A cascoded npn13G2 pair with load resistors from VCC and a tail from the
bias track, and on each load node one self-biased feedback-controlled
pull-down emitter follower (the circuit of fpd_ef, "A Self-Biased
Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power
Bipolar Logic Circuits", section II).

Netlist, as cells/ecl_buf/ecl_buf.spice (every npn13G2 Nx = 1):
  QT    C=TE  B=VB  E=ET        tail;  RE  rppd ET - VEE
  QA    C=CA  B=A   E=TE        pair;  QAN C=CAN B=AN E=TE
  QCA   C=ON  B=VCC E=CA        cascodes; QCAN C=OP B=VCC E=CAN
  RLA   rppd VCC - ON           loads;    RLAN rppd VCC - OP
  follower on OP, output Y:  Q1P C=YCP B=OP E=Y, Q2P C=Y B=NBP E=VT,
        QD1P C=B=YCP E=NBP, R1P rppd VCC - YCP, R2P rppd NBP - VT
  follower on ON, output YN: Q1N C=YCN B=ON E=YN, Q2N C=YN B=NBN E=VT,
        QD1N C=B=YCN E=NBN, R1N rppd VCC - YCN, R2N rppd NBN - VT

Ports, in .subckt order: A AN Y YN VCC VT VB VEE SUB.
  A, AN, Y, YN  Metal2 vertical stripes (text and pin on 10/25, 10/2); each
                differential pair side by side on the first Metal2 track at
                least PIN_FROM_MID either side of the cell's centre line (A
                left, AN right below RE; YN left, Y right between the rows)
  VCC, VEE      TopMetal1 rails on the top and bottom edge (126/25, 126/2)
  VT            Metal3 track at y 17.22 (30/25, 30/2)
  VB            the bias track, Metal3 at y 18.06 (Plan.bias()): QT's base
  SUB           the substrate: no metal label; ptap1 ties join it to VEE.

Layout (y up), mirror-symmetric about the centre line x = W/2 but for the
pin names: the leg of A (QA, QCA, RLA, the follower on ON) on the left, the
leg of AN (QAN, QCAN, RLAN, the follower on OP) on the right. Five columns a
side of the centre, npn13G2 columns 0.60 apart:
  column     lower row (R0)      upper row
  centre     RE                  QT (turned 180: base on top)
  1          QA / QAN            QCA / QCAN (turned 180: base on top)
  2          Q2N / Q2P           Q1N / Q1P
  3          QD1N / QD1P         R1N, RLA / R1P, RLAN (bodies vertical)
  outer      R2N / R2P, vertical, through both rows
ptap1 ties and VEE stacks along the bottom edge; the lower row's boxes from
y 1.70, the upper row 0.60 above them.
Wiring, one leg (the other is its mirror image):
  TE    Metal2: up from each pair emitter (inner side) to a line between the
        rows, joined by Via1 to QT's collector (bottom bar, turned) on Metal1;
  ET    Metal3 up the centre line from RE's top end to QT's emitter;
  VB    QT's base bar up on Metal1 to a stack on the bias track;
  CA    Metal2 up from QA's collector (outer side) to QCA's emitter;
  ON    one Metal1 line at the upper row's bottom bars: QCA's collector
        (turned), Q1N's base, RLA's lower end (under R1N);
  YN    Metal2 up from Q2N's collector (inner side) to Q1N's emitter; from it
        a Metal3 line between the rows to the YN pin near the centre line;
  YCN   Metal1 from Q1N's collector bar round to R1N's lower end, Metal3 down
        from there to QD1N's collector bar; QD1N's base joined to its
        collector on Metal1 (outer side);
  NBN   Metal3 below the lower row: QD1N's emitter, Q2N's base, R2N's lower end;
  VT    Metal3 up from Q2N's emitter (outer side) and from R2N's top end;
  VCC   Metal1 up from QCA's base (turned, on top), R1N's and RLA's top ends
        to VCC stacks;
  A     the pin below RE, a Metal2 line under RE to a Via1 and Metal1 up to
        QA's base bar (inner side).
The ON/OP line and the VCC ties (cascode_load_wiring), and YCN, NBN and VT
(fpd_follower_wiring) are drawn by etile/cell.py, which ecl_dlatch calls too.
All positions follow from the PCells' bounding boxes and terminal shapes.
"""
import math

from etile.cell import (BIAS_Y, EDGE, PAD, VT_Y, Plan, cascode_load_wiring, footprint,
                        fpd_follower_wiring, place_r1_and_load, rppd_devices, snap, snap_up, track)
from etile.cell import box_cy as _cy
from etile.template import TEMPLATE

NAME = "ecl_buf"
PORTS = ["A", "AN", "Y", "YN", "VCC", "VT", "VB", "VEE", "SUB"]
LAYOUT_PORTS = ["A", "AN", "Y", "YN", "VCC", "VT", "VB", "VEE"]
PIN_DIRECTIONS = {"A": "INPUT", "AN": "INPUT", "Y": "OUTPUT", "YN": "OUTPUT"}   # LEF

# The one sizing dict, one entry per device of the schematic. npn13G2 le/we
# stay 0.9u/0.07u (the only values the LVS deck knows); every npn13G2 is
# Nx = 1. The resistors are rppd.
SIZES = {
    "QT": {"Nx": 1},
    "QA": {"Nx": 1}, "QAN": {"Nx": 1},
    "QCA": {"Nx": 1}, "QCAN": {"Nx": 1},
    "Q1P": {"Nx": 1}, "Q2P": {"Nx": 1}, "QD1P": {"Nx": 1},
    "Q1N": {"Nx": 1}, "Q2N": {"Nx": 1}, "QD1N": {"Nx": 1},
    "RE": {"w": "4u", "l": "1.7u"},
    "RLA": {"w": "2u", "l": "1.2u"}, "RLAN": {"w": "2u", "l": "1.2u"},
    "R1P": {"w": "2u", "l": "2u"}, "R1N": {"w": "2u", "l": "2u"},
    "R2P": {"w": "0.5u", "l": "14.5u"}, "R2N": {"w": "0.5u", "l": "14.5u"},
    "TAP": {"w": "0.78u", "l": "0.78u"},
}
# The sizes are those of the hand-written schematic cells/ecl_buf/ecl_buf.spice;
# the two legs are drawn alike (mirror images), so the entries of a pair
# (QA/QAN, RLA/RLAN, R1P/R1N, ...) are equal. What the layout can tell of them:
#   the rppd PCell's nominal values (its value text, KLayout SG13_dev,
#   2026-12-17): RE 127.8 ohm, RLA/RLAN 190.5 ohm, R1P/R1N 294.2 ohm,
#   R2P/R2N 7590.6 ohm;
#   the rppd current rating w x 1.2 mA/um (kit file
#   libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, key
#   rppdG2_ipspec = 1.2e3 A/m): RE 4.8 mA, RLA/RLAN and R1P/R1N 2.4 mA,
#   R2P/R2N 0.6 mA.
# The tail current is set by the bias track VB (driven by bias_mirror) and
# RE; the levels, the swing and the currents at each corner are measured by
# the cell's bench (cells/ecl_buf/ecl_buf_bench.py), not stated here.
# R2P/R2N (14.5 um) are drawn straight and vertical, through both npn rows.
# Sizing reasoning (rails as etile/sim.py states them; figures from ngspice 45
# on the hand-written schematics with the kit's models, 2026-12-17; the
# measured values are in the cell's report and the README, "Logic levels"):
#   The cascode (QCA/QCAN, bases on VCC) is the library's way out of the
#   two-VBE VCE of a follower-driven pair (SG13G2 toolchain notes, section 7):
#   the pair's collectors sit one VBE below VCC whatever the load, so the off
#   pair device sees about 1.26 V (typ) instead of about 1.8 V; the level
#   study (cells/ecl_buf/ecl_buf_levels.py, `make levels`) gives its cost in
#   delay against the pair without cascode.
#   Tail 2 mA (typ), set by bias_mirror: schematic rings of five such stages
#   gave about 4.2 ps a stage at 1 mA and 3.4 ps at 2 mA (typ, before the
#   final sizes); 2 mA keeps a margin to target.ecl_buf_stage_delay (5 ps,
#   extracted) for the extraction's wiring. Nx = 1 at 2 mA is inside the
#   model's stated ic < 3 mA per emitter. RE drops about 0.26 V: QT's VCE
#   stays near 1.2 V, and the mirror (RER = RE) copies the reference
#   current one to one.
#   RLA/RLAN: about 190 ohm, about 0.38 V of collector swing at 2 mA (typ);
#   rppd like bias_mirror's RREF, so the swing follows a ratio of two rppd
#   values (about 0.35 V at slow). The cascode's VCE is VBE minus the swing
#   (0.55 V typ, 0.51 V slow), which bounds the swing from above.
#   Followers: the fpd_ef circuit at about 1 mA (an on-chip load, not the
#   pad): R1 rppd w 2u l 2u (about 295 ohm; rsil would need about 80 um),
#   R2 rppd w 0.5u l 14.5u for I_R2/I_R1 about 0.1, as fpd_ef.

GAP = 0.60       # device bounding box to device bounding box
Y_LOW = 1.70     # bottom of the lower row's bounding boxes
X_PIN_Y0 = 1.70  # bottom of the A/AN pin stripes
PIN_FROM_MID = 0.70   # A/AN and Y/YN stripes: on the first Metal2 track this far or farther either side of the centre line
PIN_HALF = 1.20  # half length of the Y/YN pin stripes
IN_JOG_Y = 3.00  # the Metal2 line from the A/AN pin to its pair transistor
OFF = 0.48       # offset of a riser or stripe from a device's centre line
VIA_UP = 0.35    # a Via1 this far above a collector bar (clear of the emitter's Metal2)
TE_UP = 2.00     # the TE line this far above the lower row's npn origin
R1_UP = 0.40     # R1's lower end this far above the top of the ON/OP line
M1W = 0.40
PAD1 = PAD[1]    # Metal1 pad of a via stack
M2W = 0.30
M3W = 0.40
M1_GAP = 0.30    # Metal1 to other Metal1 of another net (rule M1.b asks 0.18)
PIN_EDGE = 1.5   # signal pin stripes keep this far from the row edges

# Pin names of each side (-1 left, +1 right of the centre line).
LEG = {-1: {"in": "A", "out": "YN", "c": "CA", "l": "ON", "yc": "YCN", "nb": "NBN"},
       +1: {"in": "AN", "out": "Y", "c": "CAN", "l": "OP", "yc": "YCP", "nb": "NBP"}}
# Device instances of each side: pair, cascode, follower, pull-down, diode, R1, load, R2.
INST = {-1: {"q": "QA", "qc": "QCA", "q1": "Q1N", "q2": "Q2N", "d1": "QD1N",
             "r1": "R1N", "rl": "RLA", "r2": "R2N"},
        +1: {"q": "QAN", "qc": "QCAN", "q1": "Q1P", "q2": "Q2P", "d1": "QD1P",
             "r1": "R1P", "rl": "RLAN", "r2": "R2P"}}


def devices(sizes=SIZES):
    return rppd_devices(sizes)     # etile/cell.py: Q... npn13G2, R... rppd, TAP ptap1


def plan(d, sizes=SIZES) -> Plan:
    H = TEMPLATE.row_h
    site = TEMPLATE.site_w
    tap = d["TAP"]
    qt = d["QT"]
    nw = max(d[i].width for i in d if i.startswith("Q"))
    r2w = max(d[i].width for i in ("R2P", "R2N"))

    # Column centres from the centre line: the centre column (QT, RE), then
    # three npn columns; column 3's upper row holds R1 and the load side by side.
    pitch = nw + GAP
    c1, c2, c3 = pitch, 2 * pitch, 3 * pitch
    for s in (-1, 1):
        r1, rl = d[INST[s]["r1"]], d[INST[s]["rl"]]
        if r1.width + GAP + rl.width > nw:
            raise ValueError(f"{NAME}: R1 and the load ({r1.width} + {rl.width}) do not fit column 3 ({nw})")
    if d["RE"].width > nw:
        raise ValueError(f"{NAME}: RE ({d['RE'].width}) is wider than the centre column ({nw})")
    half = c3 + nw / 2 + GAP + r2w + EDGE
    W = snap_up(max(2 * half, 2 * EDGE + 2 * tap.width + GAP), site)
    xm = W / 2
    p = Plan(NAME, W, H)
    p.rails()
    p.bias()

    # Rows: the lower row's boxes from Y_LOW; the upper row's npn origins one
    # GAP above the lower row's boxes, for the turned devices (box lower).
    f180 = footprint(qt, "180")
    yl = snap(Y_LOW - qt.bbox[1])
    yu = snap(yl + qt.bbox[3] + GAP - f180[1])
    if yu + qt.bbox[3] > VT_Y + 1e-6:
        raise ValueError(f"{NAME}: the upper npn row's top {yu + qt.bbox[3]} is above the VT track at {VT_Y}")

    def at(s, dx):
        return snap(xm + s * dx)

    # Centre column: QT turned above, RE below.
    QT = p.place("QT", qt, xm, yu, "180")
    re_ = d["RE"]
    RE = p.place("RE", re_, xm - (re_.bbox[0] + re_.bbox[2]) / 2, Y_LOW - re_.bbox[1])

    # The pin tracks: the first Metal2 track PIN_FROM_MID or farther right of
    # the centre line, and its mirror image (also a track: W is a multiple of the pitch).
    k = math.ceil(round((xm + PIN_FROM_MID - site / 2) / site, 6))
    x_pins = {1: snap(site / 2 + k * site)}
    x_pins[-1] = snap(W - x_pins[1])
    if track(x_pins[-1]) != x_pins[-1]:
        raise ValueError(f"{NAME}: the left pin x {x_pins[-1]} is off the Metal2 tracks")

    P = {}
    for s in (-1, 1):
        n = INST[s]
        q = P.setdefault(s, {})
        q["q"] = p.place(n["q"], d[n["q"]], at(s, c1), yl)
        q["qc"] = p.place(n["qc"], d[n["qc"]], at(s, c1), yu, "180")
        q["q2"] = p.place(n["q2"], d[n["q2"]], at(s, c2), yl)
        q["q1"] = p.place(n["q1"], d[n["q1"]], at(s, c2), yu)
        q["d1"] = p.place(n["d1"], d[n["d1"]], at(s, c3), yl)
        # R2: vertical, its box GAP outside column 3, from Y_LOW.
        r2 = d[n["r2"]]
        inner = at(s, c3 + nw / 2 + GAP)
        ox = inner - r2.bbox[0] if s > 0 else inner - r2.bbox[2]
        q["r2"] = p.place(n["r2"], r2, ox, Y_LOW - r2.bbox[1])

    # The ON/OP line: the turned cascode's collector bar and the follower's base bar.
    c_qc = P[1]["qc"].pbox("C")
    b_q1 = P[1]["q1"].pbox("B")
    l_lo, l_hi = min(c_qc[1], b_q1[1]), max(c_qc[3], b_q1[3])
    for s in (-1, 1):
        n, q = INST[s], P[s]
        col_in, col_out = at(s, c3 - nw / 2), at(s, c3 + nw / 2)   # column 3's inner and outer box edges
        # R1 at the inner side of column 3, its lower end R1_UP above the
        # line; the load at the outer side, its lower end on the line
        # (etile/cell.py); neither reaching the VT track.
        q["r1"], q["rl"] = place_r1_and_load(p, s, d[n["r1"]], d[n["rl"]], n, col_in, col_out, l_lo, l_hi, R1_UP)

    # Keep-outs: every device box GAP from the others and EDGE from the edges
    # (Plan.check_keepouts, etile/cell.py).
    p.check_keepouts(GAP)

    # Substrate ties along the VEE edge: both ends and evenly between, at most
    # the template's tie pitch apart; each with a VEE stack (Plan.ties_along_vee).
    p.ties_along_vee(tap)

    # ---------------------------------------------------------------- centre column
    # RE's lower end to VEE.
    a_re, b_re = RE.pbox("A"), RE.pbox("B")
    yv = p.vee(xm)
    p.rect("metal1", xm - 0.24, yv, xm + 0.24, a_re[3])
    # ET: Metal3 up the centre line from RE's top end to QT's emitter.
    e_qt = QT.pbox("E")
    y_et = _cy(b_re)
    p.stack(xm, y_et, 1, 3)
    p.rect("metal3", xm - M3W / 2, y_et, xm + M3W / 2, yu)
    p.stack(xm, yu, 2, 3)
    p.net_label("ET", "metal3", xm, snap((y_et + yu) / 2))
    # VB: QT's base bar (on top, turned) up on Metal1 to a stack on the bias track.
    b_qt = QT.pbox("B")
    p.rect("metal1", xm - M1W / 2, b_qt[1], xm + M1W / 2, BIAS_Y)
    p.stack(xm, BIAS_Y, 1, 3)
    # TE: QT's collector bar (below, turned) down on Metal1 to a Via1 on the TE line.
    c_qt = QT.pbox("C")
    y_te = snap(yl + TE_UP)
    p.rect("metal1", xm - M1W / 2, y_te, xm + M1W / 2, c_qt[3])
    p.stack(xm, y_te, 1, 2)
    x_te = {s: at(s, c1 - OFF) for s in (-1, 1)}        # inner side of each pair transistor
    p.rect("metal2", x_te[-1] - M2W / 2, y_te - M2W / 2, x_te[1] + M2W / 2, y_te + M2W / 2)
    p.net_label("TE", "metal2", snap(xm - 2.0), y_te)

    for s in (-1, 1):
        n, q, L = INST[s], P[s], LEG[s]
        Q, QC, Q1, Q2, D1 = q["q"], q["qc"], q["q1"], q["q2"], q["d1"]
        R1, RL, R2 = q["r1"], q["rl"], q["r2"]

        # TE: from the pair emitter (Metal2) up to the TE line.
        p.rect("metal2", x_te[s] - M2W / 2, _cy(Q.pbox("E")), x_te[s] + M2W / 2, y_te)

        # CA: the pair's collector bar up on Metal1 (outer side) to a Via1, Metal2 up to the cascode's emitter.
        c_q = Q.pbox("C")
        x_ca = at(s, c1 + OFF)
        y_v = snap(c_q[3] + VIA_UP)
        p.rect("metal1", x_ca - PAD1 / 2, c_q[1], x_ca + PAD1 / 2, y_v)   # as wide as the Via1 pad: no notch
        p.stack(x_ca, y_v, 1, 2)
        p.rect("metal2", x_ca - M2W / 2, y_v, x_ca + M2W / 2, _cy(QC.pbox("E")))
        p.net_label(L["c"], "metal2", x_ca, snap(y_v + 1.0))

        # ON/OP: one Metal1 line from the cascode's collector bar through the
        # follower's base bar to the load's lower end; VCC: the cascode's base
        # (on top, turned), R1's and the load's top ends (etile/cell.py).
        cascode_load_wiring(p, s, QC, Q1, R1, RL, l_lo, l_hi, L["l"])

        # Y/YN: Q2's collector bar up on Metal1 (inner side) to a Via1, Metal2
        # up to Q1's emitter; from it a Metal3 line to the pin near the centre.
        c_q2 = Q2.pbox("C")
        x_y = at(s, c2 - OFF)
        y_v2 = snap(c_q2[3] + VIA_UP)
        p.rect("metal1", x_y - PAD1 / 2, c_q2[1], x_y + PAD1 / 2, y_v2)   # as wide as the Via1 pad: no notch
        p.stack(x_y, y_v2, 1, 2)
        p.rect("metal2", x_y - M2W / 2, y_v2, x_y + M2W / 2, _cy(Q1.pbox("E")))
        y_out = snap((y_v2 + l_lo) / 2)
        x_pin = x_pins[s]
        p.stack(x_y, y_out, 2, 3)
        p.rect("metal3", x_y, y_out - M3W / 2, x_pin, y_out + M3W / 2)
        p.stack(x_pin, y_out, 2, 3)
        p.rect("metal2", x_pin - M2W / 2, y_out - PIN_HALF, x_pin + M2W / 2, y_out + PIN_HALF)
        p.port(L["out"], "metal2", x_pin - M2W / 2, y_out - PIN_HALF, x_pin + M2W / 2, y_out + PIN_HALF)

        # VT: Q2's emitter (outer side) up on Metal3 to the VT track, R2's top
        # end by a stack; YCP/YCN: Q1's collector round to R1's lower end,
        # Metal3 down to the diode; the diode's base-collector strap;
        # NBP/NBN: Metal3 below the lower row (etile/cell.py).
        fpd_follower_wiring(p, s, Q1, Q2, D1, R1, R2, at(s, c2 + OFF), l_hi, {**n, **L},
                            m1w=M1W, m3w=M3W, m1_gap=M1_GAP)

        # A/AN: the pin stripe below RE, a Metal2 line to a Via1 under the pair
        # transistor (inner side), Metal1 up to its base bar.
        b_q = Q.pbox("B")
        x_in = x_pins[s]
        x_bq = at(s, c1 - OFF)
        y_j = IN_JOG_Y
        if y_j + 0.24 + M1_GAP > b_q[1] + 1.0:
            raise ValueError(f"{NAME}: the input jog at y {y_j} reaches {n['q']}'s base bar")
        p.rect("metal2", x_in - M2W / 2, X_PIN_Y0, x_in + M2W / 2, y_j + M2W / 2)
        p.rect("metal2", x_in, y_j - M2W / 2, x_bq, y_j + M2W / 2)
        p.stack(x_bq, y_j, 1, 2)
        p.rect("metal1", x_bq - M1W / 2, y_j, x_bq + M1W / 2, b_q[3])
        p.port(L["in"], "metal2", x_in - M2W / 2, X_PIN_Y0, x_in + M2W / 2, y_j + M2W / 2)

    for name, pt in ((po.name, po.box) for po in p.ports if po.name in PIN_DIRECTIONS):
        if pt[0] < PIN_EDGE or pt[2] > W - PIN_EDGE:
            raise ValueError(f"{NAME}: {name} pin {pt} is within {PIN_EDGE} of a row edge")
    return p
