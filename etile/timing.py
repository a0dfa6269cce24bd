"""Timing of the series-gated D latch ecl_dlatch: `python -m etile.timing ecl_dlatch`.

The figures a Liberty view of the latch will hold, at typ and slow, on the
cell's Magic-extracted netlist and on its hand-written schematic (the same
code path; --netlists schematic runs the schematic alone, before a layout
exists), and the latch's row of fig.kit_compare.

Circuit (every run; library cells only, each from the netlist of the run:
extracted netlists in the extracted run where the cell has a layout, the
hand-written schematics in the schematic run):
  D     an ideal differential source at the stated L2 levels (ecl_buf's
        bench, STATED_LEVELS_V) with edges whose 10-90 % time is the
        specification's sdc.input_transition_ps, into an ecl_buf, whose
        Y/YN drive the latch's D/DN;
  CLK   the same kind of source into an ecl_buf, whose Y/YN drive an
        ecl_shift (L2 to L3), whose Y/YN drive the latch's CLK/CLKN;
  Q     the latch's Q/QN drive the A/AN inputs of sdc.max_fanout ecl_buf
        (their outputs open);
  VB    bias_mirror's hand-written schematic on its own VCC source feeds
        the tails of one copy (D and CLK buffers, the shifter's two sinks,
        the latch, the loads: nine, bias_mirror's stated most).
The latch sits on VCC and VT sources of its own (its power), its VEE pin on
a 0 V source and its VB pin through one (its tail current: VEE's current
less VB's). Every delay is measured at the latch's own pins.

main run (main_deck(), measure_main()): MAIN_EVENTS, one copy, started from
  the DC solution with CLK high (transparent) and D low:
    D rises and falls while transparent (D-to-Q), CLK falls (holds 0), D
    rises while opaque (Q must hold), CLK rises (Q rises: clock-to-Q), CLK
    falls (holds 1), D falls while opaque, CLK rises (Q falls).
  clock-to-Q: from CLK - CLKN crossing zero upwards to Q - QN crossing zero
    (the difference, 'diff') and to each leg's own 50 % crossing: the mean
    of that leg's value at the event's source ramp start and at the next
    event's (settled, 100 ps apart). Q rising and falling, QN rising and
    falling, each separately; the worst is the greatest
    (diff_delay_ps_max, leg_delay_ps_max), the least beside it
    (..._delay_ps_min), of the difference's two edges and of the four leg
    edges.
  D-to-Q while transparent: the same from D - DN's zero crossing, each D
    edge to the difference and to each leg.
  Functional checks: at the end of every event's window Q - QN has the
    value the latch's function gives (latch_states()) and at least
    level_mv() from zero: half the stated differential swing (ecl_buf's
    bench STATED_SWING_DIFF_MV, peak to peak of the difference), the least
    |Q - QN| with which etile.stream reads a bit (an error, not a figure);
    hold_min_mv, the least of Q - QN (signed towards the held value) over
    the windows in which D moves while the latch is opaque, and
    close_min_mv, the same over the windows that start with a closing CLK
    edge, are figures beside level_mv(), not gated (no limit is stated for
    a transient dip; etile.stream judges the sampled bits).
  Power (the specification's definitions.power, etile.sim.power_drawn via
    etile.stage.rail_figures): VCC times the mean current from the latch's
    own VCC source over MAIN_EVENTS' pattern (MAIN_POWER_WINDOW_PS); the
    current it sinks into its own VT source beside it, not credited back;
    the static power over MAIN_STATIC_WINDOW_PS (transparent, D low).

setup and hold (setup_hold()): one D edge at offset delta from the closing
  CLK edge (source ramp starts, delta = t_D - t_CLK), the latch transparent
  before it with D at the old value (the DC solution: CLK high), D going to
  the new value, CLK falling at SH_CLOSE_PS. A D rising edge ('rise') and a
  falling edge ('fall') are separate experiments (copies of the circuit in
  one deck).
  Pass criterion (classify()): t_x is the later of the two edges at the
  pins (the closing edge's CLK - CLKN zero crossing, D - DN's); v is Q - QN
  signed towards the side it ends the run (SH_TSTOP_PS) on. The latch holds
  that value, 'new' (it captured the new D value) or 'old' (it kept the
  old one), when v ends at least level_mv() (half the stated differential
  swing: the |Q - QN| with which etile.stream reads a bit), v is below
  level_mv() / 2 for the last time (it has decided) and after that reaches
  level_mv(), no later than t_x + CHECK_PS (one bit at the
  specification's sdc.serial_rate_gbps);
  anything else is 'fail' (not decided and at the level within CHECK_PS).
  Between level_mv() / 2 and level_mv() v may dip afterwards: the held
  value rings after every closing edge, D settled or not (the schematic,
  2026-12-18, slow, D 30 ps before the closing edge: Q - QN 234 mV 7 ps and
  290 mV 27 ps after it, then above 318 mV; the least over the main run's
  closing windows is close_min_mv, 205 mV at typ and 210 mV at slow), so a
  criterion on the least value after t_x + CHECK_PS failed for D far ahead
  of the edge and passed nearer it (not monotonic in delta); and a
  criterion on the sign alone passed a trial whose Q - QN came back to
  90 mV 25 ps after the edges without crossing zero.
  setup time (of a rise or fall D edge) = t_CLK - t_D at the pins (the
    closing CLK - CLKN crossing less D - DN's crossing) in the run with the
    largest delta that still captures the new value: the least setup at
    which it captures.
  hold time = t_D - t_CLK at the pins in the run with the least delta at
    which the latch keeps the old value: the least time D must stay after
    the closing edge. (Liberty's sense: a 'rise' hold is a D rising edge
    after the closing edge that must not be captured.)
  Either may be negative. The worst of each is the greater of its rise
  and fall (worst_time_ps), the lesser beside it (least_time_ps).
  Search: the bracket is delta0 +- SH_HALF_BRACKET_PS, delta0 the offset
  that puts the two edges together at the pins (from the main run's path
  delays, on the SH_STEP_PS grid); its ends must give 'new' and 'old' (one
  run; else an error naming the end). Then bisection, SH_STEPS rounds, one
  deck a round, for each edge one copy at the middle of the setup interval
  and one at the middle of the hold interval (one copy while the two are
  the same). Outcomes are taken as monotonic in delta (new, then fail,
  then old); a run against that is an error. Resolution: SH_STEP_PS of
  delta (2 x SH_HALF_BRACKET_PS / 2^SH_STEPS): the reported setup (hold)
  is a passing run's, within SH_STEP_PS of delta of the first failing one,
  whose pin offset is reported beside it (setup_fail / hold_fail).

comparison (compare(), compare_verdict()): extracted against schematic
  with etile.sim.compare
  (its tolerances: delays and setup/hold times within 20 % or 0.3 ps, power
  within 3 %, currents within 2 %; rise/fall order; a least value above its
  greatest), and also the order of the legs: Q's delay less QN's, for each
  edge and group, must have the same sign in both sets where both differ by
  more than the delay floor; and a least setup or hold time above the
  greatest in either set. A figure that differs fails unless the unmet
  list holds its row miss.timing.ecl_dlatch.<figure key> (a listed miss,
  reported); a listed row whose figure agrees fails (the row must go).

fig.kit_compare (kit_compare()): the latch beside the kit's KIT_CELL at typ
  and at slow, the kit read from KIT_LIBERTY[corner] (slow: the 1.2 V
  family's slow file, 1.08 V at 125 C, the highest temperature at the lowest
  voltage) with etile.stage's Liberty reader. Delay: the latch's clock-to-Q
  (difference, mean of rise and fall) against the kit's GATE->Q arc (mean of
  cell_rise and cell_fall) at the same load, sdc.max_fanout times one
  ecl_buf input's capacitance measured as etile.stage measures it
  (stage.input_capacitance, the larger leg, at the corner, the same netlist),
  and at the input transition sdc.input_transition_ps, or the least the
  kit's tables hold where it lies below them (a load outside them is an
  error). Area: LEF outlines (the latch's committed LEF; until it exists the
  width and height of its layout plan, so stated). Power at
  etile.stage.TOGGLE_GHZ: GATE a square wave of that frequency, D making one
  edge in each period while GATE is low, so Q makes one edge at each GATE
  rise (alternately rising and falling): per period the mean of the GATE
  arc's Q rise_power and fall_power, GATE's own rise_power and fall_power,
  the mean of D's own rise_power and fall_power (the pins' groups without a
  'when'), times the frequency, plus cell_leakage_power and the load's
  C x VDD^2 x f / 2 (VDD: nom_voltage). The latch's: its main run's power
  (static beside). Power-delay product = power x delay.

  Beside the row, the kit's clock-to-Q at one ecl_buf input's capacitance.

Gates (judge()): every point ran, every figure is there and finite, every
delay positive; the latch's tail current (its VEE pin current less its VB
pin current, over the main run's pattern) within bias_mirror's stated
tolerance of its stated value at each corner (the figures hold at the
stated tail current); the comparison (with listed misses); each corner's
kit row made.

Run count: per netlist and corner at most runs_per_point(): 1 main + 1
bracket + SH_STEPS bisection decks + 1 input capacitance (ecl_buf's).
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import EtileError, ReportError, cells_root, kit, netlist, rundir, sim, stage

CELL = "ecl_dlatch"
DRIVER = "ecl_buf"        # drives D and CLK, and loads Q
SHIFT = "ecl_shift"       # L2 to L3 for the clock
BIAS = "bias_mirror"
CORNERS = ("typ", "slow")
WHICH = ("extracted", "schematic")
LIB_CELLS = (CELL, DRIVER, SHIFT)
LATCH_PINS = ("D", "DN", "CLK", "CLKN", "Q", "QN", "VCC", "VT", "VB", "VEE")

# main run: (source ramp start in ps, input, new value); 100 ps apart so every edge settles
MAIN_EVENTS = ((100.0, "d", 1), (200.0, "d", 0), (300.0, "clk", 0), (400.0, "d", 1),
               (500.0, "clk", 1), (600.0, "clk", 0), (700.0, "d", 0), (800.0, "clk", 1))
MAIN_TSTOP_PS = 900.0
MAIN_INITIAL = {"d": 0, "clk": 1}          # the DC start: transparent, D low
MAIN_POWER_WINDOW_PS = (100.0, 900.0)      # from the first event to the end
MAIN_STATIC_WINDOW_PS = (20.0, 90.0)       # before the first event

# setup and hold
SH_CLOSE_PS = 60.0          # ramp start of the closing CLK edge at its source
SH_STEP_PS = 0.2            # resolution in delta (a multiple of 0.1 ps: every PWL corner on the 0.1 ps grid)
SH_STEPS = 7                # bisection rounds
SH_HALF_BRACKET_PS = SH_STEP_PS * 2 ** (SH_STEPS - 1)     # 12.8 ps
SH_TSTOP_PS = SH_CLOSE_PS + 120.0
SH_EDGES = ("rise", "fall")

# the kit's nearest cell
KIT_CELL = "sg13g2_dlhq_1"
KIT_ARC = ("GATE", "Q")
KIT_DATA_PIN = "D"
KIT_LIBERTY = {"typ": stage.KIT_LIBERTY,
               "slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_LEF = stage.KIT_LEF
TOGGLE_GHZ = stage.TOGGLE_GHZ

TIMEOUT_S = 1800


# ------------------------------------------------------------------ conditions

def _sdc(key: str) -> float:
    return stage._sdc(key)


def check_ps() -> float:
    """CHECK_PS: one bit at the specification's sdc.serial_rate_gbps."""
    rate = _sdc("serial_rate_gbps")
    if not rate > 0:
        raise EtileError(f"specification sdc.serial_rate_gbps is {rate:g}, not positive")
    return 1000.0 / rate


