"""ecl_shift: the level shifter from L2 (the follower level) to L3 (one diode lower).

On each leg a diode-connected npn13G2 from the L2 input down to the output,
and a current sink under the output: an npn13G2 with its base on the bias
track and an emitter resistor to VEE. L3 is one VBE below L2; it drives the
clock and select inputs of the series-gated cells (ecl_dlatch's CLK/CLKN),
see the README's "Logic levels".

Netlist, as cells/ecl_shift/ecl_shift.spice (every npn13G2 Nx = 1):
  QS    C=B=A   E=Y             diode of the leg of A;  QSN  C=B=AN  E=YN
  QI    C=Y   B=VB  E=ES        sink under Y;           QIN  C=YN  B=VB  E=ESN
  RS    rppd ES - VEE           emitter resistors;      RSN  rppd ESN - VEE
VCC and VT carry no device: their rails and tracks are the template's,
drawn along the cell so that they join along a row.

Ports, in .subckt order: A AN Y YN VCC VT VB VEE SUB.
  A, AN, Y, YN  Metal2 vertical stripes (text and pin on 10/25, 10/2); each
                differential pair side by side on the first Metal2 track at
                least PIN_FROM_MID either side of the cell's centre line
                (three tracks apart): A left, AN right, in the lower row;
                Y left, YN right, between the rows
  VCC, VEE      TopMetal1 rails on the top and bottom edge (126/25, 126/2)
  VT            Metal3 track at y 17.22 (30/25, 30/2), passed through
  VB            the bias track, Metal3 at y 18.06 (Plan.bias()): the sinks' bases
  SUB           the substrate: no metal label; ptap1 ties join it to VEE.

Layout (y up), mirror-symmetric about the centre line x = W/2 but for the
pin names: the leg of A (QS, QI, RS) on the left, the leg of AN (QSN, QIN,
RSN) on the right. A side of the centre, from the edge inwards:
  column     lower row (R0)      upper row
  outer      RS (body vertical)  -
  inner      QS                  QI (turned 180: base on top)
npn13G2 boxes 0.60 apart across the centre line, each resistor box 0.60
outside its npn column and 0.60 inside the cell edge; ptap1 ties and their
VEE stacks at both ends along the bottom edge; the lower row's npn boxes
from y 1.70, the resistors' 0.60 above the end ties' boxes, the upper row
0.60 above the lower row's npn boxes.
Wiring, one leg (the other is its mirror image):
  A     the pin stripe in the lower row, a Metal2 jog to a Via1 under QS
        (inner side), Metal1 up to QS's base bar; QS's base joined to its
        collector on Metal1 at the outer side (the diode);
  Y     Metal2 up from QS's emitter (inner side) to a Via1 below QI's
        collector bar (turned: at its bottom), Metal1 up onto the bar; from
        the riser a Metal3 line between the rows to the Y pin;
  VB    QI's base bar (on top, turned) up on Metal1 to a stack on the bias
        track, under the VT track;
  ES    Metal2 from QI's emitter outwards, over the cell's outer strip,
        down to a Via1 on RS's upper end;
  VEE   RS's lower end down on Metal1 onto the end tie's VEE stack.
All positions follow from the PCells' bounding boxes and terminal shapes.
"""
import math

from etile.cell import BIAS_Y, EDGE, PAD, TAP_Y, VT_W, VT_Y, Plan, footprint, rppd_devices, snap, snap_up, track
from etile.cell import box_cx as _cx, box_cy as _cy
from etile.template import TEMPLATE

NAME = "ecl_shift"
PORTS = ["A", "AN", "Y", "YN", "VCC", "VT", "VB", "VEE", "SUB"]
LAYOUT_PORTS = ["A", "AN", "Y", "YN", "VCC", "VT", "VB", "VEE"]
PIN_DIRECTIONS = {"A": "INPUT", "AN": "INPUT", "Y": "OUTPUT", "YN": "OUTPUT"}   # LEF

