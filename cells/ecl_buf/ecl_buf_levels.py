"""Schematic-level delay, power and DC VCE of the library's logic-level schemes.

    python cells/ecl_buf/ecl_buf_levels.py [--out DIR] [--schematic F] [--mirror F] [--jobs N]

Three variants of one buffer stage, all at the same tail current (the tail QT,
its emitter resistor and the bias track from cells/bias_mirror/bias_mirror.spice,
as in the two hand-written schematics) and the same resistor sizes:

  cascode     exactly the hand-written subcircuit of cells/ecl_buf/ecl_buf.spice
              (pair QA/QAN at follower level, cascodes on VCC, rppd loads, one
              self-biased feedback-controlled pull-down emitter follower, FPD,
              on each load node);
  no_cascode  the same with the two cascodes removed and the pair collectors on
              the load nodes ON/OP directly (inputs still at follower level);
  cml         pair, loads and tail only: no cascode and no followers; the outputs
              are the load nodes themselves (Y on the node that rises with A), so
              the next stage's inputs are at collector level.

The variants are derived from the parsed device lines of the schematic
(etile.netlist.parse), found by their connections, not by their names; the
cascode variant's regenerated text is checked to convert to exactly what the
file itself converts to (etile.netlist.convert), so variant (a) is the file.

One ngspice run per variant and corner (typ, slow: etile.sim.corner, rails
etile.sim.rails), in a run folder of its own (build/levels-<variant>-<corner>),
with the kit's .spiceinit copied in by etile.sim's runner. The run holds two
circuits (the second loaded by `source`):

  chain  three stages in a row, ideal differential DC sources on the first.
         The measured stage is the middle one: driven by an identical stage and
         loaded by one. The ideal sources start at (VCC+VT)/2 and VT (only a
         start: it decides the logic state) and are then set, ITERATIONS times,
         to the first stage's own output levels, so that the first stage is
         driven at the scheme's own levels; the run fails if the last setting
         moved them by more than LEVEL_SETTLED_V. Each state: A of the first
         stage high, then low. DC VCE = V(C) - V(E) of every npn13G2 of the
         middle stage.
  ring   five stages, the last stage's Y and YN crossed into the first stage's
         AN and A (one inversion), started from its DC point by a current kick
         (a PWL current source into the first stage's A). From v(p0) - v(n0):
         rising zero crossings after T_FROM_PS; the period is the time between
         the first and the last of them over the number of periods between
         them (at least MIN_PERIODS); stage delay = period / (2 x 5). The mean
         period of the first and the second half of those periods must agree
         within STEADY_REL (else the ring has not settled: an error).

Power per stage (the specification's definitions.power, through
etile.sim.power_drawn): VCC times the stages' mean current from VCC over the
same whole periods, over the five stages. The stages' current is the VCC
source's less the mirror's share: the mirror's whole current from VCC,
measured by a 0 V source in series with its VCC pin (this includes the five
tails' base currents, which flow through RREF); the mirror's power, VCC
times it, is reported beside. The current the FPD followers sink into VT is
drawn from VCC and not credited back; it is reported beside the power, per
stage.

Every figure of every run must be there and finite; a run that does not give
one stops the study with etile.ReportError naming the variant and corner.
Bad input (a schematic without its .subckt, a device line the study cannot
place) stops before any run folder is made.

Writes levels.json and levels.md into --out (default build/levels-result/).
"""
from __future__ import annotations

import argparse
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

_REPO = Path(__file__).resolve().parent.parent.parent
if str(_REPO) not in sys.path:
    sys.path.insert(0, str(_REPO))

from etile import REPO, EtileError, ReportError, cells_root, kit, netlist, rundir, sim, spec, stage  # noqa: E402
from etile.netlist import Device, Subckt, same  # noqa: E402

