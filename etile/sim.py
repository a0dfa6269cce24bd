"""ngspice benches of the library's cells: what every cell's bench shares.

A cell's own bench, cells/<cell>/<cell>_bench.py, says what is particular
to the cell: how its devices are found in a netlist (roles), where its
currents are sensed, its input levels and DC states, the DC quantities it
measures, the figures it states and the verdicts that gate. This module
holds what every bench shares, in three parts kept apart so that tests can
feed each one synthetic data:
  running   dc_test(), tran_test()    write a deck, run ngspice -b, parse
  measuring parse_prints(), read_wrdata(), measure_tran(), tran_extremes(),
            rail_power(), power_drawn() (the power a cell draws)
  judging   judge_vce(), judge_swing(), judge_ringing(), judge_delays(),
            compare()
and, for the benches of the differential cells, the follower legs' roles
(fpd_follower_roles(): ecl_buf, ecl_dlatch), the two-state DC figures and
judges (dc_value(), two_state_dc_swings(), judge_two_state_levels(),
judge_two_state_dc_swing(): ecl_buf, ecl_shift), the per-leg transient
judges (differential_tran_judges(): ecl_buf, ecl_dlatch, ecl_shift, ecl_mux2)
and, for the series-gated cells (ecl_dlatch, ecl_mux2), the library cells
around them (lower_level_support(), data_driver()), their roles
(series_gated_roles()) and the judges and tables over a table of DC states
(StateTable).

Every simulation takes any netlist file holding the cell (the hand-written
schematic or an extracted netlist) and a corner name from the
specification's section corners.  A missing or garbled output raises
etile.ReportError; nothing is ever read as a silent zero.

Test conditions shared by every bench (stated here, and in the README):
  rails    VEE = 0 V, VT = 1.3 V, VCC = 3.3 V at typ; every rail above VEE
           times the corner's supply_scale.  The pad's IOVDD is VCC's 3.3 V
           rail and its VDD the 1.2 V core rail.
  input    the bench's input levels (input_levels), from an ideal source.
  DC       the input held high, then low.
  tran     the input follows PATTERN at RATE_GBPS, linear ramps whose
           10-90 % time is the specification's sdc.input_transition_ps; the
           output drives the kit's sg13g2_IOPadAnalog netlist at its pad
           terminal, or a lumped capacitor to VEE (the FPD/RPD study).
  step     every transient deck's tran line is tran_line()'s: maximum time
           step TMAX_PS; the step check (step_check()) runs the benches
           again at TMAX_PS / STEP_REFINE and finds the figures that move.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import EtileError, ReportError, cells_root, kit, netlist, rundir, spec

# ---------------------------------------------------------------- conditions

VCC_V = 3.3
VT_V = 1.3
VEE_V = 0.0
IOVDD_V = 3.3          # the pad's IO rail (same rail as VCC)
VDD_V = 1.2            # the pad's core rail
RATE_GBPS = 10.0
# one settled run each way (4 UI), isolated single bits, a 1010 stretch
PATTERN = "0000111100001000011110101100"
LEAD_PS = 200.0        # the input held low before the pattern starts
# The transient line every deck of the project writes (tran_line()):
# `tran <TSTEP_PS>p <tstop>p 0 <TMAX_PS>p`. TSTEP_PS is the print step and
# first step; TMAX_PS is the maximum time step, the one that bounds the
# solver. ngspice stopped with "timestep too small" at PWL corners when the
# maximum step was not a round value ("SG13G2 toolchain notes", section 6);
# 0.5 and 0.05 ps both run on the benches' PWL sources.
TSTEP_PS = 0.1
TMAX_PS = 0.5
# The step check (step_check()): a transient figure belongs to the circuit,
# not to the solver, only if the same bench run with the maximum step divided
# by STEP_REFINE gives it again within the comparison's own tolerance (_tol).
STEP_REFINE = 10
SEED = 1
PAD = "pad"            # the load named by the specification's sdc.output_load_pad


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
    return {"vcc": VCC_V * s, "vt": VT_V * s, "vee": VEE_V, "iovdd": IOVDD_V * s, "vdd": VDD_V * s}


# ---------------------------------------------------------------- benches

BENCH_NAMES = ("CELL", "INPUT", "OUTPUT", "NPNS", "SENSE", "STATED_SWING_PAD_MV", "DC_QUANTITIES",
               "FAULTS", "roles", "dc_lets", "dc_judges", "dc_table")
# a bench with a transient test (or with the default DC drive) also needs these
TRAN_NAMES = ("input_levels",)


def load_bench(cell: str, root: Path | None = None):
    """The bench module cells/<cell>/<cell>_bench.py (or under `root`, a copy),
    with PORTS taken from the cell's source beside it."""
    from .cell import load_cell, load_module
    path = Path(root or cells_root()) / cell / f"{cell}_bench.py"
    mod = load_module(path, f"etile_bench_{cell}", BENCH_NAMES, "cell bench")
    if mod.CELL != cell:
        raise EtileError(f"cell bench {path} is for {mod.CELL}, not {cell}")
    if (has_tran(mod) or not hasattr(mod, "dc_drive")) and not mod.INPUT:
        raise EtileError(f"cell bench {path} has no INPUT, and a transient test or no dc_drive of its own")
    if has_tran(mod) or not hasattr(mod, "dc_drive"):
        lost = [a for a in TRAN_NAMES if not hasattr(mod, a)]
        if lost:
            raise EtileError(f"cell bench {path} does not define {lost}")
    if not mod.FAULTS and not getattr(mod, "NO_FAULTS", ""):
        raise EtileError(f"cell bench {path} names no planted fault and does not say why (NO_FAULTS)")
    mod.PORTS = list(load_cell(cell, root).PORTS)
    return mod


def model_vce_range(kit_root: Path | None = None) -> tuple[float, float]:
    """(least, greatest) VCE for which the kit's npn13G2 model states itself
    valid: the 'Valid range for model' lines of the header above
    `.subckt npn13G2` in the kit's sg13g2_hbt_mod.lib."""
    f = netlist.model_files(kit_root or kit.kit_root())["npn13G2"]
    if not f.is_file():
        raise ReportError(f"kit model file missing: {f}")
    text = f.read_text(errors="replace")
    m = re.search(r"^\.subckt\s+npn13G2\s", text, re.M)
    if not m:
        raise ReportError(f"{f}: no .subckt npn13G2")
    head = text[:m.start()]
    i = head.rfind("Valid range for model")
    r = re.search(r"vce\s*:\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*V", head[i:]) if i >= 0 else None
    if not r:
        raise ReportError(f"{f}: no 'Valid range for model' vce range above .subckt npn13G2")
    return float(r.group(1)), float(r.group(2))


# ------------------------------------------------------------------- running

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


def tran_line(tstop_ps: float, max_step_ps: float = TMAX_PS) -> str:
    """The `tran` line of every transient deck: print step TSTEP_PS, stop at
    tstop_ps, maximum time step max_step_ps (default TMAX_PS, the benches';
    the step check passes TMAX_PS / STEP_REFINE)."""
    if not (isinstance(max_step_ps, (int, float)) and 0 < max_step_ps <= TMAX_PS):
        raise EtileError(f"maximum time step {max_step_ps!r} ps: must be above 0 and at most {TMAX_PS:g} ps")
    if not tstop_ps > 0:
        raise EtileError(f"transient stop time {tstop_ps!r} ps: must be above 0")
    return f"tran {TSTEP_PS:g}p {tstop_ps:.1f}p 0 {max_step_ps:g}p\n"