def fanout() -> int:
    n = _sdc("max_fanout")
    if n != int(n) or n < 1:
        raise EtileError(f"specification sdc.max_fanout is {n:g}, not a whole number of at least 1")
    return int(n)


def ramp_ps() -> float:
    """The source ramp (0-100 %) whose 10-90 % time is sdc.input_transition_ps."""
    return round(_sdc("input_transition_ps") / 0.8, 1)


def level_mv() -> float:
    """The least |Q - QN| that holds a value: half the library's stated
    differential swing of an L2 output (ecl_buf's bench STATED_SWING_DIFF_MV,
    peak to peak of the difference), as etile.stream samples a bit."""
    return float(sim.load_bench(DRIVER).STATED_SWING_DIFF_MV) / 2


def driver_levels(c: sim.Corner) -> tuple[float, float]:
    """(low, high): the stated L2 levels at corner c (ecl_buf's bench)."""
    return sim.levels(sim.load_bench(DRIVER), sim.rails(c), c)


# ------------------------------------------------------------------ netlists

def schematic_ports(cell: str) -> list[str]:
    """The port names of a cell's hand-written schematic (its .subckt line)."""
    sub, _ = netlist.cell_schematic(cell)
    return list(sub.ports)


def subckt(cell: str, netlist_file: Path | None, as_name: str) -> tuple[str, list[str]]:
    """A library cell as an ngspice subcircuit as_name: netlist_file (an
    extracted netlist) or, None, its hand-written schematic. The ports are
    the schematic's (read also for a cell that has no layout source yet).
    Returns (text, the subcircuit's port names)."""
    sch = cells_root() / cell / f"{cell}.spice"
    src = Path(netlist_file) if netlist_file else sch
    if not src.is_file():
        raise ReportError(f"netlist of {cell} missing: {src}")
    want = schematic_ports(cell)
    conv = netlist.convert(src, cell, kit.kit_root(), ports=want)
    # SUB may be missing (Magic's extraction ties the substrate inside), as etile.netlist.port_map allows
    lost = sorted({p.lower() for p in want} - {p.lower() for p in conv.ports} - {"sub"})
    if lost:
        raise ReportError(f"netlist {src} of {cell}: no port {', '.join(lost)} (its schematic's ports: {' '.join(want)})")
    text = re.sub(rf"^\.subckt {re.escape(conv.name)}\b", f".subckt {as_name}", conv.text, flags=re.M | re.I)
    text = re.sub(rf"^\.ends {re.escape(conv.name)}\b", f".ends {as_name}", text, flags=re.M | re.I)
    what = f"extracted netlist {src.name}" if netlist_file else "hand-written schematic"
    return f"* {cell}'s {what}, as {as_name}\n" + text, list(conv.ports)


def check_latch_ports(ports: list[str]) -> None:
    have = {p.upper() for p in ports}
    lost = [p for p in LATCH_PINS if p not in have]
    if lost:
        raise EtileError(f"{CELL}: no port {', '.join(lost)} (a timing run needs {' '.join(LATCH_PINS)})")


# ------------------------------------------------------------------ decks

def pwl(events: list[tuple[float, int]], v0: int, lo: float, hi: float, ramp: float) -> str:
    """A PWL source: logic value v0 from 0, then each (ramp start ps, new
    value) as a linear ramp of `ramp` ps; every corner on the 0.1 ps grid."""
    lvl = {0: lo, 1: hi}
    pts = [(0.0, lvl[v0])]
    cur = v0
    for t0, v in sorted(events):
        if v == cur:
            raise EtileError(f"source event at {t0:g} ps sets {v}, the value it already has")
        if t0 < pts[-1][0] or abs(t0 * 10 - round(t0 * 10)) > 1e-6:
            raise EtileError(f"source event at {t0!r} ps is before the last corner or off the 0.1 ps grid")
        pts += [(t0, lvl[cur]), (round(t0 + ramp, 1), lvl[v])]
        cur = v
    return "pwl(" + " ".join(f"{t:.1f}p {v:.6g}" for t, v in pts) + ")"


def copy_cols(k: int) -> list[str]:
    return [f"v({n}_{k})" for n in ("d", "dn", "clk", "clkn", "q", "qn")]


MAIN_RAIL_COLS = ["i(vccd)", "i(vtd)", "i(veed)", "i(vbd)"]


class Parts:
    """The subcircuits of one deck (latch, driver, shifter from the run's
    netlists; bias_mirror's schematic) and their port lists."""

    def __init__(self, netlists: dict[str, Path | None]):
        self.text = ""
        self.ports: dict[str, list[str]] = {}
        for cell, as_name in ((CELL, "t_latch"), (DRIVER, "t_buf"), (SHIFT, "t_shift")):
            t, p = subckt(cell, netlists.get(cell), as_name)
            self.text += t
            self.ports[cell] = p
        check_latch_ports(self.ports[CELL])
        t, p = subckt(BIAS, None, "t_bias")
        self.text += t
        self.ports[BIAS] = p

    def inst(self, name: str, cell: str, nets: dict[str, str], what: str) -> str:
        return sim.instance_line(name, {CELL: "t_latch", DRIVER: "t_buf", SHIFT: "t_shift", BIAS: "t_bias"}[cell],
                                 self.ports[cell], nets, what)


def copy_lines(parts: Parts, k: int, c: sim.Corner, d_src: tuple[str, str], clk_src: tuple[str, str],
               own_rails: bool) -> str:
    """One copy of the circuit (module docstring), its nodes suffixed _k:
    ideal sources (PWL texts for the true legs; the complement legs get the
    complement), D and CLK buffers, the shifter, the latch, the loads and a
    bias_mirror. own_rails: the latch on VCCD/VTD/VEED/VBD (the main run)."""
    r = sim.rails(c)
    s = f"_{k}"
    lib = {"vcc": "vcc_lib", "vt": "vt_lib", "vee": "0", "sub": "0"}
    out = [f"* copy {k}",
           f"VDP{k} srcd{s} 0 {d_src[0]}", f"VDN{k} srcdn{s} 0 {d_src[1]}",
           f"VCP{k} srcc{s} 0 {clk_src[0]}", f"VCN{k} srccn{s} 0 {clk_src[1]}",
           f"VCCB{k} vcc_bias{s} 0 dc {r['vcc']:.6g}", ""]
    lines = "\n".join(out)
    lines += parts.inst(f"XBIAS{k}", BIAS, {"vb": f"vb{s}", "vcc": f"vcc_bias{s}", "vt": "vt_lib",
                                           "vee": "0", "sub": "0"}, "bias")
    lines += parts.inst(f"XDB{k}", DRIVER, dict(lib, a=f"srcd{s}", an=f"srcdn{s}", y=f"d{s}", yn=f"dn{s}",
                                               vb=f"vb{s}"), "D driver")
    lines += parts.inst(f"XCB{k}", DRIVER, dict(lib, a=f"srcc{s}", an=f"srccn{s}", y=f"ck2{s}", yn=f"ckn2{s}",
                                               vb=f"vb{s}"), "CLK driver")
    lines += parts.inst(f"XCS{k}", SHIFT, dict(lib, a=f"ck2{s}", an=f"ckn2{s}", y=f"clk{s}", yn=f"clkn{s}",
                                              vb=f"vb{s}"), "CLK shifter")
    if own_rails:
        rails = {"vcc": "vcc_d", "vt": "vt_d", "vee": "vee_d", "sub": "vee_d", "vb": "vb_d"}
        lines += (f"VCCD vcc_d 0 dc {r['vcc']:.6g}\nVTD vt_d 0 dc {r['vt']:.6g}\nVEED vee_d 0 dc 0\n"
                  f"VBD vb{s} vb_d dc 0\n")
    else:
        rails = dict(lib, vb=f"vb{s}")
    lines += parts.inst(f"XLAT{k}", CELL, dict(rails, d=f"d{s}", dn=f"dn{s}", clk=f"clk{s}", clkn=f"clkn{s}",
                                              q=f"q{s}", qn=f"qn{s}"), "latch")
    for j in range(fanout()):
        lines += parts.inst(f"XL{k}_{j}", DRIVER, dict(lib, a=f"q{s}", an=f"qn{s}", y=f"ly{s}_{j}",
                                                      yn=f"lyn{s}_{j}", vb=f"vb{s}"), "load")
    return lines


