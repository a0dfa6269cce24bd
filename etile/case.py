"""A latch's case from ideal sources: its stimulus and expected bits, run on its netlist.

A case folder (tests/fixtures/c-dlatch-swing/, copied byte for byte from the
project's shared case of that name) holds, for each corner of CORNERS,
stimulus_<corner>.pwl (one line per pin: the pin's name, then time_ps:volts
points, piecewise linear, the first at 0 ps; '#' starts a comment line) and
expected.txt (one line 'bits b0 b1 ...'; '#' lines are comments). This
module runs such a case on a clocked cell of kind latch (its bench's
bit-stream section names the pins: INPUT, INPUT_N, CLOCK, CLOCK_N, OUTPUT,
OUTPUT_N, TRANSPARENT, FANOUT_CELL, BIAS):

  reading  read_pwl(), read_expected(), case_timing(), load_case(). The
           stimulus must drive exactly the four input pins; each pin takes
           only the stated levels of what drives it in the library (the data
           pins the cell's own stated levels, its bench's input_levels; the
           clock pins the stated output levels of its CLOCK_DRIVER, that
           bench's STATED_LEVELS_V), each at both levels, within LEVEL_TOL_V;
           each pin's complement is the mirror image of its true leg at every
           point. The clock (CLOCK - CLOCK_N, transparent where TRANSPARENT
           says) runs one period per bit (UI): transparent from a quarter to
           three quarters of each bit, as the project's bit stream clocks a
           latch (etile/stream.py: clock_windows), so the bits start at
           lead = the first transparent edge - UI/4; every data edge lies on
           that grid, and data bit k (INPUT's level at the centre of bit k)
           is expected bit k. Any of these not holding is an error naming
           the file (and line).
  running  run(): ngspice on the cell's netlist (instance X1, with the
           bench's sense sources), the ideal sources on its input pins, each
           output leg into sdc.max_fanout FANOUT_CELL inputs (OUTPUT on a
           load's first input, OUTPUT_N on its complement), BIAS's
           hand-written schematic on VB (its own VCC source), VCC and VT at
           the corner's rails; one thread, to lead + (bits + 1) UI.
  measuring the output as the project's bit stream measures it
           (stream.measure_output: sampled at the centre of each output bit,
           found from Q - QN's own zero crossings), judged as the stream
           judges (stream.judge_output: the bits, |Q - QN| at least half the
           stated differential swing, each leg's swing 2 (v - mid) at least
           the stated swing, mid the middle of the stated levels), and
           stream.judge_clock at the pins (every output crossing in a
           transparent phase, every data crossing in an opaque one).
           Reported beside (not judged), over the run from the first
           transparent edge's ramp: the tail's least VCE and its least and
           greatest collector current (the bench's roles qt and sense
           i_tail), and, for every clock period over which the output holds
           its bit (bit k equal to bit k+1), the movement of each leg
           between the two samples: the greatest such peak-to-peak movement
           of the leg that is low and of the leg that is high
           (held_movement()).
  verdict  'fails' as the stream names them ('bits', 'swing_diff',
           'swing_<pin>', 'clock_phase', 'data_in_opaque'); a swing that
           misses stays in as a listed miss, miss.case.<case>.<corner>.<what>
           (listed_misses); a miss of the function (FUNCTION_FAILS) is never
           listed. The same case on the hand-written schematics is the
           independent simulation: figures() of the two runs are compared
           by sim.compare, a difference past its tolerance being a listed
           miss miss.case.<case>.compare.<corner>.<figure> (compare_rows).

    python -m etile.case <cell> <case folder> [--schematic] [--netlist F]

writes build/case-<case>-result/case.json and case.md and exits 1 on a miss
that is not listed (README, "ecl_dlatch's model, bit stream and timing").
"""
from __future__ import annotations

import json
import math
import sys
import time
from pathlib import Path

from . import EtileError, ReportError, cells_root, rundir, sim, spec, stream

