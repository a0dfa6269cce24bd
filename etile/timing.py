"""Timing of the series-gated cells: `python -m etile.timing <cell>`.

ecl_dlatch's experiment is this module's own (below); another cell's is its
folder's cells/<cell>/<cell>_timing.py (ecl_mux2's: the multiplexer's
events, function and figure groups), which this module loads
(experiment()) and runs on the same machinery: the circuit's parts
(Parts, sources, source_lines, bias_lines, driver_line, own_rails,
load_lines, deck, run_deck), the measures (input_crossing, edge_timing,
group_figures, add_edge, check_end, least_signed, main_power,
main_point, driver_cin), the comparison of extracted with schematic
figures (etile.sim.compare with leg_order; compare_verdict with the
cell's listed misses), the kit's Liberty reader (kit_arc, kit_delay,
kit_power, kit_slew, kit_base), cell_size, the judges (positive,
group_paths, judge_tail, judge), the report (report, group_cells,
kit_head) and the runner (run, main). An experiment module defines
EXPERIMENT_NAMES: CELL, LIB_CELLS, PINS, MISS_PREFIX, one(),
figures(), compare(), conditions(), kit_compare(), judge_figures(),
markdown(). `python -m etile.timing ecl_dlatch` and `python -m
etile.timing ecl_mux2` each run one cell (make timing runs both).

ecl_dlatch: the figures a Liberty view of the latch will hold, at typ and
slow, on the cell's Magic-extracted netlist and on its hand-written
schematic (the same code path; --netlists schematic runs the schematic
alone, before a layout exists), and the latch's row of fig.kit_compare.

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


def check_ports(cell: str, ports: list[str], need) -> None:
    """Every port a timing run of cell connects (need) among the subcircuit's ports."""
    have = {p.upper() for p in ports}
    lost = [p for p in need if p not in have]
    if lost:
        raise EtileError(f"{cell}: no port {', '.join(lost)} (a timing run needs {' '.join(need)})")


def check_latch_ports(ports: list[str]) -> None:
    check_ports(CELL, ports, LATCH_PINS)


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


LATCH_NODES = ("d", "dn", "clk", "clkn", "q", "qn")


def copy_cols(k: int, nodes=LATCH_NODES) -> list[str]:
    """The waveform columns of copy k: each node's voltage."""
    return [f"v({n}_{k})" for n in nodes]


MAIN_RAIL_COLS = ["i(vccd)", "i(vtd)", "i(veed)", "i(vbd)"]
LIB_RAILS = {"vcc": "vcc_lib", "vt": "vt_lib", "vee": "0", "sub": "0"}      # every cell but the one timed


class Parts:
    """The subcircuits of one deck (the cell timed, the driver and the
    shifter from the run's netlists; bias_mirror's schematic) and their port
    lists. cells: ((cell, subcircuit name), ...), the cell timed first; its
    ports must hold `need`."""

    def __init__(self, netlists: dict[str, Path | None], cells=None, need=LATCH_PINS):
        cells = cells or ((CELL, "t_latch"), (DRIVER, "t_buf"), (SHIFT, "t_shift"))
        self.text = ""
        self.ports: dict[str, list[str]] = {}
        self.names = dict(cells)
        for cell, as_name in cells:
            t, p = subckt(cell, netlists.get(cell), as_name)
            self.text += t
            self.ports[cell] = p
        check_ports(cells[0][0], self.ports[cells[0][0]], need)
        t, p = subckt(BIAS, None, "t_bias")
        self.text += t
        self.ports[BIAS] = p
        self.names[BIAS] = "t_bias"

    def inst(self, name: str, cell: str, nets: dict[str, str], what: str) -> str:
        return sim.instance_line(name, self.names[cell], self.ports[cell], nets, what)


# ------------------------------------------------------------------ the circuit's parts (every experiment's)

def source_lines(k: int, sources) -> list[str]:
    """Ideal differential sources of copy k: sources ((tag, node, (true
    leg's value text, complement's)), ...) -> V<tag>P<k> on src<node>_k and
    V<tag>N<k> on src<node>n_k."""
    s = f"_{k}"
    out = []
    for tag, node, (p, n) in sources:
        out += [f"V{tag}P{k} src{node}{s} 0 {p}", f"V{tag}N{k} src{node}n{s} 0 {n}"]
    return out


def bias_lines(parts: Parts, k: int, r: dict, mirrors=("",)) -> tuple[list[str], str]:
    """A bias_mirror for each name in mirrors, each on a VCC source of its
    own (VCCB<name><k>), its VB on vb<name>_k: (the sources' lines, the
    instances' text)."""
    s = f"_{k}"
    src, inst = [], ""
    for m in mirrors:
        src.append(f"VCCB{m.upper()}{k} vcc_bias{m}{s} 0 dc {r['vcc']:.6g}")
        inst += parts.inst(f"XBIAS{m.upper()}{k}", BIAS, dict(LIB_RAILS, vb=f"vb{m}{s}", vcc=f"vcc_bias{m}{s}"),
                           "bias")
    return src, inst


def driver_line(parts: Parts, name: str, cell: str, a: tuple[str, str], y: tuple[str, str], vb: str,
                what: str) -> str:
    """A library cell (DRIVER or SHIFT) on the library's rails, its input
    pair A/AN on the nets a, its output pair Y/YN on the nets y."""
    return parts.inst(name, cell, dict(LIB_RAILS, a=a[0], an=a[1], y=y[0], yn=y[1], vb=vb), what)


def own_rails(r: dict, s: str) -> tuple[str, dict[str, str]]:
    """The timed cell's own VCC, VT and VEE sources and its VB pin through a
    0 V source (its power and tail current): (their lines, its rail nets)."""
    return ((f"VCCD vcc_d 0 dc {r['vcc']:.6g}\nVTD vt_d 0 dc {r['vt']:.6g}\nVEED vee_d 0 dc 0\n"
             f"VBD vb{s} vb_d dc 0\n"),
            {"vcc": "vcc_d", "vt": "vt_d", "vee": "vee_d", "sub": "vee_d", "vb": "vb_d"})


def load_lines(parts: Parts, k: int, out: tuple[str, str], vb: str) -> str:
    """sdc.max_fanout DRIVER inputs on the output pair out (their outputs open)."""
    s = f"_{k}"
    return "".join(driver_line(parts, f"XL{k}_{j}", DRIVER, out, (f"ly{s}_{j}", f"lyn{s}_{j}"), vb, "load")
                   for j in range(fanout()))