def _deck(parts: Parts, c: sim.Corner, title: str, copies: list[str], cols: list[str], tstop: float) -> str:
    r = sim.rails(c)
    return "".join([sim._header(c, False, title), parts.text,
                    f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\nVTLIB vt_lib 0 dc {r['vt']:.6g}\n",
                    *copies, ".control\nset num_threads=1\n", stage._tran(tstop), stage._wrdata(cols),
                    ".endc\n.end\n"])


def _sources(c: sim.Corner, events: list[tuple[float, int]], v0: int) -> tuple[str, str]:
    lo, hi = driver_levels(c)
    rp = ramp_ps()
    return (f"dc {hi if v0 else lo:.6g} " + pwl(events, v0, lo, hi, rp),
            f"dc {lo if v0 else hi:.6g} " + pwl([(t, 1 - v) for t, v in events], 1 - v0, lo, hi, rp))


def main_deck(parts: Parts, c: sim.Corner) -> str:
    d_ev = [(t, v) for t, what, v in MAIN_EVENTS if what == "d"]
    c_ev = [(t, v) for t, what, v in MAIN_EVENTS if what == "clk"]
    copy = copy_lines(parts, 0, c, _sources(c, d_ev, MAIN_INITIAL["d"]), _sources(c, c_ev, MAIN_INITIAL["clk"]),
                      own_rails=True)
    return _deck(parts, c, f"{CELL} timing main run", [copy], copy_cols(0) + MAIN_RAIL_COLS, MAIN_TSTOP_PS)


def sh_deck(parts: Parts, c: sim.Corner, trials: list[tuple[str, float]]) -> str:
    """One copy per trial (edge 'rise'/'fall', delta ps): CLK high, then falling
    at SH_CLOSE_PS; D from the old value to the new at SH_CLOSE_PS + delta."""
    copies = []
    for k, (edge, delta) in enumerate(trials):
        new = 1 if edge == "rise" else 0
        t_d = round(SH_CLOSE_PS + delta, 1)
        if t_d < 1.0:
            raise EtileError(f"D edge at {t_d:g} ps: before the run's start")
        copies.append(copy_lines(parts, k, c, _sources(c, [(t_d, new)], 1 - new),
                                 _sources(c, [(SH_CLOSE_PS, 0)], 1), own_rails=False))
    cols = [x for k in range(len(trials)) for x in copy_cols(k)]
    return _deck(parts, c, f"{CELL} setup/hold", copies, cols, SH_TSTOP_PS)


def _run(run_name: str, deck: str, cols: list[str]) -> tuple[Path, dict, list[float]]:
    run = rundir.run_dir(run_name)
    try:
        sim._run_ngspice(run, deck, "timing", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise ReportError(f"ngspice {run / 'timing.cir'} did not finish within {TIMEOUT_S} s") from e
    w = sim.read_wrdata(run / "wave.txt", cols)
    return run, w, [x * 1e12 for x in w["time"]]


# ------------------------------------------------------------------ the latch's function

def latch_states(events=MAIN_EVENTS, initial=MAIN_INITIAL) -> list[dict]:
    """The latch's function over the events: for each, the inputs after it,
    Q before and after, and what the event is: 'd_q' (D moves while
    transparent), 'clk_q' (CLK opens and Q changes), 'hold' (D moves while
    opaque), 'open' (CLK opens, Q unchanged), 'close'."""
    d, clk = initial["d"], initial["clk"]
    q = d if clk else None
    if q is None:
        raise EtileError("the run must start transparent (CLK high): a holding latch has two DC solutions")
    out = []
    for t, what, v in events:
        if what not in ("d", "clk") or v not in (0, 1):
            raise EtileError(f"event {(t, what, v)} is not (time, 'd' or 'clk', 0 or 1)")
        if (d if what == "d" else clk) == v:
            raise EtileError(f"event at {t:g} ps sets {what} to {v}, the value it has")
        q0 = q
        if what == "d":
            d = v
            kind = "d_q" if clk else "hold"
        else:
            clk = v
            kind = ("clk_q" if d != q else "open") if clk else "close"
        if clk:
            q = d
        out.append({"t": t, "what": what, "value": v, "d": d, "clk": clk, "q_before": q0, "q": q, "kind": kind})
    return out


# ------------------------------------------------------------------ measuring

def _diff(w: dict, a: str, b: str) -> list[float]:
    return [x - y for x, y in zip(w[a], w[b])]


def _cross(t, v, level, direction, t0, t1, what) -> float:
    x = sim._crossing(t, v, level, direction, t0, t1)
    if not math.isfinite(x):
        raise ReportError(f"{what}: no {'rising' if direction > 0 else 'falling'} crossing of "
                          f"{level:.4g} V between {t0:.1f} and {t1:.1f} ps")
    return x


def edge_timing(t: list[float], w: dict, k: int, inp: str, direction: int, q_dir: int,
                t_src: float, t_next: float, what: str) -> dict:
    """One input edge (inp 'd' or 'clk', its difference crossing zero in
    direction after t_src) to Q - QN crossing zero in q_dir and to each leg's
    own 50 % crossing (the mean of the leg at t_src and at t_next)."""
    s = f"_{k}"
    d_in = _diff(w, f"v({inp}{s})", f"v({inp}n{s})")
    t_in = _cross(t, d_in, 0.0, direction, t_src, t_next, f"{what}: {inp.upper()} - {inp.upper()}N")
    d_out = _diff(w, f"v(q{s})", f"v(qn{s})")
    out = {"t_in_ps": t_in, "diff": _cross(t, d_out, 0.0, q_dir, t_in, t_next, f"{what}: Q - QN") - t_in}
    for leg, ld in (("q", q_dir), ("qn", -q_dir)):
        v = w[f"v({leg}{s})"]
        before, after = sim._interp(t, v, t_src), sim._interp(t, v, t_next)
        if not (after - before) * ld > 0:
            raise ReportError(f"{what}: {leg.upper()} goes from {before:.4f} to {after:.4f} V, not "
                              f"{'up' if ld > 0 else 'down'}")
        out[leg] = _cross(t, v, (before + after) / 2, ld, t_in, t_next, f"{what}: {leg.upper()}") - t_in
        out[f"{leg}_levels_v"] = (before, after)
    return out


def group_figures(per: dict[int, dict]) -> dict:
    """{q_dir: edge_timing()} of one group -> its figures: the difference's and
    each leg's rise and fall delay, and the greatest and least of the
    difference's two and of the four leg delays. A leg 'rise' is that leg
    rising: Q rises on the Q-rising edge, QN on the Q-falling one."""
    if set(per) != {1, -1}:
        raise ReportError(f"a group needs a Q-rising and a Q-falling edge, has {sorted(per)}")
    up, dn = per[1], per[-1]
    legs = [up["q"], dn["q"], dn["qn"], up["qn"]]
    return {"diff": {"rise_delay_ps": up["diff"], "fall_delay_ps": dn["diff"]},
            "q": {"rise_delay_ps": up["q"], "fall_delay_ps": dn["q"]},
            "qn": {"rise_delay_ps": dn["qn"], "fall_delay_ps": up["qn"]},
            "worst": {"diff_delay_ps_max": max(up["diff"], dn["diff"]),
                      "diff_delay_ps_min": min(up["diff"], dn["diff"]),
                      "leg_delay_ps_max": max(legs), "leg_delay_ps_min": min(legs)}}


def measure_main(t: list[float], w: dict, r: dict, swing_mv: float, events=MAIN_EVENTS,
                 tstop: float = MAIN_TSTOP_PS) -> dict:
    """The main run's figures (module docstring) from its waveforms (copy 0)."""
    if t[-1] < tstop - 1:
        raise ReportError(f"main run waveform ends at {t[-1]:.1f} ps, before {tstop:g} ps")
    states = latch_states(events)
    ramp = ramp_ps()
    dq = _diff(w, "v(q_0)", "v(qn_0)")
    groups: dict[str, dict[int, dict]] = {"clk_q": {}, "d_q": {}}
    paths: dict[str, list[float]] = {"d": [], "clk_fall": []}
    dips = {"hold": math.inf, "close": math.inf}
    ends = []
    for i, s in enumerate(states):
        t_src = s["t"]
        t_next = states[i + 1]["t"] if i + 1 < len(states) else tstop
        what = f"event at {t_src:g} ps ({s['what']} to {s['value']})"
        sign = 1 if s["q"] else -1
        end = sim._interp(t, dq, t_next) * sign * 1e3
        ends.append(end)
        if not end >= swing_mv:
            raise ReportError(f"{what}: Q - QN is {end * sign:.1f} mV at {t_next:g} ps; the latch's function "
                              f"gives Q = {s['q']} with at least {swing_mv:g} mV")
        d_in = "d" if s["what"] == "d" else "clk"
        direction = 1 if s["value"] else -1
        x = _cross(t, _diff(w, f"v({d_in}_0)", f"v({d_in}n_0)"), 0.0, direction, t_src, t_next,
                   f"{what}: {d_in.upper()} - {d_in.upper()}N")
        if s["what"] == "d":
            paths["d"].append(x - (t_src + ramp / 2))
        elif s["value"] == 0:
            paths["clk_fall"].append(x - (t_src + ramp / 2))
        if s["kind"] in ("d_q", "clk_q"):
            q_dir = 1 if s["q"] else -1
            if q_dir in groups[s["kind"]]:
                raise ReportError(f"{what}: a second {s['kind']} edge with Q going {'up' if q_dir > 0 else 'down'}")
            groups[s["kind"]][q_dir] = edge_timing(t, w, 0, d_in, direction, q_dir, t_src, t_next, what)
        elif s["kind"] in ("hold", "close"):
            least = min(v * sign for ti, v in zip(t, dq) if t_src <= ti <= t_next) * 1e3
            dips[s["kind"]] = min(dips[s["kind"]], least)
    for k, v in dips.items():
        if not math.isfinite(v):
            raise ReportError(f"the main run has no {'D edge while the latch is opaque' if k == 'hold' else 'closing CLK edge'}")
    if not paths["d"] or not paths["clk_fall"]:
        raise ReportError("the main run needs D edges and closing CLK edges (path delays)")
    out = {"clk_q": group_figures(groups["clk_q"]), "d_q": group_figures(groups["d_q"]),
           "hold_min_mv": dips["hold"], "close_min_mv": dips["close"], "end_min_mv": min(ends),
           "path_d_ps": sum(paths["d"]) / len(paths["d"]),
           "path_clk_fall_ps": sum(paths["clk_fall"]) / len(paths["clk_fall"]),
           "edges": {g: {("q_rise" if k > 0 else "q_fall"): v for k, v in per.items()} for g, per in groups.items()}}
    return out


def main_power(t: list[float], w: dict, r: dict) -> dict:
    cols = {"vcc": "i(vccd)", "vt": "i(vtd)", "vee": "i(veed)", "vb": "i(vbd)"}
    p = stage.rail_figures(t, r, w, cols, *MAIN_POWER_WINDOW_PS)
    st = stage.rail_figures(t, r, w, cols, *MAIN_STATIC_WINDOW_PS)
    return {"p_cell_mw": p["p_stage_mw"], "i_vcc_ma": p["i_vcc_ma"], "i_vt_sunk_ma": p["i_vt_sunk_ma"],
            "i_tail_ma": p["i_tail_ma"], "p_static_mw": st["p_stage_mw"]}


def _last_below(t: list[float], v: list[float], level: float) -> float:
    """The last time v is below level (linear between samples); t[0] if never."""
    for i in range(len(v) - 1, -1, -1):
        if v[i] < level:
            if i == len(v) - 1:
                return t[-1]
            return t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])
    return t[0]