CORNERS = stream.CORNERS
LEVEL_TOL_V = 0.0005          # a stimulus level within this of a stated level
GRID_TOL_PS = 0.01            # an edge within this of the bit grid
FUNCTION_FAILS = ("not_evaluated", "bits", "clock_phase", "data_in_opaque")


# ------------------------------------------------------------------ reading

def read_pwl(path: Path, pins: tuple[str, ...]) -> dict[str, list[tuple[float, float]]]:
    """{pin: [(ps, V), ...]} of a stimulus file: exactly the pins named, each
    once, its points finite, the first at 0 ps, the times strictly rising."""
    path = Path(path)
    if not path.is_file():
        raise EtileError(f"case stimulus not found: {path}")
    out: dict[str, list[tuple[float, float]]] = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        name, *pts = s.split()
        if name not in pins:
            raise EtileError(f"{path}, line {n}: pin {name!r} is not one of {list(pins)}")
        if name in out:
            raise EtileError(f"{path}, line {n}: pin {name} given twice")
        if len(pts) < 2:
            raise EtileError(f"{path}, line {n}: pin {name} has fewer than two points")
        wave = []
        for p in pts:
            a, sep, b = p.partition(":")
            try:
                t, v = float(a), float(b)
            except ValueError:
                t = v = math.nan
            if not sep or not (math.isfinite(t) and math.isfinite(v)):
                raise EtileError(f"{path}, line {n}: point {p!r} of pin {name} is not time_ps:volts")
            if wave and t <= wave[-1][0]:
                raise EtileError(f"{path}, line {n}: pin {name}: time {t:g} ps does not follow {wave[-1][0]:g} ps")
            wave.append((t, v))
        if wave[0][0] != 0.0:
            raise EtileError(f"{path}, line {n}: pin {name} starts at {wave[0][0]:g} ps, not 0")
        out[name] = wave
    lost = [p for p in pins if p not in out]
    if lost:
        raise EtileError(f"{path}: no line for pin(s) {lost}")
    return out


def read_expected(path: Path) -> list[int]:
    """The expected output bits: one line 'bits b0 b1 ...' of 0s and 1s."""
    path = Path(path)
    if not path.is_file():
        raise EtileError(f"case's expected bits not found: {path}")
    found = None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        word, *rest = s.split()
        if word != "bits" or found is not None:
            raise EtileError(f"{path}, line {n}: not one 'bits ...' line: {s[:60]!r}")
        if not rest or any(b not in ("0", "1") for b in rest):
            raise EtileError(f"{path}, line {n}: the bits must be 0s and 1s: {s[:60]!r}")
        found = [int(b) for b in rest]
    if found is None:
        raise EtileError(f"{path}: no 'bits' line")
    return found


def value_at(wave: list[tuple[float, float]], t: float) -> float:
    """A piecewise-linear waveform's value at t (its last value after its last point)."""
    t = min(max(t, wave[0][0]), wave[-1][0])
    return sim._interp([p[0] for p in wave], [p[1] for p in wave], t)


def crossings(wave: list[tuple[float, float]], level: float) -> list[tuple[float, int]]:
    """(time, +1 rising / -1 falling) where a piecewise-linear waveform crosses level."""
    out = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return out


def _levels(path: Path, pin: str, wave, lo: float, hi: float, what: str) -> None:
    vals = {v for _, v in wave}
    off = sorted(v for v in vals if min(abs(v - lo), abs(v - hi)) > LEVEL_TOL_V)
    if off:
        raise EtileError(f"{path}: pin {pin} takes {off[0]:g} V, not {what} ({lo:g} / {hi:g} V)")
    for lvl in (lo, hi):
        if not any(abs(v - lvl) <= LEVEL_TOL_V for v in vals):
            raise EtileError(f"{path}: pin {pin} never takes {lvl:g} V ({what})")


