"""ecl_mux2: series-gated 2:1 multiplexer with cascodes and FPD followers.

ecl_dlatch's circuit with its hold pair made a second data pair: two data
pairs on the upper level of a series gate share the cascodes and the load
resistors; a select pair under them on the lower level steers the tail
current to the D1 pair (S high, S above SN: Y = D1) or to the D0 pair (S
low: Y = D0). On each load node one self-biased feedback-controlled
pull-down emitter follower (the circuit of fpd_ef, "A Self-Biased
Feedback-Controlled Pull-Down Emitter Follower for High-Speed Low-Power
Bipolar Logic Circuits", section II).

Netlist, as cells/ecl_mux2/ecl_mux2.spice (every npn13G2 Nx = 1): ecl_dlatch's
(cells/ecl_dlatch/ecl_dlatch.py) with the clock pair made the select pair,
QS (C=T1, B=S) and QSN (C=T0, B=SN), both emitters on TE over the tail QT
(base VB, emitter ET, RE to VEE); its data pair made the D1 pair, QB
(C=CA, B=D1) and QBN (C=CAN, B=D1N), emitters on T1; its hold pair made the
D0 pair, QA (C=CA, B=D0) and QAN (C=CAN, B=D0N), emitters on T0; the
cascodes QCA/QCAN (bases on VCC, collectors ON/OP), the loads RLA/RLAN and
the two FPD followers (Q1, Q2, QD1, R1, R2 of each leg) as the latch's,
the follower on OP giving Y, the one on ON giving YN.

Ports, in .subckt order: D0 D0N D1 D1N S SN Y YN VCC VT VB VEE SUB.
  D0 .. YN      Metal2 vertical stripes (text and pin on 10/25, 10/2) on
                the first Metal2 track at least SG_PIN_FROM_MID (0.70)
                either side of the cell's centre line, the true leg left
                and the complement right (but YN left, Y right): each pair
                side by side, three tracks apart, a mirror image about the
                centre line (the template's pair: the sign-off's
                lef.stripes, etile/stripes.py), PIN_EDGE (etile/cell.py's
                SG_PIN_EDGE, 1.5) or more from the row edges. From the
                bottom up:
                S / SN under the tail's RE (where ecl_dlatch has CLK/CLKN);
                D1 / D1N above them, still below RE's top end (where
                ecl_dlatch has D/DN);
                YN / Y in the upper row, under QT's emitter strap (the
                PCell's Metal2, which spans both tracks), each joined by a
                Metal3 line to its follower's output (column 3, inner side);
                D0 / D0N above the upper row (where ecl_dlatch has QN/Q),
                each joined by a Metal3 line to the base bar of its side's
                upper column-1 device
  VCC, VEE      TopMetal1 rails on the top and bottom edge (126/25, 126/2)
  VT            Metal3 track at y 17.22 (30/25, 30/2)
  VB            the bias track, Metal3 at y 18.06 (Plan.bias()): QT's base
  SUB           the substrate: no metal label; ptap1 ties join it to VEE.

Layout (y up): ecl_dlatch's floor plan and most of its wiring, drawn by
the same functions of etile/cell.py (series_gate_frame and the other
series_gate_* functions), mirror-symmetric about the centre line x = W/2
in its devices but for the pin names and the wiring of T1/T0 (which
select device's collector feeds which data pair is set by T1_SIDE): the
left side holds QS, QA (base D0), QB (base D1), QCA, RLA and the follower
on ON (output YN), the right side their mirror images QSN, QAN (base D0N),
QBN (base D1N), QCAN, RLAN and the follower on OP (output Y). The D0 pair
is NOT crossed (no output feeds it, unlike ecl_dlatch's hold pair): each
D0 device's collector joins its own side's cascode emitter. Five columns on
each side of the centre column, npn13G2 columns 0.60 apart; the width is
the columns' extent with EDGE at each end, rounded up to an even number of
sites, read against the tile column at build time: 70.08 um (146 sites)
with the installed kit's PCells, as ecl_dlatch's (`python -m etile lef
ecl_mux2`, 2026-12-18). The columns, from the centre outward (lower row,
upper row): the centre column holds RE under QT (turned 180, base on top);
column 1 the select device under the D0 device (turned); column 2 the D1
device under the cascode (turned); column 3 the follower's Q2 under its
Q1; column 4 the diode QD1 under R1 and the load (bodies vertical); R2
outermost, vertical, through both rows. Left: QS, QA, QB, QCA, Q2N, Q1N,
QD1N, R1N, RLA, R2N; right: QSN, QAN, QBN, QCAN, Q2P, Q1P, QD1P, R1P, RLAN,
R2P.
ptap1 ties and VEE stacks along the bottom edge (five ties, the middle one
under RE); the lower row's boxes from y 1.70, the upper row 0.60 above them.
Every position follows from the PCells' boxes and terminals; plan() raises
ValueError naming what does not fit.
Wiring:
  ET    Metal4 up the centre line from RE's top end to QT's emitter;
  VB    QT's base bar up on Metal1 to a stack on the bias track;
  TE    QT's collector down on Metal1 to a Via1 on a Metal2 line between
        the rows (the lowest), joined by Metal2 risers to QS's and QSN's
        emitters (inner side);
  T1    a Metal3 line between the rows (above TE's) from QB's emitter to
        QBN's; the T1_SIDE select device's collector bar (QS's) up on
        Metal1 (outer side) to a stack on it;
  T0    a Metal2 line between the rows (above T1's) joined by Metal2
        risers down from QA's and QAN's emitters (inner side); the other
        select device's collector bar (QSN's) up on Metal1 to a Via1 on it;
  CA    Metal1 up from QB's collector (outer side) to a Via1, Metal2 up to
        QCA's emitter; QA's collector bar (bottom, turned) down on Metal1
        (outer side) to a stack and a short Metal3 line outward to a stack
        on that Metal2 riser. CAN: its mirror image;
  ON, OP, YCN, NBN, YCP, NBP, VT, VCC as in ecl_dlatch;
  YN    Q2N's collector up on Metal1 to a Via1, Metal2 up to Q1N's emitter,
        a stack and a Metal3 line at that height inward over QCA and QA to
        the YN pin track, Metal3 down it to a stack at the top of the YN
        stripe. Y: its mirror image on the right;
  D0    the pin stripe above the upper row near the centre line, a stack
        and a Metal3 line outward to a stack over QA (turned, base on top)
        and Metal1 down to its base bar. D0N: its mirror image (QAN);
  S     the pin stripe under RE, a Metal2 line under QS to a Via1 and
        Metal1 up to QS's base bar (inner side);
  D1    the pin above S's on the same track, a Metal2 line above S's
        (under QS) to a Via1 under QB and Metal1 up to QB's base bar.
Magic's extraction of this layout (make ecl_mux2, 2026-12-19; each net's
capacitance summed over every C line of ecl_mux2_pex.spice that names it):
Y 4.02 fF, YN 4.02 fF, T1 4.68 fF, T0 4.52 fF, TE 4.03 fF; by the same sum
ecl_dlatch's layout gives Q and QN 4.01 fF, TD 4.88 fF, TH 4.64 fF, TE
3.97 fF. The outputs' Metal3 lines to the centre tracks (about 21 um each)
cost about 1.9 fF a leg: with each output above its own follower, 89
tracks from its complement, the same sum gave 2.14 fF (2026-12-18).
"""
from etile.cell import BIAS_Y, Plan, box_cy, rppd_devices, snap
from etile.cell import (SG_M1W as M1W, SG_M2W as M2W, SG_M3W as M3W, SG_M23_GAP as M23_GAP, SG_OUT_PIN as OUT_PIN,
                        SG_PAD1 as PAD1, SG_PIN_EDGE as PIN_EDGE)