def _first_at(t: list[float], v: list[float], level: float, t0: float) -> float:
    """The first time from t0 on that v is at least level; inf if never."""
    return next((ti for ti, x in zip(t, v) if ti >= t0 and x >= level), math.inf)


def classify(t: list[float], dq_mv: list[float], new: int, level: float, t_x: float, check: float) -> dict:
    """A setup/hold trial's outcome from Q - QN (mV) over the run (module
    docstring). With v = Q - QN signed towards the side it ends on: the
    latch holds that value ('new' or 'old') when v ends at least `level`
    and, after the last time it is below level / 2 (t_decided), reaches
    `level` no later than t_x + check (so t_decided is no later either);
    else 'fail'. Also the least v from t_x + check on
    (margin_mv), t_decided - t_x (decided_ps) and the time from t_x to
    reaching the level (resolve_ps)."""
    if len(t) != len(dq_mv) or len(t) < 2:
        raise ReportError("Q - QN: fewer than two samples, or columns of unequal length")
    if not t[0] <= t_x + check < t[-1]:
        raise ReportError(f"check time {t_x + check:.1f} ps outside the run {t[0]:g} .. {t[-1]:g} ps")
    if not level > 0:
        raise ReportError(f"level {level!r} mV is not positive")
    end = dq_mv[-1]
    side = 1 if end > 0 else -1
    v = [x * side for x in dq_mv]
    t_dec = _last_below(t, v, level / 2)
    reach = _first_at(t, v, level, t_dec)
    margin = min(x for ti, x in zip(t, v) if ti >= t_x + check)
    ok = v[-1] >= level and reach <= t_x + check          # (reach is after t_decided)
    outcome = ("new" if side == (1 if new else -1) else "old") if ok else "fail"
    return {"outcome": outcome, "margin_mv": margin, "decided_ps": t_dec - t_x, "resolve_ps": reach - t_x,
            "end_mv": end}


def measure_trial(t: list[float], w: dict, k: int, edge: str, delta: float, swing_mv: float,
                  tstop: float = SH_TSTOP_PS) -> dict:
    """One setup/hold trial: the pin times of the D edge and of the closing
    CLK edge, their offset, and the outcome."""
    if t[-1] < tstop - 1:
        raise ReportError(f"setup/hold waveform ends at {t[-1]:.1f} ps, before {tstop:g} ps")
    new = 1 if edge == "rise" else 0
    what = f"setup/hold trial {edge} delta {delta:+.2f} ps"
    t_src_d = SH_CLOSE_PS + delta
    t_d = _cross(t, _diff(w, f"v(d_{k})", f"v(dn_{k})"), 0.0, 1 if new else -1, t_src_d, tstop, f"{what}: D - DN")
    t_c = _cross(t, _diff(w, f"v(clk_{k})", f"v(clkn_{k})"), 0.0, -1, SH_CLOSE_PS, tstop, f"{what}: CLK - CLKN")
    dq = [v * 1e3 for v in _diff(w, f"v(q_{k})", f"v(qn_{k})")]
    out = {"edge": edge, "delta_ps": delta, "t_d_pin_ps": t_d, "t_clk_pin_ps": t_c, "setup_ps": t_c - t_d}
    out.update(classify(t, dq, new, swing_mv, max(t_c, t_d), check_ps()))
    return out


# ------------------------------------------------------------------ bisection

class Search:
    """The setup and hold search of one D edge over delta (module docstring).
    setup interval [a_s, b_s]: a_s the largest delta seen capturing 'new',
    b_s the least not capturing; hold interval [a_h, b_h]: b_h the least
    delta keeping 'old', a_h the largest not keeping."""

    def __init__(self, edge: str, centre: float, half: float = SH_HALF_BRACKET_PS, step: float = SH_STEP_PS):
        self.edge, self.step = edge, step
        lo, hi = round(centre - half, 1), round(centre + half, 1)
        self.a_s = self.a_h = lo
        self.b_s = self.b_h = hi
        self.trials: dict[float, dict] = {}

    def ends(self) -> list[float]:
        return [self.a_s, self.b_s]

    def check_ends(self) -> None:
        lo, hi = self.trials.get(self.a_s), self.trials.get(self.b_s)
        if lo is None or hi is None:
            raise ReportError(f"{self.edge}: the bracket's ends were not run")
        if lo["outcome"] != "new":
            raise ReportError(f"{self.edge}: at the bracket's low end (delta {self.a_s:+.1f} ps, D "
                              f"{lo['setup_ps']:.2f} ps before the closing edge at the pins) the latch gives "
                              f"'{lo['outcome']}', not the new value: setup beyond the bracket")
        if hi["outcome"] != "old":
            raise ReportError(f"{self.edge}: at the bracket's high end (delta {self.b_s:+.1f} ps, D "
                              f"{-hi['setup_ps']:.2f} ps after the closing edge at the pins) the latch gives "
                              f"'{hi['outcome']}', not the old value: hold beyond the bracket")

    def next(self) -> list[float]:
        """The deltas of the next round: the middle of each interval still wider than a step."""
        out = []
        for a, b in ((self.a_s, self.b_s), (self.a_h, self.b_h)):
            if b - a > self.step * 1.001:
                m = round((a + b) / 2, 1)
                if m not in out:
                    out.append(m)
        return out

    def add(self, tr: dict) -> None:
        d = tr["delta_ps"]
        self.trials[d] = tr
        o = tr["outcome"]
        if o == "new":
            self.a_s, self.a_h = max(self.a_s, d), max(self.a_h, d)
        elif o == "old":
            self.b_s, self.b_h = min(self.b_s, d), min(self.b_h, d)
        elif o == "fail":
            self.b_s, self.a_h = min(self.b_s, d), max(self.a_h, d)
        else:
            raise ReportError(f"{self.edge}: outcome {o!r} not understood")
        if self.a_s > self.b_s or self.a_h > self.b_h:
            raise ReportError(f"{self.edge}: outcomes not monotonic in delta "
                              + ", ".join(f"{k:+.1f}: {v['outcome']}" for k, v in sorted(self.trials.items())))

    def result(self) -> dict:
        if self.next():
            raise ReportError(f"{self.edge}: the search did not reach {self.step:g} ps "
                              f"(setup [{self.a_s:+.1f}, {self.b_s:+.1f}], hold [{self.a_h:+.1f}, {self.b_h:+.1f}])")
        s, sf = self.trials[self.a_s], self.trials[self.b_s]
        h, hf = self.trials[self.b_h], self.trials[self.a_h]
        return {"setup_ps": s["setup_ps"], "setup_fail_ps": sf["setup_ps"],
                "hold_ps": -h["setup_ps"], "hold_fail_ps": -hf["setup_ps"],
                "setup_delta_ps": self.a_s, "hold_delta_ps": self.b_h,
                "trials": [self.trials[k] for k in sorted(self.trials)]}