def copy_lines(parts: Parts, k: int, c: sim.Corner, d_src: tuple[str, str], clk_src: tuple[str, str],
               own: bool) -> str:
    """One copy of the latch's circuit (module docstring), its nodes suffixed
    _k: ideal sources (PWL texts for the true legs; the complement legs get
    the complement), D and CLK buffers, the shifter, the latch, the loads and
    a bias_mirror. own: the latch on VCCD/VTD/VEED/VBD (the main run)."""
    r = sim.rails(c)
    s = f"_{k}"
    src, bias = bias_lines(parts, k, r)
    lines = "\n".join([f"* copy {k}", *source_lines(k, (("D", "d", d_src), ("C", "c", clk_src))), *src, ""])
    lines += bias
    lines += driver_line(parts, f"XDB{k}", DRIVER, (f"srcd{s}", f"srcdn{s}"), (f"d{s}", f"dn{s}"), f"vb{s}",
                         "D driver")
    lines += driver_line(parts, f"XCB{k}", DRIVER, (f"srcc{s}", f"srccn{s}"), (f"ck2{s}", f"ckn2{s}"), f"vb{s}",
                         "CLK driver")
    lines += driver_line(parts, f"XCS{k}", SHIFT, (f"ck2{s}", f"ckn2{s}"), (f"clk{s}", f"clkn{s}"), f"vb{s}",
                         "CLK shifter")
    if own:
        text, rails = own_rails(r, s)
        lines += text
    else:
        rails = dict(LIB_RAILS, vb=f"vb{s}")
    lines += parts.inst(f"XLAT{k}", CELL, dict(rails, d=f"d{s}", dn=f"dn{s}", clk=f"clk{s}", clkn=f"clkn{s}",
                                              q=f"q{s}", qn=f"qn{s}"), "latch")
    return lines + load_lines(parts, k, (f"q{s}", f"qn{s}"), f"vb{s}")


def deck(parts: Parts, c: sim.Corner, title: str, copies: list[str], cols: list[str], tstop: float) -> str:
    """A whole transient deck: the subcircuits, the library's rails, the copies, one thread, wrdata cols."""
    r = sim.rails(c)
    return "".join([sim._header(c, False, title), parts.text,
                    f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\nVTLIB vt_lib 0 dc {r['vt']:.6g}\n",
                    *copies, ".control\nset num_threads=1\n", stage._tran(tstop), stage._wrdata(cols),
                    ".endc\n.end\n"])


def sources(c: sim.Corner, events: list[tuple[float, int]], v0: int) -> tuple[str, str]:
    """The value texts of a differential source at the stated L2 levels: logic v0 from the start, then
    each (ramp start ps, new value) (pwl()); the complement leg the complement."""
    lo, hi = driver_levels(c)
    rp = ramp_ps()
    return (f"dc {hi if v0 else lo:.6g} " + pwl(events, v0, lo, hi, rp),
            f"dc {lo if v0 else hi:.6g} " + pwl([(t, 1 - v) for t, v in events], 1 - v0, lo, hi, rp))


def main_deck(parts: Parts, c: sim.Corner) -> str:
    d_ev = [(t, v) for t, what, v in MAIN_EVENTS if what == "d"]
    c_ev = [(t, v) for t, what, v in MAIN_EVENTS if what == "clk"]
    copy = copy_lines(parts, 0, c, sources(c, d_ev, MAIN_INITIAL["d"]), sources(c, c_ev, MAIN_INITIAL["clk"]),
                      own=True)
    return deck(parts, c, f"{CELL} timing main run", [copy], copy_cols(0) + MAIN_RAIL_COLS, MAIN_TSTOP_PS)


def sh_deck(parts: Parts, c: sim.Corner, trials: list[tuple[str, float]]) -> str:
    """One copy per trial (edge 'rise'/'fall', delta ps): CLK high, then falling
    at SH_CLOSE_PS; D from the old value to the new at SH_CLOSE_PS + delta."""
    copies = []
    for k, (edge, delta) in enumerate(trials):
        new = 1 if edge == "rise" else 0
        t_d = round(SH_CLOSE_PS + delta, 1)
        if t_d < 1.0:
            raise EtileError(f"D edge at {t_d:g} ps: before the run's start")
        copies.append(copy_lines(parts, k, c, sources(c, [(t_d, new)], 1 - new),
                                 sources(c, [(SH_CLOSE_PS, 0)], 1), own=False))
    cols = [x for k in range(len(trials)) for x in copy_cols(k)]
    return deck(parts, c, f"{CELL} setup/hold", copies, cols, SH_TSTOP_PS)


def run_deck(run_name: str, text: str, cols: list[str]) -> tuple[Path, dict, list[float]]:
    """ngspice on a deck in a fresh run folder: (the folder, the columns, time in ps)."""
    run = rundir.run_dir(run_name)
    try:
        sim._run_ngspice(run, text, "timing", timeout=TIMEOUT_S)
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


def input_crossing(t: list[float], w: dict, k: int, inp: str, direction: int, t0: float, t1: float,
                   what: str) -> float:
    """The time (ps) the input pair inp (nodes inp_k and inpn_k) crosses zero in direction within t0..t1."""
    s = f"_{k}"
    return _cross(t, _diff(w, f"v({inp}{s})", f"v({inp}n{s})"), 0.0, direction, t0, t1,
                  f"{what}: {inp.upper()} - {inp.upper()}N")


def edge_timing(t: list[float], w: dict, k: int, inp: str, direction: int, q_dir: int,
                t_src: float, t_next: float, what: str, legs: tuple[str, str] = ("q", "qn")) -> dict:
    """One input edge (inp 'd' or 'clk', its difference crossing zero in
    direction after t_src) to the output difference legs[0] - legs[1]
    (Q - QN) crossing zero in q_dir and to each leg's own 50 % crossing (the
    mean of the leg at t_src and at t_next)."""
    s = f"_{k}"
    t_in = input_crossing(t, w, k, inp, direction, t_src, t_next, what)
    d_out = _diff(w, f"v({legs[0]}{s})", f"v({legs[1]}{s})")
    out = {"t_in_ps": t_in, "diff": _cross(t, d_out, 0.0, q_dir, t_in, t_next,
                                           f"{what}: {legs[0].upper()} - {legs[1].upper()}") - t_in}
    for leg, ld in ((legs[0], q_dir), (legs[1], -q_dir)):
        v = w[f"v({leg}{s})"]
        before, after = sim._interp(t, v, t_src), sim._interp(t, v, t_next)
        if not (after - before) * ld > 0:
            raise ReportError(f"{what}: {leg.upper()} goes from {before:.4f} to {after:.4f} V, not "
                              f"{'up' if ld > 0 else 'down'}")
        out[leg] = _cross(t, v, (before + after) / 2, ld, t_in, t_next, f"{what}: {leg.upper()}") - t_in
        out[f"{leg}_levels_v"] = (before, after)
    return out