def _header(c: Corner, with_pad: bool, cell: str = "cell") -> str:
    lines = [
        f"* etile {cell} run, corner {c.name}",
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




def top_nets(conv: netlist.Converted, output: str) -> dict[str, str]:
    """The deck's net for each port key: VEE and the substrate at 0, the
    output on `output`, every other port on a net of its own name."""
    nets = {}
    for k in conv.port_of:
        nets[k] = "0" if k in ("vee", "sub") else k
    return nets


class Probe:
    """Node and current expressions of one converted netlist at the top of a deck,
    for a bench's dc_lets(): node('q1_c'), cur('i_c_q2')."""

    def __init__(self, conv: netlist.Converted, nets: dict[str, str]):
        self.conv, self.nets = conv, nets

    def node(self, key: str) -> str:
        if key not in self.conv.nodes:
            raise EtileError(f"no measurement node {key} in {self.conv.name} (have {sorted(self.conv.nodes)})")
        return _node(self.conv, self.nets, key)

    def v(self, key: str) -> str:
        return f"v({self.node(key)})"

    def vd(self, a: str, b: str) -> str:
        return f"v({self.node(a)})-v({self.node(b)})"

    def cur(self, key: str) -> str:
        if key not in self.conv.sense:
            raise EtileError(f"no sense source {key} in {self.conv.name}")
        return f"i(v.x1.{self.conv.sense[key]})"


def _converted(netlist_file: Path, bench, overrides=None) -> netlist.Converted:
    return netlist.convert(Path(netlist_file), bench.CELL, kit.kit_root(), bench=bench, overrides=overrides)


def _rail_sources(r: dict, conv: netlist.Converted, nets: dict[str, str]) -> str:
    return "".join(f"V{k.upper()} {nets[k]} 0 dc {r[k]:.6g}\n" for k in conv.port_of if k in ("vcc", "vt"))


def _port(conv: netlist.Converted, name: str) -> str:
    key = name.lower()
    if key not in conv.port_of:
        raise ReportError(f"{conv.name}: port {name} not found")
    return key


def input_ports(bench) -> tuple[str, ...]:
    """The driven input ports: INPUT, and INPUT_N (the complement leg) where the bench has one."""
    return tuple(p for p in (getattr(bench, "INPUT", None), getattr(bench, "INPUT_N", None)) if p)


def output_legs(bench) -> dict[str, tuple[str, str, bool]]:
    """leg name -> (port, deck net, inverted): 'out' is OUTPUT on net 'pad'; a
    bench with OUTPUT_N has 'leg_n' (OUTPUT_N on net 'padn', the complement)."""
    legs = {"out": (bench.OUTPUT, "pad", False)}
    if getattr(bench, "OUTPUT_N", None):
        legs["leg_n"] = (bench.OUTPUT_N, "padn", True)
    return legs


def bench_states(bench) -> tuple[str, ...]:
    """The DC states of a bench (default: the input held high, then low)."""
    st = tuple(getattr(bench, "STATES", STATES))
    if not st or len(set(st)) != len(st):
        raise EtileError(f"bench {bench.CELL}: states {st!r} empty or doubled")
    return st


def has_tran(bench) -> bool:
    """A bench without a transient test (TRAN = False) says why in NO_TRAN."""
    if getattr(bench, "TRAN", True):
        return True
    if not getattr(bench, "NO_TRAN", ""):
        raise EtileError(f"bench {bench.CELL} has no transient test and does not say why (NO_TRAN)")
    return False


def levels(bench, r: dict, c: Corner) -> tuple[float, float]:
    """(low, high) input levels of a bench at corner c with rails r: its
    input_levels(r), or input_levels(r, c) where it states levels per corner."""
    import inspect
    fn = bench.input_levels
    return fn(r, c) if len(inspect.signature(fn).parameters) >= 2 else fn(r)


def default_dc_drive(bench, r: dict, conv: netlist.Converted, nets: dict[str, str],
                     c: Corner) -> tuple[str, dict]:
    """Ideal sources on the inputs at the bench's input_levels: INPUT at high
    and at low, the complement leg INPUT_N (if any) at the other level.
    Returns (deck lines, {state: [control lines that set the state]})."""
    lo, hi = levels(bench, r, c)
    ports = [_port(conv, p) for p in input_ports(bench)]
    deck = "".join(f"V{p.upper()} {nets[p]} 0 dc {hi if i == 0 else lo:.6g}\n" for i, p in enumerate(ports))
    states = {}
    for state, (a, b) in (("high", (hi, lo)), ("low", (lo, hi))):
        states[state] = [f"alter v{p} dc = {(a if i == 0 else b):.6g}" for i, p in enumerate(ports)]
    return deck, states


def library_subckt(cell: str, as_name: str, netlist_file: Path | None = None) -> tuple[str, list[str]]:
    """A library cell as an ngspice subcircuit named as_name: its hand-written
    schematic, or netlist_file (an extracted netlist of it). Returns (text,
    the subcircuit's port names in order)."""
    src = Path(netlist_file) if netlist_file else cells_root() / cell / f"{cell}.spice"
    if not src.is_file():
        raise ReportError(f"netlist of {cell} missing: {src}")
    from .cell import load_cell
    conv = netlist.convert(src, cell, kit.kit_root(), ports=list(load_cell(cell).PORTS))
    text = re.sub(rf"^\.subckt {re.escape(conv.name)}\b", f".subckt {as_name}", conv.text, flags=re.M | re.I)
    text = re.sub(rf"^\.ends {re.escape(conv.name)}\b", f".ends {as_name}", text, flags=re.M | re.I)
    what = "extracted netlist " + src.name if netlist_file else "hand-written schematic"
    return f"* {cell}'s {what}, as {as_name}\n" + text, list(conv.ports)


def instance_line(inst: str, as_name: str, ports: list[str], nets: dict[str, str], what: str = "") -> str:
    """An X line of subcircuit as_name with each port (by lower-case name) on its net in `nets`."""
    order = []
    for p in ports:
        k = p.lower()
        if k not in nets:
            raise ReportError(f"no net for port {p} of {as_name}{' in ' + what if what else ''}")
        order.append(nets[k])
    return f"{inst} {' '.join(order)} {as_name}\n"


STATES = ("high", "low")


@dataclass(frozen=True)
class History:
    """How a DC state is set where the cell has more than one DC solution (a
    latch holding): by its history. A bench's drive gives it in place of the
    state's control lines: `lines` (alter the sources' dc values and their
    PWL waveforms, whose value at time 0 is the dc value), then a transient
    to tstop_ps; the run is resampled every step_ps (ngspice's linearize)
    and each quantity read at its last time point. Each must have settled:
    over the last quiet_ps it may move by at most SETTLE_REL of its value
    plus SETTLE_ABS (volts or amperes), else the run is refused
    (ReportError): the npn13G2's self-heating (its thermal node, about 5 ns
    at Nx = 1 from the kit model's rth and cth) is slower than the circuit,
    so tstop_ps must leave it time.
    The transient integrates with the backward Euler rule (ngspice's Gear
    method of order 1), which damps what it steps over; only the end state
    is read. Tried on ecl_dlatch's hold states (schematic, 2026-12-18): with
    the trapezoidal rule (ngspice's default) QN still alternated by 0.12 mV
    from step to step after 3 us at typ; Gear's method of order 2 stopped
    with "timestep too small" on the clock's edge at slow; order 1 settled
    to 1 uV at both corners. The DC deck's later analyses are `op`, which
    no integration method touches."""
    lines: tuple[str, ...]
    tstop_ps: float
    step_ps: float
    quiet_ps: float

    def __post_init__(self):
        for k in ("tstop_ps", "step_ps", "quiet_ps"):
            v = getattr(self, k)
            if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
                raise EtileError(f"history of a DC state: {k} = {v!r} is not a positive time")
        n = self.tstop_ps / self.step_ps
        if abs(n - round(n)) > 1e-9 or abs(self.step_ps * 10 - round(self.step_ps * 10)) > 1e-9:
            raise EtileError(f"history of a DC state: step {self.step_ps} ps is not a multiple of 0.1 ps "
                             f"dividing {self.tstop_ps} ps")
        if not self.quiet_ps < self.tstop_ps:
            raise EtileError(f"history of a DC state: the quiet {self.quiet_ps} ps is not within the "
                             f"{self.tstop_ps} ps run")

    def quiet_points(self) -> int:
        """The samples (of step_ps) the quiet window spans."""
        return max(1, round(self.quiet_ps / self.step_ps))


SETTLE_REL = 1e-5      # a history-set DC state: the change over its quiet window, relative ...
SETTLE_ABS = 1e-7      # ... plus this (V or A: 0.1 uV, 0.1 uA)


def settled(state: str, key: str, last: float, before: float, quiet_ps: float) -> None:
    """Refuse a history-set DC quantity that still moved over the quiet window."""
    if abs(last - before) > SETTLE_REL * max(abs(last), abs(before)) + SETTLE_ABS:
        raise ReportError(f"DC state {state}: {key} moved from {before:.7g} to {last:.7g} over the last "
                          f"{quiet_ps:g} ps of its history: not settled")


def dc_test(netlist_file: Path, corner_name: str, bench, run_name: str = "sim-dc",
            overrides: dict | None = None) -> dict:
    """DC test of a cell at one corner, in each of the bench's states (by
    default the input held high, then low).

    Returns {'corner', 'rails', 'states', <state>: {...}, ...}: each state
    holds the bench's dc_lets() quantities (A, V) and what its dc_figures()
    derives. A bench's dc_extra(corner) adds lines to the deck and values
    measured once (before the states), given to every state; its support(c,
    r) adds the library's circuits the cell needs around it (a bias mirror,
    a driving cell, a load); its dc_drive(r, conv, nets, corner) replaces the ideal
    input sources and says how each state is set: control lines followed by
    `op`, or a History (a transient whose last point is read, for a state
    with more than one DC solution). Its dc_state_check(state, values,
    corner), where it has one, says what is wrong with a state that landed
    in another solution than the one asked for ('' if none): an error, not
    a figure."""
    c = corner(corner_name)
    r = rails(c)
    conv = _converted(netlist_file, bench, overrides)
    nets = top_nets(conv, bench.OUTPUT)
    lets = bench.dc_lets(Probe(conv, nets))
    extra_deck, extra_lets = (bench.dc_extra(c, overrides) if hasattr(bench, "dc_extra") else ("", {}))
    support = bench.support(c, r) if hasattr(bench, "support") else ""
    drive = getattr(bench, "dc_drive", None)
    drive_deck, state_ctl = drive(r, conv, nets, c) if drive else default_dc_drive(bench, r, conv, nets, c)
    states = bench_states(bench)
    if list(state_ctl) != list(states):
        raise EtileError(f"bench {bench.CELL}: the drive sets states {list(state_ctl)}, not {list(states)}")
    ctl = ["set num_threads=1", "op"]
    names: list[str] = []
    for key, expr in extra_lets.items():
        n = f"m_{key}"
        ctl += [f"let {n} = {expr}", f"print {n}"]
        names.append(n)
    histories = {s: h for s, h in state_ctl.items() if isinstance(h, History)}
    for state in states:
        h = histories.get(state)
        if h is None:
            ctl += list(state_ctl[state]) + ["op"]
        else:
            ctl += list(h.lines) + ["option method=gear maxord=1",
                                    f"tran {h.step_ps:.1f}p {h.tstop_ps:.1f}p", "linearize"]
        for k, expr in lets.items():
            n = f"m_{state}_{k}"
            if h is None:
                ctl += [f"let {n} = {expr}", f"print {n}"]
                names.append(n)
            else:
                w = f"w_{state}_{k}"
                ctl += [f"let {w} = {expr}", f"let {n} = {w}[length({w})-1]",
                        f"let {n}__q = {w}[length({w})-{1 + h.quiet_points()}]", f"print {n}", f"print {n}__q"]
                names += [n, f"{n}__q"]
    deck = (_header(c, False, bench.CELL) + conv.text + _rail_sources(r, conv, nets) + drive_deck
            + support + _instance(conv, nets) + extra_deck
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    run = rundir.run_dir(f"{run_name}-{corner_name}")
    text = _run_ngspice(run, deck, "dc")
    vals = parse_prints(text, names)
    out = {"corner": corner_name, "rails": r, "dropped": conv.dropped, "notes": conv.notes,
           "states": list(states)}
    if hasattr(bench, "input_levels"):
        lo, hi = levels(bench, r, c)
        out["input_levels"] = {"low": lo, "high": hi}
    for state in states:
        d = {k: vals[f"m_{state}_{k}"] for k in lets}
        if state in histories:
            for k in lets:
                settled(state, k, d[k], vals[f"m_{state}_{k}__q"], histories[state].quiet_ps)
        if hasattr(bench, "dc_state_check"):
            wrong = bench.dc_state_check(state, d, c)
            if wrong:
                raise ReportError(f"{bench.CELL} {netlist_file} corner {corner_name}, DC state {state}: {wrong}")
        d.update({k: vals[f"m_{k}"] for k in extra_lets})
        if hasattr(bench, "dc_figures"):
            d.update(bench.dc_figures(d, c))
        out[state] = d
    return out


def load_line(load, net: str = "pad") -> tuple[str, bool]:
    """The deck line that loads the output net `net`: the kit's pad netlist
    (load 'pad', the specification's sdc.output_load_pad) or a capacitor to
    VEE of `load` farads. Returns (line, needs the pad's libraries)."""
    if load == PAD:
        return f"XPAD_{net} 0 vdd 0 iovdd {net} padres_{net} sg13g2_IOPadAnalog\n", True
    if isinstance(load, (int, float)) and not isinstance(load, bool) and 0 < load < 1e-9:
        return f"CLOAD_{net} {net} 0 {load:.6g}\n", False
    raise EtileError(f"output load {load!r} is neither 'pad' nor a capacitance in farads")


def tran_test(netlist_file: Path, corner_name: str, bench, run_name: str = "sim-tran",
              pattern: str = PATTERN, rate_gbps: float | None = None, load=None,
              overrides: dict | None = None, max_step_ps: float = TMAX_PS) -> dict:
    """The cell's output into `load` (the kit's sg13g2_IOPadAnalog netlist, or a
    capacitor; default the bench's LOAD, else the pad), its input driven by
    pattern at rate_gbps (default the bench's RATE_GBPS, else RATE_GBPS); a
    differential bench's complement input is driven with the complement and
    its complement output (OUTPUT_N) carries the same load; a bench's
    tran_drive(c, r, nets, pattern, rate_gbps, edge_ps, (low, high)) adds
    sources of its own (ecl_mux2: the unselected data pair). Measures each
    output leg's waveform (measure_tran; the complement leg against the
    inverted pattern, under 'leg_n') and, for a differential bench, the
    difference of the legs (under 'diff'), the least and greatest VCE of
    every npn13G2 the bench names (NPNS), the mean current from each rail,
    the current sunk into VT and the cell's power, VCC x I(VCC) (rail_power).
    max_step_ps: the transient's maximum time step (tran_line(); the step
    check runs the same bench at TMAX_PS / STEP_REFINE); the result records it."""
    if not has_tran(bench):
        raise EtileError(f"bench {bench.CELL} has no transient test: {bench.NO_TRAN}")
    c = corner(corner_name)
    r = rails(c)
    rate_gbps = float(rate_gbps if rate_gbps is not None else getattr(bench, "RATE_GBPS", RATE_GBPS))
    load = load if load is not None else getattr(bench, "LOAD", PAD)
    lo, hi = levels(bench, r, c)
    edge_ps = float(spec.load()["sdc"]["input_transition_ps"])
    src, edges = pwl_pattern(pattern, rate_gbps, edge_ps, lo, hi)
    conv = _converted(netlist_file, bench, overrides)
    nets = top_nets(conv, bench.OUTPUT)
    legs = output_legs(bench)
    for port, net, _inv in legs.values():
        nets[_port(conv, port)] = net
    pr = Probe(conv, nets)
    load_text, with_pad = "", False
    for port, net, _inv in legs.values():
        t, wp = load_line(load, net)
        load_text += t
        with_pad |= wp
    tstop = round(LEAD_PS + len(pattern) * 1000.0 / rate_gbps, 1)
    ins = [_port(conv, p) for p in input_ports(bench)]
    inp = ins[0]
    drive = f"V{inp.upper()} {nets[inp]} 0 dc {lo:.6g} {src}\n"
    if len(ins) > 1:
        src_n, _ = pwl_pattern(pattern, rate_gbps, edge_ps, hi, lo)
        drive += f"V{ins[1].upper()} {nets[ins[1]]} 0 dc {hi:.6g} {src_n}\n"
    support = bench.support(c, r) if hasattr(bench, "support") else ""
    if hasattr(bench, "tran_drive"):       # sources of the bench's own beside INPUT's (ecl_mux2's other data pair)
        support += bench.tran_drive(c, r, nets, pattern, rate_gbps, edge_ps, (lo, hi))
    vce = {f"vce_{q}": pr.vd(f"{q}_c", f"{q}_e") for q in bench.NPNS}
    rail_keys = [k for k in ("vcc", "vt") if k in conv.port_of]
    cols = [f"v({nets[p]})" for p in ins] + [f"v({net})" for _, net, _ in legs.values()] \
        + [f"i(v{k})" for k in rail_keys] + list(vce)
    pad_rails = (f"VIOVDD iovdd 0 dc {r['iovdd']:.6g}\nVDD vdd 0 dc {r['vdd']:.6g}\n" if with_pad else "")
    deck = (_header(c, with_pad, bench.CELL) + conv.text + _rail_sources(r, conv, nets) + drive
            + support + pad_rails + _instance(conv, nets) + load_text
            + ".control\nset num_threads=1\n"
            + tran_line(tstop, max_step_ps)
            + "".join(f"let {k} = {e}\n" for k, e in vce.items())
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            + f"wrdata tran.txt {' '.join(cols)}\n"
            + ".endc\n.end\n")
    run = rundir.run_dir(f"{run_name}-{corner_name}")
    _run_ngspice(run, deck, "tran")
    w = read_wrdata(run / "tran.txt", cols)
    t_ps = [t * 1e12 for t in w["time"]]
    # the solver never steps further than the maximum step, so a run at that
    # step has at least tstop / max_step points: fewer, and the deck did not
    # run at the step this result would claim (the step check would compare
    # a run with itself)
    if len(t_ps) < tstop / max_step_ps:
        raise ReportError(f"ngspice {run / 'tran.cir'}: {len(t_ps)} time points over {tstop:g} ps, fewer "
                          f"than a maximum step of {max_step_ps:g} ps gives")
    m = measure_tran(t_ps, w["v(pad)"], edges, pattern, rate_gbps)
    if "leg_n" in legs:
        inv = "".join("1" if b == "0" else "0" for b in pattern)
        edges_n = [(tx, -d, ts) for tx, d, ts in edges]
        m["leg_n"] = measure_tran(t_ps, w["v(padn)"], edges_n, inv, rate_gbps)
        m["diff"] = measure_tran(t_ps, [a - b for a, b in zip(w["v(pad)"], w["v(padn)"])],
                                 edges, pattern, rate_gbps)
    # check that the input source did what we asked: its 50 % crossings at the edges
    xm = (hi + lo) / 2
    for tx, d, _ in edges:
        got = _crossing(t_ps, w[f"v({nets[inp]})"], xm, d, tx - 10, tx + 10)
        if not abs(got - tx) < 0.5:
            raise ReportError(f"input edge expected at {tx} ps, found {got}")
    t0 = LEAD_PS
    m.update(tran_extremes(t_ps, {k: w[k] for k in vce}, t0))
    m.update(rail_power(t_ps, {k: (r[k], w[f"i(v{k})"]) for k in rail_keys}, t0))
    m.update(corner=corner_name, rails=r, rate_gbps=rate_gbps, pattern=pattern, load=str(load),
             edge_10_90_ps=edge_ps, max_step_ps=max_step_ps, dropped=conv.dropped, notes=conv.notes)
    return m


def tran_extremes(t_ps: list[float], waves: dict[str, list[float]], t_from: float) -> dict:
    """Least and greatest value of each waveform at or after t_from (ps):
    {'<name>_min': .., '<name>_max': ..}; vce_q1 gives vce_q1_min and vce_q1_max."""
    out = {}
    for k, v in waves.items():
        if len(v) != len(t_ps):
            raise ReportError(f"waveform {k} has {len(v)} samples for {len(t_ps)} times")
        pts = [vi for ti, vi in zip(t_ps, v) if ti >= t_from]
        if not pts:
            raise ReportError(f"waveform {k} has no samples after {t_from} ps")
        out[f"{k}_min"] = min(pts)
        out[f"{k}_max"] = max(pts)
    return out


def mean_over(t_ps: list[float], v: list[float], t_from: float) -> float:
    """Time-weighted mean of v from t_from to the last sample (trapezoids: the
    time steps are not equal)."""
    pts = [(ti, vi) for ti, vi in zip(t_ps, v) if ti >= t_from]
    if len(pts) < 2 or pts[-1][0] <= pts[0][0]:
        raise ReportError(f"fewer than two samples after {t_from} ps")
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def mean_between(t: list[float], v: list[float], t0: float, t1: float) -> float:
    """Time-weighted mean of v from t0 to t1 (trapezoids; the ends interpolated)."""
    if len(t) != len(v) or len(t) < 2:
        raise ReportError("waveform too short or columns of unequal length")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ReportError(f"mean over {t0:g}..{t1:g} ps outside the waveform {t[0]:g}..{t[-1]:g} ps")
    pts = [(t0, _interp(t, v, t0))] + [(a, b) for a, b in zip(t, v) if t0 < a < t1] + [(t1, _interp(t, v, t1))]
    return sum((q[0] - p[0]) * (p[1] + q[1]) / 2 for p, q in zip(pts, pts[1:])) / (t1 - t0)


def zero_crossings(t: list[float], v: list[float], t0: float, t1: float = math.inf) -> list[tuple[float, int]]:
    """(time, +1 rising / -1 falling) of every crossing of zero by v in [t0, t1],
    linear between samples: rising where a sample below zero is followed by
    one at or above it, falling the other way round."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if t[i - 1] > t1:
            break
        a, b = v[i - 1], v[i]
        if a < 0 <= b or a > 0 >= b:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b))
            if t0 <= tc <= t1:
                out.append((tc, 1 if b > a else -1))
    return out


# Current out of VT's source into a cell that the power check lets pass as
# the solver's residue (mA): the level study's CML variant, which has nothing
# on VT, read 1.3e-9 mA out of VT at typ (ngspice's gmin across 1.3 V), far
# below this; a cell that did draw from VT would draw power that VCC x I(VCC)
# leaves out, so more than this is an error, not a figure.
VT_DELIVERED_MAX_MA = 1e-5


def power_drawn(v_vcc: float, i_vcc_ma: float, i_vt_ma: float | None = None,
                v_vt: float | None = None, per: int = 1) -> dict:
    """The power a cell draws as the specification defines it (section
    definitions.power): VCC times the mean current into the cell from the VCC
    source. Current the cell sinks into VT is drawn from VCC and is not
    credited back; it is reported beside the power.

    v_vcc, v_vt: the rails' voltages (V); i_vcc_ma, i_vt_ma: the mean current
    out of each rail's source into the cell (mA; VT's is negative where the
    cell sinks current into it); i_vt_ma None: the cell has no VT rail.
    per: the number of stages the currents are shared by (each figure is
    divided by it). Returns {'p_mw': VCC x I(VCC) / per, 'i_vcc_ma': I(VCC) /
    per, 'i_vt_sunk_ma': current sunk into VT / per (positive; only with a
    VT rail)}.

    Every stage study and bench reports power through this one function.
    It refuses, with etile.ReportError, what cannot be such a cell's power:
    a figure that is not a finite number, VT's voltage not below VCC's (the
    rails exchanged), no current drawn from VCC (zero or negative: ngspice's
    sign left unturned, or VT's current taken for VCC's), or a current out
    of VT into the cell above VT_DELIVERED_MAX_MA."""
    vals = {"VCC voltage": v_vcc, "VCC current": i_vcc_ma}
    if i_vt_ma is not None:
        vals.update({"VT current": i_vt_ma, "VT voltage": v_vt})
    for k, v in vals.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise ReportError(f"power: the {k} is {v!r}, not a finite number")
    if not isinstance(per, int) or isinstance(per, bool) or per < 1:
        raise ReportError(f"power: shared by {per!r} stages, not a whole number of at least 1")
    if not v_vcc > 0:
        raise ReportError(f"power: VCC is {v_vcc:g} V, not above VEE")
    if i_vt_ma is not None and not 0 < v_vt < v_vcc:
        raise ReportError(f"power: VT at {v_vt:g} V is not between VEE and VCC ({v_vcc:g} V): rails exchanged?")
    if not i_vcc_ma > 0:
        raise ReportError(f"power: the mean current from VCC is {i_vcc_ma:.6g} mA, none drawn: a sign not "
                          "turned, or VT's current taken for VCC's?")
    out = {"p_mw": v_vcc * i_vcc_ma / per, "i_vcc_ma": i_vcc_ma / per}
    if i_vt_ma is not None:
        if i_vt_ma > VT_DELIVERED_MAX_MA:
            raise ReportError(f"power: {i_vt_ma:.6g} mA flows from VT into the cell (at most "
                              f"{VT_DELIVERED_MAX_MA:g} mA): power drawn from VT would be left out of "
                              "VCC x I(VCC); a sign not turned, or VCC's current taken for VT's?")
        out["i_vt_sunk_ma"] = -i_vt_ma / per
    return out


def rail_power(t_ps: list[float], rails_i: dict[str, tuple[float, list[float]]], t_from: float) -> dict:
    """The cell's power and rail currents over t_from to the waveform's end.
    rails_i: {'vcc': (volts, i(VVCC) in A), and 'vt' where the cell has it},
    each current as ngspice gives it (positive into the source's + node, so
    negated here). Returns the mean current out of each rail's source into
    the cell, i_<rail>_mean_ma (mA; VT's negative where the cell sinks into
    it), the current sunk into VT, i_vt_sunk_ma (mA, positive), and the
    cell's power p_cell_mw = VCC x the mean current from VCC (mW; the
    specification's definitions.power, through power_drawn). The input's
    drive and the pad's own rails are not in it."""
    if "vcc" not in rails_i or set(rails_i) - {"vcc", "vt"}:
        raise ReportError(f"power: rails {sorted(rails_i)}; VCC and at most VT are what a cell's power is made of")
    for k, (_v, cur) in rails_i.items():
        if len(cur) != len(t_ps):
            raise ReportError(f"power: {k}'s current has {len(cur)} samples for {len(t_ps)} times")
    means = {k: -mean_over(t_ps, cur, t_from) * 1e3 for k, (_v, cur) in rails_i.items()}
    p = power_drawn(rails_i["vcc"][0], means["vcc"], means.get("vt"),
                    rails_i["vt"][0] if "vt" in rails_i else None)
    out = {f"i_{k}_mean_ma": i for k, i in means.items()}
    if "i_vt_sunk_ma" in p:
        out["i_vt_sunk_ma"] = p["i_vt_sunk_ma"]
    out["p_cell_mw"] = p["p_mw"]
    return out


# ----------------------------------------------------------------- measuring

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


def judge_vce(results_by_corner: dict[str, dict], keys: tuple[str, ...] | None = None) -> Verdict:
    """Largest DC VCE over corners, states and devices vs limits.vce_dc_max_v.

    keys: the VCE quantities judged (default: every 'vce_*' of the states).
    A negative VCE (a device reversed) also fails: VCE must lie in (0, limit].
    """
    lim = float(spec.limit("vce_dc_max_v"))
    worst, where, lowest = -math.inf, "", math.inf
    for cname, res in results_by_corner.items():
        for state in res.get("states", STATES):
            if state not in res:
                raise ReportError(f"corner {cname} has no {state} state")
            ks = keys or tuple(k for k in res[state] if k.startswith("vce_"))
            if not ks:
                raise ReportError(f"corner {cname} {state}: no VCE to judge")
            for k in ks:
                v = res[state].get(k)
                if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
                    raise ReportError(f"corner {cname} {state}: no {k}")
                if v > worst:
                    worst, where = v, f"{cname}/{state}/{k}"
                lowest = min(lowest, v)
    if worst == -math.inf:
        raise ReportError("no corners to judge")
    return Verdict(worst <= lim and lowest > 0, worst, where, lim,
                   f"lowest VCE {lowest:.3f} V")


def judge_swing(figs_by_corner: dict[str, dict], stated_mv: float) -> Verdict:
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
    f = figs_by_corner[where]
    detail = ""
    if "noise_margin_mv" in f and "ringing_mv" in f:
        detail = (f"at {where}: noise margin {f['noise_margin_mv']:.1f} mV (half the settled swing) "
                  f"- ringing {f['ringing_mv']:.1f} mV = {worst:.1f} mV left")
    return Verdict(worst > 0, worst, where, 0.0, detail)


def judge_delays(figs_by_corner: dict[str, dict], rate_gbps: float = RATE_GBPS) -> Verdict:
    """Largest rise or fall delay over corners: every edge must arrive within one UI.
    An output whose eye is closed (swing_eye_mv not above zero) has no edges to
    time: its threshold crossings are noise, so that corner fails, whatever
    delays were measured."""
    ui = 1000.0 / rate_gbps
    for cname, f in figs_by_corner.items():
        eye = f.get("swing_eye_mv")
        if eye is not None and not (isinstance(eye, (int, float)) and eye > 0):
            return Verdict(False, math.inf, f"{cname}/eye closed", ui,
                           f"swing_eye {eye} mV: no edge to time")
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


def fpd_follower_roles(r: dict, npns: list, ress: list, pm: dict[str, str], sub,
                       outs: tuple[tuple[str, str], ...]) -> None:
    """The devices of each FPD follower leg of a differential cell (ecl_buf's
    and ecl_dlatch's roles()), into r: for each (leg, out) of outs, Q1<leg>
    the npn with emitter on the port `out`, Q2<leg> the npn from `out` to VT,
    D1<leg> the diode-connected npn on Q1's collector, R1<leg> the resistor
    on Q1's collector, R2<leg> the resistor on Q2's base (keys q1<leg>, ...);
    none or more than one is an error naming it (netlist.one)."""
    one, same = netlist.one, netlist.same
    for leg, out in outs:
        q1 = r[f"q1{leg}"] = one([d for d in npns if same(d.nodes[2], pm[out])], f"npn with emitter {out.upper()}",
                                 sub)
        r[f"q2{leg}"] = one([d for d in npns if same(d.nodes[0], pm[out]) and same(d.nodes[2], pm["vt"])],
                            f"npn from {out.upper()} to VT", sub)
        r[f"d1{leg}"] = one([d for d in npns if d is not q1 and same(d.nodes[0], d.nodes[1])
                             and same(d.nodes[0], q1.nodes[0])], f"diode on Q1{leg.upper()}'s collector", sub)
        r[f"r1{leg}"] = one([d for d in ress if any(same(n, q1.nodes[0]) for n in d.nodes[:2])],
                            f"resistor on Q1{leg.upper()}'s collector (R1{leg.upper()})", sub)
        r[f"r2{leg}"] = one([d for d in ress if any(same(n, r[f"q2{leg}"].nodes[1]) for n in d.nodes[:2])],
                            f"resistor on Q2{leg.upper()}'s base (R2{leg.upper()})", sub)


def dc_value(res: dict, cname: str, state: str, key: str) -> float:
    """One figure (key) of one state of a corner's DC results; a missing
    state, or a missing, non-numeric or non-finite figure, is a ReportError
    naming it."""
    if not isinstance(res, dict) or state not in res:
        raise ReportError(f"corner {cname} has no {state} state")
    v = res[state].get(key) if isinstance(res[state], dict) else None
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        raise ReportError(f"corner {cname} {state}: no {key}")
    return v


def two_state_dc_swings(res: dict, cname: str) -> dict[str, float]:
    """DC swings (mV) at one corner of a differential cell with outputs Y/YN
    (figures v_y, v_yn) and the input states 'high' and 'low' (STATES): each
    leg high minus low across the two input states, and the differential
    (Y - YN) high state minus low state (ecl_buf's and ecl_shift's benches)."""
    g = lambda st, k: dc_value(res, cname, st, k)  # noqa: E731
    return {"y": (g("high", "v_y") - g("low", "v_y")) * 1e3,
            "yn": (g("low", "v_yn") - g("high", "v_yn")) * 1e3,
            "diff": ((g("high", "v_y") - g("high", "v_yn")) - (g("low", "v_y") - g("low", "v_yn"))) * 1e3}


def judge_two_state_levels(results_by_corner: dict[str, dict], stated: dict, tol_mv: float,
                           what: str = "levels") -> Verdict:
    """Each leg's DC high and low level (Y/YN in the states 'high' and 'low',
    as two_state_dc_swings), at every corner, within tol_mv of the stated
    level of the corner (stated: {corner: (low, high)} in V; what names them
    in the error for a corner without): the largest |level - stated| (mV)."""
    worst, where = -1.0, ""
    for cname, res in results_by_corner.items():
        if cname not in stated:
            raise ReportError(f"no stated {what} for corner {cname}")
        lo, hi = stated[cname]
        for state, key, want in (("high", "v_y", hi), ("low", "v_y", lo), ("high", "v_yn", lo), ("low", "v_yn", hi)):
            d = abs(dc_value(res, cname, state, key) - want) * 1e3
            if d > worst:
                worst, where = d, f"{cname}/{state}/{key}"
    if worst < 0:
        raise ReportError("no corners to judge")
    return Verdict(worst <= tol_mv, worst, where, tol_mv)


def judge_two_state_dc_swing(results_by_corner: dict[str, dict], stated_mv: float,
                             stated_diff_mv: float) -> Verdict:
    """The smallest DC swing (two_state_dc_swings) at any corner, each leg
    against stated_mv and the differential against stated_diff_mv; judged
    as the least ratio swing / stated (must be at least 1, and stated_mv
    at least limits.swing_pad_single_ended_min_mv)."""
    worst, where, detail = math.inf, "", ""
    for cname, res in results_by_corner.items():
        s = two_state_dc_swings(res, cname)
        for k, v in s.items():
            stated = stated_diff_mv if k == "diff" else stated_mv
            if v / stated < worst:
                worst, where, detail = v / stated, f"{cname}/{k}", f"{v:.1f} mV against the stated {stated:g} mV"
    if worst == math.inf:
        raise ReportError("no corners to judge")
    return Verdict(worst >= 1.0 and stated_mv >= float(spec.limit("swing_pad_single_ended_min_mv")),
                   worst, where, 1.0, detail)


def leg_figures(figs_by_corner: dict[str, dict], leg: str) -> dict[str, dict]:
    """One leg's transient figures at every corner of a differential bench:
    'out' (the output), 'leg_n' (the complement) or 'diff' (their difference);
    a corner without that leg is an error."""
    out = {}
    for c, f in figs_by_corner.items():
        g = f if leg == "out" else f.get(leg)
        if not isinstance(g, dict):
            raise ReportError(f"corner {c}: the transient has no leg {leg}")
        out[c] = g
    return out


def worst_leg(verdicts: list[tuple[str, Verdict]], larger_is_worse: bool) -> Verdict:
    """One verdict from one per leg: ok only if every leg's is; the worst value named by its leg."""
    if not verdicts:
        raise ReportError("no legs to judge")
    key = (lambda lv: lv[1].worst) if larger_is_worse else (lambda lv: -lv[1].worst)
    leg, v = max(verdicts, key=key)
    return Verdict(all(x.ok for _, x in verdicts), v.worst, f"{leg}/{v.where}", v.limit, v.detail)


def differential_tran_judges(names: dict[str, str], stated_mv: float, stated_diff_mv: float,
                             rate_gbps: float) -> dict:
    """The transient verdicts of a differential cell, each over both legs and
    their difference (names: {'out': .., 'leg_n': .., 'diff': ..}, the legs'
    names in the verdicts): swing (eye and settled) at least the stated swing
    (stated_diff_mv for the difference), judged as the least swing / stated
    (at least 1); every edge within one bit at rate_gbps; the ringing leaving
    margin. (The benches of ecl_buf, ecl_dlatch and ecl_shift use these.)"""
    legs = [(leg, names[leg]) for leg in ("out", "leg_n", "diff")]

    def swing(t):
        vs = []
        for leg, name in legs:
            stated = stated_diff_mv if leg == "diff" else stated_mv
            v = judge_swing(leg_figures(t, leg), stated)
            vs.append((name, Verdict(v.ok, v.worst / stated, v.where, 1.0, f"{v.worst:.1f} mV, stated {stated:g} mV")))
        return worst_leg(vs, larger_is_worse=False)

    return {
        "swing": (swing, "swing / stated swing (eye and settled), each leg and differential"),
        "ringing": (lambda t: worst_leg([(n, judge_ringing(leg_figures(t, leg))) for leg, n in legs], False),
                    "the margin left after ringing, mV, must stay above it"),
        "delays": (lambda t: worst_leg([(n, judge_delays(leg_figures(t, leg), rate_gbps)) for leg, n in legs],
                                       True),
                   f"one bit at {rate_gbps:g} Gb/s, ps"),
    }


# ------------------------------------------- the series-gated cells (state tables)
#
# What the benches of ecl_dlatch and ecl_mux2 share: the library cells around
# the cell (its own rails, bias_mirror, the lower-level chain ecl_buf then
# ecl_shift, an ecl_buf driving each data pair), the roles of the series-gated
# circuit (two pairs on the upper level, one on the lower, one tail), the DC
# quantities, and the judges and report tables over a table of DC states
# (StateTable).

def buffer_figures() -> tuple[dict, float, float, float]:
    """The figures a cell of the library's L2 logic states as ecl_buf's
    (cells/ecl_buf/ecl_buf_bench.py; README, "Logic levels"), for a bench to
    assign by name: (STATED_LEVELS_V ((low, high) at each corner),
    LEVEL_TOL_MV (each output leg's DC level within this of the stated
    level), LOAD_F (each output leg to VEE in the transient), RATE_GBPS (the
    specification's sdc.serial_rate_gbps)). The stated swings stay in the
    bench's own bit-stream section."""
    buf = load_bench("ecl_buf")
    return buf.STATED_LEVELS_V, buf.LEVEL_TOL_MV, buf.LOAD_F, float(spec.load()["sdc"]["serial_rate_gbps"])


def stated_input_levels(cell: str, levels_v: dict, c) -> tuple[float, float]:
    """The ideal sources' (low, high) at corner c: levels_v[c.name] (a bench's
    STATED_LEVELS_V); a corner without them is an error naming the cell."""
    if c.name not in levels_v:
        raise ReportError(f"{cell}: no stated logic levels for corner {c.name}")
    return levels_v[c.name]


LIB_NETS = {"vcc": "vcc_lib", "vt": "vt_lib", "vb": "vb", "vee": "0", "sub": "0"}   # the library cells' rails


def library_cell(cell: str) -> tuple[str, str, list[str]]:
    """(text, subcircuit name, ports) of a library cell's hand-written schematic as lib_<cell>."""
    name = f"lib_{cell}"
    text, ports = library_subckt(cell, name)
    return text, name, ports


def pwl_text(points: list[tuple[float, float]]) -> str:
    """The points (ps, V) of an ngspice pwl()."""
    return " ".join(f"{t:.1f}p {v:.6g}" for t, v in points)


def ramp_ps() -> float:
    """A ramp whose 10-90 % time is the specification's sdc.input_transition_ps."""
    return round(float(spec.load()["sdc"]["input_transition_ps"]) / 0.8, 1)


def held_source(name: str, net: str, level: float) -> str:
    """An ideal source on `net` holding `level`: a constant PWL, which a
    state's control lines may alter (source_alters)."""
    return f"{name} {net} 0 dc {level:.6g} pwl({pwl_text([(0.0, level), (1.0, level)])})\n"


def source_alters(points_by_source: dict[str, list[tuple[float, float]]]) -> list[str]:
    """The control lines that set each held source (by lower-case name) to its
    PWL: its dc value (the PWL's first) and the PWL itself."""
    lines = []
    for src, pts in points_by_source.items():
        lines += [f"alter {src} dc = {pts[0][1]:.6g}", f"alter @{src}[pwl] = [ {pwl_text(pts)} ]"]
    return lines


def lower_level_support(owner: str, c: Corner, r: dict, levels_v: tuple[float, float], bias: str,
                        driver: str, out_nets: tuple[str, str], first_high: bool = True) -> str:
    """The library around a series-gated cell: VCC and VT sources of its own
    (vcc_lib, vt_lib) for every library cell, so that the cell's rail
    currents and power are its own; `bias` (hand-written schematic) on the
    bias track vb; and the lower-level chain: ideal held sources VCKA/VCKAN
    at levels_v (low, high), VCKA high where first_high (else low) and VCKAN
    the other, into an ecl_buf (XCKB) and `driver` (XCKS, the cell that
    makes the lower level) onto out_nets, the cell's lower-level pins.
    Defines lib_ecl_buf, which data_driver() instances."""
    lo, hi = levels_v if first_high else levels_v[::-1]
    deck = (f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\nVTLIB vt_lib 0 dc {r['vt']:.6g}\n"
            + held_source("VCKA", "cka", hi) + held_source("VCKAN", "ckan", lo))
    for cell, inst, nets in ((bias, "XBIAS", {}),
                             ("ecl_buf", "XCKB", {"a": "cka", "an": "ckan", "y": "ckb", "yn": "ckbn"}),
                             (driver, "XCKS", {"a": "ckb", "an": "ckbn", "y": out_nets[0], "yn": out_nets[1]})):
        text, name, ports = library_cell(cell)
        deck += text + instance_line(inst, name, ports, {**LIB_NETS, **nets}, f"{owner}'s bench")
    return deck


def data_driver(owner: str, driver: str, inst: str, sources: tuple[str, str], in_nets: tuple[str, str],
                out_nets: tuple[str, str], levels_v: tuple[float, float]) -> str:
    """An ecl_buf (the lib_ecl_buf lower_level_support() defines) driving a
    data pair onto out_nets from two ideal held sources (sources: their
    names, the first high at first, on in_nets) at levels_v (low, high); a
    driver other than ecl_buf is an error."""
    if driver != "ecl_buf":
        raise ReportError(f"{owner}'s bench: DATA_DRIVER {driver} is not the ecl_buf the support defines")
    lo, hi = levels_v
    _text, name, ports = library_cell(driver)
    a, an = in_nets
    return (held_source(sources[0], a, hi) + held_source(sources[1], an, lo)
            + instance_line(inst, name, ports, {"a": a, "an": an, "y": out_nets[0], "yn": out_nets[1],
                                                **LIB_NETS}, f"{owner}'s bench"))


def series_gated_roles(sub, pm: dict[str, str], upper1: tuple, upper0: tuple, lower: tuple,
                       nets: tuple[str, str], outs: tuple[str, str]) -> netlist.Roles:
    """The devices of a series-gated cell (ecl_dlatch, ecl_mux2) by their
    connections. upper1, upper0, lower: ((role, base port), (role, base
    port)) of the pair switched on by the lower pair's first device, the
    pair under its second, and the lower pair, each device found as the npn
    with that base; nets: the names (keys) of the two lower collectors'
    nets. QT: the npn whose collector is the lower first device's emitter;
    QCA/QCAN: the npn whose emitter is the first upper pair's collector;
    the FPD followers on outs (fpd_follower_roles); RE: the resistor on
    QT's emitter; RLA/RLAN: on QCA's / QCAN's collector. Where the wiring
    differs from the schematic's (a damaged copy) the notes say so."""
    one, same = netlist.one, netlist.same
    npns = [d for d in sub.devices if d.kind == "npn"]
    ress = [d for d in sub.devices if d.kind == "res"]
    r = {}
    for k, port in upper1 + upper0 + lower:
        r[k] = one([d for d in npns if same(d.nodes[1], pm[port])], f"npn with base {port.upper()} ({k.upper()})",
                   sub)
    (u1, u1n), (u0, u0n), (lw, lwn) = ((a for a, _ in pair) for pair in (upper1, upper0, lower))
    r["qt"] = one([d for d in npns if same(d.nodes[0], r[lw].nodes[2])],
                  f"npn whose collector is {lw.upper()}'s emitter (QT)", sub)
    r["qca"] = one([d for d in npns if same(d.nodes[2], r[u1].nodes[0])], f"npn on {u1.upper()}'s collector (QCA)",
                   sub)
    r["qcan"] = one([d for d in npns if same(d.nodes[2], r[u1n].nodes[0])],
                    f"npn on {u1n.upper()}'s collector (QCAN)", sub)
    fpd_follower_roles(r, npns, ress, pm, sub, (("p", outs[0]), ("n", outs[1])))
    for k, dev, pin, what in (("re", "qt", 2, "emitter"), ("rla", "qca", 0, "collector"),
                              ("rlan", "qcan", 0, "collector")):
        r[k] = one([d for d in ress if any(same(n, r[dev].nodes[pin]) for n in d.nodes[:2])],
                   f"resistor on {dev.upper()}'s {what} ({k.upper()})", sub)
    notes = []
    on, op = r["qca"].nodes[0], r["qcan"].nodes[0]
    te, t1, t0 = r["qt"].nodes[0], r[lw].nodes[0], r[lwn].nodes[0]
    if not same(r["q1p"].nodes[1], op):
        notes.append(f"Q1P's base on {r['q1p'].nodes[1]}, not OP={op}")
    if not same(r["q1n"].nodes[1], on):
        notes.append(f"Q1N's base on {r['q1n'].nodes[1]}, not ON={on}")
    if not same(r[lwn].nodes[2], te):
        notes.append(f"{lwn.upper()}'s emitter on {r[lwn].nodes[2]}, not QT's collector {te}")
    for ks, low, net in (((u1, u1n), lw, t1), ((u0, u0n), lwn, t0)):
        for k in ks:
            if not same(r[k].nodes[2], net):
                notes.append(f"{k.upper()}'s emitter on {r[k].nodes[2]}, not {low.upper()}'s collector {net}")
    for k, twin in ((u0, u1), (u0n, u1n)):
        if not same(r[k].nodes[0], r[twin].nodes[0]):
            notes.append(f"{k.upper()}'s collector on {r[k].nodes[0]}, not {twin.upper()}'s {r[twin].nodes[0]}")
    if not same(r["qt"].nodes[1], pm["vb"]):
        notes.append(f"QT's base on {r['qt'].nodes[1]}, not VB")
    for k in ("qca", "qcan"):
        if not same(r[k].nodes[1], pm["vcc"]):
            notes.append(f"{k.upper()}'s base on {r[k].nodes[1]}, not VCC")
    return netlist.Roles({k: d.name for k, d in r.items()},
                         {"te": te, nets[0]: t1, nets[1]: t0, "on": on, "op": op}, pm, notes)


def quantity_lets(p: Probe, quantities: tuple[str, ...]) -> dict[str, str]:
    """A bench's dc_lets() from its DC quantities' names: i_<x> the sense
    current i_<x>, v_<n> the voltage of node n, vce_<q> the VCE of role q."""
    out = {}
    for k in quantities:
        if k.startswith("vce_"):
            out[k] = p.vd(f"{k[4:]}_c", f"{k[4:]}_e")
        elif k.startswith("v_"):
            out[k] = p.v(k[2:])
        elif k.startswith("i_"):
            out[k] = p.cur(k)
        else:
            raise EtileError(f"DC quantity {k} is none of i_*, v_*, vce_*")
    return out


def results_corners(results_by_corner: dict) -> dict:
    """The corners of a judge's results; none is an error."""
    if not isinstance(results_by_corner, dict) or not results_by_corner:
        raise ReportError("no corners to judge")
    return results_by_corner


class StateTable:
    """The DC states of a differential cell judged state by state (the
    benches of ecl_dlatch and ecl_mux2): the judges and report tables over
    every state, corner and leg. Everything is read from the bench's module
    namespace `ns` (its globals()) at each call, so that a test's change to
    the module is seen: CELL, STATES, the mapping named by `bits` (each
    state's output bit, 1 where OUTPUT is above OUTPUT_N), STATED_LEVELS_V,
    LEVEL_TOL_MV, STATED_SWING_MV, STATED_SWING_DIFF_MV, BIAS, NPNS and
    DC_QUANTITIES. legs: the output legs' names (lower case; their levels
    are the figures v_<leg>)."""

    def __init__(self, ns: dict, bits: str, legs: tuple[str, str]):
        self.ns, self.bits, self.legs = ns, bits, legs

    def exported(self) -> tuple:
        """The bench's judges, for it to assign by name: (dc_swings (swings),
        judge_levels, judge_dc_swing, judge_tail, judge_vce_dc (judge_vce),
        dc_judges (judges))."""
        return (self.swings, self.judge_levels, self.judge_dc_swing, self.judge_tail, self.judge_vce,
                self.judges)

    def bit(self, state: str) -> int:
        return self.ns[self.bits][state]

    def split(self) -> tuple[list[str], list[str]]:
        """(the states with the output high, those with it low)."""
        states = self.ns["STATES"]
        return [s for s in states if self.bit(s)], [s for s in states if not self.bit(s)]

    value = staticmethod(dc_value)      # one figure of one state, or a ReportError naming it

    def check(self, state: str, d: dict, pairs: tuple) -> str:
        """What is wrong with a DC state ('' if nothing): for each (name,
        key_p, key_n, bits) of pairs, key_p - key_n must have the sign of the
        state's bit in bits (an output in the other solution, or a drive that
        did not arrive, is an error)."""
        if state not in self.ns[self.bits]:
            return f"no such state of {self.ns['CELL']} (states {', '.join(self.ns['STATES'])})"
        out = []
        for what, key_p, key_n, bits in pairs:
            want = bits[state]
            a, b = d.get(key_p), d.get(key_n)
            if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (a, b)):
                out.append(f"no {key_p} / {key_n}")
                continue
            diff = a - b
            if diff == 0 or (diff > 0) != bool(want):
                out.append(f"{what} - {what}N = {diff * 1e3:+.1f} mV, but the state has {what} "
                           f"{'high' if want else 'low'}")
        return "; ".join(out)

    def swings(self, res: dict, cname: str) -> dict[str, tuple[float, str]]:
        """The least DC swing (mV) at one corner, over every pair of states:
        each leg its lowest high level less its highest low level (the output
        leg high in the states whose bit is 1, its complement in the others),
        and the differential the least difference of the high states less the
        greatest of the low states. {leg or 'diff': (mV, 'high state - low state')}."""
        g = lambda st, k: self.value(res, cname, st, k)  # noqa: E731
        ones, zeros = self.split()
        p, n = (f"v_{leg}" for leg in self.legs)
        out = {}
        for leg, fn, hi_states, lo_states in (
                (self.legs[0], lambda s: g(s, p), ones, zeros),
                (self.legs[1], lambda s: g(s, n), zeros, ones),
                ("diff", lambda s: g(s, p) - g(s, n), ones, zeros)):
            sh = min(hi_states, key=fn)
            sl = max(lo_states, key=fn)
            out[leg] = ((fn(sh) - fn(sl)) * 1e3, f"{sh} - {sl}")
        return out

    def judge_levels(self, results_by_corner: dict[str, dict], stated: dict | None = None) -> Verdict:
        """Each output leg's DC level in every state, at every corner, within
        LEVEL_TOL_MV of the stated library level (high where the state has
        that leg high): the largest |level - stated| (mV)."""
        stated = stated or self.ns["STATED_LEVELS_V"]
        tol = self.ns["LEVEL_TOL_MV"]
        p, n = (f"v_{leg}" for leg in self.legs)
        worst, where = -1.0, ""
        for cname, res in results_corners(results_by_corner).items():
            if cname not in stated:
                raise ReportError(f"no stated levels for corner {cname}")
            lo, hi = stated[cname]
            for state in self.ns["STATES"]:
                b = self.bit(state)
                for key, want in ((p, hi if b else lo), (n, lo if b else hi)):
                    d = abs(self.value(res, cname, state, key) - want) * 1e3
                    if d > worst:
                        worst, where = d, f"{cname}/{state}/{key}"
        return Verdict(worst <= tol, worst, where, tol)

    def judge_dc_swing(self, results_by_corner: dict[str, dict]) -> Verdict:
        """The least DC swing at any corner (swings), each leg against
        STATED_SWING_MV and the differential against STATED_SWING_DIFF_MV;
        judged as the least ratio swing / stated (must be at least 1)."""
        worst, where, detail = math.inf, "", ""
        single, diff = self.ns["STATED_SWING_MV"], self.ns["STATED_SWING_DIFF_MV"]
        for cname, res in results_corners(results_by_corner).items():
            for k, (v, states) in self.swings(res, cname).items():
                stated = diff if k == "diff" else single
                if v / stated < worst:
                    worst, where = v / stated, f"{cname}/{k}"
                    detail = f"{v:.1f} mV ({states}) against the stated {stated:g} mV"
        return Verdict(worst >= 1.0 and single >= float(spec.limit("swing_pad_single_ended_min_mv")),
                       worst, where, 1.0, detail)

    def _bias(self, corners) -> object:
        bias = self.ns["BIAS"]
        bm = load_bench(bias)
        for c in corners:
            if c not in bm.STATED_TAIL_MA:
                raise ReportError(f"{bias} states no tail current for corner {c}")
        return bm

    def judge_tail(self, results_by_corner: dict[str, dict]) -> Verdict:
        """The tail current (i_tail) in every state against the bias cell's
        (BIAS's) stated value, within its tolerance."""
        bias = self.ns["BIAS"]
        corners = results_corners(results_by_corner)
        bm = self._bias(corners)
        worst, where, detail = -1.0, "", ""
        for cname, res in corners.items():
            for state in self.ns["STATES"]:
                i = self.value(res, cname, state, "i_tail")
                err = i * 1e3 / bm.STATED_TAIL_MA[cname] - 1
                if abs(err) > worst:
                    worst, where = abs(err), f"{cname}/{state}"
                    detail = (f"{i * 1e3:.4f} mA against {bias}'s stated {bm.STATED_TAIL_MA[cname]:g} mA "
                              f"({err:+.2%})")
        return Verdict(worst <= bm.TAIL_TOL_REL, worst, where, bm.TAIL_TOL_REL, detail)

    def judge_vce(self, results_by_corner: dict[str, dict]) -> Verdict:
        """The VCE of every npn13G2 (NPNS) in every state of STATES at every
        corner within limits.vce_dc_max_v (judge_vce); a state missing from a
        corner's results, or from its list of states, is an error."""
        npns = self.ns["NPNS"]
        for cname, res in results_corners(results_by_corner).items():
            listed = res.get("states") if isinstance(res, dict) else None
            for state in self.ns["STATES"]:
                if not isinstance(listed, (list, tuple)) or state not in listed:
                    raise ReportError(f"corner {cname}: state {state} not among its states {listed}")
                self.value(res, cname, state, f"vce_{npns[0]}")
        return judge_vce(results_by_corner, tuple(f"vce_{q}" for q in npns))

    def judges(self) -> dict:
        """The bench's dc_judges(): levels, DC swing, tail current, VCE."""
        return {
            "levels": (self.judge_levels,
                       f"stated library levels, each leg within {self.ns['LEVEL_TOL_MV']:g} mV, every state"),
            "swing_dc": (self.judge_dc_swing,
                         "swing / stated swing, each leg and differential, over every pair of states"),
            "tail_current": (self.judge_tail, f"{self.ns['BIAS']}'s stated tail current, relative, every state"),
            "vce_dc": (self.judge_vce, "limits.vce_dc_max_v, every npn13G2 in every state"),
        }

    def table(self, dc: dict, columns: tuple) -> list[str]:
        """The report's DC tables: one row per corner and state with the
        columns ((head, keys, scale, format): the figures keys times scale,
        joined by ' / '), the tail's VCE and current against the bias cell's
        stated current, and the least swings. Every figure of DC_QUANTITIES
        must be there, else one error names it."""
        bm = self._bias(results_corners(dc))
        states = self.ns["STATES"]
        for c, res in dc.items():
            for st in states:
                for k in self.ns["DC_QUANTITIES"]:
                    self.value(res, c, st, k)
        L = ["| corner | state | " + " | ".join(h for h, *_ in columns) + " |", "|---|---|" + "---|" * len(columns)]
        for c, res in dc.items():
            for st in states:
                d = res[st]
                cells = [" / ".join(f"{d[k] * scale:{fmt}}" for k in keys) for _h, keys, scale, fmt in columns]
                L.append(f"| {c} | {st} | " + " | ".join(cells) + " |")
        L += ["", f"| corner | state | tail VCE (V) | tail current (mA) | {self.ns['BIAS']}'s stated (mA) | "
              "difference |", "|---|---|---|---|---|---|"]
        for c, res in dc.items():
            for st in states:
                d = res[st]
                stated = bm.STATED_TAIL_MA[c]
                L.append(f"| {c} | {st} | {d['vce_qt']:.3f} | {d['i_tail'] * 1e3:.4f} | {stated:g} | "
                         f"{d['i_tail'] * 1e3 / stated - 1:+.2%} |")
        p, n = (leg.upper() for leg in self.legs)
        L += ["", f"| corner | least DC swing {p} / {n} (mV) | differential (mV) | stated single-ended / "
              "differential (mV) |", "|---|---|---|---|"]
        for c, res in dc.items():
            s = self.swings(res, c)
            L.append(f"| {c} | {s[self.legs[0]][0]:.1f} / {s[self.legs[1]][0]:.1f} | {s['diff'][0]:.1f} | "
                     f"{self.ns['STATED_SWING_MV']:g} / {self.ns['STATED_SWING_DIFF_MV']:g} |")
        return L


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
# Added with rpd_ef and the study (2026-12-17): the least and greatest VCE
# over a transient within 10 % or 30 mV (the largest extracted-against-
# schematic difference seen was 22 mV, fpd_ef's Q1 into 100 fF and D1 into
# 500 fF); power within 3 % (0.4 % seen at the design point); delay-against-
# load slopes within 20 %, as delays; rpd_ef's resistor as R1, R2. The
# current floor is 10 nA, so that rpd_ef's 1.9 uA base current halved is
# caught. Each still catches a factor of 2 and min for max.
TOLERANCES = {
    "i_": (0.02, 1e-8), "i_ma": (0.02, 1e-5), "v": (0.02, 0.005), "r1": (0.02, 0.5), "r2": (0.02, 5.0),
    "swing": (0.10, 10.0), "delay": (0.20, 0.3), "shoot": (0.30, 2.0),
    "ringing": (0.30, 2.0), "margin": (0.20, 15.0),
    "vce_tran": (0.10, 0.03), "p_": (0.03, 0.01), "per_pf": (0.20, 2.0), "rpd": (0.02, 1.0),
}


