"""Where the lower logic level L3 is made: the library's choice against the ways it was chosen over.

    python cells/ecl_shift/ecl_shift_levels.py [--out DIR] [--jobs N] [--corners typ,slow] [--variants ...]

The clock inputs of a series-gated cell (ecl_dlatch's CLK/CLKN) sit one VBE
below the follower level L2 (README, "Logic levels"). Each variant below makes
that shift between the L2 outputs of a driving ecl_buf and the clock pins of
FANOUTS latches (cells/ecl_dlatch/ecl_dlatch.spice, every one on the same
clock and data nets); all hand-written schematics, kit models, typ and slow
(etile.sim.corner and rails), bias_mirror's schematic on VB:

  diode      the library's choice, cells/ecl_shift/ecl_shift.spice as it is
             (the SG13G2 toolchain notes' way (b), in a cell of its own): on
             each leg a diode-connected npn13G2 from the L2 output down to the
             clock net and an npn13G2 sink on VB with RS (about 0.67 mA);
  diode_low  the same with RS twice as long (about half the sink current):
             a higher L3 and more headroom for the latch's tail;
  resistor   the notes' way (c): the diode replaced by an rppd drop
             (RD, w 1u l 3.5u, about 0.65 V) over the drawn sink;
  follower   the notes' way (a): the shift inside each clocked cell, an
             npn13G2 follower per clock leg (collector on VCC, base on the L2
             clock, emitter on the latch's clock pin) over the drawn sink,
             one pair per latch.

The variants other than diode are derived from ecl_shift's parsed device
lines (etile.netlist.parse) by their connections; the follower variant adds
one follower per leg.

One ngspice run per variant, corner and fan-out, in a run folder of its own
(build/l3-<variant>-<corner>-fo<n>): first `op` with CLK high and D high (the
latch transparent), then a transient: the clock at half of the
specification's sdc.serial_rate_gbps (the serialiser is half-rate clocked:
README, "Logic levels"), an ideal differential L2 source with
sdc.input_transition_ps edges into the clock's ecl_buf; D a fixed pattern,
one bit per clock period, changing in the middle of the opaque phase, into
the data's ecl_buf; the first latch's Q/QN into sdc.max_fanout ecl_buf inputs.

Measured (each from the run's own waveforms, after T_FROM_PS):
  dc         (`op`, CLK and D high) the L3 high and low on CLK/CLKN, the
             first latch's tail VCE (QT) and its current from VCC, the largest
             DC VCE of the npn13G2 of the shift (the follower's in way (a));
  shift      the delay from the driver's output (differential zero crossing)
             to the latch's clock pins (differential zero crossing), mean of
             the rising and of the falling edges;
  clk_to_q   the first latch's clock-to-Q: the CLK pins' rising zero crossing
             to Q - QN's zero crossing within half a clock period, mean;
  tail_vce   the least VCE of the first latch's tail over the transient;
  power      the specification's definitions.power for what the shift adds:
             VCC times the mean current of the shift's own VCC source
             (follower) or, where the shift draws its current through the
             driver (diode, resistor), VCC times the driver's mean VCC current
             less that of an identical ecl_buf on the same inputs with
             nothing on its outputs.

Every figure of every run must be there and finite; a run that does not give
one stops the study with etile.ReportError naming it. Writes l3.json and l3.md
into --out (default build/l3-result/).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

_REPO = Path(__file__).resolve().parent.parent.parent
if str(_REPO) not in sys.path:
    sys.path.insert(0, str(_REPO))

from etile import EtileError, ReportError, cells_root, kit, netlist, rundir, sim, spec  # noqa: E402
from etile.netlist import Device, same  # noqa: E402

SHIFT = "ecl_shift"
LATCH = "ecl_dlatch"
DRIVER = "ecl_buf"
MIRROR = "bias_mirror"
PORTS = {SHIFT: ("A", "AN", "Y", "YN", "VCC", "VT", "VB", "VEE", "SUB"),
         LATCH: ("D", "DN", "CLK", "CLKN", "Q", "QN", "VCC", "VT", "VB", "VEE", "SUB"),
         DRIVER: ("A", "AN", "Y", "YN", "VCC", "VT", "VB", "VEE", "SUB"),
         MIRROR: ("VB", "VCC", "VT", "VEE", "SUB")}
VARIANTS = ("diode", "diode_low", "resistor", "follower")
LABELS = {"diode": "(b) diode (ecl_shift as drawn: the choice)",
          "diode_low": "(b) diode, sink at about half",
          "resistor": "(c) rppd drop instead of the diode",
          "follower": "(a) follower in each clocked cell"}
CORNERS = ("typ", "slow")
RD = {"w": "1u", "l": "3.5u"}       # the resistor variant's drop (about 0.95 kohm, 0.65 V at the drawn sink)
CLOCKS = 16                         # clock periods in the transient
LEAD_PS = 300.0                     # CLK high, D high before the first edge
T_FROM_CLOCKS = 2                   # measure from this many periods after the lead


def fanouts() -> tuple[int, ...]:
    """Latches on one clock path: one, and the specification's sdc.max_fanout."""
    return (1, int(spec.load()["sdc"]["max_fanout"]))