def group_figures(per: dict[int, dict], legs: tuple[str, str] = ("q", "qn")) -> dict:
    """{q_dir: edge_timing()} of one group -> its figures: the difference's and
    each leg's rise and fall delay, and the greatest and least of the
    difference's two and of the four leg delays. A leg 'rise' is that leg
    rising: Q (legs[0]) rises on the Q-rising edge, QN (legs[1]) on the
    Q-falling one."""
    a, b = legs
    if set(per) != {1, -1}:
        raise ReportError(f"a group needs a {a.upper()}-rising and a {a.upper()}-falling edge, has {sorted(per)}")
    up, dn = per[1], per[-1]
    ds = [up[a], dn[a], dn[b], up[b]]
    return {"diff": {"rise_delay_ps": up["diff"], "fall_delay_ps": dn["diff"]},
            a: {"rise_delay_ps": up[a], "fall_delay_ps": dn[a]},
            b: {"rise_delay_ps": dn[b], "fall_delay_ps": up[b]},
            "worst": {"diff_delay_ps_max": max(up["diff"], dn["diff"]),
                      "diff_delay_ps_min": min(up["diff"], dn["diff"]),
                      "leg_delay_ps_max": max(ds), "leg_delay_ps_min": min(ds)}}


def event_windows(events, tstop: float) -> list[tuple[float, float]]:
    """(ramp start, the next event's ramp start or tstop) of each event (time first)."""
    ts = [e[0] for e in events]
    return [(t0, ts[i + 1] if i + 1 < len(ts) else tstop) for i, t0 in enumerate(ts)]


def check_end(t: list[float], dq: list[float], t_next: float, value: int, swing_mv: float, what: str,
              function: str, out: str = "Q") -> float:
    """The output difference dq (V) at t_next, signed towards the logic value
    the cell's function gives (mV): at least swing_mv, else an error."""
    sign = 1 if value else -1
    end = sim._interp(t, dq, t_next) * sign * 1e3
    if not end >= swing_mv:
        raise ReportError(f"{what}: {out} - {out}N is {end * sign:.1f} mV at {t_next:g} ps; the {function} "
                          f"gives {out} = {value} with at least {swing_mv:g} mV")
    return end


def least_signed(t: list[float], dq: list[float], value: int, t0: float, t1: float) -> float:
    """The least of dq (V) over t0..t1, signed towards logic value `value` (mV)."""
    sign = 1 if value else -1
    return min(v * sign for ti, v in zip(t, dq) if t0 <= ti <= t1) * 1e3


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
    for s, (t_src, t_next) in zip(states, event_windows(events, tstop)):
        what = f"event at {t_src:g} ps ({s['what']} to {s['value']})"
        ends.append(check_end(t, dq, t_next, s["q"], swing_mv, what, "latch's function"))
        d_in = "d" if s["what"] == "d" else "clk"
        direction = 1 if s["value"] else -1
        x = input_crossing(t, w, 0, d_in, direction, t_src, t_next, what)
        if s["what"] == "d":
            paths["d"].append(x - (t_src + ramp / 2))
        elif s["value"] == 0:
            paths["clk_fall"].append(x - (t_src + ramp / 2))
        if s["kind"] in ("d_q", "clk_q"):
            q_dir = 1 if s["q"] else -1
            add_edge(groups[s["kind"]], q_dir, s["kind"], what,
                     lambda: edge_timing(t, w, 0, d_in, direction, q_dir, t_src, t_next, what))
        elif s["kind"] in ("hold", "close"):
            dips[s["kind"]] = min(dips[s["kind"]], least_signed(t, dq, s["q"], t_src, t_next))
    for k, v in dips.items():
        if not math.isfinite(v):
            raise ReportError(f"the main run has no {'D edge while the latch is opaque' if k == 'hold' else 'closing CLK edge'}")
    if not paths["d"] or not paths["clk_fall"]:
        raise ReportError("the main run needs D edges and closing CLK edges (path delays)")
    out = {"clk_q": group_figures(groups["clk_q"]), "d_q": group_figures(groups["d_q"]),
           "hold_min_mv": dips["hold"], "close_min_mv": dips["close"], "end_min_mv": min(ends),
           "path_d_ps": sum(paths["d"]) / len(paths["d"]),
           "path_clk_fall_ps": sum(paths["clk_fall"]) / len(paths["clk_fall"]),
           "edges": edges_by_dir(groups)}
    return out


def add_edge(group: dict[int, dict], out_dir: int, kind: str, what: str, measure, out: str = "Q") -> None:
    """group[out_dir] = measure(): one edge of a group a direction of the output (a second is an error)."""
    if out_dir in group:
        raise ReportError(f"{what}: a second {kind} edge with {out} going {'up' if out_dir > 0 else 'down'}")
    group[out_dir] = measure()


def edges_by_dir(groups: dict[str, dict[int, dict]], leg: str = "q") -> dict:
    """Each group's edge_timing() dicts by the output's direction (<leg>_rise, <leg>_fall), for the record."""
    return {g: {(f"{leg}_rise" if k > 0 else f"{leg}_fall"): v for k, v in per.items()} for g, per in groups.items()}


