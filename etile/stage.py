"""Stage delay of a differential logic cell (target.ecl_buf_stage_delay) and
its row of fig.kit_compare: `python -m etile.stage ecl_buf`.

Everything runs on the cell's Magic-extracted netlist and, for the
comparison that checks every figure, on its hand-written schematic, at typ
and slow (etile.sim.corner, etile.sim.rails). One ngspice run per point, in
a run folder of its own, one thread each (etile.sim's runner).

chain   (chain())  an ideal differential source at the bench's stated levels
        (etile.sim.levels), CHAIN_PATTERN at CHAIN_RATE_GBPS with edges whose
        10-90 % time is the specification's sdc.input_transition_ps, into a
        driver instance of the cell, which drives the cell under test (DUT),
        whose outputs drive `fanout` instances (1, and the specification's
        sdc.max_fanout); every instance from the same netlist file; the
        loads' own outputs are left open. The bias track VB comes from the
        bias cell the bench names (BIAS: bias_mirror's hand-written
        schematic) on a VCC source of its own; the driver and the loads sit
        on library rails of their own; the DUT on VCC and VT sources of its
        own, its VEE pin on a 0 V source and its VB pin through a 0 V
        source. The pattern is slow enough to settle: a bit lasts
        1000 / CHAIN_RATE_GBPS ps, many times a stage's delay and edge; Y - YN
        must have the bit's sign at every bit's end (else an error), and its
        least magnitude there is reported beside its peak.
        Delay of one edge: from the DUT input's differential zero crossing
        (A - AN, made by the driver) to the DUT output's (Y - YN), in the
        same direction, before the next input edge starts; "rise" is an
        edge on which A - AN rises. The largest of each over the pattern;
        stage delay = their mean.
        Tail current: the DUT's VEE pin current less its VB pin current
        (QT's emitter current less its base current: its collector current),
        averaged over the pattern. Power per stage (the specification's
        definitions.power): VCC x the mean over the pattern of the current
        from the DUT's own VCC source; the current the DUT sinks into its
        own VT source is reported beside it and not credited back; the
        static power is the same over STATIC_WINDOW_PS, before the first
        edge.
ring    (ring())  n instances (RING_STAGES), each one's outputs on the next
        one's inputs, the last one's Y/YN crossed into the first one's AN/A
        (one inversion), started by a current kick (KICK) into the first
        stage's A; every stage on one pair of ring VCC/VT sources, the ring's
        VEE on a 0 V source and its VB through one. From v(p0) - v(n0): the
        rising zero crossings after RING_FROM_PS; period = (last - first) /
        the whole periods between them (at least RING_MIN_PERIODS); stage
        delay = period / (2 n). Steadiness: the mean period of the first and
        of the second half of those periods within RING_STEADY_REL of the
        period, else an error. Tail current and power per stage as the
        chain's, over the same whole periods, divided by n. Beside it, the
        mean stage delay of rising and of falling differential crossings
        (each stage, input crossing to the next output crossing).
cin     (input_capacitance())  the capacitance of one input leg: the DUT
        driven directly by ideal sources at the stated levels (A ramps up
        and down twice, at CIN_EDGES_PS, AN the complement, the
        sdc.input_transition_ps edge), its outputs loaded by one instance
        each; the second up and down ramps are measured, so that neither
        leg's figure holds the first transition from the DC start (A's
        first ramp drew about 0.2 fC more on the schematic in the run of
        2026-12-17). The charge each source delivers over a window of
        CIN_HALF_WINDOW_PS either side of each ramp's middle, Q_rise and
        Q_fall (negative: returned); C_A = (Q_rise - Q_fall) / (2 x swing).
        The input device's DC base current flows after the middle of the
        rising ramp and before the middle of the falling one, so it adds the
        same charge to both windows and cancels in the difference. C_AN
        likewise from AN's own rising and falling ramps. The load of one
        input (per leg) is the larger of the two.

Gates (judge()): every figure of every run exists and is finite; the DUT's
tail current within the bias bench's stated tolerance of its stated value
at each corner (the target asks for the delay at the stated tail current);
the extracted figures against the schematic's (etile.sim.compare: delays,
tail current, power, rise/fall order); the kit comparison could be made.
The target itself (judge_target) is reported, not gated: a target not met
stays on the unmet list. The chain's fan-out-1 stage delay and the ring's
are reported side by side with their difference, not gated: no number for
their agreement can be stated without the result (the ring's stages see
ring edges and toggle every half period, the chain's DUT sees a driver's
edges after at least one quiet bit, and the chain takes the largest edge).

fig.kit_compare (kit_compare()): the cell beside the kit's KIT_CELL at typ:
area from both LEF MACRO SIZEs; the kit's delay (mean of cell_rise and
cell_fall of the arc KIT_ARC) and internal energies (rise_power,
fall_power) from the kit's Liberty KIT_LIBERTY by bilinear interpolation at
input transition = sdc.input_transition_ps (taken in the Liberty's own
transition measure, as an STA tool reads the SDC) or, where that lies below
the tables' least input transition, at that least transition (the kit cell's
fastest characterised edge; the row says so), and load = one input of the
cell (cin, extracted, typ), each converted to the Liberty's units
(time_unit, capacitive_load_unit; internal energy in
capacitive_load_unit x voltage_unit^2); a load outside a table is an
error, never an extrapolation (the row is then not made and the gate
fails). Power at TOGGLE_GHZ (A a square wave
of that frequency: one rise and one fall of X per period; 1 GHz leaves a
half period of 500 ps, many times either cell's delay and output edge at
this load, so every edge completes, as the Liberty's per-edge energies
assume): the kit's f x (E_rise + E_fall) + its cell_leakage_power + the
load's C x VDD^2 x f (VDD: the Liberty's nom_voltage); not in it: the
charge of the kit cell's own input pin (its driver's power), and an input
pin's internal_power (this Liberty has none for the cell; one there is an
error, not handled). The cell's: the chain's fan-out-1 power per stage at
typ over its pattern, VCC x the mean current from VCC (the specification's
definitions.power; nearly all static: the static power is reported
beside; the pattern toggles more often than 1 GHz, so the figure at 1 GHz
lies between the two). Power-delay product = power x delay.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import REPO, EtileError, ReportError, cells_root, kit, rundir, sim, spec

TARGET = "target.ecl_buf_stage_delay"
CORNERS = ("typ", "slow")
WHICH = ("extracted", "schematic")

# chain: 12 bits at 10 Gb/s (100 ps a bit); rising and falling edges after a
# run of two and after a single bit
CHAIN_PATTERN = "001101001011"
CHAIN_RATE_GBPS = 10.0
STATIC_WINDOW_PS = (50.0, 190.0)     # inside etile.sim.LEAD_PS, before the first edge

# ring
RING_STAGES = 5
RING_TSTOP_PS = 2000.0
RING_FROM_PS = 1000.0
RING_MIN_PERIODS = 8
RING_STEADY_REL = 0.01               # the brief's steadiness criterion
KICK = "pwl(0 0 10p 0 12p 0.5m 30p 0.5m 32p 0)"   # a 0.5 mA current pulse into the first stage's A

# input capacitance
# ramp starts: A up (AN down), A down (AN up) once to leave the DC start behind, then the
# measured pair, A up and A down again
CIN_EDGES_PS = (100.0, 300.0, 500.0, 700.0)
CIN_HALF_WINDOW_PS = 50.0            # the charge window: this either side of each ramp's middle
CIN_TSTOP_PS = 800.0

# the kit's nearest cell (fig.kit_compare)
KIT_CELL = "sg13g2_buf_1"
KIT_ARC = ("A", "X")
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CORNER = "typ"
TOGGLE_GHZ = 1.0

TIMEOUT_S = 1800


# ------------------------------------------------------------------ conditions

def _sdc(key: str) -> float:
    s = spec.load().get("sdc") or {}
    if key not in s:
        raise EtileError(f"specification has no sdc.{key}")
    return float(s[key])


def target() -> dict:
    """The specification's target TARGET: {'max_ps', 'corner', 'note'}."""
    for t in spec.load().get("targets") or []:
        if isinstance(t, dict) and t.get("id") == TARGET:
            if "max_ps" not in t or "corner" not in t:
                raise EtileError(f"specification {TARGET} lacks max_ps or corner")
            return {"max_ps": float(t["max_ps"]), "corner": str(t["corner"]), "note": t.get("note", "")}
    raise EtileError(f"specification has no {TARGET} in section targets")


def fanouts() -> tuple[int, ...]:
    m = int(_sdc("max_fanout"))
    return (1, m) if m != 1 else (1,)