def clock_period_ps() -> float:
    """The serialiser's latches' clock: half of sdc.serial_rate_gbps (half-rate clocking)."""
    return 2 * 1000.0 / float(spec.load()["sdc"]["serial_rate_gbps"])


# ------------------------------------------------------------------ the variants

def _sub(cell: str) -> netlist.Subckt:
    path = cells_root() / cell / f"{cell}.spice"
    netlist.check_schematic(path, cell, list(PORTS[cell]))
    subs = netlist.parse(path.read_text(), str(path))
    if cell.lower() not in subs:
        raise ReportError(f"{path}: no .subckt {cell}")
    return subs[cell.lower()]


def _one(cands, what):
    if len(cands) != 1:
        raise ReportError(f"{SHIFT}.spice: expected one {what}, found {[d.name for d in cands] or 'none'}")
    return cands[0]


def shift_parts(sub: netlist.Subckt) -> dict:
    """ecl_shift's parts by their connections: per leg the diode (C = B on the
    input, E on the output) and the sink (C on the output, B on VB) with its
    emitter resistor."""
    pn = {p.lower(): p for p in sub.ports}
    npn = [d for d in sub.devices if d.kind == "npn"]
    res = [d for d in sub.devices if d.kind == "res"]
    out = {}
    for leg, (a, y) in (("p", ("a", "y")), ("n", ("an", "yn"))):
        d = _one([q for q in npn if same(q.nodes[0], pn[a]) and same(q.nodes[1], pn[a])
                  and same(q.nodes[2], pn[y])], f"diode from {a.upper()} to {y.upper()}")
        s = _one([q for q in npn if same(q.nodes[0], pn[y]) and same(q.nodes[1], pn["vb"])],
                 f"sink on {y.upper()} with its base on VB")
        r = _one([x for x in res if any(same(n, s.nodes[2]) for n in x.nodes[:2])],
                 f"resistor on {s.name}'s emitter")
        out[leg] = {"diode": d, "sink": s, "rs": r, "in": pn[a], "out": pn[y]}
    return out


def _dev(d: Device, nodes=None, params=None, name=None) -> Device:
    p = dict(d.params)
    p.update(params or {})
    return Device(name or d.name, d.kind, list(nodes or d.nodes), d.model, p)


def _double_length(r: Device) -> dict:
    if "l" not in r.params:
        raise ReportError(f"{SHIFT}.spice: {r.name} has no l")
    return {"l": f"{netlist.parse_number(r.params['l']) * 2 * 1e6:.4g}u"}