def main_power(t: list[float], w: dict, r: dict, window=MAIN_POWER_WINDOW_PS,
               static=MAIN_STATIC_WINDOW_PS) -> dict:
    """The timed cell's power (definitions.power) from its own sources over
    window, its static power over static, the current it sinks into VT and
    its tail current (its VEE current less its VB pin's)."""
    cols = {"vcc": "i(vccd)", "vt": "i(vtd)", "vee": "i(veed)", "vb": "i(vbd)"}
    p = stage.rail_figures(t, r, w, cols, *window)
    st = stage.rail_figures(t, r, w, cols, *static)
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
        run, w, t = run_deck(f"{tag}-{name}", sh_deck(parts, c, trials),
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

def main_point(tag: str, corner: str, text: str, cols: list[str], measure, window=MAIN_POWER_WINDOW_PS,
               static=MAIN_STATIC_WINDOW_PS) -> tuple[dict, Path]:
    """An experiment's main run at one corner: the deck text, its columns;
    measure(t, w, rails, level_mv()) its figures, with the timed cell's power
    (main_power over window and static). Returns (figures, run folder)."""
    r = sim.rails(sim.corner(corner))
    run, w, t = run_deck(f"{tag}-main-{corner}", text, cols)
    try:
        m = measure(t, w, r, level_mv())
        m["power"] = main_power(t, w, r, window, static)
    except ReportError as e:
        raise ReportError(f"main run, {corner} ({run}): {e}") from e
    return m, run


def driver_cin(netlists: dict[str, Path | None], corner: str, tag: str) -> dict:
    """One DRIVER input's capacitance at the corner (etile.stage.input_capacitance) on the run's netlist of it."""
    return stage.input_capacitance(DRIVER, netlists.get(DRIVER) or cells_root() / DRIVER / f"{DRIVER}.spice",
                                   corner, tag=f"{tag}-cin")


def one(netlists: dict[str, Path | None], corner: str, tag: str) -> dict:
    """Main run, setup/hold search and ecl_buf's input capacitance on one set of netlists at one corner."""
    c = sim.corner(corner)
    parts = Parts(netlists)
    m, run = main_point(tag, corner, main_deck(parts, c), copy_cols(0) + MAIN_RAIL_COLS, measure_main)
    runs: list = [run]
    centre = round(m["path_clk_fall_ps"] - m["path_d_ps"], 1)
    sh = setup_hold(parts, c, centre, f"{tag}-sh-{corner}", runs)
    cin = driver_cin(netlists, corner, tag)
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


def leg_order(fa: dict, fb: dict, legs: tuple[str, str] = ("q", "qn")) -> list[tuple[str, float, float, bool]]:
    """Q's (legs[0]'s) delay less QN's (legs[1]'s), each group and edge,
    must have the same sign in both sets where both differ by more than the
    delay floor (a swapped leg)."""
    floor = sim.TOLERANCES["delay"][1]
    a, b = sim.flatten(fa), sim.flatten(fb)
    out = []
    for key in sorted(a):
        parts = key.split(".")
        if len(parts) >= 2 and parts[-2] == legs[0]:
            kn = ".".join(parts[:-2] + [legs[1], parts[-1]])
            if kn in a and key in b and kn in b:
                da, db = a[key] - a[kn], b[key] - b[kn]
                if abs(da) > floor and abs(db) > floor and (da > 0) != (db > 0):
                    out.append((".".join(parts[:-2] + [f"{legs[0]}_minus_{legs[1]}", parts[-1]]), da, db, False))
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


def kit_arc(lib, cell: str, arc: tuple[str, str] = KIT_ARC, power: bool = True) -> dict:
    """The groups of a kit cell's arc (input pin, output pin): {'cell',
    'timing', 'power', 'clk_pin', 'out_pin'}: exactly one cell, and exactly
    one timing and (power: also) one internal_power group of the output
    related to the input pin without a 'when' (the arc's default group: a
    cell may add state-dependent groups beside it, as sg13g2_mux2_1's S->X
    does); 'power' None where not asked for."""
    cells = lib.find("cell", cell)
    if len(cells) != 1:
        raise ReportError(f"Liberty {lib.args}: {'no' if not cells else 'more than one'} cell {cell}")
    cg = cells[0]
    clk, q = arc
    qp, cp = _pin(cg, q, cell), _pin(cg, clk, cell)
    what = f"{cell} {clk}->{q}"
    tim = [g for g in qp.find("timing") if g.attrs.get("related_pin") == clk and "when" not in g.attrs]
    if len(tim) != 1:
        raise ReportError(f"Liberty {what}: {len(tim)} timing groups without 'when', not one")
    pw = [g for g in qp.find("internal_power") if g.attrs.get("related_pin") == clk and "when" not in g.attrs]
    if power and len(pw) != 1:
        raise ReportError(f"Liberty {what}: {len(pw)} internal_power groups without 'when', not one")
    return {"cell": cg, "timing": tim[0], "power": pw[0] if power else None, "clk_pin": cp, "out_pin": qp}


def kit_ranges(lib, cell: str, arc: tuple[str, str] = KIT_ARC) -> dict:
    """The index ranges (ps, fF) of the arc's cell_rise table, for the report and the input transition."""
    u = stage.liberty_units(lib)
    t = stage._one_table(lib, kit_arc(lib, cell, arc, power=False)["timing"], "cell_rise", f"{cell} {arc[0]}->{arc[1]}")
    return {"slew_ps": (t.index_1[0] * u["time_s"] * 1e12, t.index_1[-1] * u["time_s"] * 1e12),
            "load_ff": (t.index_2[0] * u["cap_f"] * 1e15, t.index_2[-1] * u["cap_f"] * 1e15)}


def _at(lib, slew_ps: float, load_ff: float) -> tuple[dict, float, float]:
    """(the library's units, slew_ps and load_ff in its units)."""
    u = stage.liberty_units(lib)
    return u, slew_ps * 1e-12 / u["time_s"], load_ff * 1e-15 / u["cap_f"]


def kit_delay(lib, cell: str, arc: tuple[str, str], slew_ps: float, load_ff: float) -> dict:
    """The arc's cell_rise, cell_fall and their mean (ps), bilinear in its
    tables at input transition slew_ps and load load_ff (outside them an error)."""
    u, x, y = _at(lib, slew_ps, load_ff)
    g = kit_arc(lib, cell, arc, power=False)
    what = f"{cell} {arc[0]}->{arc[1]}"
    to_ps = u["time_s"] / 1e-12
    rise, fall = (stage.bilinear(stage._one_table(lib, g["timing"], kind, what), x, y, f"{what} {kind}") * to_ps
                  for kind in ("cell_rise", "cell_fall"))
    return {"rise_delay_ps": rise, "fall_delay_ps": fall, "delay_ps": stage.stage_delay(rise, fall)}


def kit_power(lib, cell: str, arc: tuple[str, str], slew_ps: float, load_ff: float, toggle_ghz: float,
              out_role: str, out_edges: int, pins) -> dict:
    """A kit cell's power at toggle_ghz for a pattern in which, each period,
    the output makes out_edges edges through arc and each pin of pins
    ((role, pin, edges a period), ...) makes its edges: per period
    out_edges / 2 x (rise_power + fall_power) of the arc's internal_power
    (at slew_ps and load_ff) and, for each pin, edges / 2 x (its own
    rise_power + fall_power, the group without 'when' or related_pin),
    times the frequency; plus cell_leakage_power and the load's
    C x VDD^2 x f x out_edges / 2 (VDD: nom_voltage). Energies as
    e_<role>_rise_fj / e_<role>_fall_fj."""
    u, x, y = _at(lib, slew_ps, load_ff)
    g = kit_arc(lib, cell, arc)
    what = f"{cell} {arc[0]}->{arc[1]}"
    to_fj = u["energy_j"] / 1e-15
    e = {out_role: tuple(stage.bilinear(stage._one_table(lib, g["power"], kind, what), x, y, f"{what} {kind}") * to_fj
                         for kind in ("rise_power", "fall_power"))}
    for role, pin, _ in pins:
        e[role] = _pin_energy(lib, _pin(g["cell"], pin, cell), cell, x, to_fj)
    if "cell_leakage_power" not in g["cell"].attrs:
        raise ReportError(f"Liberty cell {cell}: no cell_leakage_power")
    leak_mw = float(g["cell"].attrs["cell_leakage_power"]) * u["leakage_w"] * 1e3
    if "nom_voltage" not in lib.attrs:
        raise ReportError("Liberty library: no nom_voltage")
    vdd = float(lib.attrs["nom_voltage"]) * u["volt_v"]
    f_hz = toggle_ghz * 1e9
    e_period = 0.0
    for role, n in ((out_role, out_edges), *((r, k) for r, _, k in pins)):
        e_period += (e[role][0] + e[role][1]) * n / 2
    out = {}
    for role in e:
        out[f"e_{role}_rise_fj"], out[f"e_{role}_fall_fj"] = e[role]
    p_int = f_hz * e_period * 1e-15 * 1e3
    p_load = load_ff * 1e-15 * vdd * vdd * f_hz * out_edges / 2 * 1e3
    out.update(e_period_fj=e_period, leakage_mw=leak_mw, vdd_v=vdd, toggle_ghz=toggle_ghz, p_internal_mw=p_int,
               p_load_mw=p_load, power_mw=p_int + leak_mw + p_load)
    return out


def kit_latch_figures(lib, cell: str, slew_ps: float, load_ff: float, toggle_ghz: float,
                      arc: tuple[str, str] = KIT_ARC, data_pin: str = KIT_DATA_PIN) -> dict:
    """The kit latch's clock-to-Q (mean of cell_rise and cell_fall of the arc),
    energies and power at toggle_ghz (module docstring: GATE two edges a
    period, D one, Q one), at input transition slew_ps and load load_ff."""
    _pin(kit_arc(lib, cell, arc)["cell"], data_pin, cell)
    d = kit_delay(lib, cell, arc, slew_ps, load_ff)
    p = kit_power(lib, cell, arc, slew_ps, load_ff, toggle_ghz, "q", 1, (("clk", arc[0], 2), ("d", data_pin, 1)))
    return {"cell": cell, "arc": f"{arc[0]}->{arc[1]}", "slew_ps": slew_ps, "load_ff": load_ff, **d, **p,
            "pdp_fj": p["power_mw"] * d["delay_ps"]}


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


def kit_base(res: dict, which: str, corner: str, cell: str, kit_cell: str, lib_path: Path | None = None,
             kit_lef: Path | None = None, size: tuple[float, float, str] | None = None) -> tuple[dict, dict]:
    """What every cell's fig.kit_compare row at one corner holds: (the row so
    far, the point's figures): the conditions (input transition
    sdc.input_transition_ps; load sdc.max_fanout times one DRIVER input's
    capacitance measured at the corner; TOGGLE_GHZ), both areas (the cell's
    cell_size(), the kit cell's LEF)."""
    if corner not in KIT_LIBERTY:
        raise EtileError(f"no kit Liberty named for corner {corner}")
    root = kit.kit_root()
    lib_path = Path(lib_path or root / KIT_LIBERTY[corner])
    kit_lef = Path(kit_lef or root / KIT_LEF)
    f = res["results"][which][corner]
    cin = f["cin"]
    slew = _sdc("input_transition_ps")
    load = fanout() * cin["c_in_ff"]
    w, h, where = size or cell_size(cell)
    kw, kh = stage.macro_size(kit_lef, kit_cell)
    out = {"corner": corner, "netlist": which, "kit_cell": kit_cell, "liberty": str(lib_path), "slew_ps": slew,
           "load_ff": load, "c_in_ff": cin["c_in_ff"], "fanout": fanout(), "toggle_ghz": TOGGLE_GHZ,
           "cell": cell, "ours": {"area_um2": w * h, "size_um": [w, h], "size_from": where},
           "kit": {"area_um2": kw * kh, "size_um": [kw, kh]}}
    return out, f


def kit_slew(lib, kit_cell: str, arc: tuple[str, str], slew: float) -> dict:
    """The input transition at which the kit cell is read: slew, or the least
    its arc's tables hold where slew lies below them (so stated in slew_note);
    with the tables' ranges."""
    rng = kit_ranges(lib, kit_cell, arc)
    ks = max(slew, rng["slew_ps"][0])
    out = {"kit_table_ranges": rng, "kit_slew_ps": ks}
    if ks != slew:
        out["slew_note"] = (f"{kit_cell} read at {ks:g} ps, the least input transition of its Liberty "
                            f"tables: the specification's sdc.input_transition_ps ({slew:g} ps) lies below them")
    return out


def kit_compare(res: dict, which: str, corner: str, lib_path: Path | None = None, kit_lef: Path | None = None,
                size: tuple[float, float, str] | None = None) -> dict:
    """fig.kit_compare's row at one corner: the latch (netlist `which`) beside KIT_CELL."""
    out, f = kit_base(res, which, corner, CELL, KIT_CELL, lib_path, kit_lef, size)
    m, cin, load = f["main"], f["cin"], out["load_ff"]
    cq = m["clk_q"]["diff"]
    delay = stage.stage_delay(cq["rise_delay_ps"], cq["fall_delay_ps"])
    p = m["power"]
    out["ours"].update(rise_delay_ps=cq["rise_delay_ps"], fall_delay_ps=cq["fall_delay_ps"], delay_ps=delay,
                       power_mw=p["p_cell_mw"], static_power_mw=p["p_static_mw"], i_vt_sunk_ma=p["i_vt_sunk_ma"],
                       pdp_fj=p["p_cell_mw"] * delay)
    lib = stage.read_liberty(Path(out["liberty"]))
    out.update(kit_slew(lib, KIT_CELL, KIT_ARC, out["slew_ps"]))
    ks = out["kit_slew_ps"]
    try:
        out["kit"].update(kit_latch_figures(lib, KIT_CELL, ks, load, TOGGLE_GHZ))
        one_in = kit_latch_figures(lib, KIT_CELL, ks, cin["c_in_ff"], TOGGLE_GHZ)
        out["kit_one_input"] = {k: one_in[k] for k in ("load_ff", "rise_delay_ps", "fall_delay_ps", "delay_ps")}
    except ReportError as e:
        out["error"] = f"{KIT_CELL} at input transition {ks:g} ps, load {load:.3f} fF: {e}"
    return out


# ------------------------------------------------------------------ the study

def runs_per_point() -> int:
    """ngspice runs per netlist and corner, at most: main, bracket, SH_STEPS bisection decks, input capacitance."""
    return 1 + 1 + SH_STEPS + 1


def run(netlists: dict[str, dict[str, Path | None]], corners=CORNERS, tag: str = "timing", jobs: int = 2,
        exp=None) -> dict:
    """Every point (netlist set, corner) of the experiment exp (a module as
    experiment() gives; default this module, the latch): exp.one() each,
    `jobs` at once; then the comparison (exp.compare of exp.figures) where
    both netlist sets ran, and each corner's exp.kit_compare row.
    netlists: {'extracted' / 'schematic': {cell: extracted netlist, or None for its schematic}}."""
    exp = exp or sys.modules[__name__]
    for c in corners:
        sim.corner(c)
    points = [(w, c) for w in netlists for c in corners]
    res: dict = {"cell": exp.CELL, "corners": list(corners),
                 "netlists": {w: {cell: (str(p) if p else "hand-written schematic") for cell, p in
                                  ((x, n.get(x)) for x in exp.LIB_CELLS)} for w, n in netlists.items()},
                 "results": {}, "errors": []}
    t0 = time.monotonic()
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [((w, c), ex.submit(exp.one, netlists[w], c, f"{tag}-{w}")) for w, c in points]
        for (w, c), fut in futs:
            try:
                res["results"].setdefault(w, {})[c] = fut.result()
            except EtileError as e:
                text = str(e).strip()
                res["errors"].append(f"{w} {c}: {text.splitlines()[0] if text else type(e).__name__}")
    res["runs"] = sum(len(r["runs"]) for per in res["results"].values() for r in per.values())
    res["seconds"] = round(time.monotonic() - t0, 1)
    res["conditions"] = exp.conditions()
    if res["errors"]:
        return res
    if set(WHICH) <= set(netlists):
        res["compare"] = [list(x) for x in exp.compare(exp.figures(res, "extracted"), exp.figures(res, "schematic"))]
    main_w = "extracted" if "extracted" in netlists else next(iter(netlists))
    res["kit_compare"] = {}
    for c in corners:
        try:
            res["kit_compare"][c] = exp.kit_compare(res, main_w, c)
        except EtileError as e:
            res["kit_compare"][c] = {"error": str(e).strip().splitlines()[0]}
    return res


def conditions() -> dict:
    return {"main_events": [list(e) for e in MAIN_EVENTS], "main_initial": MAIN_INITIAL,
            "main_tstop_ps": MAIN_TSTOP_PS, "power_window_ps": list(MAIN_POWER_WINDOW_PS),
            "static_window_ps": list(MAIN_STATIC_WINDOW_PS), "edge_10_90_ps": _sdc("input_transition_ps"),
            "ramp_ps": ramp_ps(), "fanout": fanout(), "level_mv": level_mv(), "check_ps": check_ps(),
            "sh_close_ps": SH_CLOSE_PS, "sh_step_ps": SH_STEP_PS, "sh_steps": SH_STEPS,
            "sh_half_bracket_ps": SH_HALF_BRACKET_PS, "sh_tstop_ps": SH_TSTOP_PS, "tstep_ps": sim.TSTEP_PS, "tmax_ps": sim.TMAX_PS,
            "kit_cell": KIT_CELL, "kit_liberty": dict(KIT_LIBERTY), "toggle_ghz": TOGGLE_GHZ,
            "runs_per_point_max": runs_per_point()}


# ------------------------------------------------------------------ judging

POSITIVE_GROUPS = ("clk_q", "d_q")


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def positive(where: str, m: dict, paths) -> list[str]:
    """Each figure m[a][b]...[k] of paths ((a, b, ..., k), ...) a finite positive number."""
    probs = []
    for path in paths:
        v = m
        for k in path:
            v = v.get(k) if isinstance(v, dict) else None
        if not (_num(v) and v > 0):
            probs.append(f"{where}: {'.'.join(path)} is {v!r}, not a finite positive "
                         f"{'delay' if 'delay' in path[-1] else 'number'}")
    return probs


def group_paths(groups, legs: tuple[str, str] = ("q", "qn")) -> list[tuple[str, ...]]:
    """The figures group_figures() gives each group: (group, part, key)."""
    return [(g, part, k) for g in groups
            for part, keys in (("diff", ("rise_delay_ps", "fall_delay_ps")), (legs[0], ("rise_delay_ps", "fall_delay_ps")),
                               (legs[1], ("rise_delay_ps", "fall_delay_ps")),
                               ("worst", ("diff_delay_ps_max", "diff_delay_ps_min", "leg_delay_ps_max",
                                          "leg_delay_ps_min")))
            for k in keys]


POWER_KEYS = ("p_cell_mw", "i_vcc_ma", "i_vt_sunk_ma", "i_tail_ma", "p_static_mw")


def main_figures(f: dict) -> dict | None:
    m = f.get("main") if isinstance(f, dict) else None
    return m if isinstance(m, dict) else None


def judge_figures(where: str, f: dict) -> list[str]:
    """Every figure of one point there and finite; every delay positive."""
    m = main_figures(f)
    if m is None:
        return [f"{where}: no main-run figures"]
    probs = positive(where, m, group_paths(POSITIVE_GROUPS))
    for g in ("setup", "hold"):
        for k in ("rise_time_ps", "fall_time_ps", "worst_time_ps", "least_time_ps"):
            v = m.get(g, {}).get(k)
            if not _num(v):
                probs.append(f"{where}: {g}.{k} is {v!r}, not a finite number")
    probs += positive(where, m, [("power", k) for k in POWER_KEYS])
    for k in ("hold_min_mv", "close_min_mv"):
        if not _num(m.get(k)):
            probs.append(f"{where}: {k} is {m.get(k)!r}, not a finite number")
    return probs


def judge_tail(where: str, i_tail_ma: float, corner: str) -> list[str]:
    """The timed cell's tail current within bias_mirror's stated tolerance of its stated value."""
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


def compare_verdict(rows, listed: set[str] | None = None, prefix: str = MISS_PREFIX) -> tuple[list[str], list[str]]:
    """(problems, listed misses) of the comparison's rows [(key, extracted,
    schematic, ok)]: a figure that differs is a problem unless the unmet list
    holds the row prefix (the cell's MISS_PREFIX) + its key (a listed miss,
    reported); a listed row whose figure agrees, or that names no figure of
    the comparison, is a problem (the row must go), as
    etile.flow.compare_step does for a cell's sign-off figures."""
    from . import unmet
    listed = unmet.ids() if listed is None else listed
    mine = {i[len(prefix):] for i in listed if i.startswith(prefix)}
    keys = {r[0] for r in rows}
    diffs = [r for r in rows if not r[3]]
    probs = [f"extracted {k} {a:.5g} vs schematic {b:.5g}" for k, a, b, _ in diffs if k not in mine]
    misses = [f"listed miss {prefix}{k}: extracted {a:.5g} vs schematic {b:.5g}"
              for k, a, b, _ in diffs if k in mine]
    probs += [f"unmet row {prefix}{k} names a figure that agrees or does not exist: remove the row"
              for k in sorted(mine) if k not in keys or k not in {r[0] for r in diffs}]
    return probs, misses


def judge(res: dict, listed: set[str] | None = None, exp=None) -> list[str]:
    """Problems (empty: every gate holds) of experiment exp's result (default
    this module, the latch): every point's figures (exp.judge_figures), the
    tail current, the comparison with the cell's listed misses
    (exp.MISS_PREFIX), each corner's kit row. listed: the unmet list's ids
    (default: unmet.yaml's)."""
    exp = exp or sys.modules[__name__]
    probs = list(res.get("errors", []))
    for w, c, f in points(res):
        if f is None:
            probs.append(f"{w} {c}: no result")
            continue
        bad = exp.judge_figures(f"{w} {c}", f)
        probs += bad
        if bad:
            continue
        probs += judge_tail(f"{w} {c}", f["main"]["power"]["i_tail_ma"], c)
    if probs:
        return probs
    if set(WHICH) <= set(res["netlists"]):
        bad, _ = compare_verdict(res["compare"], listed, exp.MISS_PREFIX)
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


def points(res: dict):
    """(netlist set, corner, its result or None) of every point of a result, in the report's order."""
    for w in res["netlists"]:
        for c in res["corners"]:
            yield w, c, res["results"].get(w, {}).get(c)


POWER_HEAD = "tail (mA) | I from VCC / sunk into VT (mA) | P = VCC x I(VCC) (mW) | static (mW) | runs |"


def power_cells(f: dict) -> str:
    """A point's cells under POWER_HEAD."""
    p = f["main"]["power"]
    return (f"{_f(p['i_tail_ma'], '.4f')} | {_f(p['i_vcc_ma'], '.3f')} / {_f(p['i_vt_sunk_ma'], '.3f')} | "
            f"{_f(p['p_cell_mw'], '.3f')} | {_f(p['p_static_mw'], '.3f')} | {len(f['runs'])} |")


def kit_tables(res: dict, kit_table_fn) -> list[str]:
    """Each corner's fig.kit_compare table (kit_table_fn), each after an empty line."""
    L = []
    for c in res["corners"]:
        kc = res.get("kit_compare", {}).get(c)
        if kc:
            L += ["", kit_table_fn(kc)]
    return L


def tables(res: dict) -> list[str]:
    L = ["| netlist | corner | arc | Q - QN rise / fall (ps) | Q rise / fall (ps) | QN rise / fall (ps) | "
         "worst Q - QN (ps) | worst leg (ps) | least leg (ps) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for w, c, f in points(res):
        if not f:
            L.append(f"| {w} | {c} | no result |||||||")
            continue
        for g, name in GROUP_NAMES.items():
            L.append(f"| {w} | {c} | {name} | {group_cells(f['main'][g])}")
    L += ["", "| netlist | corner | setup D rise / fall (ps) (first failing) | worst setup (ps) | "
          "hold D rise / fall (ps) (first failing) | worst hold (ps) | least Q - QN held: D moving / after closing (mV) | "
          + POWER_HEAD, "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for w, c, f in points(res):
        if not f:
            continue
        m, sh = f["main"], f["setup_hold"]
        L.append(f"| {w} | {c} | {_f(m['setup']['rise_time_ps'])} ({_f(sh['rise']['setup_fail_ps'])}) / "
                 f"{_f(m['setup']['fall_time_ps'])} ({_f(sh['fall']['setup_fail_ps'])}) | "
                 f"{_f(m['setup']['worst_time_ps'])} | {_f(m['hold']['rise_time_ps'])} "
                 f"({_f(sh['rise']['hold_fail_ps'])}) / {_f(m['hold']['fall_time_ps'])} "
                 f"({_f(sh['fall']['hold_fail_ps'])}) | {_f(m['hold']['worst_time_ps'])} | "
                 f"{_f(m['hold_min_mv'], '.1f')} / {_f(m['close_min_mv'], '.1f')} | {power_cells(f)}")
    return L + kit_tables(res, kit_table)


def group_cells(x: dict, legs: tuple[str, str] = ("q", "qn")) -> str:
    """A table's cells of one group_figures() group: the difference's, each
    leg's rise / fall, the greatest difference, the greatest and least leg."""
    return (f"{_f(x['diff']['rise_delay_ps'])} / {_f(x['diff']['fall_delay_ps'])} | "
            f"{_f(x[legs[0]]['rise_delay_ps'])} / {_f(x[legs[0]]['fall_delay_ps'])} | "
            f"{_f(x[legs[1]]['rise_delay_ps'])} / {_f(x[legs[1]]['fall_delay_ps'])} | "
            f"{_f(x['worst']['diff_delay_ps_max'])} | {_f(x['worst']['leg_delay_ps_max'])} | "
            f"{_f(x['worst']['leg_delay_ps_min'])} |")


def kit_head(kc: dict, note: str) -> list[str]:
    """The conditions line of a fig.kit_compare table (and its note on the
    kit's input transition, ending with note)."""
    L = [f"fig.kit_compare at {kc['corner']} ({kc['liberty'].split('/')[-1]}): input transition {kc['slew_ps']:g} ps "
         f"(sdc.input_transition_ps; {kc['kit_cell']} read at {kc.get('kit_slew_ps', kc['slew_ps']):g} ps), load "
         f"{kc['fanout']} ecl_buf inputs ({kc['fanout']} x {kc['c_in_ff']:.3f} = {kc['load_ff']:.3f} fF), power at "
         f"{kc['toggle_ghz']:g} GHz."]
    if kc.get("slew_note"):
        L.append(kc["slew_note"] + note)
    return L


def ours_power_cells(o: dict) -> str:
    """A kit table's power and power-delay cells of our cell."""
    return (f"{_f(o['power_mw'], '.3f')} (static {_f(o['static_power_mw'], '.3f')}; {_f(o['i_vt_sunk_ma'], '.3f')} mA "
            f"sunk into VT) | {_f(o['pdp_fj'], '.1f')} |")


def kit_power_cells(k: dict) -> str:
    """A kit table's power and power-delay cells of the kit's cell."""
    return (f"{_f(k['power_mw'], '.4f')} (internal {_f(k['p_internal_mw'], '.4f')}, leakage "
            f"{_f(k['leakage_mw'], '.2e')}, load {_f(k['p_load_mw'], '.4f')}) | {_f(k['pdp_fj'], '.2f')} |")


def size_cells(o: dict) -> str:
    return f"{o['area_um2']:.2f} | {o['size_um'][0]:g} x {o['size_um'][1]:g} |"


def kit_table_frame(kc: dict, note: str, arc_name: str, rows) -> str:
    """A fig.kit_compare table: kit_head(kc, note), rows(kc, ours, kit) (the
    cell's table and notes), and the span of the kit arc arc_name's tables;
    or why the row was not made."""
    if "ours" not in kc or "kit" not in kc:
        return f"fig.kit_compare: not made: {kc.get('error')}"
    L = kit_head(kc, note) + rows(kc, kc["ours"], kc["kit"])
    r = kc.get("kit_table_ranges")
    if r:
        L += ["", f"{kc['kit_cell']}'s {arc_name} cell_rise table spans input transitions {r['slew_ps'][0]:g} .. "
              f"{r['slew_ps'][1]:g} ps and loads {r['load_ff'][0]:g} .. {r['load_ff'][1]:g} fF."]
    return "\n".join(L)


def ours_row_start(kc: dict, o: dict) -> str:
    """A kit table's first cells of our cell's row: the cell, netlist, where its size is from, area, W x H."""
    return f"| {kc['cell']} ({kc['netlist']}, {o['size_from']}) | {size_cells(o)} "


def not_looked_up_row(kc: dict, k: dict, dashes: int) -> str:
    """The kit cell's row where its Liberty was not read: why, and dashes empty cells."""
    return (f"| {kc['kit_cell']} (Liberty) | {size_cells(k)} "
            f"not looked up: {kc.get('error', '').replace('|', '/')} |" + " - |" * dashes)


def _kit_rows(kc: dict, o: dict, k: dict) -> list[str]:
    L = ["", "| cell | area (um2) | W x H (um) | clock-to-Q rise / fall / mean (ps) | power (mW) | "
         "power-delay product (fJ) |", "|---|---|---|---|---|---|",
         ours_row_start(kc, o) + f"{_f(o['rise_delay_ps'])} / {_f(o['fall_delay_ps'])} / {_f(o['delay_ps'])} | "
         f"{ours_power_cells(o)}"]
    if "delay_ps" in k:
        L.append(f"| {kc['kit_cell']} (Liberty, GATE->Q) | {size_cells(k)} "
                 f"{_f(k['rise_delay_ps'])} / {_f(k['fall_delay_ps'])} / {_f(k['delay_ps'])} | {kit_power_cells(k)}")
    else:
        L.append(not_looked_up_row(kc, k, 2))
    one_in = kc.get("kit_one_input")
    if one_in:
        L += ["", f"{kc['kit_cell']} at one ecl_buf input ({one_in['load_ff']:.3f} fF): GATE->Q rise / fall / mean "
              f"{_f(one_in['rise_delay_ps'])} / {_f(one_in['fall_delay_ps'])} / {_f(one_in['delay_ps'])} ps."]
    return L


def kit_table(kc: dict) -> str:
    return kit_table_frame(kc, "; the latch's delay is its own, where it sees the library's own clock edges.",
                           "GATE->Q", _kit_rows)


def report(res: dict, command: str, commit: str, probs: list[str], intro: str, body: list[str],
           prefix: str = MISS_PREFIX) -> str:
    """A timing report: the run, the netlists, the experiment's intro and
    tables (body), the gates and the listed misses (prefix: the cell's)."""
    head = [f"Made by `{command}` from the sources of commit {commit}; {res['runs']} ngspice runs, "
            f"{res['seconds']:g} s.", "",
            "Netlists: " + "; ".join(f"{w}: " + ", ".join(f"{cell} {v if v == 'hand-written schematic' else Path(v).name}"
                                                        for cell, v in per.items())
                                     for w, per in res["netlists"].items()) + ".", "", intro, ""]
    tail = ["", "Gates: " + ("every gate holds." if not probs else "FAILED:")] + [f"- {p}" for p in probs]
    if res.get("compare"):
        try:
            misses = compare_verdict(res["compare"], prefix=prefix)[1]
        except EtileError as e:
            misses = [f"the unmet list could not be read: {e}"]
        if misses:
            tail += ["", "Listed misses (unmet.yaml):"] + [f"- {m}" for m in misses]
    return "\n".join(head + body + tail) + "\n"


def markdown(res: dict, command: str, commit: str, probs: list[str]) -> str:
    c = res["conditions"]
    intro = (f"D and CLK from ideal differential sources at the stated L2 levels ({c['edge_10_90_ps']:g} ps 10-90 % "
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
            "specification's definitions.power; the current sunk into VT not credited back). See etile/timing.py.")
    return report(res, command, commit, probs, intro, tables(res))


# ------------------------------------------------------------------ the experiments and the command line

# what an experiment module (cells/<cell>/<cell>_timing.py) defines; this module is the latch's
EXPERIMENT_NAMES = ("CELL", "LIB_CELLS", "PINS", "MISS_PREFIX", "one", "figures", "compare",
                    "conditions", "kit_compare", "judge_figures", "markdown")
PINS = LATCH_PINS
_EXPERIMENTS: dict[Path, object] = {}


def experiment(cell: str):
    """The timing experiment of cell: this module for ecl_dlatch; for another
    cell its folder's <cell>_timing.py (loaded once a path), which must
    define EXPERIMENT_NAMES."""
    if cell == CELL:
        return sys.modules[__name__]
    path = (cells_root() / cell / f"{cell}_timing.py").resolve()
    if not path.is_file():
        raise EtileError(f"etile.timing times {CELL} and each cell with a cells/<cell>/<cell>_timing.py; "
                         f"{cell} has none ({path})")
    if path not in _EXPERIMENTS:
        from .cell import load_module
        mod = load_module(path, f"etile_timing_{cell}", EXPERIMENT_NAMES, "timing experiment")
        if mod.CELL != cell:
            raise EtileError(f"timing experiment {path} is for {mod.CELL}, not {cell}")
        _EXPERIMENTS[path] = mod
    return _EXPERIMENTS[path]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="timing figures of a series-gated cell (ecl_dlatch: clock-to-Q, D-to-Q, "
                                             "setup, hold; ecl_mux2: D0-, D1- and S-to-Y) and its fig.kit_compare "
                                             "rows")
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
    exp = experiment(a.cell)
    which = [w.strip() for w in a.netlists.split(",") if w.strip()]
    bad = [w for w in which if w not in WHICH] or ([] if which else ["(none)"])
    if bad:
        raise EtileError(f"--netlists {a.netlists!r}: {bad[0]} is not one of {', '.join(WHICH)}")
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    for c in corners or [""]:
        if c not in KIT_LIBERTY:
            raise EtileError(f"--corners {a.corners!r}: {c or '(none)'} is not one of {', '.join(KIT_LIBERTY)}")
    # every tool, kit file and specification key first; the cells' layout sources only where they are built
    flow.preflight(list(exp.LIB_CELLS) if "extracted" in which else [], sim_runs=True)
    for x in tuple(exp.LIB_CELLS) + (BIAS,):
        flow.schematic(x)
    check_ports(exp.CELL, schematic_ports(exp.CELL), exp.PINS)
    for c in corners:
        f = kit.kit_root() / KIT_LIBERTY[c]
        if not f.is_file():
            raise ReportError(f"file missing: {f}")
    if not (kit.kit_root() / KIT_LEF).is_file():
        raise ReportError(f"file missing: {kit.kit_root() / KIT_LEF}")
    nets: dict[str, dict] = {}
    if "extracted" in which:
        ext = {}
        for x in exp.LIB_CELLS:
            if not (cells_root() / x / f"{x}.py").is_file():
                raise EtileError(f"cells/{x} has no {x}.py: no layout to extract (run with --netlists schematic)")
            ext[x] = Path(cellmod.build(x, rundir.run_dir(f"timing-{x}-layout"))["ext_spice"])
        nets["extracted"] = ext
    if "schematic" in which:
        nets["schematic"] = {}
    res = run(nets, corners, tag=f"timing-{exp.CELL}", jobs=a.jobs, exp=exp)
    probs = judge(res, exp=exp)
    return stage.write_study(res, probs, "etile.timing", argv, a.out, f"timing-{exp.CELL}-result", "timing",
                             exp.markdown, t_start)


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.timing"))

