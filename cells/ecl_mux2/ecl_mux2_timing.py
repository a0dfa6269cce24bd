"""ecl_mux2's timing: `python -m etile.timing ecl_mux2` (etile/timing.py loads and runs this file).

The figures a Liberty view of the multiplexer will hold, at typ and slow,
on its Magic-extracted netlist and on its hand-written schematic (the same
code path; --netlists schematic runs the schematic alone, before a layout
exists), and its rows of fig.kit_compare. The machinery (circuit parts,
edge measures, comparison, the kit's Liberty reader, the runner) is
etile/timing.py's, shared with ecl_dlatch's experiment; what is the
multiplexer's own is here: its pins, events, function, figure groups, its
kit cell and the tables. The pins and the select's sense are those of the
bench's bit-stream contract (cells/ecl_mux2/ecl_mux2_bench.py: INPUT = D0,
INPUT2 = D1, CLOCK = S, OUTPUT = Y, SELECT_HIGH = INPUT2; a test holds the
two equal).

Circuit (library cells only, each from the netlist of the run: extracted
netlists in the extracted run, the hand-written schematics in the
schematic run):
  D0, D1  each an ideal differential source at the stated L2 levels
          (ecl_buf's bench) with edges whose 10-90 % time is
          sdc.input_transition_ps, into an ecl_buf, whose Y/YN drive the
          multiplexer's D0/D0N (D1/D1N);
  S       the same kind of source into an ecl_buf, whose Y/YN drive an
          ecl_shift (L2 to L3), whose Y/YN drive S/SN;
  Y       Y/YN drive the A/AN inputs of sdc.max_fanout ecl_buf (outputs open);
  VB      bias_mirror's hand-written schematic, each on a VCC source of its
          own: the copy has ten tails (three ecl_buf drivers, the
          shifter's two, the multiplexer, four loads), more than the nine
          one bias_mirror feeds (its bench's TAIL_COUNT; README, "Bias"),
          so two mirrors (MIRRORS): the first feeds the multiplexer, its
          loads, the S buffer and the shifter (eight), the second the D0
          and D1 buffers (two); each count is checked
          (etile.stream.count_tails).
The multiplexer sits on VCC and VT sources of its own (its power), its
VEE pin on a 0 V source and its VB pin through one (its tail current).
Every delay is measured at the multiplexer's own pins.

Main run (one deck, MAIN_EVENTS, 100 ps apart so that every edge settles;
the DC start has S low, D0 and D1 low, so Y low):
  D0 rises and falls while selected (S low): D0-to-Y, group d0_y;
  D1 rises and falls while selected (S high): D1-to-Y, group d1_y;
  S rises and falls with D1 = 1, D0 = 0 (Y rises and falls with S):
    group s_y_follow; and with D1 = 0, D0 = 1 (Y falls as S rises and
    rises as S falls): group s_y_invert;
  D0 falls and rises while S is high and D1 falls and rises while S is
    low (the unselected input moves): Y must not move.
  Each group, as etile.timing.group_figures gives it: from the input
  difference's zero crossing to Y - YN's zero crossing (diff) and to each
  leg's own 50 % crossing (the mean of the leg at the event's ramp start
  and at the next event's), Y rising / falling and YN rising / falling
  separately; the greatest (worst) and least of the difference's two and
  of the four leg delays; and the specification's stage_delay (the mean of
  the difference's rise and fall). The S path over both data settings
  (s_y): rise = the mean of its two Y-rising difference delays, fall the
  same, stage_delay_ps their mean; the greatest and least of its four
  difference delays and of its eight leg delays.
  Functional checks (errors, not figures): at the end of every event's
  window Y - YN has the value the multiplexer's function gives (mux_states:
  Y = D1 while S is high, D0 while S is low) and at least level_mv() from
  zero (half the stated differential swing: the |Y - YN| with which
  etile.stream reads a bit); and over each window in which the unselected
  input moves, Y - YN (signed towards Y's value) stays above
  level_mv() / 2 throughout (hold_level_mv()): the output holds its value
  in the sense of etile.timing.classify, the latch's setup/hold criterion,
  below which a value is not yet decided; between level_mv() / 2 and
  level_mv() a transient dip is reported, not gated (no limit is stated for
  one; etile.stream judges sampled bits against level_mv()). The least of
  it over those windows is a figure (unselected_swing_min_mv), compared
  between the netlists.
  Power (definitions.power, etile.timing.main_power): VCC times the mean
  current from the multiplexer's own VCC source over MAIN_POWER_WINDOW_PS
  (every event); the current it sinks into VT beside it; the static power
  over MAIN_STATIC_WINDOW_PS (before the first event).

Comparison (compare(), etile.timing.compare_verdict): extracted against
schematic with etile.sim.compare (its tolerances: delays within 20 % or
0.3 ps, the unselected least |Y - YN| as a swing within 10 % or 10 mV,
power within 3 %, currents within 2 %; the rise/fall order of every
group; a least value above its greatest in either set) and the leg order
(etile.timing.leg_order: Y's delay less YN's, each group and edge, the same
sign in both sets where both differ by more than the delay floor). A
figure that differs fails unless the unmet list holds
miss.timing.ecl_mux2.<figure key>; a listed row whose figure agrees fails.

fig.kit_compare (kit_compare()): the multiplexer beside the kit's
sg13g2_mux2_1 at typ and at slow (etile.timing.KIT_LIBERTY, the files of
ecl_dlatch's comparison), at the same input transition and load as the
latch's rows (sdc.input_transition_ps, or the least the kit's tables hold
where it lies below them; sdc.max_fanout ecl_buf input capacitances
measured at the corner). Delays: D0-to-Y against A0->X, D1-to-Y against
A1->X, S-to-Y (s_y) against S->X, each ours the stage delay (difference,
mean of rise and fall), the kit's the mean of cell_rise and cell_fall of
the arc's group without 'when' (S->X has two state-dependent groups
beside it). Power: ours the main run's (static beside); the kit's at
etile.timing.TOGGLE_GHZ with S a square wave of that frequency and A0,
A1 held at different values, so X rises and falls once a period through
S->X: per period X's S-arc rise_power + fall_power and S's own rise_power
+ fall_power (the groups without 'when'), times the frequency, plus
cell_leakage_power and the load's C x VDD^2 x f. Area: LEF outlines (the
multiplexer's committed LEF; until it exists its layout plan's outline,
so stated; without either the row is not made and the run fails).
Power-delay product: power x the greatest of the three stage delays.

Gates (etile.timing.judge): every point ran and its functional checks
held; every figure there and finite, every delay positive, the unselected
least Y - YN above hold_level_mv(); the multiplexer's tail current within
bias_mirror's stated tolerance of its stated value; the comparison (with
listed misses); each corner's kit row made.

Run count: per netlist and corner RUNS_PER_POINT: the main run and ecl_buf's
input capacitance (etile.stage.input_capacitance).
"""
from __future__ import annotations