def _complement(path: Path, a: str, an: str, wa, wan, lo: float, hi: float) -> None:
    for t, _ in sorted(set(wa) | set(wan)):
        if abs(value_at(wa, t) + value_at(wan, t) - (lo + hi)) > 2 * LEVEL_TOL_V:
            raise EtileError(f"{path}: pin {an} is not the complement of {a} at {t:g} ps")


def clock_levels(bench, corner_name: str) -> tuple[float, float]:
    """(low, high) stated at the clock pins: the CLOCK_DRIVER's stated output levels."""
    ck = stream.clocking(bench)
    drv = sim.load_bench(ck["clock_driver"])
    levels = getattr(drv, "STATED_LEVELS_V", None)
    if not isinstance(levels, dict) or corner_name not in levels:
        raise EtileError(f"bench of {ck['clock_driver']} states no output levels (STATED_LEVELS_V) at "
                         f"{corner_name}: the clock pins of {bench.CELL} have no stated level")
    return tuple(levels[corner_name])


def case_timing(bench, path: Path, stim: dict, bits: list[int], corner_name: str) -> dict:
    """The bit grid of one corner's stimulus (see the module's 'reading'):
    {'ui_ps', 'lead_ps', 'data_edges' (as sim.pwl_pattern gives them: (50 %
    time, direction, ramp start)), 'levels_v', 'clock_levels_v'}."""
    ck = stream.clocking(bench)
    if ck is None or ck["kind"] != "latch":
        raise EtileError(f"{bench.CELL} is not a latch (its bench's bit-stream section): no latch case for it")
    a, an, _, _ = stream.pins(bench)
    k, kn = ck["clock"]
    c = sim.corner(corner_name)
    lo, hi = sim.levels(bench, sim.rails(c), c)
    klo, khi = clock_levels(bench, corner_name)
    for pin, (l_, h_, what) in ((a, (lo, hi, "the stated data levels")), (an, (lo, hi, "the stated data levels")),
                                (k, (klo, khi, "the stated clock levels")), (kn, (klo, khi, "the stated clock levels"))):
        _levels(path, pin, stim[pin], l_, h_, what)
    _complement(path, a, an, stim[a], stim[an], lo, hi)
    _complement(path, k, kn, stim[k], stim[kn], klo, khi)
    sense = 1 if ck["transparent_high"] else -1
    xs = crossings(stim[k], (klo + khi) / 2)
    opens = [t for t, d in xs if d == sense]
    closes = [t for t, d in xs if d == -sense]
    if len(opens) < 2:
        raise EtileError(f"{path}: the clock opens the latch {len(opens)} times: no clock period")
    ui = (opens[-1] - opens[0]) / (len(opens) - 1)
    for j, t in enumerate(opens):
        if abs(t - (opens[0] + j * ui)) > GRID_TOL_PS:
            raise EtileError(f"{path}: the clock's transparent edge {j} at {t:g} ps is off its period {ui:g} ps")
    for t in closes:
        if all(abs(t - o - ui / 2) > GRID_TOL_PS for o in opens):
            raise EtileError(f"{path}: the clock's opaque edge at {t:g} ps is not half a period after a "
                             "transparent one (transparent from a quarter to three quarters of each bit)")
    lead = opens[0] - ui / 4
    edges = []
    for t, d in crossings(stim[a], (lo + hi) / 2):
        j = (t - lead) / ui
        if abs(j - round(j)) * ui > GRID_TOL_PS or round(j) < 1:
            raise EtileError(f"{path}: data edge at {t:g} ps is not on the bit grid {lead:g} + k x {ui:g} ps")
        seg = next((p, q) for p, q in zip(stim[a], stim[a][1:]) if p[0] <= t <= q[0])
        edges.append((t, d, seg[0][0]))
    data = [1 if value_at(stim[a], lead + (j + 0.5) * ui) > (lo + hi) / 2 else 0 for j in range(len(bits))]
    if data != bits:
        j = next(i for i, (x, y) in enumerate(zip(data, bits)) if x != y)
        raise EtileError(f"{path}: data bit {j} of pin {a} is {data[j]}, the expected bit {bits[j]}")
    if lead + len(bits) * ui > max(t for t, _ in stim[a]) + ui + GRID_TOL_PS:
        raise EtileError(f"{path}: pin {a} ends before its {len(bits)} bits")
    if sum(1 for t in closes if t > lead) < len(bits):
        raise EtileError(f"{path}: the clock closes fewer times than the {len(bits)} bits it must hold")
    if not edges:
        raise EtileError(f"{path}: pin {a} never changes: no output crossing to sample from")
    return {"ui_ps": ui, "lead_ps": lead, "data_edges": edges, "levels_v": [lo, hi],
            "clock_levels_v": [klo, khi], "rate_gbps": 1000.0 / ui}