@dataclass
class Pins:
    """The port names a stage run needs, lower case, from the cell's bench."""
    a: str
    an: str
    y: str
    yn: str
    ports: list[str] = field(default_factory=list)


def pins(bench) -> Pins:
    names = [getattr(bench, k, None) for k in ("INPUT", "INPUT_N", "OUTPUT", "OUTPUT_N")]
    if not all(names):
        raise EtileError(f"cell bench {bench.CELL}: a stage run needs a differential cell "
                         "(INPUT, INPUT_N, OUTPUT, OUTPUT_N)")
    ports = [p.lower() for p in bench.PORTS]
    for need in [n.lower() for n in names] + ["vcc", "vt", "vee"]:
        if need not in ports:
            raise EtileError(f"cell {bench.CELL} has no port {need.upper()}")
    return Pins(*(n.lower() for n in names), ports=ports)


def _nets(p: Pins, a: str, an: str, y: str, yn: str, vcc: str, vt: str, vb: str, vee: str) -> dict[str, str]:
    return {p.a: a, p.an: an, p.y: y, p.yn: yn, "vcc": vcc, "vt": vt, "vb": vb, "vee": vee, "sub": vee}


def _subckt(cell: str, netlist_file: Path, as_name: str) -> tuple[str, list[str]]:
    """The cell from netlist_file as subcircuit as_name (the hand-written
    schematic is read as such, so the deck names it rightly)."""
    netlist_file = Path(netlist_file)
    sch = cells_root() / cell / f"{cell}.spice"
    if netlist_file.resolve() == sch.resolve():
        return sim.library_subckt(cell, as_name)
    return sim.library_subckt(cell, as_name, netlist_file)


def _bias(bench, r: dict) -> str:
    """The bias cell the bench names (its hand-written schematic) on the track
    vb, from library sources of its own."""
    cell = getattr(bench, "BIAS", None)
    if not cell:
        return ""
    text, ports = sim.library_subckt(cell, "lib_bias")
    return (text + sim.instance_line("XBIAS", "lib_bias", ports,
                                     {"vb": "vb", "vcc": "vcc_bias", "vt": "vt_lib", "vee": "0", "sub": "0"},
                                     f"{bench.CELL}'s stage deck")
            + f"VCCBIAS vcc_bias 0 dc {r['vcc']:.6g}\n")


def _lib_rails(r: dict) -> str:
    return f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\nVTLIB vt_lib 0 dc {r['vt']:.6g}\n"


def _tran(tstop_ps: float) -> str:
    return sim.tran_line(tstop_ps)


def _wrdata(cols: list[str]) -> str:
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"wrdata wave.txt {' '.join(cols)}\n")