import math
from pathlib import Path

from etile import EtileError, ReportError, sim, stage, stream, timing
from etile.timing import BIAS, DRIVER, SHIFT, _f

CELL = "ecl_mux2"
LIB_CELLS = (CELL, DRIVER, SHIFT)
PINS = ("D0", "D0N", "D1", "D1N", "S", "SN", "Y", "YN", "VCC", "VT", "VB", "VEE")
MISS_PREFIX = f"miss.timing.{CELL}."
LEGS = ("y", "yn")
INPUTS = ("d0", "d1", "s")
NODES = ("d0", "d0n", "d1", "d1n", "s", "sn", "y", "yn")
COLS = timing.copy_cols(0, NODES) + timing.MAIN_RAIL_COLS

# the main run: (source ramp start in ps, input, new value)
MAIN_INITIAL = {"d0": 0, "d1": 0, "s": 0}         # the DC start: D0 selected, Y low
MAIN_EVENTS = ((100.0, "d0", 1),      # D0 selected: Y rises
               (200.0, "s", 1),       # D0 = 1, D1 = 0: Y falls as S rises
               (300.0, "d1", 1),      # D1 selected: Y rises
               (400.0, "d0", 0),      # D0 unselected: Y stays high
               (500.0, "s", 0),       # D0 = 0, D1 = 1: Y falls with S
               (600.0, "d1", 0),      # D1 unselected: Y stays low
               (700.0, "d1", 1),      # D1 unselected: Y stays low
               (800.0, "s", 1),       # D0 = 0, D1 = 1: Y rises with S
               (900.0, "d1", 0),      # D1 selected: Y falls
               (1000.0, "d0", 1),     # D0 unselected: Y stays low
               (1100.0, "s", 0),      # D0 = 1, D1 = 0: Y rises as S falls
               (1200.0, "d0", 0))     # D0 selected: Y falls
