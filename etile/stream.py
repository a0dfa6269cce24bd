"""A logic cell's bit stream: ngspice on its extracted netlist against its Verilog model.

The specification's ci.pex_sim asks that ngspice on each logic cell's
extracted netlist matches the cell's Verilog model at typ and slow. This
module does it for any logic cell with a differential input and output; the
cell needs only its folder (cells/<cell>/), its hand-written schematic, its
Verilog model cells/<cell>/<cell>.v and a bench that names its pins (INPUT,
INPUT_N, OUTPUT, OUTPUT_N; the stated levels, input_levels; the least
|OUTPUT - OUTPUT_N| at a sampled bit, STREAM_SWING_MV, in a marked section
'# --- bit stream (etile/stream.py)'; the bias cell, BIAS, where it has a VB
port). Kept in parts so that tests can feed each one synthetic data:

  pattern   prbs()          the library's PRBS (PRBS_POLY, PRBS_SEED, PRBS_BITS)
  model     model_bits()    iverilog + vvp on a testbench that drives the
                            model's input legs one bit per UI and samples its
                            outputs at mid-bit; expected_stream() chains two
                            (what the driver and the cell under test must give)
  running   stream_run()    one ngspice run: ideal source -> driver -> cell
                            under test -> sdc.max_fanout loads
  measuring latency(), sample()
  judging   judge_stream()
  runner    rate_sweep(), main()   (python -m etile.stream <cell>)

Stated test conditions (the README states them):
  pattern  PRBS7, x^7 + x^6 + 1, a Fibonacci LFSR seeded with all ones, one
           full period (127 bits); the bit out is the feedback bit (the XOR
           of stages 7 and 6), which is then shifted into stage 1.
  source   an ideal differential source at the bench's stated levels
           (sim.levels), the input held low for sim.LEAD_PS, then one bit
           per UI with linear ramps whose 10-90 % time is the
           specification's sdc.input_transition_ps (sim.pwl_pattern): INPUT
           with the bits, INPUT_N with their complement.
  circuit  the source drives one instance of the cell (the driver: the
           library's own edges at the cell under test), which drives the
           cell under test; its two output legs drive the inputs of
           sdc.max_fanout more instances (their outputs unloaded). All
           instances from the same netlist file. One bias_mirror
           (hand-written schematic, its own VCC source) on VB for all of
           them; their tails must not exceed the number one bias_mirror
           feeds (its bench's TAIL_COUNT).
  sampling the differential output (OUTPUT - OUTPUT_N) of the cell under
           test at each bit's centre plus the latency: the mean delay from the
           source's 50 % crossings to the output's zero crossings over the
           pattern's edges; the driver's output (the cell under test's input)
           the same way, with its own latency.
  verdict  each sampled bit (the sign) equals the model's, and |v| at every
           sampled bit is at least the stated single-ended swing (half the
           stated differential swing): for the cell under test against the
           model of the driver and the cell in series, and for the driver
           against the model on the source's bits. Both must pass: a fault
           of the cell that the driver undoes (an inverted leg in every
           instance) shows in the driver's stream.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import REPO, EtileError, ReportError, cells_root, kit, netlist, rundir, sim, spec

# ------------------------------------------------------------------ pattern

PRBS_NAME = "PRBS7"
PRBS_POLY = (7, 6)            # x^7 + x^6 + 1: the feedback taps, stages 7 and 6
PRBS_SEED = 0b1111111         # all ones (stage k is bit k-1)
PRBS_BITS = 127               # one full period, 2^7 - 1

CORNERS = ("typ", "slow")
# Lower rates tried, fastest first, where the stream fails at sdc.serial_rate_gbps
# (the highest at which it passes is reported); limits.function_rate_min_gbps
# always runs and gates.
FALLBACK_RATES_GBPS = (30.0, 20.0)
TAIL_UI = 2                   # the waveform runs this many bits past the pattern (the latency)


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


# ------------------------------------------------------------------ the model

PIN_NAMES = ("INPUT", "INPUT_N", "OUTPUT", "OUTPUT_N")


def pins(bench) -> tuple[str, str, str, str]:
    """(INPUT, INPUT_N, OUTPUT, OUTPUT_N) of a bench: the stream needs all four."""
    lost = [n for n in PIN_NAMES if not getattr(bench, n, None)]
    if lost:
        raise EtileError(f"bench of {bench.CELL} names no {lost}: the bit stream needs a differential "
                         "input and output")
    return tuple(getattr(bench, n) for n in PIN_NAMES)


def stream_swing_mv(bench) -> float:
    """The bench's STREAM_SWING_MV: the least |OUTPUT - OUTPUT_N| at a sampled bit (mV)."""
    v = getattr(bench, "STREAM_SWING_MV", None)
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not v > 0:
        raise EtileError(f"bench of {bench.CELL} states no STREAM_SWING_MV for its bit stream")
    return float(v)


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


