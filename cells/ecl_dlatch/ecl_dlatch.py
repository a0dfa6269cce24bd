"""ecl_dlatch: series-gated D latch with cascodes and FPD followers.

ecl_buf's circuit with its one pair made two, a data pair and a hold pair
on the upper level of a series gate, sharing the cascodes and the load
resistors; a clock pair under them on the lower level steers the tail
current to the data pair (transparent, CLK high) or to the hold pair
(holding, CLK low), whose bases are cross-coupled from the outputs. On each
load node one self-biased feedback-controlled pull-down emitter follower
(the circuit of fpd_ef, "A Self-Biased Feedback-Controlled Pull-Down
Emitter Follower for High-Speed Low-Power Bipolar Logic Circuits",
section II).

Netlist, as cells/ecl_dlatch/ecl_dlatch.spice (every npn13G2 Nx = 1):
  QT    C=TE  B=VB   E=ET       tail;  RE  rppd ET - VEE
  QK    C=TD  B=CLK  E=TE       clock pair;  QKN C=TH B=CLKN E=TE
  QD    C=CA  B=D    E=TD       data pair;   QDN C=CAN B=DN E=TD
  QH    C=CA  B=Q    E=TH       hold pair;   QHN C=CAN B=QN E=TH
  QCA   C=ON  B=VCC  E=CA       cascodes;    QCAN C=OP B=VCC E=CAN
  RLA   rppd VCC - ON           loads;       RLAN rppd VCC - OP
  follower on OP, output Q:  Q1P C=YCP B=OP E=Q, Q2P C=Q B=NBP E=VT,
        QD1P C=B=YCP E=NBP, R1P rppd VCC - YCP, R2P rppd NBP - VT
  follower on ON, output QN: Q1N C=YCN B=ON E=QN, Q2N C=QN B=NBN E=VT,
        QD1N C=B=YCN E=NBN, R1N rppd VCC - YCN, R2N rppd NBN - VT

Ports, in .subckt order: D DN CLK CLKN Q QN VCC VT VB VEE SUB.
  D, DN, CLK, CLKN, Q, QN  Metal2 vertical stripes (text and pin on 10/25,
                10/2), each differential pair on the first Metal2 track at
                least PIN_FROM_MID either side of the cell's centre line
                (three tracks apart): CLK left, CLKN right, under the tail's
                RE (Metal2 over its body); D left, DN right, above them on
                the same tracks, still below RE's top end; QN left, Q right,
                between the upper row and the VT track, each at the inner
                end of its output line
  VCC, VEE      TopMetal1 rails on the top and bottom edge (126/25, 126/2)
  VT            Metal3 track at y 17.22 (30/25, 30/2)
  VB            the bias track, Metal3 at y 18.06 (Plan.bias()): QT's base
  SUB           the substrate: no metal label; ptap1 ties join it to VEE.

Layout (y up), mirror-symmetric about the centre line x = W/2 in its
devices, but for the pin names and the wiring of the nets that cross the
centre line (TD, TH, and CA/CAN to the hold pair): the left side holds QK,
QHN, QD (base D), QCA, RLA and the follower on ON (output QN), the right
side their mirror images QKN, QH, QDN (base DN), QCAN, RLAN and the
follower on OP (output Q). The hold pair is drawn crossed (QH, collector
CA, on the right; QHN, collector CAN, on the left) so that each output
line reaches the hold base on its own side and only the hold collectors
cross the centre line, on the cascodes' emitters (low-impedance nodes);
drawn the other way (the outputs crossing on two parallel Metal3 lines),
Magic's extraction gave 1.44 fF between Q and QN (2026-12-18). Five
columns on each side of the centre column,
npn13G2 columns 0.60 apart; the width is the columns' extent with EDGE at
each end, rounded up to an even number of sites (so that the centre line
lies between two Metal2 tracks and each pin pair is a mirror image about
it): 70.08 um (146 sites) with the installed kit's PCells (`python -m etile
lef ecl_dlatch`, 2026-12-18), within the 80 um tile column:
  column     lower row (R0)      upper row
  centre     RE                  QT (turned 180: base on top)
  1          QK / QKN            QHN / QH (turned 180: base on top)
  2          QD / QDN            QCA / QCAN (turned 180: base on top)
  3          Q2N / Q2P           Q1N / Q1P
  4          QD1N / QD1P         R1N, RLA / R1P, RLAN (bodies vertical)
  outer      R2N / R2P, vertical, through both rows
ptap1 ties and VEE stacks along the bottom edge (five ties, the middle one
under RE); the lower row's boxes from y 1.70, the upper row 0.60 above them.
Wiring:
  ET    Metal4 up the centre line from RE's top end to QT's emitter (stacks
        at both ends), so that Metal3 may cross the centre line between
        the rows;
  VB    QT's base bar up on Metal1 to a stack on the bias track;
  TE    QT's collector (bottom bar, turned) down on Metal1 to a Via1 on a
        Metal2 line between the rows (the lowest), joined by Metal2 risers
        to QK's and QKN's emitters (inner side);
  TD    a Metal3 line between the rows (above TE's) from QD's emitter to
        QDN's (stacks on each emitter, Metal3 risers at their inner side);
        QK's collector bar up on Metal1 (outer side) to a stack on it;
  TH    a Metal2 line between the rows (above TD's) joined by Metal2
        risers down from QHN's and QH's emitters (inner side); QKN's
        collector bar up on Metal1 (outer side) to a Via1 on it;
  CA    Metal1 up from QD's collector (outer side) to a Via1, Metal2 up to
        QCA's emitter; QH's collector bar (right, bottom, turned) down on
        Metal1 (outer side) to a stack and a Metal3 line across the centre
        line (the upper of two, above TH's) to a stack on that Metal2
        riser. CAN: its mirror image, QHN's line the lower one;
  ON    one Metal1 line at the upper row's bottom bars: QCA's collector
        (turned), Q1N's base, RLA's lower end (under R1N);
  QN    (output of the left leg) Metal2 up from Q2N's collector (inner
        side) to Q1N's emitter; from there a stack and Metal3 up above the
        upper row, and a Metal3 line inward over QHN (a stack down to its
        base, turned, on top) to a stack on the QN pin stripe near the
        centre line. Q: its mirror image on the right (QH's base);
  YCN, NBN, VT, VCC as in ecl_buf, one column further out (drawn by
        etile/cell.py's fpd_follower_wiring and cascode_load_wiring, as
        ecl_buf's);
  CLK   the pin stripe under RE, a Metal2 line under QK to a Via1 and
        Metal1 up to QK's base bar (inner side);
  D     the pin above CLK's on the same track, a Metal2 line above CLK's
        (under QK) to a Via1 under QD and Metal1 up to QD's base bar
        (inner side).
All positions follow from the PCells' bounding boxes and terminal shapes;
plan() raises ValueError naming what does not fit.
"""
import math