MAIN_TSTOP_PS = 1300.0
MAIN_POWER_WINDOW_PS = (100.0, 1300.0)    # from the first event to the end
MAIN_STATIC_WINDOW_PS = (20.0, 90.0)      # before the first event
EDGE_GROUPS = ("d0_y", "d1_y", "s_y_follow", "s_y_invert")
S_GROUPS = ("s_y_follow", "s_y_invert")

# the bias mirrors of a copy (module docstring): name -> {cell: instances on it}
MIRRORS = ("", "2")


def tail_groups() -> dict[str, dict[str, int]]:
    return {"": {CELL: 1, DRIVER: 1 + timing.fanout(), SHIFT: 1}, "2": {DRIVER: 2}}


# the kit's nearest cell
KIT_CELL = "sg13g2_mux2_1"
KIT_ARCS = {"d0_y": ("A0", "X"), "d1_y": ("A1", "X"), "s_y": ("S", "X")}
KIT_POWER_ARC = ("S", "X")
PATH_NAMES = {"d0_y": ("D0-to-Y", "A0->X"), "d1_y": ("D1-to-Y", "A1->X"), "s_y": ("S-to-Y", "S->X")}

RUNS_PER_POINT = 2


def hold_level_mv() -> float:
    """The least Y - YN (signed towards Y) with which the output holds its
    value while the unselected input moves: half level_mv() (module docstring)."""
    return timing.level_mv() / 2


# ------------------------------------------------------------------ the function

def mux_states(events=MAIN_EVENTS, initial=MAIN_INITIAL) -> list[dict]:
    """The multiplexer's function over the events: for each, the inputs after
    it, Y before and after, and what the event is: 'd0_y' / 'd1_y' (the
    selected input moves), 'unselected' (the other input moves),
    's_y_follow' (S moves with D1 = 1, D0 = 0: Y follows S) or
    's_y_invert' (S moves with D1 = 0, D0 = 1). An S edge with D0 = D1 is
    not an event of this experiment."""
    if set(initial) != set(INPUTS) or any(v not in (0, 1) for v in initial.values()):
        raise EtileError(f"initial state {initial} does not give each of {', '.join(INPUTS)} 0 or 1")
    v = dict(initial)
    y = v["d1"] if v["s"] else v["d0"]
    out = []
    for t, what, val in events:
        if what not in INPUTS or val not in (0, 1):
            raise EtileError(f"event {(t, what, val)} is not (time, one of {', '.join(INPUTS)}, 0 or 1)")
        if v[what] == val:
            raise EtileError(f"event at {t:g} ps sets {what} to {val}, the value it has")
        y0 = y
        v[what] = val
        y = v["d1"] if v["s"] else v["d0"]
        if what == "s":
            if v["d0"] == v["d1"]:
                raise EtileError(f"event at {t:g} ps: S moves with D0 = D1 = {v['d0']}, not an event of this experiment")
            kind = "s_y_follow" if y == v["s"] else "s_y_invert"
        else:
            kind = f"{what}_y" if (what == "d1") == bool(v["s"]) else "unselected"
        out.append({"t": t, "what": what, "value": val, **v, "y_before": y0, "y": y, "kind": kind})
    return out


# ------------------------------------------------------------------ the deck