def testbench(cell: str, pin: tuple[str, str, str, str], bits: list[int], rate_gbps: float,
              lead_ps: float = sim.LEAD_PS) -> str:
    """A Verilog-2005 testbench (timescale 1ps/1fs): the input legs held low
    (INPUT 0, INPUT_N 1) from 1 ps to lead_ps, then bit i from lead_ps + i*UI
    (INPUT = bit, INPUT_N = its complement); each output leg printed at the
    bit's centre, lead_ps + (i + 0.5)*UI, as 'S <i> <out> <out_n>'; 'END' last."""
    a, an, y, yn = pin
    ui = 1000.0 / rate_gbps
    if not math.isfinite(ui) or ui <= 0:
        raise ValueError(f"rate {rate_gbps} Gb/s")
    body = ["  initial begin",
            "    #1.000;",
            "    in_p = 1'b0; in_n = 1'b1;"]
    now = _fs(1.0)
    for i, b in enumerate(bits):
        t0, ts = _fs(lead_ps + i * ui), _fs(lead_ps + (i + 0.5) * ui)
        body.append(f"    #{(t0 - now) / 1000:.3f}; in_p = 1'b{b}; in_n = 1'b{1 - b};")
        body.append(f"    #{(ts - t0) / 1000:.3f}; $display(\"S {i} %b %b\", out_p, out_n);")
        now = ts
    body += ["    $display(\"END\");", "    $finish(0);", "  end"]
    return "\n".join([
        "`timescale 1ps/1fs",
        f"// etile.stream: {len(bits)} bits at {rate_gbps:g} Gb/s into {cell}'s model, sampled at mid-bit",
        "module etile_stream_tb;",
        "  reg in_p, in_n;",
        "  wire out_p, out_n;",
        f"  {cell} dut (.{a}(in_p), .{an}(in_n), .{y}(out_p), .{yn}(out_n));",
        *body,
        "endmodule", ""])


def _first_line(text: str, word: str) -> str:
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    hit = [ln for ln in lines if word in ln.lower()]
    return (hit or lines or ["no message"])[0]