def search(centre: float, trial_runner) -> dict:
    """Setup and hold of each D edge (module docstring): trial_runner(trials)
    runs one deck of trials [(edge, delta)] and returns one measure_trial()
    dict for each; first the bracket's ends, then SH_STEPS rounds at most."""
    searches = {e: Search(e, centre) for e in SH_EDGES}

    def round_of(trials):
        got = trial_runner(trials)
        if len(got) != len(trials):
            raise ReportError(f"{len(got)} trial results for {len(trials)} trials")
        for (e, d), tr in zip(trials, got):
            if tr.get("edge") != e or tr.get("delta_ps") != d:
                raise ReportError(f"trial result {tr.get('edge')} {tr.get('delta_ps')} for trial {e} {d}")
            searches[e].add(tr)

    round_of([(e, d) for e in SH_EDGES for d in searches[e].ends()])
    for s in searches.values():
        s.check_ends()
    rounds = 1
    for _ in range(SH_STEPS):
        trials = [(e, d) for e in SH_EDGES for d in searches[e].next()]
        if not trials:
            break
        round_of(trials)
        rounds += 1
    out = {e: s.result() for e, s in searches.items()}
    out.update(centre_ps=centre, decks=rounds)
    return out


def setup_hold(parts: Parts, c: sim.Corner, centre: float, tag: str, counter: list) -> dict:
    """search() with each round one ngspice deck (sh_deck()), one copy a trial."""
    level = level_mv()
    n = [0]

    def runner(trials):
        name = "bracket" if n[0] == 0 else f"step{n[0]}"
        n[0] += 1
        run, w, t = _run(f"{tag}-{name}", sh_deck(parts, c, trials),
                         [x for k in range(len(trials)) for x in copy_cols(k)])
        counter.append(run)
        try:
            return [measure_trial(t, w, k, e, d, level) for k, (e, d) in enumerate(trials)]
        except ReportError as ex:
            raise ReportError(f"{ex} ({run})") from ex

    return search(centre, runner)


def sh_figures(sh: dict) -> dict:
    """The setup and hold figures of both D edges, and the greatest and least."""
    su = {"rise_time_ps": sh["rise"]["setup_ps"], "fall_time_ps": sh["fall"]["setup_ps"]}
    ho = {"rise_time_ps": sh["rise"]["hold_ps"], "fall_time_ps": sh["fall"]["hold_ps"]}
    for d in (su, ho):
        d["worst_time_ps"] = max(d["rise_time_ps"], d["fall_time_ps"])
        d["least_time_ps"] = min(d["rise_time_ps"], d["fall_time_ps"])
    return {"setup": su, "hold": ho}


# ------------------------------------------------------------------ one netlist, one corner

def one(netlists: dict[str, Path | None], corner: str, tag: str) -> dict:
    """Main run, setup/hold search and ecl_buf's input capacitance on one set of netlists at one corner."""
    c = sim.corner(corner)
    r = sim.rails(c)
    parts = Parts(netlists)
    runs: list = []
    run, w, t = _run(f"{tag}-main-{corner}", main_deck(parts, c), copy_cols(0) + MAIN_RAIL_COLS)
    runs.append(run)
    try:
        m = measure_main(t, w, r, level_mv())
        m["power"] = main_power(t, w, r)
    except ReportError as e:
        raise ReportError(f"main run, {corner} ({run}): {e}") from e
    centre = round(m["path_clk_fall_ps"] - m["path_d_ps"], 1)
    sh = setup_hold(parts, c, centre, f"{tag}-sh-{corner}", runs)
    cin = stage.input_capacitance(DRIVER, netlists.get(DRIVER) or cells_root() / DRIVER / f"{DRIVER}.spice",
                                  corner, tag=f"{tag}-cin")
    runs.append(cin["run"])
    m.update(sh_figures(sh))
    return {"corner": corner, "main": m, "setup_hold": sh, "cin": cin, "runs": [str(x) for x in runs]}


def figures(res: dict, which: str) -> dict:
    """The figure set compared between netlists: {corner: {...}}."""
    out = {}
    for c, f in res["results"][which].items():
        m = f["main"]
        out[c] = {"clk_q": m["clk_q"], "d_q": m["d_q"], "setup": m["setup"], "hold": m["hold"],
                  "power": m["power"]}
    return out


def leg_order(fa: dict, fb: dict) -> list[tuple[str, float, float, bool]]:
    """Q's delay less QN's, each group and edge, must have the same sign in
    both sets where both differ by more than the delay floor (a swapped leg)."""
    floor = sim.TOLERANCES["delay"][1]
    a, b = sim.flatten(fa), sim.flatten(fb)
    out = []
    for key in sorted(a):
        if ".q." in f".{key}" and key.split(".")[-2] == "q":
            kn = key[: -len(key.split(".")[-1]) - 2] + "qn." + key.split(".")[-1]
            if kn in a and key in b and kn in b:
                da, db = a[key] - a[kn], b[key] - b[kn]
                if abs(da) > floor and abs(db) > floor and (da > 0) != (db > 0):
                    out.append((key.replace(".q.", ".q_minus_qn."), da, db, False))
    return out


def worst_order(fa: dict, fb: dict) -> list[tuple[str, float, float, bool]]:
    """A least setup or hold time above the worst (greatest) in either set."""
    out = []
    for figs, which in ((sim.flatten(fa), "a"), (sim.flatten(fb), "b")):
        for key, v in figs.items():
            if key.endswith("least_time_ps"):
                kw = key[: -len("least_time_ps")] + "worst_time_ps"
                if kw in figs and v > figs[kw]:
                    out.append((key[: -len("least_time_ps")] + f"least_above_worst_{which}", v, figs[kw], False))
    return out


def compare(fa: dict, fb: dict) -> list[tuple[str, float, float, bool]]:
    """Extracted figures fa against schematic fb (module docstring)."""
    return sim.compare(fa, fb) + leg_order(fa, fb) + worst_order(fa, fb)


# ------------------------------------------------------------------ the kit

def _pin(cg, name: str, cell: str):
    ps = cg.find("pin", name)
    if len(ps) != 1:
        raise ReportError(f"Liberty cell {cell}: pin {name} {'missing' if not ps else 'doubled'}")
    return ps[0]


def _one_d(lib, g, what: str) -> tuple[list[float], list[float]]:
    """A one-index table (index_1 from the group or its template) as (index, values)."""
    tpl = stage._templates(lib).get(g.args[0]) if g.args else None
    src = g.complex.get("index_1") or (tpl.complex.get("index_1") if tpl else None)
    if not src:
        raise ReportError(f"Liberty {what}: no index_1")
    ix = stage._numbers(",".join(src[0]), f"{what} index_1")
    rows = g.complex.get("values")
    if not rows or len(rows[0]) != 1:
        raise ReportError(f"Liberty {what}: not one row of values")
    vals = stage._numbers(rows[0][0], f"{what} values")
    if len(vals) != len(ix) or len(ix) < 2 or any(b <= a for a, b in zip(ix, ix[1:])):
        raise ReportError(f"Liberty {what}: {len(vals)} values for index_1 {ix}")
    return ix, vals


def linear(ix: list[float], vals: list[float], x: float, what: str) -> float:
    """vals at x, linear between the neighbouring points; outside ix an error."""
    if not (math.isfinite(x) and ix[0] <= x <= ix[-1]):
        raise ReportError(f"{what}: index_1 = {x:g} outside the table's {ix[0]:g} .. {ix[-1]:g} (no extrapolation)")
    k = max(i for i in range(len(ix) - 1) if ix[i] <= x) if x < ix[-1] else len(ix) - 2
    f = (x - ix[k]) / (ix[k + 1] - ix[k])
    return vals[k] + f * (vals[k + 1] - vals[k])


def _pin_energy(lib, pin, cell: str, x: float, to_fj: float) -> tuple[float, float]:
    """(rise, fall) energy (fJ) of a pin's own internal_power group without a 'when'."""
    gs = [g for g in pin.find("internal_power") if "when" not in g.attrs and "related_pin" not in g.attrs]
    if len(gs) != 1:
        raise ReportError(f"Liberty cell {cell} pin {pin.args}: {len(gs)} internal_power groups without "
                          "'when' or related_pin, not one")
    out = []
    for kind in ("rise_power", "fall_power"):
        ts = gs[0].find(kind)
        if len(ts) != 1:
            raise ReportError(f"Liberty cell {cell} pin {pin.args}: {len(ts)} {kind}, not one")
        ix, vals = _one_d(lib, ts[0], f"{cell} {pin.args[0]} {kind}")
        out.append(linear(ix, vals, x, f"{cell} {pin.args[0]} {kind}") * to_fj)
    return out[0], out[1]