def copy_lines(parts: timing.Parts, k: int, c: sim.Corner, srcs: dict[str, tuple[str, str]]) -> str:
    """One copy of the circuit (module docstring), its nodes suffixed _k;
    srcs: each input's source value texts (true leg, complement)."""
    for m, group in tail_groups().items():
        try:
            stream.count_tails(group, BIAS)
        except EtileError as e:
            raise EtileError(f"timing of {CELL}, bias mirror '{m}': {e}") from e
    r = sim.rails(c)
    s = f"_{k}"
    bsrc, bias = timing.bias_lines(parts, k, r, MIRRORS)
    lines = "\n".join([f"* copy {k}", *timing.source_lines(k, [(x.upper(), x, srcs[x]) for x in INPUTS]), *bsrc, ""])
    lines += bias
    vb, vb2 = f"vb{s}", f"vb2{s}"
    for x in ("d0", "d1"):
        lines += timing.driver_line(parts, f"X{x.upper()}B{k}", DRIVER, (f"src{x}{s}", f"src{x}n{s}"),
                                    (f"{x}{s}", f"{x}n{s}"), vb2, f"{x.upper()} driver")
    lines += timing.driver_line(parts, f"XSB{k}", DRIVER, (f"srcs{s}", f"srcsn{s}"), (f"s2{s}", f"sn2{s}"), vb,
                                "S driver")
    lines += timing.driver_line(parts, f"XSS{k}", SHIFT, (f"s2{s}", f"sn2{s}"), (f"s{s}", f"sn{s}"), vb, "S shifter")
    text, rails = timing.own_rails(r, s)
    lines += text
    lines += parts.inst(f"XMUX{k}", CELL, dict(rails, **{n: f"{n}{s}" for n in NODES}), "multiplexer")
    return lines + timing.load_lines(parts, k, (f"y{s}", f"yn{s}"), vb)


def parts(netlists: dict[str, Path | None]) -> timing.Parts:
    return timing.Parts(netlists, ((CELL, "t_mux"), (DRIVER, "t_buf"), (SHIFT, "t_shift")), PINS)


def main_deck(p: timing.Parts, c: sim.Corner, events=MAIN_EVENTS, initial=MAIN_INITIAL,
              tstop: float = MAIN_TSTOP_PS) -> str:
    srcs = {x: timing.sources(c, [(t, v) for t, what, v in events if what == x], initial[x]) for x in INPUTS}
    return timing.deck(p, c, f"{CELL} timing main run", [copy_lines(p, 0, c, srcs)], COLS, tstop)


# ------------------------------------------------------------------ measuring

def path_figures(per: dict[int, dict]) -> dict:
    """A group's figures (etile.timing.group_figures, legs Y and YN) and its stage delay."""
    g = timing.group_figures(per, LEGS)
    g["stage_delay_ps"] = stage.stage_delay(g["diff"]["rise_delay_ps"], g["diff"]["fall_delay_ps"])
    return g


def s_path(follow: dict, invert: dict) -> dict:
    """The S-to-Y path over both data settings (module docstring)."""
    rise = (follow["diff"]["rise_delay_ps"] + invert["diff"]["rise_delay_ps"]) / 2
    fall = (follow["diff"]["fall_delay_ps"] + invert["diff"]["fall_delay_ps"]) / 2
    diffs = [g["diff"][k] for g in (follow, invert) for k in ("rise_delay_ps", "fall_delay_ps")]
    return {"rise_delay_ps": rise, "fall_delay_ps": fall, "stage_delay_ps": stage.stage_delay(rise, fall),
            "worst": {"diff_delay_ps_max": max(diffs), "diff_delay_ps_min": min(diffs),
                      "leg_delay_ps_max": max(follow["worst"]["leg_delay_ps_max"], invert["worst"]["leg_delay_ps_max"]),
                      "leg_delay_ps_min": min(follow["worst"]["leg_delay_ps_min"], invert["worst"]["leg_delay_ps_min"])}}