def load_case(cell: str, folder: Path, corners=CORNERS) -> dict:
    """A case folder read and checked for a cell (the module's 'reading')."""
    folder = Path(folder)
    if not folder.is_dir():
        raise EtileError(f"case folder not found: {folder}")
    bench = sim.load_bench(cell)
    ck = stream.clocking(bench)
    if ck is None or ck["kind"] != "latch":
        raise EtileError(f"{cell} is not a latch (its bench's bit-stream section): no latch case for it")
    a, an, _, _ = stream.pins(bench)
    pins = (a, an) + tuple(ck["clock"])
    bits = read_expected(folder / "expected.txt")
    out = {"name": folder.name, "folder": str(folder), "cell": cell, "bits": bits, "corners": {}}
    for cname in corners:
        path = folder / f"stimulus_{cname}.pwl"
        stim = read_pwl(path, pins)
        out["corners"][cname] = {"stimulus": stim, "file": str(path),
                                 **case_timing(bench, path, stim, bits, cname)}
    return out


# ------------------------------------------------------------------ measuring

def held_movement(t_ps: list[float], v_p: list[float], v_n: list[float], bits: list[int],
                  sample_ps: list[float]) -> dict:
    """Over each clock period in which the output holds its bit (bit k equal
    to bit k+1, between the samples of the two), each leg's peak-to-peak
    movement; the greatest of the leg that is low there and of the leg that
    is high, in mV, and the bit k of each ('held_low_swing_pp_mv',
    'held_low_bit', 'held_high_swing_pp_mv', 'held_high_bit'). No such
    period is an error."""
    if not (len(t_ps) == len(v_p) == len(v_n)) or len(bits) != len(sample_ps):
        raise ReportError("held movement: waveform columns or samples of unequal length")
    best = {"low": (-math.inf, -1), "high": (-math.inf, -1)}
    for k in range(len(bits) - 1):
        if bits[k] != bits[k + 1]:
            continue
        t0, t1 = sample_ps[k], sample_ps[k + 1]
        idx = [i for i, t in enumerate(t_ps) if t0 <= t <= t1]
        if len(idx) < 2:
            raise ReportError(f"held movement: fewer than two time points between samples {k} and {k + 1}")
        for leg, wave in (("p", v_p), ("n", v_n)):
            seg = [sim._interp(t_ps, wave, t0)] + [wave[i] for i in idx] + [sim._interp(t_ps, wave, t1)]
            pp = (max(seg) - min(seg)) * 1e3
            high = (bits[k] == 1) == (leg == "p")
            key = "high" if high else "low"
            if pp > best[key][0]:
                best[key] = (pp, k)
    if best["low"][1] < 0:
        raise ReportError("held movement: the output never holds a bit over a clock period")
    return {"held_low_swing_pp_mv": best["low"][0], "held_low_bit": best["low"][1],
            "held_high_swing_pp_mv": best["high"][0], "held_high_bit": best["high"][1]}