CELL = "ecl_buf"
MIRROR = "bias_mirror"
PORTS = ("A", "AN", "Y", "YN", "VCC", "VT", "VB", "VEE", "SUB")
MIRROR_PORTS = ("VB", "VCC", "VT", "VEE", "SUB")
VARIANTS = ("cascode", "no_cascode", "cml")
LABELS = {"cascode": "(a) cascode", "no_cascode": "(b) no cascode", "cml": "(c) CML, no followers"}
CORNERS = ("typ", "slow")

RING_STAGES = 5
CHAIN_STAGES = 3
MEASURED = 1                # the chain's middle stage
ITERATIONS = 4              # settings of the chain's ideal inputs to the first stage's outputs
LEVEL_SETTLED_V = 1e-3      # the last setting may move them by no more than this

# ring transient (ps); every time a multiple of 0.1 ps (toolchain notes, section 6)
TSTEP_PS = sim.TSTEP_PS
TMAX_PS = sim.TMAX_PS
TSTOP_PS = 3000.0
T_FROM_PS = 1500.0
MIN_PERIODS = 8
STEADY_REL = 0.01
KICK_A = 0.5e-3             # the start-up kick: 0.5 mA into p0 from 10 to 32 ps
KICK_PWL = "pwl(0 0 10p 0 12p {a} 30p {a} 32p 0)"
TIMEOUT_S = 3600


def default_schematic() -> Path:
    return cells_root() / CELL / f"{CELL}.spice"


def default_mirror() -> Path:
    return cells_root() / MIRROR / f"{MIRROR}.spice"


# ------------------------------------------------------------------ the variants

def _one(cands: list[Device], what: str, where: str) -> Device:
    if len(cands) != 1:
        raise ReportError(f"{where}: expected one {what}, found {[d.name for d in cands] or 'none'}")
    return cands[0]


def _parse(path: Path, cell: str, ports) -> Subckt:
    """The subckt `cell` of a hand-written schematic, checked first (etile.netlist.check_schematic)."""
    path = Path(path)
    netlist.check_schematic(path, cell, list(ports))
    subs = netlist.parse(path.read_text(), str(path))
    if cell.lower() not in subs:
        raise ReportError(f"{path}: no .subckt {cell}")
    return subs[cell.lower()]


def structure(sub: Subckt, where: str) -> dict[str, Device | str]:
    """The stage's parts, found by their connections: tail QT (base on VB) and
    its emitter resistor, pair QA/QAN (bases on A/AN, emitters on the tail's
    collector), cascodes QCA/QCAN (bases on VCC, emitters on the pair
    collectors), the loads from VCC to the cascode collectors ON/OP, and the
    followers whose emitters are Y and YN (on OP and ON: Y follows A)."""
    pn = {p.lower(): p for p in sub.ports}
    vcc, a, an, vb, y, yn = (pn[k] for k in ("vcc", "a", "an", "vb", "y", "yn"))
    npn = [d for d in sub.devices if d.kind == "npn"]
    res = [d for d in sub.devices if d.kind == "res"]
    qt = _one([d for d in npn if same(d.nodes[1], vb)], "tail npn13G2 with its base on VB", where)
    re_ = _one([d for d in res if any(same(n, qt.nodes[2]) for n in d.nodes[:2])],
               f"tail emitter resistor on {qt.name}'s emitter", where)
    qa = _one([d for d in npn if same(d.nodes[1], a)], "pair npn13G2 with its base on A", where)
    qan = _one([d for d in npn if same(d.nodes[1], an)], "pair npn13G2 with its base on AN", where)
    for q in (qa, qan):
        if not same(q.nodes[2], qt.nodes[0]):
            raise ReportError(f"{where}: {q.name}'s emitter {q.nodes[2]} is not the tail's collector {qt.nodes[0]}")
    qca = _one([d for d in npn if same(d.nodes[2], qa.nodes[0]) and same(d.nodes[1], vcc)],
               f"cascode with its base on VCC and its emitter on {qa.name}'s collector", where)
    qcan = _one([d for d in npn if same(d.nodes[2], qan.nodes[0]) and same(d.nodes[1], vcc)],
                f"cascode with its base on VCC and its emitter on {qan.name}'s collector", where)
    on, op = qca.nodes[0], qcan.nodes[0]

    def load(node):
        return _one([d for d in res if {n.lower() for n in d.nodes[:2]} == {vcc.lower(), node.lower()}],
                    f"load resistor from VCC to {node}", where)

    rla, rlan = load(on), load(op)
    fy = _one([d for d in npn if same(d.nodes[2], y)], "follower with its emitter on Y", where)
    fyn = _one([d for d in npn if same(d.nodes[2], yn)], "follower with its emitter on YN", where)
    if not (same(fy.nodes[1], op) and same(fyn.nodes[1], on)):
        raise ReportError(f"{where}: Y's follower {fy.name} is on {fy.nodes[1]} and YN's {fyn.name} on "
                          f"{fyn.nodes[1]}: expected {op} ({qan.name}'s side) and {on} ({qa.name}'s side)")
    return dict(qt=qt, re=re_, qa=qa, qan=qan, qca=qca, qcan=qcan, rla=rla, rlan=rlan, fy=fy, fyn=fyn,
                on=on, op=op, y=y, yn=yn)


