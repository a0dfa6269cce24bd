"""Cell driver: a cell source file in, the cell's GDS, abutment array and extracted netlists out.

A cell is a folder cells/<name>/ holding its source <name>.py, which declares
  NAME, PORTS (subcircuit port order), SIZES (the one sizing dict),
  devices(sizes) -> {instance: etile.devices.Device},
  plan(devs: {instance: DeviceGds}, sizes) -> Plan,
its hand-written schematic <name>.spice and its bench <name>_bench.py (see
etile/sim.py); the flow needs nothing else for the next cell but its name
in the Makefile's CELLS.

build(name, run):
  1. devices.generate(): one GDS per distinct device (KLayout, SG13_dev PCells),
     every sub-cell named `<cell>__<name>` (devices.unique_name), so that no
     two library cells share a sub-cell name;
  2. the Plan is written as Magic Tcl: `gds readonly true`, `gds read` each
     device GDS, `getcell` each device at its place, paint the wiring, label
     the ports (Magic ports; in GDS text on <metal>/25 and pins on <metal>/2),
     `gds write` (no FIXED_BBOX: after `gds read` Magic wrote it at twice
     its size, so the outline is added in step 3 instead);
  3. prBoundary 189/0 (the template outline) is added to the GDS with the
     klayout module; the result is <run>/<name>.gds;
  4. the abutment array (extract.py is separate) is built from that GDS;
  5. extract.extract() reads the GDS back into Magic with `gds flatglob` on
     the cell's own sub-cells (`<cell>__*`), labels each npn13G2 with `Nx=<n>^`, and writes the
     parasitic and the LVS netlists.

Template (numbers in um; origin 0,0 at the lower left of every cell):
  row height         20.16 (etile.template.TEMPLATE.row_h; 42 x 0.48 = 48 x 0.42)
  cell width         a multiple of 0.48 (TEMPLATE.site_w)
  VEE rail           TopMetal1, 2.40 wide, centred on the bottom edge y = 0
                     (y -1.20 .. 1.20), full cell width
  VCC rail           TopMetal1, 2.40 wide, centred on the top edge y = 20.16
                     (y 18.96 .. 21.36), full cell width; rows are mirrored (MX)
                     in pairs so a VCC rail (and a VEE rail) is shared by two rows
  rail via stacks    Metal1..Metal5 and TopVia1 centred 0.55 inside the edge
                     (y 0.55 for VEE, 19.61 for VCC), tile 0.62
  VT track           Metal3, 0.50 wide, centred at y = 17.22 (41 x 0.42),
                     full cell width, so VT joins along a row
  bias track (VB)    Metal3, 0.50 wide, centred at y = 18.06 (43 x 0.42), full
                     cell width in every cell with a current source or the
                     bias reference (Plan.bias()); every other cell keeps the
                     band y 17.81 .. 18.31 free of Metal3 so that the block's
                     VB stripe can cross it (BIAS_BAND)
  signal pins        Metal2 vertical stripes 0.30 wide centred on Metal2
                     tracks x = 0.24 + k * 0.48, kept >= 1.5 from the row edges
  substrate ties     ptap1 0.78 x 0.78 at y 0.30 .. 1.08 along the VEE edge,
                     at both ends of the cell and evenly between, centres at
                     most TEMPLATE.tie_pitch (20) apart, each tied to the VEE
                     rail by its via stack; etile.ties judges the GDS
  device keep-out    device bounding boxes >= 0.60 from the left and right
                     edges and from each other
"""
from __future__ import annotations

import importlib.util
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import EtileError, cells_root
from . import devices as devmod
from . import magic
from .rundir import write_atomic
from .template import TEMPLATE, column_width

GRID = TEMPLATE.grid
VIA_TILE = {"via1": 0.29, "via2": 0.29, "via3": 0.29, "via4": 0.29, "via5": 0.62}
PAD = {1: 0.48, 2: 0.48, 3: 0.48, 4: 0.48, 5: 0.62}
# Magic layer names to GDS (layer, datatype) of the drawing, for readers of the GDS.
GDS_LAYER = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
             "metal5": (67, 0), "metal6": (126, 0)}
PR_BOUNDARY = (189, 0)

# Template positions (see the module docstring).
RAIL_W = 2.40
RAIL_STACK_IN = 0.55
VT_Y = 17.22
VT_W = 0.50
BIAS_Y = 18.06
BIAS_W = 0.50
BIAS_BAND = (BIAS_Y - BIAS_W / 2, BIAS_Y + BIAS_W / 2)
TAP_Y = 0.30
EDGE = 0.60


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


def snap_up(v: float, step: float) -> float:
    return round(math.ceil(round(v / step, 6)) * step, 4)


def track(x: float) -> float:
    """Nearest Metal2 track centre (0.24 + k * 0.48)."""
    w = TEMPLATE.site_w
    return round(round((x - w / 2) / w) * w + w / 2, 4)


# Magic orientation names; '90' is a clockwise quarter turn as in Magic (GDS R270).
ORIENT = {
    "0": lambda x, y: (x, y),
    "90": lambda x, y: (y, -x),
    "180": lambda x, y: (-x, -y),
    "270": lambda x, y: (-y, x),
}


def _tbox(b, orient, dx, dy):
    (x1, y1), (x2, y2) = ORIENT[orient](b[0], b[1]), ORIENT[orient](b[2], b[3])
    return (snap(min(x1, x2) + dx), snap(min(y1, y2) + dy), snap(max(x1, x2) + dx), snap(max(y1, y2) + dy))


def footprint(dev, orient="0"):
    """Bounding box of a device turned by orient, about its origin."""
    return _tbox(dev.bbox, orient, 0, 0)


@dataclass
class Placed:
    inst: str
    dev: devmod.DeviceGds
    x: float
    y: float
    orient: str = "0"

    def box(self, b):
        return _tbox(b, self.orient, self.x, self.y)

    @property
    def bbox(self):
        return self.box(self.dev.bbox)

    def pin(self, name):
        """(magic layer, absolute box) of a terminal."""
        layer, b = self.dev.pins[name]
        return layer, self.box(b)

    def pbox(self, name):
        return self.pin(name)[1]


@dataclass
class Rect:
    layer: str
    box: tuple


@dataclass
class Port:
    name: str
    layer: str
    box: tuple