def run(cell: str, netlist_file: Path, case: dict, corner_name: str, fanout_netlist: Path,
        tag: str = "case") -> dict:
    """One corner of a case on netlist_file (the module's 'running',
    'measuring' and 'verdict'); a run that ngspice or the measurement cannot
    complete is a row with fails ['not_evaluated'] saying why."""
    bench = sim.load_bench(cell)
    ck = stream.clocking(bench)
    a, an, y, yn = stream.pins(bench)
    k, kn = ck["clock"]
    cc = case["corners"][corner_name]
    bits = case["bits"]
    row = {"case": case["name"], "cell": cell, "corner": corner_name, "rate_gbps": cc["rate_gbps"],
           "n_bits": len(bits), "netlist": str(netlist_file), "fanout_netlist": str(fanout_netlist)}
    try:
        row.update(_simulate(bench, ck, (a, an, y, yn, k, kn), Path(netlist_file), cc, bits, corner_name,
                             Path(fanout_netlist), tag))
    except ReportError as e:
        text = str(e).strip()
        row.update(ok=False, fails=["not_evaluated"], not_evaluated=text.splitlines()[0] if text else "error")
        return row
    return row


def _simulate(bench, ck, pins, netlist_file, cc, bits, corner_name, fanout_netlist, tag) -> dict:
    a, an, y, yn, k, kn = (p.lower() for p in pins)
    c = sim.corner(corner_name)
    r = sim.rails(c)
    fanout = int(spec.load()["sdc"]["max_fanout"])
    load_cell = ck["fanout_cell"]
    bias = getattr(bench, "BIAS", None)
    if not bias:
        raise EtileError(f"bench of {bench.CELL} names no BIAS cell for VB")
    n_tails = stream.count_tails({bench.CELL: 1, load_cell: fanout}, bias)   # one bias cell feeds them all
    conv = sim._converted(netlist_file, bench)
    nets = sim.top_nets(conv, bench.OUTPUT)
    pr = sim.Probe(conv, nets)
    load_text, load_ports = sim.library_subckt(load_cell, f"lib_{load_cell}", fanout_netlist)
    lp = [p.lower() for p in stream.pins(sim.load_bench(load_cell))]
    bias_text, bias_ports = sim.library_subckt(bias, f"lib_{bias}")
    base = {"vcc": "vcc", "vt": "vt", "vb": "vb", "vee": "0", "sub": "0"}
    src = "".join(f"V{p.upper()}S {nets[p]} 0 dc {cc['stimulus'][P][0][1]:.6g} "
                  f"pwl({sim.pwl_text(cc['stimulus'][P])})\n"
                  for p, P in ((a, pins[0]), (an, pins[1]), (k, pins[4]), (kn, pins[5])))
    loads = "".join(sim.instance_line(f"XL{j}", f"lib_{load_cell}", load_ports,
                                      {**base, lp[0]: nets[y], lp[1]: nets[yn], lp[2]: f"ly{j}", lp[3]: f"lyn{j}"},
                                      f"{bench.CELL}'s case (load {j})") for j in range(1, fanout + 1))
    loads += sim.instance_line("XBIAS", f"lib_{bias}", bias_ports,
                               {"vb": "vb", "vcc": "vcc_lib", "vt": "vt", "vee": "0", "sub": "0"},
                               f"{bench.CELL}'s case (bias)")
    lets = {"vce_qt": pr.vd("qt_c", "qt_e"), "i_tail": pr.cur("i_tail")}
    cols = [f"v({nets[p]})" for p in (a, an, k, kn, y, yn)] + list(lets)
    tstop = round(cc["lead_ps"] + (len(bits) + 1) * cc["ui_ps"], 1)
    deck = (sim._header(c, False, bench.CELL) + conv.text + load_text + bias_text
            + sim._rail_sources(r, conv, nets) + f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\n"
            + src + sim._instance(conv, nets) + loads
            + ".control\nset num_threads=1\n"
            + sim.tran_line(tstop)
            + "".join(f"let {n} = {e}\n" for n, e in lets.items())
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            + f"wrdata case.txt {' '.join(cols)}\n.endc\n.end\n")
    d = rundir.run_dir(f"{tag}-{corner_name}")
    t_start = time.monotonic()
    sim._run_ngspice(d, deck, "case", timeout=1800)
    w = sim.read_wrdata(d / "case.txt", cols)
    t_ps = [t * 1e12 for t in w["time"]]
    lo, hi = cc["levels_v"]
    for t50, dirn, _ in cc["data_edges"]:
        got = sim._crossing(t_ps, w[f"v({nets[a]})"], (lo + hi) / 2, dirn, t50 - 10, t50 + 10)
        if not abs(got - t50) < 0.5:
            raise ReportError(f"{d}: source on {pins[0]}: edge expected at {t50} ps, found {got}")
    vp, vn = w[f"v({nets[y]})"], w[f"v({nets[yn]})"]
    m = stream.measure_output(t_ps, vp, vn, cc["data_edges"], len(bits), cc["rate_gbps"], cc["lead_ps"])
    j = stream.judge_output(m, bits, bench.CELL, corner_name)
    vk = [p - q for p, q in zip(w[f"v({nets[k]})"], w[f"v({nets[kn]})"])]
    clock = stream.clock_phases(t_ps, vk if ck["transparent_high"] else [-x for x in vk])
    vin = [p - q for p, q in zip(w[f"v({nets[a]})"], w[f"v({nets[an]})"])]
    in_x = [x for x, _ in sim.zero_crossings(t_ps, vin, cc["data_edges"][0][2])]
    jc = stream.judge_clock(clock, m["crossings_ps"], in_x)
    t_from = cc["lead_ps"] + cc["ui_ps"] / 4 - sim.ramp_ps() / 2       # the first transparent edge's ramp
    ext = sim.tran_extremes(t_ps, {"vce_qt": w["vce_qt"], "i_tail": w["i_tail"]}, t_from)
    samples = [cc["lead_ps"] + (i + 0.5) * cc["ui_ps"] + m["phase_ps"] for i in range(len(bits))]
    held = held_movement(t_ps, vp, vn, bits, samples)
    fails = list(j["fails"]) + ([] if jc["ok_output"] else ["clock_phase"]) \
        + ([] if jc["ok_input"] else ["data_in_opaque"])
    return {**{kk: m[kk] for kk in stream.MEASURED}, **j, "clock": jc, "clock_period_ps": clock["period_ps"],
            "vce_qt_min": ext["vce_qt_min"], "vce_qt_max": ext["vce_qt_max"],
            "i_tail_min_ma": ext["i_tail_min"] * 1e3, "i_tail_max_ma": ext["i_tail_max"] * 1e3, **held,
            "sample_ps": samples, "fanout": fanout, "tails": n_tails, "run": str(d),
            "ngspice_s": round(time.monotonic() - t_start, 1), "fails": fails, "ok": not fails}