def model_bits(cell: str, bits, rate_gbps: float, model: Path | None = None,
               run: str | Path = "stream-model") -> list[int]:
    """The model's output bit for each input bit: iverilog + vvp on
    testbench() in a run folder of its own (run: a name for
    etile.rundir.run_dir, or a folder). The pins are the cell's bench's.
    A model that does not compile, or that iverilog warns on, is an error
    naming the file and iverilog's first error (or warning) line; an output
    that is x or z, or whose two legs are not complements, is an error."""
    bits = _bits(bits)
    bench = sim.load_bench(cell)
    pin = pins(bench)
    model = Path(model) if model else model_path(cell)
    if not model.is_file():
        raise EtileError(f"Verilog model of {cell} missing: {model}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise EtileError(f"{tool} not on PATH (the bit stream's model runs in Icarus Verilog)")
    d = Path(run) if isinstance(run, Path) else rundir.run_dir(run)
    d.mkdir(parents=True, exist_ok=True)
    tb = rundir.write_atomic(d / "stream_tb.v", testbench(cell, pin, bits, rate_gbps))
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
        if yv not in ("0", "1") or ynv not in ("0", "1"):
            raise ReportError(f"model {model}: output {pin[2]}={yv} {pin[3]}={ynv} at bit {i} "
                              f"(input {pin[0]}={bits[i]}): x or z is an error")
        if yv == ynv:
            raise ReportError(f"model {model}: {pin[2]} and {pin[3]} both {yv} at bit {i}: not a differential output")
        out.append(int(yv))
    if len(out) != len(bits):
        raise ReportError(f"model {model}: {len(out)} output bits for {len(bits)} input bits")
    return out


def expected_stream(cell: str, bits, rate_gbps: float, model: Path | None = None,
                    run: str = "stream-model") -> tuple[list[int], list[int]]:
    """(what the driver must give, what the cell under test must give): the
    model on the source's bits (the driver is the same cell), then the model
    on the driver's output: two model runs in series."""
    first = model_bits(cell, bits, rate_gbps, model, run=f"{run}-driver")
    return first, model_bits(cell, first, rate_gbps, model, run=f"{run}-dut")


# ------------------------------------------------------------------ running

def tails(cell: str) -> int:
    """Tails on the bias track: npn13G2 of the cell's hand-written schematic whose base is the VB port."""
    sub, sch = netlist.cell_schematic(cell)
    vb = [p for p in sub.ports if p.lower() == "vb"]
    if not vb:
        return 0
    return sum(1 for d in sub.devices if d.kind == "npn" and netlist.same(d.nodes[1], vb[0]))


def check_tails(cell: str, bias: str, instances: int) -> int:
    """The tails of `instances` instances of cell on one bias cell; more than
    the bias cell's bench's TAIL_COUNT (the most one feeds) is an error."""
    per = tails(cell)
    n = per * instances
    most = int(sim.load_bench(bias).TAIL_COUNT)
    if n > most:
        raise EtileError(f"{cell}'s stream: {instances} instances of {per} tails each, {n} tails, "
                         f"more than the {most} one {bias} feeds")
    return n


def stream_run(cell: str, netlist_file: Path, corner_name: str, rate_gbps: float, bits: str,
               fanout: int | None = None, run: str = "stream", driver_netlist: Path | None = None) -> dict:
    """One ngspice run of the bit stream (see the module's conditions). The
    driver and the loads are instances of netlist_file, as the cell under
    test, unless driver_netlist names another netlist for the driver (a
    planted bug on the cell under test, driven by the library's own cell).
    Returns the cell under test's differential output sampled per bit
    ('samples_v', V), its latency, the same of the driver's output (the cell
    under test's input; under 'driver') and the run's conditions."""
    bench = sim.load_bench(cell)
    a, an, y, yn = (p.lower() for p in pins(bench))
    sdc = spec.load()["sdc"]
    fanout = int(sdc["max_fanout"]) if fanout is None else int(fanout)
    if fanout < 1:
        raise EtileError(f"fan-out {fanout}: the cell under test drives at least one load")
    if not bits or set(bits) - {"0", "1"}:
        raise ValueError(f"bits must be 0/1: {bits!r}")
    c = sim.corner(corner_name)
    r = sim.rails(c)
    lo, hi = sim.levels(bench, r, c)
    edge_ps = float(sdc["input_transition_ps"])
    src, edges = sim.pwl_pattern(bits, rate_gbps, edge_ps, lo, hi)
    src_n, _ = sim.pwl_pattern(bits, rate_gbps, edge_ps, hi, lo)
    ui = 1000.0 / rate_gbps

    netlist_file = Path(netlist_file)
    as_dut = f"lib_{cell}"
    text, ports = sim.library_subckt(cell, as_dut, netlist_file)
    deck_cells = text
    as_drv, drv_ports = as_dut, ports
    if driver_netlist is not None and Path(driver_netlist).resolve() != netlist_file.resolve():
        as_drv = f"drv_{cell}"
        t2, drv_ports = sim.library_subckt(cell, as_drv, Path(driver_netlist))
        deck_cells += t2
    base = {"vcc": "vcc", "vt": "vt", "vb": "vb", "vee": "0", "sub": "0"}
    inst = sim.instance_line("XDRV", as_drv, drv_ports, {**base, a: "sa", an: "san", y: "ia", yn: "ian"},
                             f"{cell}'s stream (driver)")
    inst += sim.instance_line("XDUT", as_dut, ports, {**base, a: "ia", an: "ian", y: "oy", yn: "oyn"},
                              f"{cell}'s stream (cell under test)")
    for k in range(1, fanout + 1):
        inst += sim.instance_line(f"XL{k}", as_dut, ports, {**base, a: "oy", an: "oyn", y: f"ly{k}", yn: f"lyn{k}"},
                                  f"{cell}'s stream (load {k})")
    support, n_tails = "", 0
    if any(p.lower() == "vb" for p in ports):
        bias = getattr(bench, "BIAS", None)
        if not bias:
            raise EtileError(f"bench of {cell}: the cell has a VB port and the bench names no BIAS cell")
        n_tails = check_tails(cell, bias, fanout + 2)
        btext, bports = sim.library_subckt(bias, f"lib_{bias}")
        support = (f"VCCLIB vcc_lib 0 dc {r['vcc']:.6g}\n" + btext
                   + sim.instance_line("XBIAS", f"lib_{bias}", bports,
                                       {"vb": "vb", "vcc": "vcc_lib", "vt": "vt", "vee": "0", "sub": "0"},
                                       f"{cell}'s stream (bias)"))
    tstop = round(sim.LEAD_PS + (len(bits) + TAIL_UI) * ui, 1)
    cols = ["v(sa)", "v(san)", "v(ia)", "v(ian)", "v(oy)", "v(oyn)"]
    deck = (sim._header(c, False, cell) + deck_cells
            + f"VVCC vcc 0 dc {r['vcc']:.6g}\nVVT vt 0 dc {r['vt']:.6g}\n"
            + f"VSA sa 0 dc {lo:.6g} {src}\nVSAN san 0 dc {hi:.6g} {src_n}\n"
            + support + inst
            + ".control\nset num_threads=1\n"
            + f"tran {sim.STEP_PS:.1f}p {tstop:.1f}p 0 {sim.STEP_PS * 5:.1f}p\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            + f"wrdata stream.txt {' '.join(cols)}\n"
            + ".endc\n.end\n")
    d = rundir.run_dir(f"{run}-{corner_name}-{rate_gbps:g}g")
    t_start = time.monotonic()
    sim._run_ngspice(d, deck, "stream", timeout=3600)
    wall = time.monotonic() - t_start
    w = sim.read_wrdata(d / "stream.txt", cols)
    t_ps = [t * 1e12 for t in w["time"]]
    # the source did what was asked: its 50 % crossings at the edges
    xm = (hi + lo) / 2
    for tx, dirn, _ in edges:
        got = sim._crossing(t_ps, w["v(sa)"], xm, dirn, tx - 10, tx + 10)
        if not abs(got - tx) < 0.5:
            raise ReportError(f"{d}: source edge expected at {tx} ps, found {got}")
    v = [p - q for p, q in zip(w["v(oy)"], w["v(oyn)"])]
    lat = latency(t_ps, v, edges, rate_gbps)
    samples = sample(t_ps, v, len(bits), rate_gbps, sim.LEAD_PS, lat["latency_ps"])
    vd = [p - q for p, q in zip(w["v(ia)"], w["v(ian)"])]
    lat_d = latency(t_ps, vd, edges, rate_gbps)
    drv = {**lat_d, "samples_v": sample(t_ps, vd, len(bits), rate_gbps, sim.LEAD_PS, lat_d["latency_ps"])}
    return {"cell": cell, "corner": corner_name, "rate_gbps": float(rate_gbps), "bits": bits,
            "n_bits": len(bits), "netlist": str(netlist_file),
            "driver_netlist": str(driver_netlist or netlist_file), "fanout": fanout, "tails": n_tails,
            "levels_v": [lo, hi], "edge_10_90_ps": edge_ps, "lead_ps": sim.LEAD_PS, "tstop_ps": tstop,
            "run": str(d), "ngspice_s": round(wall, 1), **lat, "samples_v": samples, "driver": drv}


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
    ui = 1000.0 / rate_gbps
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
    return {"latency_ps": sum(delays) / len(delays), "latency_min_ps": min(delays),
            "latency_max_ps": max(delays), "latency_edges": len(delays), "source_edges": len(edges),
            "output_crossings": len(xs), "latency_how": how}


def sample(t_ps: list[float], v_diff: list[float], n_bits: int, rate_gbps: float, lead_ps: float,
           latency_ps: float) -> list[float]:
    """v_diff at each bit's centre plus the latency: lead_ps + (i + 0.5) UI +
    latency_ps for i = 0 .. n_bits-1. A waveform that starts after the first
    sample or ends before the last is an error."""
    if len(t_ps) != len(v_diff) or len(t_ps) < 2:
        raise ReportError("waveform too short or columns of unequal length")
    if n_bits < 1:
        raise ReportError(f"{n_bits} bits to sample")
    if not math.isfinite(latency_ps) or latency_ps < 0:
        raise ReportError(f"latency {latency_ps} ps")
    ui = 1000.0 / rate_gbps
    times = [lead_ps + (i + 0.5) * ui + latency_ps for i in range(n_bits)]
    if times[-1] > t_ps[-1]:
        raise ReportError(f"waveform ends at {t_ps[-1]:.1f} ps, before the last sample (bit {n_bits - 1}) "
                          f"at {times[-1]:.1f} ps")
    if times[0] < t_ps[0]:
        raise ReportError(f"waveform starts at {t_ps[0]:.1f} ps, after the first sample at {times[0]:.1f} ps")
    out = [sim._interp(t_ps, v_diff, ts) for ts in times]
    if len(out) != n_bits:
        raise ReportError(f"{len(out)} samples for {n_bits} bits")
    return out


# ------------------------------------------------------------------ judging

def judge_stream(samples_v: list[float], model_bits: list[int], stated_swing_mv: float) -> dict:
    """Each sampled bit (1 where v > 0, 0 where v < 0; v = 0 is neither)
    against the model's, and |v| at every sample against stated_swing_mv
    (the stated single-ended swing, which may not be below the
    specification's limits.swing_pad_single_ended_min_mv). Returns ok, the
    number of bit errors and the first ones, the least |v| (mV) and its bit.
    Samples and model bits of unequal number are an error."""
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
    ok = not errors and least >= stated_swing_mv and stated_swing_mv >= lim
    return {"ok": ok, "errors": len(errors), "error_bits": errors[:20], "least_abs_mv": least,
            "least_bit": k, "stated_swing_mv": float(stated_swing_mv), "n_bits": len(model)}


# ------------------------------------------------------------------ runner

def run_rate(cell: str, netlist_file: Path, corner_name: str, rate_gbps: float, bits: str,
             fanout: int | None = None, tag: str = "stream", model: Path | None = None,
             driver_netlist: Path | None = None) -> dict:
    """One row: the stream at one corner and rate, the cell under test's and
    the driver's each judged against expected_stream(); the row passes when
    both do. A run that ngspice or the measurement cannot complete is a FAIL
    row that says why (never a pass)."""
    bench = sim.load_bench(cell)
    swing = stream_swing_mv(bench)
    want_drv, want = expected_stream(cell, bits, rate_gbps, model, run=f"{tag}-{corner_name}-model-{rate_gbps:g}g")
    row = {"corner": corner_name, "rate_gbps": float(rate_gbps), "n_bits": len(bits)}
    try:
        s = stream_run(cell, netlist_file, corner_name, rate_gbps, bits, fanout, run=tag,
                       driver_netlist=driver_netlist)
    except subprocess.TimeoutExpired as e:
        row.update(ok=False, not_evaluated=f"ngspice timed out after {e.timeout} s")
        return row
    except ReportError as e:
        text = str(e).strip()
        row.update(ok=False, not_evaluated=text.splitlines()[0] if text else type(e).__name__)
        return row
    j = judge_stream(s["samples_v"], want, swing)
    jd = judge_stream(s["driver"]["samples_v"], want_drv, swing)
    row["driver"] = {**{k: s["driver"][k] for k in ("latency_ps", "latency_edges", "source_edges",
                                                    "output_crossings", "samples_v")}, **jd}
    row.update({k: s[k] for k in ("latency_ps", "latency_min_ps", "latency_max_ps", "latency_edges",
                                  "source_edges", "output_crossings", "latency_how", "fanout", "tails",
                                  "levels_v", "run", "ngspice_s", "samples_v")})
    row.update(j)
    row["dut_ok"] = j["ok"]
    row["ok"] = j["ok"] and jd["ok"]
    row["model_bits"] = "".join(map(str, want))
    return row


def rate_sweep(cell: str, netlist_file: Path, corners=CORNERS, bits: str | None = None,
               tag: str = "stream", jobs: int = 1) -> dict:
    """At each corner: the stream at sdc.serial_rate_gbps; where it fails there,
    at FALLBACK_RATES_GBPS (fastest first) until one passes; and always at
    limits.function_rate_min_gbps, which gates."""
    bits = bits or pattern()
    serial = float(spec.load()["sdc"]["serial_rate_gbps"])
    floor = float(spec.limit("function_rate_min_gbps"))
    fallback = [r for r in FALLBACK_RATES_GBPS if floor < r < serial]

    def corner_rows(cname):
        rows = [run_rate(cell, netlist_file, cname, serial, bits, tag=tag)]
        if not rows[-1]["ok"]:
            for rate in fallback:
                rows.append(run_rate(cell, netlist_file, cname, rate, bits, tag=tag))
                if rows[-1]["ok"]:
                    break
        if floor != serial:
            rows.append(run_rate(cell, netlist_file, cname, floor, bits, tag=tag))
        return rows

    with ThreadPoolExecutor(max(1, min(jobs, len(corners)))) as ex:
        per = list(ex.map(corner_rows, corners))
    rows = [r for rs in per for r in rs]
    best = {}
    for cname in corners:
        ok = [r["rate_gbps"] for r in rows if r["corner"] == cname and r["ok"]]
        best[cname] = max(ok) if ok else None
    gate = all(r["ok"] for r in rows if r["rate_gbps"] == floor)
    return {"cell": cell, "netlist": str(netlist_file), "pattern": bits, "pattern_name": PRBS_NAME,
            "poly": list(PRBS_POLY), "seed": PRBS_SEED, "serial_rate_gbps": serial,
            "function_rate_min_gbps": floor, "fallback_rates_gbps": fallback, "rows": rows,
            "highest_passed_gbps": best, "gate_ok": gate}


def figures(row: dict) -> dict:
    """The figures of one stream row that sim.compare takes (the extracted
    row against the schematic's): the least |OUTPUT - OUTPUT_N| at a sampled
    bit and the latency, of the cell under test and of the driver's output."""
    if "not_evaluated" in row:
        raise ReportError(f"stream {row.get('corner')} {row.get('rate_gbps')} Gb/s not evaluated: "
                          f"{row['not_evaluated']}")
    out = {}
    for who, r in (("cell", row), ("driver", row.get("driver") or {})):
        for key, fig in (("least_abs_mv", "least_swing_mv"), ("latency_ps", "latency_delay_ps")):
            v = r.get(key)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ReportError(f"stream row {row.get('corner')} {row.get('rate_gbps')} Gb/s: {who} has no {key}")
            out[f"{who}_{fig}"] = float(v)
    return {f"stream.{row['corner']}.{row['rate_gbps']:g}": out}


def miss_id(cell: str, corner_name: str, rate_gbps: float) -> str:
    """The unmet list's row for a stream that fails at a rate and stays in."""
    return f"miss.stream.{cell}.{corner_name}.{rate_gbps:g}"


def source_commit() -> str:
    """The commit of the sources, as a cell's report names it (etile.flow.source_commit)."""
    from etile.flow import source_commit as commit_of_sources
    return commit_of_sources()


def _drv(r: dict) -> str:
    d = r.get("driver")
    if not d:
        return "-"
    return f"{d['errors']}, {d['least_abs_mv']:.1f} at {d['least_bit']}, {d['latency_ps']:.2f}"


def markdown(res: dict, command: str, commit: str) -> str:
    bench = sim.load_bench(res["cell"])
    sdc = spec.load()["sdc"]
    L = [f"Made by `{command}` from the sources of commit {commit}.", "",
         f"{res['cell']}'s bit stream: netlist {res['netlist']}. Pattern {res['pattern_name']} "
         f"(x^7 + x^6 + 1, Fibonacci LFSR, seed {res['seed']:#09b}), {len(res['pattern'])} bits. An ideal "
         f"differential source at the stated levels with {sdc['input_transition_ps']} ps 10-90 % edges drives one "
         f"{res['cell']} (the driver), which drives the cell under test; its outputs drive "
         f"{sdc['max_fanout']} more (sdc.max_fanout); one bias_mirror (schematic) on VB. Sampled: "
         f"{bench.OUTPUT} - {bench.OUTPUT_N} at each bit's centre plus the latency; pass: every bit equals the "
         f"Verilog model's (driver and cell in series) and |v| >= {stream_swing_mv(bench):g} mV at every bit, "
         "and so does the driver's output (the cell's input) against the model on the source's bits. "
         f"Gate: limits.function_rate_min_gbps ({res['function_rate_min_gbps']:g} Gb/s).", "",
         "| corner | rate (Gb/s) | bits | errors | least abs(v) (mV) at bit | latency (ps) | driver's output: "
         "errors, least abs(v) (mV) at bit, latency (ps) | verdict |",
         "|---|---|---|---|---|---|---|---|"]
    for r in res["rows"]:
        if "not_evaluated" in r:
            L.append(f"| {r['corner']} | {r['rate_gbps']:g} | {r['n_bits']} | - | - | - | - | FAIL (not evaluated: "
                     f"{r['not_evaluated'].replace('|', '/')}) |")
            continue
        L.append(f"| {r['corner']} | {r['rate_gbps']:g} | {r['n_bits']} | {r['errors']} | "
                 f"{r['least_abs_mv']:.1f} at {r['least_bit']} | {r['latency_ps']:.2f} | {_drv(r)} | "
                 f"{'pass' if r['ok'] else 'FAIL'} |")
    L += ["", "Highest rate passed: " + ", ".join(
        f"{c} {('%g Gb/s' % v) if v is not None else 'none'}" for c, v in res["highest_passed_gbps"].items())
        + f" (sdc.serial_rate_gbps {res['serial_rate_gbps']:g}).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    import argparse
    from . import cell as cellmod
    from . import unmet
    ap = argparse.ArgumentParser(prog="python -m etile.stream",
                                 description="a logic cell's extracted bit stream against its Verilog model")
    ap.add_argument("cell")
    ap.add_argument("--netlist", help="netlist of the cell (default: build the cell and use its extraction)")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=2, help="corners run at once (one ngspice each)")
    ap.add_argument("--tag", help="name of the run folders under build/ (default stream-<cell>)")
    ap.add_argument("--out", help="result folder (default build/<tag>-result/)")
    a = ap.parse_args(argv)
    tag = a.tag or f"stream-{a.cell}"
    t0 = time.monotonic()
    spec.check_needed()
    kinds = {c.get("id"): c.get("kind") for group in (spec.load()["cells"] or {}).values()
             for c in (group or []) if isinstance(c, dict)}
    kind = kinds.get(f"cell.{a.cell}")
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
    if a.netlist:
        net = Path(a.netlist)
        if not net.is_file():
            raise EtileError(f"netlist not found: {net}")
    else:
        net = Path(cellmod.build(a.cell, rundir.run_dir(f"{tag}-build"))["ext_spice"])
    res = rate_sweep(a.cell, net, a.corners, tag=tag, jobs=a.jobs)
    command = " ".join(["python -m etile.stream"] + list(sys.argv[1:] if argv is None else argv))
    commit = source_commit()
    res.update(command=command, source_commit=commit)
    out = Path(a.out) if a.out else rundir.run_dir(f"{tag}-result", fresh=False)
    rundir.write_atomic(out / "stream.json", json.dumps(res, indent=1))
    md = markdown(res, command, commit)
    rundir.write_atomic(out / "stream.md", md)
    print(md)
    listed = unmet.ids()
    ok = res["gate_ok"]
    for r in res["rows"]:
        if r["rate_gbps"] == res["serial_rate_gbps"]:
            mid = miss_id(a.cell, r["corner"], r["rate_gbps"])
            if not r["ok"] and mid not in listed:
                print(f"FAIL {a.cell} {r['corner']} at {r['rate_gbps']:g} Gb/s, not on the unmet list ({mid})")
                ok = False
            elif r["ok"] and mid in listed:
                print(f"FAIL unmet row {mid}: the stream passes, the row must go")
                ok = False
    print(f"{'PASS' if ok else 'FAIL'}; written: {out / 'stream.json'}, {out / 'stream.md'} "
          f"({time.monotonic() - t0:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.stream"))