def variant_lines(variant: str) -> tuple[str, list[str]]:
    """(subcircuit text named l3_<variant>, its ports). Ports: A AN Y YN VCC VB
    VEE SUB for the shifting variants; the follower variant's is the same
    subcircuit, placed once per latch."""
    sub = _sub(SHIFT)
    parts = shift_parts(sub)
    devs = []
    if variant == "diode":
        devs = [_dev(d) for d in sub.devices]
    elif variant in ("diode_low", "resistor"):
        rs_names = {parts[k]["rs"].name for k in parts}
        diodes = {parts[k]["diode"].name: k for k in parts}
        for d in sub.devices:
            if d.name in rs_names and variant == "diode_low":
                devs.append(_dev(d, params=_double_length(d)))
            elif variant == "resistor" and d.name in diodes:
                k = diodes[d.name]
                sub_node = d.nodes[3] if len(d.nodes) > 3 else "SUB"
                devs.append(Device(f"RD{k.upper()}", "res", [parts[k]["in"], parts[k]["out"], sub_node], "rppd",
                                   dict(RD)))
            else:
                devs.append(_dev(d))
    elif variant == "follower":
        diodes = {parts[k]["diode"].name: k for k in parts}
        pn = {p.lower(): p for p in sub.ports}
        for d in sub.devices:
            if d.name in diodes:
                k = diodes[d.name]
                devs.append(_dev(d, nodes=[pn["vcc"], parts[k]["in"], parts[k]["out"]] + list(d.nodes[3:]),
                                 name=f"QF{k.upper()}"))
            else:
                devs.append(_dev(d))
    else:
        raise EtileError(f"no L3 variant {variant!r} (have {VARIANTS})")
    name = f"l3_{variant}"
    lines = [f".subckt {name} {' '.join(sub.ports)}"]
    for d in devs:
        lines.append(" ".join([d.name, *d.nodes, d.model] + [f"{k}={v}" for k, v in d.params.items()]))
    lines.append(f".ends {name}")
    conv = netlist.convert("\n".join(lines) + "\n", name, kit.kit_root())
    return conv.text, list(conv.ports)


def _lib(cell: str, as_name: str) -> tuple[str, list[str]]:
    path = cells_root() / cell / f"{cell}.spice"
    conv = netlist.convert(path, cell, kit.kit_root(), ports=list(PORTS[cell]))
    text = conv.text.replace(f".subckt {conv.name} ", f".subckt {as_name} ", 1)
    text = text.replace(f".ends {conv.name}", f".ends {as_name}", 1)
    if f".subckt {as_name} " not in text:
        raise ReportError(f"{path}: no .subckt {cell} to rename")
    return text, list(conv.ports)


def _x(inst: str, name: str, ports: list[str], nets: dict[str, str]) -> str:
    missing = [p for p in ports if p.lower() not in nets]
    if missing:
        raise EtileError(f"no net for ports {missing} of {name}")
    return f"{inst} {' '.join(nets[p.lower()] for p in ports)} {name}\n"


# ------------------------------------------------------------------ the deck

def _pwl(levels: list[float], t0: float, step: float, edge: float, v0: float) -> str:
    """A PWL source: v0 until t0, then levels[k] from t0 + k*step, linear ramps
    whose 10-90 % time is `edge` (the ramp is edge / 0.8 long)."""
    ramp = edge / 0.8
    pts = [(0.0, v0)]
    cur = v0
    for k, v in enumerate(levels):
        tk = t0 + k * step
        if v != cur:
            pts += [(tk - ramp / 2, cur), (tk + ramp / 2, v)]
            cur = v
    return "pwl(" + " ".join(f"{t:.2f}p {v:.6g}" for t, v in pts) + ")"


D_BITS = "0110100111010001"          # D, one bit per clock period (fixed)


def expected_q_changes() -> int:
    """Opening clock edges after T_FROM_CLOCKS at which Q must change: D's bit k
    (set in the middle of period k's opaque half) is taken at period k's
    opening edge, so Q changes there when it differs from bit k - 1."""
    b = D_BITS[:CLOCKS]
    return sum(1 for k in range(T_FROM_CLOCKS, CLOCKS) if b[k] != b[k - 1])