def _tol(key: str) -> tuple[float, float]:
    leaf = key.split(".")[-1]
    if re.fullmatch(r"vce_\w+_(min|max)", leaf):
        return TOLERANCES["vce_tran"]
    if leaf.endswith("_ps_per_pf"):
        return TOLERANCES["per_pf"]
    if leaf.startswith("p_") and leaf.endswith("_mw"):
        return TOLERANCES["p_"]
    if leaf.endswith("_time_ps"):
        return TOLERANCES["delay"]
    for pat in ("delay", "swing", "shoot", "ringing", "margin"):
        if pat in leaf:
            return TOLERANCES[pat]
    if leaf in ("r1", "r2", "rpd"):
        return TOLERANCES[leaf]
    if leaf.startswith("i_"):
        # the same 10 nA floor for a current in A (DC) and in mA (transient means)
        return TOLERANCES["i_ma"] if leaf.endswith("_ma") else TOLERANCES["i_"]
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
        if math.isinf(a) and a == b and leaf.endswith("_ps"):
            # both netlists agree that the edge did not complete before the next input edge
            out.append((key, a, b, True))
            continue
        ok = math.isfinite(a) and math.isfinite(b) and \
            abs(a - b) <= max(rel * max(abs(a), abs(b)), floor)
        out.append((key, a, b, ok))
    # a least value above its greatest (min and max exchanged) in either set, whatever the tolerance:
    # a narrow range (QT's VCE moves by less than the 10 % tolerance) would hide the exchange otherwise
    for figs, which in ((fa, "a"), (fb, "b")):
        for key in figs:
            if key.endswith("_min") and key[:-4] + "_max" in figs and figs[key] > figs[key[:-4] + "_max"]:
                out.append((key[:-4] + f"_min_above_max_{which}", figs[key], figs[key[:-4] + "_max"], False))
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




