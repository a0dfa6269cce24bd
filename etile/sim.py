"""ngspice runs of the fpd_ef follower and their measures and verdicts.

Three parts, kept apart so that tests can feed each one synthetic data:
  running   dc_test(), tran_test()    write a deck, run ngspice -b, parse
  measuring parse_prints(), read_wrdata(), measure_tran()
  judging   judge_i_ef(), judge_vce(), judge_swing(), judge_ringing(),
            judge_delays(), compare()

Every simulation takes any netlist file holding the cell (the hand-written
schematic or an extracted netlist) and a corner name from the
specification's section corners.  A missing or garbled output raises
etile.ReportError; nothing is ever read as a silent zero.

Test conditions (stated here, and in the report):
  rails    VEE = 0 V, VT = 1.3 V, VCC = 3.3 V at typ; every rail above VEE
           times the corner's supply_scale.  The pad's IOVDD is VCC's 3.3 V
           rail and its VDD the 1.2 V core rail.
  input X  as from a CML stage whose load resistors hang from VCC:
           X_high = VCC, X_low = VCC - SWING_IN (SWING_IN = 0.4 V, scaled
           with the supplies).  Driven by an ideal source.
  DC       X held at X_high, then at X_low.
  tran     X follows PATTERN at RATE_GBPS, linear ramps whose 10-90 % time
           is the specification's sdc.input_transition_ps; OUT drives the
           kit's sg13g2_IOPadAnalog netlist at its pad terminal.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import ReportError, kit, netlist, rundir, spec

# ---------------------------------------------------------------- conditions

VCC_V = 3.3
VT_V = 1.3
VEE_V = 0.0
IOVDD_V = 3.3          # the pad's IO rail (same rail as VCC)
VDD_V = 1.2            # the pad's core rail
SWING_IN_V = 0.4       # X_high - X_low
STATED_SWING_PAD_MV = 300.0   # the swing this cell promises at the pad (single-ended)
RATE_GBPS = 10.0
# one settled run each way (4 UI), isolated single bits, a 1010 stretch
PATTERN = "0000111100001000011110101100"
LEAD_PS = 200.0        # X held low before the pattern starts
STEP_PS = 0.1          # maximum time step (a multiple of 0.1 ps: SG13G2 toolchain notes, section 6)
SEED = 1

CELL = "fpd_ef"


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    res: str
    mos: str
    dio: str
    temp_c: float
    scale: float


def corner(name: str) -> Corner:
    c = spec.corner(name)
    for key in ("hbt", "res", "mos", "dio", "temp_c", "supply_scale", "rc"):
        if key not in c:
            raise ReportError(f"specification corner {name} has no {key}")
    if c["rc"] not in RC_SETS:
        raise ReportError(f"specification corner {name}: parasitic set {c['rc']!r} is not one this "
                          f"flow extracts ({sorted(RC_SETS)})")
    return Corner(name, c["hbt"], c["res"], c["mos"], c["dio"],
                  float(c["temp_c"]), float(c["supply_scale"]))


# The parasitic (RC) sets this flow can extract, by the specification's name.
# Magic with the kit's tech (patched copy) holds one RC set, so every corner
# that names magic_nominal simulates the same extracted netlist.
RC_SETS = {"magic_nominal": "Magic extraction, kit tech (patched copy), ext2spice cthresh 0"}


def rails(c: Corner) -> dict[str, float]:
    s = c.scale
    return {"vcc": VCC_V * s, "vt": VT_V * s, "vee": VEE_V, "iovdd": IOVDD_V * s,
            "vdd": VDD_V * s, "x_high": VCC_V * s, "x_low": (VCC_V - SWING_IN_V) * s}


# ------------------------------------------------------------------- running

def _kit_models() -> Path:
    return kit.kit_root() / "libs.tech" / "ngspice" / "models"


def _prepare(run: Path) -> None:
    src = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise ReportError(f"kit file missing: {src}")
    shutil.copyfile(src, run / ".spiceinit")


def _run_ngspice(run: Path, deck: str, name: str, timeout: int = 900) -> str:
    _prepare(run)
    rundir.write_atomic(run / f"{name}.cir", deck)
    log = run / f"{name}.out"
    exe = shutil.which("ngspice")
    if exe is None:
        raise ReportError("ngspice not on PATH")
    p = subprocess.run([exe, "-b", f"{name}.cir", "-o", f"{name}.out"], cwd=run,
                       env=kit.env(), capture_output=True, text=True, timeout=timeout)
    text = log.read_text(errors="replace") if log.is_file() else ""
    text += "\n" + p.stdout + "\n" + p.stderr
    bad = check_log(text)
    if p.returncode != 0 or bad:
        raise ReportError(f"ngspice {run / (name + '.cir')} exit {p.returncode}: "
                          f"{bad or 'no error line'}\n--- log tail ---\n{text[-2000:]}")
    return text


_FATAL = re.compile(r"(^|\s)(error\b|fatal|timestep too small|singular matrix|"
                    r"could not find|cannot find|unknown subckt|no such vector|"
                    r"not found|aborted)", re.I)


def check_log(text: str) -> str:
    """The first line of an ngspice log that says the run is not to be trusted, or ''."""
    for line in text.splitlines():
        low = line.strip().lower()
        if not low:
            continue
        # ngspice echoes these harmless lines on every run
        if low.startswith("note: can't find the initialization file") or "warning" in low[:10]:
            continue
        if _FATAL.search(line):
            return line.strip()
    return ""


def _header(c: Corner, with_pad: bool) -> str:
    lines = [
        f"* etile fpd_ef run, corner {c.name}",
        f".lib cornerHBT.lib {c.hbt}",
        f".lib cornerRES.lib {c.res}",
    ]
    if with_pad:
        lines += [
            f".lib cornerMOSlv.lib {c.mos}",
            f".lib cornerMOShv.lib {c.mos}",
            f".lib cornerDIO.lib {c.dio}",
            ".include sg13g2_io.spi",
        ]
    lines += [
        f".temp {c.temp_c:g}",
        f".options seed={SEED} rshunt=1e12",
        # the pad netlist's rppd has its body on the global sub!: the substrate, at VEE
        ".global sub!",
        "VSUBG sub! 0 dc 0",
    ]
    return "\n".join(lines) + "\n"


def _instance(conv: netlist.Converted, nets: dict[str, str]) -> str:
    order = []
    for p in conv.ports:
        key = next((k for k, v in conv.port_of.items() if v == p), None)
        if key is None or key not in nets:
            raise ReportError(f"no testbench net for port {p} of {conv.name}")
        order.append(nets[key])
    return f"X1 {' '.join(order)} {conv.name}\n"


def _node(conv: netlist.Converted, nets: dict[str, str], key: str) -> str:
    """A measured node's name at the top of the deck."""
    n = conv.nodes[key]
    for k, v in conv.port_of.items():
        if v == n:
            return nets[k]
    return f"x1.{n}"


