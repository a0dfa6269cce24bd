"""A logic cell's bit stream: ngspice on its extracted netlist against its Verilog model.

The specification's ci.pex_sim asks that ngspice on each logic cell's
extracted netlist matches the cell's Verilog model at typ and slow. This
module does it for any logic cell with a differential input and output, and
for a clocked one (a latch, or a 2:1 multiplexer whose select is a clock)
whose bench names its clock pins; the cell needs
only its folder (cells/<cell>/), its hand-written schematic, its Verilog
model cells/<cell>/<cell>.v and a bench whose marked section
'# --- bit stream (etile/stream.py)' names:

  INPUT, INPUT_N, OUTPUT, OUTPUT_N   the differential data input and output
  STATED_SWING_MV                    each output leg's stated single-ended swing
  STATED_SWING_DIFF_MV               the stated differential swing (peak to peak)
  STREAM_SWING_MV                    the least |OUTPUT - OUTPUT_N| at a sample:
                                     half STATED_SWING_DIFF_MV (checked)
  BIAS                               the bias cell on VB, where the cell has a VB port
and, for a clocked cell (a bench without CLOCK is a combinational one):
  CLOCK, CLOCK_N       the clock pins (a mux's select pins the same way)
  CLOCK_DRIVER         the library cell whose outputs drive the clock pins;
                       its input is driven by an instance of DATA_DRIVER
  DATA_DRIVER          the library cell that drives INPUT / INPUT_N
  FANOUT_CELL          each output leg drives sdc.max_fanout of its inputs
and either, for a latch:
  TRANSPARENT          "high" or "low": OUTPUT follows INPUT while CLOCK is
                       above (below) CLOCK_N
or, for a 2:1 multiplexer (CLOCK, CLOCK_N its select pins):
  INPUT2, INPUT2_N     its second differential data input (INPUT, INPUT_N
                       the first), driven by a DATA_DRIVER of its own
  SELECT_HIGH          "INPUT2" or "INPUT": OUTPUT follows that input while
                       CLOCK is above CLOCK_N, the other one while below
A combinational cell is its own driver and its own load. Every other cell
named (drivers, loads) gives its pins (INPUT, INPUT_N, OUTPUT, OUTPUT_N),
stated levels and swings through its own bench. Kept in parts so that tests
can feed each one synthetic data:

  pattern   prbs()          the library's PRBS (PRBS_POLY, PRBS_SEED, PRBS_BITS);
            stream_pattern(), mux_split()   a multiplexer's
  model     model_bits()    iverilog + vvp on a testbench that drives the
                            model's input legs (and clock legs) and samples
                            its outputs; expected_stream() chains the
                            driver's model and the cell's
  running   stream_run()    one ngspice run (the circuit below)
  measuring latency(), output_phase(), sample(), leg_transients(),
            clock_phases(), select_phases()
  judging   judge_stream(), judge_legs(), judge_clock(), judge_select()
  runner    run_rate(), rate_sweep(), main()   (python -m etile.stream <cell>)

Stated test conditions (the README states them):
  pattern  PRBS7, x^7 + x^6 + 1, a Fibonacci LFSR seeded with all ones, one
           full period (127 bits); the bit out is the feedback bit (the XOR
           of stages 7 and 6), which is then shifted into stage 1.
           A multiplexer: two periods (254 bits) at its output, split as
           the serialiser splits its stream, INPUT the even bits and INPUT2
           the odd ones; each is then a full period of the same PRBS7 at
           another phase (INPUT from the state 0b0000111, INPUT2 from all
           ones: MUX_SEEDS), so each input and the output carry every
           7-bit word.
  source   an ideal differential source at the stated levels of the cell it
           drives (its bench's input_levels), the input held low for
           sim.LEAD_PS, then one bit per UI from the bit boundaries
           lead + i UI with linear ramps whose 10-90 % time is the
           specification's sdc.input_transition_ps (sim.pwl_pattern):
           INPUT with the bits, INPUT_N with their complement.
  circuit  combinational: the source drives one instance of the cell (the
           driver: the library's own edges at the cell under test), which
           drives the cell under test; its two output legs drive the inputs
           of sdc.max_fanout more instances (their outputs unloaded); all
           from the same netlist file.
           clocked: the source drives DATA_DRIVER, whose outputs drive
           INPUT / INPUT_N; an ideal differential clock source at the
           DATA_DRIVER's stated levels drives a second DATA_DRIVER, which
           drives CLOCK_DRIVER, whose outputs drive CLOCK / CLOCK_N; the
           output legs drive sdc.max_fanout FANOUT_CELL inputs. The clock
           period is one UI (one data bit per clock period); the clock is
           transparent from lead + i UI + UI/4 to lead + i UI + 3 UI/4 (the
           ramps start there) and through the lead-in (so that the DC start
           has a defined state), so each data edge at the sources falls in
           the middle of the opaque phase: the sampled output bit i is the
           value held after the data has moved on to bit i+1 (the hold) and
           taken while transparent.
           multiplexer: rates are the output's; the circuit as a latch's,
           with a second source and DATA_DRIVER on INPUT2 / INPUT2_N. The
           select is a clock at half the output rate: INPUT selected in the
           even output bits (from lead + j UI, the ramps start there) and
           INPUT2 in the odd ones, through the lead-in and after the last
           bit. Each input runs at half the output rate, INPUT's bit k from
           lead + (2k - 1/2) UI and INPUT2's from lead + (2k + 1/2) UI
           (mux_leads): each input changes in the middle of an output bit
           in which the other is selected, as the serialiser's latches
           deliver it (the README: half-rate clocking).
           One bias_mirror (hand-written schematic, its own VCC source) on
           VB for all instances; their tails must not exceed the number one
           bias_mirror feeds (its bench's TAIL_COUNT). Where they would (a
           multiplexer's two data drivers), the data drivers sit on a
           second bias_mirror of their own and the rest on the first, each
           within the count (bias_plan).
  sampling at the centre of each OUTPUT bit, found from the output's own
           zero crossings: phase = the mean phase of the differential
           output's zero crossings on the UI grid lead + k UI (a circular
           mean, so that crossings on both sides of a grid line average
           right), put into the right bit by the latency (the whole bits
           between the source's edges and the output's crossings, paired as
           latency() pairs them); sample i at lead + i UI + phase + UI/2,
           half a bit after the output's mean crossing. The driver's output
           (the cell's input) the same way from its own crossings (a
           multiplexer's two, each on its own input's grid). The model is
           sampled in the hold (a latch), at mid-bit (combinational), or a
           quarter into each output bit (a multiplexer: after the select's
           change and before the unselected input's).
  verdict  at every sample:
           bits     the sign of OUTPUT - OUTPUT_N equals the model's bit;
           |v|      |OUTPUT - OUTPUT_N| >= STATED_SWING_DIFF_MV / 2 (a
                    differential swing is peak to peak, -|v| to +|v|);
           legs     each leg's swing at the sample, 2 (v_leg - mid) on the
                    side the model's bit puts it (OUTPUT above mid for a 1,
                    OUTPUT_N below; negative on the wrong side), >=
                    STATED_SWING_MV; mid = (low + high) / 2 of the cell's
                    stated levels (its bench's input_levels at the corner:
                    the library's logic cells take and give the same level,
                    L2). A leg symmetric about mid that swings
                    STATED_SWING_MV peak to peak is STATED_SWING_MV / 2 from
                    mid at each sample.
           latch    each zero crossing of OUTPUT - OUTPUT_N lies in a
                    transparent phase of the clock at the cell's pins
                    (CLOCK - CLOCK_N, from a transparent edge to the next
                    opaque edge; the lead-in counts as transparent): the
                    output changes only while the latch is transparent;
                    and, as a condition of the test, each zero crossing of
                    INPUT - INPUT_N at the pins after the first opaque edge
                    lies in an opaque phase.
           mux      as a condition of the test: each zero crossing of
                    INPUT - INPUT_N at the pins lies in a phase in which
                    INPUT2 is selected (CLOCK - CLOCK_N at the pins; the
                    lead-in selects INPUT2), each of INPUT2 - INPUT2_N's in
                    one in which INPUT is (judge_select). A multiplexer
                    changes its output at the select's edges and has no
                    transparent phase to hold it to.
           For the cell under test against the model of the driver and the
           cell in series, and for the driver's output (each of a
           multiplexer's two) against the driver's model on the source's
           bits, each judged with the stated figures of the cell that
           drives it. All must pass: a
           fault of the cell that the driver undoes (an inverted leg in
           every instance) shows in the driver's stream.
  reported each leg's (and the difference's) settled high and low (the mean
           over the last 20 % of its longest run, up to the centre of the
           run's last bit), the greatest overshoot above the settled high
           after a rising edge and undershoot below the settled low after a
           falling edge, and the greatest ringing (after an edge's extreme,
           the largest swing back past the settled level: the sim module's
           definition), each over the window from the output bit's start
           (its grid crossing) to the centre of the run's last bit.
"""
from __future__ import annotations

import bisect
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import EtileError, ReportError, cells_root, kit, netlist, rundir, sim, spec

# ------------------------------------------------------------------ pattern

PRBS_NAME = "PRBS7"
PRBS_POLY = (7, 6)            # x^7 + x^6 + 1: the feedback taps, stages 7 and 6
PRBS_SEED = 0b1111111         # all ones (stage k is bit k-1)
PRBS_BITS = 127               # one full period, 2^7 - 1

CORNERS = ("typ", "slow")
# Lower rates tried, fastest first, where the stream fails at its top rate
# (the highest at which it passes is reported); limits.function_rate_min_gbps
# always runs and gates.
FALLBACK_RATES_GBPS = (30.0, 20.0)
TAIL_UI = 2                   # the waveform runs this many bits past the pattern (the latency)
# The serialiser is half-rate clocked (README): at sdc.serial_rate_gbps the
# latches take one bit per clock period at half that rate.
CLOCKED_RATE_DIVISOR = 2
# A 2:1 multiplexer (the serialiser's last stage) gives sdc.serial_rate_gbps
# at its output; its select is a clock at half the output rate (one output
# bit on each half of its period) and each data input runs at half the
# output rate.
MUX_INPUTS = 2
# The multiplexer's pattern: PRBS_BITS bits on each data input, two periods
# of the library's PRBS7 at the output, split as the serialiser splits its
# stream (INPUT the even output bits 0, 2, ..., INPUT2 the odd ones). A
# PRBS7 taken at every second bit is the same PRBS7 at another phase, so
# each input carries a full period of PRBS7 of its own: INPUT from the
# register state 0b0000111 (the library's pattern 63 bits on), INPUT2 from
# all ones (the library's pattern itself). A test checks both.
MUX_SEEDS = (0b0000111, 0b1111111)
SETTLED_FRACTION = 0.2        # the settled level: the mean over this last part of the longest run


def prbs(n: int, poly: tuple[int, ...] = PRBS_POLY, seed: int = PRBS_SEED) -> str:
    """n bits ('0'/'1') of a Fibonacci LFSR.

    poly: the exponents of the polynomial's terms other than 1, (7, 6) for
    x^7 + x^6 + 1; the register has max(poly) stages. seed: the register's
    first state, stage k = bit k-1 (non-zero). Each step the bit out is the
    XOR of the stages named by poly; it is then shifted into stage 1 (stage
    k moves to k+1, the last stage drops out)."""
    if n < 0:
        raise ValueError(f"prbs: n = {n}")
    if not poly or any(not isinstance(t, int) or t < 1 for t in poly) or len(set(poly)) != len(poly):
        raise ValueError(f"prbs: polynomial exponents {poly!r}")
    m = max(poly)
    if not 0 < seed < (1 << m):
        raise ValueError(f"prbs: seed {seed:#x} is zero or wider than {m} stages")
    reg = [(seed >> k) & 1 for k in range(m)]          # reg[k] is stage k+1
    out = []
    for _ in range(n):
        b = 0
        for t in poly:
            b ^= reg[t - 1]
        out.append("1" if b else "0")
        reg = [b] + reg[:-1]
    return "".join(out)


def pattern() -> str:
    """The library's bit-stream pattern: PRBS_BITS bits of PRBS7."""
    return prbs(PRBS_BITS, PRBS_POLY, PRBS_SEED)


def mux_split(bits: str) -> tuple[str, str]:
    """A multiplexer's output stream split into its data inputs' streams, as
    the serialiser splits it: INPUT the even output bits (0, 2, ...),
    INPUT2 the odd ones. An odd number of bits, or a bit not 0/1, is an
    error."""
    if not bits or len(bits) % MUX_INPUTS or set(bits) - {"0", "1"}:
        raise ValueError(f"a multiplexer's stream is an even number of 0/1 bits: {bits!r}")
    return bits[0::2], bits[1::2]


def stream_pattern(cell: str) -> str:
    """The output bits of a cell's stream: the library's pattern(), or for a
    multiplexer MUX_INPUTS periods of it (PRBS_BITS bits on each data
    input, mux_split)."""
    ck = clocking(sim.load_bench(cell))
    if ck is not None and ck["kind"] == "mux":
        return prbs(MUX_INPUTS * PRBS_BITS, PRBS_POLY, PRBS_SEED)
    return pattern()


# ------------------------------------------------------------------ the bench's names