# The one sizing dict, one entry per device of the schematic. npn13G2 le/we
# stay 0.9u/0.07u (the only values the LVS deck knows); every npn13G2 is
# Nx = 1. The resistors are rppd.
SIZES = {
    "QS": {"Nx": 1}, "QSN": {"Nx": 1},
    "QI": {"Nx": 1}, "QIN": {"Nx": 1},
    "RS": {"w": "1u", "l": "1.6u"}, "RSN": {"w": "1u", "l": "1.6u"},
    "TAP": {"w": "0.78u", "l": "0.78u"},
}
# The sizes are those of the hand-written schematic cells/ecl_shift/ecl_shift.spice;
# the two legs are drawn alike (mirror images), so the entries of a pair are
# equal. What the simulation tells of them: RS/RSN about 480 ohm at typ (the
# bench's DC run on the schematic, 2026-12-18: 0.323 V over 0.6706 mA; the
# PCell's value text was read only for the earlier l 4.4u, 1207.2 ohm); the
# rppd current rating w x 1.2 mA/um (kit file
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, key
# rppdG2_ipspec = 1.2e3 A/m): 1.2 mA against the about 0.67 mA each carries.
# Sizing reasoning (rails as etile/sim.py states them; the measured levels,
# sink currents and VCE at each corner are the cell's bench's,
# cells/ecl_shift/ecl_shift_bench.py, in its report):
#   The shift is one VBE: a diode-connected npn13G2 (C=B on the input) in
#   series with each leg, so the output follows the input one diode lower
#   and the swing passes through unchanged (the diode's current, and so its
#   VBE, is the sink's in both states).
#   The sink: an npn13G2 Nx = 1 on the bias track VB with an emitter resistor
#   to VEE, as the library's tails (README, "Bias"), but about a third of
#   the tail's current (RS rppd w 1u l 1.6u: about 0.67 mA at typ, 0.60 mA
#   at slow). A leg falls only as fast as its sink discharges the clock net
#   (the diode turns off), so the sink sets the falling edge: the stated
#   load (one ecl_dlatch clock input, 10 fF) must show the stated 300 mV a
#   leg in the eye at sdc.serial_rate_gbps at slow. Schematic runs of the
#   cell's bench, 2026-12-18 (scratch copies with RS's l changed; eye of
#   Y - YN at slow into 10 fF): 599.0 mV at l 2.2u (0.47 mA), 613.1 mV at
#   1.8u, 619.5 mV at 1.6u, 625.5 mV at 1.4u; the eye is then limited by
#   the input's own edges. A larger sink lowers L3 (the diode's VBE rises)
#   and with it the DC VCE of the driven cell's tail (README, "The lower
#   level L3"), and takes more of the driving follower's pull-down current.
#   The sink's current flows from the driving cell's follower through the
#   diode: the cell draws nothing from its own VCC (definitions.power); the
#   driving ecl_buf's follower carries it (its VCE is in the bench's table).
#   Nx = 1 at 0.67 mA is far inside the model's stated ic < 3 mA per emitter.
# Geometric reasons:
#   The npn13G2 box (6.70 um) sets the columns; each resistor (1.40 um box,
#   upright) beside its column: 0.60 + 1.40 + 0.60 + 6.70, twice, plus the
#   0.60 between the columns, is 19.20 um, 40 sites.
#   Two ptap1 ties (one at each end): their centres are 17.16 um apart,
#   within the template's tie pitch (20 um; etile.ties judges the GDS).

GAP = 0.60       # device bounding box to device bounding box
Y_LOW = 1.70     # bottom of the lower row's bounding boxes
X_PIN_Y0 = 1.70  # bottom of the A/AN pin stripes
PIN_FROM_MID = 0.70   # pin stripes on the first Metal2 track this far or farther either side of the centre line
PIN_HALF = 1.20  # half length of the Y/YN pin stripes
IN_JOG_Y = 3.00  # the Metal2 line from the A/AN pin to its diode
OFF = 0.48       # offset of a riser from a device's centre line
VIA_DOWN = 0.35  # the Y Via1 this far below QI's collector bar (clear of its emitter's Metal1)
M1W = 0.40
PAD1 = PAD[1]    # Metal1 pad of a via stack
M2W = 0.30
M3W = 0.40
M1_GAP = 0.30    # Metal1 to other Metal1 of another net (rule M1.b asks 0.18)
PIN_EDGE = 1.5   # signal pin stripes keep this far from the row edges

# Pin names of each side (-1 left, +1 right of the centre line).
LEG = {-1: {"in": "A", "out": "Y", "es": "ES"},
       +1: {"in": "AN", "out": "YN", "es": "ESN"}}