@dataclass
class Plan:
    """Everything the Magic script draws for one cell (um)."""
    name: str
    width: float
    height: float
    places: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    nx_labels: list = field(default_factory=list)   # (x, y, Nx)
    net_labels: list = field(default_factory=list)  # (name, magic layer, x, y): extraction only

    def place(self, inst, dev, x, y, orient="0") -> Placed:
        p = Placed(inst, dev, snap(x), snap(y), orient)
        self.places.append(p)
        if dev.device.pcell == "npn13G2":
            e = p.box(dev.emitters[0])
            self.nx_labels.append((snap(e[2] + 0.15), snap((e[1] + e[3]) / 2), dev.device.param("Nx")))
        return p

    def rect(self, layer, x1, y1, x2, y2):
        b = (snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if b[0] == b[2] or b[1] == b[3]:
            raise EtileError(f"{self.name}: empty {layer} rectangle {b}")
        self.rects.append(Rect(layer, b))
        return b

    def square(self, layer, cx, cy, size):
        return self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def stack(self, cx, cy, lo: int, hi: int):
        """Metal pads lo..min(hi,5) and the vias from metal lo up to metal hi, centred at cx, cy."""
        for m in range(lo, min(hi, 5) + 1):
            self.square(f"metal{m}", cx, cy, PAD[m])
        for m in range(lo, hi):
            self.square(f"via{m}", cx, cy, VIA_TILE[f"via{m}"])

    def net_label(self, name, layer, x, y):
        """Name an internal net in the extracted netlists (not written to the GDS)."""
        self.net_labels.append((name, layer, snap(x), snap(y)))

    def port(self, name, layer, x1, y1, x2, y2):
        self.ports.append(Port(name, layer, (snap(x1), snap(y1), snap(x2), snap(y2))))

    # Template parts shared by every cell.
    def rails(self):
        w, h = self.width, self.height
        self.rect("metal6", 0, -RAIL_W / 2, w, RAIL_W / 2)
        self.rect("metal6", 0, h - RAIL_W / 2, w, h + RAIL_W / 2)
        self.rect("metal3", 0, VT_Y - VT_W / 2, w, VT_Y + VT_W / 2)
        self.port("VCC", "metal6", 0, h - RAIL_W / 2, w, h)
        self.port("VEE", "metal6", 0, 0, w, RAIL_W / 2)
        self.port("VT", "metal3", 0, VT_Y - VT_W / 2, w, VT_Y + VT_W / 2)

    def bias(self):
        """The bias track VB: Metal3 over the full cell width, a port (the
        cells with a current source, and bias_mirror, which drives it)."""
        self.rect("metal3", 0, BIAS_Y - BIAS_W / 2, self.width, BIAS_Y + BIAS_W / 2)
        self.port("VB", "metal3", 0, BIAS_Y - BIAS_W / 2, self.width, BIAS_Y + BIAS_W / 2)

    def vcc(self, cx):
        """A stack from Metal1 at cx up to the VCC rail."""
        self.stack(cx, self.height - RAIL_STACK_IN, 1, 6)
        return self.height - RAIL_STACK_IN

    def vee(self, cx):
        self.stack(cx, RAIL_STACK_IN, 1, 6)
        return RAIL_STACK_IN

    # Layout pieces that several cells draw alike.
    def ties_along_vee(self, tap) -> list[float]:
        """Substrate ties (the ptap1 `tap`, placed TAP1, TAP2, ...) along the
        VEE edge: at both ends, EDGE from the edges, and evenly between, at
        most TEMPLATE.tie_pitch apart; each with a VEE stack and its Metal1
        over the tie's terminal. Returns the ties' centres x, left to right.
        (etile.ties judges the built layout against the same rule.)"""
        span = self.width - 2 * EDGE - tap.width
        nt = max(2, math.ceil(span / TEMPLATE.tie_pitch) + 1)
        tie_x = []
        for i in range(nt):
            tx = EDGE + span * i / (nt - 1)
            t = self.place(f"TAP{i + 1}", tap, snap(tx - tap.bbox[0]), TAP_Y - tap.bbox[1])
            tb = t.pbox("T")
            cx = snap((tb[0] + tb[2]) / 2)
            self.vee(cx)
            self.rect("metal1", tb[0], tb[1], tb[2], tb[3])
            tie_x.append(cx)
        return tie_x

    def check_keepouts(self, gap: float):
        """Keep-outs of the devices placed so far: every device box `gap` or
        more from every other, and EDGE or more from the left and right
        edges; a ValueError naming the first box that is not."""
        boxes = [(pl.inst, pl.bbox) for pl in self.places]
        for i, (na, a) in enumerate(boxes):
            if a[0] < EDGE - 1e-6 or a[2] > self.width - EDGE + 1e-6:
                raise ValueError(f"{self.name}: {na}'s box {a} is inside an edge keep-out")
            for nb, b in boxes[i + 1:]:
                if a[0] < b[2] + gap - 1e-6 and b[0] < a[2] + gap - 1e-6 and \
                        a[1] < b[3] + gap - 1e-6 and b[1] < a[3] + gap - 1e-6:
                    raise ValueError(f"{self.name}: {na} and {nb} are closer than {gap}")


def npn(nx):
    """An npn13G2 of Nx emitters, le/we 0.9u/0.07u (the only values the LVS deck knows)."""
    return devmod.Device.of("npn13G2", Nx=int(nx), le="0.9u", we="0.07u")


def rppd_devices(sizes: dict) -> dict:
    """The devices of a cell whose SIZES name npn13G2s Q... ({"Nx": n}),
    rppd resistors R... and the ptap1 tie TAP (ecl_buf, ecl_dlatch,
    ecl_shift): {instance: Device}."""
    s = sizes
    out = {k: npn(v["Nx"]) for k, v in s.items() if k.startswith("Q")}
    out.update({k: devmod.Device.of("rppd", **v) for k, v in s.items() if k.startswith("R")})
    out["TAP"] = devmod.Device.of("ptap1", **s["TAP"])
    return out


def box_cx(b) -> float:
    """The centre x of box b (x1, y1, x2, y2), on the grid."""
    return snap((b[0] + b[2]) / 2)


def box_cy(b) -> float:
    """The centre y of box b (x1, y1, x2, y2), on the grid."""
    return snap((b[1] + b[3]) / 2)


def place_r1_and_load(p: Plan, s: int, r1, rl, names: dict, col_in: float, col_out: float,
                      l_lo: float, l_hi: float, r1_up: float) -> tuple[Placed, Placed]:
    """One leg's R1 (device r1) and load (rl) side by side in the upper row of
    one column, as ecl_buf and ecl_dlatch place them (s = -1 the left leg,
    +1 the right, its mirror image): R1 at the column's inner box edge
    col_in, its lower end r1_up above the collector-node line's top l_hi;
    the load at the outer box edge col_out, its lower end on the line
    (y l_lo..l_hi). names: the instance names "r1", "rl". Neither may reach
    the VT track (a ValueError naming it). Returns (R1, load) as placed."""
    oy1 = l_hi + r1_up - r1.pins["A"][1][1]
    ox1 = col_in - r1.bbox[0] if s > 0 else col_in - r1.bbox[2]
    placed = {"r1": p.place(names["r1"], r1, ox1, oy1)}
    a = rl.pins["A"][1]
    oyl = (l_lo + l_hi) / 2 - (a[1] + a[3]) / 2
    oxl = col_out - rl.bbox[2] if s > 0 else col_out - rl.bbox[0]
    placed["rl"] = p.place(names["rl"], rl, oxl, oyl)
    for k in ("r1", "rl"):
        if placed[k].bbox[3] > VT_Y - VT_W / 2 + 1e-6:
            raise ValueError(f"{p.name}: {names[k]}'s top {placed[k].bbox[3]} reaches the VT track")
    return placed["r1"], placed["rl"]


def cascode_load_wiring(p: Plan, s: int, qc: Placed, q1: Placed, r1: Placed, rl: Placed,
                        l_lo: float, l_hi: float, line: str):
    """One leg's collector node and VCC ties, as ecl_buf and ecl_dlatch draw
    them (s = -1 the left leg, +1 the right, its mirror image): one Metal1
    line (y l_lo..l_hi, net `line`) from the turned cascode qc's collector
    bar through the follower q1's base bar to the load rl's lower end; and
    Metal1 up to VCC stacks from qc's base (on top, turned) and from R1's
    (r1) and the load's top ends."""
    c_qc, a_rl = qc.pbox("C"), rl.pbox("A")
    x_from = c_qc[0] if s > 0 else c_qc[2]
    x_to = a_rl[2] if s > 0 else a_rl[0]
    p.rect("metal1", x_from, l_lo, x_to, l_hi)
    p.net_label(line, "metal1", box_cx(q1.pbox("B")), box_cy((0, l_lo, 0, l_hi)))
    for bx in (qc.pbox("B"), r1.pbox("B"), rl.pbox("B")):
        xv = box_cx(bx)
        yv = p.vcc(xv)
        p.rect("metal1", xv - 0.24, bx[1], xv + 0.24, yv)


def fpd_follower_wiring(p: Plan, s: int, q1: Placed, q2: Placed, d1: Placed, r1: Placed,
                        r2: Placed, x_vt: float, l_hi: float, names: dict, *,
                        m1w: float, m3w: float, m1_gap: float):
    """One FPD follower leg's wiring other than its output, as ecl_buf and
    ecl_dlatch draw it (the circuit of fpd_ef: follower q1, pull-down q2,
    diode d1, R1 r1 from VCC, R2 r2 to VT; s = -1 the left leg, +1 the
    right, its mirror image):
      VT   Metal3 up from q2's emitter at x_vt to the VT track; R2's top end
           (which must lie on the track) by a stack;
      YC   q1's collector bar round on Metal1 to R1's lower end (which must
           clear the collector-node line, top l_hi, by m1_gap), Metal3 down
           from there to the diode's collector bar; the diode's base joined
           to its collector on Metal1 at the outer side;
      NB   Metal3 below the lower row from q2's base through the diode's
           emitter to R2's lower end.
    names: the instance names "r1", "r2" (for errors) and the net names
    "l" (the collector-node line), "yc", "nb" (labels). m1w, m3w: the
    Metal1 and Metal3 line widths; a ValueError names what does not fit."""
    # VT: Q2's emitter (outer side) up on Metal3 to the VT track; R2's top end by a stack.
    p.stack(x_vt, box_cy(q2.pbox("E")), 2, 3)
    p.rect("metal3", x_vt - m3w / 2, box_cy(q2.pbox("E")), x_vt + m3w / 2, VT_Y)
    b_r2 = r2.pbox("B")
    if not (VT_Y - VT_W / 2 <= box_cy(b_r2) <= VT_Y + VT_W / 2):
        raise ValueError(f"{p.name}: {names['r2']}'s top end at y {box_cy(b_r2)} is off the VT track")
    p.stack(box_cx(b_r2), box_cy(b_r2), 1, 3)

    # YCP/YCN: Q1's collector bar round on Metal1 to R1's lower end; Metal3
    # down from there to the diode's collector bar.
    c_q1, a_r1 = q1.pbox("C"), r1.pbox("A")
    gap_x = snap((q1.bbox[2] + r1.bbox[0]) / 2) if s > 0 else snap((q1.bbox[0] + r1.bbox[2]) / 2)
    c_end = c_q1[2] if s > 0 else c_q1[0]
    p.rect("metal1", c_end - s * 0.1, c_q1[1], gap_x + s * m1w / 2, c_q1[3])
    p.rect("metal1", gap_x - m1w / 2, a_r1[1], gap_x + m1w / 2, c_q1[3])
    a_end = a_r1[0] if s > 0 else a_r1[2]
    p.rect("metal1", gap_x - s * m1w / 2, a_r1[1], a_end + s * 0.1, a_r1[3])
    if box_cy(a_r1) - 0.24 < l_hi + m1_gap - 1e-6:      # the stack's Metal1 pad below
        raise ValueError(f"{p.name}: {names['r1']}'s lower end is too close to the {names['l']} line")
    x_yc = box_cx(a_r1)
    p.stack(x_yc, box_cy(a_r1), 1, 3)
    c_d1 = d1.pbox("C")
    y_c = box_cy(c_d1)
    p.rect("metal3", x_yc - m3w / 2, y_c, x_yc + m3w / 2, box_cy(a_r1))
    p.stack(x_yc, y_c, 1, 3)
    d_end = c_d1[0] if s > 0 else c_d1[2]
    p.rect("metal1", x_yc, c_d1[1], d_end + s * 0.1, c_d1[3])
    p.net_label(names["yc"], "metal1", gap_x, box_cy((0, a_r1[1], 0, c_q1[3])))
    # The diode: base joined to collector on Metal1 at the outer side.
    b_d1 = d1.pbox("B")
    if s > 0:
        p.rect("metal1", c_d1[2] - 0.325, b_d1[1], c_d1[2], c_d1[3])
    else:
        p.rect("metal1", c_d1[0], b_d1[1], c_d1[0] + 0.325, c_d1[3])

    # NBP/NBN: Metal3 below the lower row from Q2's base through the diode's emitter to R2's lower end.
    a_r2 = r2.pbox("A")
    y_nb = box_cy(a_r2)
    x_r2 = box_cx(a_r2)
    p.stack(x_r2, y_nb, 1, 3)
    x_d = box_cx(d1.pbox("E"))
    p.stack(x_d, box_cy(d1.pbox("E")), 2, 3)
    p.rect("metal3", x_d - m3w / 2, y_nb, x_d + m3w / 2, box_cy(d1.pbox("E")))
    b_q2 = q2.pbox("B")
    x_b2 = box_cx(b_q2)
    p.rect("metal1", x_b2 - m1w / 2, y_nb, x_b2 + m1w / 2, b_q2[3])
    p.stack(x_b2, y_nb, 1, 3)
    p.rect("metal3", x_b2, y_nb - m3w / 2, x_r2, y_nb + m3w / 2)
    p.net_label(names["nb"], "metal3", snap((x_b2 + x_d) / 2), y_nb)


# ---------------------------------------------------------------- series-gated cells

# The two-row series-gated layout of ecl_dlatch and ecl_mux2 (their module
# docstrings give the floor plan): the tail QT over RE in the centre column,
# four npn columns and R2 on each side; two pairs on the upper level (one in
# the lower row's column 2, one in the upper row's column 1), a steering pair
# under them (the lower row's column 1). Dimensions in um.
SG_GAP = 0.60         # device bounding box to device bounding box
SG_Y_LOW = 1.70       # bottom of the lower row's bounding boxes
SG_PIN_FROM_MID = 0.70  # pin stripes: on the first Metal2 track this far or farther either side of the centre line
SG_LO_PIN_Y0 = 1.40   # bottom of the steering pair's pin stripes (CLK/CLKN, S/SN)
SG_LO_JOG_Y = 2.45    # the Metal2 line from such a pin to its transistor (the stripe's top end)
SG_Q_PIN_Y0 = 2.85    # bottom of the column-2 pair's pin stripes (D/DN, D1/D1N), above them on the same tracks
SG_Q_JOG_Y = 3.35     # the Metal2 line from such a pin to its transistor
SG_OFF = 0.48         # offset of a riser or stripe from a device's centre line
SG_VIA_UP = 0.35      # a Via1 this far beyond a collector bar (clear of the emitter's Metal2)
SG_TE_UP = 2.00       # the TE line this far above the lower row's npn origin
SG_TD_UP = 2.75       # the column-2 pair's emitter line (Metal3) this far above it
SG_TH_UP = 3.50       # the column-1 upper pair's emitter line (Metal2) this far above it
SG_X_UP = 0.55        # the lines above the upper row: this far above its top bars
SG_OUT_PIN = (0.60, 1.40)  # the pin stripes above the upper row reach this far below and above their line
SG_R1_UP = 0.40       # R1's lower end this far above the top of the ON/OP line
SG_M1W = 0.40
SG_PAD1 = PAD[1]      # Metal1 pad of a via stack
SG_M2W = 0.30
SG_M3W = 0.40
SG_M1_GAP = 0.30      # Metal1 to other Metal1 of another net (rule M1.b asks 0.18)
SG_M23_GAP = 0.21     # Metal2 (M2.b) and Metal3 (M3.b) space
SG_PIN_EDGE = 1.5     # signal pin stripes keep this far from the row edges


@dataclass
class SeriesFrame:
    """The placed devices and the line heights of a series-gated cell
    (series_gate_frame). P[s] holds side s's devices by role: "k" the
    steering device (lower row, column 1), "h" the upper row's column-1
    device (turned), "q" the lower row's column-2 device, "qc" the cascode
    (turned), "q1", "q2", "d1", "r1", "rl", "r2" the follower's and the
    load. c: the column centres' distances from the centre line xm."""
    p: Plan
    xm: float
    c: tuple
    nw: float
    QT: Placed
    RE: Placed
    P: dict
    x_pins: dict
    l_lo: float
    l_hi: float
    y_te: float
    y_td: float
    y_th: float
    y_hc: float
    y_x: float

    def at(self, s: int, dx: float) -> float:
        return snap(self.xm + s * dx)

    def x_in(self, s: int) -> float:
        """The inner side of side s's column-1 transistors."""
        return self.at(s, self.c[0] - SG_OFF)

    def x_out(self, s: int) -> float:
        """The outer side of side s's column-1 transistors."""
        return self.at(s, self.c[0] + SG_OFF)


def series_gate_frame(name: str, d: dict, inst: dict) -> SeriesFrame:
    """Plan, rails, bias track, every device, the ties and the heights of the
    lines of a series-gated cell (ecl_dlatch, ecl_mux2): d the devices'
    GDS by instance, inst[s] side s's instance names by role (SeriesFrame).
    The width is the columns' extent with EDGE at each end, rounded up to an
    even number of sites (the centre line between two Metal2 tracks, each
    pin pair a mirror image about it), read against the tile column; a
    ValueError names what does not fit."""
    H = TEMPLATE.row_h
    site = TEMPLATE.site_w
    tap = d["TAP"]
    qt = d["QT"]
    nw = max(d[i].width for i in d if i.startswith("Q"))
    r2w = max(d[inst[s]["r2"]].width for s in (-1, 1))

    # Column centres from the centre line: the centre column (QT, RE), then
    # four npn columns; column 4's upper row holds R1 and the load side by side.
    pitch = nw + SG_GAP
    c1, c2, c3, c4 = pitch, 2 * pitch, 3 * pitch, 4 * pitch
    for s in (-1, 1):
        r1, rl = d[inst[s]["r1"]], d[inst[s]["rl"]]
        if r1.width + SG_GAP + rl.width > nw:
            raise ValueError(f"{name}: R1 and the load ({r1.width} + {rl.width}) do not fit column 4 ({nw})")
    if d["RE"].width > nw:
        raise ValueError(f"{name}: RE ({d['RE'].width}) is wider than the centre column ({nw})")
    half = c4 + nw / 2 + SG_GAP + r2w + EDGE
    W = snap_up(max(2 * half, 2 * EDGE + 2 * tap.width + SG_GAP), 2 * site)
    column = column_width()
    if W > column + 1e-9:
        raise ValueError(f"{name}: width {W} is wider than the tile column ({column}, the kit's IO LEF)")
    xm = W / 2
    p = Plan(name, W, H)
    p.rails()
    p.bias()

    # Rows: the lower row's boxes from SG_Y_LOW; the upper row's npn origins
    # one SG_GAP above the lower row's boxes, for the turned devices (box lower).
    f180 = footprint(qt, "180")
    yl = snap(SG_Y_LOW - qt.bbox[1])
    yu = snap(yl + qt.bbox[3] + SG_GAP - f180[1])
    if yu + qt.bbox[3] > VT_Y + 1e-6:
        raise ValueError(f"{name}: the upper npn row's top {yu + qt.bbox[3]} is above the VT track at {VT_Y}")

    def at(s, dx):
        return snap(xm + s * dx)

    # Centre column: QT turned above, RE below.
    QT = p.place("QT", qt, xm, yu, "180")
    re_ = d["RE"]
    RE = p.place("RE", re_, xm - (re_.bbox[0] + re_.bbox[2]) / 2, SG_Y_LOW - re_.bbox[1])

    # The pin tracks: the first Metal2 track SG_PIN_FROM_MID or farther right
    # of the centre line, and its mirror image (also a track: W is a multiple
    # of two pitches), three tracks apart.
    k = math.ceil(round((xm + SG_PIN_FROM_MID - site / 2) / site, 6))
    x_pins = {1: snap(site / 2 + k * site)}
    x_pins[-1] = snap(W - x_pins[1])
    if track(x_pins[-1]) != x_pins[-1]:
        raise ValueError(f"{name}: the left pin x {x_pins[-1]} is off the Metal2 tracks")
    if abs(x_pins[1] - x_pins[-1] - 3 * site) > 1e-6:
        raise ValueError(f"{name}: the pin stripes at x {x_pins[-1]} and {x_pins[1]} are not three tracks apart")

    P = {}
    for s in (-1, 1):
        n = inst[s]
        q = P.setdefault(s, {})
        q["k"] = p.place(n["k"], d[n["k"]], at(s, c1), yl)
        q["h"] = p.place(n["h"], d[n["h"]], at(s, c1), yu, "180")
        q["q"] = p.place(n["q"], d[n["q"]], at(s, c2), yl)
        q["qc"] = p.place(n["qc"], d[n["qc"]], at(s, c2), yu, "180")
        q["q2"] = p.place(n["q2"], d[n["q2"]], at(s, c3), yl)
        q["q1"] = p.place(n["q1"], d[n["q1"]], at(s, c3), yu)
        q["d1"] = p.place(n["d1"], d[n["d1"]], at(s, c4), yl)
        # R2: vertical, its box SG_GAP outside column 4, from SG_Y_LOW.
        r2 = d[n["r2"]]
        inner = at(s, c4 + nw / 2 + SG_GAP)
        ox = inner - r2.bbox[0] if s > 0 else inner - r2.bbox[2]
        q["r2"] = p.place(n["r2"], r2, ox, SG_Y_LOW - r2.bbox[1])

    # The ON/OP line: the turned cascode's collector bar and the follower's base bar.
    c_qc = P[1]["qc"].pbox("C")
    b_q1 = P[1]["q1"].pbox("B")
    l_lo, l_hi = min(c_qc[1], b_q1[1]), max(c_qc[3], b_q1[3])
    for s in (-1, 1):
        n, q = inst[s], P[s]
        col_in, col_out = at(s, c4 - nw / 2), at(s, c4 + nw / 2)   # column 4's inner and outer box edges
        # R1 at the inner side of column 4, its lower end SG_R1_UP above the
        # line; the load at the outer side, its lower end on the line;
        # neither reaching the VT track.
        q["r1"], q["rl"] = place_r1_and_load(p, s, d[n["r1"]], d[n["rl"]], n, col_in, col_out, l_lo, l_hi,
                                             SG_R1_UP)

    # Keep-outs: every device box SG_GAP from the others and EDGE from the edges.
    p.check_keepouts(SG_GAP)
    # Substrate ties along the VEE edge: both ends and evenly between, at most
    # the template's tie pitch apart; each with a VEE stack.
    p.ties_along_vee(tap)

    # The heights of the lines between and above the rows, and what each must clear.
    y_te = snap(yl + SG_TE_UP)
    y_td = snap(yl + SG_TD_UP)
    y_th = snap(yl + SG_TH_UP)
    c_k = P[1]["k"].pbox("C")          # steering device's collector bar (top)
    c_h = P[1]["h"].pbox("C")          # upper column-1 device's collector bar (bottom, turned)
    e_h = P[1]["h"].pbox("E")
    b_h = P[1]["h"].pbox("B")          # its base bar (top, turned)
    y_hc = snap(c_h[1] - SG_VIA_UP)     # a stack just below that collector bar
    if y_hc + SG_PAD1 / 2 + SG_M23_GAP > e_h[1] + 1e-6:
        raise ValueError(f"{name}: the stack under {inst[1]['h']}'s collector reaches its emitter")
    if y_te - SG_PAD1 / 2 < c_k[3] + 1e-6:
        raise ValueError(f"{name}: the TE line at y {y_te} reaches the lower pair's collector bars")
    # (each line's via pads clear the next line's by SG_M23_GAP)
    for lo, hi, what in ((y_te, y_td, "TE and the column-2 pair's emitter"),
                         (y_td, y_th, "the two upper pairs' emitter")):
        if hi - lo < SG_PAD1 + SG_M23_GAP - 1e-6:
            raise ValueError(f"{name}: the {what} lines at y {lo} and {hi} are too close")
    top_bars = max(b_h[3], P[1]["q1"].pbox("C")[3], P[1]["qc"].pbox("B")[3])
    y_x = snap(top_bars + SG_X_UP)                    # the lines above the upper row
    if y_x - SG_PAD1 / 2 < top_bars + 0.05 - 1e-6 or y_x + SG_PAD1 / 2 + SG_M23_GAP > VT_Y - VT_W / 2 + 1e-6:
        raise ValueError(f"{name}: the lines at y {y_x} do not fit between the upper row and the VT track")
    return SeriesFrame(p, xm, (c1, c2, c3, c4), nw, QT, RE, P, x_pins, l_lo, l_hi, y_te, y_td, y_th, y_hc, y_x)


def series_gate_tail(f: SeriesFrame):
    """RE's lower end to VEE; ET on Metal4 up the centre line from RE's top
    end to QT's emitter (stacks at both ends), so that Metal3 may cross the
    centre line between the rows."""
    p, xm = f.p, f.xm
    a_re, b_re = f.RE.pbox("A"), f.RE.pbox("B")
    yv = p.vee(xm)
    p.rect("metal1", xm - 0.24, yv, xm + 0.24, a_re[3])
    y_et = box_cy(b_re)
    y_qe = box_cy(f.QT.pbox("E"))
    p.stack(xm, y_et, 1, 4)
    p.rect("metal4", xm - SG_M3W / 2, y_et, xm + SG_M3W / 2, y_qe)
    p.stack(xm, y_qe, 2, 4)
    p.net_label("ET", "metal4", xm, snap((y_et + y_qe) / 2))


def series_gate_steering(f: SeriesFrame, lo_side: int, nets: tuple[str, str], ca: dict):
    """The lines under the two upper pairs and the steering pair's wiring:
      nets[0]  a Metal3 line (y_td) from the column-2 pair's emitters (inner
               side, Metal3 risers from stacks), with the lo_side steering
               device's collector bar up on Metal1 (outer side) to a stack on it;
      nets[1]  a Metal2 line (y_th) joined by Metal2 risers down from the
               upper column-1 pair's emitters (turned, inner side), with the
               other steering device's collector bar up on Metal1 to a Via1 on it;
      TE       a Metal2 riser from each steering device's emitter (inner
               side) up to the TE line (drawn by the cell);
      ca[s]    the column-2 device's collector bar up on Metal1 (outer side)
               to a Via1, Metal2 up to the cascode's emitter (labelled ca[s]).
    The TE line and the upper column-1 pair's collectors are the cell's."""
    p, at, c1, c2 = f.p, f.at, f.c[0], f.c[1]
    x_qd = {s: at(s, c2 - SG_OFF) for s in (-1, 1)}
    p.rect("metal3", x_qd[-1] - SG_M3W / 2, f.y_td - SG_M3W / 2, x_qd[1] + SG_M3W / 2, f.y_td + SG_M3W / 2)
    p.net_label(nets[0], "metal3", snap(f.xm + 2.0), f.y_td)
    hi_side = -lo_side
    x_th = (min(f.x_in(-1), f.x_out(hi_side)), max(f.x_in(1), f.x_out(hi_side)))
    p.rect("metal2", x_th[0] - SG_M2W / 2, f.y_th - SG_M2W / 2, x_th[1] + SG_M2W / 2, f.y_th + SG_M2W / 2)
    p.net_label(nets[1], "metal2", snap(f.xm - 2.0), f.y_th)
    for s in (-1, 1):
        K, HQ, Q, QC = (f.P[s][r] for r in ("k", "h", "q", "qc"))
        x_in, x_out = f.x_in(s), f.x_out(s)
        # TE: from the steering device's emitter (Metal2) up to the TE line.
        p.rect("metal2", x_in - SG_M2W / 2, box_cy(K.pbox("E")), x_in + SG_M2W / 2, f.y_te)
        # The steering device's collector bar up on Metal1 (outer side) to
        # the Metal3 line (a stack) or the Metal2 line (a Via1).
        c_k = K.pbox("C")
        y_kc = f.y_td if s == lo_side else f.y_th
        p.rect("metal1", x_out - SG_PAD1 / 2, c_k[1], x_out + SG_PAD1 / 2, y_kc)
        p.stack(x_out, y_kc, 1, 3 if s == lo_side else 2)
        # The column-2 device's emitter up on Metal3 (inner side) to its line.
        y_qde = box_cy(Q.pbox("E"))
        p.stack(x_qd[s], y_qde, 2, 3)
        p.rect("metal3", x_qd[s] - SG_M3W / 2, y_qde, x_qd[s] + SG_M3W / 2, f.y_td)
        # The upper column-1 device's emitter (turned) down on Metal2 (inner side) to its line.
        p.rect("metal2", x_in - SG_M2W / 2, f.y_th, x_in + SG_M2W / 2, box_cy(HQ.pbox("E")))
        # CA/CAN: the column-2 device's collector bar up on Metal1 (outer
        # side) to a Via1, Metal2 up to the cascode's emitter.
        c_q = Q.pbox("C")
        x_ca = at(s, c2 + SG_OFF)
        y_v = snap(c_q[3] + SG_VIA_UP)
        p.rect("metal1", x_ca - SG_PAD1 / 2, c_q[1], x_ca + SG_PAD1 / 2, y_v)   # as wide as the Via1 pad: no notch
        p.stack(x_ca, y_v, 1, 2)
        p.rect("metal2", x_ca - SG_M2W / 2, y_v, x_ca + SG_M2W / 2, box_cy(QC.pbox("E")))
        p.net_label(ca[s], "metal2", x_ca, snap(y_v + 1.0))


def series_gate_upper_collector(f: SeriesFrame, s: int, y: float, to_side: int):
    """Side s's upper column-1 device's collector bar (bottom, turned) down on
    Metal1 (outer side) to a stack at y, a Metal3 line to a stack on side
    to_side's CA/CAN riser (series_gate_steering): to_side = -s crosses the
    centre line (ecl_dlatch's hold pair), to_side = s stays on its side
    (ecl_mux2's D0 pair)."""
    p, x_out = f.p, f.x_out(s)
    c_h = f.P[s]["h"].pbox("C")
    p.rect("metal1", x_out - SG_PAD1 / 2, y, x_out + SG_PAD1 / 2, c_h[3])
    p.stack(x_out, y, 1, 3)
    x_ca = f.at(to_side, f.c[1] + SG_OFF)
    p.rect("metal3", x_out, y - SG_M3W / 2, x_ca, y + SG_M3W / 2)
    p.stack(x_ca, y, 2, 3)


def series_gate_output_stack(f: SeriesFrame, s: int) -> tuple[float, float]:
    """Side s's follower output: Q2's collector bar up on Metal1 (inner side)
    to a Via1, Metal2 up to Q1's emitter and a stack to Metal3 there.
    Returns the stack's (x, y)."""
    p, Q1, Q2 = f.p, f.P[s]["q1"], f.P[s]["q2"]
    c_q2 = Q2.pbox("C")
    x_y = f.at(s, f.c[2] - SG_OFF)
    y_v2 = snap(c_q2[3] + SG_VIA_UP)
    p.rect("metal1", x_y - SG_PAD1 / 2, c_q2[1], x_y + SG_PAD1 / 2, y_v2)   # as wide as the Via1 pad: no notch
    p.stack(x_y, y_v2, 1, 2)
    y_q1e = box_cy(Q1.pbox("E"))
    p.rect("metal2", x_y - SG_M2W / 2, y_v2, x_y + SG_M2W / 2, y_q1e)
    p.stack(x_y, y_q1e, 2, 3)
    return x_y, y_q1e


def series_gate_output_riser(f: SeriesFrame, s: int) -> float:
    """Side s's follower output (series_gate_output_stack) and Metal3 up
    from its stack to the line height y_x above the upper row. Returns the
    riser's x."""
    x_y, y_q1e = series_gate_output_stack(f, s)
    f.p.rect("metal3", x_y - SG_M3W / 2, y_q1e, x_y + SG_M3W / 2, f.y_x)
    return x_y


def series_gate_upper_base(f: SeriesFrame, s: int):
    """Side s's upper column-1 device's base bar (on top, turned) up on
    Metal1 to a stack on the line at y_x above the upper row."""
    x_hb = f.at(s, f.c[0])
    b_hb = f.P[s]["h"].pbox("B")
    f.p.stack(x_hb, f.y_x, 1, 3)
    f.p.rect("metal1", x_hb - SG_M1W / 2, b_hb[1], x_hb + SG_M1W / 2, f.y_x)
    return x_hb


def series_gate_lower_pins(f: SeriesFrame, s: int, lo_pin: str, q_pin: str):
    """Side s's two input pins under the rows, on the pin track x_pins[s]:
      lo_pin  the stripe under RE, a Metal2 line under the steering device
              to a Via1 (inner side), Metal1 up to its base bar;
      q_pin   the stripe above it on the same track (still below RE's top
              end and its ET stack), a Metal2 line under the steering device
              to a Via1 under the column-2 device (inner side), Metal1 up to
              its base bar."""
    p, K, Q = f.p, f.P[s]["k"], f.P[s]["q"]
    x_pin, x_in = f.x_pins[s], f.x_in(s)
    b_k = K.pbox("B")
    if SG_LO_JOG_Y + SG_PAD1 / 2 > b_k[1] + 1e-6:
        raise ValueError(f"{p.name}: the Via1 of the {lo_pin} jog at y {SG_LO_JOG_Y} is not below {K.inst}'s base bar")
    p.rect("metal2", x_pin - SG_M2W / 2, SG_LO_PIN_Y0, x_pin + SG_M2W / 2, SG_LO_JOG_Y + SG_M2W / 2)
    p.rect("metal2", x_pin, SG_LO_JOG_Y - SG_M2W / 2, x_in, SG_LO_JOG_Y + SG_M2W / 2)
    p.stack(x_in, SG_LO_JOG_Y, 1, 2)
    p.rect("metal1", x_in - SG_M1W / 2, SG_LO_JOG_Y, x_in + SG_M1W / 2, b_k[3])
    p.port(lo_pin, "metal2", x_pin - SG_M2W / 2, SG_LO_PIN_Y0, x_pin + SG_M2W / 2, SG_LO_JOG_Y + SG_M2W / 2)

    b_q = Q.pbox("B")
    x_qd = f.at(s, f.c[1] - SG_OFF)
    d_top = snap(box_cy(f.RE.pbox("B")) - SG_PAD1 / 2 - SG_M23_GAP)
    if SG_Q_PIN_Y0 < SG_LO_JOG_Y + SG_M2W / 2 + SG_M23_GAP - 1e-6 \
            or SG_Q_JOG_Y - SG_M2W / 2 < SG_LO_JOG_Y + SG_PAD1 / 2 + SG_M23_GAP - 1e-6 \
            or SG_Q_JOG_Y + SG_M2W / 2 > d_top + 1e-6:
        raise ValueError(f"{p.name}: the {q_pin} stripe (y {SG_Q_PIN_Y0}..{d_top}) does not fit between "
                         f"the {lo_pin} jog and RE's top end")
    if SG_Q_JOG_Y + SG_PAD1 / 2 + SG_M23_GAP > K.pbox("E")[1] + 1e-6:
        raise ValueError(f"{p.name}: the {q_pin} jog at y {SG_Q_JOG_Y} reaches {K.inst}'s emitter")
    p.rect("metal2", x_pin - SG_M2W / 2, SG_Q_PIN_Y0, x_pin + SG_M2W / 2, d_top)
    p.rect("metal2", x_pin, SG_Q_JOG_Y - SG_M2W / 2, x_qd, SG_Q_JOG_Y + SG_M2W / 2)
    p.stack(x_qd, SG_Q_JOG_Y, 1, 2)
    p.rect("metal1", x_qd - SG_M1W / 2, SG_Q_JOG_Y, x_qd + SG_M1W / 2, b_q[3])
    p.port(q_pin, "metal2", x_pin - SG_M2W / 2, SG_Q_PIN_Y0, x_pin + SG_M2W / 2, d_top)


def series_gate_leg(f: SeriesFrame, s: int, names: dict, lo_pin: str, q_pin: str):
    """Side s's wiring that the series-gated cells draw alike beyond the
    steering: the collector node and the VCC ties (cascode_load_wiring),
    the follower other than its output (fpd_follower_wiring, its VT riser at
    column 3's outer side) and the two input pins under the rows
    (series_gate_lower_pins). names: side s's instance names and the net
    names "l", "yc", "nb"."""
    q = f.P[s]
    cascode_load_wiring(f.p, s, q["qc"], q["q1"], q["r1"], q["rl"], f.l_lo, f.l_hi, names["l"])
    fpd_follower_wiring(f.p, s, q["q1"], q["q2"], q["d1"], q["r1"], q["r2"], f.at(s, f.c[2] + SG_OFF), f.l_hi,
                        names, m1w=SG_M1W, m3w=SG_M3W, m1_gap=SG_M1_GAP)
    series_gate_lower_pins(f, s, lo_pin, q_pin)


def series_gate_upper_pins(f: SeriesFrame, pins: list[tuple[str, float]]):
    """Pin stripes above the upper row (Metal2, SG_OUT_PIN below and above
    the line height y_x), one per (name, x), each joined by the cell's stack
    to its line; then every signal pin of the cell checked SG_PIN_EDGE or
    more from the row edges."""
    p = f.p
    o_lo = snap(f.y_x - SG_OUT_PIN[0])
    o_hi = snap(f.y_x + SG_OUT_PIN[1])
    if o_lo < f.QT.pbox("E")[3] + SG_M23_GAP - 1e-6:
        raise ValueError(f"{p.name}: the pin stripes above the upper row (from y {o_lo}) reach QT's emitter")
    if o_hi + SG_M23_GAP > BIAS_Y - SG_PAD1 / 2 + 1e-6:
        raise ValueError(f"{p.name}: the pin stripes above the upper row (to y {o_hi}) reach the VB stack")
    for name, x in pins:
        p.rect("metal2", x - SG_M2W / 2, o_lo, x + SG_M2W / 2, o_hi)
        p.port(name, "metal2", x - SG_M2W / 2, o_lo, x + SG_M2W / 2, o_hi)


def check_pin_edges(p: Plan, names, edge: float = SG_PIN_EDGE):
    """Every port of p named in `names` `edge` or more from the row edges (a ValueError naming the first)."""
    for po in p.ports:
        if po.name in names and (po.box[0] < edge or po.box[2] > p.width - edge):
            raise ValueError(f"{p.name}: {po.name} pin {po.box} is within {edge} of a row edge")


# ---------------------------------------------------------------- cell modules

def load_module(path: Path, modname: str, names, what: str):
    """A Python file of a cell's folder as a module that must define `names`.
    A missing file names its folder; a Python error while the file runs (a
    SyntaxError, a NameError at module level, ...) is an error naming the file
    and its line, not the flow's frames."""
    from .cli import shown, source_error
    path = Path(path)
    if not path.is_file():
        if path.parent.is_dir():
            raise EtileError(f"{shown(path.parent)} has no {path.name}: {what} not found")
        raise EtileError(f"{what} not found: {path} (no folder {shown(path.parent)})")
    spec = importlib.util.spec_from_file_location(modname, path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except EtileError:
        raise
    except Exception as e:
        line = source_error(e, lambda f: bool(f) and Path(f).resolve() == path.resolve())
        if line is None:
            raise
        raise EtileError(f"{what} {line}") from e
    missing = [a for a in names if not hasattr(mod, a)]
    if missing:
        raise EtileError(f"{what} {path} does not define {missing}")
    return mod


def load_cell(name: str, root: Path | None = None):
    return load_module(Path(root or cells_root()) / name / f"{name}.py", f"etile_cell_{name}",
                       ("NAME", "PORTS", "SIZES", "devices", "plan"), "cell source")


# ---------------------------------------------------------------- Magic script

def _um(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".") + "um"


def _box(b) -> str:
    return "box " + " ".join(_um(v) for v in b)


ORIENT_TCL = {"0": "", "90": " 90", "180": " 180", "270": " 270"}


def magic_build_tcl(plan: Plan, gds_out: Path) -> str:
    lines = [f"# {plan.name}: written by etile.cell from cells/{plan.name}/{plan.name}.py",
             "gds readonly true"]
    seen = []
    for p in plan.places:
        if p.dev.gds not in seen:
            seen.append(p.dev.gds)
            lines.append(f"gds read {p.dev.gds}")
    lines.append(f"load {plan.name} -silent")
    lines.append("box 0 0 0 0")
    for p in plan.places:
        lines.append(f"getcell {p.dev.cell}{ORIENT_TCL[p.orient]} child 0 0 parent {_um(p.x)} {_um(p.y)}")
        lines.append(f"identify {p.inst}")
    lines.append("select clear")
    for r in plan.rects:
        lines.append(f"{_box(r.box)}\npaint {r.layer}")
    for i, port in enumerate(plan.ports, 1):
        lines.append(f"{_box(port.box)}\nlabel {port.name} c {port.layer}\nport make {i}")
    lines.append(f"gds write {gds_out}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- GDS post steps

def read_gds(gds: Path) -> kdb.Layout:
    """The layout of gds; a missing or unreadable file is an error naming it."""
    gds = Path(gds)
    if not gds.is_file():
        raise EtileError(f"GDS not found: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise EtileError(f"{gds} is not a GDS KLayout can read: {str(e).splitlines()[0]}") from e
    return ly


def read_top(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout of gds and its cell top; a missing, unreadable file or cell is an error naming it."""
    ly = read_gds(gds)
    cell = ly.cell(top)
    if cell is None:
        raise EtileError(f"{gds} has no cell {top}")
    return ly, cell


def add_boundary(src: Path, dst: Path, top: str, width: float, height: float) -> Path:
    """Copy src to dst with the template outline on prBoundary 189/0 in top."""
    ly, cell = read_top(src, top)
    li = ly.layer(*PR_BOUNDARY)
    cell.shapes(li).insert(kdb.DBox(0, 0, width, height))
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(dst), opt)
    return dst


def array_rows(top: str, cols: int = 3, rows: int = 2) -> list[list[str]]:
    """The cells of the cell's abutment array, per row (lowest first), left to right."""
    return [[top] * cols for _ in range(rows)]


def pair_rows(top_a: str, top_b: str) -> list[list[str]]:
    """The cells of the pair array of a and b, per row (lowest first), left to right."""
    return [[top_a, top_b, top_a], [top_b, top_a, top_b]]


def _place_rows(ly: kdb.Layout, arr: kdb.Cell, rows: list[list[str]], height: float,
                width: dict[str, float]) -> None:
    """Insert the rows of cells into arr side by side, each row on the one below
    it, odd rows mirrored (MX) so that two rows share a rail."""
    for r, row in enumerate(rows):
        x = 0.0
        for name in row:
            if r % 2 == 0:
                t = kdb.DCplxTrans(1, 0, False, x, r * height)
            else:
                t = kdb.DCplxTrans(1, 0, True, x, (r + 1) * height)
            arr.insert(kdb.DCellInstArray(ly.cell(name).cell_index(), t))
            x += width[name]


def build_array(gds: Path, top: str, width: float, height: float, out: Path,
                cols: int = 3, rows: int = 2) -> tuple[Path, str]:
    """cols cells side by side, rows rows; odd rows mirrored (MX) so rails are
    shared (array_rows). etile.abut judges whether they abut."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise EtileError(f"{gds} has no cell {top}")
    name = f"{top}_array"
    arr = ly.create_cell(name)
    _place_rows(ly, arr, array_rows(top, cols, rows), height, {top: width})
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return out, name


def outline(ly: kdb.Layout, cell: kdb.Cell) -> kdb.DBox:
    """The cell's template outline: the bounding box of its prBoundary shapes."""
    li = ly.find_layer(*PR_BOUNDARY)
    box = cell.dbbox_per_layer(li) if li is not None else kdb.DBox()
    if box.empty():
        raise EtileError(f"cell {cell.name} has no outline on prBoundary {PR_BOUNDARY}")
    return box


def build_pair_array(gds_a: Path, top_a: str, gds_b: Path, top_b: str, out: Path) -> tuple[Path, str]:
    """Two cells abutting in both orders: row 0 holds a b a, row 1 (mirrored,
    MX, so the rails are shared) b a b (pair_rows; etile.abut judges whether
    they abut). Cell b's GDS is read into a's layout as it is, as a block's
    merge reads the cells' GDS; a cell name the two share is an error (the
    read would overlay both cells' contents into one cell: library cells
    name their sub-cells after themselves)."""
    ly, ca = read_top(gds_a, top_a)
    if top_b == top_a:
        raise EtileError(f"pair array of {top_a} with itself")
    _, cb_alone = read_top(gds_b, top_b)
    shared = sorted({c.name for c in ly.each_cell()} & {c.name for c in cb_alone.layout().each_cell()})
    if shared:
        raise EtileError(f"{gds_a} and {gds_b} share cell names {shared}: reading both into one "
                         "layout would overlay them")
    ly.read(str(gds_b))
    cb = ly.cell(top_b)
    wa, wb = outline(ly, ca).width(), outline(ly, cb).width()
    h = outline(ly, ca).height()
    if abs(outline(ly, cb).height() - h) > 1e-6:
        raise EtileError(f"{top_a} and {top_b} differ in height")
    name = f"{top_a}_{top_b}_abut"
    arr = ly.create_cell(name)
    _place_rows(ly, arr, pair_rows(top_a, top_b), h, {top_a: wa, top_b: wb})
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return Path(out), name


def foreign_subcells(gds: Path, top: str) -> list[str]:
    """The cells of a library cell's GDS, other than `top`, whose names are not
    `<top>__...` (etile.devices.unique_name): each could clash with another
    library cell's in a merge."""
    ly, _ = read_top(gds, top)
    return sorted(c.name for c in ly.each_cell()
                  if c.name != top and not c.name.startswith(top + devmod.SEP))


def _flat(ly: kdb.Layout, cell: kdb.Cell, ln: int, dt: int):
    """Cell's shapes on layer ln/dt through every level, flat, in nm: (region, sorted texts)."""
    li = ly.find_layer(ln, dt)
    if li is None:
        return kdb.Region(), []
    scale = kdb.ICplxTrans(ly.dbu / 0.001)
    region = kdb.Region(cell.begin_shapes_rec(li)).transformed(scale)
    texts = sorted((t.string, t.x, t.y) for t in kdb.Texts(cell.begin_shapes_rec(li)).transformed(scale).each())
    return region, texts


def merge_problems(gds_tops: list[tuple[Path, str]]) -> list[str]:
    """Read every GDS into one layout with KLayout's default cell conflict
    handling (as a block's merge does), place one of each top cell, and
    compare each placed cell, flattened, with its own GDS read alone and
    flattened, on every layer (XOR). Returns one line per cell that differs
    (a shared sub-cell name overlays two cells' contents)."""
    merged = kdb.Layout()
    for gds, _ in gds_tops:
        if not Path(gds).is_file():
            raise EtileError(f"GDS not found: {gds}")
        try:
            merged.read(str(gds))
        except RuntimeError as e:
            raise EtileError(f"{gds} is not a GDS KLayout can read: {str(e).splitlines()[0]}") from e
    block = merged.create_cell("etile_merge_block")
    x = 0.0
    for gds, top in gds_tops:
        c = merged.cell(top)
        if c is None:
            raise EtileError(f"{gds} has no cell {top}")
        block.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x, 0)))
        x += c.dbbox().width() + 10.0
    probs = []
    for gds, top in gds_tops:
        alone, ca = read_top(gds, top)
        cm = merged.cell(top)
        layers = {(i.layer, i.datatype) for i in merged.layer_infos()} | \
                 {(i.layer, i.datatype) for i in alone.layer_infos()}
        bad = []
        for ln, dt in sorted(layers):
            (ra, ta), (rb, tb) = _flat(merged, cm, ln, dt), _flat(alone, ca, ln, dt)
            if not (ra ^ rb).is_empty() or ta != tb:
                bad.append(f"{ln}/{dt}")
        if bad:
            probs.append(f"{top} placed in the merged layout differs from {gds} on layers {', '.join(bad)}")
    return probs


def bias_band_problems(gds: Path, top: str, ports) -> list[str]:
    """The template's bias band (BIAS_BAND, full cell width) on Metal3 of a
    built cell: a cell with the VB port has exactly the VB track there, one
    full-width shape; any other cell has no Metal3 in the band at all."""
    ly, cell = read_top(gds, top)
    box = outline(ly, cell)
    li = ly.find_layer(*GDS_LAYER["metal3"])
    m3 = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
    dbu = ly.dbu
    band = kdb.Region(kdb.Box(round(box.left / dbu), round(BIAS_BAND[0] / dbu),
                              round(box.right / dbu), round(BIAS_BAND[1] / dbu)))
    inside = (m3 & band).merged()
    if "VB" in list(ports):
        gap = band - inside
        if not gap.is_empty():
            return [f"{top}: the VB track leaves {gap.area() * dbu * dbu:.4f} um2 of the bias band "
                    f"y {BIAS_BAND[0]}..{BIAS_BAND[1]} open"]
        return []
    if not inside.is_empty():
        b = inside.bbox()
        return [f"{top}: Metal3 in the bias band y {BIAS_BAND[0]}..{BIAS_BAND[1]} at x "
                f"{b.left * dbu:.3f}..{b.right * dbu:.3f} (a cell without VB keeps it free)"]
    return []


# ---------------------------------------------------------------- build

def make_plan(name: str, run: Path, sizes: dict | None = None, root: Path | None = None):
    mod = load_cell(name, root)
    sizes = sizes if sizes is not None else mod.SIZES
    insts = mod.devices(sizes)
    gds = devmod.generate(insts.values(), run, owner=mod.NAME)
    by_inst = {i: gds[d.key] for i, d in insts.items()}
    try:
        plan = mod.plan(by_inst, sizes)
    except ValueError as e:            # a cell source refuses its own sizes (an overlap, a keep-out)
        raise EtileError(f"cell source {cells_root() / name / (name + '.py')} (or its copy): {e}") from e
    if plan.name != mod.NAME:
        raise EtileError(f"cell {name}: plan named {plan.name}")
    if abs(plan.width / TEMPLATE.site_w - round(plan.width / TEMPLATE.site_w)) > 1e-6:
        raise EtileError(f"cell {name}: width {plan.width} is not a multiple of {TEMPLATE.site_w}")
    return mod, plan


def write_layout(plan: Plan, run: Path, rc: Path) -> Path:
    """Magic build run for plan; returns <run>/<name>.gds with prBoundary 189/0."""
    run = Path(run).resolve()
    raw = run / f"{plan.name}_magic.gds"
    script = write_atomic(run / f"{plan.name}_build.tcl", magic.wrap_script(magic_build_tcl(plan, raw)))
    magic.run(script, rc, cwd=run)
    if not raw.is_file():
        raise EtileError(f"magic wrote no {raw}")
    return add_boundary(raw, run / f"{plan.name}.gds", plan.name, plan.width, plan.height)


def build(name: str, run: Path, sizes: dict | None = None, root: Path | None = None) -> dict:
    """Layout, abutment array and extraction of cell `name` in run folder `run`
    (from cells/<name>/<name>.py, or from <root>/<name>/<name>.py: a copy)."""
    from . import extract
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    mod, plan = make_plan(name, run, sizes, root)
    rc = magic.setup(run)
    gds = write_layout(plan, run, rc)
    array_gds, array_top = build_array(gds, plan.name, plan.width, plan.height, run / f"{plan.name}_array.gds")
    ext = extract.extract(gds, plan, run, rc, ports=mod.PORTS)
    return {"gds": gds, "top": plan.name, "array_gds": array_gds, "array_top": array_top,
            "ext_spice": ext["pex"], "lvs_spice": ext["lvs"], "plan": plan, "magicrc": rc,
            "width": plan.width, "height": plan.height}