from etile.cell import (BIAS_Y, EDGE, PAD, VT_W, VT_Y, Plan, cascode_load_wiring, footprint,
                        fpd_follower_wiring, place_r1_and_load, rppd_devices, snap, snap_up, track)
from etile.cell import box_cy as _cy
from etile.template import TEMPLATE, column_width

NAME = "ecl_dlatch"
PORTS = ["D", "DN", "CLK", "CLKN", "Q", "QN", "VCC", "VT", "VB", "VEE", "SUB"]
LAYOUT_PORTS = ["D", "DN", "CLK", "CLKN", "Q", "QN", "VCC", "VT", "VB", "VEE"]
PIN_DIRECTIONS = {"D": "INPUT", "DN": "INPUT", "CLK": "INPUT", "CLKN": "INPUT",
                  "Q": "OUTPUT", "QN": "OUTPUT"}   # LEF

# The one sizing dict, one entry per device of the schematic. npn13G2 le/we
# stay 0.9u/0.07u (the only values the LVS deck knows); every npn13G2 is
# Nx = 1. The resistors are rppd.
SIZES = {
    "QT": {"Nx": 1},
    "QK": {"Nx": 1}, "QKN": {"Nx": 1},
    "QD": {"Nx": 1}, "QDN": {"Nx": 1},
    "QH": {"Nx": 1}, "QHN": {"Nx": 1},
    "QCA": {"Nx": 1}, "QCAN": {"Nx": 1},
    "Q1P": {"Nx": 1}, "Q2P": {"Nx": 1}, "QD1P": {"Nx": 1},
    "Q1N": {"Nx": 1}, "Q2N": {"Nx": 1}, "QD1N": {"Nx": 1},
    "RE": {"w": "4u", "l": "1.7u"},
    "RLA": {"w": "2u", "l": "1.2u"}, "RLAN": {"w": "2u", "l": "1.2u"},
    "R1P": {"w": "2u", "l": "2u"}, "R1N": {"w": "2u", "l": "2u"},
    "R2P": {"w": "0.5u", "l": "14.5u"}, "R2N": {"w": "0.5u", "l": "14.5u"},
    "TAP": {"w": "0.78u", "l": "0.78u"},
}
# The sizes are those of the hand-written schematic
# cells/ecl_dlatch/ecl_dlatch.spice, each device the size of its
# counterpart in ecl_buf (cells/ecl_buf/ecl_buf.py, whose SIZES block gives
# the reasoning); the two legs are drawn alike (mirror images), so the
# entries of a pair (QK/QKN, QD/QDN, QH/QHN, RLA/RLAN, ...) are equal.
# Sizing reasoning, where it differs from ecl_buf's:
#   One tail (QT, RE, on the bias track VB: the one-to-one mirror of
#   bias_mirror, README "Bias") serves the whole latch: the clock pair
#   steers it either to the data pair or to the hold pair, so RLA/RLAN
#   switch a tail current set as ecl_buf's (the same mirror, the same RE)
#   and are sized as ecl_buf's; the cascodes and followers are ecl_buf's
#   too. The levels, the swing and the VCE of every npn13G2 at each corner
#   are measured by the cell's bench (cells/ecl_dlatch/ecl_dlatch_bench.py),
#   not stated here.
#   QK/QKN, QD/QDN, QH/QHN: Nx = 1, each carries the whole tail (2 mA at
#   typ) when on, inside the model's stated ic < 3 mA per emitter, as
#   ecl_buf's pair.
#   The clock pair sits one level below the upper pairs, so its inputs
#   CLK/CLKN are one diode below L2 (the schematic's header).
#   What the layout can tell of the resistors is ecl_buf's (the same PCell
#   variants): RE 127.8 ohm, RLA/RLAN 190.5 ohm, R1P/R1N 294.2 ohm, R2P/R2N
#   7590.6 ohm (the rppd PCell's value text); R2P/R2N (14.5 um) are drawn
#   straight and vertical, through both npn rows.