def _run(run_name: str, deck: str, cols: list[str]) -> tuple[Path, dict[str, list[float]], list[float]]:
    run = rundir.run_dir(run_name)
    try:
        sim._run_ngspice(run, deck, "stage", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise ReportError(f"ngspice {run / 'stage.cir'} did not finish within {TIMEOUT_S} s") from e
    w = sim.read_wrdata(run / "wave.txt", cols)
    return run, w, [x * 1e12 for x in w["time"]]


# ------------------------------------------------------------------ measuring

mean_between = sim.mean_between


def zero_crossings(t: list[float], v: list[float], direction: int, t0: float, t1: float) -> list[float]:
    """Every time in [t0, t1] where v crosses 0 going in direction (+1 up, -1 down) (sim.zero_crossings)."""
    return [tc for tc, d in sim.zero_crossings(t, v, t0, t1) if d == direction]


def stage_delay(rise_ps: float, fall_ps: float) -> float:
    """The mean of the rise and the fall delay, whatever their order; both must be finite."""
    for k, v in (("rise", rise_ps), ("fall", fall_ps)):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ReportError(f"{k} delay {v!r} is not a finite number")
    return (rise_ps + fall_ps) / 2


def edge_delays(t: list[float], d_in: list[float], d_out: list[float],
                edges: list[tuple[float, int, float]], t_end: float) -> list[dict]:
    """One delay per source edge (t_50, direction, ramp start): the input
    difference's zero crossing in that direction after the ramp starts, then
    the output difference's after it, both before the next ramp starts. A
    crossing that is not there is an error naming the edge."""
    out = []
    for i, (tx, d, t_start) in enumerate(edges):
        t_next = edges[i + 1][2] if i + 1 < len(edges) else t_end
        xi = zero_crossings(t, d_in, d, t_start, t_next)
        if not xi:
            raise ReportError(f"edge at {tx} ps: the input difference does not cross zero before {t_next} ps")
        xo = zero_crossings(t, d_out, d, xi[0], t_next)
        if not xo:
            raise ReportError(f"edge at {tx} ps: the output difference does not cross zero between "
                              f"{xi[0]:.1f} and {t_next} ps")
        out.append({"t_src_ps": tx, "dir": d, "t_in_ps": xi[0], "t_out_ps": xo[0], "delay_ps": xo[0] - xi[0]})
    return out


def worst_edges(per_edge: list[dict]) -> dict:
    """The largest rise and fall delay over the edges (and the least beside), and the stage delay."""
    rise = [e["delay_ps"] for e in per_edge if e["dir"] > 0]
    fall = [e["delay_ps"] for e in per_edge if e["dir"] < 0]
    if not rise or not fall:
        raise ReportError("a stage delay needs rising and falling edges")
    r, f = max(rise), max(fall)
    return {"rise_delay_ps": r, "fall_delay_ps": f, "rise_delay_min_ps": min(rise),
            "fall_delay_min_ps": min(fall), "stage_delay_ps": stage_delay(r, f)}


def rail_figures(t, volts: dict[str, float], w: dict, cols: dict[str, str], t0: float, t1: float,
                 stages: int = 1) -> dict:
    """Mean currents and power per stage over t0..t1. cols names the columns:
    'vcc', 'vt' (sources: positive into their + node, so negated), 'vee'
    (0 V source to ground: positive out of the cell's VEE) and 'vb' (0 V
    source in series with the VB pin: positive into the cell). Power per
    stage: VCC x the mean current from VCC (etile.sim.power_drawn, the
    specification's definitions.power); the current sunk into VT beside it."""
    i_vcc = -mean_between(t, w[cols["vcc"]], t0, t1)
    i_vt = -mean_between(t, w[cols["vt"]], t0, t1)
    i_vee = mean_between(t, w[cols["vee"]], t0, t1)
    i_vb = mean_between(t, w[cols["vb"]], t0, t1) if "vb" in cols else 0.0
    p = sim.power_drawn(volts["vcc"], i_vcc * 1e3, i_vt * 1e3, volts["vt"], per=stages)
    return {"i_vcc_ma": p["i_vcc_ma"], "i_vt_sunk_ma": p["i_vt_sunk_ma"],
            "i_tail_ma": (i_vee - i_vb) * 1e3 / stages, "p_stage_mw": p["p_mw"]}


def _finite(what: str, d: dict) -> dict:
    for k, v in d.items():
        if isinstance(v, (int, float)) and not isinstance(v, bool) and not math.isfinite(v):
            raise ReportError(f"{what}: {k} is {v}")
    return d


# ------------------------------------------------------------------ chain

CHAIN_COLS = ["v(src_p)", "v(a_d)", "v(an_d)", "v(y_d)", "v(yn_d)", "i(vccd)", "i(vtd)", "i(veed)", "i(vbd)"]


def chain_deck(cell: str, netlist_file: Path, c: sim.Corner, fanout: int) -> tuple[str, list, float]:
    bench = sim.load_bench(cell)
    p = pins(bench)
    r = sim.rails(c)
    lo, hi = sim.levels(bench, r, c)
    edge = _sdc("input_transition_ps")
    src_p, edges = sim.pwl_pattern(CHAIN_PATTERN, CHAIN_RATE_GBPS, edge, lo, hi)
    src_n, _ = sim.pwl_pattern(CHAIN_PATTERN, CHAIN_RATE_GBPS, edge, hi, lo)
    text, ports = _subckt(cell, netlist_file, "stage_cell")
    if "vb" not in ports:
        raise EtileError(f"cell {cell} has no VB port: the stage deck senses the tail through it")
    lines = [
        f"VSRCP src_p 0 dc {lo:.6g} {src_p}", f"VSRCN src_n 0 dc {hi:.6g} {src_n}",
        "* the cell under test on sources of its own",
        f"VCCD vcc_d 0 dc {r['vcc']:.6g}", f"VTD vt_d 0 dc {r['vt']:.6g}",
        "VEED vee_d 0 dc 0", "VBD vb vb_d dc 0",
    ]
    deck = [sim._header(c, False, f"{cell} stage chain fan-out {fanout}"), text, _bias(bench, r),
            _lib_rails(r), "\n".join(lines) + "\n",
            sim.instance_line("XDRV", "stage_cell", ports,
                              _nets(p, "src_p", "src_n", "a_d", "an_d", "vcc_lib", "vt_lib", "vb", "0"), "driver"),
            sim.instance_line("XDUT", "stage_cell", ports,
                              _nets(p, "a_d", "an_d", "y_d", "yn_d", "vcc_d", "vt_d", "vb_d", "vee_d"), "DUT")]
    for k in range(fanout):
        deck.append(sim.instance_line(f"XL{k}", "stage_cell", ports,
                                      _nets(p, "y_d", "yn_d", f"ly{k}", f"lyn{k}", "vcc_lib", "vt_lib", "vb", "0"),
                                      "load"))
    tstop = round(sim.LEAD_PS + len(CHAIN_PATTERN) * 1000.0 / CHAIN_RATE_GBPS, 1)
    deck += [".control\nset num_threads=1\n", _tran(tstop), _wrdata(CHAIN_COLS), ".endc\n.end\n"]
    return "".join(deck), edges, tstop


def measure_chain(t: list[float], w: dict, edges, r: dict, levels: tuple[float, float], tstop: float) -> dict:
    lo, hi = levels
    mid = (lo + hi) / 2
    for tx, d, _ in edges:       # the ideal source did what was asked
        got = sim._crossing(t, w["v(src_p)"], mid, d, tx - 10, tx + 10)
        if not abs(got - tx) < 0.5:
            raise ReportError(f"source edge expected at {tx} ps, found {got}")
    d_in = [a - b for a, b in zip(w["v(a_d)"], w["v(an_d)"])]
    d_out = [a - b for a, b in zip(w["v(y_d)"], w["v(yn_d)"])]
    per_edge = edge_delays(t, d_in, d_out, edges, tstop)
    out = worst_edges(per_edge)
    ui = 1000.0 / CHAIN_RATE_GBPS
    ends = [sim._interp(t, d_out, sim.LEAD_PS + (k + 1) * ui - 0.5) for k in range(len(CHAIN_PATTERN))]
    for k, (b, v) in enumerate(zip(CHAIN_PATTERN, ends)):
        if (v > 0) != (b == "1"):
            raise ReportError(f"bit {k} ({b}): Y - YN is {v * 1e3:.1f} mV at its end")
    cols = {"vcc": "i(vccd)", "vt": "i(vtd)", "vee": "i(veed)", "vb": "i(vbd)"}
    out.update(rail_figures(t, r, w, cols, sim.LEAD_PS, tstop))
    static = rail_figures(t, r, w, cols, *STATIC_WINDOW_PS)
    out.update(p_static_mw=static["p_stage_mw"], i_tail_static_ma=static["i_tail_ma"])
    out.update(out_diff_peak_mv=max(abs(v) for v in d_out) * 1e3,
               bit_end_diff_min_mv=min(abs(v) for v in ends) * 1e3,
               in_diff_pp_mv=(max(d_in) - min(d_in)) * 1e3)
    out["edges"] = per_edge
    return _finite("chain", out)


def chain(cell: str, netlist_file: Path, corner: str, fanout: int, tag: str = "stage") -> dict:
    """The cell under test in a chain: driven by one instance, loaded by
    `fanout` (see the module's docstring)."""
    if fanout < 1:
        raise EtileError(f"fan-out {fanout} is not at least 1")
    c = sim.corner(corner)
    r = sim.rails(c)
    bench = sim.load_bench(cell)
    deck, edges, tstop = chain_deck(cell, netlist_file, c, fanout)
    run, w, t = _run(f"{tag}-chain-fo{fanout}-{corner}", deck, CHAIN_COLS)
    try:
        m = measure_chain(t, w, edges, r, sim.levels(bench, r, c), tstop)
    except ReportError as e:
        raise ReportError(f"chain fan-out {fanout}, {corner}, {Path(netlist_file).name} ({run}): {e}") from e
    m.update(corner=corner, fanout=fanout, netlist=str(netlist_file), run=str(run))
    return m


# ------------------------------------------------------------------ ring

def ring_cols(n: int) -> list[str]:
    return [f"v({s}{k})" for k in range(n) for s in ("p", "n")] + ["i(vccr)", "i(vtr)", "i(veer)", "i(vbr)"]


def ring_deck(cell: str, netlist_file: Path, c: sim.Corner, n: int) -> str:
    bench = sim.load_bench(cell)
    p = pins(bench)
    r = sim.rails(c)
    text, ports = _subckt(cell, netlist_file, "stage_cell")
    if "vb" not in ports:
        raise EtileError(f"cell {cell} has no VB port: the ring deck senses the tails through it")
    deck = [sim._header(c, False, f"{cell} stage ring of {n}"), text, _bias(bench, r), _lib_rails(r),
            "* the ring on sources of its own\n",
            f"VCCR vcc_r 0 dc {r['vcc']:.6g}\nVTR vt_r 0 dc {r['vt']:.6g}\nVEER vee_r 0 dc 0\nVBR vb vb_r dc 0\n"]
    for k in range(n):
        y, yn = ("n0", "p0") if k == n - 1 else (f"p{k + 1}", f"n{k + 1}")
        deck.append(sim.instance_line(f"XR{k}", "stage_cell", ports,
                                      _nets(p, f"p{k}", f"n{k}", y, yn, "vcc_r", "vt_r", "vb_r", "vee_r"), "ring"))
    deck += [f"* the start-up kick into the first stage's {p.a.upper()}\nIKICK 0 p0 {KICK}\n",
             ".control\nset num_threads=1\n", _tran(RING_TSTOP_PS), _wrdata(ring_cols(n)), ".endc\n.end\n"]
    return "".join(deck)


def ring_period(xs: list[float], t_from: float, min_periods: int, steady_rel: float
                ) -> tuple[float, int, float, float, float, float]:
    """A ring's period from the rising crossings xs of one stage's input
    difference after t_from: (period, whole periods, first and last crossing,
    mean period over the first and over the second half).
    Fewer than min_periods periods (not oscillating, or too slow) is an error,
    and so is a ring whose mean period over the first and over the second half
    of the window differ by more than steady_rel of the period (not settled)."""
    if len(xs) < min_periods + 1:
        raise ReportError(f"ring: {len(xs)} rising crossings of the first stage's input difference after "
                          f"{t_from:g} ps (at least {min_periods + 1} needed: not oscillating or too slow)")
    periods = len(xs) - 1
    t0, t1 = xs[0], xs[-1]
    period = (t1 - t0) / periods
    h = periods // 2
    first, second = (xs[h] - xs[0]) / h, (xs[-1] - xs[-1 - h]) / h
    if abs(first - second) > steady_rel * period:
        raise ReportError(f"ring not steady: mean period {first:.3f} ps over the first {h} periods after "
                          f"{t_from:g} ps, {second:.3f} ps over the last {h} (more than "
                          f"{steady_rel:.0%} of {period:.3f} ps apart)")
    return period, periods, t0, t1, first, second


def measure_ring(t: list[float], w: dict, r: dict, n: int, t_from: float = RING_FROM_PS) -> dict:
    if t[-1] < RING_TSTOP_PS - 1:
        raise ReportError(f"ring waveform ends at {t[-1]:.1f} ps, before {RING_TSTOP_PS:g} ps")
    diff = [[a - b for a, b in zip(w[f"v(p{k})"], w[f"v(n{k})"])] for k in range(n)]
    xs = zero_crossings(t, diff[0], +1, t_from, t[-1])
    period, periods, t0, t1, first, second = ring_period(xs, t_from, RING_MIN_PERIODS, RING_STEADY_REL)
    # each stage's delay, input difference to output difference (the last stage's output is -diff[0])
    per = {+1: [], -1: []}
    for k in range(n):
        d_out = diff[k + 1] if k + 1 < n else [-v for v in diff[0]]
        for d in (+1, -1):
            for xi in zero_crossings(t, diff[k], d, t0, t1):
                xo = zero_crossings(t, d_out, d, xi, t[-1])
                if xo:
                    per[d].append(xo[0] - xi)
    if not per[1] or not per[-1]:
        raise ReportError("ring: no stage crossings to measure rise and fall delays")
    cols = {"vcc": "i(vccr)", "vt": "i(vtr)", "vee": "i(veer)", "vb": "i(vbr)"}
    win = [v for ti, v in zip(t, diff[0]) if t0 <= ti <= t1]
    out = {"stage_delay_ps": period / (2 * n), "period_ps": period, "periods": periods,
           "period_first_half_ps": first, "period_second_half_ps": second,
           "t_first_ps": t0, "t_last_ps": t1,
           "rise_delay_mean_ps": sum(per[1]) / len(per[1]), "fall_delay_mean_ps": sum(per[-1]) / len(per[-1]),
           "diff_pp_mv": (max(win) - min(win)) * 1e3, "stages": n}
    out.update(rail_figures(t, r, w, cols, t0, t1, stages=n))
    return _finite("ring", out)


def ring(cell: str, netlist_file: Path, corner: str, n: int = RING_STAGES, tag: str = "stage") -> dict:
    """A ring of n instances of the cell with one inversion (see the module's docstring)."""
    if n < 3 or n % 2 == 0:
        raise EtileError(f"a ring of {n} stages: need an odd number, at least 3 (one crossed pair inverts)")
    c = sim.corner(corner)
    r = sim.rails(c)
    deck = ring_deck(cell, netlist_file, c, n)
    run, w, t = _run(f"{tag}-ring{n}-{corner}", deck, ring_cols(n))
    try:
        m = measure_ring(t, w, r, n)
    except ReportError as e:
        raise ReportError(f"ring of {n}, {corner}, {Path(netlist_file).name} ({run}): {e}") from e
    m.update(corner=corner, netlist=str(netlist_file), run=str(run))
    return m


# ------------------------------------------------------------------ input capacitance

CIN_COLS = ["v(a_d)", "v(an_d)", "i(vina)", "i(vinan)"]


def cin_deck(cell: str, netlist_file: Path, c: sim.Corner) -> tuple[str, float]:
    bench = sim.load_bench(cell)
    p = pins(bench)
    r = sim.rails(c)
    lo, hi = sim.levels(bench, r, c)
    ramp = round(_sdc("input_transition_ps") / 0.8, 1)

    def pwl(a, b):
        pts, level = [(0.0, a)], a
        for t0 in CIN_EDGES_PS:
            nxt = b if level == a else a
            pts += [(t0, level), (t0 + ramp, nxt)]
            level = nxt
        return "pwl(" + " ".join(f"{x:.1f}p {v:.6g}" for x, v in pts) + ")"

    text, ports = _subckt(cell, netlist_file, "stage_cell")
    deck = [sim._header(c, False, f"{cell} input capacitance"), text, _bias(bench, r), _lib_rails(r),
            f"VINA a_d 0 dc {lo:.6g} {pwl(lo, hi)}\nVINAN an_d 0 dc {hi:.6g} {pwl(hi, lo)}\n",
            sim.instance_line("XDUT", "stage_cell", ports,
                              _nets(p, "a_d", "an_d", "y_d", "yn_d", "vcc_lib", "vt_lib", "vb", "0"), "DUT"),
            sim.instance_line("XLY", "stage_cell", ports,
                              _nets(p, "y_d", "yn_d", "ly", "lyn", "vcc_lib", "vt_lib", "vb", "0"), "load"),
            ".control\nset num_threads=1\n", _tran(CIN_TSTOP_PS), _wrdata(CIN_COLS), ".endc\n.end\n"]
    return "".join(deck), hi - lo


def measure_cin(t: list[float], w: dict, swing_v: float) -> dict:
    """C of each leg (fF) from the charge its source delivers over each ramp's window."""
    if not swing_v > 0:
        raise ReportError(f"input swing {swing_v} V is not positive")

    ramp = round(_sdc("input_transition_ps") / 0.8, 1)

    def charge(col, t_ramp):
        mid = t_ramp + ramp / 2
        a, b = mid - CIN_HALF_WINDOW_PS, mid + CIN_HALF_WINDOW_PS
        # into the cell: the source's current is positive into its + node, so negated
        return -mean_between(t, w[col], a, b) * (b - a) * 1e-12

    u, d = CIN_EDGES_PS[-2:]
    qa_up, qa_dn = charge("i(vina)", u), charge("i(vina)", d)          # A rises at u, falls at d
    qn_up, qn_dn = charge("i(vinan)", d), charge("i(vinan)", u)        # AN rises at d, falls at u
    ca = (qa_up - qa_dn) / (2 * swing_v) * 1e15
    can = (qn_up - qn_dn) / (2 * swing_v) * 1e15
    out = {"c_a_ff": ca, "c_an_ff": can, "c_in_ff": max(ca, can), "swing_v": swing_v,
           "q_a_rise_fc": qa_up * 1e15, "q_a_fall_fc": qa_dn * 1e15,
           "q_an_rise_fc": qn_up * 1e15, "q_an_fall_fc": qn_dn * 1e15}
    if not (ca > 0 and can > 0):
        raise ReportError(f"input capacitance not positive: A {ca:.4g} fF, AN {can:.4g} fF")
    return _finite("input capacitance", out)


def input_capacitance(cell: str, netlist_file: Path, corner: str = KIT_CORNER, tag: str = "stage") -> dict:
    c = sim.corner(corner)
    deck, swing = cin_deck(cell, netlist_file, c)
    run, w, t = _run(f"{tag}-cin-{corner}", deck, CIN_COLS)
    try:
        m = measure_cin(t, w, swing)
    except ReportError as e:
        raise ReportError(f"input capacitance, {corner}, {Path(netlist_file).name} ({run}): {e}") from e
    m.update(corner=corner, netlist=str(netlist_file), run=str(run))
    return m


# ------------------------------------------------------------------ judging

Verdict = sim.Verdict


def judge_target(stage_delays_by_corner: dict[str, dict]) -> Verdict:
    """The target's corner's extracted fan-out-1 chain stage delay (the mean of
    its rise and fall delay) against the target's max_ps. stage_delays_by_corner:
    {corner: {'rise_delay_ps', 'fall_delay_ps'}}; the target's corner missing,
    or a delay that is not finite, is an error."""
    t = target()
    c = t["corner"]
    if c not in stage_delays_by_corner:
        raise ReportError(f"{TARGET}: no stage delay at its corner {c} (have {sorted(stage_delays_by_corner)})")
    f = stage_delays_by_corner[c]
    if not isinstance(f, dict) or "rise_delay_ps" not in f or "fall_delay_ps" not in f:
        raise ReportError(f"{TARGET}: corner {c} lacks rise_delay_ps or fall_delay_ps")
    d = stage_delay(f["rise_delay_ps"], f["fall_delay_ps"])
    return Verdict(d <= t["max_ps"], d, c, t["max_ps"],
                   f"rise {f['rise_delay_ps']:.3f} ps, fall {f['fall_delay_ps']:.3f} ps, mean {d:.3f} ps")


def judge_tail(res: dict) -> list[str]:
    """The DUT's (and each ring stage's) tail current at each corner within the bias
    bench's stated tolerance of its stated value."""
    bias = getattr(sim.load_bench(res["cell"]), "BIAS", None)
    if not bias:
        return []
    bm = sim.load_bench(bias)
    probs = []
    for which, per in res["chain"].items():
        for c, fos in per.items():
            if c not in bm.STATED_TAIL_MA:
                probs.append(f"{bias} states no tail current for corner {c}")
                continue
            stated = bm.STATED_TAIL_MA[c]
            runs = [(f"chain fan-out {fo}", f) for fo, f in fos.items()] + [("ring", res["ring"][which][c])]
            for what, f in runs:
                err = f["i_tail_ma"] / stated - 1
                if not abs(err) <= bm.TAIL_TOL_REL:
                    probs.append(f"{which} {c} {what}: tail {f['i_tail_ma']:.4f} mA, {err:+.2%} from the stated "
                                 f"{stated:g} mA (tolerance {bm.TAIL_TOL_REL:.0%})")
    return probs


COMPARED = ("rise_delay_ps", "fall_delay_ps", "rise_delay_min_ps", "fall_delay_min_ps", "stage_delay_ps",
            "i_tail_ma", "i_vcc_ma", "i_vt_sunk_ma", "p_stage_mw", "p_static_mw")
RING_COMPARED = ("stage_delay_ps", "rise_delay_mean_ps", "fall_delay_mean_ps", "i_tail_ma", "i_vcc_ma",
                 "i_vt_sunk_ma", "p_stage_mw")
POSITIVE = ("rise_delay_ps", "fall_delay_ps", "rise_delay_min_ps", "fall_delay_min_ps", "stage_delay_ps",
            "rise_delay_mean_ps", "fall_delay_mean_ps", "i_tail_ma", "i_vcc_ma", "p_stage_mw", "p_static_mw")


def figures(res: dict, which: str) -> dict:
    """The figure set etile.sim.compare takes: chain per fan-out and corner, ring per corner."""
    out: dict = {}
    for c, fos in res["chain"][which].items():
        for fo, f in fos.items():
            out.setdefault(f"chain_fo{fo}", {})[c] = {k: f[k] for k in COMPARED}
    for c, f in res["ring"][which].items():
        out.setdefault("ring", {})[c] = {k: f[k] for k in RING_COMPARED}
    return out


def _good(f: dict, k: str) -> bool:
    """A figure there, a finite number, and positive where it must be."""
    v = f.get(k)
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) \
        and (v > 0 or k not in POSITIVE)