from etile.cell import (check_pin_edges, series_gate_frame, series_gate_leg, series_gate_output_stack,
                        series_gate_steering, series_gate_tail, series_gate_upper_base, series_gate_upper_collector,
                        series_gate_upper_pins)

NAME = "ecl_mux2"
PORTS = ["D0", "D0N", "D1", "D1N", "S", "SN", "Y", "YN", "VCC", "VT", "VB", "VEE", "SUB"]
LAYOUT_PORTS = ["D0", "D0N", "D1", "D1N", "S", "SN", "Y", "YN", "VCC", "VT", "VB", "VEE"]
PIN_DIRECTIONS = {"D0": "INPUT", "D0N": "INPUT", "D1": "INPUT", "D1N": "INPUT", "S": "INPUT", "SN": "INPUT",
                  "Y": "OUTPUT", "YN": "OUTPUT"}   # LEF

# The one sizing dict, one entry per device of the schematic. npn13G2 le/we
# stay 0.9u/0.07u (the only values the LVS deck knows); every npn13G2 is
# Nx = 1. The resistors are rppd.
SIZES = {
    "QT": {"Nx": 1},
    "QS": {"Nx": 1}, "QSN": {"Nx": 1},
    "QB": {"Nx": 1}, "QBN": {"Nx": 1},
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
# Every device is the size of its counterpart in ecl_dlatch
# (cells/ecl_dlatch/ecl_dlatch.py, whose SIZES block gives the reasoning):
# the select pair QS/QSN where the latch has its clock pair, the D1 pair
# QB/QBN where it has its data pair, the D0 pair QA/QAN where it has its
# hold pair. One tail serves the cell; the select pair steers all of it to
# one data pair, so each data pair and the loads switch the same current as
# the latch's (each npn13G2 of the pairs carries the whole tail, 2 mA at
# typ, when on: Nx = 1, inside the model's ic < 3 mA per emitter). The
# levels, the swing and the VCE of every npn13G2 at each corner are the
# cell's bench's (cells/ecl_mux2/ecl_mux2_bench.py), not stated here.


# Pin names of each side (-1 left, +1 right of the centre line).
LEG = {-1: {"d1": "D1", "d0": "D0", "s": "S", "out": "YN", "c": "CA", "l": "ON", "yc": "YCN", "nb": "NBN"},
       +1: {"d1": "D1N", "d0": "D0N", "s": "SN", "out": "Y", "c": "CAN", "l": "OP", "yc": "YCP", "nb": "NBP"}}
# Device instances of each side by role (etile/cell.py's SeriesFrame):
# select, D0 device, D1 device, cascode, follower, pull-down, diode, R1,
# load, R2.
INST = {-1: {"k": "QS", "h": "QA", "q": "QB", "qc": "QCA", "q1": "Q1N", "q2": "Q2N", "d1": "QD1N",
             "r1": "R1N", "rl": "RLA", "r2": "R2N"},
        +1: {"k": "QSN", "h": "QAN", "q": "QBN", "qc": "QCAN", "q1": "Q1P", "q2": "Q2P", "d1": "QD1P",
             "r1": "R1P", "rl": "RLAN", "r2": "R2P"}}
# The select polarity: the side of the select device whose collector is T1
# (the D1 pair's emitters); the other one's is T0 (the D0 pair's). -1: QS,
# whose base is the S pin, so that Y = D1 while S is high.
T1_SIDE = -1

OUT_LEN = OUT_PIN[0] + OUT_PIN[1]  # the Y/YN stripes: as long as the D0/D0N stripes


def devices(sizes=SIZES):
    return rppd_devices(sizes)     # etile/cell.py: Q... npn13G2, R... rppd, TAP ptap1


def plan(d, sizes=SIZES) -> Plan:
    # The rails, the bias track, every device in its column, the ties, the
    # pin tracks and the heights of the lines between and above the rows
    # (etile/cell.py's series_gate_frame, as ecl_dlatch's).
    f = series_gate_frame(NAME, d, INST)
    p, xm, QT = f.p, f.xm, f.QT
    y_te, y_x = f.y_te, f.y_x
    # RE's lower end to VEE; ET up the centre line on Metal4 (etile/cell.py).
    series_gate_tail(f)
    # VB: QT's base bar (on top, turned) up on Metal1 to a stack on the bias track.
    b_qt = QT.pbox("B")
    p.rect("metal1", xm - M1W / 2, b_qt[1], xm + M1W / 2, BIAS_Y)
    p.stack(xm, BIAS_Y, 1, 3)
    # TE: QT's collector bar (below, turned) down on Metal1 to a Via1 on the
    # TE line, a Metal2 line between the rows (the lowest), which alone joins
    # it to the select pair's emitter risers (drawn by series_gate_steering).
    p.rect("metal1", xm - M1W / 2, y_te, xm + M1W / 2, QT.pbox("C")[3])
    p.stack(xm, y_te, 1, 2)
    p.rect("metal2", f.x_in(-1) - M2W / 2, y_te - M2W / 2, f.x_in(1) + M2W / 2, y_te + M2W / 2)
    p.net_label("TE", "metal2", snap(xm - 2.0), y_te)

    # T1: the Metal3 line from the D1 pair's emitters, with the T1_SIDE
    # select device's collector on it; T0: the Metal2 line from the D0 pair's
    # emitters, with the other select device's collector on it; the TE
    # risers; CA/CAN: each D1 device's collector up to its cascode's emitter
    # (etile/cell.py).
    series_gate_steering(f, T1_SIDE, ("T1", "T0"), {s: LEG[s]["c"] for s in (-1, 1)})

    # The output pins Y/YN share the pin tracks x_pins with D0/D0N, below
    # QT: each pair side by side, three tracks apart, a mirror image about
    # the centre line. QT's emitter strap (the PCell's Metal2 over its
    # emitter) spans both pin tracks between the D0 stripes and the Y/YN
    # stripes. Each output's line runs inward on Metal3 at the height of its
    # follower's emitter stack (y_out), under the D0 line (y_x), and down its
    # pin track to a stack at the top of its stripe, which ends M23_GAP
    # below QT's strap and is OUT_LEN long, clear of the T0 line below it.
    qt_e = QT.pbox("E")                # QT's emitter strap, Metal2
    y_qte = box_cy(qt_e)
    out_box = {}
    for s in (-1, 1):
        x_y, y_out = series_gate_output_stack(f, s)
        x_pin = f.x_pins[s]
        hi = snap(qt_e[1] - M23_GAP)
        lo = snap(hi - OUT_LEN)
        y_st = snap(hi - PAD1 / 2)
        if lo - M23_GAP < f.y_th + M2W / 2 - 1e-6:
            raise ValueError(f"{NAME}: the {LEG[s]['out']} stripe (from y {lo}) reaches the T0 line at {f.y_th}")
        if abs(x_pin - xm) - PAD1 < M23_GAP - 1e-6 or abs(x_pin - xm) - M3W / 2 - PAD1 / 2 < M23_GAP - 1e-6:
            raise ValueError(f"{NAME}: the {LEG[s]['out']} line on x {x_pin} reaches QT's emitter stack at {y_qte}")
        if not y_st < y_out < y_x - PAD1 - M23_GAP:
            raise ValueError(f"{NAME}: the {LEG[s]['out']} line at y {y_out} is not between its stack at {y_st} "
                             f"and the D0 line at {y_x}")
        p.rect("metal3", x_y, y_out - M3W / 2, x_pin, y_out + M3W / 2)
        p.rect("metal3", x_pin - M3W / 2, y_st, x_pin + M3W / 2, y_out + M3W / 2)
        p.stack(x_pin, y_st, 2, 3)
        out_box[s] = (x_pin - M2W / 2, lo, x_pin + M2W / 2, hi)
    # The D0 devices' collectors leave on Metal3 just below their bars (y_hc),
    # above the T0 line.
    if f.y_hc - f.y_th < PAD1 + M23_GAP - 1e-6:
        raise ValueError(f"{NAME}: the CA/CAN links at y {f.y_hc} are too close to the T0 line at {f.y_th}")
    for s in (-1, 1):
        L = LEG[s]
        # CA/CAN: the D0 device's collector down to a stack, a short Metal3
        # line outward to this side's CA/CAN riser (not crossed).
        series_gate_upper_collector(f, s, f.y_hc, s)

        # D0/D0N: the pin stripe near the centre line (drawn below), a stack
        # and a Metal3 line outward to a stack over the D0 device, Metal1
        # down to its base bar (on top, turned).
        x_pin = f.x_pins[s]
        p.rect("metal3", x_pin, y_x - M3W / 2, series_gate_upper_base(f, s), y_x + M3W / 2)
        p.stack(x_pin, y_x, 2, 3)

        # ON/OP and the VCC ties; the follower's VT, YC and NB; S/SN (the pin
        # stripe under RE, to the select device's base bar) and D1/D1N (the
        # pin above it on the same track, to the D1 device's base bar):
        # etile/cell.py, as ecl_dlatch's.
        series_gate_leg(f, s, {**INST[s], **L}, L["s"], L["d1"])

    # The pin stripes: D0/D0N above the upper row (etile/cell.py), Y/YN
    # below QT on the same tracks; every signal pin PIN_EDGE or more from
    # the row edges.
    series_gate_upper_pins(f, [(LEG[s]["d0"], f.x_pins[s]) for s in (-1, 1)])
    for s in (-1, 1):
        p.rect("metal2", *out_box[s])
        p.port(LEG[s]["out"], "metal2", *out_box[s])
    check_pin_edges(p, PIN_DIRECTIONS, PIN_EDGE)
    return p