GAP = 0.60       # device bounding box to device bounding box
Y_LOW = 1.70     # bottom of the lower row's bounding boxes
PIN_FROM_MID = 0.70   # pin stripes: on the first Metal2 track this far or farther either side of the centre line
CLK_PIN_Y0 = 1.40     # bottom of the CLK/CLKN pin stripes
CLK_JOG_Y = 2.45      # the Metal2 line from the CLK/CLKN pin to its clock transistor (the stripe's top end)
D_PIN_Y0 = 2.85       # bottom of the D/DN pin stripes (above the CLK/CLKN stripes, same tracks)
D_JOG_Y = 3.35        # the Metal2 line from the D/DN pin to its data transistor
OFF = 0.48       # offset of a riser or stripe from a device's centre line
VIA_UP = 0.35    # a Via1 this far beyond a collector bar (clear of the emitter's Metal2)
TE_UP = 2.00     # the TE line this far above the lower row's npn origin
TD_UP = 2.75     # the TD line (Metal3) this far above it
TH_UP = 3.50     # the TH line (Metal2) this far above it
X_UP = 0.55      # the output lines (Q, QN): this far above the upper row's top bars
CA_DOWN = 2.00   # the lower of the two CA/CAN lines (Metal3) this far below the upper one
OUT_PIN = (0.60, 1.40)   # the Q/QN pin stripes reach this far below and above their line
R1_UP = 0.40     # R1's lower end this far above the top of the ON/OP line
M1W = 0.40
PAD1 = PAD[1]    # Metal1 pad of a via stack
M2W = 0.30
M3W = 0.40
M1_GAP = 0.30    # Metal1 to other Metal1 of another net (rule M1.b asks 0.18)
M23_GAP = 0.21   # Metal2 (M2.b) and Metal3 (M3.b) space
PIN_EDGE = 1.5   # signal pin stripes keep this far from the row edges
TAP_PITCH = 20.0  # LU.b: ties at most this far apart