def judge(res: dict) -> list[str]:
    """Problems (empty: every gate holds)."""
    probs = list(res.get("errors", []))
    for which in res["netlists"]:
        for c in res["corners"]:
            for fo in res["fanouts"]:
                f = res["chain"].get(which, {}).get(c, {}).get(str(fo))
                if f is None:
                    probs.append(f"{which} {c} chain fan-out {fo}: no result")
                    continue
                bad = [k for k in COMPARED if not _good(f, k)]
                if bad:
                    probs.append(f"{which} {c} chain fan-out {fo}: no finite positive {bad}")
            g = res["ring"].get(which, {}).get(c)
            if g is None:
                probs.append(f"{which} {c} ring: no result")
            elif [k for k in RING_COMPARED if not _good(g, k)]:
                probs.append(f"{which} {c} ring: no finite positive {[k for k in RING_COMPARED if not _good(g, k)]}")
    if probs:
        return probs
    probs += judge_tail(res)
    if set(WHICH) <= set(res["netlists"]):
        probs += [f"extracted {k} {a:.5g} vs schematic {b:.5g}" for k, a, b, ok in res["compare"] if not ok]
    if "extracted" in res["netlists"]:
        kc = res.get("kit_compare")
        if not kc:
            probs.append("fig.kit_compare: not made")
        elif kc.get("error"):
            probs.append(f"fig.kit_compare: {kc['error']}")
    return probs