# ------------------------------------------------------------------ verdict

def miss_id(case_name: str, corner_name: str, what: str) -> str:
    """The unmet list's row for one 'fails' entry of a case at a corner that stays in."""
    return f"miss.case.{case_name}.{corner_name}.{what}"


def listed_misses(row: dict, listed: set[str]) -> list[str]:
    """What is wrong with a row against the unmet list: each fail that is a
    miss of the function (FUNCTION_FAILS, never listed) or not listed, and
    each listed miss of this case and corner that does not fail (the row
    must go). [] when the row passes or fails only as listed."""
    fails = row.get("fails")
    if fails is None:
        raise ReportError(f"case row {row.get('case')} {row.get('corner')} has no 'fails'")
    name, cname = row["case"], row["corner"]
    out = []
    for f in fails:
        m = miss_id(name, cname, f)
        if f in FUNCTION_FAILS:
            out.append(f"FAIL case {name} {cname}: {f}" + (f" ({row['not_evaluated']})" if f == "not_evaluated"
                                                           else "") + ": never a listed miss")
        elif m not in listed:
            out.append(f"FAIL case {name} {cname}: {f} fails and {m} is not on the unmet list")
    have = {miss_id(name, cname, f) for f in fails}
    prefix = miss_id(name, cname, "")
    out += [f"FAIL unmet row {m}: it does not fail, the row must go"
            for m in sorted(listed) if m.startswith(prefix) and m not in have]
    return out