def kit_arc(lib, cell: str, arc: tuple[str, str] = KIT_ARC) -> dict:
    """The groups of the kit latch's clock arc: {'cell', 'timing', 'power', 'clk_pin', 'out_pin'}
    (exactly one cell, one timing and one internal_power group of the output related to the clock)."""
    cells = lib.find("cell", cell)
    if len(cells) != 1:
        raise ReportError(f"Liberty {lib.args}: {'no' if not cells else 'more than one'} cell {cell}")
    cg = cells[0]
    clk, q = arc
    qp, cp = _pin(cg, q, cell), _pin(cg, clk, cell)
    what = f"{cell} {clk}->{q}"
    tim = [g for g in qp.find("timing") if g.attrs.get("related_pin") == clk]
    if len(tim) != 1:
        raise ReportError(f"Liberty {what}: {len(tim)} timing groups, not one")
    pw = [g for g in qp.find("internal_power") if g.attrs.get("related_pin") == clk]
    if len(pw) != 1:
        raise ReportError(f"Liberty {what}: {len(pw)} internal_power groups, not one")
    return {"cell": cg, "timing": tim[0], "power": pw[0], "clk_pin": cp, "out_pin": qp}


def kit_ranges(lib, cell: str, arc: tuple[str, str] = KIT_ARC) -> dict:
    """The index ranges (ps, fF) of the arc's cell_rise table, for the report and the input transition."""
    u = stage.liberty_units(lib)
    t = stage._one_table(lib, kit_arc(lib, cell, arc)["timing"], "cell_rise", f"{cell} {arc[0]}->{arc[1]}")
    return {"slew_ps": (t.index_1[0] * u["time_s"] * 1e12, t.index_1[-1] * u["time_s"] * 1e12),
            "load_ff": (t.index_2[0] * u["cap_f"] * 1e15, t.index_2[-1] * u["cap_f"] * 1e15)}


def kit_latch_figures(lib, cell: str, slew_ps: float, load_ff: float, toggle_ghz: float,
                      arc: tuple[str, str] = KIT_ARC, data_pin: str = KIT_DATA_PIN) -> dict:
    """The kit latch's clock-to-Q (mean of cell_rise and cell_fall of the arc),
    energies and power at toggle_ghz (module docstring), at input transition
    slew_ps and load load_ff."""
    u = stage.liberty_units(lib)
    g = kit_arc(lib, cell, arc)
    dp = _pin(g["cell"], data_pin, cell)
    what = f"{cell} {arc[0]}->{arc[1]}"
    x = slew_ps * 1e-12 / u["time_s"]
    y = load_ff * 1e-15 / u["cap_f"]
    to_ps, to_fj = u["time_s"] / 1e-12, u["energy_j"] / 1e-15

    def look(grp, kind, scale):
        return stage.bilinear(stage._one_table(lib, grp, kind, what), x, y, f"{what} {kind}") * scale

    rise, fall = look(g["timing"], "cell_rise", to_ps), look(g["timing"], "cell_fall", to_ps)
    e_qr, e_qf = look(g["power"], "rise_power", to_fj), look(g["power"], "fall_power", to_fj)
    e_gr, e_gf = _pin_energy(lib, g["clk_pin"], cell, x, to_fj)
    e_dr, e_df = _pin_energy(lib, dp, cell, x, to_fj)
    if "cell_leakage_power" not in g["cell"].attrs:
        raise ReportError(f"Liberty cell {cell}: no cell_leakage_power")
    leak_mw = float(g["cell"].attrs["cell_leakage_power"]) * u["leakage_w"] * 1e3
    if "nom_voltage" not in lib.attrs:
        raise ReportError("Liberty library: no nom_voltage")
    vdd = float(lib.attrs["nom_voltage"]) * u["volt_v"]
    f_hz = toggle_ghz * 1e9
    e_period = (e_qr + e_qf) / 2 + (e_gr + e_gf) + (e_dr + e_df) / 2
    p_int = f_hz * e_period * 1e-15 * 1e3
    p_load = load_ff * 1e-15 * vdd * vdd * f_hz / 2 * 1e3
    delay = stage.stage_delay(rise, fall)
    p = p_int + leak_mw + p_load
    return {"cell": cell, "arc": f"{arc[0]}->{arc[1]}", "slew_ps": slew_ps, "load_ff": load_ff,
            "rise_delay_ps": rise, "fall_delay_ps": fall, "delay_ps": delay,
            "e_q_rise_fj": e_qr, "e_q_fall_fj": e_qf, "e_clk_rise_fj": e_gr, "e_clk_fall_fj": e_gf,
            "e_d_rise_fj": e_dr, "e_d_fall_fj": e_df, "e_period_fj": e_period, "leakage_mw": leak_mw,
            "vdd_v": vdd, "toggle_ghz": toggle_ghz, "p_internal_mw": p_int, "p_load_mw": p_load,
            "power_mw": p, "pdp_fj": p * delay}


def cell_size(cell: str = CELL, lef: Path | None = None) -> tuple[float, float, str]:
    """(width, height, where from): the cell's committed LEF, or, where there is
    none yet, its layout plan's outline."""
    lef = Path(lef or cells_root() / cell / f"{cell}.lef")
    if lef.is_file():
        w, h = stage.macro_size(lef, cell)
        return w, h, f"LEF {lef.name}"
    from . import cell as cellmod
    _, plan = cellmod.make_plan(cell, rundir.run_dir(f"timing-{cell}-plan"))
    return float(plan.width), float(plan.height), "layout plan (no LEF yet)"


def kit_compare(res: dict, which: str, corner: str, lib_path: Path | None = None, kit_lef: Path | None = None,
                size: tuple[float, float, str] | None = None) -> dict:
    """fig.kit_compare's row at one corner: the latch (netlist `which`) beside KIT_CELL."""
    if corner not in KIT_LIBERTY:
        raise EtileError(f"no kit Liberty named for corner {corner}")
    root = kit.kit_root()
    lib_path = Path(lib_path or root / KIT_LIBERTY[corner])
    kit_lef = Path(kit_lef or root / KIT_LEF)
    f = res["results"][which][corner]
    m, cin = f["main"], f["cin"]
    slew = _sdc("input_transition_ps")
    load = fanout() * cin["c_in_ff"]
    w, h, where = size or cell_size()
    kw, kh = stage.macro_size(kit_lef, KIT_CELL)
    cq = m["clk_q"]["diff"]
    delay = stage.stage_delay(cq["rise_delay_ps"], cq["fall_delay_ps"])
    p = m["power"]
    ours = {"area_um2": w * h, "size_um": [w, h], "size_from": where, "rise_delay_ps": cq["rise_delay_ps"],
            "fall_delay_ps": cq["fall_delay_ps"], "delay_ps": delay, "power_mw": p["p_cell_mw"],
            "static_power_mw": p["p_static_mw"], "i_vt_sunk_ma": p["i_vt_sunk_ma"],
            "pdp_fj": p["p_cell_mw"] * delay}
    out = {"corner": corner, "netlist": which, "kit_cell": KIT_CELL, "liberty": str(lib_path), "slew_ps": slew,
           "load_ff": load, "c_in_ff": cin["c_in_ff"], "fanout": fanout(), "toggle_ghz": TOGGLE_GHZ,
           "cell": CELL, "ours": ours, "kit": {"area_um2": kw * kh, "size_um": [kw, kh]}}
    lib = stage.read_liberty(lib_path)
    rng = kit_ranges(lib, KIT_CELL)
    out["kit_table_ranges"] = rng
    kit_slew = max(slew, rng["slew_ps"][0])
    out["kit_slew_ps"] = kit_slew
    if kit_slew != slew:
        out["slew_note"] = (f"{KIT_CELL} read at {kit_slew:g} ps, the least input transition of its Liberty "
                            f"tables: the specification's sdc.input_transition_ps ({slew:g} ps) lies below them")
    try:
        out["kit"].update(kit_latch_figures(lib, KIT_CELL, kit_slew, load, TOGGLE_GHZ))
        one_in = kit_latch_figures(lib, KIT_CELL, kit_slew, cin["c_in_ff"], TOGGLE_GHZ)
        out["kit_one_input"] = {k: one_in[k] for k in ("load_ff", "rise_delay_ps", "fall_delay_ps", "delay_ps")}
    except ReportError as e:
        out["error"] = f"{KIT_CELL} at input transition {kit_slew:g} ps, load {load:.3f} fF: {e}"
    return out


# ------------------------------------------------------------------ the study

def runs_per_point() -> int:
    """ngspice runs per netlist and corner, at most: main, bracket, SH_STEPS bisection decks, input capacitance."""
    return 1 + 1 + SH_STEPS + 1