def chain_vs_ring(res: dict) -> dict:
    """{netlist: {corner: chain fan-out-1 stage delay, ring stage delay, (ring - chain) / chain}}."""
    out: dict = {}
    for which in res["netlists"]:
        for c in res["corners"]:
            a = res["chain"][which][c]["1"]["stage_delay_ps"]
            b = res["ring"][which][c]["stage_delay_ps"]
            out.setdefault(which, {})[c] = {"chain_ps": a, "ring_ps": b, "ring_minus_chain_rel": (b - a) / a}
    return out


# ------------------------------------------------------------------ the kit: Liberty and LEF

@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attrs: dict = field(default_factory=dict)          # simple attribute -> value (text)
    complex: dict = field(default_factory=dict)        # complex attribute -> list of arg lists
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


_LIB_TOKEN = re.compile(r'"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"]+)')


def _lib_tokens(text: str, where: str) -> list[tuple[str, str, int]]:
    """(kind, text, line) tokens: 'str', 'punct', 'word'. Comments and line continuations removed."""
    # comments keep their newlines, so that line numbers stay right
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    if "/*" in text:
        raise ReportError(f"Liberty {where}: a comment that is not closed")
    text = re.sub(r"\\[ \t]*\n", " \n", text)
    out = []
    line = 1
    pos = 0
    for m in _LIB_TOKEN.finditer(text):
        gap = text[pos:m.start()]
        if gap.strip():
            raise ReportError(f"Liberty {where}:{line}: text not understood: {gap.strip()[:40]!r}")
        line += gap.count("\n")
        if m.group(1) is not None:
            out.append(("str", m.group(1), line))
            line += m.group(0).count("\n")
        elif m.group(2):
            out.append(("punct", m.group(2), line))
        else:
            out.append(("word", m.group(3), line))
        pos = m.end()
    if text[pos:].strip():
        raise ReportError(f"Liberty {where}:{line}: text not understood at the end")
    return out


def parse_liberty(text: str, where: str = "<text>") -> Group:
    """The library group of a Liberty text: groups, simple attributes
    (name : value ;) and complex attributes (name (args) ;). Anything else
    is a ReportError naming the line."""
    toks = _lib_tokens(text, where)
    i = 0

    def err(msg, k=None):
        k = i if k is None else k
        ln = toks[k][2] if k < len(toks) else (toks[-1][2] if toks else 1)
        return ReportError(f"Liberty {where}:{ln}: {msg}")

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else ("eof", "", 0)

    def body(g: Group):
        nonlocal i
        while True:
            kind, tok, ln = peek()
            if kind == "eof":
                raise err(f"group {g.kind} ({', '.join(g.args)}) opened on line {g.line} is not closed")
            if (kind, tok) == ("punct", "}"):
                i += 1
                return
            if kind != "word":
                raise err(f"expected an attribute or group name, found {tok!r}")
            name = tok
            i += 1
            kind, tok, _ = peek()
            if (kind, tok) == ("punct", ":"):
                i += 1
                vk, val, _ = peek()
                if vk not in ("word", "str"):
                    raise err(f"attribute {name}: no value")
                i += 1
                # a value may run on (an expression such as 1 + 2): join the words up to ';'
                parts = [val]
                while peek()[0] in ("word", "str"):
                    parts.append(peek()[1])
                    i += 1
                if peek()[:2] != ("punct", ";"):
                    raise err(f"attribute {name}: expected ';' after its value")
                i += 1
                g.attrs[name] = " ".join(parts)
            elif (kind, tok) == ("punct", "("):
                i += 1
                args: list[str] = []
                while True:
                    k2, t2, _ = peek()
                    if k2 == "eof":
                        raise err(f"{name}: '(' not closed")
                    i += 1
                    if (k2, t2) == ("punct", ")"):
                        break
                    if (k2, t2) == ("punct", ","):
                        continue
                    if k2 == "punct":
                        raise err(f"{name}: unexpected {t2!r} in its arguments", i - 1)
                    args.append(t2)
                k3, t3, _ = peek()
                if (k3, t3) == ("punct", "{"):
                    i += 1
                    child = Group(name, args, ln)
                    body(child)
                    g.groups.append(child)
                elif (k3, t3) == ("punct", ";"):
                    i += 1
                    g.complex.setdefault(name, []).append(args)
                else:
                    raise err(f"{name} (...): expected '{{' or ';', found {t3!r}")
            else:
                raise err(f"{name}: expected ':' or '(' after it, found {tok!r}")

    if not toks:
        raise ReportError(f"Liberty {where}: empty")
    kind, tok, ln = peek()
    if (kind, tok) != ("word", "library"):
        raise err("does not start with library (...)")
    i += 1
    if peek()[:2] != ("punct", "("):
        raise err("library: expected '('")
    i += 1
    args = []
    while peek()[0] in ("word", "str") or peek()[:2] == ("punct", ","):
        if peek()[0] != "punct":
            args.append(peek()[1])
        i += 1
    if peek()[:2] != ("punct", ")") or peek(1)[:2] != ("punct", "{"):
        raise err("library (...): expected ') {'")
    i += 2
    lib = Group("library", args, ln)
    body(lib)
    if i != len(toks):
        raise err("text after the library group")
    return lib


def read_liberty(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"Liberty file missing: {path}")
    return parse_liberty(path.read_text(errors="replace"), str(path))


_UNIT = re.compile(r"^\s*([0-9.]+)\s*([a-zA-Z]+)\s*$")
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}


def _unit(text: str, base: str, what: str) -> float:
    """'1ns' with base 's' -> 1e-9 (SI)."""
    m = _UNIT.match(text.strip().strip('"'))
    if not m or not m.group(2).lower().endswith(base.lower()):
        raise ReportError(f"Liberty {what} {text!r} not understood (unit {base})")
    pre = m.group(2)[: -len(base)].lower()
    if pre not in _SCALE:
        raise ReportError(f"Liberty {what} {text!r}: prefix {pre!r} not understood")
    return float(m.group(1)) * _SCALE[pre]


def liberty_units(lib: Group) -> dict[str, float]:
    """SI value of one unit of time, capacitance, voltage, leakage power, and energy
    (internal power tables: capacitive_load_unit x voltage_unit^2)."""
    a = lib.attrs
    for k in ("time_unit", "voltage_unit", "leakage_power_unit"):
        if k not in a:
            raise ReportError(f"Liberty library {lib.args}: no {k}")
    cap = lib.complex.get("capacitive_load_unit")
    if not cap or len(cap[0]) != 2:
        raise ReportError(f"Liberty library {lib.args}: no capacitive_load_unit (n, unit)")
    try:
        c = float(cap[0][0]) * _unit("1" + cap[0][1], "f", "capacitive_load_unit")
    except ValueError as e:
        raise ReportError(f"Liberty capacitive_load_unit {cap[0]} not understood") from e
    v = _unit(a["voltage_unit"], "V", "voltage_unit")
    return {"time_s": _unit(a["time_unit"], "s", "time_unit"), "cap_f": c, "volt_v": v,
            "leakage_w": _unit(a["leakage_power_unit"], "W", "leakage_power_unit"), "energy_j": c * v * v}