# ------------------------------------------------------------ the step check

def refined_step_ps() -> float:
    """The maximum time step of the step check's runs: TMAX_PS / STEP_REFINE."""
    return TMAX_PS / STEP_REFINE


def refined_runs(netlist_file: Path, bench, corners=("typ", "slow"), tag: str = "sim",
                 overrides: dict | None = None) -> dict:
    """The bench's transient at each corner again, with the maximum time step
    refined_step_ps() (tran_test's results by corner; {} for a bench with no
    transient test)."""
    if not has_tran(bench):
        return {}
    return {c: tran_test(netlist_file, c, bench, run_name=f"{tag}-tran-step", overrides=overrides,
                         max_step_ps=refined_step_ps()) for c in corners}


def step_check(bench_step: dict, refined: dict) -> list[tuple[str, float, float, bool]]:
    """The step check: each corner's transient figures (tran_figures) at the
    benches' maximum step against the same bench at refined_step_ps(), figure
    by figure, within the comparison's own tolerance (compare(): the same
    tolerances, the rise/fall order, min above max). Both arguments are
    tran_test results by corner. Returns compare()'s rows, keyed
    'tran.<corner>.<figure>'; a row not ok is a figure that moved with the
    solver's step. Two results that do not record those two steps, or
    corners that differ, are an error: the check never compares a run with
    itself."""
    if not bench_step or set(bench_step) != set(refined):
        raise ReportError(f"step check: corners {sorted(bench_step)} against {sorted(refined)}")
    for which, res, want in (("bench-step", bench_step, TMAX_PS), ("refined", refined, refined_step_ps())):
        for c, f in res.items():
            got = f.get("max_step_ps")
            if not isinstance(got, (int, float)) or abs(got - want) > 1e-12:
                raise ReportError(f"step check: the {which} run at {c} records maximum step {got!r} ps, "
                                  f"not {want:g} ps")
    return compare({f"tran.{c}": tran_figures(f) for c, f in bench_step.items()},
                   {f"tran.{c}": tran_figures(f) for c, f in refined.items()})