def _renamed(d: Device, names: dict[str, str]) -> Device:
    return Device(d.name, d.kind, [names.get(n.lower(), n) for n in d.nodes], d.model, dict(d.params))


def variant_devices(sub: Subckt, variant: str, where: str) -> list[Device]:
    """The device lines of one variant, derived from the schematic's."""
    s = structure(sub, where)
    if variant == "cascode":
        return [_renamed(d, {}) for d in sub.devices]
    if variant == "no_cascode":
        drop = {s["qca"].name, s["qcan"].name}
        names = {s["qa"].nodes[0].lower(): s["on"], s["qan"].nodes[0].lower(): s["op"]}
        return [_renamed(d, names) for d in sub.devices if d.name not in drop]
    if variant == "cml":
        keep = {s[k].name for k in ("qt", "re", "qa", "qan", "rla", "rlan")}
        # QA's side is ON (low when A is high): YN; QAN's side OP: Y
        names = {s["qa"].nodes[0].lower(): s["yn"], s["on"].lower(): s["yn"],
                 s["qan"].nodes[0].lower(): s["y"], s["op"].lower(): s["y"]}
        return [_renamed(d, names) for d in sub.devices if d.name in keep or d.kind == "tap"]
    raise EtileError(f"no level variant {variant!r} (have {VARIANTS})")


def _check_nets(name: str, ports: list[str], devices: list[Device], where: str) -> None:
    """Every internal net of a derived variant reaches at least two device
    terminals (a dangling net would be hidden by rshunt, not flagged)."""
    count: dict[str, int] = {}
    for d in devices:
        for n in d.nodes:
            count[n.lower()] = count.get(n.lower(), 0) + 1
    port_l = {p.lower() for p in ports}
    bad = sorted(n for n, k in count.items() if k < 2 and n not in port_l)
    if bad:
        raise ReportError(f"{where}: variant {name} leaves nets {bad} on one terminal")


