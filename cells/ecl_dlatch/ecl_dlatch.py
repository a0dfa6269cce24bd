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
The placement and the wiring but for the VB and TE wiring of the centre
column, the hold pair's crossing and the Q/QN lines are drawn by
etile/cell.py's series_gate_* functions, shared with ecl_mux2; the
dimensions not given here are its SG_* constants (PIN_FROM_MID above is
SG_PIN_FROM_MID, 0.70).
All positions follow from the PCells' bounding boxes and terminal shapes;
plan() raises ValueError naming what does not fit.
"""
from etile.cell import BIAS_Y, Plan, rppd_devices, snap
from etile.cell import (SG_M1W as M1W, SG_M2W as M2W, SG_M3W as M3W, SG_M23_GAP as M23_GAP, SG_OFF as OFF,
                        SG_PAD1 as PAD1, SG_PIN_EDGE as PIN_EDGE)
from etile.cell import (check_pin_edges, series_gate_frame, series_gate_leg, series_gate_output_riser,
                        series_gate_steering, series_gate_tail, series_gate_upper_base, series_gate_upper_collector,
                        series_gate_upper_pins)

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

# Dimensions (um) shared with ecl_mux2 are etile/cell.py's SG_* (imported
# above under their short names); the latch's own:
CA_DOWN = 2.00   # the lower of the two CA/CAN lines (Metal3) this far below the upper one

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
    # The rails, the bias track, every device in its column, the ties, the
    # pin tracks and the heights of the lines between and above the rows
    # (etile/cell.py's series_gate_frame, as ecl_mux2's).
    f = series_gate_frame(NAME, d, INST)
    p, xm, at, QT, P = f.p, f.xm, f.at, f.QT, f.P
    c1 = f.c[0]
    y_te, y_th, y_x = f.y_te, f.y_th, f.y_x
    # The hold device's collector (CA/CAN of the other side) leaves on Metal3 at
    # y_hcl[s]: the right one's just below its bar, the left one's CA_DOWN lower.
    y_hcl = {1: f.y_hc, -1: snap(f.y_hc - CA_DOWN)}
    if y_hcl[-1] - y_th < PAD1 + M23_GAP - 1e-6:
        raise ValueError(f"{NAME}: the lower CA/CAN line at y {y_hcl[-1]} is too close to the TH line at {y_th}")
    if y_hcl[1] - y_hcl[-1] < PAD1 + M23_GAP - 1e-6:
        raise ValueError(f"{NAME}: the CA/CAN lines at y {y_hcl[-1]} and {y_hcl[1]} are too close")

    # ---------------------------------------------------------------- centre column
    # RE's lower end to VEE; ET up the centre line on Metal4 (etile/cell.py).
    series_gate_tail(f)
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
    # the TD_SIDE clock device's collector (outer side) on it; TH: the Metal2
    # line from the hold pair's emitters, with the other clock device's
    # collector on it; the TE risers from the clock pair's emitters; CA/CAN:
    # each data device's collector up to its cascode's emitter (etile/cell.py).
    series_gate_steering(f, TD_SIDE, ("TD", "TH"), {s: LEG[s]["c"] for s in (-1, 1)})

    for s in (-1, 1):
        n, L = INST[s], LEG[s]
        # The hold device's collector (CA of the other side: the hold pair
        # is drawn crossed, so that each output reaches the hold base of its
        # own side) down on Metal1 (outer side) to a stack, a Metal3 line
        # across the centre line to a stack on the other side's CA riser.
        series_gate_upper_collector(f, s, y_hcl[s], -s)

        # Q/QN: Q2's collector up to Q1's emitter and on Metal3 up to this
        # leg's output line (etile/cell.py), which runs inward over this
        # side's hold device (a stack down to its base bar, on top) to the
        # pin stripe (a stack).
        x_y = series_gate_output_riser(f, s)
        x_pin = f.x_pins[s]
        p.rect("metal3", x_y, y_x - M3W / 2, x_pin, y_x + M3W / 2)
        series_gate_upper_base(f, s)
        p.stack(x_pin, y_x, 2, 3)

        # ON/OP and the VCC ties; the follower's VT, YC and NB; CLK/CLKN (the
        # pin stripe under RE, a Metal2 line to a Via1 under the clock
        # transistor, Metal1 up to its base bar) and D/DN (the pin above
        # CLK's on the same track, a Metal2 line under the clock transistor
        # to the data transistor's base bar): etile/cell.py.
        series_gate_leg(f, s, {**n, **L}, L["clk"], L["d"])

    # The output pin stripes: above the upper row, each at the inner end of
    # its output line, joined to it by the stack drawn above; every signal
    # pin PIN_EDGE or more from the row edges.
    series_gate_upper_pins(f, [(LEG[s]["out"], f.x_pins[s]) for s in (-1, 1)])
    check_pin_edges(p, PIN_DIRECTIONS, PIN_EDGE)
    return p