def _numbers(text: str, what: str) -> list[float]:
    try:
        vals = [float(x) for x in text.replace("\\", " ").split(",") if x.strip()]
    except ValueError as e:
        raise ReportError(f"Liberty {what}: not a list of numbers: {text[:60]!r}") from e
    if not vals or not all(math.isfinite(x) for x in vals):
        raise ReportError(f"Liberty {what}: empty or not finite")
    return vals


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]       # values[i][j] at index_1[i], index_2[j]


def _templates(lib: Group) -> dict[str, Group]:
    return {g.args[0]: g for g in lib.groups
            if g.kind in ("lu_table_template", "power_lut_template") and g.args}


def table(lib: Group, g: Group, what: str) -> Table:
    """A two-index table (index_1, index_2 from the group, else from its template)."""
    tpl = _templates(lib).get(g.args[0]) if g.args else None

    def idx(k):
        src = g.complex.get(k) or (tpl.complex.get(k) if tpl else None)
        if not src:
            raise ReportError(f"Liberty {what}: no {k} (nor in its template {g.args[:1]})")
        return _numbers(",".join(src[0]), f"{what} {k}")

    i1, i2 = idx("index_1"), idx("index_2")
    rows = g.complex.get("values")
    if not rows:
        raise ReportError(f"Liberty {what}: no values")
    vals = [_numbers(r, f"{what} values") for r in rows[0]]
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise ReportError(f"Liberty {what}: values are {len(vals)} x {[len(r) for r in vals]}, "
                          f"index_1 has {len(i1)}, index_2 {len(i2)}")
    for k, ix in (("index_1", i1), ("index_2", i2)):
        if len(ix) < 2 or any(b <= a for a, b in zip(ix, ix[1:])):
            raise ReportError(f"Liberty {what}: {k} {ix} is not increasing with at least two points")
    return Table(i1, i2, vals)


def bilinear(tab: Table, x: float, y: float, what: str = "table") -> float:
    """The table's value at index_1 = x, index_2 = y, bilinear between the four
    neighbouring points; a point outside either index's range is an error."""
    for v, ix, k in ((x, tab.index_1, "index_1"), (y, tab.index_2, "index_2")):
        if not (math.isfinite(v) and ix[0] <= v <= ix[-1]):
            raise ReportError(f"{what}: {k} = {v:g} outside the table's {ix[0]:g} .. {ix[-1]:g} "
                              "(no extrapolation)")

    def seg(ix, v):
        k = max(i for i in range(len(ix) - 1) if ix[i] <= v) if v < ix[-1] else len(ix) - 2
        return k, (v - ix[k]) / (ix[k + 1] - ix[k])

    i, fx = seg(tab.index_1, x)
    j, fy = seg(tab.index_2, y)
    v = tab.values
    return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
            + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def liberty_cell(lib: Group, cell: str, arc: tuple[str, str]) -> dict:
    """The groups of one cell's arc: {'cell', 'timing', 'power' (or None), 'in_pin', 'out_pin'}."""
    cells = lib.find("cell", cell)
    if len(cells) != 1:
        raise ReportError(f"Liberty {lib.args}: {'no' if not cells else 'more than one'} cell {cell}")
    cg = cells[0]
    src, dst = arc
    outs, ins = cg.find("pin", dst), cg.find("pin", src)
    if len(outs) != 1 or len(ins) != 1:
        raise ReportError(f"Liberty cell {cell}: pin {dst if len(outs) != 1 else src} missing or doubled")
    tim = [g for g in outs[0].find("timing") if g.attrs.get("related_pin") == src]
    if len(tim) != 1:
        raise ReportError(f"Liberty cell {cell} pin {dst}: {len(tim)} timing groups related to {src}, not one")
    pw = [g for g in outs[0].find("internal_power") if g.attrs.get("related_pin") == src]
    if len(pw) > 1:
        raise ReportError(f"Liberty cell {cell} pin {dst}: {len(pw)} internal_power groups related to {src}")
    if ins[0].find("internal_power"):
        raise ReportError(f"Liberty cell {cell} pin {src} has internal_power of its own: not handled here")
    return {"cell": cg, "timing": tim[0], "power": pw[0] if pw else None, "in_pin": ins[0], "out_pin": outs[0]}


def _one_table(lib, g: Group, kind: str, what: str) -> Table:
    ts = g.find(kind)
    if len(ts) != 1:
        raise ReportError(f"Liberty {what}: {'no' if not ts else 'more than one'} {kind}")
    return table(lib, ts[0], f"{what} {kind}")


def kit_figures(lib: Group, cell: str, arc: tuple[str, str], slew_ps: float, load_ff: float,
                toggle_ghz: float) -> dict:
    """Delay (mean of cell_rise and cell_fall), edge energies, leakage and power at
    toggle_ghz of a Liberty cell at input transition slew_ps and load load_ff."""
    u = liberty_units(lib)
    cg = liberty_cell(lib, cell, arc)
    what = f"{cell} {arc[0]}->{arc[1]}"
    x = slew_ps * 1e-12 / u["time_s"]
    y = load_ff * 1e-15 / u["cap_f"]
    to_ps = u["time_s"] / 1e-12
    rise = bilinear(_one_table(lib, cg["timing"], "cell_rise", what), x, y, f"{what} cell_rise") * to_ps
    fall = bilinear(_one_table(lib, cg["timing"], "cell_fall", what), x, y, f"{what} cell_fall") * to_ps
    if cg["power"] is None:
        raise ReportError(f"Liberty {what}: no internal_power related to {arc[0]}")
    to_fj = u["energy_j"] / 1e-15
    e_r = bilinear(_one_table(lib, cg["power"], "rise_power", what), x, y, f"{what} rise_power") * to_fj
    e_f = bilinear(_one_table(lib, cg["power"], "fall_power", what), x, y, f"{what} fall_power") * to_fj
    if "cell_leakage_power" not in cg["cell"].attrs:
        raise ReportError(f"Liberty cell {cell}: no cell_leakage_power")
    leak_mw = float(cg["cell"].attrs["cell_leakage_power"]) * u["leakage_w"] * 1e3
    if "nom_voltage" not in lib.attrs:
        raise ReportError("Liberty library: no nom_voltage")
    vdd = float(lib.attrs["nom_voltage"]) * u["volt_v"]
    f_hz = toggle_ghz * 1e9
    p_int = f_hz * (e_r + e_f) * 1e-15 * 1e3
    p_load = load_ff * 1e-15 * vdd * vdd * f_hz * 1e3
    delay = stage_delay(rise, fall)
    p = p_int + leak_mw + p_load
    return {"cell": cell, "arc": f"{arc[0]}->{arc[1]}", "slew_ps": slew_ps, "load_ff": load_ff,
            "slew_lib": x, "load_lib": y, "rise_delay_ps": rise, "fall_delay_ps": fall, "delay_ps": delay,
            "e_rise_fj": e_r, "e_fall_fj": e_f, "leakage_mw": leak_mw, "vdd_v": vdd, "toggle_ghz": toggle_ghz,
            "p_internal_mw": p_int, "p_load_mw": p_load, "power_mw": p, "pdp_fj": p * delay,
            "units": u}


def table_ranges(lib: Group, cell: str, arc: tuple[str, str]) -> dict:
    """The index ranges (ps, fF) of the cell's cell_rise table, for the report."""
    u = liberty_units(lib)
    t = _one_table(lib, liberty_cell(lib, cell, arc)["timing"], "cell_rise", f"{cell}")
    return {"slew_ps": (t.index_1[0] * u["time_s"] * 1e12, t.index_1[-1] * u["time_s"] * 1e12),
            "load_ff": (t.index_2[0] * u["cap_f"] * 1e15, t.index_2[-1] * u["cap_f"] * 1e15)}


def macro_size(lef: Path, macro: str) -> tuple[float, float]:
    """(width, height) in um from the SIZE line inside MACRO <macro> ... END <macro>."""
    lef = Path(lef)
    if not lef.is_file():
        raise ReportError(f"LEF missing: {lef}")
    lines = lef.read_text(errors="replace").splitlines()
    starts = [n for n, s in enumerate(lines) if re.fullmatch(rf"\s*MACRO\s+{re.escape(macro)}\s*", s)]
    if len(starts) != 1:
        raise ReportError(f"LEF {lef}: {'no' if not starts else 'more than one'} MACRO {macro}")
    size = None
    for n in range(starts[0] + 1, len(lines)):
        s = lines[n].strip()
        if re.fullmatch(rf"END\s+{re.escape(macro)}", s):
            break
        if re.match(r"MACRO\b", s):
            raise ReportError(f"LEF {lef}:{n + 1}: MACRO {macro} not ended before the next MACRO")
        if s.startswith("SIZE") and re.match(r"SIZE\b", s):
            m = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", s)
            if not m or size is not None:
                raise ReportError(f"LEF {lef}:{n + 1}: SIZE of {macro} not understood or given twice: {s!r}")
            size = (float(m.group(1)), float(m.group(2)))
    else:
        raise ReportError(f"LEF {lef}: MACRO {macro} has no END {macro}")
    if size is None or not (size[0] > 0 and size[1] > 0):
        raise ReportError(f"LEF {lef}: MACRO {macro} has no SIZE")
    return size