def measure_main(t: list[float], w: dict, r: dict, swing_mv: float, events=MAIN_EVENTS,
                 tstop: float = MAIN_TSTOP_PS) -> dict:
    """The main run's figures (module docstring) from its waveforms (copy 0)."""
    if t[-1] < tstop - 1:
        raise ReportError(f"main run waveform ends at {t[-1]:.1f} ps, before {tstop:g} ps")
    lost = [c for c in timing.copy_cols(0, NODES) if c not in w]
    if lost:
        raise ReportError(f"main run waveform: no column {', '.join(lost)}")
    states = mux_states(events)
    dy = [a - b for a, b in zip(w["v(y_0)"], w["v(yn_0)"])]
    groups: dict[str, dict[int, dict]] = {g: {} for g in EDGE_GROUPS}
    quiet, ends = math.inf, []
    for s, (t_src, t_next) in zip(states, timing.event_windows(events, tstop)):
        what = f"event at {t_src:g} ps ({s['what'].upper()} to {s['value']})"
        ends.append(timing.check_end(t, dy, t_next, s["y"], swing_mv, what, "multiplexer's function", "Y"))
        direction = 1 if s["value"] else -1
        if s["kind"] == "unselected":
            timing.input_crossing(t, w, 0, s["what"], direction, t_src, t_next, what)
            least = timing.least_signed(t, dy, s["y"], t_src, t_next)
            if not least > swing_mv / 2:
                raise ReportError(f"{what}: the unselected {s['what'].upper()} moves and Y - YN comes to "
                                  f"{least:.1f} mV on Y = {s['y']}'s side; the multiplexer's function holds Y "
                                  f"there, above {swing_mv / 2:g} mV")
            quiet = min(quiet, least)
            continue
        y_dir = 1 if s["y"] else -1
        inp = s["what"]
        timing.add_edge(groups[s["kind"]], y_dir, s["kind"], what,
                        lambda: timing.edge_timing(t, w, 0, inp, direction, y_dir, t_src, t_next, what, LEGS), "Y")
    if not math.isfinite(quiet):
        raise ReportError("the main run has no edge of the unselected data input")
    out = {g: path_figures(groups[g]) for g in EDGE_GROUPS}
    out["s_y"] = s_path(out["s_y_follow"], out["s_y_invert"])
    out.update(unselected_swing_min_mv=quiet, end_min_mv=min(ends), edges=timing.edges_by_dir(groups, "y"))
    return out


# ------------------------------------------------------------------ one netlist, one corner

def one(netlists: dict[str, Path | None], corner: str, tag: str) -> dict:
    """The main run and ecl_buf's input capacitance on one set of netlists at one corner."""
    m, run = timing.main_point(tag, corner, main_deck(parts(netlists), sim.corner(corner)), COLS, measure_main,
                               MAIN_POWER_WINDOW_PS, MAIN_STATIC_WINDOW_PS)
    cin = timing.driver_cin(netlists, corner, tag)
    return {"corner": corner, "main": m, "cin": cin, "runs": [str(run), str(cin["run"])]}


FIGURE_KEYS = EDGE_GROUPS + ("s_y", "power", "unselected_swing_min_mv")


def figures(res: dict, which: str) -> dict:
    """The figure set compared between netlists: {corner: {...}}."""
    return {c: {k: f["main"][k] for k in FIGURE_KEYS} for c, f in res["results"][which].items()}


def compare(fa: dict, fb: dict) -> list[tuple[str, float, float, bool]]:
    """Extracted figures fa against schematic fb (module docstring)."""
    return sim.compare(fa, fb) + timing.leg_order(fa, fb, LEGS)


def conditions() -> dict:
    return {"main_events": [list(e) for e in MAIN_EVENTS], "main_initial": MAIN_INITIAL,
            "main_tstop_ps": MAIN_TSTOP_PS, "power_window_ps": list(MAIN_POWER_WINDOW_PS),
            "static_window_ps": list(MAIN_STATIC_WINDOW_PS), "edge_10_90_ps": timing._sdc("input_transition_ps"),
            "ramp_ps": timing.ramp_ps(), "fanout": timing.fanout(), "level_mv": timing.level_mv(),
            "hold_level_mv": hold_level_mv(), "tstep_ps": sim.TSTEP_PS, "tmax_ps": sim.TMAX_PS, "bias_mirrors": tail_groups(), "kit_cell": KIT_CELL,
            "kit_arcs": {k: "->".join(a) for k, a in KIT_ARCS.items()}, "kit_liberty": dict(timing.KIT_LIBERTY),
            "toggle_ghz": timing.TOGGLE_GHZ, "runs_per_point_max": RUNS_PER_POINT}


# ------------------------------------------------------------------ the kit

def ours_paths(m: dict) -> dict:
    """Our three paths' rise, fall and stage delay (the difference's)."""
    out = {}
    for k in KIT_ARCS:
        d = m[k] if k == "s_y" else m[k]["diff"]
        out[k] = {"rise_delay_ps": d["rise_delay_ps"], "fall_delay_ps": d["fall_delay_ps"],
                  "delay_ps": stage.stage_delay(d["rise_delay_ps"], d["fall_delay_ps"])}
    return out


def kit_paths(lib, slew_ps: float, load_ff: float) -> dict:
    return {k: timing.kit_delay(lib, KIT_CELL, arc, slew_ps, load_ff) for k, arc in KIT_ARCS.items()}