def moved(rows: list[tuple[str, float, float, bool]]) -> dict[str, float]:
    """The figures a step check found moved: {key: the refined run's value}."""
    return {k: b for k, _a, b, ok in rows if not ok}


# ---------------------------------------------------------------- the runner

def tran_judges(bench) -> dict:
    """The transient verdicts a bench gates on: name -> (judge, what its limit is).
    A bench's own tran_judges() replaces the output stages' set below; a bench
    without a transient test has none."""
    if not has_tran(bench):
        return {}
    if hasattr(bench, "tran_judges"):
        return bench.tran_judges()
    return {
        "swing_pad": (lambda t: judge_swing(t, bench.STATED_SWING_PAD_MV), "the stated swing, mV"),
        "ringing": (judge_ringing, "the margin left after ringing, mV, must stay above it"),
        "delays": (judge_delays, "one bit at the stated rate, ps"),
    }


def run_all(netlist_file: Path, bench, corners=("typ", "slow"), tag: str = "sim",
            overrides: dict | None = None) -> dict:
    """DC and transient tests at each corner, with the verdicts."""
    dc = {c: dc_test(netlist_file, c, bench, run_name=f"{tag}-dc", overrides=overrides) for c in corners}
    tr = {c: tran_test(netlist_file, c, bench, run_name=f"{tag}-tran", overrides=overrides)
          for c in corners} if has_tran(bench) else {}
    verdicts = {}
    for k, (fn, what) in bench.dc_judges().items():
        verdicts[k] = dict(vars(fn(dc)), what=what)
    for k, (fn, what) in tran_judges(bench).items():
        verdicts[k] = dict(vars(fn(tr)), what=what)
    return {"netlist": str(netlist_file), "cell": bench.CELL, "dc": dc, "tran": tr, "verdicts": verdicts}