PIN_NAMES = ("INPUT", "INPUT_N", "OUTPUT", "OUTPUT_N")
CLOCK_NAMES = ("CLOCK", "CLOCK_N", "CLOCK_DRIVER", "DATA_DRIVER", "FANOUT_CELL")
LATCH_NAMES = ("TRANSPARENT",)
MUX_NAMES = ("INPUT2", "INPUT2_N", "SELECT_HIGH")


def pins(bench) -> tuple[str, str, str, str]:
    """(INPUT, INPUT_N, OUTPUT, OUTPUT_N) of a bench: the stream needs all four."""
    lost = [n for n in PIN_NAMES if not getattr(bench, n, None)]
    if lost:
        raise EtileError(f"bench of {bench.CELL} names no {lost}: the bit stream needs a differential "
                         "input and output")
    return tuple(getattr(bench, n) for n in PIN_NAMES)


def clocking(bench) -> dict | None:
    """The clock of a clocked cell's bench (None for a bench without CLOCK):
    {'clock': (CLOCK, CLOCK_N), 'clock_driver', 'data_driver', 'fanout_cell',
    'kind'}. A bench that names CLOCK needs every one of CLOCK_NAMES and is
    either a latch, kind 'latch', naming TRANSPARENT ('high' or 'low';
    'transparent_high'), or a 2:1 multiplexer, kind 'mux', naming INPUT2,
    INPUT2_N (its second data input) and SELECT_HIGH ('INPUT2' or 'INPUT':
    the data input OUTPUT follows while CLOCK is above CLOCK_N; 'input2',
    'select_high'); never both. A multiplexer's eight pins are eight
    different names."""
    if getattr(bench, "CLOCK", None) is None:
        stray = [n for n in CLOCK_NAMES + LATCH_NAMES + MUX_NAMES if getattr(bench, n, None) is not None]
        if stray:
            raise EtileError(f"bench of {bench.CELL} names {stray} but no CLOCK")
        return None
    lost = [n for n in CLOCK_NAMES if not isinstance(getattr(bench, n, None), str) or not getattr(bench, n)]
    if lost:
        raise EtileError(f"bench of {bench.CELL} names CLOCK but no {lost}: the clocked bit stream needs them")
    latch = getattr(bench, "TRANSPARENT", None) is not None
    mux = [n for n in MUX_NAMES if getattr(bench, n, None) is not None]
    if latch and mux:
        raise EtileError(f"bench of {bench.CELL} names TRANSPARENT (a latch) and {mux} (a multiplexer): name one")
    out = {"clock": (bench.CLOCK, bench.CLOCK_N), "clock_driver": bench.CLOCK_DRIVER,
           "data_driver": bench.DATA_DRIVER, "fanout_cell": bench.FANOUT_CELL}
    if latch:
        if bench.TRANSPARENT not in ("high", "low"):
            raise EtileError(f"bench of {bench.CELL}: TRANSPARENT = {bench.TRANSPARENT!r}, not 'high' or 'low'")
        return {**out, "kind": "latch", "transparent_high": bench.TRANSPARENT == "high"}
    if not mux:
        raise EtileError(f"bench of {bench.CELL} names CLOCK but neither TRANSPARENT (a latch) nor "
                         f"{list(MUX_NAMES)} (a multiplexer)")
    lost = [n for n in MUX_NAMES if not isinstance(getattr(bench, n, None), str) or not getattr(bench, n)]
    if lost:
        raise EtileError(f"bench of {bench.CELL} names {mux} but no {lost}: the multiplexer's bit stream needs them")
    if bench.SELECT_HIGH not in ("INPUT", "INPUT2"):
        raise EtileError(f"bench of {bench.CELL}: SELECT_HIGH = {bench.SELECT_HIGH!r}, not 'INPUT2' or 'INPUT'")
    names = [getattr(bench, n, None) for n in PIN_NAMES + ("INPUT2", "INPUT2_N", "CLOCK", "CLOCK_N")]
    if len({str(n).lower() for n in names}) != len(names):
        raise EtileError(f"bench of {bench.CELL}: the multiplexer's pins {names} name one pin twice")
    return {**out, "kind": "mux", "input2": (bench.INPUT2, bench.INPUT2_N), "select_high": bench.SELECT_HIGH}


def _positive(bench, name: str) -> float:
    v = getattr(bench, name, None)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not (math.isfinite(v) and v > 0):
        raise EtileError(f"bench of {bench.CELL} states no {name} for its bit stream")
    return float(v)


def stream_swing_mv(bench) -> float:
    """The bench's STREAM_SWING_MV: the least |OUTPUT - OUTPUT_N| at a sampled bit (mV)."""
    return _positive(bench, "STREAM_SWING_MV")


def stated_swings(bench) -> dict:
    """{'leg_mv': STATED_SWING_MV (each leg), 'diff_mv': STATED_SWING_DIFF_MV,
    'least_abs_mv': the least |OUTPUT - OUTPUT_N| at a sample}. The bench's
    STREAM_SWING_MV must be half its STATED_SWING_DIFF_MV (a differential
    swing is peak to peak): a bench where it is not is an error."""
    leg, diff, least = (_positive(bench, n) for n in ("STATED_SWING_MV", "STATED_SWING_DIFF_MV",
                                                         "STREAM_SWING_MV"))
    if not math.isclose(least, diff / 2, rel_tol=0, abs_tol=1e-9):
        raise EtileError(f"bench of {bench.CELL}: STREAM_SWING_MV {least:g} mV is not half its "
                         f"STATED_SWING_DIFF_MV {diff:g} mV")
    return {"leg_mv": leg, "diff_mv": diff, "least_abs_mv": least}


def model_path(cell: str) -> Path:
    return cells_root() / cell / f"{cell}.v"


def _bits(bits) -> list[int]:
    out = []
    for b in bits:
        if b in (0, 1, "0", "1", True, False):
            out.append(int(b))
        else:
            raise ValueError(f"bit {b!r} is not 0 or 1")
    if not out:
        raise ValueError("no bits")
    return out


def _fs(ps: float) -> int:
    return int(round(ps * 1000))


def _ui(rate_gbps: float) -> float:
    ui = 1000.0 / rate_gbps
    if not math.isfinite(ui) or ui <= 0:
        raise ValueError(f"rate {rate_gbps} Gb/s")
    return ui


def clock_windows(n_bits: int, rate_gbps: float, lead_ps: float = sim.LEAD_PS,
                  tail_ui: int = TAIL_UI) -> list[tuple[float, float]]:
    """The clock's transparent phases at the source (ps): from 0 (the
    lead-in) to lead + 3 UI/4, then lead + i UI + UI/4 to lead + i UI + 3 UI/4
    for every clock period up to the end of the run (the ramps start at these
    times)."""
    ui = _ui(rate_gbps)
    out = [(0.0, lead_ps + 0.75 * ui)]
    for i in range(1, n_bits + tail_ui):
        out.append((lead_ps + (i + 0.25) * ui, lead_ps + (i + 0.75) * ui))
    return out


def clock_pwl(n_bits: int, rate_gbps: float, edge_ps: float, v_off: float, v_on: float,
              lead_ps: float = sim.LEAD_PS) -> tuple[str, list[tuple[float, int, float]]]:
    """PWL text of one clock leg that is v_on while transparent (clock_windows)
    and v_off otherwise, with ramps of edge_ps / 0.8 (10-90 % = edge_ps)
    starting at the windows' ends; and its edges (t 50 %, +1 into the
    transparent phase / -1 out of it, ramp start), as sim.pwl_pattern gives
    them. Times in multiples of 0.1 ps."""
    ui = _ui(rate_gbps)
    ramp = round(edge_ps / 0.8, 1)
    if ramp >= ui / 2:
        raise ValueError("clock edge longer than half a clock period")
    pts = [(0.0, v_on)]
    edges = []
    for k, (t_on, t_off) in enumerate(clock_windows(n_bits, rate_gbps, lead_ps)):
        if k:
            t0 = round(t_on, 1)
            pts += [(t0, v_off), (round(t0 + ramp, 1), v_on)]
            edges.append((round(t0 + ramp / 2, 2), 1, t0))
        t0 = round(t_off, 1)
        pts += [(t0, v_on), (round(t0 + ramp, 1), v_off)]
        edges.append((round(t0 + ramp / 2, 2), -1, t0))
    return "pwl(" + " ".join(f"{t:.1f}p {v:.6g}" for t, v in pts) + ")", edges


def testbench(cell: str, pin: tuple[str, str, str, str], bits: list[int], rate_gbps: float,
              lead_ps: float = sim.LEAD_PS, clock: dict | None = None) -> str:
    """A Verilog-2005 testbench (timescale 1ps/1fs).

    Combinational (clock None): the input legs held low (INPUT 0, INPUT_N 1)
    from 1 ps to lead_ps, then bit i from lead_ps + i*UI (INPUT = bit,
    INPUT_N = its complement); each output leg printed at the bit's centre,
    lead_ps + (i + 0.5)*UI, as 'S <i> <out> <out_n>'; 'END' last.
    Clocked (clock as clocking() gives it): the data the same way; the
    clock legs transparent from 1 ps through the lead-in and in each of
    clock_windows() (CLOCK = 1 while transparent for TRANSPARENT high, 0
    for low; CLOCK_N its complement), opaque between; output bit i printed
    in the hold, at lead_ps + (i + 1)*UI + UI/8: after the data has moved on
    to bit i+1 and before the next transparent phase."""
    a, an, y, yn = pin
    ui = _ui(rate_gbps)
    events: list[tuple[int, int, str]] = []          # (time fs, order at equal times, statement)
    for i, b in enumerate(bits):
        events.append((_fs(lead_ps + i * ui), 1, f"in_p = 1'b{b}; in_n = 1'b{1 - b};"))
    if clock is None:
        for i in range(len(bits)):
            events.append((_fs(lead_ps + (i + 0.5) * ui), 2, f"$display(\"S {i} %b %b\", out_p, out_n);"))
        ports = f".{a}(in_p), .{an}(in_n), .{y}(out_p), .{yn}(out_n)"
        start = "in_p = 1'b0; in_n = 1'b1;"
        regs = "  reg in_p, in_n;"
        what = "sampled at mid-bit"
    elif clock.get("kind") != "latch":
        raise ValueError(f"testbench() is a latch's or a combinational cell's; {cell} is a "
                         f"{clock.get('kind')} (mux_testbench)")
    else:
        on = 1 if clock["transparent_high"] else 0
        for k, (t_on, t_off) in enumerate(clock_windows(len(bits), rate_gbps, lead_ps)):
            if k:
                events.append((_fs(t_on), 0, f"ck_p = 1'b{on}; ck_n = 1'b{1 - on};"))
            events.append((_fs(t_off), 0, f"ck_p = 1'b{1 - on}; ck_n = 1'b{on};"))
        for i in range(len(bits)):
            events.append((_fs(lead_ps + (i + 1.125) * ui), 2, f"$display(\"S {i} %b %b\", out_p, out_n);"))
        c, cn = clock["clock"]
        ports = f".{a}(in_p), .{an}(in_n), .{c}(ck_p), .{cn}(ck_n), .{y}(out_p), .{yn}(out_n)"
        start = f"in_p = 1'b0; in_n = 1'b1; ck_p = 1'b{on}; ck_n = 1'b{1 - on};"
        regs = "  reg in_p, in_n, ck_p, ck_n;"
        what = (f"clock transparent while {c} is {'high' if on else 'low'}, one bit per clock period, "
                "sampled in the hold")
    return _tb_text(f"{len(bits)} bits at {rate_gbps:g} Gb/s into {cell}'s model, {what}", regs,
                    f"  {cell} dut ({ports});", start, events)


def _tb_text(title: str, regs: str, dut: str, start: str, events: list[tuple[int, int, str]]) -> str:
    """A testbench module etile_stream_tb: `start` at 1 ps, then each event
    (time in fs, order at equal times, statement) in time order, 'END' last."""
    body = ["  initial begin", "    #1.000;", f"    {start}"]
    now = _fs(1.0)
    for t, _, stmt in sorted(events):
        if t < now:
            raise ValueError(f"testbench event at {t / 1000} ps before {now / 1000} ps")
        body.append(f"    #{(t - now) / 1000:.3f}; {stmt}" if t > now else f"    {stmt}")
        now = t
    body += ["    $display(\"END\");", "    $finish(0);", "  end"]
    return "\n".join(["`timescale 1ps/1fs", f"// etile.stream: {title}", "module etile_stream_tb;", regs,
                      "  wire out_p, out_n;", dut, *body, "endmodule", ""])


def mux_leads(rate_gbps: float, lead_ps: float = sim.LEAD_PS) -> dict[str, float]:
    """Where a multiplexer's streams start (ps), UI the output's bit: output
    bit j from lead + j UI (the select's edges); INPUT's bit k from
    lead + (2k - 1/2) UI and INPUT2's from lead + (2k + 1/2) UI, each a data
    bit of two output bits, so that each data input changes in the middle of
    an output bit in which the other input is selected. A rate at which
    INPUT's first bit would start before 1 ps is an error."""
    ui = _ui(rate_gbps)
    first = lead_ps - ui / 2
    if first < 1.0:
        raise ValueError(f"rate {rate_gbps:g} Gb/s: the first data bit would start at {first:g} ps, "
                         f"inside the {lead_ps:g} ps lead-in's first picosecond")
    return {"output": lead_ps, "input": first, "input2": lead_ps + ui / 2}