def worst_path(paths: dict) -> str:
    """The path with the greatest stage delay."""
    return max(paths, key=lambda k: paths[k]["delay_ps"])


def kit_compare(res: dict, which: str, corner: str, lib_path: Path | None = None, kit_lef: Path | None = None,
                size: tuple[float, float, str] | None = None) -> dict:
    """fig.kit_compare's row at one corner: the multiplexer (netlist `which`) beside KIT_CELL (module docstring)."""
    out, f = timing.kit_base(res, which, corner, CELL, KIT_CELL, lib_path, kit_lef, size)
    m, cin, load = f["main"], f["cin"], out["load_ff"]
    p = m["power"]
    paths = ours_paths(m)
    wp = worst_path(paths)
    out["ours"].update(paths=paths, worst_path=wp, delay_ps=paths[wp]["delay_ps"], power_mw=p["p_cell_mw"],
                       static_power_mw=p["p_static_mw"], i_vt_sunk_ma=p["i_vt_sunk_ma"],
                       pdp_fj=p["p_cell_mw"] * paths[wp]["delay_ps"])
    lib = stage.read_liberty(Path(out["liberty"]))
    out.update(timing.kit_slew(lib, KIT_CELL, KIT_POWER_ARC, out["slew_ps"]))
    ks = out["kit_slew_ps"]
    try:
        kp = kit_paths(lib, ks, load)
        pw = timing.kit_power(lib, KIT_CELL, KIT_POWER_ARC, ks, load, timing.TOGGLE_GHZ, "x", 2, (("s", "S", 2),))
        kw = worst_path(kp)
        out["kit"].update(cell=KIT_CELL, slew_ps=ks, load_ff=load, paths=kp, worst_path=kw,
                          delay_ps=kp[kw]["delay_ps"], **pw, pdp_fj=pw["power_mw"] * kp[kw]["delay_ps"])
        out["kit_one_input"] = {"load_ff": cin["c_in_ff"], "paths": kit_paths(lib, ks, cin["c_in_ff"])}
    except ReportError as e:
        out["error"] = f"{KIT_CELL} at input transition {ks:g} ps, load {load:.3f} fF: {e}"
    return out


def _delays(d: dict) -> str:
    return f"{_f(d['rise_delay_ps'])} / {_f(d['fall_delay_ps'])} / {_f(d['delay_ps'])}"


def _kit_rows(kc: dict, o: dict, k: dict) -> list[str]:
    names = [f"{PATH_NAMES[p][0]} / {PATH_NAMES[p][1]} rise / fall / mean (ps)" for p in KIT_ARCS]
    L = ["", f"| cell | area (um2) | W x H (um) | {' | '.join(names)} | power (mW) | power-delay product (fJ) |",
         "|---|---|---|" + "---|" * len(names) + "---|---|",
         timing.ours_row_start(kc, o) + " | ".join(_delays(o["paths"][p]) for p in KIT_ARCS)
         + f" | {timing.ours_power_cells(o)}"]
    if "paths" in k:
        L.append(f"| {kc['kit_cell']} (Liberty) | {timing.size_cells(k)} "
                 + " | ".join(_delays(k["paths"][p]) for p in KIT_ARCS) + f" | {timing.kit_power_cells(k)}")
        L += ["", f"Power-delay product: power x the greatest stage delay ({PATH_NAMES[o['worst_path']][0]} ours, "
              f"{PATH_NAMES[k['worst_path']][1]} the kit's). The kit's power: S a square wave at {kc['toggle_ghz']:g} "
              "GHz, A0 and A1 held at different values (X rises and falls once a period)."]
    else:
        L.append(timing.not_looked_up_row(kc, k, len(names) + 1))
    one_in = kc.get("kit_one_input")
    if one_in:
        L += ["", f"{kc['kit_cell']} at one ecl_buf input ({one_in['load_ff']:.3f} fF): "
              + "; ".join(f"{PATH_NAMES[p][1]} {_delays(one_in['paths'][p])} ps" for p in KIT_ARCS) + "."]
    return L


def kit_table(kc: dict) -> str:
    return timing.kit_table_frame(kc, "; the multiplexer's delays are its own, where it sees the library's own edges.",
                                  "S->X", _kit_rows)


# ------------------------------------------------------------------ judging and the report