def kit_compare(cell: str, res: dict, lib_path: Path | None = None, kit_lef: Path | None = None,
                cell_lef: Path | None = None) -> dict:
    """fig.kit_compare's row: the cell (extracted, typ, fan-out-1 chain) beside KIT_CELL."""
    root = kit.kit_root()
    lib_path = Path(lib_path or root / KIT_LIBERTY)
    kit_lef = Path(kit_lef or root / KIT_LEF)
    cell_lef = Path(cell_lef or cells_root() / cell / f"{cell}.lef")
    slew = _sdc("input_transition_ps")
    ch = res["chain"]["extracted"][KIT_CORNER]["1"]
    cin = res["cin"]["extracted"]
    w, h = macro_size(cell_lef, cell)
    kw, kh = macro_size(kit_lef, KIT_CELL)
    ours = {"area_um2": w * h, "size_um": [w, h], "delay_ps": ch["stage_delay_ps"],
            "rise_delay_ps": ch["rise_delay_ps"], "fall_delay_ps": ch["fall_delay_ps"],
            "power_mw": ch["p_stage_mw"], "static_power_mw": ch["p_static_mw"],
            "pdp_fj": ch["p_stage_mw"] * ch["stage_delay_ps"]}
    out = {"corner": KIT_CORNER, "kit_cell": KIT_CELL, "liberty": str(lib_path), "slew_ps": slew,
           "load_ff": cin["c_in_ff"], "toggle_ghz": TOGGLE_GHZ, "cell": cell, "ours": ours,
           "kit": {"area_um2": kw * kh, "size_um": [kw, kh]}}
    lib = read_liberty(lib_path)
    out["kit_table_ranges"] = table_ranges(lib, KIT_CELL, KIT_ARC)
    least = out["kit_table_ranges"]["slew_ps"][0]
    # The kit cell is read at the specification's input transition where its
    # tables hold it; where that lies below the tables' least input transition
    # (the kit's sg13g2_buf_1 starts at 18.6 ps), at that least transition, its
    # fastest characterised edge, and the row says so. The load is never
    # moved: a load outside the tables is an error.
    kit_slew = max(slew, least)
    out["kit_slew_ps"] = kit_slew
    if kit_slew != slew:
        out["slew_note"] = (f"{KIT_CELL} read at {kit_slew:g} ps, the least input transition of its Liberty "
                            f"tables: the specification's sdc.input_transition_ps ({slew:g} ps) lies below them")
    try:
        out["kit"].update(kit_figures(lib, KIT_CELL, KIT_ARC, kit_slew, cin["c_in_ff"], TOGGLE_GHZ))
    except ReportError as e:
        out["error"] = f"{KIT_CELL} at input transition {kit_slew:g} ps, load {cin['c_in_ff']:.3f} fF: {e}"
    return out


# ------------------------------------------------------------------ the study

def run(cell: str, netlists: dict[str, Path], corners=CORNERS, tag: str = "stage", jobs: int = 2) -> dict:
    """Every chain (each fan-out), ring and the input capacitance (typ) on every netlist."""
    fos = fanouts()
    for c in corners:
        sim.corner(c)
    target()
    jobs_list = [("chain", w, c, fo) for w in netlists for c in corners for fo in fos] \
        + [("ring", w, c, RING_STAGES) for w in netlists for c in corners] \
        + [("cin", w, KIT_CORNER, 0) for w in netlists]

    def one(j):
        kind, w, c, n = j
        t = f"{tag}-{w}"
        if kind == "chain":
            return chain(cell, netlists[w], c, n, tag=t)
        if kind == "ring":
            return ring(cell, netlists[w], c, n, tag=t)
        return input_capacitance(cell, netlists[w], c, tag=t)

    res: dict = {"cell": cell, "corners": list(corners), "fanouts": list(fos), "netlists": {k: str(v) for k, v in netlists.items()},
                 "chain": {}, "ring": {}, "cin": {}, "errors": []}
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [(j, ex.submit(one, j)) for j in jobs_list]
        for (kind, w, c, n), fut in futs:
            try:
                r = fut.result()
            except EtileError as e:
                text = str(e).strip()
                res["errors"].append(f"{kind} {w} {c}{f' fan-out {n}' if kind == 'chain' else ''}: "
                                     f"{text.splitlines()[0] if text else type(e).__name__}")
                continue
            if kind == "chain":
                res["chain"].setdefault(w, {}).setdefault(c, {})[str(n)] = r
            elif kind == "ring":
                res["ring"].setdefault(w, {})[c] = r
            else:
                res["cin"][w] = r
    res["conditions"] = conditions()
    if res["errors"]:
        return res
    if set(WHICH) <= set(netlists):
        res["compare"] = [list(x) for x in sim.compare(figures(res, "extracted"), figures(res, "schematic"))]
    res["chain_vs_ring"] = chain_vs_ring(res)
    main_w = "extracted" if "extracted" in netlists else next(iter(netlists))
    try:
        v = judge_target({c: res["chain"][main_w][c]["1"] for c in corners})
        res["target"] = dict(vars(v), id=TARGET, netlist=main_w)
    except EtileError as e:
        res["errors"].append(f"{TARGET}: {e}")
    if "extracted" in netlists:
        try:
            res["kit_compare"] = kit_compare(cell, res)
        except EtileError as e:
            res["kit_compare"] = {"error": str(e).strip().splitlines()[0]}
    return res


def conditions() -> dict:
    return {"chain_pattern": CHAIN_PATTERN, "chain_rate_gbps": CHAIN_RATE_GBPS,
            "edge_10_90_ps": _sdc("input_transition_ps"), "lead_ps": sim.LEAD_PS,
            "static_window_ps": list(STATIC_WINDOW_PS), "ring_stages": RING_STAGES,
            "ring_tstop_ps": RING_TSTOP_PS, "ring_from_ps": RING_FROM_PS, "ring_min_periods": RING_MIN_PERIODS,
            "ring_steady_rel": RING_STEADY_REL, "kick": f"IKICK 0 p0 {KICK}", "cin_edges_ps": list(CIN_EDGES_PS),
            "cin_half_window_ps": CIN_HALF_WINDOW_PS, "tstep_ps": sim.TSTEP_PS, "tmax_ps": sim.TMAX_PS,
            "toggle_ghz": TOGGLE_GHZ, "kit_cell": KIT_CELL, "kit_liberty": KIT_LIBERTY}


# ------------------------------------------------------------------ report

def _f(v, fmt=".2f"):
    return format(v, fmt) if isinstance(v, (int, float)) and math.isfinite(v) else "-"