FIGURES = (("least_abs_mv", "least_swing_mv"), ("legs.p.least_mv", "least_swing_p_mv"),
           ("legs.n.least_mv", "least_swing_n_mv"), ("latency_ps", "latency_delay_ps"),
           ("held_low_swing_pp_mv", "held_low_swing_pp_mv"), ("held_high_swing_pp_mv", "held_high_swing_pp_mv"),
           ("vce_qt_min", "vce_qt_min"), ("vce_qt_max", "vce_qt_max"),
           ("i_tail_min_ma", "i_tail_ma_min"), ("i_tail_max_ma", "i_tail_ma_max"))


def figures(row: dict) -> dict:
    """The figures of a row that sim.compare takes: {'case.<corner>': {...}}."""
    if "not_evaluated" in row:
        raise ReportError(f"case {row.get('case')} {row.get('corner')} not evaluated: {row['not_evaluated']}")
    out = {}
    for path, name in FIGURES:
        v = row
        for part in path.split("."):
            v = v.get(part) if isinstance(v, dict) else None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ReportError(f"case row {row.get('case')} {row.get('corner')} has no {path}")
        out[name] = float(v)
    return {f"case.{row['corner']}": out}


def compare_id(case_name: str, key: str) -> str:
    """miss.case.<case>.compare.<corner>.<figure> for a figures() key 'case.<corner>.<figure>'."""
    if not key.startswith("case."):
        raise ReportError(f"not a case figure: {key}")
    return f"miss.case.{case_name}.compare.{key[len('case.'):]}"


def compare_rows(extracted: dict, schematic: dict, listed: set[str]) -> tuple[bool, str]:
    """The extracted row's figures against the schematic row's (sim.compare):
    a difference passes only as a listed miss (compare_id); a listed row of
    the same corner whose figure agrees or does not exist fails (the row
    must go). Returns (ok, what was found)."""
    fe, fs = figures(extracted), figures(schematic)
    if list(fe) != list(fs) or extracted["case"] != schematic["case"]:
        raise ReportError(f"case rows of different cases or corners: {list(fe)} and {list(fs)}")
    return stream.compare_listed(fe, fs, lambda k: compare_id(extracted["case"], k), listed)


# ------------------------------------------------------------------ report and runner