def judge_figures(where: str, f: dict) -> list[str]:
    """Every figure of one point there and finite; every delay positive; the
    unselected least Y - YN above hold_level_mv()."""
    m = timing.main_figures(f)
    if m is None:
        return [f"{where}: no main-run figures"]
    paths = timing.group_paths(EDGE_GROUPS, LEGS) + [(g, "stage_delay_ps") for g in EDGE_GROUPS]
    paths += [("s_y", k) for k in ("rise_delay_ps", "fall_delay_ps", "stage_delay_ps")]
    paths += [("s_y", "worst", k) for k in ("diff_delay_ps_max", "diff_delay_ps_min", "leg_delay_ps_max",
                                             "leg_delay_ps_min")]
    probs = timing.positive(where, m, paths + [("power", k) for k in timing.POWER_KEYS])
    v, level = m.get("unselected_swing_min_mv"), hold_level_mv()
    if not (timing._num(v) and v > level):
        probs.append(f"{where}: unselected_swing_min_mv is {v!r}, not a finite number above {level:g} mV")
    return probs


GROUP_NAMES = {"d0_y": "D0-to-Y (S low)", "d1_y": "D1-to-Y (S high)",
               "s_y_follow": "S-to-Y, D1 = 1, D0 = 0 (Y with S)", "s_y_invert": "S-to-Y, D1 = 0, D0 = 1 (Y against S)"}


def tables(res: dict) -> list[str]:
    L = ["| netlist | corner | path | Y - YN rise / fall (ps) | Y rise / fall (ps) | YN rise / fall (ps) | "
         "worst Y - YN (ps) | worst leg (ps) | least leg (ps) | stage delay (ps) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    L2 = ["| netlist | corner | least Y - YN while the unselected input moves (mV) | " + timing.POWER_HEAD,
          "|---|---|---|---|---|---|---|---|"]
    for w, c, f in timing.points(res):
        if not f:
            L.append(f"| {w} | {c} | no result ||||||||")
            continue
        m = f["main"]
        for g, name in GROUP_NAMES.items():
            L.append(f"| {w} | {c} | {name} | {timing.group_cells(m[g], LEGS)} {_f(m[g]['stage_delay_ps'])} |")
        x = m["s_y"]
        L.append(f"| {w} | {c} | S-to-Y (both; means) | {_f(x['rise_delay_ps'])} / {_f(x['fall_delay_ps'])} | - | - | "
                 f"{_f(x['worst']['diff_delay_ps_max'])} | {_f(x['worst']['leg_delay_ps_max'])} | "
                 f"{_f(x['worst']['leg_delay_ps_min'])} | {_f(x['stage_delay_ps'])} |")
        L2.append(f"| {w} | {c} | {_f(m['unselected_swing_min_mv'], '.1f')} | {timing.power_cells(f)}")
    return L + [""] + L2 + timing.kit_tables(res, kit_table)


def markdown(res: dict, command: str, commit: str, probs: list[str]) -> str:
    c = res["conditions"]
    intro = (f"D0, D1 and S from ideal differential sources at the stated L2 levels ({c['edge_10_90_ps']:g} ps "
             "10-90 % edges), each through an ecl_buf (S then through an ecl_shift to L3); Y/YN into "
             f"{c['fanout']} ecl_buf inputs; two bias_mirror schematics on VB (the copy's ten tails, more than "
             "the nine one feeds). Delays at the multiplexer's pins: from the input difference's zero crossing "
             "to Y - YN's zero crossing and to each leg's own 50 % crossing (a leg's 'rise' is that leg rising); "
             "stage delay: the mean of the difference's rise and fall. Y = D1 while S is high, D0 while S is "
             f"low: at the end of every event Y - YN is on the function's side by at least {c['level_mv']:g} mV "
             "(half the stated differential swing), and while the unselected input moves it stays above "
             f"{c['hold_level_mv']:g} mV on that side throughout (its least beside; between the two a dip is "
             "reported, not gated). Power: VCC x the mean current from the multiplexer's own VCC source over the run's "
             "pattern (the specification's definitions.power; the current sunk into VT not credited back). "
             "See cells/ecl_mux2/ecl_mux2_timing.py.")
    return timing.report(res, command, commit, probs, intro, tables(res), MISS_PREFIX)