TRAN_FIGURES = ("swing_settled_mv", "swing_eye_mv", "rise_delay_ps", "fall_delay_ps", "rise_time_ps",
                "fall_time_ps", "overshoot_mv", "undershoot_mv", "ringing_mv", "margin_left_mv",
                "v_hi", "v_lo", "p_cell_mw")


def tran_figures(f: dict) -> dict:
    """The figures of one transient that compare() takes: the output's, each
    npn13G2's VCE extremes, each rail's mean current, the current sunk into
    VT and the cell's power (VCC x I(VCC), rail_power)."""
    keys = list(TRAN_FIGURES) + sorted(k for k in f if re.fullmatch(r"vce_\w+_(min|max)", k)
                                       or re.fullmatch(r"(i_\w+_mean_ma|i_\w+_sunk_ma|p_\w+_mw)", k))
    missing = [k for k in keys if k not in f]
    if missing:
        raise ReportError(f"transient result lacks {missing}")
    out = {k: f[k] for k in dict.fromkeys(keys)}
    for leg in ("leg_n", "diff"):          # a differential bench's complement leg and difference
        if leg in f:
            lost = [k for k in TRAN_FIGURES if k != "p_cell_mw" and k not in f[leg]]
            if lost:
                raise ReportError(f"transient result's {leg} lacks {lost}")
            out[leg] = {k: f[leg][k] for k in TRAN_FIGURES if k != "p_cell_mw"}
    return out