def markdown(res: dict, command: str, commit: str) -> str:
    lines = [f"# Case {res['case']} on {res['cell']}", "",
             f"Run: `{command}` from the sources of commit {commit}, {res['date']} ({res['netlist_kind']}).", "",
             "| corner | rate (Gb/s) | bits | errors | least abs(Q - QN) (mV) at bit | least swing "
             f"{res['pins'][0]} (mV) at bit | least swing {res['pins'][1]} (mV) at bit | sample after the "
             "closing edge (ps) | held leg's greatest movement, low / high (mV p-p) | tail VCE least / greatest "
             "(V) | tail current least / greatest (mA) | fails | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res["rows"]:
        if "not_evaluated" in r:
            lines.append(stream.not_evaluated_row(r, 9))
            continue
        lg = r["legs"]
        after = r["phase_ps"] - res["ui_ps"][r["corner"]] / 4
        lines.append(
            f"| {r['corner']} | {r['rate_gbps']:g} | {r['n_bits']} | {r['errors']} | "
            f"{r['least_abs_mv']:.1f} at {r['least_bit']} | {lg['p']['least_mv']:.1f} at {lg['p']['least_bit']} | "
            f"{lg['n']['least_mv']:.1f} at {lg['n']['least_bit']} | {after:.2f} | "
            f"{r['held_low_swing_pp_mv']:.1f} / {r['held_high_swing_pp_mv']:.1f} | "
            f"{r['vce_qt_min']:.3f} / {r['vce_qt_max']:.3f} | {r['i_tail_min_ma']:.3f} / {r['i_tail_max_ma']:.3f} | "
            f"{', '.join(r['fails']) or '-'} | {'pass' if r['ok'] else 'FAIL'} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse
    from . import cell as cellmod
    from . import unmet
    ap = argparse.ArgumentParser(prog="python -m etile.case",
                                 description="a latch's case (ideal sources, expected bits) on its netlist")
    ap.add_argument("cell")
    ap.add_argument("case", help="the case folder (e.g. tests/fixtures/c-dlatch-swing)")
    ap.add_argument("--netlist", help="netlist of the cell (default: build the cell and use its extraction)")
    ap.add_argument("--schematic", action="store_true",
                    help="the cell and its loads from their hand-written schematics")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    spec.check_needed()
    if a.netlist and a.schematic:
        raise EtileError("--netlist and --schematic name the cell's netlist twice: give one")
    case = load_case(a.cell, Path(a.case), a.corners)
    tag = f"case-{case['name']}"
    load_cell = stream.clocking(sim.load_bench(a.cell))["fanout_cell"]
    if a.schematic:
        net, loadnet = cells_root() / a.cell / f"{a.cell}.spice", cells_root() / load_cell / f"{load_cell}.spice"
    else:
        if a.netlist:
            net = Path(a.netlist)
            if not net.is_file():
                raise EtileError(f"netlist not found: {net}")
        else:
            net = Path(cellmod.build(a.cell, rundir.run_dir(f"{tag}-build"))["ext_spice"])
        loadnet = Path(cellmod.build(load_cell, rundir.run_dir(f"{tag}-build-{load_cell}"))["ext_spice"])
    rows = [run(a.cell, net, case, cname, loadnet, tag=tag) for cname in a.corners]
    command = " ".join(["python -m etile.case"] + list(sys.argv[1:] if argv is None else argv))
    commit = stream.source_commit()
    bench = sim.load_bench(a.cell)
    res = {"case": case["name"], "cell": a.cell, "rows": rows, "command": command, "source_commit": commit,
           "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "pins": [bench.OUTPUT, bench.OUTPUT_N],
           "netlist_kind": "hand-written schematics" if a.schematic else "extracted netlists",
           "ui_ps": {c: case["corners"][c]["ui_ps"] for c in a.corners}}
    out = rundir.run_dir(f"{tag}{'-sch' if a.schematic else ''}-result", fresh=False)
    md = markdown(res, command, commit)
    rundir.write_atomic(out / "case.json", json.dumps(res, indent=1))
    rundir.write_atomic(out / "case.md", md)
    print(md)
    if a.schematic:
        # the reference of the extracted run's comparison: its swings are
        # reported for the comparison, only its function is judged here
        bad = [line for r in rows for line in listed_misses(dict(r, fails=[f for f in r["fails"]
                                                                            if f in FUNCTION_FAILS]), set())]
        print("schematic run (the reference of the extracted run's comparison): the unmet list's rows are not "
              "read; the bits and the clock phase are judged, the swings reported")
    else:
        bad = [line for r in rows for line in listed_misses(r, unmet.ids())]
    for line in bad:
        print(line)
    ok = not bad
    verdict = "FAIL" if not ok else ("PASS BUT FOR LISTED MISSES" if any(r["fails"] for r in rows) else "PASS")
    print(f"{verdict}; written: {out / 'case.json'}, {out / 'case.md'} "
          f"({time.monotonic() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.case"))