# Pin names of each side (-1 left, +1 right of the centre line).
LEG = {-1: {"d": "D", "clk": "CLK", "out": "QN", "c": "CA", "l": "ON", "yc": "YCN", "nb": "NBN"},
       +1: {"d": "DN", "clk": "CLKN", "out": "Q", "c": "CAN", "l": "OP", "yc": "YCP", "nb": "NBP"}}
# Device instances of each side: clock, hold, data, cascode, follower,
# pull-down, diode, R1, load, R2.
INST = {-1: {"k": "QK", "h": "QHN", "q": "QD", "qc": "QCA", "q1": "Q1N", "q2": "Q2N", "d1": "QD1N",
             "r1": "R1N", "rl": "RLA", "r2": "R2N"},
        +1: {"k": "QKN", "h": "QH", "q": "QDN", "qc": "QCAN", "q1": "Q1P", "q2": "Q2P", "d1": "QD1P",
             "r1": "R1P", "rl": "RLAN", "r2": "R2P"}}
# The clock device whose collector is TD (the data pair's emitters); the
# other one's is TH (the hold pair's emitters).
TD_SIDE = -1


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
    # four npn columns; column 4's upper row holds R1 and the load side by side.
    pitch = nw + GAP
    c1, c2, c3, c4 = pitch, 2 * pitch, 3 * pitch, 4 * pitch
    for s in (-1, 1):
        r1, rl = d[INST[s]["r1"]], d[INST[s]["rl"]]
        if r1.width + GAP + rl.width > nw:
            raise ValueError(f"{NAME}: R1 and the load ({r1.width} + {rl.width}) do not fit column 4 ({nw})")
    if d["RE"].width > nw:
        raise ValueError(f"{NAME}: RE ({d['RE'].width}) is wider than the centre column ({nw})")
    half = c4 + nw / 2 + GAP + r2w + EDGE
    # A width of an even number of sites: the centre line lies between two
    # Metal2 tracks, so each pin pair sits on tracks three apart, mirror
    # images about it.
    W = snap_up(max(2 * half, 2 * EDGE + 2 * tap.width + GAP), 2 * site)
    column = column_width()
    if W > column + 1e-9:
        raise ValueError(f"{NAME}: width {W} is wider than the tile column ({column}, the kit's IO LEF)")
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
    # the centre line, and its mirror image (also a track: W is a multiple of
    # two pitches), three tracks apart.
    k = math.ceil(round((xm + PIN_FROM_MID - site / 2) / site, 6))
    x_pins = {1: snap(site / 2 + k * site)}
    x_pins[-1] = snap(W - x_pins[1])
    if track(x_pins[-1]) != x_pins[-1]:
        raise ValueError(f"{NAME}: the left pin x {x_pins[-1]} is off the Metal2 tracks")
    if abs(x_pins[1] - x_pins[-1] - 3 * site) > 1e-6:
        raise ValueError(f"{NAME}: the pin stripes at x {x_pins[-1]} and {x_pins[1]} are not three tracks apart")

    P = {}
    for s in (-1, 1):
        n = INST[s]
        q = P.setdefault(s, {})
        q["k"] = p.place(n["k"], d[n["k"]], at(s, c1), yl)
        q["h"] = p.place(n["h"], d[n["h"]], at(s, c1), yu, "180")
        q["q"] = p.place(n["q"], d[n["q"]], at(s, c2), yl)
        q["qc"] = p.place(n["qc"], d[n["qc"]], at(s, c2), yu, "180")
        q["q2"] = p.place(n["q2"], d[n["q2"]], at(s, c3), yl)
        q["q1"] = p.place(n["q1"], d[n["q1"]], at(s, c3), yu)
        q["d1"] = p.place(n["d1"], d[n["d1"]], at(s, c4), yl)
        # R2: vertical, its box GAP outside column 4, from Y_LOW.
        r2 = d[n["r2"]]
        inner = at(s, c4 + nw / 2 + GAP)
        ox = inner - r2.bbox[0] if s > 0 else inner - r2.bbox[2]
        q["r2"] = p.place(n["r2"], r2, ox, Y_LOW - r2.bbox[1])

    # The ON/OP line: the turned cascode's collector bar and the follower's base bar.
    c_qc = P[1]["qc"].pbox("C")
    b_q1 = P[1]["q1"].pbox("B")
    l_lo, l_hi = min(c_qc[1], b_q1[1]), max(c_qc[3], b_q1[3])
    for s in (-1, 1):
        n, q = INST[s], P[s]
        col_in, col_out = at(s, c4 - nw / 2), at(s, c4 + nw / 2)   # column 4's inner and outer box edges
        # R1 at the inner side of column 4, its lower end R1_UP above the
        # line; the load at the outer side, its lower end on the line
        # (etile/cell.py); neither reaching the VT track.
        q["r1"], q["rl"] = place_r1_and_load(p, s, d[n["r1"]], d[n["rl"]], n, col_in, col_out, l_lo, l_hi, R1_UP)

    # Keep-outs: every device box GAP from the others and EDGE from the edges
    # (Plan.check_keepouts, etile/cell.py).
    p.check_keepouts(GAP)

    # Substrate ties along the VEE edge: both ends and evenly between, at most
    # TAP_PITCH apart; each with a VEE stack (Plan.ties_along_vee).
    p.ties_along_vee(tap, TAP_PITCH)

    # The heights of the lines between and above the rows, and what each must clear.
    y_te = snap(yl + TE_UP)
    y_td = snap(yl + TD_UP)
    y_th = snap(yl + TH_UP)
    c_k = P[1]["k"].pbox("C")          # clock device's collector bar (top)
    c_h = P[1]["h"].pbox("C")          # hold device's collector bar (bottom, turned)
    e_h = P[1]["h"].pbox("E")
    b_h = P[1]["h"].pbox("B")          # hold device's base bar (top, turned)
    y_hc = snap(c_h[1] - VIA_UP)        # a stack just below the hold device's collector bar
    if y_hc + PAD1 / 2 + M23_GAP > e_h[1] + 1e-6:
        raise ValueError(f"{NAME}: the stack under the hold device's collector reaches its emitter")
    if y_te - PAD1 / 2 < c_k[3] + 1e-6:
        raise ValueError(f"{NAME}: the TE line at y {y_te} reaches the clock pair's collector bars")
    # (each line's via pads clear the next line's by M23_GAP)
    for lo, hi, what in ((y_te, y_td, "TE and TD"), (y_td, y_th, "TD and TH")):
        if hi - lo < PAD1 + M23_GAP - 1e-6:
            raise ValueError(f"{NAME}: the {what} lines at y {lo} and {hi} are too close")
    # The hold device's collector (CA/CAN of the other side) leaves on Metal3 at
    # y_hcl[s]: the right one's just below its bar, the left one's CA_DOWN lower.
    y_hcl = {1: y_hc, -1: snap(y_hc - CA_DOWN)}
    if y_hcl[-1] - y_th < PAD1 + M23_GAP - 1e-6:
        raise ValueError(f"{NAME}: the lower CA/CAN line at y {y_hcl[-1]} is too close to the TH line at {y_th}")
    if y_hcl[1] - y_hcl[-1] < PAD1 + M23_GAP - 1e-6:
        raise ValueError(f"{NAME}: the CA/CAN lines at y {y_hcl[-1]} and {y_hcl[1]} are too close")
    top_bars = max(b_h[3], P[1]["q1"].pbox("C")[3], P[1]["qc"].pbox("B")[3])
    y_x = snap(top_bars + X_UP)                       # the Q and QN lines
    if y_x - PAD1 / 2 < top_bars + 0.05 - 1e-6 or y_x + PAD1 / 2 + M23_GAP > VT_Y - VT_W / 2 + 1e-6:
        raise ValueError(f"{NAME}: the output lines at y {y_x} do not fit between the upper row and the VT track")

    # ---------------------------------------------------------------- centre column
    # RE's lower end to VEE.
    a_re, b_re = RE.pbox("A"), RE.pbox("B")
    yv = p.vee(xm)
    p.rect("metal1", xm - 0.24, yv, xm + 0.24, a_re[3])
    # ET: Metal4 up the centre line from RE's top end to QT's emitter.
    y_et = _cy(b_re)
    y_qe = _cy(QT.pbox("E"))
    p.stack(xm, y_et, 1, 4)
    p.rect("metal4", xm - M3W / 2, y_et, xm + M3W / 2, y_qe)
    p.stack(xm, y_qe, 2, 4)
    p.net_label("ET", "metal4", xm, snap((y_et + y_qe) / 2))
    # VB: QT's base bar (on top, turned) up on Metal1 to a stack on the bias track.
    b_qt = QT.pbox("B")
    p.rect("metal1", xm - M1W / 2, b_qt[1], xm + M1W / 2, BIAS_Y)
    p.stack(xm, BIAS_Y, 1, 3)
    # TE: QT's collector bar (below, turned) down on Metal1 to a Via1 on the TE line.
    c_qt = QT.pbox("C")
    p.rect("metal1", xm - M1W / 2, y_te, xm + M1W / 2, c_qt[3])
    p.stack(xm, y_te, 1, 2)
    x_in = {s: at(s, c1 - OFF) for s in (-1, 1)}        # inner side of each column-1 transistor
    x_out = {s: at(s, c1 + OFF) for s in (-1, 1)}       # outer side
    p.rect("metal2", x_in[-1] - M2W / 2, y_te - M2W / 2, x_in[1] + M2W / 2, y_te + M2W / 2)
    p.net_label("TE", "metal2", snap(xm - 2.0), y_te)

    # TD: the Metal3 line from the data pair's emitters (inner side), with
    # the TD_SIDE clock device's collector (outer side) on it.
    x_qd = {s: at(s, c2 - OFF) for s in (-1, 1)}
    p.rect("metal3", x_qd[-1] - M3W / 2, y_td - M3W / 2, x_qd[1] + M3W / 2, y_td + M3W / 2)
    p.net_label("TD", "metal3", snap(xm + 2.0), y_td)
    # TH: the Metal2 line from the hold pair's emitters (inner side), with
    # the other clock device's collector (outer side) on it.
    th_side = -TD_SIDE
    x_th = (min(x_in[-1], x_out[th_side]), max(x_in[1], x_out[th_side]))
    p.rect("metal2", x_th[0] - M2W / 2, y_th - M2W / 2, x_th[1] + M2W / 2, y_th + M2W / 2)
    p.net_label("TH", "metal2", snap(xm - 2.0), y_th)

    for s in (-1, 1):
        n, q, L = INST[s], P[s], LEG[s]
        K, HQ, Q, QC, Q1, Q2, D1 = q["k"], q["h"], q["q"], q["qc"], q["q1"], q["q2"], q["d1"]
        R1, RL, R2 = q["r1"], q["rl"], q["r2"]

        # TE: from the clock device's emitter (Metal2) up to the TE line.
        p.rect("metal2", x_in[s] - M2W / 2, _cy(K.pbox("E")), x_in[s] + M2W / 2, y_te)

        # TD / TH: the clock device's collector bar up on Metal1 (outer side)
        # to the TD line (a stack to Metal3) or the TH line (a Via1).
        c_k = K.pbox("C")
        y_kc = y_td if s == TD_SIDE else y_th
        p.rect("metal1", x_out[s] - PAD1 / 2, c_k[1], x_out[s] + PAD1 / 2, y_kc)
        p.stack(x_out[s], y_kc, 1, 3 if s == TD_SIDE else 2)
        # TD: the data device's emitter up on Metal3 (inner side) to the TD line.
        y_qde = _cy(Q.pbox("E"))
        p.stack(x_qd[s], y_qde, 2, 3)
        p.rect("metal3", x_qd[s] - M3W / 2, y_qde, x_qd[s] + M3W / 2, y_td)
        # TH: the hold device's emitter (turned) down on Metal2 (inner side) to the TH line.
        p.rect("metal2", x_in[s] - M2W / 2, y_th, x_in[s] + M2W / 2, _cy(HQ.pbox("E")))

        # CA: the data device's collector bar up on Metal1 (outer side) to a
        # Via1, Metal2 up to the cascode's emitter.
        c_q = Q.pbox("C")
        x_ca = at(s, c2 + OFF)
        y_v = snap(c_q[3] + VIA_UP)
        p.rect("metal1", x_ca - PAD1 / 2, c_q[1], x_ca + PAD1 / 2, y_v)   # as wide as the Via1 pad: no notch
        p.stack(x_ca, y_v, 1, 2)
        p.rect("metal2", x_ca - M2W / 2, y_v, x_ca + M2W / 2, _cy(QC.pbox("E")))
        p.net_label(L["c"], "metal2", x_ca, snap(y_v + 1.0))
        # The hold device's collector (CA of the other side: the hold pair
        # is drawn crossed, so that each output reaches the hold base of its
        # own side) down on Metal1 (outer side) to a stack, a Metal3 line
        # across the centre line to a stack on the other side's CA riser.
        c_hq = HQ.pbox("C")
        p.rect("metal1", x_out[s] - PAD1 / 2, y_hcl[s], x_out[s] + PAD1 / 2, c_hq[3])
        p.stack(x_out[s], y_hcl[s], 1, 3)
        x_ca_o = at(-s, c2 + OFF)
        p.rect("metal3", x_out[s], y_hcl[s] - M3W / 2, x_ca_o, y_hcl[s] + M3W / 2)
        p.stack(x_ca_o, y_hcl[s], 2, 3)

        # ON/OP: one Metal1 line from the cascode's collector bar through the
        # follower's base bar to the load's lower end; VCC: the cascode's base
        # (on top, turned), R1's and the load's top ends (etile/cell.py).
        cascode_load_wiring(p, s, QC, Q1, R1, RL, l_lo, l_hi, L["l"])

        # Q/QN: Q2's collector bar up on Metal1 (inner side) to a Via1, Metal2
        # up to Q1's emitter; from it a stack and Metal3 up to this leg's
        # output line, which runs inward over this side's hold device (a
        # stack down to its base bar, on top) to the pin stripe (a stack).
        c_q2 = Q2.pbox("C")
        x_y = at(s, c3 - OFF)
        y_v2 = snap(c_q2[3] + VIA_UP)
        p.rect("metal1", x_y - PAD1 / 2, c_q2[1], x_y + PAD1 / 2, y_v2)   # as wide as the Via1 pad: no notch
        p.stack(x_y, y_v2, 1, 2)
        y_q1e = _cy(Q1.pbox("E"))
        p.rect("metal2", x_y - M2W / 2, y_v2, x_y + M2W / 2, y_q1e)
        p.stack(x_y, y_q1e, 2, 3)
        p.rect("metal3", x_y - M3W / 2, y_q1e, x_y + M3W / 2, y_x)
        x_pin = x_pins[s]
        p.rect("metal3", x_y, y_x - M3W / 2, x_pin, y_x + M3W / 2)
        x_hb = at(s, c1)                                   # this side's hold device (base on top)
        b_hb = HQ.pbox("B")
        p.stack(x_hb, y_x, 1, 3)
        p.rect("metal1", x_hb - M1W / 2, b_hb[1], x_hb + M1W / 2, y_x)
        p.stack(x_pin, y_x, 2, 3)

        # VT: Q2's emitter (outer side) up on Metal3 to the VT track, R2's top
        # end by a stack; YCP/YCN: Q1's collector round to R1's lower end,
        # Metal3 down to the diode; the diode's base-collector strap;
        # NBP/NBN: Metal3 below the lower row (etile/cell.py).
        fpd_follower_wiring(p, s, Q1, Q2, D1, R1, R2, at(s, c3 + OFF), l_hi, {**n, **L},
                            m1w=M1W, m3w=M3W, m1_gap=M1_GAP)

        # CLK/CLKN: the pin stripe under RE, a Metal2 line to a Via1 under the
        # clock transistor (inner side), Metal1 up to its base bar.
        x_pin = x_pins[s]
        b_k = K.pbox("B")
        if CLK_JOG_Y + PAD1 / 2 > b_k[1] + 1e-6:
            raise ValueError(f"{NAME}: the Via1 of the clock jog at y {CLK_JOG_Y} is not below {n['k']}'s base bar")
        p.rect("metal2", x_pin - M2W / 2, CLK_PIN_Y0, x_pin + M2W / 2, CLK_JOG_Y + M2W / 2)
        p.rect("metal2", x_pin, CLK_JOG_Y - M2W / 2, x_in[s], CLK_JOG_Y + M2W / 2)
        p.stack(x_in[s], CLK_JOG_Y, 1, 2)
        p.rect("metal1", x_in[s] - M1W / 2, CLK_JOG_Y, x_in[s] + M1W / 2, b_k[3])
        p.port(L["clk"], "metal2", x_pin - M2W / 2, CLK_PIN_Y0, x_pin + M2W / 2, CLK_JOG_Y + M2W / 2)

        # D/DN: the pin stripe above CLK's on the same track (still below
        # RE's top end and its ET stack), a Metal2 line under the clock
        # transistor to a Via1 under the data transistor (inner side),
        # Metal1 up to its base bar.
        b_q = Q.pbox("B")
        d_top = snap(_cy(b_re) - PAD1 / 2 - M23_GAP)
        if D_PIN_Y0 < CLK_JOG_Y + M2W / 2 + M23_GAP - 1e-6 or D_JOG_Y - M2W / 2 < CLK_JOG_Y + PAD1 / 2 + M23_GAP - 1e-6 \
                or D_JOG_Y + M2W / 2 > d_top + 1e-6:
            raise ValueError(f"{NAME}: the D/DN stripes (y {D_PIN_Y0}..{d_top}) do not fit between "
                             f"the CLK/CLKN jogs and RE's top end")
        if D_JOG_Y + PAD1 / 2 + M23_GAP > K.pbox("E")[1] + 1e-6:
            raise ValueError(f"{NAME}: the data jog at y {D_JOG_Y} reaches {n['k']}'s emitter")
        p.rect("metal2", x_pin - M2W / 2, D_PIN_Y0, x_pin + M2W / 2, d_top)
        p.rect("metal2", x_pin, D_JOG_Y - M2W / 2, x_qd[s], D_JOG_Y + M2W / 2)
        p.stack(x_qd[s], D_JOG_Y, 1, 2)
        p.rect("metal1", x_qd[s] - M1W / 2, D_JOG_Y, x_qd[s] + M1W / 2, b_q[3])
        p.port(L["d"], "metal2", x_pin - M2W / 2, D_PIN_Y0, x_pin + M2W / 2, d_top)

    # The output pin stripes: above the upper row, each at the inner end of
    # its output line, joined to it by the stack drawn above.
    o_lo = snap(y_x - OUT_PIN[0])
    o_hi = snap(y_x + OUT_PIN[1])
    if o_lo < QT.pbox("E")[3] + M23_GAP - 1e-6:
        raise ValueError(f"{NAME}: the output pin stripes (from y {o_lo}) reach QT's emitter")
    if o_hi + M23_GAP > BIAS_Y - PAD1 / 2 + 1e-6:
        raise ValueError(f"{NAME}: the output pin stripes (to y {o_hi}) reach the VB stack")
    for s in (-1, 1):
        x_pin = x_pins[s]
        p.rect("metal2", x_pin - M2W / 2, o_lo, x_pin + M2W / 2, o_hi)
        p.port(LEG[s]["out"], "metal2", x_pin - M2W / 2, o_lo, x_pin + M2W / 2, o_hi)

    for name, pt in ((po.name, po.box) for po in p.ports if po.name in PIN_DIRECTIONS):
        if pt[0] < PIN_EDGE or pt[2] > W - PIN_EDGE:
            raise ValueError(f"{NAME}: {name} pin {pt} is within {PIN_EDGE} of a row edge")
    return p