def select_pattern(n_out: int) -> str:
    """The select of a multiplexer's stream, one character per output bit:
    '1' where INPUT is selected (the even output bits), '0' where INPUT2 is
    (the odd ones); INPUT2 is selected through the lead-in and after the
    last bit, so that as sim.pwl_pattern reads it (low before the first
    bit, the last bit held) the characters are the select's whole history."""
    if n_out < 2 or n_out % MUX_INPUTS:
        raise ValueError(f"a multiplexer's stream has an even number of output bits, not {n_out}")
    return "10" * (n_out // 2)


def select_pwl(n_out: int, rate_gbps: float, edge_ps: float, v_input: float, v_input2: float,
               lead_ps: float = sim.LEAD_PS) -> tuple[str, list[tuple[float, int, float]]]:
    """PWL text of one select leg that is v_input while INPUT is selected
    and v_input2 while INPUT2 is (select_pattern), with ramps starting at
    each output bit boundary lead + j UI; and its edges as sim.pwl_pattern
    gives them (+1 into an INPUT phase, -1 into an INPUT2 phase)."""
    return sim.pwl_pattern(select_pattern(n_out), rate_gbps, edge_ps, v_input2, v_input, lead_ps)


def mux_testbench(cell: str, pin: tuple[str, str, str, str], clock: dict, bits: list[int], bits2: list[int],
                  rate_gbps: float, lead_ps: float = sim.LEAD_PS) -> str:
    """A Verilog-2005 testbench (timescale 1ps/1fs) of a 2:1 multiplexer
    (clock as clocking() gives it): INPUT's legs with bits and INPUT2's with
    bits2 from the times mux_leads() gives (each held low before its first
    bit), the select legs as select_pattern() (CLOCK = 1 while INPUT2 is
    selected for SELECT_HIGH 'INPUT2', 0 for 'INPUT'; CLOCK_N its
    complement) changing at each output bit boundary lead + j UI; output bit
    j printed a quarter bit in, at lead + (j + 1/4) UI, as
    'S <j> <out> <out_n>' (after the select's change, before the unselected
    input's change at mid-bit: no input changes at a sample); 'END' last.
    UI the output's: 1000 / rate_gbps ps."""
    a, an, y, yn = pin
    b2, b2n = clock["input2"]
    c, cn = clock["clock"]
    bits, bits2 = _bits(bits), _bits(bits2)
    if len(bits) != len(bits2):
        raise ValueError(f"{len(bits)} bits on {a} and {len(bits2)} on {b2}: a multiplexer's inputs take as many")
    ui = _ui(rate_gbps)
    lead = mux_leads(rate_gbps, lead_ps)
    n_out = MUX_INPUTS * len(bits)
    k2 = 1 if clock["select_high"] == "INPUT2" else 0          # CLOCK while INPUT2 is selected
    events: list[tuple[int, int, str]] = []
    for k, (d0, d1) in enumerate(zip(bits, bits2)):
        events.append((_fs(lead["input"] + 2 * k * ui), 1, f"in_p = 1'b{d0}; in_n = 1'b{1 - d0};"))
        events.append((_fs(lead["input2"] + 2 * k * ui), 1, f"in2_p = 1'b{d1}; in2_n = 1'b{1 - d1};"))
    for j, ch in enumerate(select_pattern(n_out)):
        v = 1 - k2 if ch == "1" else k2
        events.append((_fs(lead_ps + j * ui), 0, f"ck_p = 1'b{v}; ck_n = 1'b{1 - v};"))
        events.append((_fs(lead_ps + (j + 0.25) * ui), 2, f"$display(\"S {j} %b %b\", out_p, out_n);"))
    ports = (f".{a}(in_p), .{an}(in_n), .{b2}(in2_p), .{b2n}(in2_n), .{c}(ck_p), .{cn}(ck_n), "
             f".{y}(out_p), .{yn}(out_n)")
    start = f"in_p = 1'b0; in_n = 1'b1; in2_p = 1'b0; in2_n = 1'b1; ck_p = 1'b{k2}; ck_n = 1'b{1 - k2};"
    what = (f"{len(bits)} bits on each data input at {rate_gbps / MUX_INPUTS:g} Gb/s, {n_out} output bits at "
            f"{rate_gbps:g} Gb/s, {b2} selected while {c} is {'high' if k2 else 'low'}, sampled a quarter bit in")
    return _tb_text(f"{cell}'s model, {what}", "  reg in_p, in_n, in2_p, in2_n, ck_p, ck_n;",
                    f"  {cell} dut ({ports});", start, events)


def _first_line(text: str, word: str) -> str:
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    hit = [ln for ln in lines if word in ln.lower()]
    return (hit or lines or ["no message"])[0]


def model_bits(cell: str, bits, rate_gbps: float, model: Path | None = None,
               run: str | Path = "stream-model", bits2=None) -> list[int]:
    """The model's output bit for each input bit: iverilog + vvp on
    testbench() in a run folder of its own (run: a name for
    etile.rundir.run_dir, or a folder). The pins (and the clock, for a
    clocked cell) are the cell's bench's. For a multiplexer (clocking()
    kind 'mux') bits are INPUT's and bits2 INPUT2's, rate_gbps is the
    output's rate, and the result is each output bit (mux_testbench: two
    per pair of input bits); bits2 for any other cell is an error.
    A model that does not compile, or that iverilog warns on, is an error
    naming the file and iverilog's first error (or warning) line; an output
    that is x or z, or whose two legs are not complements, is an error."""
    bits = _bits(bits)
    bench = sim.load_bench(cell)
    pin = pins(bench)
    clock = clocking(bench)
    mux = clock is not None and clock["kind"] == "mux"
    if mux != (bits2 is not None):
        raise EtileError(f"model of {cell}: " + ("a multiplexer's model needs the bits of its second input"
                                                 if mux else "bits of a second input given to a cell with one"))
    model = Path(model) if model else model_path(cell)
    if not model.is_file():
        raise EtileError(f"Verilog model of {cell} missing: {model}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise EtileError(f"{tool} not on PATH (the bit stream's model runs in Icarus Verilog)")
    d = Path(run) if isinstance(run, Path) else rundir.run_dir(run)
    d.mkdir(parents=True, exist_ok=True)
    tb = rundir.write_atomic(d / "stream_tb.v", mux_testbench(cell, pin, clock, bits, bits2, rate_gbps) if mux
                             else testbench(cell, pin, bits, rate_gbps, clock=clock))
    n_out = MUX_INPUTS * len(bits) if mux else len(bits)
    try:
        p = subprocess.run(["iverilog", "-g2005", "-Wall", "-s", "etile_stream_tb", "-o", "stream_tb.vvp",
                            str(tb), str(model.resolve())], cwd=d, env=kit.env(), capture_output=True, text=True,
                           timeout=120)
    except subprocess.TimeoutExpired as e:
        raise ReportError(f"iverilog on {model} timed out after {e.timeout} s") from e
    msg = (p.stdout + p.stderr).strip()
    rundir.write_atomic(d / "iverilog.log", msg + "\n")
    if p.returncode != 0:
        raise EtileError(f"Verilog model {model} does not compile (iverilog exit {p.returncode}): "
                         f"{_first_line(msg, 'error')}")
    if msg:
        raise EtileError(f"iverilog warns on the Verilog model {model}: {_first_line(msg, 'warning')}")
    try:
        p = subprocess.run(["vvp", "-n", "stream_tb.vvp"], cwd=d, env=kit.env(), capture_output=True, text=True,
                           timeout=300)
    except subprocess.TimeoutExpired as e:
        raise ReportError(f"vvp on {model}'s testbench timed out after {e.timeout} s") from e
    rundir.write_atomic(d / "vvp.log", p.stdout + p.stderr)
    if p.returncode != 0:
        raise ReportError(f"vvp on {model}'s testbench exit {p.returncode}: "
                          f"{_first_line(p.stdout + p.stderr, 'error')}")
    lines = [ln.strip() for ln in p.stdout.splitlines() if ln.strip()]
    if not lines or lines[-1] != "END":
        raise ReportError(f"vvp on {model}'s testbench did not finish (no END line; see {d / 'vvp.log'})")
    out = []
    for ln in lines[:-1]:
        if ln.startswith("VCD info") or not ln.startswith("S "):
            raise ReportError(f"vvp on {model}'s testbench: line not understood: {ln!r}")
        m = re.fullmatch(r"S (\d+) (\S+) (\S+)", ln)
        if not m or int(m.group(1)) != len(out):
            raise ReportError(f"vvp on {model}'s testbench: sample line out of order or garbled: {ln!r}")
        i, yv, ynv = int(m.group(1)), m.group(2).lower(), m.group(3).lower()
        if i >= n_out:
            raise ReportError(f"model {model}: more output bits than the {n_out} asked for: {ln!r}")
        if yv not in ("0", "1") or ynv not in ("0", "1"):
            what = (f"select {'INPUT' if i % 2 == 0 else 'INPUT2'}, {pin[0]}={bits[i // 2]} "
                    f"{clock['input2'][0]}={bits2[i // 2]}" if mux else f"input {pin[0]}={bits[i]}")
            raise ReportError(f"model {model}: output {pin[2]}={yv} {pin[3]}={ynv} at bit {i} "
                              f"({what}): x or z is an error")
        if yv == ynv:
            raise ReportError(f"model {model}: {pin[2]} and {pin[3]} both {yv} at bit {i}: not a differential output")
        out.append(int(yv))
    if len(out) != n_out:
        raise ReportError(f"model {model}: {len(out)} output bits for {n_out} asked for")
    return out


def data_driver(cell: str) -> str:
    """The cell that drives the cell's input in the stream: DATA_DRIVER of a
    clocked cell's bench, the cell itself for a combinational one."""
    ck = clocking(sim.load_bench(cell))
    return ck["data_driver"] if ck else cell


def expected_stream(cell: str, bits, rate_gbps: float, model: Path | None = None,
                    run: str = "stream-model") -> tuple[list[int], list[int]]:
    """(what the driver must give, what the cell under test must give): the
    driver's model on the source's bits, then the cell's model on the
    driver's output: two model runs in series. `model` replaces the cell's
    model (and the driver's, where the driver is the cell itself).
    A multiplexer: bits are its output's (stream_pattern), split into its
    inputs' (mux_split), each through its own driver's model at half the
    rate; the first item is then (INPUT's driver's bits, INPUT2's), and the
    cell's model takes both (three model runs)."""
    drv = data_driver(cell)
    ck = clocking(sim.load_bench(cell))
    if ck is not None and ck["kind"] == "mux":
        b1, b2 = mux_split("".join(str(b) for b in _bits(bits)))
        r1 = model_bits(drv, b1, rate_gbps / MUX_INPUTS, run=f"{run}-driver")
        r2 = model_bits(drv, b2, rate_gbps / MUX_INPUTS, run=f"{run}-driver2")
        return (r1, r2), model_bits(cell, r1, rate_gbps, model, run=f"{run}-dut", bits2=r2)
    first = model_bits(drv, bits, rate_gbps, model if drv == cell else None, run=f"{run}-driver")
    return first, model_bits(cell, first, rate_gbps, model, run=f"{run}-dut")


# ------------------------------------------------------------------ running

def tails(cell: str) -> int:
    """Tails on the bias track: npn13G2 of the cell's hand-written schematic whose base is the VB port."""
    sub, sch = netlist.cell_schematic(cell)
    vb = [p for p in sub.ports if p.lower() == "vb"]
    if not vb:
        return 0
    return sum(1 for d in sub.devices if d.kind == "npn" and netlist.same(d.nodes[1], vb[0]))


def count_tails(instances: dict[str, int], bias: str) -> int:
    """The tails of instances ({cell: how many}) on one bias cell; more than
    the bias cell's bench's TAIL_COUNT (the most one feeds) is an error."""
    n = sum(tails(c) * k for c, k in instances.items())
    most = int(sim.load_bench(bias).TAIL_COUNT)
    if n > most:
        what = ", ".join(f"{k} {c} of {tails(c)} tails each" for c, k in instances.items())
        raise EtileError(f"stream: {what}: {n} tails, more than the {most} one {bias} feeds")
    return n


def check_tails(cell: str, bias: str, instances: int) -> int:
    """The tails of `instances` instances of cell on one bias cell (count_tails)."""
    return count_tails({cell: instances}, bias)


def _lib(cell: str, netlist_file: Path, library: dict | None, other: str) -> Path:
    """The netlist of library cell `other` in cell's stream: the cell's own
    netlist_file for the cell itself, else library[other]."""
    if other == cell:
        return Path(netlist_file)
    p = (library or {}).get(other)
    if p is None:
        raise EtileError(f"{cell}'s stream needs a netlist of {other} (library) and was given none")
    p = Path(p)
    if not p.is_file():
        raise EtileError(f"{cell}'s stream: netlist of {other} not found: {p}")
    return p


def bias_plan(main: dict[str, int], data: dict[str, int], bias: str) -> list[int]:
    """The tails of a stream's instances ({cell: how many}) on its bias
    cells: all on one where their tails fit (count_tails); where they do
    not, the data drivers (data) on a second bias cell of their own and the
    rest (main: the cell under test, its clock path and its loads) on the
    first, each within the bias cell's TAIL_COUNT (else an error). Returns
    the tails on each: [n], or [n on the first, n on the second]."""
    both = dict(main)
    for c, k in data.items():
        both[c] = both.get(c, 0) + k
    n = sum(tails(c) * k for c, k in both.items())
    if n <= int(sim.load_bench(bias).TAIL_COUNT):
        return [n]
    return [count_tails(main, bias), count_tails(data, bias)]


def stream_run(cell: str, netlist_file: Path, corner_name: str, rate_gbps: float, bits: str,
               fanout: int | None = None, run: str = "stream", driver_netlist: Path | None = None,
               library: dict | None = None) -> dict:
    """One ngspice run of the bit stream (see the module's conditions). For a
    combinational cell the driver and the loads are instances of
    netlist_file, as the cell under test, unless driver_netlist names
    another netlist for the driver (a planted bug on the cell under test,
    driven by the library's own cell). For a clocked cell every other cell
    (DATA_DRIVER, CLOCK_DRIVER, FANOUT_CELL) comes from library, {cell:
    netlist file}. bits: the output's bits (stream_pattern; a
    multiplexer's inputs take mux_split of them). Returns what was measured
    of the cell under test's output (its differential samples and each
    leg's, the phase and latency, the transients) and the same of its input
    (under 'driver'; a multiplexer's second input under 'driver2'); for a
    clocked cell the clock's phases at the pins ('clock': a latch's
    transparent and opaque phases, a multiplexer's select phases)."""
    bench = sim.load_bench(cell)
    a, an, y, yn = (p.lower() for p in pins(bench))
    ck = clocking(bench)
    mux = ck is not None and ck["kind"] == "mux"
    sdc = spec.load()["sdc"]
    fanout = int(sdc["max_fanout"]) if fanout is None else int(fanout)
    if fanout < 1:
        raise EtileError(f"fan-out {fanout}: the cell under test drives at least one load")
    if not bits or set(bits) - {"0", "1"}:
        raise ValueError(f"bits must be 0/1: {bits!r}")
    c = sim.corner(corner_name)
    r = sim.rails(c)
    edge_ps = float(sdc["input_transition_ps"])
    drv_cell = ck["data_driver"] if ck else cell
    load_cell = ck["fanout_cell"] if ck else cell
    drv_bench = sim.load_bench(drv_cell)
    lo, hi = sim.levels(drv_bench, r, c)              # the source drives the driver's input
    # each data source: (the suffix of its nets, its bits, their rate, its lead-in)
    if mux:
        lead = mux_leads(rate_gbps)
        feeds = [(sfx, b, rate_gbps / MUX_INPUTS, lead[k])
                 for sfx, b, k in zip(("", "2"), mux_split(bits), ("input", "input2"))]
        out_edges = sim.pwl_pattern(bits, rate_gbps, edge_ps, lo, hi)[1]   # the ideal output's: at the select's
    else:
        feeds = [("", bits, rate_gbps, sim.LEAD_PS)]
    sources = []
    for sfx, b, rt, ld in feeds:
        src, edges = sim.pwl_pattern(b, rt, edge_ps, lo, hi, ld)
        src_n, _ = sim.pwl_pattern(b, rt, edge_ps, hi, lo, ld)
        sources.append({"sfx": sfx, "bits": b, "rate": rt, "lead": ld, "pwl": (src, src_n), "edges": edges})
    if not mux:
        out_edges = sources[0]["edges"]

    netlist_file = Path(netlist_file)
    subs: dict[str, tuple[str, list[str]]] = {}        # subcircuit name -> (its netlist, its ports)
    made: dict[tuple[str, str], str] = {}              # (cell, netlist) -> subcircuit name
    deck_cells = []

    def sub_of(which: str, path: Path) -> str:
        """The subcircuit of cell `which` from netlist `path`: lib_<cell>, or
        drv_<cell> for a second netlist of the same cell (a patched copy)."""
        key = (which, str(Path(path).resolve()))
        if key not in made:
            name = f"drv_{which}" if f"lib_{which}" in subs else f"lib_{which}"
            text, ports = sim.library_subckt(which, name, Path(path))
            subs[name] = (key[1], ports)
            made[key] = name
            deck_cells.append(text)
        return made[key]

    def inst(x: str, sub: str, nets: dict, what: str) -> str:
        return sim.instance_line(x, sub, subs[sub][1], {**base, **nets}, f"{cell}'s stream ({what})")

    base = {"vcc": "vcc", "vt": "vt", "vb": "vb", "vee": "0", "sub": "0"}
    dut = sub_of(cell, netlist_file)
    if ck is None:
        drv = sub_of(cell, Path(driver_netlist)) if driver_netlist is not None else dut
    else:
        if driver_netlist is not None:
            raise EtileError(f"{cell}'s stream: driver_netlist is for a combinational cell; give the "
                             "clocked cell's drivers in library")
        drv = sub_of(drv_cell, _lib(cell, netlist_file, library, drv_cell))
    lp = [p.lower() for p in pins(sim.load_bench(load_cell))]
    dp = [p.lower() for p in pins(drv_bench)]
    load = dut if load_cell == cell else sub_of(load_cell, _lib(cell, netlist_file, library, load_cell))
    nets_dut = {a: "ia", an: "ian", y: "oy", yn: "oyn"}
    if mux:
        a2, an2 = (p.lower() for p in ck["input2"])
        nets_dut.update({a2: "ia2", an2: "ian2"})
    main: dict[str, int] = {}                          # the instances on the first bias cell
    for who, k in ((cell, 1), (load_cell, fanout)):
        main[who] = main.get(who, 0) + k
    data = {drv_cell: len(sources)}                    # the data drivers
    clock_src, clock_edges, clock_lines = "", [], ""
    if ck is not None:
        k, kn = (p.lower() for p in ck["clock"])
        nets_dut.update({k: "ck", kn: "ckn"})
        cd = ck["clock_driver"]
        cdp = [p.lower() for p in pins(sim.load_bench(cd))]
        cdrv = sub_of(cd, _lib(cell, netlist_file, library, cd))
        clock_lines = (inst("XCKB", drv, {dp[0]: "sk", dp[1]: "skn", dp[2]: "kb", dp[3]: "kbn"}, "clock buffer")
                       + inst("XCKD", cdrv, {cdp[0]: "kb", cdp[1]: "kbn", cdp[2]: "ck", cdp[3]: "ckn"},
                              "clock driver"))
        main[drv_cell] = main.get(drv_cell, 0) + 1
        main[cd] = main.get(cd, 0) + 1
        if mux:
            # CLOCK's leg at the source: high while INPUT2 is selected for SELECT_HIGH 'INPUT2'
            v1, v2 = (lo, hi) if ck["select_high"] == "INPUT2" else (hi, lo)
            ksrc, clock_edges = select_pwl(len(bits), rate_gbps, edge_ps, v1, v2)
            ksrc_n, _ = select_pwl(len(bits), rate_gbps, edge_ps, v2, v1)
            k0, k0n = v2, v1                           # the lead-in: INPUT2 selected
        else:
            on, off = (hi, lo) if ck["transparent_high"] else (lo, hi)
            ksrc, clock_edges = clock_pwl(len(bits), rate_gbps, edge_ps, off, on)
            ksrc_n, _ = clock_pwl(len(bits), rate_gbps, edge_ps, on, off)
            k0, k0n = on, off
        clock_src = f"VSK sk 0 dc {k0:.6g} {ksrc}\nVSKN skn 0 dc {k0n:.6g} {ksrc_n}\n"
    support, bias_tails = "", []
    if any(p.lower() == "vb" for _, ports in subs.values() for p in ports):
        bias = getattr(bench, "BIAS", None)
        if not bias:
            raise EtileError(f"bench of {cell}: the stream has a VB port and the bench names no BIAS cell")
        bias_tails = bias_plan(main, data, bias)
        btext, bports = sim.library_subckt(bias, f"lib_{bias}")
        support = f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\n" + btext
        for j in range(len(bias_tails)):
            vb = "vb" if j == 0 else f"vb{j + 1}"
            support += sim.instance_line(f"XBIAS{'' if j == 0 else j + 1}", f"lib_{bias}", bports,
                                         {"vb": vb, "vcc": "vcc_lib", "vt": "vt", "vee": "0", "sub": "0"},
                                         f"{cell}'s stream (bias)")
    data_vb = {"vb": "vb2"} if len(bias_tails) > 1 else {}
    inst_lines = "".join(
        inst(f"XDRV{f['sfx']}", drv, {dp[0]: f"sa{f['sfx']}", dp[1]: f"san{f['sfx']}", dp[2]: f"ia{f['sfx']}",
                                      dp[3]: f"ian{f['sfx']}", **data_vb}, f"data driver{f['sfx']}")
        for f in sources)
    inst_lines += clock_lines + inst("XDUT", dut, nets_dut, "cell under test")
    for j in range(1, fanout + 1):
        inst_lines += inst(f"XL{j}", load, {lp[0]: "oy", lp[1]: "oyn", lp[2]: f"ly{j}", lp[3]: f"lyn{j}"},
                           f"load {j}")
    tstop = round(sim.LEAD_PS + (len(bits) + TAIL_UI) * _ui(rate_gbps), 1)
    cols = [f"v({n}{f['sfx']})" for f in sources for n in ("sa", "san", "ia", "ian")] + ["v(oy)", "v(oyn)"]
    if ck is not None:
        cols += ["v(sk)", "v(skn)", "v(ck)", "v(ckn)"]
    src_lines = "".join(f"VSA{f['sfx']} sa{f['sfx']} 0 dc {lo:.6g} {f['pwl'][0]}\n"
                        f"VSAN{f['sfx']} san{f['sfx']} 0 dc {hi:.6g} {f['pwl'][1]}\n" for f in sources)
    deck = (sim._header(c, False, cell) + "".join(deck_cells)
            + f"VVCC vcc 0 dc {r['vcc']:.6g}\nVVT vt 0 dc {r['vt']:.6g}\n"
            + src_lines + clock_src + support + inst_lines
            + ".control\nset num_threads=1\n"
            + sim.tran_line(tstop)
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            + f"wrdata stream.txt {' '.join(cols)}\n"
            + ".endc\n.end\n")
    d = rundir.run_dir(f"{run}-{corner_name}-{rate_gbps:g}g")
    t_start = time.monotonic()
    sim._run_ngspice(d, deck, "stream", timeout=3600)
    wall = time.monotonic() - t_start
    w = sim.read_wrdata(d / "stream.txt", cols)
    t_ps = [t * 1e12 for t in w["time"]]
    # the sources did what was asked: their 50 % crossings at the edges (the
    # clock's edges are +1 into a transparent phase, or into an INPUT phase)
    clock_sense = 1 if ck is None else (ck["transparent_high"] if not mux else ck["select_high"] == "INPUT")
    checks = [(f"v(sa{f['sfx']})", f["edges"], 1) for f in sources] + [("v(sk)", clock_edges,
                                                                         1 if clock_sense else -1)]
    for col, eds, sense in checks:
        for tx, dirn, _ in eds:
            got = sim._crossing(t_ps, w[col], (hi + lo) / 2, dirn * sense, tx - 10, tx + 10)
            if not abs(got - tx) < 0.5:
                raise ReportError(f"{d}: source {col} edge expected at {tx} ps, found {got}")
    out = measure_output(t_ps, w["v(oy)"], w["v(oyn)"], out_edges, len(bits), rate_gbps, sim.LEAD_PS)
    drv_m = [measure_output(t_ps, w[f"v(ia{f['sfx']})"], w[f"v(ian{f['sfx']})"], f["edges"], len(f["bits"]),
                            f["rate"], f["lead"]) for f in sources]
    res = {"cell": cell, "corner": corner_name, "rate_gbps": float(rate_gbps), "bits": bits,
           "n_bits": len(bits), "netlist": str(netlist_file),
           "driver_cell": drv_cell, "load_cell": load_cell,
           "netlists": {n: p for n, (p, _) in subs.items()},
           "driver_netlist": subs[drv][0], "fanout": fanout, "tails": sum(bias_tails), "bias_tails": bias_tails,
           "levels_v": [lo, hi], "edge_10_90_ps": edge_ps, "lead_ps": sim.LEAD_PS, "tstop_ps": tstop,
           "run": str(d), "ngspice_s": round(wall, 1), **out, "driver": drv_m[0]}
    if mux:
        res["driver2"] = drv_m[1]
        res["input_rate_gbps"] = rate_gbps / MUX_INPUTS
        res["input_leads_ps"] = [f["lead"] for f in sources]
    if ck is not None:
        vk = [p - q for p, q in zip(w["v(ck)"], w["v(ckn)"])]
        if mux:
            # positive while INPUT2 is selected
            res["clock"] = select_phases(t_ps, vk if ck["select_high"] == "INPUT2" else [-x for x in vk])
            res["clock"]["input2_when"] = "high" if ck["select_high"] == "INPUT2" else "low"
        else:
            res["clock"] = clock_phases(t_ps, vk if ck["transparent_high"] else [-x for x in vk])
            res["clock"]["transparent_when"] = "high" if ck["transparent_high"] else "low"
    return res


def measure_output(t_ps, v_p, v_n, edges, n_bits, rate_gbps, lead_ps) -> dict:
    """What stream_run measures of one differential output (legs v_p, v_n):
    the latency from the source's edges, the phase of its crossings, the
    differential and each leg sampled at the centre of each output bit, and
    the transients of each leg and of the difference over the output's own
    bits (the signs of the samples)."""
    if not (len(t_ps) == len(v_p) == len(v_n)):
        raise ReportError("waveform columns of unequal length")
    v = [p - q for p, q in zip(v_p, v_n)]
    lat = latency(t_ps, v, edges, rate_gbps)
    ph = output_phase(t_ps, v, edges, rate_gbps, lead_ps, lat)
    s = sample(t_ps, v, n_bits, rate_gbps, lead_ps, ph["phase_ps"])
    sp = sample(t_ps, v_p, n_bits, rate_gbps, lead_ps, ph["phase_ps"])
    sn = sample(t_ps, v_n, n_bits, rate_gbps, lead_ps, ph["phase_ps"])
    own = [1 if x > 0 else 0 for x in s]
    tr = {}
    for leg, wave, sense in (("p", v_p, 1), ("n", v_n, -1), ("diff", v, 1)):
        try:
            tr[leg] = leg_transients(t_ps, wave, own, rate_gbps, lead_ps, ph["phase_ps"], sense)
        except ReportError as e:
            tr[leg] = {"not_measured": str(e)}
    return {**lat, **ph, "samples_v": s, "samples_p_v": sp, "samples_n_v": sn, "transients": tr,
            "crossings_ps": [x for x, _ in zero_crossings(t_ps, v, edges[0][2])]}


# ------------------------------------------------------------------ measuring

def zero_crossings(t_ps: list[float], v: list[float], t_from: float) -> list[tuple[float, int]]:
    """(time, +1 rising / -1 falling) of every zero crossing of v after t_from (sim.zero_crossings)."""
    return sim.zero_crossings(t_ps, v, t_from)


def latency(t_ps: list[float], v_diff: list[float], edges: list[tuple[float, int, float]],
            rate_gbps: float) -> dict:
    """The mean delay from the source's 50 % crossings (edges, as
    sim.pwl_pattern gives them) to the differential output's zero crossings.
    Where the output crosses zero as often as the source has edges (after the
    first edge's ramp starts), the k-th crossing belongs to the k-th edge;
    otherwise each edge takes the first crossing within one bit after it,
    and edges with none are left out (the result says how many were used).
    An output that crosses after no edge is an error."""
    if len(t_ps) != len(v_diff) or len(t_ps) < 2:
        raise ReportError("waveform too short or columns of unequal length")
    if not edges:
        raise ReportError("the pattern has no edges: no latency can be measured")
    ui = _ui(rate_gbps)
    xs = zero_crossings(t_ps, v_diff, edges[0][2])
    delays = []
    if len(xs) == len(edges) and all(x[0] > e[0] for x, e in zip(xs, edges)):
        delays = [x[0] - e[0] for x, e in zip(xs, edges)]
        how = "each output zero crossing paired with its source edge, in order"
    else:
        for e in edges:
            hit = [x for x in xs if e[0] < x[0] <= e[0] + ui]
            if hit:
                delays.append(hit[0][0] - e[0])
        how = (f"{len(xs)} output zero crossings for {len(edges)} source edges: each edge's first "
               f"crossing within one bit, {len(delays)} of {len(edges)} edges")
    if not delays:
        raise ReportError("the differential output crosses zero within one bit of none of the source's edges")
    ramp_half = sum(e[0] - e[2] for e in edges) / len(edges)
    return {"latency_ps": sum(delays) / len(delays), "latency_min_ps": min(delays),
            "latency_max_ps": max(delays), "latency_edges": len(delays), "source_edges": len(edges),
            "output_crossings": len(xs), "latency_how": how,
            "boundary_delay_ps": sum(delays) / len(delays) + ramp_half}


def _wrap(x: float, ui: float) -> float:
    """x folded into (-ui/2, ui/2]."""
    y = math.fmod(x, ui)
    if y > ui / 2:
        y -= ui
    elif y <= -ui / 2:
        y += ui
    return y


def output_phase(t_ps: list[float], v_diff: list[float], edges: list[tuple[float, int, float]],
                 rate_gbps: float, lead_ps: float, lat: dict | None = None) -> dict:
    """Where the output's bits start, from its own zero crossings.

    crossing_phase_ps: the circular mean of (t - lead_ps) mod UI over every
    zero crossing of v_diff after the first source edge's ramp starts, in
    [0, UI). phase_ps: that phase plus the whole bits that put it nearest
    the latency measured from the source's bit boundaries (latency()'s
    boundary_delay_ps), so that output bit i starts at lead + i UI +
    phase_ps and its centre, the sample, lies half a bit later.
    spread_ps: the greatest distance of a crossing from the mean phase
    (folded into a UI): the sample is UI/2 - spread_ps from the nearest
    crossing at least."""
    ui = _ui(rate_gbps)
    lat = lat or latency(t_ps, v_diff, edges, rate_gbps)
    xs = [x for x, _ in zero_crossings(t_ps, v_diff, edges[0][2])]
    if not xs:
        raise ReportError("the differential output never crosses zero: no phase")
    ang = [2 * math.pi * ((x - lead_ps) % ui) / ui for x in xs]
    sx, sy = sum(math.cos(a) for a in ang), sum(math.sin(a) for a in ang)
    if math.hypot(sx, sy) < 1e-9 * len(xs):
        raise ReportError(f"the output's {len(xs)} zero crossings are spread evenly over the bit: no phase")
    phi = (math.atan2(sy, sx) / (2 * math.pi) * ui) % ui
    whole = round((lat["boundary_delay_ps"] - phi) / ui)
    phase = phi + whole * ui
    spread = max(abs(_wrap(x - lead_ps - phi, ui)) for x in xs)
    return {"phase_ps": phase, "crossing_phase_ps": phi, "spread_ps": spread, "phase_crossings": len(xs),
            "eye_margin_ps": ui / 2 - spread}


def sample(t_ps: list[float], v: list[float], n_bits: int, rate_gbps: float, lead_ps: float,
           phase_ps: float) -> list[float]:
    """v at the centre of each output bit: lead_ps + (i + 0.5) UI + phase_ps
    for i = 0 .. n_bits-1 (phase_ps from output_phase). A waveform that
    starts after the first sample or ends before the last is an error."""
    if len(t_ps) != len(v) or len(t_ps) < 2:
        raise ReportError("waveform too short or columns of unequal length")
    if n_bits < 1:
        raise ReportError(f"{n_bits} bits to sample")
    if not math.isfinite(phase_ps) or phase_ps < 0:
        raise ReportError(f"phase {phase_ps} ps")
    ui = _ui(rate_gbps)
    times = [lead_ps + (i + 0.5) * ui + phase_ps for i in range(n_bits)]
    if times[-1] > t_ps[-1]:
        raise ReportError(f"waveform ends at {t_ps[-1]:.1f} ps, before the last sample (bit {n_bits - 1}) "
                          f"at {times[-1]:.1f} ps")
    if times[0] < t_ps[0]:
        raise ReportError(f"waveform starts at {t_ps[0]:.1f} ps, after the first sample at {times[0]:.1f} ps")
    out = [sim._interp(t_ps, v, ts) for ts in times]
    if len(out) != n_bits:
        raise ReportError(f"{len(out)} samples for {n_bits} bits")
    return out


def _runs(bits: list[int]) -> list[tuple[int, int, int]]:
    """(bit, first index, length) of each run of equal bits."""
    out, i = [], 0
    while i < len(bits):
        j = i
        while j < len(bits) and bits[j] == bits[i]:
            j += 1
        out.append((bits[i], i, j - i))
        i = j
    return out


def leg_transients(t_ps: list[float], v: list[float], bits, rate_gbps: float, lead_ps: float,
                   phase_ps: float, sense: int = 1, before: int = 0) -> dict:
    """Settled levels, overshoot and ringing of one output leg (or of the
    difference) over a stream of output bits.

    bits: the output's bits (output bit i from lead + i UI + phase_ps);
    sense +1 for a leg that is high for a 1, -1 for the complement leg;
    before: the bit held before the first (the lead-in). The leg's high
    runs are those where the bit times sense is high. Settled high (low):
    the time-weighted mean over the last SETTLED_FRACTION of the leg's
    longest high (low) run, ending at the centre of the run's last bit (the
    first such run where several are longest). Each edge of the leg (a
    change of bit at i) has the window from its grid crossing, lead + i UI +
    phase_ps, to the centre of the last bit of the run it starts. After a
    rising edge: overshoot = the window's greatest value - settled high,
    ringing = settled high - the least value after that greatest one (the
    swing back); after a falling edge mirrored (undershoot below settled
    low). Returns the settled levels (V), the greatest overshoot,
    undershoot, excursion (the greater of the two) and ringing (mV) with the
    output bit of the edge that gave each."""
    if len(t_ps) != len(v) or len(t_ps) < 2:
        raise ReportError("waveform too short or columns of unequal length")
    if sense not in (1, -1):
        raise ValueError(f"sense {sense}")
    bits = _bits(bits)
    ui = _ui(rate_gbps)
    leg = [b if sense > 0 else 1 - b for b in bits]
    prev = before if sense > 0 else 1 - before
    runs = _runs(leg)
    centre = lambda i: lead_ps + (i + 0.5) * ui + phase_ps  # noqa: E731

    def settled(level):
        cand = [r for r in runs if r[0] == level]
        if not cand:
            raise ReportError(f"the stream has no run of {'high' if level else 'low'} on this leg")
        _, start, n = max(cand, key=lambda r: r[2])
        t1 = centre(start + n - 1)
        return sim.mean_between(t_ps, v, t1 - SETTLED_FRACTION * n * ui, t1), start, n

    v_hi, hi_start, hi_n = settled(1)
    v_lo, lo_start, lo_n = settled(0)
    if not v_hi > v_lo:
        raise ReportError(f"settled high {v_hi:.4f} V not above settled low {v_lo:.4f} V")
    over = (-math.inf, None)
    under = (-math.inf, None)
    ring = (-math.inf, None)
    for lvl, start, n in runs:
        if start == 0 and lvl == prev:
            continue                                   # no edge: the lead-in level goes on
        t0, t1 = lead_ps + start * ui + phase_ps, centre(start + n - 1)
        if t1 > t_ps[-1]:
            raise ReportError(f"waveform ends at {t_ps[-1]:.1f} ps, inside the window of the edge at bit {start}")
        i0, i1 = bisect.bisect_right(t_ps, t0), bisect.bisect_left(t_ps, t1)
        vs = [sim._interp(t_ps, v, t0)] + list(v[i0:i1]) + [sim._interp(t_ps, v, t1)]
        if lvl == 1:
            k = max(range(len(vs)), key=lambda j: vs[j])
            o, g = vs[k] - v_hi, v_hi - min(vs[k:])
            if o > over[0]:
                over = (o, start)
        else:
            k = min(range(len(vs)), key=lambda j: vs[j])
            o, g = v_lo - vs[k], max(vs[k:]) - v_lo
            if o > under[0]:
                under = (o, start)
        if g > ring[0]:
            ring = (g, start)
    if over[1] is None or under[1] is None:
        raise ReportError("the stream needs a rising and a falling edge on this leg")
    exc = over if over[0] >= under[0] else under
    return {"v_hi": v_hi, "v_lo": v_lo, "settled_hi_run": [hi_start, hi_n], "settled_lo_run": [lo_start, lo_n],
            "overshoot_mv": over[0] * 1e3, "overshoot_bit": over[1],
            "undershoot_mv": under[0] * 1e3, "undershoot_bit": under[1],
            "excursion_mv": exc[0] * 1e3, "excursion_bit": exc[1],
            "ringing_mv": ring[0] * 1e3, "ringing_bit": ring[1]}


def clock_phases(t_ps: list[float], v_clock: list[float]) -> dict:
    """The transparent and opaque phases of a clock at the cell's pins:
    v_clock is the clock's difference, positive while transparent. Each
    phase runs from one zero crossing of v_clock to the next (a transparent
    one from a rising crossing, an opaque one from a falling); before the
    first crossing the phase is the one the clock starts in; the last runs
    to the end of the waveform. Returns {'transparent': [(t0, t1), ...],
    'opaque': [...], 'period_ps': the mean time between rising crossings}."""
    if len(t_ps) != len(v_clock) or len(t_ps) < 2:
        raise ReportError("clock waveform too short or columns of unequal length")
    xs = zero_crossings(t_ps, v_clock, t_ps[0])
    if len(xs) < 3:
        raise ReportError(f"the clock at the pins crosses zero {len(xs)} times: no clock")
    if any(a[1] == b[1] for a, b in zip(xs, xs[1:])):
        raise ReportError("the clock at the pins crosses zero twice in the same direction in a row")
    bounds = [t_ps[0]] + [x for x, _ in xs] + [t_ps[-1]]
    first = 1 if v_clock[0] > 0 else 0
    phases = {"transparent": [], "opaque": []}
    for k in range(len(bounds) - 1):
        on = first if k == 0 else (1 if xs[k - 1][1] > 0 else 0)
        phases["transparent" if on else "opaque"].append((bounds[k], bounds[k + 1]))
    rises = [x for x, d in xs if d > 0]
    period = (rises[-1] - rises[0]) / (len(rises) - 1) if len(rises) > 1 else math.nan
    return {**phases, "period_ps": period, "clock_crossings": len(xs)}


# ------------------------------------------------------------------ judging

def judge_stream(samples_v: list[float], model_bits: list[int], least_abs_mv: float) -> dict:
    """Each sampled bit (1 where v > 0, 0 where v < 0; v = 0 is neither) of
    the differential output against the model's, and |v| at every sample
    against least_abs_mv (half the stated differential swing; it may not be
    below the specification's limits.swing_pad_single_ended_min_mv).
    Returns ok, the number of bit errors and the first ones, the least |v|
    (mV) and its bit. Samples and model bits of unequal number are an error."""
    model = _bits(model_bits)
    if len(samples_v) != len(model):
        raise ReportError(f"{len(samples_v)} samples for {len(model)} model bits")
    for i, v in enumerate(samples_v):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ReportError(f"sample {i} is {v!r}")
    got = [1 if v > 0 else 0 if v < 0 else None for v in samples_v]
    errors = [i for i, (g, m) in enumerate(zip(got, model)) if g != m]
    k = min(range(len(samples_v)), key=lambda i: abs(samples_v[i]))
    least = abs(samples_v[k]) * 1e3
    lim = float(spec.limit("swing_pad_single_ended_min_mv"))
    ok = not errors and least >= least_abs_mv and least_abs_mv >= lim
    return {"ok": ok, "errors": len(errors), "error_bits": errors[:20], "least_abs_mv": least,
            "least_bit": k, "stated_swing_mv": float(least_abs_mv), "bits_ok": not errors,
            "swing_ok": least >= least_abs_mv and least_abs_mv >= lim, "n_bits": len(model)}


def judge_legs(samples_p_v: list[float], samples_n_v: list[float], model_bits: list[int], mid_v: float,
               stated_leg_mv: float) -> dict:
    """Each leg's swing at every sample against the stated single-ended
    swing: 2 (v - mid_v) on the side the model's bit puts the leg (the true
    leg above mid_v for a 1, the complement leg below; negative on the
    wrong side), in mV, at least stated_leg_mv (itself not below the
    specification's limits.swing_pad_single_ended_min_mv). Returns, per leg
    ('p', 'n'), the least swing and its bit, and ok for each and for both."""
    model = _bits(model_bits)
    if not (isinstance(mid_v, (int, float)) and math.isfinite(mid_v)):
        raise ReportError(f"midpoint {mid_v!r}")
    lim = float(spec.limit("swing_pad_single_ended_min_mv"))
    out = {"stated_leg_mv": float(stated_leg_mv), "mid_v": float(mid_v)}
    for leg, s, sense in (("p", samples_p_v, 1), ("n", samples_n_v, -1)):
        if len(s) != len(model):
            raise ReportError(f"{len(s)} samples of leg {leg} for {len(model)} model bits")
        sw = []
        for i, (v, b) in enumerate(zip(s, model)):
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ReportError(f"sample {i} of leg {leg} is {v!r}")
            sw.append(2 * (v - mid_v) * sense * (1 if b else -1) * 1e3)
        k = min(range(len(sw)), key=lambda i: sw[i])
        out[leg] = {"least_mv": sw[k], "least_bit": k, "ok": sw[k] >= stated_leg_mv and stated_leg_mv >= lim}
    out["ok"] = out["p"]["ok"] and out["n"]["ok"]
    return out


def _placed(crossings: list[float], phases: list[tuple[float, float]]) -> tuple[list[float], list[float],
                                                                                 list[float]]:
    """Each crossing's phase among phases [(t0, t1), ...]: a crossing on a
    phase's start belongs to it, on its end to the next. Returns (the
    crossings in no phase, each placed one's time after its phase's start,
    each placed one's time before its phase's end)."""
    bad, after, before = [], [], []
    for x in crossings:
        ph = next(((t0, t1) for t0, t1 in phases if t0 <= x < t1), None)
        if ph is None:
            bad.append(x)
        else:
            after.append(x - ph[0])
            before.append(ph[1] - x)
    return bad, after, before


def judge_clock(clock: dict, output_crossings: list[float], input_crossings: list[float]) -> dict:
    """A clocked cell's timing at its pins (clock as clock_phases gives it):
    every output zero crossing must lie in a transparent phase (the output
    changes only while the latch is transparent): the greatest delay from
    the phase's start to the crossing (clock to output) and the least time
    left to the phase's end are reported with ok_output. Every input zero
    crossing after the first opaque phase starts must lie in an opaque
    phase (the test's condition: the data changes while the latch holds):
    the least time after the opaque phase's start (hold side) and before its
    end (setup side), with ok_input. A crossing on a phase's start belongs
    to it; on its end, to the next."""
    tr, op = clock.get("transparent"), clock.get("opaque")
    if not tr or not op:
        raise ReportError("the clock at the pins has no transparent or no opaque phase")
    if not output_crossings:
        raise ReportError("the output never crosses zero")
    out_bad, delays, left = _placed(output_crossings, tr)
    first_opaque = min(t0 for t0, _ in op)
    in_bad, hold, setup = _placed([x for x in input_crossings if x >= first_opaque], op)
    if not hold and not in_bad:
        raise ReportError("the input never crosses zero after the first opaque phase")
    return {"ok_output": not out_bad, "output_outside": len(out_bad), "output_outside_ps": out_bad[:10],
            "clock_to_output_max_ps": max(delays) if delays else math.nan,
            "clock_to_output_min_ps": min(delays) if delays else math.nan,
            "transparent_left_min_ps": min(left) if left else math.nan,
            "ok_input": not in_bad, "input_outside": len(in_bad), "input_outside_ps": in_bad[:10],
            "hold_min_ps": min(hold) if hold else math.nan, "setup_min_ps": min(setup) if setup else math.nan,
            "ok": not out_bad and not in_bad}


def select_phases(t_ps: list[float], v_select: list[float]) -> dict:
    """A multiplexer's select phases at its pins: v_select is the select's
    difference, positive while INPUT2 is selected (clock_phases' rules:
    each phase from one zero crossing to the next, the first the one the
    select starts in, the last to the end of the waveform). Returns
    {'input2_selected': [(t0, t1), ...], 'input_selected': [...],
    'period_ps': the mean time between rising crossings}."""
    c = clock_phases(t_ps, v_select)
    return {"input2_selected": c["transparent"], "input_selected": c["opaque"], "period_ps": c["period_ps"],
            "clock_crossings": c["clock_crossings"]}


def judge_select(select: dict, input_crossings: list[float], input2_crossings: list[float]) -> dict:
    """A multiplexer's data at its pins against its select (as
    select_phases gives it), the test's condition: every zero crossing of
    INPUT's difference must lie in a phase in which INPUT2 is selected, and
    every one of INPUT2's in a phase in which INPUT is (each data input
    changes only while it is not selected; the lead-in is the phase the
    select starts in). A crossing on a phase's start belongs to it, on its
    end to the next. For each input ('input', 'input2'): the crossings
    outside, the least time from the phase's start (the input's
    deselection) to a crossing and from a crossing to the phase's end (its
    selection), and ok; 'ok' for both. An input that never crosses zero, or
    a select without both phases, is an error."""
    p1, p2 = select.get("input_selected"), select.get("input2_selected")
    if not p1 or not p2:
        raise ReportError("the select at the pins never selects one of the inputs")
    out = {}
    for name, xs, phases in (("input", input_crossings, p2), ("input2", input2_crossings, p1)):
        if not xs:
            raise ReportError(f"data {name} never crosses zero at the pins")
        bad, after, before = _placed(xs, phases)
        out[name] = {"ok": not bad, "outside": len(bad), "outside_ps": bad[:10], "crossings": len(xs),
                     "after_deselect_min_ps": min(after) if after else math.nan,
                     "before_select_min_ps": min(before) if before else math.nan}
    out["ok"] = out["input"]["ok"] and out["input2"]["ok"]
    return out


# ------------------------------------------------------------------ runner

def _mid(cell: str, corner_name: str) -> float:
    """The stated midpoint of cell's levels at a corner: (low + high) / 2 of its bench's input_levels."""
    c = sim.corner(corner_name)
    lo, hi = sim.levels(sim.load_bench(cell), sim.rails(c), c)
    return (lo + hi) / 2


def judge_output(m: dict, want: list[int], cell: str, corner_name: str) -> dict:
    """One output (of the cell under test or of its driver) judged with the
    stated figures of `cell`, the cell that drives it: the bits and |v|
    (judge_stream) and each leg (judge_legs). 'fails' lists what failed:
    'bits', 'swing_diff', 'swing_<pin>' (by the leg's pin name)."""
    b = sim.load_bench(cell)
    st = stated_swings(b)
    j = judge_stream(m["samples_v"], want, st["least_abs_mv"])
    legs = judge_legs(m["samples_p_v"], m["samples_n_v"], want, _mid(cell, corner_name), st["leg_mv"])
    _, _, y, yn = pins(b)
    fails = ([] if j["bits_ok"] else ["bits"]) + ([] if j["swing_ok"] else ["swing_diff"]) \
        + ([] if legs["p"]["ok"] else [f"swing_{y}"]) + ([] if legs["n"]["ok"] else [f"swing_{yn}"])
    return {**j, "legs": legs, "leg_names": [y, yn], "stated_leg_mv": st["leg_mv"],
            "stated_diff_mv": st["diff_mv"], "fails": fails, "ok": not fails}


# What a row's 'fails' may hold that no listed miss excuses at the function
# rate (the tests): the function itself and the test's own conditions.
FUNCTION_FAILS = ("not_evaluated", "bits", "driver_bits", "driver2_bits", "clock_phase", "data_in_opaque",
                  "data_in_unselected")

MEASURED = ("latency_ps", "latency_min_ps", "latency_max_ps", "latency_edges", "source_edges",
            "output_crossings", "latency_how", "phase_ps", "crossing_phase_ps", "spread_ps", "eye_margin_ps",
            "samples_v", "samples_p_v", "samples_n_v", "transients")


def run_rate(cell: str, netlist_file: Path, corner_name: str, rate_gbps: float, bits: str,
             fanout: int | None = None, tag: str = "stream", model: Path | None = None,
             driver_netlist: Path | None = None, library: dict | None = None) -> dict:
    """One row: the stream at one corner and rate, the cell under test's and
    the driver's outputs each judged against expected_stream() and the
    stated figures (and, for a latch, judge_clock; for a multiplexer,
    judge_select and its second driver's output as the first's); the row
    passes when all do; 'fails' lists what failed ('bits', 'swing_diff',
    'swing_<pin>', 'clock_phase', 'data_in_opaque', 'data_in_unselected',
    and 'driver_' before the driver's, 'driver2_' before a multiplexer's
    second driver's). bits: the output's (stream_pattern). A run that
    ngspice or the measurement cannot complete is a FAIL row that says why
    (never a pass)."""
    bench = sim.load_bench(cell)
    stated_swings(bench)
    ck = clocking(bench)
    mux = ck is not None and ck["kind"] == "mux"
    want_drv, want = expected_stream(cell, bits, rate_gbps, model, run=f"{tag}-{corner_name}-model-{rate_gbps:g}g")
    drivers = (("driver", want_drv[0]), ("driver2", want_drv[1])) if mux else (("driver", want_drv),)
    row = {"corner": corner_name, "rate_gbps": float(rate_gbps), "n_bits": len(bits),
           "clocked": ck is not None, "kind": ck["kind"] if ck else "combinational"}
    try:
        s = stream_run(cell, netlist_file, corner_name, rate_gbps, bits, fanout, run=tag,
                       driver_netlist=driver_netlist, library=library)
    except subprocess.TimeoutExpired as e:
        row.update(ok=False, fails=["not_evaluated"], not_evaluated=f"ngspice timed out after {e.timeout} s")
        return row
    except ReportError as e:
        text = str(e).strip()
        row.update(ok=False, fails=["not_evaluated"],
                   not_evaluated=text.splitlines()[0] if text else type(e).__name__)
        return row
    j = judge_output(s, want, cell, corner_name)
    row.update({k: s[k] for k in MEASURED + ("fanout", "tails", "bias_tails", "levels_v", "run", "ngspice_s",
                                              "netlists")})
    row.update(j)
    fails = list(j["fails"])
    for key, w in drivers:
        jd = judge_output(s[key], w, s["driver_cell"], corner_name)
        row[key] = {**{k: s[key][k] for k in MEASURED}, **jd, "cell": s["driver_cell"]}
        fails += [f"{key}_{f}" for f in jd["fails"]]
    if mux:
        js = judge_select(s["clock"], s["driver"]["crossings_ps"], s["driver2"]["crossings_ps"])
        row["clock"] = {**js, "period_ps": s["clock"]["period_ps"], "input2_when": s["clock"]["input2_when"]}
        fails += [] if js["ok"] else ["data_in_unselected"]
    elif ck is not None:
        jc = judge_clock(s["clock"], s["crossings_ps"], s["driver"]["crossings_ps"])
        row["clock"] = {**jc, "period_ps": s["clock"]["period_ps"], "transparent_when": s["clock"]["transparent_when"]}
        fails += ([] if jc["ok_output"] else ["clock_phase"]) + ([] if jc["ok_input"] else ["data_in_opaque"])
    row["dut_ok"] = j["ok"]
    row["fails"] = fails
    row["ok"] = not fails
    row["model_bits"] = "".join(map(str, want))
    return row


def top_rate(cell: str) -> float:
    """The highest rate a cell's stream runs at: sdc.serial_rate_gbps, or for
    a latch that over CLOCKED_RATE_DIVISOR (half-rate clocking). A
    multiplexer's rate is its output's: sdc.serial_rate_gbps, the
    serialiser's last stage (its select and inputs at half of it)."""
    serial = float(spec.load()["sdc"]["serial_rate_gbps"])
    ck = clocking(sim.load_bench(cell))
    return serial / CLOCKED_RATE_DIVISOR if ck and ck["kind"] == "latch" else serial


def rate_sweep(cell: str, netlist_file: Path, corners=CORNERS, bits: str | None = None,
               tag: str = "stream", jobs: int = 1, library: dict | None = None) -> dict:
    """At each corner: the stream at top_rate(); where it fails there, at
    FALLBACK_RATES_GBPS below it (fastest first) until one passes; and always
    at limits.function_rate_min_gbps, which gates. bits: the output's
    (default stream_pattern())."""
    bits = bits or stream_pattern(cell)
    serial = float(spec.load()["sdc"]["serial_rate_gbps"])
    top = top_rate(cell)
    floor = float(spec.limit("function_rate_min_gbps"))
    fallback = [r for r in FALLBACK_RATES_GBPS if floor < r < top]

    def corner_rows(cname):
        rows = [run_rate(cell, netlist_file, cname, top, bits, tag=tag, library=library)]
        if not rows[-1]["ok"]:
            for rate in fallback:
                rows.append(run_rate(cell, netlist_file, cname, rate, bits, tag=tag, library=library))
                if rows[-1]["ok"]:
                    break
        if floor != top:
            rows.append(run_rate(cell, netlist_file, cname, floor, bits, tag=tag, library=library))
        return rows

    with ThreadPoolExecutor(max(1, min(jobs, len(corners)))) as ex:
        per = list(ex.map(corner_rows, corners))
    rows = [r for rs in per for r in rs]
    best = {}
    for cname in corners:
        ok = [r["rate_gbps"] for r in rows if r["corner"] == cname and r["ok"]]
        best[cname] = max(ok) if ok else None
    gate = all(r["ok"] for r in rows if r["rate_gbps"] == floor)
    return {"cell": cell, "netlist": str(netlist_file), "library": {k: str(v) for k, v in (library or {}).items()},
            "pattern": bits, "pattern_name": PRBS_NAME,
            "poly": list(PRBS_POLY), "seed": PRBS_SEED, "serial_rate_gbps": serial, "top_rate_gbps": top,
            "clocked": clocking(sim.load_bench(cell)) is not None,
            "kind": (clocking(sim.load_bench(cell)) or {}).get("kind", "combinational"),
            "function_rate_min_gbps": floor, "fallback_rates_gbps": fallback, "rows": rows,
            "highest_passed_gbps": best, "gate_ok": gate}


def figures(row: dict) -> dict:
    """The figures of one stream row that sim.compare takes (the extracted
    row against the schematic's): the least |OUTPUT - OUTPUT_N| at a sampled
    bit, each leg's least swing and the latency, of the cell under test and
    of the driver's output (and of a multiplexer's second driver's); the greatest overshoot, undershoot and ringing
    of each of the cell under test's legs and of their difference."""
    if "not_evaluated" in row:
        raise ReportError(f"stream {row.get('corner')} {row.get('rate_gbps')} Gb/s not evaluated: "
                          f"{row['not_evaluated']}")
    out = {}
    whos = [("cell", row), ("driver", row.get("driver") or {})]
    if row.get("kind") == "mux":
        whos.append(("driver2", row.get("driver2") or {}))
    for who, r in whos:
        vals = [("least_abs_mv", "least_swing_mv", r.get("least_abs_mv")),
                ("latency_ps", "latency_delay_ps", r.get("latency_ps"))]
        legs = r.get("legs") or {}
        for leg in ("p", "n"):
            vals.append((f"legs.{leg}", f"least_swing_{leg}_mv", (legs.get(leg) or {}).get("least_mv")))
        if who == "cell":
            tr = r.get("transients") or {}
            for leg in ("p", "n", "diff"):
                for k in ("overshoot_mv", "undershoot_mv", "ringing_mv"):
                    vals.append((f"transients.{leg}.{k}", f"{leg}_{k}", (tr.get(leg) or {}).get(k)))
        for key, fig, v in vals:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ReportError(f"stream row {row.get('corner')} {row.get('rate_gbps')} Gb/s: {who} has no {key}")
            out[f"{who}_{fig}"] = float(v)
    return {f"stream.{row['corner']}.{row['rate_gbps']:g}": out}


def miss_id(cell: str, corner_name: str, rate_gbps: float, what: str) -> str:
    """The unmet list's row for one thing (a 'fails' entry of run_rate) that
    fails in a stream at a corner and rate and stays in."""
    return f"miss.stream.{cell}.{corner_name}.{rate_gbps:g}.{what}"


def listed_misses(cell: str, row: dict, listed: set[str]) -> list[str]:
    """What is wrong with a row against the unmet list: each entry of the
    row's 'fails' that is not listed, and each listed miss of this cell,
    corner and rate that does not fail (the row must go). [] when the row
    passes or fails only as listed."""
    prefix = f"miss.stream.{cell}.{row['corner']}.{row['rate_gbps']:g}."
    fails = row.get("fails")
    if fails is None:
        raise ReportError(f"stream row {row.get('corner')} {row.get('rate_gbps')} Gb/s has no 'fails'")
    have = {miss_id(cell, row["corner"], row["rate_gbps"], f) for f in fails}
    out = [f"FAIL {cell} {row['corner']} at {row['rate_gbps']:g} Gb/s: {f} fails and {m} is not on the unmet list"
           for f, m in zip(fails, (miss_id(cell, row["corner"], row["rate_gbps"], f) for f in fails))
           if m not in listed]
    out += [f"FAIL unmet row {m}: it does not fail, the row must go"
            for m in sorted(listed) if m.startswith(prefix) and m not in have]
    return out


def compare_id(cell: str, key: str) -> str:
    """The unmet list's row for a stream figure (a figures() key,
    'stream.<corner>.<rate>.<figure>') whose extracted value differs from
    the schematic's past sim.compare's tolerance and stays in:
    miss.stream.<cell>.compare.<corner>.<rate>.<figure>."""
    if not key.startswith("stream."):
        raise ReportError(f"not a stream figure: {key}")
    return f"miss.stream.{cell}.compare.{key[len('stream.'):]}"


def compare_rows(cell: str, extracted: dict, schematic: dict, listed: set[str]) -> tuple[bool, str]:
    """The extracted row's figures against the schematic row's (sim.compare).
    A figure that differs fails unless the unmet list holds its row
    (compare_id); a listed row of the same corner and rate whose figure now
    agrees, or that names a figure the comparison does not have, fails (the
    row must go). Returns (ok, what was found)."""
    fe, fs = figures(extracted), figures(schematic)
    if list(fe) != list(fs):
        raise ReportError(f"stream rows of different corners or rates: {list(fe)} and {list(fs)}")
    return compare_listed(fe, fs, lambda k: compare_id(cell, k), listed)


def compare_listed(fe: dict, fs: dict, id_of, listed: set[str]) -> tuple[bool, str]:
    """sim.compare of one group of figures ({group: {figure: value}}, the
    extracted fe against the schematic fs) read against the unmet list:
    id_of(key) is the row of a figure key 'group.figure'. A difference
    passes only as a listed row; a listed row of the group whose figure
    agrees or does not exist fails (the row must go). (ok, what was found)."""
    result = sim.compare(fe, fs)
    prefix = id_of(list(fe)[0] + ".")
    rows = {i for i in listed if i.startswith(prefix)}
    diffs = {id_of(k): (k, a, b) for k, a, b, ok in result if not ok}
    keys = {id_of(k) for k, *_ in result}
    unlisted = [v for i, v in diffs.items() if i not in rows]
    missed = [v for i, v in diffs.items() if i in rows]
    stale = sorted(i for i in rows if i not in keys or i not in diffs)
    words = [f"{k}: {a:.4g} vs {b:.4g} (not listed: {id_of(k)})" for k, a, b in unlisted]
    words += [f"listed miss {id_of(k)}: {a:.4g} vs {b:.4g}" for k, a, b in missed]
    words += [f"unmet row {i} names a figure that agrees or does not exist: remove the row" for i in stale]
    return not unlisted and not stale, "; ".join(words) or "extracted figures agree with the schematic's"


def source_commit() -> str:
    """The commit of the sources, as a cell's report names it (etile.flow.source_commit)."""
    from etile.flow import source_commit as commit_of_sources
    return commit_of_sources()


def _out(r: dict) -> str:
    legs = r["legs"]
    return (f"{r['errors']} | {r['least_abs_mv']:.1f} at {r['least_bit']} | "
            f"{legs['p']['least_mv']:.1f} at {legs['p']['least_bit']} | "
            f"{legs['n']['least_mv']:.1f} at {legs['n']['least_bit']} | {r['phase_ps']:.2f} | "
            f"{r['eye_margin_ps']:.2f} | {r['latency_ps']:.2f}")


def _tr(t: dict) -> str:
    if "not_measured" in t:
        return f"not measured: {t['not_measured']}".replace("|", "/")
    return (f"{t['v_hi']:.3f} / {t['v_lo']:.3f} | {t['overshoot_mv']:.1f} at {t['overshoot_bit']} | "
            f"{t['undershoot_mv']:.1f} at {t['undershoot_bit']} | {t['ringing_mv']:.1f} at {t['ringing_bit']}")


def _drv(d: dict) -> str:
    return (f"{d['errors']}, {d['least_abs_mv']:.1f}, {d['legs']['p']['least_mv']:.1f} / "
            f"{d['legs']['n']['least_mv']:.1f}")


def _bias_words(res: dict, bias: str) -> str:
    """How the rows' instances sat on bias cells (bias_plan), in words."""
    plans = {tuple(r.get("bias_tails") or ()) for r in res["rows"] if "not_evaluated" not in r}
    if len(plans) == 1 and len(next(iter(plans))) == 2:
        a, b = next(iter(plans))
        return (f"two {bias} (schematic): the cell under test, its select path and its loads on one ({a} tails), "
                f"the data drivers on the second ({b} tails), as one feeds at most "
                f"{int(sim.load_bench(bias).TAIL_COUNT)} tails")
    return f"one {bias} (schematic) on VB"


def not_evaluated_row(r: dict, blanks: int) -> str:
    """A results table's row for a run that was not evaluated: its corner,
    rate and bits, `blanks` empty cells, then the verdict FAIL with the reason."""
    return (f"| {r['corner']} | {r['rate_gbps']:g} | {r['n_bits']} | " + "- | " * blanks
            + f"FAIL (not evaluated: {r['not_evaluated'].replace('|', '/')}) |")


def markdown(res: dict, command: str, commit: str) -> str:
    bench = sim.load_bench(res["cell"])
    y, yn = bench.OUTPUT, bench.OUTPUT_N
    st = stated_swings(bench)
    sdc = spec.load()["sdc"]
    ck = clocking(bench)
    mux = ck is not None and ck["kind"] == "mux"
    bias_words = _bias_words(res, getattr(bench, "BIAS", None) or "bias_mirror")
    pattern_words = (f"Pattern {res['pattern_name']} (x^7 + x^6 + 1, Fibonacci LFSR, seed {res['seed']:#09b}), "
                     f"{len(res['pattern'])} bits")
    if mux:
        i2, i2n = ck["input2"]
        pattern_words += (f" at {y}/{yn} ({MUX_INPUTS} periods), split as the serialiser splits its stream: "
                          f"{bench.INPUT} the even bits (PRBS7 from seed {MUX_SEEDS[0]:#09b}), {i2} the odd "
                          f"(seed {MUX_SEEDS[1]:#09b}), {len(res['pattern']) // MUX_INPUTS} bits each")
        circuit = (f"Two ideal differential sources at the stated levels with {sdc['input_transition_ps']} ps 10-90 % "
                   f"edges each drive one {ck['data_driver']}, whose outputs drive {bench.INPUT}/{bench.INPUT_N} "
                   f"and {i2}/{i2n}, each input at half the output rate; an ideal differential select clock at half "
                   f"the output rate ({bench.INPUT} selected in the even output bits, {i2} in the odd; "
                   f"{res['cell']} passes {i2} while {ck['clock'][0]} is "
                   f"{'above' if ck['select_high'] == 'INPUT2' else 'below'} {ck['clock'][1]}) drives a "
                   f"{ck['data_driver']}, which drives {ck['clock_driver']}, whose outputs drive "
                   f"{ck['clock'][0]}/{ck['clock'][1]}; each data input changes in the middle of an output bit in "
                   f"which the other is selected; {y}/{yn} drive {sdc['max_fanout']} {ck['fanout_cell']} "
                   f"(sdc.max_fanout); {bias_words}. Rates are the output's; top rate {res['top_rate_gbps']:g} "
                   f"Gb/s: sdc.serial_rate_gbps, the serialiser's last 2:1 stage under half-rate clocking.")
    elif ck:
        circuit = (f"An ideal differential source at the stated levels with {sdc['input_transition_ps']} ps 10-90 % "
                   f"edges drives one {ck['data_driver']}, whose outputs drive {bench.INPUT}/{bench.INPUT_N}; an "
                   f"ideal differential clock (one period per bit, transparent from UI/4 to 3 UI/4 after each "
                   f"data bit boundary, so that the data changes in the middle of the opaque phase) drives a "
                   f"{ck['data_driver']}, which drives {ck['clock_driver']}, whose outputs drive "
                   f"{ck['clock'][0]}/{ck['clock'][1]} ({res['cell']} transparent while {ck['clock'][0]} is "
                   f"{'above' if ck['transparent_high'] else 'below'} {ck['clock'][1]}); {y}/{yn} drive "
                   f"{sdc['max_fanout']} {ck['fanout_cell']} (sdc.max_fanout); {bias_words}. "
                   f"Top rate {res['top_rate_gbps']:g} Gb/s: sdc.serial_rate_gbps {res['serial_rate_gbps']:g} "
                   f"over {CLOCKED_RATE_DIVISOR} (half-rate clocking).")
    else:
        circuit = (f"An ideal differential source at the stated levels with {sdc['input_transition_ps']} ps 10-90 % "
                   f"edges drives one {res['cell']} (the driver), which drives the cell under test; its outputs "
                   f"drive {sdc['max_fanout']} more (sdc.max_fanout); {bias_words}.")
    if mux:
        timing_words = (", every crossing of each data input at the pins in a phase in which the other input is "
                        "selected (the test's condition)")
        driver_words = "and so do the drivers' outputs (the cell's inputs) against the driver's model on the sources' bits"
    else:
        timing_words = (", every output crossing in a transparent phase of the clock at the pins, every input "
                        "crossing in an opaque phase" if ck else "")
        driver_words = "and so does the driver's output (the cell's input) against the driver's model on the source's bits"
    L = [f"Made by `{command}` from the sources of commit {commit}.", "",
         f"{res['cell']}'s bit stream: netlist {res['netlist']}"
         + (f"; library {', '.join(f'{k} {v}' for k, v in res.get('library', {}).items())}"
            if res.get("library") else "")
         + f". {pattern_words}. " + circuit
         + f" Sampled at the centre of each output bit (phase: the mean phase of the output's own zero "
         f"crossings on the UI grid, plus UI/2). Pass: every bit equals the Verilog model's (driver and cell in "
         f"series), |{y} - {yn}| >= {st['least_abs_mv']:g} mV (half the stated {st['diff_mv']:g} mV differential) "
         f"and each leg's swing 2 (v - mid) on its side >= the stated {st['leg_mv']:g} mV (mid: the middle of the "
         f"stated levels) at every sample" + timing_words + f"; {driver_words}. "
         f"Gate: limits.function_rate_min_gbps ({res['function_rate_min_gbps']:g} Gb/s).", "",
         f"| corner | rate (Gb/s) | bits | errors | least abs({y} - {yn}) (mV) at bit | least swing {y} (mV) at bit "
         f"| least swing {yn} (mV) at bit | phase (ps) | crossing to sample, least (ps) | latency (ps) | "
         + (f"drivers' outputs ({bench.INPUT}; {ck['input2'][0]}): errors, least abs(v), least swing of each leg (mV)"
            if mux else "driver's output: errors, least abs(v), least swing of each leg (mV)")
         + " | fails | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res["rows"]:
        if "not_evaluated" in r:
            L.append(not_evaluated_row(r, 9))
            continue
        drv = _drv(r["driver"]) + (f"; {_drv(r['driver2'])}" if mux else "")
        L.append(f"| {r['corner']} | {r['rate_gbps']:g} | {r['n_bits']} | {_out(r)} | {drv} | "
                 f"{', '.join(r['fails']) or '-'} | {'pass' if r['ok'] else 'FAIL'} |")
    if mux:
        a1, a2 = bench.INPUT, ck["input2"][0]
        title = f"The data at the pins against the select ({ck['clock'][0]} - {ck['clock'][1]}; the test's condition):"
        head = (f"select period (ps) | {a1} crossings outside {a2}'s phases | {a1}: least after its deselection / "
                f"before its selection (ps) | {a2} crossings outside {a1}'s phases | {a2}: least after its "
                "deselection / before its selection (ps)")

        def cells(c):
            return " | ".join(f"{c[k]['outside']} of {c[k]['crossings']} | {c[k]['after_deselect_min_ps']:.2f} / "
                              f"{c[k]['before_select_min_ps']:.2f}" for k in ("input", "input2"))
    elif ck:
        title = f"Timing at the pins (clock {ck['clock'][0]} - {ck['clock'][1]}):"
        head = ("clock period (ps) | output crossings outside a transparent phase | clock to output, least / greatest "
                "(ps) | least left of the transparent phase (ps) | input crossings outside an opaque phase | least "
                "hold / setup of the input (ps)")

        def cells(c):
            return (f"{c['output_outside']} | {c['clock_to_output_min_ps']:.2f} / {c['clock_to_output_max_ps']:.2f} | "
                    f"{c['transparent_left_min_ps']:.2f} | {c['input_outside']} | "
                    f"{c['hold_min_ps']:.2f} / {c['setup_min_ps']:.2f}")
    if ck:
        L += ["", title, "", f"| corner | rate (Gb/s) | {head} |", "|---" * (head.count("|") + 3) + "|"]
        L += [f"| {r['corner']} | {r['rate_gbps']:g} | {r['clock']['period_ps']:.2f} | {cells(r['clock'])} |"
              for r in res["rows"] if r.get("clock")]
    L += ["", "Overshoot and ringing of the cell under test's output over the stream (reported, not judged): "
          "settled levels the mean over the last 20 % of the longest run; overshoot above the settled high "
          "after a rising edge, undershoot below the settled low after a falling one, ringing the swing back "
          "past the settled level after the edge's extreme; the bit is the edge's output bit.", "",
          "| corner | rate (Gb/s) | leg | settled high / low (V) | overshoot (mV) at bit | undershoot (mV) at bit | "
          "ringing (mV) at bit |", "|---|---|---|---|---|---|---|"]
    for r in res["rows"]:
        if "not_evaluated" in r:
            continue
        for leg, name in (("p", y), ("n", yn), ("diff", f"{y} - {yn}")):
            L.append(f"| {r['corner']} | {r['rate_gbps']:g} | {name} | {_tr(r['transients'][leg])} |")
    L += ["", "Highest rate passed: " + ", ".join(
        f"{c} {('%g Gb/s' % v) if v is not None else 'none'}" for c, v in res["highest_passed_gbps"].items())
        + f" (top rate {res['top_rate_gbps']:g} Gb/s).", ""]
    return "\n".join(L)


def library_netlists(cell: str, schematic: bool, tag: str) -> dict[str, Path]:
    """The netlists of the other library cells a clocked cell's stream needs
    (DATA_DRIVER, CLOCK_DRIVER, FANOUT_CELL): their hand-written schematics,
    or each built (layout, extraction) in a run folder of its own."""
    from . import cell as cellmod
    ck = clocking(sim.load_bench(cell))
    if ck is None:
        return {}
    out = {}
    for other in dict.fromkeys((ck["data_driver"], ck["clock_driver"], ck["fanout_cell"])):
        if other == cell:
            continue
        if schematic:
            out[other] = cells_root() / other / f"{other}.spice"
        else:
            out[other] = Path(cellmod.build(other, rundir.run_dir(f"{tag}-build-{other}"))["ext_spice"])
        if not out[other].is_file():
            raise EtileError(f"netlist of {other} for {cell}'s stream not found: {out[other]}")
    return out


def fault_verdict(cell: str, netlist_file: Path, corner_name: str, rate_gbps: float,
                  library: dict | None = None, tag: str | None = None) -> str:
    """fault_run's verdict alone."""
    return fault_run(cell, netlist_file, corner_name, rate_gbps, library, tag)[0]


def fault_run(cell: str, netlist_file: Path, corner_name: str, rate_gbps: float,
              library: dict | None = None, tag: str | None = None) -> tuple[str, dict]:
    """The bit stream of a damaged copy (netlist_file, its extraction)
    against the cell's Verilog model at one corner and rate (run_rate on
    stream_pattern()): (a short verdict for the cell's report, the row). The
    verdict: 'pass'
    where the row passes as the gate at limits.function_rate_min_gbps
    passes one (no fail of FUNCTION_FAILS, every other fail a listed miss of
    the cell's on the unmet list), else 'FAIL'; then, in brackets, the
    corner and rate, the bit errors of the output (and of each driver's
    output that has any), the row's fails and those not on the unmet list,
    or why the row was not evaluated. A combinational cell: every instance
    the copy, as the gate runs its stream. A clocked cell: the copy is the
    cell under test, the other library cells come from library (default:
    each built from its source in a run folder of its own,
    library_netlists)."""
    from . import unmet
    tag = tag or f"fault-stream-{cell}"
    if library is None:
        library = library_netlists(cell, False, tag)
    r = run_rate(cell, Path(netlist_file), corner_name, rate_gbps, stream_pattern(cell), tag=tag, library=library)
    where = f"{corner_name}, {rate_gbps:g} Gb/s"
    if "not_evaluated" in r:
        return f"FAIL ({where}: not evaluated: {r['not_evaluated']})", r
    listed = unmet.ids()
    unlisted = [f for f in r["fails"] if f in FUNCTION_FAILS or miss_id(cell, corner_name, rate_gbps, f) not in listed]
    words = [f"{r['errors']} bit errors of {r['n_bits']}"]
    words += [f"{key}'s output {r[key]['errors']} of {r[key]['n_bits']}" for key in ("driver", "driver2")
              if key in r and r[key]["errors"]]
    words.append(f"fails {', '.join(r['fails'])}" if r["fails"] else "no fail")
    if unlisted:
        words.append("none of them a listed miss" if unlisted == r["fails"] else f"not listed: {', '.join(unlisted)}")
    return f"{'FAIL' if unlisted else 'pass'} ({where}: {'; '.join(words)})", r


def main(argv=None) -> int:
    import argparse
    from . import cell as cellmod
    from . import unmet
    ap = argparse.ArgumentParser(prog="python -m etile.stream",
                                 description="a logic cell's extracted bit stream against its Verilog model")
    ap.add_argument("cell")
    ap.add_argument("--netlist", help="netlist of the cell (default: build the cell and use its extraction)")
    ap.add_argument("--schematic", action="store_true",
                    help="every instance (the cell and the other library cells) from its hand-written schematic")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=2, help="corners run at once (one ngspice each)")
    ap.add_argument("--tag", help="name of the run folders under build/ (default stream-<cell>)")
    ap.add_argument("--out", help="result folder (default build/<tag>-result/)")
    a = ap.parse_args(argv)
    tag = a.tag or f"stream-{a.cell}"
    t0 = time.monotonic()
    spec.check_needed()
    kind = spec.cell_kinds().get(a.cell)
    if kind == "no_logic":
        raise EtileError(f"{a.cell} has no logic (kind no_logic in the specification's section cells): "
                         "no bit stream to compare with a Verilog model")
    sim.load_bench(a.cell)
    if not model_path(a.cell).is_file():
        if kind is None:
            raise EtileError(f"{a.cell} has no logic: no Verilog model {model_path(a.cell)} and no "
                             f"cell.{a.cell} in the specification's section cells")
        raise EtileError(f"Verilog model of {a.cell} ({kind} in the specification's section cells) "
                         f"missing: {model_path(a.cell)}")
    if a.netlist and a.schematic:
        raise EtileError("--netlist and --schematic name the cell's netlist twice: give one")
    if a.netlist:
        net = Path(a.netlist)
        if not net.is_file():
            raise EtileError(f"netlist not found: {net}")
    elif a.schematic:
        net = cells_root() / a.cell / f"{a.cell}.spice"
        if not net.is_file():
            raise EtileError(f"hand-written schematic not found: {net}")
    else:
        net = Path(cellmod.build(a.cell, rundir.run_dir(f"{tag}-build"))["ext_spice"])
    library = library_netlists(a.cell, a.schematic, tag)
    res = rate_sweep(a.cell, net, a.corners, tag=tag, jobs=a.jobs, library=library)
    command = " ".join(["python -m etile.stream"] + list(sys.argv[1:] if argv is None else argv))
    commit = source_commit()
    res.update(command=command, source_commit=commit, date=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()))
    out = Path(a.out) if a.out else rundir.run_dir(f"{tag}-result", fresh=False)
    md = markdown(res, command, commit)
    rundir.write_atomic(out / "stream.json", json.dumps(res, indent=1))
    rundir.write_atomic(out / "stream.md", md)
    print(md)
    # the rows at the top rate and at the gate's rate pass, or fail only as
    # listed misses (the rows tried between them only find the highest rate);
    # the unmet list's rows are the extracted stream's: a schematic run
    # passes only where every one of those rows passes
    listed = set() if a.schematic else unmet.ids()
    if a.schematic:
        print("schematic run (the reference of the extracted stream's comparison): the unmet list's rows are "
              "not read; every row at the top and the gate's rate must pass")
    ok = True
    for r in res["rows"]:
        if r["rate_gbps"] in (res["top_rate_gbps"], res["function_rate_min_gbps"]):
            bad = listed_misses(a.cell, r, listed)
            for line in bad:
                print(line)
            ok = ok and not bad
    print(f"{'PASS' if ok else 'FAIL'}; written: {out / 'stream.json'}, {out / 'stream.md'} "
          f"({time.monotonic() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.stream"))