def run(netlists: dict[str, dict[str, Path | None]], corners=CORNERS, tag: str = "timing", jobs: int = 2) -> dict:
    """Every point (netlist set, corner): one() each, `jobs` at once.
    netlists: {'extracted' / 'schematic': {cell: extracted netlist, or None for its schematic}}."""
    for c in corners:
        sim.corner(c)
    points = [(w, c) for w in netlists for c in corners]
    res: dict = {"cell": CELL, "corners": list(corners),
                 "netlists": {w: {cell: (str(p) if p else "hand-written schematic") for cell, p in
                                  ((x, n.get(x)) for x in LIB_CELLS)} for w, n in netlists.items()},
                 "results": {}, "errors": []}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [((w, c), ex.submit(one, netlists[w], c, f"{tag}-{w}")) for w, c in points]
        for (w, c), fut in futs:
            try:
                res["results"].setdefault(w, {})[c] = fut.result()
            except EtileError as e:
                text = str(e).strip()
                res["errors"].append(f"{w} {c}: {text.splitlines()[0] if text else type(e).__name__}")
    res["runs"] = sum(len(r["runs"]) for per in res["results"].values() for r in per.values())
    res["seconds"] = round(time.monotonic() - t0, 1)
    res["conditions"] = conditions()
    if res["errors"]:
        return res
    if set(WHICH) <= set(netlists):
        res["compare"] = [list(x) for x in compare(figures(res, "extracted"), figures(res, "schematic"))]
    main_w = "extracted" if "extracted" in netlists else next(iter(netlists))
    res["kit_compare"] = {}
    for c in corners:
        try:
            res["kit_compare"][c] = kit_compare(res, main_w, c)
        except EtileError as e:
            res["kit_compare"][c] = {"error": str(e).strip().splitlines()[0]}
    return res


def conditions() -> dict:
    return {"main_events": [list(e) for e in MAIN_EVENTS], "main_initial": MAIN_INITIAL,
            "main_tstop_ps": MAIN_TSTOP_PS, "power_window_ps": list(MAIN_POWER_WINDOW_PS),
            "static_window_ps": list(MAIN_STATIC_WINDOW_PS), "edge_10_90_ps": _sdc("input_transition_ps"),
            "ramp_ps": ramp_ps(), "fanout": fanout(), "level_mv": level_mv(), "check_ps": check_ps(),
            "sh_close_ps": SH_CLOSE_PS, "sh_step_ps": SH_STEP_PS, "sh_steps": SH_STEPS,
            "sh_half_bracket_ps": SH_HALF_BRACKET_PS, "sh_tstop_ps": SH_TSTOP_PS, "step_ps": sim.STEP_PS,
            "kit_cell": KIT_CELL, "kit_liberty": dict(KIT_LIBERTY), "toggle_ghz": TOGGLE_GHZ,
            "runs_per_point_max": runs_per_point()}


# ------------------------------------------------------------------ judging

POSITIVE_GROUPS = ("clk_q", "d_q")


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def judge_figures(where: str, f: dict) -> list[str]:
    """Every figure of one point there and finite; every delay positive."""
    probs = []
    m = f.get("main") if isinstance(f, dict) else None
    if not isinstance(m, dict):
        return [f"{where}: no main-run figures"]
    for g in POSITIVE_GROUPS:
        for part, keys in (("diff", ("rise_delay_ps", "fall_delay_ps")), ("q", ("rise_delay_ps", "fall_delay_ps")),
                           ("qn", ("rise_delay_ps", "fall_delay_ps")),
                           ("worst", ("diff_delay_ps_max", "diff_delay_ps_min", "leg_delay_ps_max",
                                      "leg_delay_ps_min"))):
            for k in keys:
                v = m.get(g, {}).get(part, {}).get(k)
                if not (_num(v) and v > 0):
                    probs.append(f"{where}: {g}.{part}.{k} is {v!r}, not a finite positive delay")
    for g in ("setup", "hold"):
        for k in ("rise_time_ps", "fall_time_ps", "worst_time_ps", "least_time_ps"):
            v = m.get(g, {}).get(k)
            if not _num(v):
                probs.append(f"{where}: {g}.{k} is {v!r}, not a finite number")
    for k in ("p_cell_mw", "i_vcc_ma", "i_vt_sunk_ma", "i_tail_ma", "p_static_mw"):
        v = m.get("power", {}).get(k)
        if not (_num(v) and v > 0):
            probs.append(f"{where}: power.{k} is {v!r}, not a finite positive number")
    for k in ("hold_min_mv", "close_min_mv"):
        if not _num(m.get(k)):
            probs.append(f"{where}: {k} is {m.get(k)!r}, not a finite number")
    return probs


def judge_tail(where: str, i_tail_ma: float, corner: str) -> list[str]:
    """The latch's tail current within bias_mirror's stated tolerance of its stated value."""
    bm = sim.load_bench(BIAS)
    if corner not in bm.STATED_TAIL_MA:
        return [f"{where}: {BIAS} states no tail current for corner {corner}"]
    stated = bm.STATED_TAIL_MA[corner]
    err = i_tail_ma / stated - 1
    if not abs(err) <= bm.TAIL_TOL_REL:
        return [f"{where}: tail {i_tail_ma:.4f} mA, {err:+.2%} from the stated {stated:g} mA "
                f"(tolerance {bm.TAIL_TOL_REL:.0%})"]
    return []


MISS_PREFIX = f"miss.timing.{CELL}."


def compare_verdict(rows, listed: set[str] | None = None) -> tuple[list[str], list[str]]:
    """(problems, listed misses) of the comparison's rows [(key, extracted,
    schematic, ok)]: a figure that differs is a problem unless the unmet list
    holds the row MISS_PREFIX + its key (a listed miss, reported); a listed
    row whose figure agrees, or that names no figure of the comparison, is a
    problem (the row must go), as etile.flow.compare_step does for a cell's
    sign-off figures."""
    from . import unmet
    listed = unmet.ids() if listed is None else listed
    mine = {i[len(MISS_PREFIX):] for i in listed if i.startswith(MISS_PREFIX)}
    keys = {r[0] for r in rows}
    diffs = [r for r in rows if not r[3]]
    probs = [f"extracted {k} {a:.5g} vs schematic {b:.5g}" for k, a, b, _ in diffs if k not in mine]
    misses = [f"listed miss {MISS_PREFIX}{k}: extracted {a:.5g} vs schematic {b:.5g}"
              for k, a, b, _ in diffs if k in mine]
    probs += [f"unmet row {MISS_PREFIX}{k} names a figure that agrees or does not exist: remove the row"
              for k in sorted(mine) if k not in keys or k not in {r[0] for r in diffs}]
    return probs, misses


def judge(res: dict, listed: set[str] | None = None) -> list[str]:
    """Problems (empty: every gate holds). listed: the unmet list's ids (default: unmet.yaml's)."""
    probs = list(res.get("errors", []))
    for w in res["netlists"]:
        for c in res["corners"]:
            f = res["results"].get(w, {}).get(c)
            if f is None:
                probs.append(f"{w} {c}: no result")
                continue
            bad = judge_figures(f"{w} {c}", f)
            probs += bad
            if bad:
                continue
            probs += judge_tail(f"{w} {c}", f["main"]["power"]["i_tail_ma"], c)
    if probs:
        return probs
    if set(WHICH) <= set(res["netlists"]):
        bad, _ = compare_verdict(res["compare"], listed)
        probs += bad
    for c in res["corners"]:
        kc = res.get("kit_compare", {}).get(c)
        if not kc:
            probs.append(f"fig.kit_compare {c}: not made")
        elif kc.get("error"):
            probs.append(f"fig.kit_compare {c}: {kc['error']}")
    return probs


# ------------------------------------------------------------------ report

def _f(v, fmt=".2f"):
    return format(v, fmt) if _num(v) else "-"


GROUP_NAMES = {"clk_q": "clock-to-Q (CLK rising)", "d_q": "D-to-Q (transparent)"}