def deck(variant: str, c: sim.Corner, n_latch: int) -> tuple[str, list[str]]:
    r = sim.rails(c)
    lo, hi = sim.load_bench(DRIVER).STATED_LEVELS_V[c.name]
    edge = float(spec.load()["sdc"]["input_transition_ps"])
    T = clock_period_ps()
    text = sim._header(c, False, f"l3-{variant}")
    subs = {}
    for cell, nm in ((LATCH, "l3_latch"), (DRIVER, "l3_buf"), (MIRROR, "l3_mirror")):
        t, ports = _lib(cell, nm)
        text += t
        subs[cell] = (nm, ports)
    vt, vports = variant_lines(variant)
    text += vt
    vname = f"l3_{variant}"
    text += (f"VCC vcc 0 dc {r['vcc']:.6g}\nVT vt 0 dc {r['vt']:.6g}\n"
             f"VCCL vccl 0 dc {r['vcc']:.6g}\nVCCD vccd 0 dc {r['vcc']:.6g}\n"
             f"VCCT vcct 0 dc {r['vcc']:.6g}\nVCCF vccf 0 dc {r['vcc']:.6g}\n")
    lib = lambda a, an, y, yn, vcc: {"a": a, "an": an, "y": y, "yn": yn, "vcc": vcc, "vt": "vt",  # noqa: E731
                                     "vb": "vb", "vee": "0", "sub": "0"}
    text += _x("XBM", *subs[MIRROR], {"vb": "vb", "vcc": "vccl", "vt": "vt", "vee": "0", "sub": "0"})
    # the clock: an ideal L2 source, high for the lead, then CLOCKS periods
    clk = []
    for _ in range(CLOCKS):
        clk += [lo, hi]          # the opaque half first, then the transparent half
    text += f"VCA ca 0 {_pwl(clk, LEAD_PS, T / 2, edge, hi)}\n"
    text += f"VCAN can 0 {_pwl([lo + hi - v for v in clk], LEAD_PS, T / 2, edge, lo)}\n"
    text += _x("XCB", *subs[DRIVER], lib("ca", "can", "ck2", "ck2n", "vccd"))
    text += _x("XTWIN", *subs[DRIVER], lib("ca", "can", "tw", "twn", "vcct"))    # the same driver, unloaded
    # D: one bit per period, changing in the middle of the opaque half
    d = [hi if b == "1" else lo for b in D_BITS[:CLOCKS]]
    text += f"VDA da 0 {_pwl(d, LEAD_PS + T / 4, T, edge, hi)}\n"
    text += f"VDAN dan 0 {_pwl([lo + hi - v for v in d], LEAD_PS + T / 4, T, edge, lo)}\n"
    text += _x("XDB", *subs[DRIVER], lib("da", "dan", "d", "dn", "vccl"))
    sh = lambda a, an, y, yn: {"a": a, "an": an, "y": y, "yn": yn, "vcc": "vccf", "vt": "vt",  # noqa: E731
                               "vb": "vb", "vee": "0", "sub": "0"}
    if variant == "follower":
        for i in range(n_latch):
            text += _x(f"XSH{i}", vname, vports, sh("ck2", "ck2n", f"clk{i}", f"clkn{i}"))
    else:
        text += _x("XSH0", vname, vports, sh("ck2", "ck2n", "clk0", "clkn0"))
    for i in range(n_latch):
        ck = f"clk{i}" if variant == "follower" else "clk0"
        ckn = f"clkn{i}" if variant == "follower" else "clkn0"
        text += _x(f"XL{i}", *subs[LATCH], {"d": "d", "dn": "dn", "clk": ck, "clkn": ckn, "q": f"q{i}",
                                              "qn": f"qn{i}", "vcc": "vcc" if i == 0 else "vccl", "vt": "vt",
                                              "vb": "vb", "vee": "0", "sub": "0"})
    for k in range(int(spec.load()["sdc"]["max_fanout"])):
        text += _x(f"XF{k}", *subs[DRIVER], lib("q0", "qn0", f"f{k}", f"fn{k}", "vccl"))
    npn = [(t.split()[0][1:], t.split()[1], t.split()[3]) for t in vt.splitlines()
           if len(t.split()) > 5 and t.split()[5] == "npn13G2"]
    lat = [(t.split()[0][1:], t.split()[1], t.split()[3]) for t in subs_text(text, "l3_latch")
           if len(t.split()) > 5 and t.split()[5] == "npn13G2"]
    qt = [x for x in lat if x[0].upper() == "QT"]
    if len(qt) != 1:
        raise ReportError(f"{LATCH}.spice: no single tail QT")
    _, qtc, qte = qt[0]
    stop = LEAD_PS + CLOCKS * T + T / 2
    cols = ["v(ck2)-v(ck2n)", "v(clk0)-v(clkn0)", "v(q0)-v(qn0)", f"v(xl0.{qtc})-v(xl0.{qte})",
            "i(vccd)", "i(vcct)", "i(vccf)"]
    ctl = ["set num_threads=1", "op"]
    ops = {"l3_high": "v(clk0)", "l3_low": "v(clkn0)", "tail_vce": f"v(xl0.{qtc})-v(xl0.{qte})",
           "latch_i_vcc_ma": "-i(vcc)"}
    for k, e in ops.items():
        ctl += [f"let m_{k} = {e}", f"print m_{k}"]
    names = [f"m_{k}" for k in ops]
    for dn, cc, e in npn:
        def node(n):
            return {"a": "ck2", "an": "ck2n", "y": "clk0", "yn": "clkn0", "vcc": "vccf", "vb": "vb",
                    "vee": "0", "sub": "0", "0": "0"}.get(n.lower(), f"xsh0.{n}")
        ctl += [f"let m_vce_{dn.lower()} = v({node(cc)})-v({node(e)})", f"print m_vce_{dn.lower()}"]
        names.append(f"m_vce_{dn.lower()}")
    ctl += [sim.tran_line(stop).strip(), "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7", "wrdata tran.txt " + " ".join(cols)]
    text += ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    return text, names + cols