def figures(result: dict, bench) -> dict:
    """The figure set compare() takes: DC per corner and state, transient per corner."""
    out: dict = {}
    for c, res in result["dc"].items():
        for state in res.get("states", STATES):
            out[f"dc.{c}.{state}"] = {k: v for k, v in res[state].items() if k in bench.DC_QUANTITIES}
    for c, f in result["tran"].items():
        out[f"tran.{c}"] = tran_figures(f)
    return out


def main(argv=None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(description="a cell's DC and transient benches at typ and slow")
    ap.add_argument("cell")
    ap.add_argument("netlist", nargs="?", help="default: the cell's hand-written schematic")
    ap.add_argument("--tag", default="sim")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--compare", help="a figures JSON (e.g. from the schematic) to compare with")
    a = ap.parse_args(argv)
    bench = load_bench(a.cell)
    net = Path(a.netlist) if a.netlist else cells_root() / a.cell / f"{a.cell}.spice"
    res = run_all(net, bench, a.corners, a.tag)
    figs = figures(res, bench)
    out = rundir.run_dir(f"{a.tag}-figures", fresh=False)
    rundir.write_atomic(out / "result.json", json.dumps(res, indent=1, default=str))
    rundir.write_atomic(out / "figures.json", json.dumps(figs, indent=1))
    tables = bench.dc_table(res["dc"])
    if has_tran(bench):
        tables += [""] + tran_table(res["tran"], getattr(bench, "LEG_NAMES", None)) + [""] + vce_table(res["tran"])
    for line in tables:
        print(line)
    ok = True
    for k, v in res["verdicts"].items():
        print(f"VERDICT {k}: {'PASS' if v['ok'] else 'FAIL'} worst {v['worst']:.4g} at {v['where']} "
              f"(limit {v['limit']:.4g}: {v['what']}) {v['detail']}")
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


# ---------------------------------------------------------------- report tables

def _stepped(tran: dict, refined: dict | None) -> dict[str, float]:
    """The figures of `tran` that the step check finds moved at the refined
    step ({} without a refined run): {'tran.<corner>.[<leg>.]<figure>': the
    refined value}."""
    return moved(step_check(tran, refined)) if refined else {}


def _shown(value: float, fmt: str, key: str, stepped: dict[str, float]) -> str:
    """A figure as the tables print it; one that moved with the step carries
    the refined run's value beside it."""
    s = format(value, fmt)
    if key in stepped:
        s += f" ({format(stepped[key], fmt)} at {refined_step_ps():g} ps)"
    return s


def tran_table(tran: dict, leg_names: dict[str, str] | None = None, refined: dict | None = None) -> list[str]:
    """Markdown rows of the output's transient figures, one row per corner (a
    differential bench: one row per corner and leg, the legs named by
    leg_names {'out': .., 'leg_n': .., 'diff': ..}). refined: the same bench
    at the step check's step (refined_runs()); a figure that moved by more
    than the comparison's tolerance shows the refined value beside it."""
    stepped = _stepped(tran, refined)
    diff = any("leg_n" in f for f in tran.values())
    head = "| corner | load | swing eye / settled (mV) | delay rise / fall (ps) | 20-80 % rise / fall (ps) | " \
        "overshoot / undershoot (mV) | ringing vs margin (mV) |"
    if not diff:
        L = [head + f" {POWER_HEAD} |", "|---|---|---|---|---|---|---|---|---|"]
    else:
        L = [head.replace("| load |", "| load | leg |"), "|---|---|---|---|---|---|---|---|"]
    names = leg_names or {"out": "out", "leg_n": "out_n", "diff": "out - out_n"}
    for c, f in tran.items():
        legs = [("out", f)] + ([("leg_n", f["leg_n"]), ("diff", f["diff"])] if diff else [])
        for leg, g in legs:
            pre = f"tran.{c}." + ("" if leg == "out" else f"{leg}.")

            def s(k, fmt):
                return _shown(g[k], fmt, pre + k, stepped)
            row = (f"| {c} | {f.get('load', PAD)} |" + (f" {names[leg]} |" if diff else "")
                   + f" {s('swing_eye_mv', '.1f')} / {s('swing_settled_mv', '.1f')} | "
                   f"{s('rise_delay_ps', '.2f')} / {s('fall_delay_ps', '.2f')} | "
                   f"{s('rise_time_ps', '.2f')} / {s('fall_time_ps', '.2f')} | "
                   f"{s('overshoot_mv', '.1f')} / {s('undershoot_mv', '.1f')} | "
                   f"{s('ringing_mv', '.1f')} vs {g['noise_margin_mv']:.1f} |")
            if not diff:
                row += f" {power_cells(f, stepped=stepped, pre=pre)} |"
            L.append(row)
    if diff:
        L += ["", f"| corner | {POWER_HEAD} |", "|---|---|---|"]
        for c, f in tran.items():
            L.append(f"| {c} | {power_cells(f, stepped=stepped, pre=f'tran.{c}.')} |")
    return L


# The power columns of every table that shows a cell's power (definitions.power).
POWER_HEAD = "I from VCC / sunk into VT (mA) | P cell = VCC x I(VCC) (mW)"


def power_cells(f: dict, i_vcc: str = "i_vcc_mean_ma", i_vt: str = "i_vt_sunk_ma", p: str = "p_cell_mw",
                stepped: dict[str, float] | None = None, pre: str = "") -> str:
    """The two cells under POWER_HEAD: the mean current from VCC and the
    current sunk into VT ('-' for a cell without VT), and the power. A figure
    that is not there is an error, not a blank. stepped, pre: as tran_table's
    (a figure that moved with the step shows its refined value)."""
    for k in (i_vcc, p):
        if not isinstance(f.get(k), (int, float)):
            raise ReportError(f"power columns: no {k}")
    st = stepped or {}
    vt = f.get(i_vt)
    return (f"{_shown(f[i_vcc], '.3f', pre + i_vcc, st)} / "
            f"{'-' if vt is None else _shown(vt, '.3f', pre + i_vt, st)} | {_shown(f[p], '.3f', pre + p, st)}")


def vce_table(tran: dict, refined: dict | None = None) -> list[str]:
    """Markdown rows: least and greatest VCE of each npn13G2 over the transient
    (fig.vce_transient), beside the range the kit's model states valid.
    refined: as tran_table's; a least or greatest VCE that moved with the
    step shows the refined value beside it, and where the two runs place the
    device differently against the range, both are said."""
    lo, hi = model_vce_range()
    stepped = _stepped(tran, refined)

    def where(a, b):
        return "inside" if lo <= a and b <= hi else ("below its least" if a < lo else "") + \
            (" and " if a < lo and b > hi else "") + ("above its greatest" if b > hi else "")
    L = [f"| corner | device | least VCE (V) | greatest VCE (V) | model's stated range {lo:g} to {hi:g} V |",
         "|---|---|---|---|---|"]
    for c, f in tran.items():
        for k in sorted(k[:-4] for k in f if re.fullmatch(r"vce_\w+_min", k)):
            a, b = f[f"{k}_min"], f[f"{k}_max"]
            w = where(a, b)
            if refined:
                w2 = where(refined[c][f"{k}_min"], refined[c][f"{k}_max"])
                if w2 != w:
                    w = f"{w} at {TMAX_PS:g} ps, {w2} at {refined_step_ps():g} ps"
            L.append(f"| {c} | {k[4:].upper()} | {_shown(a, '.3f', f'tran.{c}.{k}_min', stepped)} | "
                     f"{_shown(b, '.3f', f'tran.{c}.{k}_max', stepped)} | {w} |")
    return L


if __name__ == "__main__":
    import sys
    from .cli import run as cli_run
    from . import sim as _imported     # the module the benches import (its History, Verdict), not this copy
    raise SystemExit(cli_run(_imported.main, sys.argv[1:], "etile.sim"))