_PRINT = re.compile(r"^\s*(m_[a-z0-9_]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


def parse_prints(text: str, names: list[str]) -> dict[str, float]:
    """Values of ngspice 'print m_name' lines; every name must appear once and be finite."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        m = _PRINT.match(line)
        if not m:
            continue
        key = m.group(1).lower()
        if key in found:
            raise ReportError(f"ngspice printed {key} twice")
        try:
            val = float(m.group(2))
        except ValueError as e:
            raise ReportError(f"ngspice value of {key} not a number: {m.group(2)!r}") from e
        if not math.isfinite(val):
            raise ReportError(f"ngspice value of {key} is {m.group(2)}")
        found[key] = val
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise ReportError(f"ngspice output lacks {missing}")
    return {n: found[n.lower()] for n in names}


DC_QUANTITIES = ("i_ef", "i_r1", "i_r2", "i_c_q1", "i_d1", "v_r1", "v_r2", "vbe2", "vd1",
                 "vce_q1", "vce_q2", "vce_d1", "v_out", "v_y", "v_nb", "i_x", "v_cc_vt")


def dc_test(netlist_file: Path, corner_name: str, cell: str = CELL,
            run_name: str = "sim-dc") -> dict:
    """DC test of fpd_ef at one corner, X high and X low.

    Returns {'corner', 'rails', 'high': {...}, 'low': {...}} where each state
    holds the DC_QUANTITIES (A, V), the simulated R1 and R2 (V/I) and the
    section II formula and its relative error (from i_ef_figures()).
    """
    c = corner(corner_name)
    r = rails(c)
    conv = netlist.convert(Path(netlist_file), cell, kit.kit_root())
    nets = {"x": "x", "out": "out", "vcc": "vcc", "vt": "vt", "vee": "0", "sub": "0"}
    nd = lambda k: _node(conv, nets, k)  # noqa: E731
    cur = lambda k: f"i(v.x1.{conv.sense[k]})"  # noqa: E731
    lets = {
        "i_ef": cur("i_c_q2"),
        "i_r1": cur("i_r1"),
        "i_r2": cur("i_r2"),
        "i_c_q1": cur("i_c_q1"),
        "i_d1": cur("i_d1"),
        "v_r1": f"v({nd('r1_a')})-v({nd('r1_b')})",
        "v_r2": f"v({nd('r2_a')})-v({nd('r2_b')})",
        "vbe2": f"v({nd('q2_b')})-v({nd('q2_e')})",
        "vd1": f"v({nd('d1_b')})-v({nd('d1_e')})",
        "vce_q1": f"v({nd('q1_c')})-v({nd('q1_e')})",
        "vce_q2": f"v({nd('q2_c')})-v({nd('q2_e')})",
        "vce_d1": f"v({nd('d1_c')})-v({nd('d1_e')})",
        "v_out": f"v({nd('out')})",
        "v_y": f"v({nd('y')})",
        "v_nb": f"v({nd('nb')})",
        "i_x": "-i(vx)",
        "v_cc_vt": "v(vcc)-v(vt)",
    }
    rdesign, rdeck = design_resistor_deck(cell)
    ctl = ["set num_threads=1", "op"]
    names: list[str] = []
    for key in rdesign:
        n = f"m_{key}_corner"
        ctl += [f"let {n} = {R_PROBE_V:g}/(-i(vrm_{key}))", f"print {n}"]
        names.append(n)
    for state, vx in (("high", r["x_high"]), ("low", r["x_low"])):
        ctl += [f"alter vx dc = {vx:.6g}", "op"]
        for k, expr in lets.items():
            n = f"m_{state}_{k}"
            ctl += [f"let {n} = {expr}", f"print {n}"]
            names.append(n)
    deck = (_header(c, with_pad=False) + conv.text
            + f"VCC vcc 0 dc {r['vcc']:.6g}\nVT vt 0 dc {r['vt']:.6g}\n"
            + f"VX x 0 dc {r['x_high']:.6g}\n"
            + _instance(conv, nets) + rdeck
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    run = rundir.run_dir(f"{run_name}-{corner_name}")
    text = _run_ngspice(run, deck, "dc")
    vals = parse_prints(text, names)
    out = {"corner": corner_name, "rails": r, "dropped": conv.dropped, "notes": conv.notes,
           "design_resistors": rdesign}
    for state in ("high", "low"):
        d = {k: vals[f"m_{state}_{k}"] for k in lets}
        d.update({f"{k}_corner": vals[f"m_{k}_corner"] for k in rdesign})
        d.update(i_ef_figures(d))
        out[state] = d
    return out


R_PROBE_V = 0.1   # volts across each design resistor measured alone


def design_resistor_deck(cell: str = CELL) -> tuple[dict, str]:
    """R1 and R2 as the hand-written schematic draws them (model, w, l), each
    alone between a 0.1 V source and ground, for the deck of the corner.

    Their values at the corner (kit model at its res section and temperature)
    feed the section II formula, so the formula does not reuse the operating
    point it is compared with: the in-circuit V/I of R1 and R2 would make
    (VCC - VT - VBE2 - VD1)/R1 - VBE2/R2 equal I_R1 - I_R2 by Kirchhoff's law
    alone. A netlist whose resistors differ from the design's shows as a
    formula error."""
    from . import REPO
    sch = REPO / "cells" / cell / f"{cell}.spice"
    if not sch.is_file():
        raise ReportError(f"hand-written schematic missing: {sch}")
    subs = netlist.parse(sch.read_text(), str(sch))
    if cell.lower() not in subs:
        raise ReportError(f"{sch} has no subckt {cell}")
    sub = subs[cell.lower()]
    roles = netlist.fpd_roles(sub)
    byname = {d.name: d for d in sub.devices}
    info, lines = {}, ["* design resistors alone, for the section II formula"]
    for key, name in (("r1", roles.r1), ("r2", roles.r2)):
        d = byname[name]
        w, l = d.params.get("w"), d.params.get("l")
        if w is None or l is None:
            raise ReportError(f"{sch}: {name} has no w or l")
        info[key] = {"model": d.model, "w": w, "l": l}
        lines += [f"VRM_{key} rm_{key} 0 dc {R_PROBE_V:g}",
                  f"XRM_{key} rm_{key} 0 0 {d.model} w={netlist.fmt(netlist.parse_number(w))} "
                  f"l={netlist.fmt(netlist.parse_number(l))}"]
    return info, "\n".join(lines) + "\n"


def i_ef_figures(d: dict) -> dict:
    """Section II formula fed with the simulated VBE2 and VD1 and the design's R1, R2.

    formula = (VCC - VT - VBE2 - VD1)/R1 - VBE2/R2 with VCC - VT the rails'
    difference (v_cc_vt), VBE2 and VD1 at the devices' own terminals, and R1,
    R2 the values at this corner of the resistors the schematic draws
    (r1_corner, r2_corner, measured alone: see design_resistor_deck).
    I_EF is Q2's collector current: the follower's steady current, which the
    formula predicts only if the base currents cancel.
    The in-circuit values V/I (r1, r2) are reported beside, not used.
    """
    for k in ("i_r1", "i_r2", "v_r1", "v_r2", "vbe2", "vd1", "i_ef", "v_cc_vt", "r1_corner", "r2_corner"):
        if k not in d or not math.isfinite(d[k]):
            raise ReportError(f"I_EF formula needs {k}")
    if d["r1_corner"] <= 0 or d["r2_corner"] <= 0:
        raise ReportError(f"design resistor value not positive: R1={d['r1_corner']}, R2={d['r2_corner']}")
    formula = (d["v_cc_vt"] - d["vbe2"] - d["vd1"]) / d["r1_corner"] - d["vbe2"] / d["r2_corner"]
    if formula == 0:
        raise ReportError("I_EF formula is zero")
    out = {"i_ef_formula": formula, "i_ef_rel_err": (d["i_ef"] - formula) / formula}
    if d["i_r1"] <= 0 or d["i_r2"] <= 0:
        raise ReportError(f"resistor current not positive: I_R1={d['i_r1']}, I_R2={d['i_r2']}")
    out.update(r1=d["v_r1"] / d["i_r1"], r2=d["v_r2"] / d["i_r2"], ir2_ir1=d["i_r2"] / d["i_r1"])
    return out


# ---------------------------------------------------------------- transient

def pwl_pattern(pattern: str, rate_gbps: float, edge_ps: float, v_lo: float, v_hi: float,
                lead_ps: float = LEAD_PS) -> tuple[str, list[tuple[float, int, float]]]:
    """PWL source text and the list of X edges (t_50 % in ps, +1 rising / -1 falling,
    t_start of the ramp in ps).

    Each ramp starts at the bit boundary and lasts edge_ps / 0.8 (so that its
    10-90 % time is edge_ps).  All corner times are multiples of 0.1 ps.
    """
    if set(pattern) - {"0", "1"} or not pattern:
        raise ValueError(f"pattern must be 0/1: {pattern!r}")
    ui = 1000.0 / rate_gbps
    ramp = round(edge_ps / 0.8, 1)
    if ramp >= ui:
        raise ValueError("edge longer than a bit")
    pts = [(0.0, v_lo)]
    edges: list[tuple[float, int, float]] = []
    prev = "0"
    for i, b in enumerate(pattern):
        t0 = round(lead_ps + i * ui, 1)
        if b != prev:
            a, z = (v_lo, v_hi) if b == "1" else (v_hi, v_lo)
            pts += [(t0, a), (round(t0 + ramp, 1), z)]
            edges.append((round(t0 + ramp / 2, 2), 1 if b == "1" else -1, t0))
        prev = b
    tend = round(lead_ps + len(pattern) * ui, 1)
    pts.append((tend, v_hi if prev == "1" else v_lo))
    body = " ".join(f"{t:.1f}p {v:.6g}" for t, v in pts)
    return f"pwl({body})", edges


def read_wrdata(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise ReportError(f"ngspice wrote no waveform file {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ReportError(f"waveform file {path} is empty or truncated")
    head = lines[0].split()
    want = ["time"] + names
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise ReportError(f"waveform file {path} has columns {head}, expected {want}")
    cols: dict[str, list[float]] = {w: [] for w in want}
    for i, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != len(want):
            raise ReportError(f"waveform file {path} line {i} has {len(parts)} fields")
        try:
            vals = [float(p) for p in parts]
        except ValueError as e:
            raise ReportError(f"waveform file {path} line {i} not numeric") from e
        if not all(math.isfinite(v) for v in vals):
            raise ReportError(f"waveform file {path} line {i} not finite")
        for w, v in zip(want, vals):
            cols[w].append(v)
    t = cols["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise ReportError(f"waveform file {path}: time does not increase")
    return cols


def _interp(t: list[float], v: list[float], tq: float) -> float:
    if tq < t[0] or tq > t[-1]:
        raise ReportError(f"time {tq} outside the waveform {t[0]}..{t[-1]}")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tq:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (tq - t[lo]) / (t[hi] - t[lo])


def _crossing(t, v, level, direction, t_from, t_to) -> float:
    """First time in [t_from, t_to] where v crosses level going in direction (+1/-1); inf if none."""
    for i in range(1, len(t)):
        if t[i] < t_from:
            continue
        if t[i - 1] > t_to:
            break
        a, b = v[i - 1] - level, v[i] - level
        if direction > 0 and a < 0 <= b or direction < 0 and a > 0 >= b:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b))
            if t_from <= tc <= t_to:
                return tc
    return math.inf


def _window(t, v, t0, t1):
    return [(ti, vi) for ti, vi in zip(t, v) if t0 <= ti <= t1]


def measure_tran(t_ps: list[float], pad: list[float], edges: list[tuple[float, int, float]],
                 pattern: str, rate_gbps: float, lead_ps: float = LEAD_PS) -> dict:
    """Swing, delays, overshoot and ringing at the pad from one waveform.

    Settled levels: the mean of the pad over the last 20 % of the longest
    run of ones (v_hi) and of zeros (v_lo).  v_mid = (v_hi + v_lo)/2 is the
    threshold of a following gate; noise margin = (v_hi - v_lo)/2.
    swing_settled = v_hi - v_lo.  swing_eye = lowest '1' sample minus highest
    '0' sample, sampling each bit at its centre plus the mean delay.
    Each X edge (50 % at t_x): delay = first pad crossing of v_mid in the same
    direction after t_x, before the next X edge starts (inf if none).
    The window of an edge runs from t_x to the start of the next X ramp (the
    next edge cannot act on the pad before its ramp begins).
    Overshoot after a rising edge = max(pad) - v_hi in the window; after a
    falling edge (undershoot) = v_lo - min(pad).
    Ringing after a rising edge = v_hi - (lowest pad after the first peak),
    the swing back towards the threshold; margin left = noise margin -
    ringing (mirrored for a falling edge).
    """
    if len(t_ps) != len(pad) or len(t_ps) < 10:
        raise ReportError("waveform too short or columns of unequal length")
    if not edges:
        raise ReportError("no X edges")
    ui = 1000.0 / rate_gbps
    runs = _runs(pattern)

    def settled(bit):
        cand = [r for r in runs if r[0] == bit]
        if not cand:
            raise ReportError(f"pattern has no run of {bit}")
        b, start, n = max(cand, key=lambda r: r[2])
        t1 = lead_ps + (start + n) * ui
        t0 = t1 - 0.2 * n * ui
        pts = [vi for ti, vi in _window(t_ps, pad, t0, t1)]
        if not pts:
            raise ReportError("no samples in the settled window")
        return sum(pts) / len(pts), n

    v_hi, n_hi = settled("1")
    v_lo, n_lo = settled("0")
    swing = v_hi - v_lo
    v_mid = (v_hi + v_lo) / 2
    margin = swing / 2
    per_edge = []
    for i, (tx, d, _t_start) in enumerate(edges):
        t_next = edges[i + 1][2] if i + 1 < len(edges) else t_ps[-1]
        if t_next <= tx:
            raise ReportError(f"edge at {tx} ps: next edge starts at {t_next} ps")
        tc = _crossing(t_ps, pad, v_mid, d, tx, t_next)
        delay = tc - tx
        win = _window(t_ps, pad, tx, t_next)
        if not win:
            raise ReportError(f"no samples after the edge at {tx} ps")
        vs = [v for _, v in win]
        if d > 0:
            k = max(range(len(vs)), key=lambda j: vs[j])
            over = vs[k] - v_hi
            after = vs[k:]
            ring = v_hi - min(after)
        else:
            k = min(range(len(vs)), key=lambda j: vs[j])
            over = v_lo - vs[k]
            after = vs[k:]
            ring = max(after) - v_lo
        # a run too short to settle still counts: the ringing is measured
        # against the settled level, so an edge that never arrives shows as
        # a large ringing value, not as none
        # 20-80 % transition time of the pad
        a20, a80 = (v_lo + 0.2 * swing, v_lo + 0.8 * swing)
        if d < 0:
            a20, a80 = a80, a20
        t20 = _crossing(t_ps, pad, a20, d, tx - ui / 2, t_next)
        t80 = _crossing(t_ps, pad, a80, d, t20, t_next) if math.isfinite(t20) else math.inf
        per_edge.append({"t_x_ps": tx, "dir": d, "delay_ps": delay, "t2080_ps": t80 - t20,
                         "overshoot_v": over,
                         "ringing_v": ring, "margin_left_v": margin - ring})
    worst = edge_worst(per_edge)
    finite = [e["delay_ps"] for e in per_edge if math.isfinite(e["delay_ps"])]
    mean_delay = sum(finite) / len(finite) if finite else 0.0
    ones, zeros = [], []
    for i, b in enumerate(pattern):
        ts = lead_ps + (i + 0.5) * ui + mean_delay
        if ts > t_ps[-1]:
            continue
        (ones if b == "1" else zeros).append(_interp(t_ps, pad, ts))
    if not ones or not zeros:
        raise ReportError("no samples of ones or zeros in the waveform")
    return {
        "v_hi": v_hi, "v_lo": v_lo, "v_mid": v_mid,
        "swing_settled_mv": swing * 1e3,
        "swing_eye_mv": (min(ones) - max(zeros)) * 1e3,
        "noise_margin_mv": margin * 1e3,
        **worst,
        "edges": per_edge,
    }


def edge_worst(per_edge: list[dict]) -> dict:
    """The reported worst values over the edges of one waveform: the largest
    delay, 20-80 % time, overshoot (rising edges), undershoot (falling edges)
    and ringing, the least margin left, and the least delays beside."""
    rise = [e for e in per_edge if e["dir"] > 0]
    fall = [e for e in per_edge if e["dir"] < 0]
    if not rise or not fall:
        raise ReportError("pattern needs both rising and falling edges")
    return {
        "rise_delay_ps": max(e["delay_ps"] for e in rise),
        "fall_delay_ps": max(e["delay_ps"] for e in fall),
        "rise_delay_min_ps": min(e["delay_ps"] for e in rise),
        "fall_delay_min_ps": min(e["delay_ps"] for e in fall),
        "rise_time_ps": max(e["t2080_ps"] for e in rise),
        "fall_time_ps": max(e["t2080_ps"] for e in fall),
        "overshoot_mv": max(e["overshoot_v"] for e in rise) * 1e3,
        "undershoot_mv": max(e["overshoot_v"] for e in fall) * 1e3,
        "ringing_mv": max(e["ringing_v"] for e in per_edge) * 1e3,
        "margin_left_mv": min(e["margin_left_v"] for e in per_edge) * 1e3,
    }


def _runs(pattern: str) -> list[tuple[str, int, int]]:
    out = []
    i = 0
    while i < len(pattern):
        j = i
        while j < len(pattern) and pattern[j] == pattern[i]:
            j += 1
        out.append((pattern[i], i, j - i))
        i = j
    return out


def tran_test(netlist_file: Path, corner_name: str, cell: str = CELL,
              run_name: str = "sim-tran", pattern: str = PATTERN,
              rate_gbps: float = RATE_GBPS) -> dict:
    """fpd_ef OUT into the kit's sg13g2_IOPadAnalog netlist, X driven by pattern."""
    c = corner(corner_name)
    r = rails(c)
    edge_ps = float(spec.load()["sdc"]["input_transition_ps"])
    src, edges = pwl_pattern(pattern, rate_gbps, edge_ps, r["x_low"], r["x_high"])
    conv = netlist.convert(Path(netlist_file), cell, kit.kit_root())
    nets = {"x": "x", "out": "pad", "vcc": "vcc", "vt": "vt", "vee": "0", "sub": "0"}
    tstop = round(LEAD_PS + len(pattern) * 1000.0 / rate_gbps, 1)
    deck = (_header(c, with_pad=True) + conv.text
            + f"VCC vcc 0 dc {r['vcc']:.6g}\nVT vt 0 dc {r['vt']:.6g}\n"
            + f"VIOVDD iovdd 0 dc {r['iovdd']:.6g}\nVDD vdd 0 dc {r['vdd']:.6g}\n"
            + f"VX x 0 dc {r['x_low']:.6g} {src}\n"
            + _instance(conv, nets)
            + "XPAD 0 vdd 0 iovdd pad padres sg13g2_IOPadAnalog\n"
            + ".control\nset num_threads=1\n"
            + f"tran {STEP_PS:.1f}p {tstop:.1f}p 0 {STEP_PS * 5:.1f}p\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            + "wrdata tran.txt v(x) v(pad) i(vcc)\n"
            + ".endc\n.end\n")
    run = rundir.run_dir(f"{run_name}-{corner_name}")
    _run_ngspice(run, deck, "tran")
    cols = read_wrdata(run / "tran.txt", ["v(x)", "v(pad)", "i(vcc)"])
    t_ps = [t * 1e12 for t in cols["time"]]
    m = measure_tran(t_ps, cols["v(pad)"], edges, pattern, rate_gbps)
    # check that the X source did what we asked: its 50 % crossings at the edges
    xm = (r["x_high"] + r["x_low"]) / 2
    for tx, d, _ in edges:
        got = _crossing(t_ps, cols["v(x)"], xm, d, tx - 10, tx + 10)
        if not abs(got - tx) < 0.5:
            raise ReportError(f"X edge expected at {tx} ps, found {got}")
    ivcc = [-i for i in cols["i(vcc)"]]
    m.update(corner=corner_name, rails=r, rate_gbps=rate_gbps, pattern=pattern,
             edge_10_90_ps=edge_ps, i_vcc_mean_ma=sum(ivcc) / len(ivcc) * 1e3,
             dropped=conv.dropped, notes=conv.notes)
    return m


# ------------------------------------------------------------------- judging

@dataclass
class Verdict:
    ok: bool
    worst: float               # the worst (largest or smallest) value judged
    where: str                 # which corner/state/device holds it
    limit: float
    detail: str = ""

    def __bool__(self):
        return self.ok


def judge_i_ef(results_by_corner: dict[str, dict]) -> Verdict:
    """Worst |I_EF - formula| / formula over corners and states vs limits.i_ef_formula_rel."""
    lim = float(spec.limit("i_ef_formula_rel"))
    worst, where = -1.0, ""
    for cname, res in results_by_corner.items():
        for state in ("high", "low"):
            if state not in res:
                raise ReportError(f"corner {cname} has no {state} state")
            e = res[state].get("i_ef_rel_err")
            if e is None or not math.isfinite(e):
                raise ReportError(f"corner {cname} {state}: no I_EF error")
            if abs(e) > worst:
                worst, where = abs(e), f"{cname}/{state}"
    if worst < 0:
        raise ReportError("no corners to judge")
    return Verdict(worst <= lim, worst, where, lim)


VCE_KEYS = ("vce_q1", "vce_q2", "vce_d1")


def judge_vce(results_by_corner: dict[str, dict]) -> Verdict:
    """Largest DC VCE of Q1, Q2, D1 over corners and states vs limits.vce_dc_max_v.

    A negative VCE (a device reversed) also fails: VCE must lie in (0, limit].
    """
    lim = float(spec.limit("vce_dc_max_v"))
    worst, where, lowest = -math.inf, "", math.inf
    for cname, res in results_by_corner.items():
        for state in ("high", "low"):
            if state not in res:
                raise ReportError(f"corner {cname} has no {state} state")
            for k in VCE_KEYS:
                v = res[state].get(k)
                if v is None or not math.isfinite(v):
                    raise ReportError(f"corner {cname} {state}: no {k}")
                if v > worst:
                    worst, where = v, f"{cname}/{state}/{k}"
                lowest = min(lowest, v)
    if worst == -math.inf:
        raise ReportError("no corners to judge")
    return Verdict(worst <= lim and lowest > 0, worst, where, lim,
                   f"lowest VCE {lowest:.3f} V")


def judge_swing(figs_by_corner: dict[str, dict], stated_mv: float = STATED_SWING_PAD_MV) -> Verdict:
    """Smallest pad swing (eye and settled) over corners vs the stated swing.

    The stated swing itself must not be below limits.swing_pad_single_ended_min_mv.
    """
    lim = float(spec.limit("swing_pad_single_ended_min_mv"))
    worst, where = math.inf, ""
    for cname, f in figs_by_corner.items():
        for k in ("swing_eye_mv", "swing_settled_mv"):
            v = f.get(k)
            if v is None or not math.isfinite(v):
                raise ReportError(f"corner {cname}: no {k}")
            if v < worst:
                worst, where = v, f"{cname}/{k}"
    if worst == math.inf:
        raise ReportError("no corners to judge")
    ok = stated_mv >= lim and worst >= stated_mv
    return Verdict(ok, worst, where, max(stated_mv, lim),
                   f"stated {stated_mv} mV, specification minimum {lim} mV")


def judge_ringing(figs_by_corner: dict[str, dict]) -> Verdict:
    """Smallest margin left after ringing, over corners: it must stay above 0.

    ("A Self-Biased Feedback-Controlled Pull-Down Emitter Follower ...",
    section III, judges ringing by the margin it leaves to the
    following gate's threshold; the specification sets no number, so the
    line is: the ringing never reaches the threshold.)
    """
    worst, where = math.inf, ""
    for cname, f in figs_by_corner.items():
        v = f.get("margin_left_mv")
        if v is None or not math.isfinite(v):
            raise ReportError(f"corner {cname}: no margin_left_mv")
        if v < worst:
            worst, where = v, cname
    if worst == math.inf:
        raise ReportError("no corners to judge")
    return Verdict(worst > 0, worst, where, 0.0)


def judge_delays(figs_by_corner: dict[str, dict], rate_gbps: float = RATE_GBPS) -> Verdict:
    """Largest rise or fall delay over corners: every edge must arrive within one UI."""
    ui = 1000.0 / rate_gbps
    worst, where = -math.inf, ""
    for cname, f in figs_by_corner.items():
        for k in ("rise_delay_ps", "fall_delay_ps"):
            v = f.get(k)
            if v is None or math.isnan(v):
                raise ReportError(f"corner {cname}: no {k}")
            if v > worst:
                worst, where = v, f"{cname}/{k}"
    if worst == -math.inf:
        raise ReportError("no corners to judge")
    return Verdict(worst < ui, worst, where, ui)


# ------------------------------------------------------------------- compare

# (Tolerances set 2026-12-17 from the extracted-against-schematic differences
# of fpd_ef, the largest 17 % on the typ fall delay and 16 % on undershoot;
# tests/test_sim.py checks them on the real figure pair in tests/cases/.)
# Relative tolerance by figure (of the larger of the two values, so that a
# factor of 2 either way is a difference of half the larger value), and an
# absolute floor (same unit as the figure).
# DC figures depend on no parasitic capacitance: an extraction whose devices
# match the schematic reproduces them to a few 1e-4, so 2 % catches a lost
# Nx (one npn13G2 at Nx = 1 instead of 2 moves I_EF by about 10 %) and any
# factor of 2.  Transient figures move with the extracted wiring capacitance
# (a few fF against the pad's 150-250 fF), so 20 % with a 0.3 ps floor on
# delays and edge times, 10 % on swing, 30 % (2 mV floor) on overshoot and
# ringing, which are small differences of large voltages; each still catches
# a factor of 2, and a rise/fall swap wherever rise and fall differ by more
# than the tolerance (checked also by the sign of rise - fall, for the
# delays and the 20-80 % edge times).
TOLERANCES = {
    "i_": (0.02, 1e-6), "v": (0.02, 0.005), "r1": (0.02, 0.5), "r2": (0.02, 5.0),
    "swing": (0.10, 10.0), "delay": (0.20, 0.3), "shoot": (0.30, 2.0),
    "ringing": (0.30, 2.0), "margin": (0.20, 15.0),
}


def _tol(key: str) -> tuple[float, float]:
    leaf = key.split(".")[-1]
    if leaf.endswith("_time_ps"):
        return TOLERANCES["delay"]
    for pat in ("delay", "swing", "shoot", "ringing", "margin"):
        if pat in leaf:
            return TOLERANCES[pat]
    if leaf in ("r1", "r2"):
        return TOLERANCES[leaf]
    if leaf.startswith("i_"):
        return TOLERANCES["i_"]
    if leaf.startswith("v"):
        return TOLERANCES["v"]
    raise KeyError(f"no tolerance for figure {key}")


def flatten(figs: dict, prefix: str = "") -> dict[str, float]:
    """Numbers of a nested figure dict as 'a.b.c' keys (lists and strings left out)."""
    out: dict[str, float] = {}
    for k, v in figs.items():
        key = f"{prefix}{k}"
        if isinstance(v, dict):
            if k == "rails":
                continue
            out.update(flatten(v, key + "."))
        elif isinstance(v, (int, float)) and not isinstance(v, bool):
            out[key] = float(v)
    return out


def compare(figures_a: dict, figures_b: dict) -> list[tuple[str, float, float, bool]]:
    """Compare figure set a (extracted) with b (schematic), key by key.

    Returns (key, a, b, ok) for every key; a key in one set only is not ok.
    Also not ok: rise and fall delays that swap order between the sets when
    both differ by more than the delay floor.
    """
    fa, fb = flatten(figures_a), flatten(figures_b)
    out = []
    for key in sorted(set(fa) | set(fb)):
        leaf = key.split(".")[-1]
        if leaf in ("ir2_ir1", "i_ef_rel_err", "rate_gbps", "edge_10_90_ps", "t_x_ps", "dir") \
                or leaf.endswith("_formula"):
            continue
        if key not in fa or key not in fb:
            out.append((key, fa.get(key, math.nan), fb.get(key, math.nan), False))
            continue
        a, b = fa[key], fb[key]
        rel, floor = _tol(key)
        ok = math.isfinite(a) and math.isfinite(b) and \
            abs(a - b) <= max(rel * max(abs(a), abs(b)), floor)
        out.append((key, a, b, ok))
    # rise/fall order, of the delays and of the 20-80 % edge times
    floor = TOLERANCES["delay"][1]
    for rk, fk_ in (("rise_delay_ps", "fall_delay_ps"), ("rise_time_ps", "fall_time_ps")):
        for key in fa:
            if key.endswith(rk):
                fk = key[: -len(rk)] + fk_
                if fk in fa and key in fb and fk in fb:
                    da, db = fa[key] - fa[fk], fb[key] - fb[fk]
                    if abs(da) > floor and abs(db) > floor and (da > 0) != (db > 0):
                        out.append((key[: -len(rk)] + rk.replace("rise", "rise_minus_fall"), da, db, False))
    return out


# ---------------------------------------------------------------- the runner

def run_all(netlist_file: Path, cell: str = CELL, corners=("typ", "slow"),
            tag: str = "sim") -> dict:
    """DC and transient tests at each corner, with the verdicts."""
    dc = {c: dc_test(netlist_file, c, cell, run_name=f"{tag}-dc") for c in corners}
    tr = {c: tran_test(netlist_file, c, cell, run_name=f"{tag}-tran") for c in corners}
    verdicts = {
        "i_ef_formula": judge_i_ef(dc),
        "vce_dc": judge_vce(dc),
        "swing_pad": judge_swing(tr),
        "ringing": judge_ringing(tr),
        "delays": judge_delays(tr),
    }
    return {"netlist": str(netlist_file), "cell": cell, "dc": dc, "tran": tr,
            "verdicts": {k: vars(v) for k, v in verdicts.items()}}


def figures(result: dict) -> dict:
    """The figure set compare() takes: DC per corner and state, transient per corner."""
    out: dict = {}
    for c, res in result["dc"].items():
        for state in ("high", "low"):
            out[f"dc.{c}.{state}"] = {k: v for k, v in res[state].items()
                                      if k in DC_QUANTITIES + ("r1", "r2")}
    for c, f in result["tran"].items():
        out[f"tran.{c}"] = {k: f[k] for k in (
            "swing_settled_mv", "swing_eye_mv", "rise_delay_ps", "fall_delay_ps",
            "rise_time_ps", "fall_time_ps",
            "overshoot_mv", "undershoot_mv", "ringing_mv", "margin_left_mv", "v_hi", "v_lo")}
    return out


def main(argv=None) -> int:
    import argparse
    import json
    from . import REPO
    ap = argparse.ArgumentParser(description="fpd_ef DC and transient tests at typ and slow")
    ap.add_argument("netlist", nargs="?", default=str(REPO / "cells" / CELL / f"{CELL}.spice"))
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--tag", default="sim")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--compare", help="a figures JSON (e.g. from the schematic) to compare with")
    a = ap.parse_args(argv)
    res = run_all(Path(a.netlist), a.cell, a.corners, a.tag)
    figs = figures(res)
    out = rundir.run_dir(f"{a.tag}-figures", fresh=False)
    slim = {k: v for k, v in res.items() if k != "tran"}
    slim["tran"] = {c: {k: v for k, v in f.items()} for c, f in res["tran"].items()}
    rundir.write_atomic(out / "result.json", json.dumps(slim, indent=1, default=str))
    rundir.write_atomic(out / "figures.json", json.dumps(figs, indent=1))
    ok = True
    for c, r in res["dc"].items():
        for state in ("high", "low"):
            d = r[state]
            print(f"DC {c:4s} X {state:4s}: I_EF {d['i_ef']*1e3:.4f} mA  formula {d['i_ef_formula']*1e3:.4f} mA "
                  f"(rel {d['i_ef_rel_err']:+.2e})  I_R1 {d['i_r1']*1e3:.4f} I_R2 {d['i_r2']*1e3:.4f} mA "
                  f"(I_R2/I_R1 {d['ir2_ir1']:.3f})  R1 {d['r1']:.2f} R2 {d['r2']:.1f} ohm in circuit, "
                  f"design {d['r1_corner']:.2f} / {d['r2_corner']:.1f} ohm  "
                  f"VBE2 {d['vbe2']:.4f} VD1 {d['vd1']:.4f}  "
                  f"VCE Q1 {d['vce_q1']:.3f} Q2 {d['vce_q2']:.3f} D1 {d['vce_d1']:.3f} V  OUT {d['v_out']:.3f} V")
    for c, f in res["tran"].items():
        print(f"TRAN {c:4s}: swing eye {f['swing_eye_mv']:.1f} mV settled {f['swing_settled_mv']:.1f} mV  "
              f"delay rise {f['rise_delay_ps']:.2f} fall {f['fall_delay_ps']:.2f} ps  "
              f"20-80 % rise {f['rise_time_ps']:.2f} fall {f['fall_time_ps']:.2f} ps  "
              f"overshoot {f['overshoot_mv']:.1f} undershoot {f['undershoot_mv']:.1f} mV  "
              f"ringing {f['ringing_mv']:.1f} mV vs margin {f['noise_margin_mv']:.1f} mV "
              f"(left {f['margin_left_mv']:.1f})  I(VCC) mean {f['i_vcc_mean_ma']:.3f} mA")
    for k, v in res["verdicts"].items():
        print(f"VERDICT {k}: {'PASS' if v['ok'] else 'FAIL'} worst {v['worst']:.4g} at {v['where']} "
              f"(limit {v['limit']:.4g}) {v['detail']}")
        ok &= bool(v["ok"])
    if a.compare:
        ref = json.loads(Path(a.compare).read_text())
        bad = [r for r in compare(figs, ref) if not r[3]]
        for key, x, y, _ in bad:
            print(f"COMPARE differs: {key}: {x:.5g} vs {y:.5g}")
        print(f"COMPARE {'PASS' if not bad else 'FAIL'} against {a.compare}")
        ok &= not bad
    print(f"figures: {out / 'figures.json'}")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