# Device instances of each side: diode, sink, emitter resistor.
INST = {-1: {"qs": "QS", "qi": "QI", "rs": "RS"},
        +1: {"qs": "QSN", "qi": "QIN", "rs": "RSN"}}


def devices(sizes=SIZES):
    return rppd_devices(sizes)     # etile/cell.py: Q... npn13G2, R... rppd, TAP ptap1


def plan(d, sizes=SIZES) -> Plan:
    H = TEMPLATE.row_h
    site = TEMPLATE.site_w
    tap = d["TAP"]
    nw = max(d[i].width for i in d if i.startswith("Q"))
    rw = max(d[i].width for i in ("RS", "RSN"))

    # Columns from the centre line: the npn column, then the resistor.
    c1 = GAP / 2 + nw / 2                       # npn column centre
    half = GAP / 2 + nw + GAP + rw + EDGE
    W = snap_up(max(2 * half, 2 * EDGE + 2 * tap.width + GAP), site)
    xm = W / 2
    p = Plan(NAME, W, H)
    p.rails()
    p.bias()

    # Rows: the lower row's boxes from Y_LOW; the upper row's npn origins one
    # GAP above the lower row's boxes, for the turned sinks (box lower).
    q0 = d["QS"]
    f180 = footprint(d["QI"], "180")
    yl = snap(Y_LOW - q0.bbox[1])
    yu = snap(yl + q0.bbox[3] + GAP - f180[1])
    if yu + f180[3] > VT_Y - VT_W / 2 - 0.25 + 1e-6:
        raise ValueError(f"{NAME}: the upper npn row's top {yu + f180[3]} reaches the VT track at {VT_Y}")

    def at(s, dx):
        return snap(xm + s * dx)

    # The pin tracks: the first Metal2 track PIN_FROM_MID or farther right of
    # the centre line, and its mirror image (also a track: W is a multiple of the pitch).
    k = math.ceil(round((xm + PIN_FROM_MID - site / 2) / site, 6))
    x_pins = {1: snap(site / 2 + k * site)}
    x_pins[-1] = snap(W - x_pins[1])
    if track(x_pins[-1]) != x_pins[-1]:
        raise ValueError(f"{NAME}: the left pin x {x_pins[-1]} is off the Metal2 tracks")

    # Substrate ties along the VEE edge: both ends and evenly between, at most
    # the template's tie pitch apart; each with a VEE stack (Plan.ties_along_vee, etile/cell.py).
    tie_x = p.ties_along_vee(tap)

    # The resistors stand on the lower row's line, or a GAP above the ties'
    # boxes where those reach higher (the resistors are above the end ties).
    y_r = max(Y_LOW, max(pl.bbox[3] for pl in p.places) + GAP)

    P = {}
    for s in (-1, 1):
        n = INST[s]
        q = P.setdefault(s, {})
        q["qs"] = p.place(n["qs"], d[n["qs"]], at(s, c1), yl)
        q["qi"] = p.place(n["qi"], d[n["qi"]], at(s, c1), yu, "180")
        # The resistor: upright, its box GAP outside the npn column, from y_r.
        r = d[n["rs"]]
        inner = at(s, c1 + nw / 2 + GAP)
        ox = inner - r.bbox[0] if s > 0 else inner - r.bbox[2]
        q["rs"] = p.place(n["rs"], r, ox, y_r - r.bbox[1])

    # Keep-outs: every device box GAP from the others and EDGE from the edges
    # (Plan.check_keepouts, etile/cell.py).
    p.check_keepouts(GAP)

    for s in (-1, 1):
        n, q, L = INST[s], P[s], LEG[s]
        QS, QI, RS = q["qs"], q["qi"], q["rs"]
        x_in = at(s, c1 - OFF)          # inner side of the npn column
        x_pin = x_pins[s]

        # A/AN: the pin stripe, a Metal2 jog to a Via1 under QS (inner side),
        # Metal1 up to its base bar; base and collector joined on Metal1 at
        # the outer side (the diode).
        b_qs, c_qs = QS.pbox("B"), QS.pbox("C")
        y_j = IN_JOG_Y
        if y_j + PAD1 / 2 + M1_GAP > b_qs[1] + 1.0:
            raise ValueError(f"{NAME}: the input jog at y {y_j} reaches {n['qs']}'s base bar")
        p.rect("metal2", x_pin - M2W / 2, X_PIN_Y0, x_pin + M2W / 2, y_j + M2W / 2)
        p.rect("metal2", x_in, y_j - M2W / 2, x_pin, y_j + M2W / 2)
        p.stack(x_in, y_j, 1, 2)
        p.rect("metal1", x_in - M1W / 2, y_j, x_in + M1W / 2, b_qs[3])
        p.port(L["in"], "metal2", x_pin - M2W / 2, X_PIN_Y0, x_pin + M2W / 2, y_j + M2W / 2)
        if s > 0:
            p.rect("metal1", c_qs[2] - 0.325, b_qs[1], c_qs[2], c_qs[3])
        else:
            p.rect("metal1", c_qs[0], b_qs[1], c_qs[0] + 0.325, c_qs[3])

        # Y/YN: Metal2 up from QS's emitter (inner side) to a Via1 below QI's
        # collector bar (at the bottom of the turned QI), Metal1 up onto it;
        # from the riser a Metal3 line between the rows to the pin.
        c_qi = QI.pbox("C")
        y_v = snap(c_qi[1] - VIA_DOWN)
        if y_v - PAD1 / 2 < QS.bbox[3] + 0.1:
            raise ValueError(f"{NAME}: the Y via at y {y_v} reaches {n['qs']}'s box")
        p.rect("metal1", x_in - PAD1 / 2, y_v, x_in + PAD1 / 2, c_qi[3])   # as wide as the Via1 pad: no notch
        p.stack(x_in, y_v, 1, 2)
        p.rect("metal2", x_in - M2W / 2, _cy(QS.pbox("E")), x_in + M2W / 2, y_v)
        y_out = snap((c_qs[3] + y_v) / 2)
        p.stack(x_in, y_out, 2, 3)
        p.rect("metal3", x_in, y_out - M3W / 2, x_pin, y_out + M3W / 2)
        p.stack(x_pin, y_out, 2, 3)
        p.rect("metal2", x_pin - M2W / 2, y_out - PIN_HALF, x_pin + M2W / 2, y_out + PIN_HALF)
        p.port(L["out"], "metal2", x_pin - M2W / 2, y_out - PIN_HALF, x_pin + M2W / 2, y_out + PIN_HALF)
        if y_out - PIN_HALF < y_j + M2W / 2 + 1.0:
            raise ValueError(f"{NAME}: the {L['out']} pin reaches the {L['in']} pin")

        # VB: QI's base bar (on top, turned) up on Metal1 to a stack on the bias track.
        b_qi = QI.pbox("B")
        x_b = _cx(b_qi)
        p.rect("metal1", x_b - M1W / 2, b_qi[1], x_b + M1W / 2, BIAS_Y)
        p.stack(x_b, BIAS_Y, 1, 3)

        # ES/ESN: Metal2 from QI's emitter outwards, over the outer strip,
        # down to a Via1 on RS's upper end.
        e_qi, b_rs = QI.pbox("E"), RS.pbox("B")
        x_r = _cx(b_rs)
        y_e = _cy(e_qi)
        y_rb = _cy(b_rs)
        x_e = _cx(e_qi)
        p.rect("metal2", min(x_r, x_e) - M2W / 2, y_e - M2W / 2, max(x_r, x_e) + M2W / 2, y_e + M2W / 2)
        p.rect("metal2", x_r - M2W / 2, y_rb, x_r + M2W / 2, y_e)
        p.stack(x_r, y_rb, 1, 2)
        p.net_label(L["es"], "metal2", x_r, snap((y_rb + y_e) / 2))

        # VEE: RS's lower end down on Metal1 onto the end tie's VEE stack.
        a_rs = RS.pbox("A")
        x_t = tie_x[0] if s < 0 else tie_x[-1]
        p.rect("metal1", min(a_rs[0], x_t - PAD1 / 2), TAP_Y, max(a_rs[2], x_t + PAD1 / 2), a_rs[3])

    for name, pt in ((po.name, po.box) for po in p.ports if po.name in PIN_DIRECTIONS):
        if pt[0] < PIN_EDGE or pt[2] > W - PIN_EDGE:
            raise ValueError(f"{NAME}: {name} pin {pt} is within {PIN_EDGE} of a row edge")
    return p