def tables(res: dict) -> list[str]:
    L = ["| netlist | corner | arc | Q - QN rise / fall (ps) | Q rise / fall (ps) | QN rise / fall (ps) | "
         "worst Q - QN (ps) | worst leg (ps) | least leg (ps) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for w in res["netlists"]:
        for c in res["corners"]:
            f = res["results"].get(w, {}).get(c)
            if not f:
                L.append(f"| {w} | {c} | no result |||||||")
                continue
            for g, name in GROUP_NAMES.items():
                x = f["main"][g]
                L.append(f"| {w} | {c} | {name} | {_f(x['diff']['rise_delay_ps'])} / {_f(x['diff']['fall_delay_ps'])} | "
                         f"{_f(x['q']['rise_delay_ps'])} / {_f(x['q']['fall_delay_ps'])} | "
                         f"{_f(x['qn']['rise_delay_ps'])} / {_f(x['qn']['fall_delay_ps'])} | "
                         f"{_f(x['worst']['diff_delay_ps_max'])} | {_f(x['worst']['leg_delay_ps_max'])} | "
                         f"{_f(x['worst']['leg_delay_ps_min'])} |")
    L += ["", "| netlist | corner | setup D rise / fall (ps) (first failing) | worst setup (ps) | "
          "hold D rise / fall (ps) (first failing) | worst hold (ps) | least Q - QN held: D moving / after closing (mV) | "
          "tail (mA) | I from VCC / sunk into VT (mA) | P = VCC x I(VCC) (mW) | static (mW) | runs |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for w in res["netlists"]:
        for c in res["corners"]:
            f = res["results"].get(w, {}).get(c)
            if not f:
                continue
            m, sh, p = f["main"], f["setup_hold"], f["main"]["power"]
            L.append(f"| {w} | {c} | {_f(m['setup']['rise_time_ps'])} ({_f(sh['rise']['setup_fail_ps'])}) / "
                     f"{_f(m['setup']['fall_time_ps'])} ({_f(sh['fall']['setup_fail_ps'])}) | "
                     f"{_f(m['setup']['worst_time_ps'])} | {_f(m['hold']['rise_time_ps'])} "
                     f"({_f(sh['rise']['hold_fail_ps'])}) / {_f(m['hold']['fall_time_ps'])} "
                     f"({_f(sh['fall']['hold_fail_ps'])}) | {_f(m['hold']['worst_time_ps'])} | "
                     f"{_f(m['hold_min_mv'], '.1f')} / {_f(m['close_min_mv'], '.1f')} | {_f(p['i_tail_ma'], '.4f')} | {_f(p['i_vcc_ma'], '.3f')} / "
                     f"{_f(p['i_vt_sunk_ma'], '.3f')} | {_f(p['p_cell_mw'], '.3f')} | {_f(p['p_static_mw'], '.3f')} | "
                     f"{len(f['runs'])} |")
    for c in res["corners"]:
        kc = res.get("kit_compare", {}).get(c)
        if kc:
            L += ["", kit_table(kc)]
    return L


def kit_table(kc: dict) -> str:
    if "ours" not in kc or "kit" not in kc:
        return f"fig.kit_compare: not made: {kc.get('error')}"
    o, k = kc["ours"], kc["kit"]
    L = [f"fig.kit_compare at {kc['corner']} ({kc['liberty'].split('/')[-1]}): input transition {kc['slew_ps']:g} ps "
         f"(sdc.input_transition_ps; {kc['kit_cell']} read at {kc.get('kit_slew_ps', kc['slew_ps']):g} ps), load "
         f"{kc['fanout']} ecl_buf inputs ({kc['fanout']} x {kc['c_in_ff']:.3f} = {kc['load_ff']:.3f} fF), power at "
         f"{kc['toggle_ghz']:g} GHz."]
    if kc.get("slew_note"):
        L.append(kc["slew_note"] + "; the latch's delay is its own, where it sees the library's own clock edges.")
    L += ["",
          "| cell | area (um2) | W x H (um) | clock-to-Q rise / fall / mean (ps) | power (mW) | power-delay product (fJ) |",
          "|---|---|---|---|---|---|",
          f"| {kc['cell']} ({kc['netlist']}, {o['size_from']}) | {o['area_um2']:.2f} | {o['size_um'][0]:g} x "
          f"{o['size_um'][1]:g} | {_f(o['rise_delay_ps'])} / {_f(o['fall_delay_ps'])} / {_f(o['delay_ps'])} | "
          f"{_f(o['power_mw'], '.3f')} (static {_f(o['static_power_mw'], '.3f')}; {_f(o['i_vt_sunk_ma'], '.3f')} mA "
          f"sunk into VT) | {_f(o['pdp_fj'], '.1f')} |"]
    if "delay_ps" in k:
        L.append(f"| {kc['kit_cell']} (Liberty, GATE->Q) | {k['area_um2']:.2f} | {k['size_um'][0]:g} x {k['size_um'][1]:g} | "
                 f"{_f(k['rise_delay_ps'])} / {_f(k['fall_delay_ps'])} / {_f(k['delay_ps'])} | "
                 f"{_f(k['power_mw'], '.4f')} (internal {_f(k['p_internal_mw'], '.4f')}, leakage "
                 f"{_f(k['leakage_mw'], '.2e')}, load {_f(k['p_load_mw'], '.4f')}) | {_f(k['pdp_fj'], '.2f')} |")
    else:
        L.append(f"| {kc['kit_cell']} (Liberty) | {k['area_um2']:.2f} | {k['size_um'][0]:g} x {k['size_um'][1]:g} | "
                 f"not looked up: {kc.get('error', '').replace('|', '/')} | - | - |")
    one_in = kc.get("kit_one_input")
    if one_in:
        L += ["", f"{kc['kit_cell']} at one ecl_buf input ({one_in['load_ff']:.3f} fF): GATE->Q rise / fall / mean "
              f"{_f(one_in['rise_delay_ps'])} / {_f(one_in['fall_delay_ps'])} / {_f(one_in['delay_ps'])} ps."]
    r = kc.get("kit_table_ranges")
    if r:
        L += ["", f"{kc['kit_cell']}'s GATE->Q cell_rise table spans input transitions {r['slew_ps'][0]:g} .. "
              f"{r['slew_ps'][1]:g} ps and loads {r['load_ff'][0]:g} .. {r['load_ff'][1]:g} fF."]
    return "\n".join(L)


def markdown(res: dict, command: str, commit: str, probs: list[str]) -> str:
    c = res["conditions"]
    head = [f"Made by `{command}` from the sources of commit {commit}; {res['runs']} ngspice runs, "
            f"{res['seconds']:g} s.", "",
            "Netlists: " + "; ".join(f"{w}: " + ", ".join(f"{cell} {v if v == 'hand-written schematic' else Path(v).name}"
                                                        for cell, v in per.items())
                                     for w, per in res["netlists"].items()) + ".", "",
            f"D and CLK from ideal differential sources at the stated L2 levels ({c['edge_10_90_ps']:g} ps 10-90 % "
            f"edges) through an ecl_buf (CLK then through an ecl_shift to L3); Q/QN into {c['fanout']} ecl_buf "
            "inputs; bias_mirror's schematic on VB. Delays at the latch's pins: from the input difference's zero "
            "crossing to Q - QN's zero crossing and to each leg's own 50 % crossing (a leg's 'rise' is that leg "
            "rising). Setup/hold: the latch holds a value when Q - QN ends the run at least "
            f"{c['level_mv']:g} mV (half the stated differential swing) on that value's side, and within "
            f"{c['check_ps']:g} ps (one bit at sdc.serial_rate_gbps) of the later of the closing CLK edge and the "
            f"D edge (at the pins) it is for the last time below {c['level_mv'] / 2:g} mV on that side and then "
            f"reaches {c['level_mv']:g} mV; setup = the least "
            "t_CLK - t_D at the pins at which it captures the new D value, hold = the least t_D - t_CLK at which "
            f"it keeps the old one, found by bisection to {c['sh_step_ps']:g} ps of the D edge's offset "
            f"({c['sh_steps']} rounds in +-{c['sh_half_bracket_ps']:g} ps); the first failing pin offset beside. "
            "Power: VCC x the mean current from the latch's own VCC source over the main run's pattern (the "
            "specification's definitions.power; the current sunk into VT not credited back). See etile/timing.py.",
            ""]
    tail = ["", "Gates: " + ("every gate holds." if not probs else "FAILED:")] + [f"- {p}" for p in probs]
    if res.get("compare"):
        try:
            misses = compare_verdict(res["compare"])[1]
        except EtileError as e:
            misses = [f"the unmet list could not be read: {e}"]
        if misses:
            tail += ["", "Listed misses (unmet.yaml):"] + [f"- {m}" for m in misses]
    return "\n".join(head + tables(res) + tail) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="timing figures of ecl_dlatch (clock-to-Q, D-to-Q, setup, hold) "
                                             "and its fig.kit_compare rows")
    ap.add_argument("cell")
    ap.add_argument("--netlists", default=",".join(WHICH),
                    help="extracted,schematic (default both); schematic alone needs no layout")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--out", help="result folder (default build/timing-<cell>-result/)")
    ap.add_argument("--jobs", type=int, default=2, help="points (netlist, corner) at once")
    a = ap.parse_args(argv)
    from . import cell as cellmod
    from . import flow
    t_start = time.monotonic()
    if a.cell != CELL:
        raise EtileError(f"etile.timing times the latch {CELL}, not {a.cell}")
    which = [w.strip() for w in a.netlists.split(",") if w.strip()]
    bad = [w for w in which if w not in WHICH] or ([] if which else ["(none)"])
    if bad:
        raise EtileError(f"--netlists {a.netlists!r}: {bad[0]} is not one of {', '.join(WHICH)}")
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    for c in corners or [""]:
        if c not in KIT_LIBERTY:
            raise EtileError(f"--corners {a.corners!r}: {c or '(none)'} is not one of {', '.join(KIT_LIBERTY)}")
    # every tool, kit file and specification key first; the cells' layout sources only where they are built
    flow.preflight(list(LIB_CELLS) if "extracted" in which else [], sim_runs=True)
    for x in LIB_CELLS + (BIAS,):
        flow.schematic(x)
    check_latch_ports(schematic_ports(CELL))
    for c in corners:
        f = kit.kit_root() / KIT_LIBERTY[c]
        if not f.is_file():
            raise ReportError(f"file missing: {f}")
    if not (kit.kit_root() / KIT_LEF).is_file():
        raise ReportError(f"file missing: {kit.kit_root() / KIT_LEF}")
    nets: dict[str, dict] = {}
    if "extracted" in which:
        ext = {}
        for x in LIB_CELLS:
            if not (cells_root() / x / f"{x}.py").is_file():
                raise EtileError(f"cells/{x} has no {x}.py: no layout to extract (run with --netlists schematic)")
            ext[x] = Path(cellmod.build(x, rundir.run_dir(f"timing-{x}-layout"))["ext_spice"])
        nets["extracted"] = ext
    if "schematic" in which:
        nets["schematic"] = {}
    res = run(nets, corners, tag=f"timing-{CELL}", jobs=a.jobs)
    probs = judge(res)
    return stage.write_study(res, probs, "etile.timing", argv, a.out, f"timing-{CELL}-result", "timing", markdown,
                             t_start)


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.timing"))