def subckt_text(name: str, ports: list[str], devices: list[Device]) -> str:
    """Schematic-form device lines (as the hand-written files write them)."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for d in devices:
        lines.append(" ".join([d.name, *d.nodes, d.model] + [f"{k}={v}" for k, v in d.params.items()]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def variants(schematic: Path, kit_root: Path) -> dict[str, netlist.Converted]:
    """{variant: the ngspice subckt (etile.netlist.convert) named ecl_buf_<variant>}."""
    schematic = Path(schematic)
    sub = _parse(schematic, CELL, PORTS)
    where = str(schematic)
    # the regeneration is faithful: the unchanged lines convert to what the file converts to
    same_text = netlist.convert(subckt_text(sub.name, sub.ports, variant_devices(sub, "cascode", where)),
                                CELL, kit_root).text
    if same_text != netlist.convert(schematic, CELL, kit_root).text:
        raise EtileError(f"{where}: the regenerated cascode subckt differs from the file's own conversion")
    out = {}
    for v in VARIANTS:
        devs = variant_devices(sub, v, where)
        name = f"{CELL}_{v}"
        _check_nets(v, sub.ports, devs, where)
        out[v] = netlist.convert(subckt_text(name, sub.ports, devs), name, kit_root)
    return out


def npn_lines(conv: netlist.Converted) -> list[tuple[str, str, str]]:
    """(device, collector, emitter) of each npn13G2 of a converted subckt, in its order."""
    out = []
    for line in conv.text.splitlines():
        t = line.split()
        if len(t) >= 6 and t[0].upper().startswith("X") and t[5] == "npn13G2":
            out.append((t[0][1:], t[1], t[3]))
    if not out:
        raise ReportError(f"{conv.name}: no npn13G2 device")
    return out


# ------------------------------------------------------------------ the decks

def _instance(name: str, conv: netlist.Converted, nets: dict[str, str]) -> str:
    missing = [p for p in conv.ports if p.lower() not in nets]
    if missing:
        raise EtileError(f"no net for ports {missing} of {conv.name}")
    return f"{name} {' '.join(nets[p.lower()] for p in conv.ports)} {conv.name}\n"


def _stage_nets(a: str, an: str, y: str, yn: str) -> dict[str, str]:
    return {"a": a, "an": an, "y": y, "yn": yn, "vcc": "vcc", "vt": "vt", "vb": "vb", "vee": "0", "sub": "0"}


def _supplies(r: dict, mirror: netlist.Converted) -> str:
    return (f"VCC vcc 0 dc {r['vcc']:.6g}\nVVT vt 0 dc {r['vt']:.6g}\n"
            "* the mirror's current from VCC, sensed by a 0 V source in series with its VCC pin\n"
            "VSM vcc vccm 0\n"
            + _instance("XM", mirror, {"vb": "vb", "vcc": "vccm", "vt": "vt", "vee": "0", "sub": "0"}))


def chain_deck(c: sim.Corner, variant: str, conv: netlist.Converted, mirror: netlist.Converted,
               ring_file: str) -> tuple[str, list[str], list[str]]:
    """The chain's deck (DC) whose control block then loads the ring (`source
    ring_file`), runs its transient and writes its waveform. Returns (deck,
    printed names, the measured stage's npn13G2 names)."""
    r = sim.rails(c)
    stages = "".join(_instance(f"XS{k}", conv, _stage_nets(f"a{k}", f"an{k}", f"a{k + 1}", f"an{k + 1}"))
                     for k in range(CHAIN_STAGES))
    top = _stage_nets(f"a{MEASURED}", f"an{MEASURED}", f"a{MEASURED + 1}", f"an{MEASURED + 1}")

    def node(n: str) -> str:
        """A node of the measured stage at the top of the deck: a port's net, else x<stage>.<node>."""
        return top[n.lower()] if n.lower() in (p.lower() for p in conv.ports) else f"xs{MEASURED}.{n}"

    devs = npn_lines(conv)
    start_hi, start_lo = (r["vcc"] + r["vt"]) / 2, r["vt"]
    ctl = ["set num_threads=1"]
    names: list[str] = []
    for state, (va, van) in (("high", (start_hi, start_lo)), ("low", (start_lo, start_hi))):
        ctl += [f"alter va dc = {va:.6g}", f"alter van dc = {van:.6g}", "op"]
        for it in range(ITERATIONS):
            # the ideal inputs set to the first stage's own outputs
            ctl += ["let h = v(a1)", "let l = v(an1)", "alter va dc = h", "alter van dc = l", "op"]
            for k, e in ((f"it{it}_a1", "v(a1)"), (f"it{it}_an1", "v(an1)")):
                ctl += [f"let m_{state}_{k} = {e}", f"print m_{state}_{k}"]
                names.append(f"m_{state}_{k}")
        lets = {"va": "v(a0)", "van": "v(an0)", "a_in": f"v(a{MEASURED})", "an_in": f"v(an{MEASURED})",
                "y_out": f"v(a{MEASURED + 1})", "yn_out": f"v(an{MEASURED + 1})",
                "i_mirror": "i(vsm)", "i_vcc": "-i(vcc)", "i_vt": "-i(vvt)"}
        for dev, cn, en in devs:
            lets[f"vce_{dev.lower()}"] = f"v({node(cn)})-v({node(en)})"
        for k, e in lets.items():
            ctl += [f"let m_{state}_{k} = {e}", f"print m_{state}_{k}"]
            names.append(f"m_{state}_{k}")
    ctl += [f"source {ring_file}",
            sim.tran_line(TSTOP_PS).strip(),
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            "wrdata ring.txt " + " ".join(RING_COLS)]
    deck = (sim._header(c, False, f"{CELL} levels {variant} chain") + conv.text + mirror.text
            + _supplies(r, mirror)
            + f"VA a0 0 dc {start_hi:.6g}\nVAN an0 0 dc {start_lo:.6g}\n" + stages
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    return deck, names, [d for d, _, _ in devs]


RING_COLS = ["v(p0)", "v(n0)", "i(vcc)", "i(vvt)", "i(vsm)"]


def ring_deck(c: sim.Corner, variant: str, conv: netlist.Converted, mirror: netlist.Converted) -> str:
    """Five stages in a ring, the last one's Y/YN crossed into the first one's AN/A."""
    r = sim.rails(c)
    lines = []
    for k in range(RING_STAGES):
        last = k == RING_STAGES - 1
        y, yn = ("n0", "p0") if last else (f"p{k + 1}", f"n{k + 1}")
        lines.append(_instance(f"XR{k}", conv, _stage_nets(f"p{k}", f"n{k}", y, yn)))
    kick = KICK_PWL.format(a=f"{KICK_A:.6g}")
    return (sim._header(c, False, f"{CELL} levels {variant} ring") + conv.text + mirror.text
            + _supplies(r, mirror) + "".join(lines)
            + f"* the start-up kick: a current pulse into p0\nIKICK 0 p0 {kick}\n.end\n")


# ------------------------------------------------------------------ measuring

def _crossings(t: list[float], v: list[float], t_from: float) -> list[float]:
    """Times (linear between samples) where v rises through 0, at or after t_from."""
    return [tc for tc, d in sim.zero_crossings(t, v, t_from) if d > 0]


_mean_between = sim.mean_between


def measure_ring(w: dict[str, list[float]], rails: dict[str, float]) -> dict:
    t = [x * 1e12 for x in w["time"]]
    d = [p - n for p, n in zip(w["v(p0)"], w["v(n0)"])]
    if t[-1] < TSTOP_PS - 1:
        raise ReportError(f"ring waveform ends at {t[-1]:.1f} ps, before {TSTOP_PS} ps")
    xs = _crossings(t, d, T_FROM_PS)
    period, n, t0, t1, p_first, p_second = stage.ring_period(xs, T_FROM_PS, MIN_PERIODS, STEADY_REL)
    win = [x for ti, x in zip(t, d) if t0 <= ti <= t1]
    i_vcc = -_mean_between(t, w["i(vcc)"], t0, t1)      # out of the source: into the circuit
    i_vt = -_mean_between(t, w["i(vvt)"], t0, t1)
    i_m = _mean_between(t, w["i(vsm)"], t0, t1)          # through VSM from vcc into the mirror
    p = sim.power_drawn(rails["vcc"], (i_vcc - i_m) * 1e3, i_vt * 1e3, rails["vt"], per=RING_STAGES)
    out = {
        "period_ps": period, "periods": n, "t_first_ps": t0, "t_last_ps": t1,
        "period_first_half_ps": p_first, "period_second_half_ps": p_second,
        "stage_delay_ps": period / (2 * RING_STAGES),
        "diff_swing_pp_v": max(win) - min(win),
        "i_vcc_ma": i_vcc * 1e3, "i_vt_sunk_ma": -i_vt * 1e3, "i_mirror_ma": i_m * 1e3,
        "i_vcc_stages_ma": (i_vcc - i_m) * 1e3,
        # what the stages draw from VCC and do not sink into VT leaves through the tails: their
        # collector current (their base current comes from the bias track, in the mirror's share)
        "i_tail_ma": (i_vcc - i_m + i_vt) / RING_STAGES * 1e3,
        "p_mirror_mw": rails["vcc"] * i_m * 1e3,
        "p_stage_mw": p["p_mw"], "i_vt_sunk_stage_ma": p["i_vt_sunk_ma"],
    }
    for k, v in out.items():
        if not math.isfinite(v):
            raise ReportError(f"ring: {k} is {v}")
    return out


def measure_chain(vals: dict[str, float], devs: list[str]) -> dict:
    lim = float(spec.limit("vce_dc_max_v"))
    out: dict = {"states": {}}
    worst, where = -math.inf, ""
    for state in ("high", "low"):
        g = {k[len(f"m_{state}_"):]: v for k, v in vals.items() if k.startswith(f"m_{state}_")}
        last, prev = ITERATIONS - 1, ITERATIONS - 2
        moved = max(abs(g[f"it{last}_a1"] - g[f"it{prev}_a1"]), abs(g[f"it{last}_an1"] - g[f"it{prev}_an1"]))
        if moved > LEVEL_SETTLED_V:
            raise ReportError(f"chain, A {state}: the first stage's output levels still moved by "
                              f"{moved * 1e3:.2f} mV at the last setting of its inputs")
        hi_lo = (g["a_in"], g["an_in"]) if state == "high" else (g["an_in"], g["a_in"])
        if not hi_lo[0] > hi_lo[1]:
            raise ReportError(f"chain, A {state}: the measured stage's inputs are not in that state "
                              f"(A {g['a_in']:.4f} V, AN {g['an_in']:.4f} V)")
        vce = {d: g[f"vce_{d.lower()}"] for d in devs}
        for d, v in vce.items():
            if v > worst:
                worst, where = v, f"{d}, A {state}"
        out["states"][state] = {
            "input_high_v": hi_lo[0], "input_low_v": hi_lo[1],
            "ideal_a_v": g["va"], "ideal_an_v": g["van"], "levels_moved_last_mv": moved * 1e3,
            "output_y_v": g["y_out"], "output_yn_v": g["yn_out"],
            "i_vcc_ma": g["i_vcc"] * 1e3, "i_vt_sunk_ma": -g["i_vt"] * 1e3, "i_mirror_ma": g["i_mirror"] * 1e3,
            "vce_v": vce,
        }
    out.update(vce_max_v=worst, vce_max_at=where, vce_limit_v=lim, within_limit=worst <= lim)
    return out


# ------------------------------------------------------------------ running

def run_one(variant: str, corner_name: str, conv: netlist.Converted, mirror: netlist.Converted) -> dict:
    """One ngspice run (chain DC, then the ring) of one variant at one corner."""
    c = sim.corner(corner_name)
    r = sim.rails(c)
    ring = ring_deck(c, variant, conv, mirror)
    deck, names, devs = chain_deck(c, variant, conv, mirror, "ring.cir")
    try:
        run = rundir.run_dir(f"levels-{variant}-{corner_name}")
        rundir.write_atomic(run / "ring.cir", ring)
        text = sim._run_ngspice(run, deck, "levels", timeout=TIMEOUT_S)
        vals = sim.parse_prints(text, names)
        dc = measure_chain(vals, devs)
        w = sim.read_wrdata(run / "ring.txt", RING_COLS)
        ring_fig = measure_ring(w, r)
    except (EtileError, subprocess.TimeoutExpired) as e:
        first = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        raise ReportError(f"levels study, variant {variant}, corner {corner_name}: {first}") from e
    return {"variant": variant, "corner": corner_name, "rails": r, "run": str(run), "ring": ring_fig, "dc": dc}


def source_commit() -> str:
    """The commit of the sources, as a cell's report names it (etile.flow.source_commit)."""
    from etile.flow import source_commit as commit_of_sources
    return commit_of_sources()


def run(schematic: Path | None = None, mirror_file: Path | None = None, corners=CORNERS,
        jobs: int = 2) -> dict:
    """Every variant at every corner. Inputs are read and checked before any run folder is made."""
    schematic = Path(schematic or default_schematic())
    mirror_file = Path(mirror_file or default_mirror())
    root = kit.kit_root()
    convs = variants(schematic, root)
    _parse(mirror_file, MIRROR, MIRROR_PORTS)
    mirror = netlist.convert(mirror_file, MIRROR, root)
    for cn in corners:
        sim.corner(cn)
    spec.limit("vce_dc_max_v")
    jobs_list = [(v, cn) for v in VARIANTS for cn in corners]
    with ThreadPoolExecutor(max(1, min(jobs, 2))) as ex:
        futs = [(j, ex.submit(run_one, j[0], j[1], convs[j[0]], mirror)) for j in jobs_list]
        results, errors = {}, []
        for (v, cn), f in futs:
            try:
                results.setdefault(v, {})[cn] = f.result()
            except EtileError as e:
                errors.append(str(e).strip().splitlines()[0])
    if errors:
        raise ReportError("; ".join(errors))
    for cn in corners:
        ref = results["cascode"][cn]["ring"]["stage_delay_ps"]
        for v in VARIANTS:
            results[v][cn]["ring"]["delay_rel_cascode"] = results[v][cn]["ring"]["stage_delay_ps"] / ref
    return {"schematic": str(schematic), "mirror": str(mirror_file), "corners": list(corners),
            "variants": list(VARIANTS), "labels": LABELS, "results": results,
            "conditions": {"ring_stages": RING_STAGES, "chain_stages": CHAIN_STAGES, "measured_stage": MEASURED,
                           "tstop_ps": TSTOP_PS, "t_from_ps": T_FROM_PS, "tstep_ps": TSTEP_PS, "tmax_ps": TMAX_PS,
                           "kick": f"IKICK 0 p0 {KICK_PWL.format(a=KICK_A)}", "steady_rel": STEADY_REL}}


def figures(res: dict) -> dict:
    """{variant: {corner: the table's figures}}."""
    out = {}
    for v in res["variants"]:
        for cn in res["corners"]:
            r = res["results"][v][cn]
            out.setdefault(v, {})[cn] = {
                "stage_delay_ps": r["ring"]["stage_delay_ps"],
                "delay_rel_cascode": r["ring"]["delay_rel_cascode"],
                "p_stage_mw": r["ring"]["p_stage_mw"],
                "vce_max_v": r["dc"]["vce_max_v"],
            }
    return out


def table(res: dict) -> list[str]:
    lim = res["results"]["cascode"][res["corners"][0]]["dc"]["vce_limit_v"]
    L = ["| variant | corner | stage delay (ps) | delay / cascode | power per stage = VCC x I(VCC) (mW) | "
         "sunk into VT per stage (mA) | "
         f"largest DC VCE (V) | device (state) | within limits.vce_dc_max_v ({lim:g} V) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for cn in res["corners"]:
        for v in res["variants"]:
            r = res["results"][v][cn]
            L.append(f"| {res['labels'][v]} | {cn} | {r['ring']['stage_delay_ps']:.2f} | "
                     f"{r['ring']['delay_rel_cascode']:.2f} | {r['ring']['p_stage_mw']:.3f} | "
                     f"{r['ring']['i_vt_sunk_stage_ma']:.3f} | "
                     f"{r['dc']['vce_max_v']:.3f} | {r['dc']['vce_max_at']} | "
                     f"{'yes' if r['dc']['within_limit'] else 'no'} |")
    return L


def detail_tables(res: dict) -> list[str]:
    L = ["| variant | corner | ring period (ps), periods averaged | diff. swing p-p (V) | I from VCC stages / "
         "sunk into VT / mirror (mA) | tail current per stage (mA) | mirror power (mW) | stage inputs high / low (V), A high |",
         "|---|---|---|---|---|---|---|---|"]
    for cn in res["corners"]:
        for v in res["variants"]:
            g, d = res["results"][v][cn]["ring"], res["results"][v][cn]["dc"]["states"]["high"]
            L.append(f"| {res['labels'][v]} | {cn} | {g['period_ps']:.2f}, {g['periods']} | "
                     f"{g['diff_swing_pp_v']:.3f} | {g['i_vcc_stages_ma']:.3f} / {g['i_vt_sunk_ma']:.3f} / "
                     f"{g['i_mirror_ma']:.3f} | {g['i_tail_ma']:.3f} | {g['p_mirror_mw']:.3f} | "
                     f"{d['input_high_v']:.3f} / {d['input_low_v']:.3f} |")
    L += ["", "| variant | corner | device | DC VCE, A high (V) | DC VCE, A low (V) |", "|---|---|---|---|---|"]
    for v in res["variants"]:
        for cn in res["corners"]:
            st = res["results"][v][cn]["dc"]["states"]
            for dev in st["high"]["vce_v"]:
                L.append(f"| {res['labels'][v]} | {cn} | {dev} | {st['high']['vce_v'][dev]:.3f} | "
                         f"{st['low']['vce_v'][dev]:.3f} |")
    return L


def markdown(res: dict, command: str, commit: str) -> str:
    c = res["conditions"]
    head = [f"Made by `{command}` from the sources of commit {commit}.", "",
            "Schematic level (kit models, ideal rails, no layout parasitics): one ngspice run per variant and "
            "corner. Stage delay: a ring of "
            f"{c['ring_stages']} stages (one inversion), period between rising crossings of v(p0)=v(n0) after "
            f"{c['t_from_ps']:g} ps over whole periods, divided by {2 * c['ring_stages']}. Power per stage (the "
            "specification's definitions.power): VCC times the stages' mean current from VCC over the same "
            "periods, which is the VCC source's less the bias mirror's whole current (a 0 V source in series "
            f"with its VCC pin; it includes the tails' base currents), over {c['ring_stages']} stages; the "
            "current the stages sink into VT is drawn from VCC, not credited back, and reported beside it. "
            "Tail current per stage: the stages' mean current from VCC less that sunk into VT, over "
            f"{c['ring_stages']}: what leaves through the tails' collectors. DC VCE: the "
            f"middle stage of a {c['chain_stages']}-stage chain whose first stage is driven at the scheme's own "
            "levels, A high and A low; every npn13G2 of that stage.", ""]
    return "\n".join(head + table(res) + [""] + detail_tables(res)) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="stage delay, power and DC VCE of the logic-level schemes")
    ap.add_argument("--out", help="result folder (default build/levels-result/)")
    ap.add_argument("--schematic", help="the ecl_buf schematic (default cells/ecl_buf/ecl_buf.spice)")
    ap.add_argument("--mirror", help="the bias_mirror schematic (default cells/bias_mirror/bias_mirror.spice)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    a = ap.parse_args(argv)
    t_start = time.monotonic()
    res = run(a.schematic, a.mirror, jobs=a.jobs)
    args = list(sys.argv[1:] if argv is None else argv)
    command = " ".join(["python cells/ecl_buf/ecl_buf_levels.py"] + args)
    commit = source_commit()
    res.update(command=command, source_commit=commit)
    out = Path(a.out) if a.out else rundir.run_dir("levels-result", fresh=False)
    rundir.write_atomic(out / "levels.json", json.dumps(res, indent=1))
    md = markdown(res, command, commit)
    rundir.write_atomic(out / "levels.md", md)
    print(md)
    print(f"written: {out / 'levels.json'}, {out / 'levels.md'} ({time.monotonic() - t_start:.0f} s)")
    return 0


if __name__ == "__main__":
    from etile.cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "ecl_buf_levels"))