def tables(res: dict) -> list[str]:
    L = ["| netlist | corner | run | delay rise / fall (ps) | least rise / fall (ps) | stage delay (ps) | "
         "tail (mA) | I from VCC / sunk into VT (mA) | power per stage = VCC x I(VCC) (mW) | static power (mW) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for which in res["netlists"]:
        for c in res["corners"]:
            for fo in res["fanouts"]:
                f = res["chain"].get(which, {}).get(c, {}).get(str(fo))
                if not f:
                    L.append(f"| {which} | {c} | chain fan-out {fo} | no result |||||||")
                    continue
                L.append(f"| {which} | {c} | chain fan-out {fo} | {_f(f['rise_delay_ps'])} / {_f(f['fall_delay_ps'])} | "
                         f"{_f(f['rise_delay_min_ps'])} / {_f(f['fall_delay_min_ps'])} | {_f(f['stage_delay_ps'])} | "
                         f"{_f(f['i_tail_ma'], '.4f')} | {_f(f['i_vcc_ma'], '.3f')} / {_f(f['i_vt_sunk_ma'], '.3f')} | "
                         f"{_f(f['p_stage_mw'], '.3f')} | {_f(f['p_static_mw'], '.3f')} |")
            g = res["ring"].get(which, {}).get(c)
            if not g:
                L.append(f"| {which} | {c} | ring | no result |||||||")
                continue
            L.append(f"| {which} | {c} | ring of {g['stages']} | {_f(g['rise_delay_mean_ps'])} / "
                     f"{_f(g['fall_delay_mean_ps'])} (means) | - | {_f(g['stage_delay_ps'])} | "
                     f"{_f(g['i_tail_ma'], '.4f')} | {_f(g['i_vcc_ma'], '.3f')} / {_f(g['i_vt_sunk_ma'], '.3f')} | "
                     f"{_f(g['p_stage_mw'], '.3f')} | - |")
    if res.get("chain_vs_ring"):
        L += ["", "| netlist | corner | chain fan-out 1 (ps) | ring (ps) | (ring - chain) / chain | ring period (ps), "
              "periods | ring diff. swing p-p (mV) |", "|---|---|---|---|---|---|---|"]
        for which, per in res["chain_vs_ring"].items():
            for c, x in per.items():
                g = res["ring"][which][c]
                L.append(f"| {which} | {c} | {_f(x['chain_ps'])} | {_f(x['ring_ps'])} | "
                         f"{x['ring_minus_chain_rel']:+.1%} | {_f(g['period_ps'])}, {g['periods']} | "
                         f"{_f(g['diff_pp_mv'], '.0f')} |")
    if res.get("cin"):
        L += ["", "| netlist | corner | C of A / AN (fF) | charge A up / down (fC) | stated swing (V) |",
              "|---|---|---|---|---|"]
        for which, m in res["cin"].items():
            L.append(f"| {which} | {m['corner']} | {_f(m['c_a_ff'], '.3f')} / {_f(m['c_an_ff'], '.3f')} | "
                     f"{_f(m['q_a_rise_fc'], '.3f')} / {_f(m['q_a_fall_fc'], '.3f')} | {_f(m['swing_v'], '.3f')} |")
    t = res.get("target")
    if t:
        L += ["", f"{TARGET} ({t['netlist']}, chain fan-out 1, corner {t['where']}): stage delay "
              f"{t['worst']:.3f} ps against at most {t['limit']:g} ps: {'met' if t['ok'] else 'NOT met'} "
              f"({t['detail']})."]
    kc = res.get("kit_compare")
    if kc:
        L += ["", kit_table(kc)]
    return L


def kit_table(kc: dict) -> str:
    if "ours" not in kc:
        return f"fig.kit_compare: not made: {kc.get('error')}"
    o, k = kc["ours"], kc["kit"]
    L = [f"fig.kit_compare at {kc['corner']}: input transition {kc['slew_ps']:g} ps "
         f"(sdc.input_transition_ps; {kc['kit_cell']} read at {kc.get('kit_slew_ps', kc['slew_ps']):g} ps), load one "
         f"{kc['cell']} input ({kc['load_ff']:.3f} fF), power at {kc['toggle_ghz']:g} GHz."]
    if kc.get("slew_note"):
        L.append(kc["slew_note"] + "; the cell's delay is its chain's, where it sees the driving cell's edges.")
    L += ["",
         "| cell | area (um2) | W x H (um) | delay rise / fall / mean (ps) | power (mW) | power-delay product (fJ) |",
         "|---|---|---|---|---|---|",
         f"| {kc['cell']} (extracted, chain fan-out 1) | {o['area_um2']:.2f} | {o['size_um'][0]:g} x {o['size_um'][1]:g} | "
         f"{_f(o['rise_delay_ps'])} / {_f(o['fall_delay_ps'])} / {_f(o['delay_ps'])} | {_f(o['power_mw'], '.3f')} "
         f"(static {_f(o['static_power_mw'], '.3f')}) | {_f(o['pdp_fj'], '.1f')} |"]
    if "delay_ps" in k:
        L.append(f"| {k['cell']} (Liberty) | {k['area_um2']:.2f} | {k['size_um'][0]:g} x {k['size_um'][1]:g} | "
                 f"{_f(k['rise_delay_ps'])} / {_f(k['fall_delay_ps'])} / {_f(k['delay_ps'])} | "
                 f"{_f(k['power_mw'], '.4f')} (internal {_f(k['p_internal_mw'], '.4f')}, leakage "
                 f"{_f(k['leakage_mw'], '.2e')}, load {_f(k['p_load_mw'], '.4f')}) | {_f(k['pdp_fj'], '.2f')} |")
    else:
        L.append(f"| {kc['kit_cell']} (Liberty) | {k['area_um2']:.2f} | {k['size_um'][0]:g} x {k['size_um'][1]:g} | "
                 f"not looked up: {kc.get('error', '').replace('|', '/')} | - | - |")
    r = kc.get("kit_table_ranges")
    if r:
        L += ["", f"{kc['kit_cell']}'s cell_rise table spans input transitions {r['slew_ps'][0]:g} .. "
              f"{r['slew_ps'][1]:g} ps and loads {r['load_ff'][0]:g} .. {r['load_ff'][1]:g} fF."]
    return "\n".join(L)


def source_commit() -> str:
    """The commit of the sources, as a cell's report names it (etile.flow.source_commit)."""
    from etile.flow import source_commit as commit_of_sources
    return commit_of_sources()


def write_study(res: dict, probs: list[str], module: str, argv, out_arg, run_name: str, stem: str,
                markdown_fn, t_start: float) -> int:
    """The end of a study's main() (this module's and etile.timing's): the
    command (`python -m <module>` and argv, else sys.argv) and the sources'
    commit into res with the problems; <out>/<stem>.json and <out>/<stem>.md
    (markdown_fn(res, command, commit, probs)) written into out_arg, else the
    run folder run_name; the markdown printed, then one PASS/FAIL line. The
    exit status: 0 without problems, else 1."""
    args = list(sys.argv[1:] if argv is None else argv)
    command = " ".join([f"python -m {module}"] + args)
    commit = source_commit()
    res.update(command=command, source_commit=commit, problems=probs)
    out = Path(out_arg) if out_arg else rundir.run_dir(run_name, fresh=False)
    rundir.write_atomic(out / f"{stem}.json", json.dumps(res, indent=1, default=str))
    md = markdown_fn(res, command, commit, probs)
    rundir.write_atomic(out / f"{stem}.md", md)
    print(md)
    print(f"{stem.upper()} {'PASS' if not probs else 'FAIL'}; written {out / f'{stem}.json'}, {out / f'{stem}.md'} "
          f"({time.monotonic() - t_start:.0f} s)")
    return 0 if not probs else 1


def markdown(res: dict, command: str, commit: str, probs: list[str]) -> str:
    c = res["conditions"]
    head = [f"Made by `{command}` from the sources of commit {commit}.", "",
            f"Chain: ideal differential source at the stated levels, pattern {c['chain_pattern']} at "
            f"{c['chain_rate_gbps']:g} Gb/s, {c['edge_10_90_ps']:g} ps 10-90 % edges, into a driver instance, the "
            "cell under test, and its fan-out of instances (all from one netlist); delays from the DUT input's "
            "differential zero crossing to its output's, the largest rise and fall over the pattern, stage delay "
            "their mean. Ring: "
            f"{c['ring_stages']} stages, one inversion, period over whole periods after {c['ring_from_ps']:g} ps "
            f"divided by {2 * c['ring_stages']}. Tail: the VEE pin current less the VB pin current; power per "
            "stage: VCC x the mean current from the stage's own VCC source (the specification's "
            "definitions.power: the current sunk into VT, beside it, is not credited back; see "
            "etile/stage.py).", ""]
    tail = ["", "Gates: " + ("every gate holds." if not probs else "FAILED:")] + [f"- {p}" for p in probs]
    return "\n".join(head + tables(res) + tail) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="stage delay (chain and ring) and the kit comparison of a logic cell")
    ap.add_argument("cell")
    ap.add_argument("--out", help="result folder (default build/stage-<cell>-result/)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    a = ap.parse_args(argv)
    from . import cell as cellmod
    from . import flow
    t_start = time.monotonic()
    flow.preflight([a.cell])
    bench = sim.load_bench(a.cell)
    pins(bench)
    target()
    fanouts()
    for f in (kit.kit_root() / KIT_LIBERTY, kit.kit_root() / KIT_LEF, cells_root() / a.cell / f"{a.cell}.lef"):
        if not f.is_file():
            raise ReportError(f"file missing: {f}")
    b = cellmod.build(a.cell, rundir.run_dir(f"stage-{a.cell}-layout"))
    nets = {"extracted": Path(b["ext_spice"]), "schematic": flow.schematic(a.cell)}
    res = run(a.cell, nets, tag=f"stage-{a.cell}", jobs=a.jobs)
    probs = judge(res)
    return write_study(res, probs, "etile.stage", argv, a.out, f"stage-{a.cell}-result", "stage", markdown,
                       t_start)


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.stage"))