def subs_text(text: str, name: str) -> list[str]:
    out, on = [], False
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(f".subckt {name} "):
            on = True
            continue
        if on and low.startswith(".ends"):
            break
        if on:
            out.append(line)
    if not out:
        raise ReportError(f"no subckt {name} in the deck")
    return out


# ------------------------------------------------------------------ measuring

def _crossings(t: list[float], v: list[float], t_from: float) -> list[tuple[float, int]]:
    """Zero crossings (time, +1 rising / -1 falling) after t_from, linear between samples."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t_from:
            continue
        a, b = v[i - 1], v[i]
        if (a < 0) != (b < 0) and b != a:
            out.append((t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a), 1 if b > a else -1))
    return out


def measure(w: dict[str, list[float]], ops: dict[str, float], rails: dict, n_latch: int, variant: str) -> dict:
    """The figures of one run from its waveforms (ps, V, A) and its op values."""
    T = clock_period_ps()
    t = [x * 1e12 for x in w["time"]]
    t0 = LEAD_PS + T_FROM_CLOCKS * T
    drv = _crossings(t, w["v(ck2)-v(ck2n)"], t0)
    pin = _crossings(t, w["v(clk0)-v(clkn0)"], t0)
    q = _crossings(t, w["v(q0)-v(qn0)"], t0)
    shift = {}
    for sense, key in ((1, "rise"), (-1, "fall")):
        ds = []
        for ts, s_ in drv:
            if s_ != sense:
                continue
            nxt = [tp for tp, sp in pin if sp == sense and ts < tp < ts + T / 2]
            if nxt:
                ds.append(nxt[0] - ts)
        shift[key] = sum(ds) / len(ds) if len(ds) >= 2 else None
    cq = []
    for tc, s_ in pin:
        if s_ != 1:
            continue
        nxt = [tq for tq, _ in q if tc < tq < tc + T / 2]
        if nxt:
            cq.append(nxt[0] - tc)
    fails = []
    if None in shift.values():
        fails.append("fewer than two clock edges of a sense reach the clock pins")
    want = expected_q_changes()
    if len(cq) != want:
        fails.append(f"Q changed after {len(cq)} opening clock edges, not the {want} the data asks for")
    idx = [i for i, x in enumerate(t) if x >= t0]
    if len(idx) < 2:
        raise ReportError(f"{variant}: the waveform ends before {t0} ps")

    def mean_i(col):
        return sum(-w[col][i] for i in idx) / len(idx) * 1e3          # mA into the circuit
    p_added = (rails["vcc"] * mean_i("i(vccf)") if variant == "follower"
               else rails["vcc"] * (mean_i("i(vccd)") - mean_i("i(vcct)")))
    nan = float("nan")
    works = not fails
    out = {"works": works, "fails": "; ".join(fails),
           "shift_rise_ps": shift["rise"] if works else nan, "shift_fall_ps": shift["fall"] if works else nan,
           "shift_ps": (shift["rise"] + shift["fall"]) / 2 if works else nan,
           "clk_to_q_ps": sum(cq) / len(cq) if works else nan,
           "tail_vce_least_v": min(w[[k for k in w if k.startswith("v(xl0.")][0]][i] for i in idx),
           "p_shift_mw": p_added, "p_shift_per_latch_mw": p_added / n_latch,
           "i_driver_ma": mean_i("i(vccd)"), "i_twin_ma": mean_i("i(vcct)"), "i_follower_ma": mean_i("i(vccf)")}
    out.update({k: v for k, v in ops.items()})
    for k, v in out.items():
        if k in ("works", "fails") or (not works and k in ("shift_rise_ps", "shift_fall_ps", "shift_ps",
                                                            "clk_to_q_ps")):
            continue
        if not (isinstance(v, float) and math.isfinite(v)):
            raise ReportError(f"{variant}: figure {k} is {v!r}")
    return out


def run_one(variant: str, corner_name: str, n_latch: int) -> dict:
    c = sim.corner(corner_name)
    text, names = deck(variant, c, n_latch)
    run = rundir.run_dir(f"l3-{variant}-{corner_name}-fo{n_latch}")
    log = sim._run_ngspice(run, text, "l3")
    op_names = [n for n in names if n.startswith("m_")]
    vals = sim.parse_prints(log, op_names)
    cols = [n for n in names if not n.startswith("m_")]
    w = sim.read_wrdata(run / "tran.txt", cols)
    ops = {k[2:]: v for k, v in vals.items()}
    ops["latch_i_vcc_ma"] = ops["latch_i_vcc_ma"] * 1e3
    vce = {k: v for k, v in ops.items() if k.startswith("vce_")}
    ops["shift_vce_max_v"] = max(vce.values())
    m = measure(w, ops, sim.rails(c), n_latch, variant)
    m["shift_vce_max_device"] = max(vce, key=vce.get)[4:].upper()
    return {"variant": variant, "corner": corner_name, "latches": n_latch, **m}


def run(variants=VARIANTS, corners=CORNERS, fos=None, jobs: int = 2) -> list[dict]:
    fos = fos or fanouts()
    for v in variants:
        if v not in VARIANTS:
            raise EtileError(f"no L3 variant {v!r} (have {VARIANTS})")
        variant_lines(v)                       # bad input stops before any run folder
    jobs_l = [(v, c, n) for v in variants for c in corners for n in fos]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(lambda a: run_one(*a), jobs_l))


def table(rows: list[dict]) -> list[str]:
    vmax = float(spec.limit("vce_dc_max_v"))
    L = ["| variant | corner | latches on the clock | L3 high / low (V) | tail DC VCE (V) | latch's I from VCC (mA) | "
         "tail least VCE, transient (V) | shift rise / fall (ps) | clock-to-Q (ps) | shift's power "
         "(mW, per latch) | largest DC VCE of the shift (V), device | within limits.vce_dc_max_v |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {LABELS[r['variant']]} | {r['corner']} | {r['latches']} | {r['l3_high']:.3f} / "
                 f"{r['l3_low']:.3f} | {r['tail_vce']:.3f} | {r['latch_i_vcc_ma']:.4f} | {r['tail_vce_least_v']:.3f} | "
                 + (f"{r['shift_rise_ps']:.2f} / {r['shift_fall_ps']:.2f} | {r['clk_to_q_ps']:.2f} | " if r["works"]
                    else f"does not latch: {r['fails']} | - | ") +
                 f"{r['p_shift_mw']:.3f} ({r['p_shift_per_latch_mw']:.3f}) | {r['shift_vce_max_v']:.3f}, "
                 f"{r['shift_vce_max_device']} | {'yes' if r['shift_vce_max_v'] <= vmax else 'no'} |")
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=None)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--variants", default=",".join(VARIANTS))
    a = ap.parse_args(argv)
    try:
        rows = run(a.variants.split(","), a.corners.split(","), jobs=a.jobs)
    except (EtileError, ReportError) as e:
        print(f"etile: {e}", file=sys.stderr)
        return 2
    out = Path(a.out) if a.out else rundir.BUILD / "l3-result"
    out.mkdir(parents=True, exist_ok=True)
    rundir.write_atomic(out / "l3.json", json.dumps(rows, indent=1) + "\n")
    md = "\n".join(table(rows)) + "\n"
    rundir.write_atomic(out / "l3.md", md)
    print(md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
