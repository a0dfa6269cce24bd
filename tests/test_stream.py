"""The extracted bit stream of each logic cell against its Verilog model (etile/stream.py).

Unit tests (no ngspice): the PRBS, the model read by Yosys and Icarus
Verilog without warnings and run through its testbench (combinational and
clocked), a model that does not compile, the latency, the output's phase,
the sampler, each leg's transients, the clock's phases and every judge on
synthetic data (each judged value just past its limit on each side, each
least or greatest value found in both orders), the bench's stream names,
the patched copy of a cell folder; for the multiplexer (ecl_mux2) its two
patterns, the select clock's phases, its testbench, the model chain with
two data inputs, the data-phase condition, the second bias_mirror and
every part of a row on synthetic measurements.
Flow tests (ngspice on the Magic-extracted cells, built once per test run):
each streamed cell (ecl_buf; ecl_dlatch, clocked, and ecl_mux2, its select
a clock, each with the extracted ecl_buf and ecl_shift around it) equals
its model at typ and slow at
limits.function_rate_min_gbps (gates: no bit error, no timing fault; a
swing that misses passes only as a listed miss on the unmet list) and at its
top rate (a fail passes only as a listed miss); each planted bug
(tests/cases/<cell>/stream.*.patch, deliberate test bugs on copies) fails,
and so does ecl_mux2's planted fault fault.mux_select_reversed;
the same stream on the hand-written schematics is the independent
comparison (a figure past its tolerance passes only as a listed miss).
"""
from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from etile import REPO, EtileError, ReportError, flow, kit, shared, sim, spec, stream, unmet
from etile import cell as cellmod
from etile.rundir import run_dir

CASES = REPO / "tests" / "cases"
KINDS = {c["id"].split(".", 1)[1]: c.get("kind") for g in spec.load()["cells"].values() for c in g}
LOGIC = [c for c in flow.built_cells() if KINDS.get(c) == "logic"]
STREAMED = [c for c in flow.built_cells() if KINDS.get(c) in ("logic", "sequential")]
CORNERS = ("typ", "slow")
SERIAL = float(spec.load()["sdc"]["serial_rate_gbps"])
FLOOR = float(spec.limit("function_rate_min_gbps"))
MODEL = REPO / "cells" / "ecl_buf" / "ecl_buf.v"


# ------------------------------------------------------------------ the PRBS

def test_prbs7_constants_are_the_stated_ones():
    assert stream.PRBS_POLY == (7, 6) and stream.PRBS_SEED == 0x7F and stream.PRBS_BITS == 127
    assert stream.pattern() == stream.prbs(127, (7, 6), 0x7F)


def test_prbs7_first_bits_by_hand():
    # stages 7..1 all ones: the feedback 7^6 is 0 six times (the zeros shift up to
    # stages 6 and 7 one by one), then stage 7 = 1, stage 6 = 0 gives 1 ...
    assert stream.pattern().startswith("00000010000011")


def test_prbs7_has_period_127_and_visits_every_state():
    p = stream.prbs(2 * 127 + 7)
    assert p[:127] == p[127:254]
    assert all(p[k:k + 127] != p[:127] for k in range(1, 127)), "a shorter period"
    assert stream.pattern().count("1") == 64 and stream.pattern().count("0") == 63
    # every one of the 127 non-zero 7-bit states appears once per period
    windows = {p[i:i + 7] for i in range(127)}
    assert len(windows) == 127 and "0000000" not in windows


def test_prbs7_recurrence_is_x7_plus_x6_plus_1():
    p = [int(b) for b in stream.prbs(300)]
    assert all(p[n] == p[n - 7] ^ p[n - 6] for n in range(7, len(p)))


def test_prbs_refuses_a_zero_seed_and_a_bad_polynomial():
    with pytest.raises(ValueError):
        stream.prbs(10, (7, 6), 0)
    with pytest.raises(ValueError):
        stream.prbs(10, (7, 6), 1 << 7)
    with pytest.raises(ValueError):
        stream.prbs(10, (), 1)


# ------------------------------------------------------------------ the model

def test_every_built_logic_cell_has_a_model_and_stream_pins():
    assert LOGIC, "no built logic cell"
    for c in STREAMED:
        bench = sim.load_bench(c)
        assert stream.model_path(c).is_file(), c
        assert all(stream.pins(bench)), c
        st = stream.stated_swings(bench)
        assert st["leg_mv"] >= float(spec.limit("swing_pad_single_ended_min_mv")), c
        assert st["least_abs_mv"] == st["diff_mv"] / 2 == stream.stream_swing_mv(bench), c


@pytest.mark.parametrize("cell", ["ecl_buf", "ecl_dlatch", "ecl_mux2"])
def test_bench_has_its_marked_stream_section(cell):
    text = (REPO / "cells" / cell / f"{cell}_bench.py").read_text()
    assert "# --- bit stream (etile/stream.py)" in text
    b = sim.load_bench(cell)
    st = stream.stated_swings(b)
    assert st == {"leg_mv": b.STATED_SWING_MV, "diff_mv": b.STATED_SWING_DIFF_MV,
                  "least_abs_mv": b.STATED_SWING_DIFF_MV / 2}


def test_ecl_buf_is_combinational_and_ecl_dlatch_clocked_from_their_benches():
    assert stream.clocking(sim.load_bench("ecl_buf")) is None
    assert stream.data_driver("ecl_buf") == "ecl_buf" and stream.top_rate("ecl_buf") == SERIAL
    ck = stream.clocking(sim.load_bench("ecl_dlatch"))
    assert ck == {"clock": ("CLK", "CLKN"), "clock_driver": "ecl_shift", "data_driver": "ecl_buf",
                  "fanout_cell": "ecl_buf", "kind": "latch", "transparent_high": True}
    assert stream.pins(sim.load_bench("ecl_dlatch")) == ("D", "DN", "Q", "QN")
    assert stream.top_rate("ecl_dlatch") == SERIAL / 2 == SERIAL / stream.CLOCKED_RATE_DIVISOR


def _bench(**kw):
    from types import SimpleNamespace
    base = dict(CELL="x", INPUT="A", INPUT_N="AN", OUTPUT="Y", OUTPUT_N="YN", STATED_SWING_MV=300.0,
                STATED_SWING_DIFF_MV=600.0, STREAM_SWING_MV=300.0)
    base.update(kw)
    return SimpleNamespace(**{k: v for k, v in base.items() if v is not ...})


def test_stated_swings_missing_garbled_or_not_half_the_differential_is_an_error():
    assert stream.stated_swings(_bench()) == {"leg_mv": 300.0, "diff_mv": 600.0, "least_abs_mv": 300.0}
    for bad in (dict(STATED_SWING_MV=...), dict(STATED_SWING_DIFF_MV=...), dict(STREAM_SWING_MV=...),
                dict(STATED_SWING_MV="300"), dict(STATED_SWING_MV=math.nan), dict(STATED_SWING_MV=0.0),
                dict(STATED_SWING_MV=True), dict(STREAM_SWING_MV=300.001), dict(STREAM_SWING_MV=299.999)):
        with pytest.raises(EtileError):
            stream.stated_swings(_bench(**bad))


def test_clocking_names_missing_or_garbled_are_an_error():
    full = dict(CLOCK="CLK", CLOCK_N="CLKN", CLOCK_DRIVER="ecl_shift", DATA_DRIVER="ecl_buf",
                FANOUT_CELL="ecl_buf", TRANSPARENT="low")
    ck = stream.clocking(_bench(**full))
    assert ck["transparent_high"] is False and ck["clock"] == ("CLK", "CLKN")
    for name in full:
        if name == "CLOCK":
            continue
        with pytest.raises(EtileError, match=name):
            stream.clocking(_bench(**dict(full, **{name: ...})))
    with pytest.raises(EtileError, match="TRANSPARENT"):
        stream.clocking(_bench(**dict(full, TRANSPARENT="rising")))
    with pytest.raises(EtileError, match="no CLOCK"):           # clock names without the clock
        stream.clocking(_bench(CLOCK_DRIVER="ecl_shift"))


def _need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not on PATH: the check cannot run")


@pytest.mark.parametrize("cell", LOGIC)
def test_model_read_by_yosys_without_warnings(cell):
    _need("yosys")
    p = subprocess.run(["yosys", "-p", f"read_verilog {stream.model_path(cell)}"], env=kit.env(),
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    assert "warning" not in out.lower(), out[-2000:]
    assert "error" not in out.lower(), out[-2000:]


@pytest.mark.parametrize("cell", LOGIC)
def test_model_read_by_iverilog_without_warnings(cell, tmp_path):
    _need("iverilog")
    p = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "m.vvp"), str(stream.model_path(cell))],
                       env=kit.env(), capture_output=True, text=True, timeout=120)
    assert p.returncode == 0 and not (p.stdout + p.stderr).strip(), p.stdout + p.stderr


def test_model_follows_a_and_its_complement_at_every_rate():
    p = stream.pattern()
    for rate in (FLOOR, SERIAL):
        got = stream.model_bits("ecl_buf", p, rate, run=f"ci-stream-model-{rate:g}")
        assert "".join(map(str, got)) == p
        drv, dut = stream.expected_stream("ecl_buf", p, rate, run="ci-stream-chain")
        assert "".join(map(str, drv)) == p and "".join(map(str, dut)) == p


def test_model_with_equal_input_legs_drives_both_outputs_x(tmp_path):
    _need("iverilog")
    _need("vvp")
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ps/1fs\nmodule tb;\n  reg a, an;\n  wire y, yn;\n"
                  "  ecl_buf dut (.A(a), .AN(an), .Y(y), .YN(yn));\n  initial begin\n"
                  "    a = 1'b0; an = 1'b0; #1 $display(\"%b%b %b%b\", a, an, y, yn);\n"
                  "    a = 1'b1; an = 1'b1; #1 $display(\"%b%b %b%b\", a, an, y, yn);\n"
                  "    a = 1'bx; an = 1'b0; #1 $display(\"%b%b %b%b\", a, an, y, yn);\n"
                  "    a = 1'b1; an = 1'b0; #1 $display(\"%b%b %b%b\", a, an, y, yn);\n"
                  "    a = 1'b0; an = 1'b1; #1 $display(\"%b%b %b%b\", a, an, y, yn);\n"
                  "    $finish(0);\n  end\nendmodule\n")
    c = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "tb.vvp"), str(tb), str(MODEL)],
                       env=kit.env(), capture_output=True, text=True, timeout=60)
    assert c.returncode == 0 and not (c.stdout + c.stderr).strip(), c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], env=kit.env(), capture_output=True, text=True,
                       timeout=60)
    assert r.stdout.split("\n")[:5] == ["00 xx", "11 xx", "x0 xx", "10 10", "01 01"], r.stdout


def test_model_that_does_not_compile_is_an_error_naming_it(tmp_path):
    bad = tmp_path / "ecl_buf.v"
    bad.write_text(MODEL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(EtileError) as e:
        stream.model_bits("ecl_buf", "0110", FLOOR, model=bad, run=tmp_path / "run")
    assert str(bad) in str(e.value) and "does not compile" in str(e.value)
    assert "error" in str(e.value).lower() or "syntax" in str(e.value).lower()


def test_model_missing_is_an_error(tmp_path):
    with pytest.raises(EtileError, match="missing"):
        stream.model_bits("ecl_buf", "01", FLOOR, model=tmp_path / "none.v", run=tmp_path / "run")


def test_model_with_x_output_is_an_error(tmp_path):
    m = tmp_path / "ecl_buf.v"
    m.write_text("`timescale 1ps/1fs\nmodule ecl_buf (input wire A, input wire AN, output wire Y, output wire YN);\n"
                 "  assign Y = 1'bx;\n  assign YN = 1'bx;\nendmodule\n")
    with pytest.raises(ReportError, match="x or z"):
        stream.model_bits("ecl_buf", "01", FLOOR, model=m, run=tmp_path / "run")


def test_model_delayed_one_bit_patch_gives_the_previous_bit(tmp_path):
    root = flow.patched_copy("ecl_buf", CASES / "ecl_buf" / "stream.model_delayed_one_bit.patch", tmp_path)
    p = stream.pattern()
    got = "".join(map(str, stream.model_bits("ecl_buf", p, FLOOR, model=root / "ecl_buf" / "ecl_buf.v",
                                             run=tmp_path / "run")))
    assert got == "0" + p[:-1]


# ------------------------------------------------------------------ patched copies

def test_patch_that_changes_no_file_is_refused(tmp_path):
    first = (REPO / "cells" / "ecl_buf" / "ecl_buf.v").read_text().splitlines()[0]
    noop = tmp_path / "noop.patch"
    noop.write_text("# DELIBERATE TEST BUG: a patch that changes nothing\n--- a/ecl_buf/ecl_buf.v\n"
                    f"+++ b/ecl_buf/ecl_buf.v\n@@ -1,1 +1,1 @@\n-{first}\n+{first}\n")
    with pytest.raises(EtileError, match="changed no file"):
        flow.patched_copy("ecl_buf", noop, tmp_path / "a")


@pytest.mark.parametrize("patch, changed", [("stream.model_delayed_one_bit", "ecl_buf.v"),
                                            ("stream.output_leg_inverted", "ecl_buf.py")])
def test_patch_of_any_one_file_of_the_folder_is_taken(tmp_path, patch, changed):
    root = flow.patched_copy("ecl_buf", CASES / "ecl_buf" / f"{patch}.patch", tmp_path)
    for f in (REPO / "cells" / "ecl_buf").iterdir():
        if f.is_file():
            same = (root / "ecl_buf" / f.name).read_bytes() == f.read_bytes()
            assert same == (f.name != changed), f.name


# ------------------------------------------------------------------ the clocked model

LATCH = ("`timescale 1ps/1fs\nmodule ecl_dlatch (input wire D, input wire DN, input wire CLK, input wire CLKN,\n"
         "                   output wire Q, output wire QN);\n  reg q;\n"
         "  always @(D or DN or CLK or CLKN) begin\n"
         "    if ((CLK ^ CLKN) !== 1'b1) q = 1'bx;\n"
         "    else if (CLK === 1'b{on}) q = ((D ^ DN) === 1'b1) ? D : 1'bx;\n"
         "  end\n  assign Q = q;\n  assign QN = ~q;\nendmodule\n")


def _tb_times(tb: str) -> list[tuple[float, str]]:
    """(absolute time in ps, statement) of each line of a testbench's initial block."""
    now, out = 0.0, []
    for ln in tb.splitlines():
        ln = ln.strip()
        if ln.startswith("#"):
            d, _, stmt = ln.partition(";")
            now += float(d[1:])
            out.append((round(now, 3), stmt.strip()))
        elif ln.startswith(("in_p", "ck_p", "$display")):
            out.append((round(now, 3), ln))
    return out


def test_clocked_testbench_clock_windows_and_hold_samples():
    ck = stream.clocking(sim.load_bench("ecl_dlatch"))
    rate, lead = 20.0, sim.LEAD_PS
    ui = 1000.0 / rate
    tb = stream.testbench("ecl_dlatch", ("D", "DN", "Q", "QN"), [0, 1, 1], rate, clock=ck)
    assert ".CLK(ck_p), .CLKN(ck_n)" in tb and ".D(in_p)" in tb and ".QN(out_n)" in tb
    ev = _tb_times(tb)
    # transparent (CLK 1) from 1 ps through the lead-in to lead + 3 UI/4, then from UI/4 to 3 UI/4 of each period
    assert (1.0, "in_p = 1'b0; in_n = 1'b1; ck_p = 1'b1; ck_n = 1'b0;") in ev
    assert (lead + 0.75 * ui, "ck_p = 1'b0; ck_n = 1'b1;") in ev
    assert (lead + 1.25 * ui, "ck_p = 1'b1; ck_n = 1'b0;") in ev
    assert (lead + 1.75 * ui, "ck_p = 1'b0; ck_n = 1'b1;") in ev
    # the data changes in the middle of the opaque phase: at each bit boundary
    assert (lead + ui, "in_p = 1'b1; in_n = 1'b0;") in ev
    # bit i is printed in the hold: after the data moved on to bit i+1, before the next transparent phase
    shows = [t for t, s in ev if s.startswith("$display(\"S")]
    assert shows == [lead + (i + 1.125) * ui for i in range(3)]
    # the clock windows end before the run does
    w = stream.clock_windows(127, rate)
    assert w[0] == (0.0, lead + 0.75 * ui) and w[-1][1] + 12.5 <= lead + (127 + stream.TAIL_UI) * ui


def test_clocked_testbench_transparent_low_inverts_the_clock():
    ck = dict(stream.clocking(sim.load_bench("ecl_dlatch")), transparent_high=False)
    ev = _tb_times(stream.testbench("ecl_dlatch", ("D", "DN", "Q", "QN"), [1], 20.0, clock=ck))
    assert (1.0, "in_p = 1'b0; in_n = 1'b1; ck_p = 1'b0; ck_n = 1'b1;") in ev
    assert (sim.LEAD_PS + 37.5, "ck_p = 1'b1; ck_n = 1'b0;") in ev


def test_clock_pwl_edges_and_levels():
    txt, edges = stream.clock_pwl(4, 20.0, 10.0, 1.0, 2.0)
    assert txt.startswith("pwl(0.0p 2 ")
    # out of the lead-in's transparent phase at lead + 3 UI/4, ramp 12.5 ps, 50 % 6.25 ps later
    assert edges[0] == (sim.LEAD_PS + 37.5 + 6.25, -1, sim.LEAD_PS + 37.5)
    assert edges[1] == (sim.LEAD_PS + 62.5 + 6.25, 1, sim.LEAD_PS + 62.5)
    assert [d for _, d, _ in edges] == [-1, 1] * (len(edges) // 2) + [-1] * (len(edges) % 2)
    with pytest.raises(ValueError):
        stream.clock_pwl(4, 50.0, 10.0, 1.0, 2.0)          # a 12.5 ps ramp in a 10 ps half period


@pytest.mark.parametrize("on, want", [(1, "same"), (0, "next")])
def test_clocked_model_run_gives_the_held_bit(tmp_path, on, want):
    """A latch transparent while CLK is high gives each data bit in the hold;
    one transparent on the wrong phase (CLK low) has taken the next bit by
    then: every bit that differs from the next is wrong."""
    m = tmp_path / "ecl_dlatch.v"
    m.write_text(LATCH.replace("{on}", str(on)))
    p = stream.pattern()
    got = "".join(map(str, stream.model_bits("ecl_dlatch", p, 20.0, model=m, run=tmp_path / "run")))
    assert got == (p if want == "same" else p[1:] + p[-1])


def test_dlatch_model_holds_and_tracks_and_the_wrong_phase_patch_does_not(tmp_path):
    p = stream.pattern()
    for rate in (SERIAL / stream.CLOCKED_RATE_DIVISOR, FLOOR):
        got = stream.model_bits("ecl_dlatch", p, rate, run=tmp_path / f"run-{rate:g}")
        assert "".join(map(str, got)) == p
    root = flow.patched_copy("ecl_dlatch", CASES / "ecl_dlatch" / "stream.model_wrong_phase.patch", tmp_path)
    got = "".join(map(str, stream.model_bits("ecl_dlatch", p, FLOOR, model=root / "ecl_dlatch" / "ecl_dlatch.v",
                                             run=tmp_path / "run-wrong")))
    assert got == p[1:] + p[-1]


def test_expected_stream_of_a_clocked_cell_chains_its_data_driver(tmp_path):
    m = tmp_path / "ecl_dlatch.v"
    m.write_text(LATCH.replace("{on}", "1"))
    p = stream.pattern()
    drv, dut = stream.expected_stream("ecl_dlatch", p, 20.0, model=m, run="ci-stream-dlatch-chain")
    assert "".join(map(str, drv)) == p and "".join(map(str, dut)) == p


# ------------------------------------------------------------------ measuring (synthetic)

def _wave(bits: str, rate: float, lat: float, amp: float = 0.38, invert: bool = False,
          lead: float = sim.LEAD_PS, step: float = 0.5, tail_ui: int = 2):
    """A differential output: +amp for a 1, -amp for a 0, each bit lat ps after
    the source's bit boundary (linear 4 ps transitions centred there), held
    low before."""
    ui = 1000.0 / rate
    t_end = lead + (len(bits) + tail_ui) * ui
    n = int(round(t_end / step))
    t = [i * step for i in range(n + 1)]
    levels = [-1.0] + [1.0 if b == "1" else -1.0 for b in bits]

    def level(k):                                     # bit k's level; -1 before the pattern
        return levels[max(0, min(k + 1, len(bits)))]

    def at(x):
        j = round((x - lead - lat) / ui)              # the nearest bit boundary (bit j starts there)
        te = lead + lat + j * ui
        if 0 <= j < len(bits) and abs(x - te) < 2.0 and level(j) != level(j - 1):
            v = level(j - 1) + (level(j) - level(j - 1)) * (x - te + 2.0) / 4.0
        else:
            v = level(math.floor((x - lead - lat) / ui))
        return (-v if invert else v) * amp
    return t, [at(x) for x in t]


def _edges(bits, rate):
    return sim.pwl_pattern(bits, rate, float(spec.load()["sdc"]["input_transition_ps"]), 0.0, 1.0)[1]


def test_output_phase_and_samples_at_the_centre_of_each_output_bit():
    """The output crosses lat ps after the source's bit boundary: the phase is
    lat and each sample lies half a bit after the output's crossing, not
    half a bit after the crossing less the source's half ramp (the latency
    from the source's 50 % point)."""
    p = stream.pattern()
    rate, lat = 40.0, 16.5
    edges = _edges(p, rate)
    half_ramp = edges[0][0] - edges[0][2]
    t, v = _wave(p, rate, lat)
    L = stream.latency(t, v, edges, rate)
    assert abs(L["latency_ps"] - (lat - half_ramp)) < 0.05 and L["latency_edges"] == len(edges)
    ph = stream.output_phase(t, v, edges, rate, sim.LEAD_PS, L)
    assert abs(ph["phase_ps"] - lat) < 0.05 and ph["spread_ps"] < 0.05
    assert abs(ph["eye_margin_ps"] - 12.5) < 0.05
    # sample a ramp whose value is its time: the sample instants themselves
    s = stream.sample(t, t, len(p), rate, sim.LEAD_PS, ph["phase_ps"])
    assert all(abs(x - (sim.LEAD_PS + (i + 0.5) * 25.0 + lat)) < 0.06 for i, x in enumerate(s))
    s = stream.sample(t, v, len(p), rate, sim.LEAD_PS, ph["phase_ps"])
    assert "".join("1" if x > 0 else "0" for x in s) == p


def test_output_phase_is_a_circular_mean_across_a_grid_line():
    """Crossings alternately 0.3 ps before and after the grid lines, a whole
    bit after the source's bit boundaries: the phase is one UI (an
    arithmetic mean of the folded phases would give half a UI)."""
    rate, ui, lead = 40.0, 25.0, sim.LEAD_PS
    bits = "0101010101"
    edges = _edges(bits, rate)
    xs = [e[2] + ui + (0.3 if k % 2 else -0.3) for k, e in enumerate(edges)]
    t = [i * 0.1 for i in range(int((lead + 13 * ui) / 0.1))]

    def v_at(x):                                      # +-0.3 V, through zero linearly within 0.5 ps of each crossing
        n = sum(1 for c in xs if c <= x)
        return (0.3 if n % 2 else -0.3) * min(1.0, min(abs(x - c) for c in xs) / 0.5)
    v = [v_at(x) for x in t]
    ph = stream.output_phase(t, v, edges, rate, lead)
    assert abs(ph["phase_ps"] - ui) < 0.05 and abs(ph["spread_ps"] - 0.3) < 0.05


@pytest.mark.parametrize("devs", [(0.5, -0.2, 0.2, -0.2), (0.2, -0.2, 0.2, -0.5)])
def test_output_phase_spread_is_the_greatest_deviation_found_first_or_last(devs):
    rate, ui, lead = 10.0, 100.0, sim.LEAD_PS
    bits = "01010"
    edges = _edges(bits, rate)
    assert len(edges) == len(devs)
    xs = [e[2] + 30.0 + d for e, d in zip(edges, devs)]
    t = [i * 0.1 for i in range(int((lead + 6 * ui) / 0.1))]
    v = [(0.3 if sum(1 for c in xs if c <= x) % 2 else -0.3) * min(1.0, min(abs(x - c) for c in xs) / 0.5)
         for x in t]
    ph = stream.output_phase(t, v, edges, rate, lead)
    mean = 30.0 + sum(devs) / len(devs)
    assert abs(ph["phase_ps"] - mean) < 0.02
    assert abs(ph["spread_ps"] - max(abs(30.0 + d - mean) for d in devs)) < 0.02


def test_output_phase_with_no_crossing_is_an_error():
    p = "0110"
    edges = _edges(p, 10.0)
    t = [i * 1.0 for i in range(800)]
    with pytest.raises(ReportError):
        stream.output_phase(t, [-0.3] * len(t), edges, 10.0, sim.LEAD_PS)


def test_latency_of_an_inverted_output_is_still_measured():
    p = stream.pattern()
    rate = 10.0
    edges = _edges(p, rate)
    t, v = _wave(p, rate, 6.25 + 12.0, invert=True)
    L = stream.latency(t, v, edges, rate)
    assert abs(L["latency_ps"] - 12.0) < 0.05
    ph = stream.output_phase(t, v, edges, rate, sim.LEAD_PS, L)
    s = stream.sample(t, v, len(p), rate, sim.LEAD_PS, ph["phase_ps"])
    assert stream.judge_stream(s, [int(b) for b in p], 300.0)["errors"] == len(p)


def test_latency_with_no_output_edge_is_an_error():
    p = "0110"
    edges = _edges(p, 10.0)
    t = [i * 1.0 for i in range(800)]
    with pytest.raises(ReportError):
        stream.latency(t, [-0.3] * len(t), edges, 10.0)


def test_waveform_ending_before_the_last_sample_is_an_error():
    p = stream.pattern()
    t, v = _wave(p, 40.0, 10.0, tail_ui=0)
    with pytest.raises(ReportError, match="before the last sample"):
        stream.sample(t, v, len(p), 40.0, sim.LEAD_PS, 20.0)
    # just inside: the same waveform sampled with a phase that keeps the last sample at its end
    last = t[-1] - (sim.LEAD_PS + (len(p) - 0.5) * 25.0)
    assert len(stream.sample(t, v, len(p), 40.0, sim.LEAD_PS, last)) == len(p)
    with pytest.raises(ReportError, match="before the last sample"):
        stream.sample(t, v, len(p), 40.0, sim.LEAD_PS, last + 0.01)
    with pytest.raises(ReportError):
        stream.sample(t, v, len(p), 40.0, sim.LEAD_PS, math.nan)
    with pytest.raises(ReportError):
        stream.sample(t, v[:-1], len(p), 40.0, sim.LEAD_PS, 10.0)


def _write_wrdata(path: Path, t, cols: dict[str, list[float]]):
    names = list(cols)
    lines = [" ".join(["time"] + names)]
    for i, ti in enumerate(t):
        lines.append(" ".join(f"{x:.7e}" for x in [ti * 1e-12] + [cols[n][i] for n in names]))
    path.write_text("\n".join(lines) + "\n")


def test_truncated_waveform_file_is_an_error(tmp_path):
    p = stream.pattern()
    t, v = _wave(p, 40.0, 10.0)
    f = tmp_path / "stream.txt"
    _write_wrdata(f, t, {"v(oy)": [x / 2 for x in v], "v(oyn)": [-x / 2 for x in v]})
    whole = f.read_text()
    # cut in the middle of a line: a line with too few fields
    f.write_text(whole[: len(whole) * 2 // 3].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(ReportError):
        sim.read_wrdata(f, ["v(oy)", "v(oyn)"])
    # cut at a line boundary: the file reads, the waveform ends before the last sample
    f.write_text("\n".join(whole.splitlines()[: len(t) * 2 // 3]) + "\n")
    w = sim.read_wrdata(f, ["v(oy)", "v(oyn)"])
    tt = [x * 1e12 for x in w["time"]]
    with pytest.raises(ReportError, match="before the last sample"):
        stream.sample(tt, [a - b for a, b in zip(w["v(oy)"], w["v(oyn)"])], len(p), 40.0, sim.LEAD_PS, 10.0)
    # a leg's column missing
    _write_wrdata(f, t, {"v(oy)": [x / 2 for x in v]})
    with pytest.raises(ReportError):
        sim.read_wrdata(f, ["v(oy)", "v(oyn)"])


def test_measure_output_samples_each_leg_where_the_difference_is_sampled():
    p = stream.pattern()
    rate, mid = 40.0, 2.225
    t, v = _wave(p, rate, 16.0)
    vp, vn = [mid + x / 2 for x in v], [mid - x / 2 for x in v]
    m = stream.measure_output(t, vp, vn, _edges(p, rate), len(p), rate, sim.LEAD_PS)
    assert abs(m["phase_ps"] - 16.0) < 0.05
    assert all(abs((a - b) - d) < 1e-9 for a, b, d in zip(m["samples_p_v"], m["samples_n_v"], m["samples_v"]))
    j = stream.judge_legs(m["samples_p_v"], m["samples_n_v"], [int(b) for b in p], mid, 300.0)
    assert j["ok"] and abs(j["p"]["least_mv"] - 380.0) < 1e-6 and abs(j["n"]["least_mv"] - 380.0) < 1e-6
    with pytest.raises(ReportError):
        stream.measure_output(t, vp, vn[:-1], _edges(p, rate), len(p), rate, sim.LEAD_PS)


# ------------------------------------------------------------------ a leg's transients (synthetic)

def _leg(bits: str, rate: float, phase: float, amps: list[float], hi=2.42, lo=2.03, tau=4.0, period=15.0,
         sense=1, lead=sim.LEAD_PS, step=0.1, tail_ui=2):
    """A leg at hi for its high bits and lo for its low ones (sense -1: the
    complement leg), stepping at lead + i UI + phase, with a ring after the
    k-th edge of amplitude amps[k] (beyond the new level at the step, then
    amp e^(-t/tau) cos(2 pi t / period))."""
    ui = 1000.0 / rate
    lvl = [int(b) if sense > 0 else 1 - int(b) for b in bits]
    prev = 0 if sense > 0 else 1
    edge_at, k = {}, 0
    for i, b in enumerate(lvl):
        if b != (lvl[i - 1] if i else prev):
            edge_at[i] = (amps[k], 1 if b else -1)
            k += 1
    n = int(round((lead + (len(bits) + tail_ui) * ui) / step))
    t = [i * step for i in range(n + 1)]
    v = []
    for x in t:
        j = math.floor((x - lead - phase) / ui)
        base = (hi if (lvl[j] if 0 <= j < len(lvl) else (prev if j < 0 else lvl[-1])) else lo)
        e = max((i for i in edge_at if i <= j), default=None)
        if e is not None:
            a, d = edge_at[e]
            dt = x - (lead + e * ui + phase)
            base += d * a * math.exp(-dt / tau) * math.cos(2 * math.pi * dt / period)
        v.append(base)
    return t, v


def test_leg_transients_find_the_overshoot_ringing_and_settled_levels():
    bits = "000111000111000"
    rate, phase = 10.0, 20.0
    amps = [0.10, 0.06, 0.03, 0.08]                   # rise at 3, fall at 6, rise at 9, fall at 12
    t, v = _leg(bits, rate, phase, amps)
    r = stream.leg_transients(t, v, [int(b) for b in bits], rate, sim.LEAD_PS, phase)
    assert abs(r["v_hi"] - 2.42) < 1e-4 and abs(r["v_lo"] - 2.03) < 1e-4
    assert abs(r["overshoot_mv"] - 100.0) < 0.1 and r["overshoot_bit"] == 3
    assert abs(r["undershoot_mv"] - 80.0) < 0.1 and r["undershoot_bit"] == 12
    assert r["excursion_mv"] == r["overshoot_mv"] and r["excursion_bit"] == 3
    # the swing back after the peak: about amp e^(-period / 2 tau), the largest after the largest edge
    assert r["ringing_bit"] == 3 and 0.1 * 100 < r["ringing_mv"] < 0.2 * 100


@pytest.mark.parametrize("amps, over_bit, under_bit", [([0.10, 0.03, 0.05, 0.06], 3, 12),
                                                       ([0.05, 0.06, 0.10, 0.03], 9, 6)])
def test_leg_transients_greatest_found_first_or_last(amps, over_bit, under_bit):
    bits = "000111000111000"
    t, v = _leg(bits, 10.0, 20.0, amps)
    r = stream.leg_transients(t, v, [int(b) for b in bits], 10.0, sim.LEAD_PS, 20.0)
    assert r["overshoot_bit"] == over_bit and abs(r["overshoot_mv"] - 100.0) < 0.1
    assert r["undershoot_bit"] == under_bit and abs(r["undershoot_mv"] - 60.0) < 0.1
    assert r["ringing_bit"] == over_bit


def test_leg_transients_of_the_complement_leg():
    bits = "000111000111000"
    amps = [0.02, 0.09, 0.04, 0.05]                   # the complement leg falls at 3, rises at 6, ...
    t, v = _leg(bits, 10.0, 20.0, amps, sense=-1)
    r = stream.leg_transients(t, v, [int(b) for b in bits], 10.0, sim.LEAD_PS, 20.0, sense=-1)
    assert r["overshoot_bit"] == 6 and abs(r["overshoot_mv"] - 90.0) < 0.1
    assert r["undershoot_bit"] == 9 and abs(r["undershoot_mv"] - 40.0) < 0.1
    assert abs(r["v_hi"] - 2.42) < 1e-4 and abs(r["v_lo"] - 2.03) < 1e-4


def test_leg_transients_garbled_input_is_an_error():
    bits = "000111000111000"
    t, v = _leg(bits, 10.0, 20.0, [0.1] * 4)
    b = [int(x) for x in bits]
    with pytest.raises(ReportError):
        stream.leg_transients(t, v[:-1], b, 10.0, sim.LEAD_PS, 20.0)
    with pytest.raises(ReportError):                  # no rising or no falling edge
        stream.leg_transients(t, v, [0] * 15, 10.0, sim.LEAD_PS, 20.0)
    with pytest.raises(ReportError):                  # the waveform ends inside the last window
        stream.leg_transients(t, v, b + [1, 1, 1], 10.0, sim.LEAD_PS, 20.0)
    with pytest.raises(ValueError):
        stream.leg_transients(t, v, b, 10.0, sim.LEAD_PS, 20.0, sense=0)


# ------------------------------------------------------------------ judging (synthetic)

BITS = [int(b) for b in stream.pattern()]
MID = 2.225


def _samples(bits, mv=380.0):
    return [(mv if b else -mv) * 1e-3 for b in bits]


def _legs(bits, mv=380.0):
    """Each leg mv/2 from MID on its side: a leg swing of mv at every bit."""
    return ([MID + (mv if b else -mv) / 2e3 for b in bits], [MID - (mv if b else -mv) / 2e3 for b in bits])


def test_judge_passes_a_clean_stream():
    j = stream.judge_stream(_samples(BITS), BITS, 300.0)
    assert j["ok"] and j["errors"] == 0 and abs(j["least_abs_mv"] - 380.0) < 1e-9
    legs = stream.judge_legs(*_legs(BITS), BITS, MID, 300.0)
    assert legs["ok"] and abs(legs["p"]["least_mv"] - 380.0) < 1e-9 and abs(legs["n"]["least_mv"] - 380.0) < 1e-9


@pytest.mark.parametrize("where", [0, len(BITS) - 1, 60])
def test_judge_one_bit_flipped_fails(where):
    s = _samples(BITS)
    s[where] = -s[where]
    j = stream.judge_stream(s, BITS, 300.0)
    assert not j["ok"] and j["errors"] == 1 and j["error_bits"] == [where] and not j["bits_ok"]


@pytest.mark.parametrize("where", [0, len(BITS) - 1])
def test_judge_one_sample_just_below_the_swing_fails_just_above_passes(where):
    s = _samples(BITS)
    s[where] = math.copysign(0.2999, s[where])
    j = stream.judge_stream(s, BITS, 300.0)
    assert not j["ok"] and j["errors"] == 0 and j["least_bit"] == where and not j["swing_ok"]
    s[where] = math.copysign(0.3001, s[where])
    j = stream.judge_stream(s, BITS, 300.0)
    assert j["ok"] and j["least_bit"] == where and abs(j["least_abs_mv"] - 300.1) < 1e-6


def test_judge_least_value_found_first_or_last():
    for where, other in ((0, len(BITS) - 1), (len(BITS) - 1, 0)):
        s = _samples(BITS)
        s[where] = math.copysign(0.31, s[where])
        s[other] = math.copysign(0.32, s[other])
        j = stream.judge_stream(s, BITS, 300.0)
        assert j["least_bit"] == where and abs(j["least_abs_mv"] - 310.0) < 1e-6


def test_judge_sample_count_short_by_one_is_an_error():
    with pytest.raises(ReportError, match="samples for"):
        stream.judge_stream(_samples(BITS)[:-1], BITS, 300.0)
    with pytest.raises(ReportError, match="samples for"):
        stream.judge_stream(_samples(BITS), BITS[:-1], 300.0)


def test_judge_a_zero_sample_is_a_bit_error_and_nan_is_an_error():
    s = _samples(BITS)
    s[5] = 0.0
    j = stream.judge_stream(s, BITS, 300.0)
    assert not j["ok"] and j["errors"] == 1
    s[5] = float("nan")
    with pytest.raises(ReportError):
        stream.judge_stream(s, BITS, 300.0)


def test_judge_stated_swing_below_the_specification_fails():
    lim = float(spec.limit("swing_pad_single_ended_min_mv"))
    assert not stream.judge_stream(_samples(BITS), BITS, lim - 1)["ok"]
    assert stream.judge_stream(_samples(BITS), BITS, lim)["ok"]
    assert not stream.judge_legs(*_legs(BITS), BITS, MID, lim - 1)["ok"]
    assert stream.judge_legs(*_legs(BITS), BITS, MID, lim)["ok"]


@pytest.mark.parametrize("leg", ["p", "n"])
@pytest.mark.parametrize("bit", [0, 1])
def test_judge_legs_one_leg_just_past_the_stated_swing_on_each_side(leg, bit):
    """Leg swing 2 (v - MID) on the leg's side: 299.9 mV fails, 300.1 mV
    passes, at a bit that is a 1 and at one that is a 0, on each leg; the
    other leg stays at 380 mV."""
    where = BITS.index(bit, 10)
    side = (1 if leg == "p" else -1) * (1 if bit else -1)
    for mv, ok in ((299.9, False), (300.1, True)):
        p, n = _legs(BITS)
        (p if leg == "p" else n)[where] = MID + side * mv / 2e3
        j = stream.judge_legs(p, n, BITS, MID, 300.0)
        assert j[leg]["ok"] is ok and j["ok"] is ok and j[leg]["least_bit"] == where
        assert abs(j[leg]["least_mv"] - mv) < 1e-6
        other = "n" if leg == "p" else "p"
        assert j[other]["ok"] and abs(j[other]["least_mv"] - 380.0) < 1e-6


def test_judge_legs_a_leg_on_the_wrong_side_is_negative():
    p, n = _legs(BITS)
    where = BITS.index(1)
    p[where] = MID - 0.01                              # the true leg below the midpoint on a 1
    j = stream.judge_legs(p, n, BITS, MID, 300.0)
    assert not j["p"]["ok"] and abs(j["p"]["least_mv"] + 20.0) < 1e-6 and j["n"]["ok"]


def test_judge_legs_least_found_first_or_last():
    for where, other in ((0, len(BITS) - 1), (len(BITS) - 1, 0)):
        p, n = _legs(BITS)
        for i, mv in ((where, 310.0), (other, 320.0)):
            side = 1 if BITS[i] else -1
            p[i] = MID + side * mv / 2e3
            n[i] = MID - side * (mv + 5) / 2e3
        j = stream.judge_legs(p, n, BITS, MID, 300.0)
        assert j["p"]["least_bit"] == where and abs(j["p"]["least_mv"] - 310.0) < 1e-6
        assert j["n"]["least_bit"] == where and abs(j["n"]["least_mv"] - 315.0) < 1e-6


def test_judge_legs_garbled_input_is_an_error():
    p, n = _legs(BITS)
    with pytest.raises(ReportError, match="samples of leg p"):
        stream.judge_legs(p[:-1], n, BITS, MID, 300.0)
    with pytest.raises(ReportError, match="samples of leg n"):
        stream.judge_legs(p, n[:-1], BITS, MID, 300.0)
    bad = list(n)
    bad[3] = math.nan
    with pytest.raises(ReportError):
        stream.judge_legs(p, bad, BITS, MID, 300.0)
    with pytest.raises(ReportError):
        stream.judge_legs(p, n, BITS, math.nan, 300.0)


# ------------------------------------------------------------------ the clock at the pins (synthetic)

TR = [(0.0, 100.0), (150.0, 200.0), (250.0, 300.0)]
OP = [(100.0, 150.0), (200.0, 250.0), (300.0, 400.0)]
CLOCK = {"transparent": TR, "opaque": OP, "period_ps": 100.0}


@pytest.mark.parametrize("x, ok", [(150.0, True), (150.0 - 1e-3, False), (200.0 - 1e-3, True), (200.0, False),
                                   (200.0 + 1e-3, False), (250.0 + 1e-3, True)])
def test_judge_clock_output_crossing_just_inside_and_outside_the_transparent_phase(x, ok):
    j = stream.judge_clock(CLOCK, [155.0, x], [225.0])
    assert j["ok_output"] is ok and j["ok"] is ok and j["ok_input"]
    assert j["output_outside"] == (0 if ok else 1)


@pytest.mark.parametrize("x, ok", [(200.0, True), (200.0 - 1e-3, False), (250.0 - 1e-3, True), (250.0, False),
                                   (300.0 + 1e-3, True)])
def test_judge_clock_input_crossing_just_inside_and_outside_the_opaque_phase(x, ok):
    j = stream.judge_clock(CLOCK, [155.0], [120.0, x])
    assert j["ok_input"] is ok and j["ok"] is ok and j["ok_output"]
    assert j["input_outside"] == (0 if ok else 1)


def test_judge_clock_input_before_the_first_opaque_phase_is_the_lead_in():
    assert stream.judge_clock(CLOCK, [155.0], [50.0, 120.0])["ok"]


def test_judge_clock_greatest_and_least_found_in_both_orders():
    for outs, ins in (([155.0, 260.0], [105.0, 230.0]), ([160.0, 255.0], [130.0, 205.0])):
        j = stream.judge_clock(CLOCK, outs, ins)
        assert j["clock_to_output_max_ps"] == 10.0 and j["clock_to_output_min_ps"] == 5.0
        assert j["transparent_left_min_ps"] == 40.0
        assert j["hold_min_ps"] == 5.0 and j["setup_min_ps"] == 20.0


def test_judge_clock_garbled_input_is_an_error():
    with pytest.raises(ReportError):
        stream.judge_clock({"transparent": TR, "opaque": []}, [155.0], [120.0])
    with pytest.raises(ReportError):
        stream.judge_clock(CLOCK, [], [120.0])
    with pytest.raises(ReportError):
        stream.judge_clock(CLOCK, [155.0], [50.0])        # no input crossing after the lead-in


def test_clock_phases_of_a_square_clock():
    t = [i * 0.5 for i in range(1001)]                # 0 .. 500 ps, period 100, transparent first
    v = [0.3 if (x % 100.0) < 50.0 else -0.3 for x in t]
    c = stream.clock_phases(t, v)
    assert abs(c["period_ps"] - 100.0) < 1e-6
    assert c["transparent"][0][0] == 0.0 and abs(c["transparent"][0][1] - 50.0) < 0.5
    assert all(abs(b - a - 50.0) < 0.6 for a, b in c["transparent"][1:-1] + c["opaque"][:-1])
    with pytest.raises(ReportError):
        stream.clock_phases(t[:200], v[:200])             # two crossings: no clock
    with pytest.raises(ReportError):
        stream.clock_phases(t, v[:-1])


# ------------------------------------------------------------------ conditions

def test_fanout_tails_within_one_bias_mirror():
    most = sim.load_bench("bias_mirror").TAIL_COUNT
    per = stream.tails("ecl_buf")
    assert per == 1
    fan = int(spec.load()["sdc"]["max_fanout"])
    assert stream.check_tails("ecl_buf", "bias_mirror", fan + 2) == fan + 2 <= most
    assert stream.check_tails("ecl_buf", "bias_mirror", most) == most
    with pytest.raises(EtileError, match="more than"):
        stream.check_tails("ecl_buf", "bias_mirror", most + 1)


def test_clocked_stream_tails_within_one_bias_mirror():
    """ecl_dlatch's stream: the data and clock ecl_buf, the ecl_shift, the
    latch and sdc.max_fanout ecl_buf loads on one bias_mirror; one load more
    is too many."""
    most = sim.load_bench("bias_mirror").TAIL_COUNT
    fan = int(spec.load()["sdc"]["max_fanout"])
    n = {"ecl_buf": 2 + fan, "ecl_shift": 1, "ecl_dlatch": 1}
    assert stream.count_tails(n, "bias_mirror") <= most
    with pytest.raises(EtileError, match="more than"):
        stream.count_tails(dict(n, ecl_buf=n["ecl_buf"] + most - stream.count_tails(n, "bias_mirror") + 1),
                           "bias_mirror")


def test_testbench_samples_at_mid_bit():
    tb = stream.testbench("ecl_buf", ("A", "AN", "Y", "YN"), [0, 1], 40.0)
    assert "`timescale 1ps/1fs" in tb and ".A(in_p)" in tb and ".YN(out_n)" in tb
    # lead-in from 1 ps to LEAD_PS, then 12.5 ps to the first sample, 12.5 ps to the next bit
    assert f"#{sim.LEAD_PS - 1:.3f}; in_p = 1'b0; in_n = 1'b1;" in tb
    assert tb.count("#12.500; $display") == 2


def _row(corner="typ", rate=40.0, least=356.5, lat=10.27, d_least=375.7, d_lat=4.30, lp=330.0, ln=320.0,
         dp=340.0, dn=345.0, over=(149.0, 142.9, 218.9), under=(100.9, 84.4, 225.6), ring=(101.3, 101.6, 89.0)):
    tr = {leg: {"v_hi": 2.42, "v_lo": 2.04, "overshoot_mv": o, "overshoot_bit": 6, "undershoot_mv": u,
                "undershoot_bit": 7, "ringing_mv": g, "ringing_bit": 60}
          for leg, o, u, g in zip(("p", "n", "diff"), over, under, ring)}
    legs = lambda a, b: {"p": {"least_mv": a, "least_bit": 3}, "n": {"least_mv": b, "least_bit": 4}}  # noqa: E731
    return {"corner": corner, "rate_gbps": rate, "n_bits": 127, "errors": 0, "least_abs_mv": least, "least_bit": 3,
            "latency_ps": lat, "phase_ps": lat + 6.25, "eye_margin_ps": 11.8, "legs": legs(lp, ln),
            "transients": tr, "fails": [], "ok": True,
            "driver": {"errors": 0, "least_abs_mv": d_least, "latency_ps": d_lat, "legs": legs(dp, dn)}}


def test_markdown_names_command_and_commit():
    res = {"cell": "ecl_buf", "netlist": "x.spice", "pattern": stream.pattern(), "pattern_name": "PRBS7",
           "seed": 0x7F, "function_rate_min_gbps": FLOOR, "serial_rate_gbps": SERIAL, "top_rate_gbps": SERIAL,
           "highest_passed_gbps": {"typ": SERIAL, "slow": None},
           "rows": [dict(_row(least=350.0), fails=["swing_YN"], ok=False),
                    {"corner": "slow", "rate_gbps": FLOOR, "n_bits": 127, "ok": False, "fails": ["not_evaluated"],
                     "not_evaluated": "ngspice stopped"}]}
    md = stream.markdown(res, "python -m etile.stream ecl_buf", "abc1234")
    assert md.startswith("Made by `python -m etile.stream ecl_buf` from the sources of commit abc1234.")
    assert ("| typ | 40 | 127 | 0 | 350.0 at 3 | 330.0 at 3 | 320.0 at 4 | 16.52 | 11.80 | 10.27 | "
            "0, 375.7, 340.0 / 345.0 | swing_YN | FAIL |") in md
    assert "| typ | 40 | Y | 2.420 / 2.040 | 149.0 at 6 | 100.9 at 7 | 101.3 at 60 |" in md
    assert "FAIL (not evaluated: ngspice stopped)" in md


def test_miss_ids_and_listed_misses():
    assert stream.miss_id("ecl_buf", "slow", 40.0, "swing_Y") == "miss.stream.ecl_buf.slow.40.swing_Y"
    row = {"corner": "slow", "rate_gbps": 40.0, "fails": ["swing_Y"]}
    assert stream.listed_misses("ecl_buf", row, {"miss.stream.ecl_buf.slow.40.swing_Y"}) == []
    bad = stream.listed_misses("ecl_buf", row, set())
    assert len(bad) == 1 and "miss.stream.ecl_buf.slow.40.swing_Y is not on the unmet list" in bad[0]
    # a listed miss that does not fail (or names something else) must go
    bad = stream.listed_misses("ecl_buf", dict(row, fails=[]), {"miss.stream.ecl_buf.slow.40.swing_Y"})
    assert len(bad) == 1 and "must go" in bad[0]
    bad = stream.listed_misses("ecl_buf", row, {"miss.stream.ecl_buf.slow.40.swing_Y",
                                                 "miss.stream.ecl_buf.slow.40.bits"})
    assert len(bad) == 1 and "bits" in bad[0]
    # another corner's or rate's row is not this row's
    assert stream.listed_misses("ecl_buf", row, {"miss.stream.ecl_buf.slow.40.swing_Y",
                                                  "miss.stream.ecl_buf.slow.10.swing_Y",
                                                  "miss.stream.ecl_buf.typ.40.swing_Y"}) == []
    with pytest.raises(ReportError):
        stream.listed_misses("ecl_buf", {"corner": "slow", "rate_gbps": 40.0}, set())


def _fake_row(ok_if):
    def fake(cell, net, corner, rate, bits, fanout=None, tag="", model=None, driver_netlist=None, library=None):
        ok = ok_if(corner, rate)
        return {"corner": corner, "rate_gbps": rate, "n_bits": len(bits), "ok": ok, "fails": [] if ok else ["bits"]}
    return fake


def test_rate_sweep_tries_lower_rates_only_where_the_serial_rate_fails(monkeypatch):
    seen = []
    fake = _fake_row(lambda corner, rate: rate <= (20.0 if corner == "slow" else SERIAL))
    monkeypatch.setattr(stream, "run_rate", lambda *a, **k: (seen.append((a[2], a[3])), fake(*a, **k))[1])
    res = stream.rate_sweep("ecl_buf", Path("x.spice"), ("typ", "slow"))
    fallback = [r for r in stream.FALLBACK_RATES_GBPS if FLOOR < r < SERIAL]
    assert fallback == sorted(fallback, reverse=True) and fallback
    # typ passes at the serial rate: no lower rate but the gate's; slow fails down to 20 Gb/s
    want_slow = [SERIAL] + [r for r in fallback if r >= 20.0] + [FLOOR]
    assert [r for c, r in seen if c == "typ"] == [SERIAL, FLOOR]
    assert [r for c, r in seen if c == "slow"] == want_slow
    assert res["highest_passed_gbps"] == {"typ": SERIAL, "slow": 20.0} and res["gate_ok"]


def test_rate_sweep_of_a_clocked_cell_starts_at_half_the_serial_rate(monkeypatch):
    seen = []
    fake = _fake_row(lambda corner, rate: True)
    monkeypatch.setattr(stream, "run_rate", lambda *a, **k: (seen.append((a[2], a[3])), fake(*a, **k))[1])
    res = stream.rate_sweep("ecl_dlatch", Path("x.spice"), ("typ",), library={"ecl_buf": "b", "ecl_shift": "s"})
    assert seen == [("typ", SERIAL / 2), ("typ", FLOOR)] and res["top_rate_gbps"] == SERIAL / 2 and res["clocked"]


def test_rate_sweep_gate_fails_when_the_function_rate_fails(monkeypatch):
    monkeypatch.setattr(stream, "run_rate", _fake_row(lambda corner, rate: not (corner == "slow" and rate == FLOOR)))
    res = stream.rate_sweep("ecl_buf", Path("x.spice"), ("typ", "slow"))
    assert not res["gate_ok"]


@pytest.mark.parametrize("argv", [["nosuchcell"], ["ecl_buf", "--netlist", "/nonexistent/ecl_buf_pex.spice"],
                                  ["ecl_buf", "--netlist", "x.spice", "--schematic"]])
def test_runner_bad_input_is_one_line_and_exit_2(argv, capsys):
    from etile.cli import run as cli_run
    assert cli_run(stream.main, argv, "etile.stream") == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("etile.stream: ")


def test_clocked_stream_without_a_library_netlist_is_an_error(tmp_path):
    with pytest.raises(EtileError, match="needs a netlist of"):
        stream.stream_run("ecl_dlatch", REPO / "cells" / "ecl_dlatch" / "ecl_dlatch.spice", "typ", 20.0, "0110",
                          run="ci-stream-no-library", library={"ecl_buf": REPO / "cells" / "ecl_buf" / "ecl_buf.spice"})
    with pytest.raises(EtileError, match="not found"):
        stream.stream_run("ecl_dlatch", REPO / "cells" / "ecl_dlatch" / "ecl_dlatch.spice", "typ", 20.0, "0110",
                          run="ci-stream-no-library", library={"ecl_buf": tmp_path / "none.spice",
                                                               "ecl_shift": tmp_path / "none.spice"})


# ------------------------------------------------------------------ against the schematic (figures)

def test_stream_figures_compare_catches_a_factor_of_two_on_each():
    """Figures of etile.stream.run_rate at typ, 40 Gb/s, 2026-12-18, on the
    extracted netlist and on the hand-written schematic, rounded, where they
    agree within the tolerances: each doubled or halved is caught."""
    ext = stream.figures(_row())
    sch = stream.figures(_row(least=360.0, lat=8.40, d_least=370.0, d_lat=3.68, lp=320.0, ln=310.0, dp=345.0,
                              dn=330.0, over=(157.7, 150.2, 217.9), under=(91.5, 87.6, 228.4),
                              ring=(90.9, 92.8, 92.8)))
    assert all(r[3] for r in sim.compare(ext, sch)), [r for r in sim.compare(ext, sch) if not r[3]]
    assert len(ext["stream.typ.40"]) == 8 + 9
    for k in ext["stream.typ.40"]:
        for f in (2.0, 0.5):
            bad = {"stream.typ.40": dict(ext["stream.typ.40"], **{k: ext["stream.typ.40"][k] * f})}
            assert any(not r[3] for r in sim.compare(bad, sch)), (k, f)


def test_stream_figures_of_an_unevaluated_or_garbled_row_are_an_error():
    with pytest.raises(ReportError):
        stream.figures({"corner": "typ", "rate_gbps": 40.0, "not_evaluated": "ngspice stopped"})
    r = _row()
    r["latency_ps"] = math.nan
    with pytest.raises(ReportError):
        stream.figures(r)
    r = _row()
    del r["driver"]
    with pytest.raises(ReportError):
        stream.figures(r)
    r = _row()
    del r["legs"]["n"]
    with pytest.raises(ReportError, match="legs.n"):
        stream.figures(r)
    r = _row()
    r["transients"]["diff"] = {"not_measured": "no falling edge"}
    with pytest.raises(ReportError, match="transients.diff"):
        stream.figures(r)


def test_compare_rows_takes_listed_misses_and_finds_stale_rows():
    ext, sch = _row(), _row(least=200.0)                 # the least |v| differs past its tolerance
    mid = "miss.stream.ecl_buf.compare.typ.40.cell_least_swing_mv"
    assert stream.compare_id("ecl_buf", "stream.typ.40.cell_least_swing_mv") == mid
    ok, detail = stream.compare_rows("ecl_buf", ext, sch, set())
    assert not ok and mid in detail
    ok, detail = stream.compare_rows("ecl_buf", ext, sch, {mid})
    assert ok and "listed miss" in detail
    # the row listed where the figure agrees, or a row naming no figure, must go
    ok, detail = stream.compare_rows("ecl_buf", ext, _row(), {mid})
    assert not ok and "remove the row" in detail
    ok, detail = stream.compare_rows("ecl_buf", ext, sch, {mid, "miss.stream.ecl_buf.compare.typ.40.no_such_mv"})
    assert not ok and "no_such_mv" in detail
    # another corner's or rate's listed rows are not this row's, nor the cell sign-off's rows
    ok, _ = stream.compare_rows("ecl_buf", ext, sch, {mid, "miss.stream.ecl_buf.compare.slow.40.cell_least_swing_mv",
                                                      "miss.compare.ecl_buf.tran.typ.leg_n.rise_time_ps"})
    assert ok
    with pytest.raises(ReportError):
        stream.compare_rows("ecl_buf", ext, _row(corner="slow"), set())


# ------------------------------------------------------------------ the multiplexer (ecl_mux2)

MUX = "ecl_mux2"


def test_mux_pattern_is_the_serialisers_split_of_two_periods_into_two_stated_prbs7():
    """The output carries two periods of the library's PRBS7; INPUT takes its
    even bits and INPUT2 its odd ones, each a full period of PRBS7 from the
    stated seeds (a PRBS7 taken at every second bit is the same PRBS7 at
    another phase), and the two differ."""
    p = stream.stream_pattern(MUX)
    assert p == stream.pattern() * stream.MUX_INPUTS == stream.prbs(2 * stream.PRBS_BITS)
    d0, d1 = stream.mux_split(p)
    assert d0 == stream.prbs(stream.PRBS_BITS, stream.PRBS_POLY, stream.MUX_SEEDS[0])
    assert d1 == stream.prbs(stream.PRBS_BITS, stream.PRBS_POLY, stream.MUX_SEEDS[1]) == stream.pattern()
    assert d0 != d1 and d0 == (stream.pattern() * 2)[63:63 + 127]
    assert "".join(a + b for a, b in zip(d0, d1)) == p
    assert stream.stream_pattern("ecl_buf") == stream.stream_pattern("ecl_dlatch") == stream.pattern()


@pytest.mark.parametrize("bad", ["", "0", "011", "01x1", "0 10"])
def test_mux_split_of_an_odd_or_garbled_stream_is_an_error(bad):
    with pytest.raises(ValueError):
        stream.mux_split(bad)


def test_ecl_mux2_is_a_mux_from_its_bench():
    ck = stream.clocking(sim.load_bench(MUX))
    assert ck == {"clock": ("S", "SN"), "clock_driver": "ecl_shift", "data_driver": "ecl_buf",
                  "fanout_cell": "ecl_buf", "kind": "mux", "input2": ("D1", "D1N"), "select_high": "INPUT2"}
    assert stream.pins(sim.load_bench(MUX)) == ("D0", "D0N", "Y", "YN")
    # the output at sdc.serial_rate_gbps: the serialiser's last stage, select and inputs at half of it
    assert stream.top_rate(MUX) == SERIAL and stream.data_driver(MUX) == "ecl_buf"


MUX_BENCH = dict(CLOCK="S", CLOCK_N="SN", CLOCK_DRIVER="ecl_shift", DATA_DRIVER="ecl_buf", FANOUT_CELL="ecl_buf",
                 INPUT2="B", INPUT2_N="BN", SELECT_HIGH="INPUT2")


def test_mux_names_missing_or_garbled_are_an_error():
    ck = stream.clocking(_bench(**MUX_BENCH))
    assert ck["kind"] == "mux" and ck["input2"] == ("B", "BN") and ck["select_high"] == "INPUT2"
    assert stream.clocking(_bench(**dict(MUX_BENCH, SELECT_HIGH="INPUT")))["select_high"] == "INPUT"
    for name in ("INPUT2", "INPUT2_N", "SELECT_HIGH"):
        for bad in (..., "", 3):
            with pytest.raises(EtileError, match=name):
                stream.clocking(_bench(**dict(MUX_BENCH, **{name: bad})))
    with pytest.raises(EtileError, match="SELECT_HIGH"):
        stream.clocking(_bench(**dict(MUX_BENCH, SELECT_HIGH="high")))
    with pytest.raises(EtileError, match="name one"):                  # a latch and a mux at once
        stream.clocking(_bench(**dict(MUX_BENCH, TRANSPARENT="high")))
    with pytest.raises(EtileError, match="neither"):                   # neither a latch nor a mux
        stream.clocking(_bench(**dict(MUX_BENCH, INPUT2=..., INPUT2_N=..., SELECT_HIGH=...)))
    for twice in (dict(INPUT2="A"), dict(INPUT2_N="yn"), dict(CLOCK="B")):
        with pytest.raises(EtileError, match="twice"):
            stream.clocking(_bench(**dict(MUX_BENCH, **twice)))
    with pytest.raises(EtileError, match="no CLOCK"):                  # a second input without the select
        stream.clocking(_bench(INPUT2="B"))


def test_mux_leads_put_each_input_change_mid_bit_where_the_other_is_selected():
    """Output bit j from lead + j UI, INPUT selected in the even ones; INPUT's
    bit k starts (its ramp) half an output bit before output bit 2k, in the
    middle of output bit 2k-1 (INPUT2 selected), INPUT2's in the middle of
    output bit 2k (INPUT selected)."""
    lead = sim.LEAD_PS
    for rate in (SERIAL, FLOOR):
        ui = 1000.0 / rate
        d = stream.mux_leads(rate)
        assert d == {"output": lead, "input": lead - ui / 2, "input2": lead + ui / 2}
        sel = stream.select_pattern(8)
        for k in range(4):
            for name, first in (("input", "1"), ("input2", "0")):
                j = (d[name] + 2 * k * ui - lead) / ui          # in output bits from the first
                assert j % 1 == 0.5
                if j > 0:                                          # the selected input in that bit is the other one
                    assert sel[int(j)] != first
    # just inside and just past: INPUT's first bit may start at 1 ps, not before
    assert stream.mux_leads(1000.0 / (2 * (lead - 1.0)))["input"] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        stream.mux_leads(1000.0 / (2 * (lead - 1.0)) * 0.999)


def test_select_pattern_and_its_pwl():
    assert stream.select_pattern(4) == "1010"
    for bad in (0, 1, 3):
        with pytest.raises(ValueError):
            stream.select_pattern(bad)
    rate, ui, lead = 40.0, 25.0, sim.LEAD_PS
    txt, edges = stream.select_pwl(6, rate, 10.0, 1.0, 2.0)
    # INPUT2 (2.0) through the lead-in, INPUT (1.0) from the first bit boundary, then in turn; INPUT2 held at the end
    assert txt.startswith("pwl(0.0p 2 ") and txt.rstrip(")").endswith("2")
    assert [e[2] for e in edges] == [lead + j * ui for j in range(6)]
    assert [e[1] for e in edges] == [1, -1] * 3
    assert all(e[0] == pytest.approx(e[2] + 6.25) for e in edges)      # 50 % half a 12.5 ps ramp in
    # the select's period is two output bits: half the output rate
    rises = [e[0] for e in edges if e[1] > 0]
    assert all(b - a == pytest.approx(2 * ui) for a, b in zip(rises, rises[1:]))


def _mux_ck(select_high="INPUT2"):
    return dict(stream.clocking(sim.load_bench(MUX)), select_high=select_high)


@pytest.mark.parametrize("select_high, s_in2", [("INPUT2", 1), ("INPUT", 0)])
def test_mux_testbench_select_data_and_samples(select_high, s_in2):
    rate, lead = 20.0, sim.LEAD_PS
    ui = 1000.0 / rate
    tb = stream.mux_testbench(MUX, ("D0", "D0N", "Y", "YN"), _mux_ck(select_high), [1, 0, 1], [0, 1, 1], rate)
    assert ".D0(in_p), .D0N(in_n), .D1(in2_p), .D1N(in2_n), .S(ck_p), .SN(ck_n), .Y(out_p), .YN(out_n)" in tb
    ev = _tb_times(tb)
    # the lead-in: both inputs low, INPUT2 selected
    assert (1.0, f"in_p = 1'b0; in_n = 1'b1; in2_p = 1'b0; in2_n = 1'b1; ck_p = 1'b{s_in2}; ck_n = 1'b{1 - s_in2};") in ev
    assert (lead - ui / 2, "in_p = 1'b1; in_n = 1'b0;") in ev and (lead + 1.5 * ui, "in_p = 1'b0; in_n = 1'b1;") in ev
    # the select: INPUT in the even output bits, INPUT2 in the odd
    for j in range(6):
        v = s_in2 if j % 2 else 1 - s_in2
        assert (lead + j * ui, f"ck_p = 1'b{v}; ck_n = 1'b{1 - v};") in ev
    # the samples: a quarter into each output bit, where no input changes
    shows = [t for t, s in ev if s.startswith("$display(\"S")]
    assert shows == [lead + (j + 0.25) * ui for j in range(6)]
    changes = {t for t, s in ev if s.startswith(("in_p", "in2_p", "ck_p"))}
    assert not changes & set(shows)


def test_mux_testbench_with_inputs_of_unequal_length_is_an_error():
    with pytest.raises(ValueError):
        stream.mux_testbench(MUX, ("D0", "D0N", "Y", "YN"), _mux_ck(), [1, 0], [0], 20.0)
    with pytest.raises(ValueError):                                      # a latch's testbench is not a mux's
        stream.testbench(MUX, ("D0", "D0N", "Y", "YN"), [1, 0], 20.0, clock=_mux_ck())


def test_mux_model_chain_gives_the_stream_at_every_rate(tmp_path):
    """The model's chain with two data inputs: each input through the data
    driver's model (ecl_buf) at half the rate, then ecl_mux2's model with
    the select: the output stream itself."""
    p = stream.stream_pattern(MUX)
    d0, d1 = stream.mux_split(p)
    for rate in (SERIAL, FLOOR):
        got = stream.model_bits(MUX, d0, rate, run=tmp_path / f"m-{rate:g}", bits2=d1)
        assert "".join(map(str, got)) == p
        drv, out = stream.expected_stream(MUX, p, rate, run=f"ci-stream-mux-chain-{rate:g}")
        assert ["".join(map(str, x)) for x in drv] == [d0, d1] and "".join(map(str, out)) == p


def test_mux_model_with_the_stream_patch_select_reversed_gives_the_previous_bit(tmp_path):
    """The select's sense reversed: in each output bit the model passes the
    input the bench does not select, which still holds the bit before (it
    changes at mid-bit): the output one bit late."""
    root = flow.patched_copy(MUX, CASES / MUX / "stream.model_select_reversed.patch", tmp_path)
    p = stream.stream_pattern(MUX)
    d0, d1 = stream.mux_split(p)
    got = stream.model_bits(MUX, d0, FLOOR, model=root / MUX / f"{MUX}.v", run=tmp_path / "run", bits2=d1)
    assert "".join(map(str, got)) == "0" + p[:-1]
    _, out = stream.expected_stream(MUX, p, FLOOR, model=root / MUX / f"{MUX}.v", run="ci-stream-mux-reversed")
    assert "".join(map(str, out)) == "0" + p[:-1]


def test_mux_model_second_input_missing_or_given_to_a_one_input_cell_is_an_error(tmp_path):
    with pytest.raises(EtileError, match="second input"):
        stream.model_bits(MUX, "01", FLOOR, run=tmp_path / "a")
    with pytest.raises(EtileError, match="second input"):
        stream.model_bits("ecl_buf", "01", FLOOR, run=tmp_path / "b", bits2="10")


def test_mux_model_with_x_output_is_an_error_naming_the_select(tmp_path):
    m = tmp_path / "ecl_mux2.v"
    m.write_text("`timescale 1ps/1fs\nmodule ecl_mux2 (input wire D0, input wire D0N, input wire D1, input wire D1N,\n"
                 "  input wire S, input wire SN, output wire Y, output wire YN);\n"
                 "  assign Y = S ? D1 : 1'bx;\n  assign YN = ~Y;\nendmodule\n")
    with pytest.raises(ReportError, match="select INPUT, D0=1 D1=0.*x or z"):
        stream.model_bits(MUX, "10", FLOOR, model=m, run=tmp_path / "run", bits2="01")


def test_mux_tails_need_a_second_bias_mirror_for_the_data_drivers():
    """ecl_mux2's stream: the mux, its select path (an ecl_buf and an
    ecl_shift) and sdc.max_fanout ecl_buf loads fit on one bias_mirror; the
    two data drivers' tails would take it past its TAIL_COUNT, so they sit
    on a second. The latch's nine fit on one."""
    most = sim.load_bench("bias_mirror").TAIL_COUNT
    fan = int(spec.load()["sdc"]["max_fanout"])
    main = {MUX: 1, "ecl_buf": fan + 1, "ecl_shift": 1}
    n_main = stream.count_tails(main, "bias_mirror")
    assert n_main + 2 > most
    assert stream.bias_plan(main, {"ecl_buf": 2}, "bias_mirror") == [n_main, 2]
    latch = {"ecl_dlatch": 1, "ecl_buf": fan + 1, "ecl_shift": 1}
    n_latch = stream.count_tails(latch, "bias_mirror") + 1
    assert stream.bias_plan(latch, {"ecl_buf": 1}, "bias_mirror") == [n_latch]
    # just at the count on one: one; one tail past it: two
    free = most - n_main
    assert stream.bias_plan(main, {"ecl_buf": free}, "bias_mirror") == [most]
    assert stream.bias_plan(main, {"ecl_buf": free + 1}, "bias_mirror") == [n_main, free + 1]
    # either part past the count alone is an error
    with pytest.raises(EtileError, match="more than"):
        stream.bias_plan(dict(main, ecl_buf=main["ecl_buf"] + free + 1), {"ecl_buf": 1}, "bias_mirror")
    with pytest.raises(EtileError, match="more than"):
        stream.bias_plan(main, {"ecl_buf": most + 1}, "bias_mirror")


# the select's phases at the pins (synthetic): INPUT2 selected, then INPUT, in turn
SEL = {"input2_selected": [(0.0, 100.0), (150.0, 200.0), (250.0, 300.0)],
       "input_selected": [(100.0, 150.0), (200.0, 250.0), (300.0, 400.0)], "period_ps": 100.0}


@pytest.mark.parametrize("x, ok", [(150.0, True), (150.0 - 1e-3, False), (200.0 - 1e-3, True), (200.0, False),
                                   (250.0 + 1e-3, True), (0.0, True)])
def test_judge_select_input_crossing_just_inside_and_outside_its_unselected_phase(x, ok):
    j = stream.judge_select(SEL, [20.0, x], [120.0])
    assert j["input"]["ok"] is ok and j["ok"] is ok and j["input2"]["ok"]
    assert j["input"]["outside"] == (0 if ok else 1) and j["input"]["outside_ps"] == ([] if ok else [x])


@pytest.mark.parametrize("x, ok", [(200.0, True), (200.0 - 1e-3, False), (250.0 - 1e-3, True), (250.0, False),
                                   (100.0, True), (100.0 - 1e-3, False), (300.0 + 1e-3, True)])
def test_judge_select_input2_crossing_just_inside_and_outside_its_unselected_phase(x, ok):
    j = stream.judge_select(SEL, [20.0], [120.0, x])
    assert j["input2"]["ok"] is ok and j["ok"] is ok and j["input"]["ok"]
    assert j["input2"]["outside"] == (0 if ok else 1)


@pytest.mark.parametrize("where", [0, 4])
@pytest.mark.parametrize("name", ["input", "input2"])
def test_judge_select_one_crossing_outside_among_passing_ones(name, where):
    good = {"input": [10.0, 60.0, 160.0, 180.0, 260.0], "input2": [110.0, 140.0, 210.0, 240.0, 310.0]}
    bad = {"input": 120.0, "input2": 20.0}                              # in the phase the input is selected in
    xs = dict(good)
    xs[name] = list(good[name])
    xs[name][where] = bad[name]
    j = stream.judge_select(SEL, xs["input"], xs["input2"])
    other = "input2" if name == "input" else "input"
    assert not j["ok"] and not j[name]["ok"] and j[other]["ok"]
    assert j[name]["outside"] == 1 and j[name]["outside_ps"] == [bad[name]] and j[name]["crossings"] == 5


def test_judge_select_least_margins_found_in_both_orders():
    for ins, ins2 in (([155.0, 285.0], [105.0, 230.0]), ([285.0, 155.0], [230.0, 105.0])):
        j = stream.judge_select(SEL, ins, ins2)
        assert j["input"]["after_deselect_min_ps"] == 5.0 and j["input"]["before_select_min_ps"] == 15.0
        assert j["input2"]["after_deselect_min_ps"] == 5.0 and j["input2"]["before_select_min_ps"] == 20.0
    for ins in ([160.0, 290.0], [290.0, 160.0]):                        # least after and least before in different crossings
        j = stream.judge_select(SEL, ins, [120.0])
        assert j["input"]["after_deselect_min_ps"] == 10.0 and j["input"]["before_select_min_ps"] == 10.0


def test_judge_select_garbled_input_is_an_error():
    with pytest.raises(ReportError, match="never selects"):
        stream.judge_select(dict(SEL, input_selected=[]), [20.0], [120.0])
    with pytest.raises(ReportError, match="never selects"):
        stream.judge_select({"input_selected": SEL["input_selected"]}, [20.0], [120.0])
    with pytest.raises(ReportError, match="input never crosses"):
        stream.judge_select(SEL, [], [120.0])
    with pytest.raises(ReportError, match="input2 never crosses"):
        stream.judge_select(SEL, [20.0], [])


def test_select_phases_of_a_square_select():
    t = [i * 0.5 for i in range(1001)]                # 0 .. 500 ps, period 100, INPUT2 selected first
    v = [0.3 if (x % 100.0) < 50.0 else -0.3 for x in t]
    c = stream.select_phases(t, v)
    assert abs(c["period_ps"] - 100.0) < 1e-6
    assert c["input2_selected"][0][0] == 0.0 and abs(c["input2_selected"][0][1] - 50.0) < 0.5
    assert abs(c["input_selected"][0][0] - 50.0) < 0.5 and abs(c["input_selected"][0][1] - 100.0) < 0.5
    with pytest.raises(ReportError):
        stream.select_phases(t[:200], v[:200])


def _measured(bits, mv=380.0, lat=10.0):
    """What stream_run measures of one output whose samples are clean at mv (synthetic)."""
    b = [int(x) for x in bits]
    p, n = _legs(b, mv)
    tr = {leg: {"v_hi": 2.42, "v_lo": 2.04, "overshoot_mv": 100.0, "overshoot_bit": 1, "undershoot_mv": 90.0,
                "undershoot_bit": 2, "ringing_mv": 80.0, "ringing_bit": 3} for leg in ("p", "n", "diff")}
    return {"latency_ps": lat, "latency_min_ps": lat, "latency_max_ps": lat, "latency_edges": 3, "source_edges": 3,
            "output_crossings": 3, "latency_how": "paired", "phase_ps": lat + 6.25, "crossing_phase_ps": lat + 6.25,
            "spread_ps": 0.5, "eye_margin_ps": 10.0, "samples_v": _samples(b, mv), "samples_p_v": p,
            "samples_n_v": n, "transients": tr, "crossings_ps": []}


def _fake_mux_run(d0_mv=380.0, d1_flip=False, in_bad=False, out_flip=False):
    """A stream_run of ecl_mux2 on synthetic measurements: the output and
    both drivers' outputs clean unless told; the data crossings inside
    their unselected phases (SEL) unless in_bad."""
    def fake(cell, net, corner, rate, bits, fanout=None, run="", driver_netlist=None, library=None):
        d0, d1 = stream.mux_split(bits)
        out = _measured(("".join("1" if b == "0" else "0" for b in bits) if out_flip else bits))
        drv2 = _measured("".join("1" if b == "0" else "0" for b in d1) if d1_flip else d1)
        drv = dict(_measured(d0, d0_mv), crossings_ps=[20.0, 160.0] + ([120.0] if in_bad else []))
        drv2["crossings_ps"] = [110.0, 210.0]
        return {**out, "driver": drv, "driver2": drv2, "driver_cell": "ecl_buf", "fanout": 4, "tails": 10,
                "bias_tails": [8, 2], "levels_v": [2.04, 2.42], "run": "x", "ngspice_s": 1.0, "netlists": {},
                "clock": dict(SEL, input2_when="high")}
    return fake


@pytest.mark.parametrize("what, kw, fails", [
    ("clean", {}, []),
    ("the output inverted", dict(out_flip=True), ["bits", "swing_Y", "swing_YN"]),
    ("INPUT2's driver inverted", dict(d1_flip=True), ["driver2_bits", "driver2_swing_Y", "driver2_swing_YN"]),
    ("INPUT's driver below the swing", dict(d0_mv=299.0), ["driver_swing_diff", "driver_swing_Y", "driver_swing_YN"]),
    ("INPUT changes while selected", dict(in_bad=True), ["data_in_unselected"])])
def test_mux_row_names_each_part_that_fails(monkeypatch, what, kw, fails):
    """A row of ecl_mux2 judges its output, both drivers' outputs (each by
    its own name) and the data's phases; each fails alone."""
    monkeypatch.setattr(stream, "stream_run", _fake_mux_run(**kw))
    p = stream.stream_pattern(MUX)
    r = stream.run_rate(MUX, Path("x.spice"), "typ", FLOOR, p, tag="ci-stream-mux-fake")
    assert r["fails"] == fails, what
    assert r["ok"] is (not fails) and r["kind"] == "mux" and r["n_bits"] == 2 * stream.PRBS_BITS
    assert r["driver"]["n_bits"] == r["driver2"]["n_bits"] == stream.PRBS_BITS
    assert r["clock"]["input"]["crossings"] == (3 if kw.get("in_bad") else 2)
    assert r["model_bits"] == p
    assert set(fails) & set(stream.FUNCTION_FAILS) == {f for f in fails if f.endswith("bits") or f.startswith("data")}


def test_mux_miss_ids_name_the_second_driver():
    row = {"corner": "typ", "rate_gbps": 40.0, "fails": ["driver2_swing_Y", "swing_diff"]}
    listed = {"miss.stream.ecl_mux2.typ.40.driver2_swing_Y", "miss.stream.ecl_mux2.typ.40.swing_diff"}
    assert stream.listed_misses(MUX, row, listed) == []
    bad = stream.listed_misses(MUX, row, {"miss.stream.ecl_mux2.typ.40.swing_diff"})
    assert len(bad) == 1 and "miss.stream.ecl_mux2.typ.40.driver2_swing_Y is not on the unmet list" in bad[0]


def _mux_row(**kw):
    r = _row(**kw)
    r["kind"] = "mux"
    r["driver2"] = {"errors": 0, "least_abs_mv": 372.0, "latency_ps": 4.6,
                    "legs": {"p": {"least_mv": 350.0, "least_bit": 5}, "n": {"least_mv": 355.0, "least_bit": 6}}}
    return r


def test_mux_figures_take_the_second_driver_and_the_compare_catches_a_factor_of_two_on_it():
    ext = stream.figures(_mux_row())
    k = "stream.typ.40"
    assert len(ext[k]) == 8 + 9 + 4 and ext[k]["driver2_least_swing_mv"] == 372.0
    for f in ("driver2_least_swing_mv", "driver2_latency_delay_ps", "driver2_least_swing_p_mv",
              "driver2_least_swing_n_mv"):
        for factor in (2.0, 0.5):
            bad = {k: dict(ext[k], **{f: ext[k][f] * factor})}
            assert any(not r[3] for r in sim.compare(bad, ext)), (f, factor)
    r = _mux_row()
    del r["driver2"]
    with pytest.raises(ReportError, match="driver2"):
        stream.figures(r)


def test_mux_markdown_has_both_drivers_and_the_data_phases():
    row = dict(_mux_row(), n_bits=254, bias_tails=[8, 2],
               clock={"period_ps": 50.0, "input": {"outside": 0, "crossings": 63, "after_deselect_min_ps": 11.62,
                                                   "before_select_min_ps": 13.05},
                      "input2": {"outside": 1, "crossings": 63, "after_deselect_min_ps": 11.24,
                                 "before_select_min_ps": 12.49}})
    res = {"cell": MUX, "netlist": "x.spice", "pattern": stream.stream_pattern(MUX), "pattern_name": "PRBS7",
           "seed": 0x7F, "function_rate_min_gbps": FLOOR, "serial_rate_gbps": SERIAL, "top_rate_gbps": SERIAL,
           "highest_passed_gbps": {"typ": SERIAL}, "rows": [row]}
    md = stream.markdown(res, "python -m etile.stream ecl_mux2", "abc1234")
    assert "| typ | 40 | 254 | 0 | 356.5 at 3 | 330.0 at 3 | 320.0 at 4 | 16.52 | 11.80 | 10.27 | " \
           "0, 375.7, 340.0 / 345.0; 0, 372.0, 350.0 / 355.0 | - | pass |" in md
    assert "| typ | 40 | 50.00 | 0 of 63 | 11.62 / 13.05 | 1 of 63 | 11.24 / 12.49 |" in md
    assert "seed 0b0000111" in md and "seed 0b1111111" in md and "254 bits" in md
    assert "two bias_mirror (schematic)" in md and "(8 tails)" in md and "(2 tails)" in md


@pytest.mark.parametrize("fails, errors, listed, want", [
    ([], 0, set(), "pass"),
    (["bits"], 120, set(), "FAIL"),
    (["swing_diff"], 0, {"miss.stream.ecl_mux2.typ.10.swing_diff"}, "pass"),
    (["swing_diff"], 0, set(), "FAIL"),
    (["bits"], 120, {"miss.stream.ecl_mux2.typ.10.bits"}, "FAIL"),          # a bit error is never a listed miss
    (["driver2_bits"], 0, set(), "FAIL")])
def test_fault_verdict_text(monkeypatch, fails, errors, listed, want):
    from etile import unmet as unmet_mod
    seen = {}

    def fake(cell, net, corner, rate, bits, fanout=None, tag="", model=None, driver_netlist=None, library=None):
        seen.update(bits=bits, library=library, corner=corner, rate=rate)
        return {"corner": corner, "rate_gbps": rate, "n_bits": len(bits), "errors": errors, "fails": fails,
                "ok": not fails, "driver": {"errors": 0, "n_bits": 127},
                "driver2": {"errors": 127 if "driver2_bits" in fails else 0, "n_bits": 127}}
    monkeypatch.setattr(stream, "run_rate", fake)
    monkeypatch.setattr(unmet_mod, "ids", lambda *a: listed)
    v = stream.fault_verdict(MUX, Path("x.spice"), "typ", FLOOR, library={"ecl_buf": "b", "ecl_shift": "s"})
    assert v.startswith(f"{want} (typ, {FLOOR:g} Gb/s: {errors} bit errors of 254"), v
    assert seen == {"bits": stream.stream_pattern(MUX), "library": {"ecl_buf": "b", "ecl_shift": "s"},
                    "corner": "typ", "rate": FLOOR}
    assert ("driver2's output 127 of 127" in v) is ("driver2_bits" in fails)


def test_fault_verdict_of_a_row_not_evaluated_is_a_fail_saying_why(monkeypatch):
    monkeypatch.setattr(stream, "run_rate", lambda *a, **k: {"corner": "typ", "rate_gbps": FLOOR, "n_bits": 254,
                                                            "ok": False, "fails": ["not_evaluated"],
                                                            "not_evaluated": "ngspice stopped"})
    v = stream.fault_verdict(MUX, Path("x.spice"), "typ", FLOOR, library={})
    assert v == f"FAIL (typ, {FLOOR:g} Gb/s: not evaluated: ngspice stopped)"


def test_rate_sweep_of_a_mux_starts_at_the_serial_rate_with_its_two_period_pattern(monkeypatch):
    seen = []
    fake = _fake_row(lambda corner, rate: True)
    monkeypatch.setattr(stream, "run_rate", lambda *a, **k: (seen.append((a[2], a[3], len(a[4]))), fake(*a, **k))[1])
    res = stream.rate_sweep(MUX, Path("x.spice"), ("typ",), library={"ecl_buf": "b", "ecl_shift": "s"})
    assert seen == [("typ", SERIAL, 254), ("typ", FLOOR, 254)] and res["top_rate_gbps"] == SERIAL
    assert res["kind"] == "mux" and res["clocked"]


# ------------------------------------------------------------------ flow

def _library(name: str) -> dict:
    ck = stream.clocking(sim.load_bench(name))
    if ck is None:
        return {}
    need = {ck["data_driver"], ck["clock_driver"], ck["fanout_cell"]} - {name}
    return {c: Path(shared.built(c)["ext_spice"]) for c in sorted(need)}


def _streamed(cell: str):
    """A streamed cell as a parameter of the fixture below, in an xdist group
    of its own: each cell's stream tests run on one worker (the fixture's
    rows are cached there), the cells' on several at once."""
    return pytest.param(cell, marks=pytest.mark.xdist_group(f"stream-{cell}"), id=cell)


@pytest.fixture(scope="module", params=[_streamed(c) for c in STREAMED])
def extracted(request):
    """A streamed cell (and the library cells around it) built once from
    source (layout, extraction) and a cache of its stream rows."""
    name = request.param
    b = shared.built(name)
    library = _library(name)
    rows: dict = {}

    def row(corner, rate):
        if (corner, rate) not in rows:
            rows[(corner, rate)] = stream.run_rate(name, Path(b["ext_spice"]), corner, rate,
                                                   stream.stream_pattern(name), tag=f"ci-stream-{name}",
                                                   library=library)
        return rows[(corner, rate)]
    return {"name": name, "ext": Path(b["ext_spice"]), "row": row, "library": library, "top": stream.top_rate(name)}


def _why(r):
    if "not_evaluated" in r:
        return f"not evaluated: {r['not_evaluated']}"
    d = r["driver"]
    return (f"fails {r['fails']}: {r['errors']} bit errors (first at {r['error_bits'][:5]}), least |v| "
            f"{r['least_abs_mv']:.1f} mV at bit {r['least_bit']} (stated {r['stated_swing_mv']:g}), least leg swing "
            f"{r['legs']['p']['least_mv']:.1f} / {r['legs']['n']['least_mv']:.1f} mV (stated {r['stated_leg_mv']:g}), "
            f"phase {r['phase_ps']:.2f} ps; driver's output: {d['errors']} bit errors, least |v| "
            f"{d['least_abs_mv']:.1f} mV, legs {d['legs']['p']['least_mv']:.1f} / {d['legs']['n']['least_mv']:.1f} mV"
            + (f"; clock {r['clock']}" if "clock" in r else ""))


FUNCTION = stream.FUNCTION_FAILS


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_stream_equals_the_model_at_the_function_rate(extracted, corner):
    """Every sampled bit equals the model's (no listed miss excuses a bit
    error); a missed swing passes only as a listed miss, so the
    specification's ci.pex_sim, which asks for the stated swing too, stays
    on the unmet list while such a row is listed."""
    r = extracted["row"](corner, FLOOR)
    assert not set(r["fails"]) & set(FUNCTION), f"{extracted['name']} {corner} at {FLOOR:g} Gb/s: {_why(r)}"
    assert r["n_bits"] == len(stream.stream_pattern(extracted["name"])) and r["fanout"] == int(spec.load()["sdc"]["max_fanout"])
    assert r["latency_edges"] == r["source_edges"]
    for key in ("driver", "driver2") if r["kind"] == "mux" else ("driver",):
        assert r[key]["latency_edges"] == r[key]["source_edges"], key
    bad = stream.listed_misses(extracted["name"], r, unmet.ids())
    assert not bad, f"{bad}: {_why(r)}"


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_stream_at_the_top_rate_passes_or_is_a_listed_miss(extracted, corner):
    r = extracted["row"](corner, extracted["top"])
    bad = stream.listed_misses(extracted["name"], r, unmet.ids())
    assert not bad, f"{bad}: {_why(r)}"


@pytest.mark.flow
@pytest.mark.parametrize("extracted", [_streamed("ecl_buf")], indirect=True)
def test_planted_inverted_output_leg_fails_the_comparison(extracted):
    run = run_dir("ci-stream-ecl_buf-output_leg_inverted")
    root = flow.patched_copy("ecl_buf", CASES / "ecl_buf" / "stream.output_leg_inverted.patch", run)
    ext = Path(cellmod.build("ecl_buf", run, root=root)["ext_spice"])
    n = stream.PRBS_BITS
    # as the gate runs: every instance is the copy. The driver's output shows the
    # inversion at every bit; the cell under test's does not (the two inversions cancel)
    r = stream.run_rate("ecl_buf", ext, "typ", FLOOR, stream.pattern(), tag="ci-stream-ecl_buf-inverted-all")
    assert "not_evaluated" not in r, r.get("not_evaluated")
    assert not r["ok"] and "driver_bits" in r["fails"]
    assert r["driver"]["errors"] == n and r["errors"] == 0, _why(r)
    # the copy as the cell under test (and the loads), driven by the library's own cell
    r = stream.run_rate("ecl_buf", ext, "typ", FLOOR, stream.pattern(), tag="ci-stream-ecl_buf-inverted",
                        driver_netlist=extracted["ext"])
    assert "not_evaluated" not in r, r.get("not_evaluated")
    assert not r["ok"] and "bits" in r["fails"]
    assert r["errors"] == n and r["driver"]["errors"] == 0, _why(r)


@pytest.mark.flow
@pytest.mark.parametrize("extracted", [_streamed("ecl_buf")], indirect=True)
def test_planted_model_delayed_one_bit_fails_the_comparison(extracted, tmp_path):
    r = extracted["row"]("typ", FLOOR)
    assert r["bits_ok"] and r["driver"]["bits_ok"], _why(r)
    root = flow.patched_copy("ecl_buf", CASES / "ecl_buf" / "stream.model_delayed_one_bit.patch", tmp_path)
    drv, dut = stream.expected_stream("ecl_buf", stream.pattern(), FLOOR, model=root / "ecl_buf" / "ecl_buf.v",
                                      run="ci-stream-ecl_buf-delayed-model")
    j = stream.judge_output(r, dut, "ecl_buf", "typ")
    assert not j["ok"] and j["errors"] > 0 and "bits" in j["fails"]
    jd = stream.judge_output(r["driver"], drv, "ecl_buf", "typ")
    assert not jd["ok"] and jd["errors"] > 0 and "bits" in jd["fails"]


@pytest.mark.flow
@pytest.mark.parametrize("extracted", [_streamed("ecl_dlatch")], indirect=True)
@pytest.mark.parametrize("rate", [FLOOR, SERIAL / stream.CLOCKED_RATE_DIVISOR], ids=["function_rate", "top_rate"])
def test_planted_clock_legs_swapped_fails_the_clock_phase(extracted, rate):
    """The copy transparent on the other phase gives the same bits at its own
    bit centres (its output follows each data change at once), so only the
    clock-phase verdict can catch it: its output crosses in the opaque phase."""
    run = run_dir("ci-stream-ecl_dlatch-clock_legs_swapped")
    root = flow.patched_copy("ecl_dlatch", CASES / "ecl_dlatch" / "stream.clock_legs_swapped.patch", run)
    ext = Path(cellmod.build("ecl_dlatch", run, root=root)["ext_spice"])
    r = stream.run_rate("ecl_dlatch", ext, "typ", rate, stream.pattern(), tag="ci-stream-ecl_dlatch-swapped",
                        library=extracted["library"])
    assert "not_evaluated" not in r, r.get("not_evaluated")
    assert not r["ok"] and "clock_phase" in r["fails"], _why(r)
    assert r["clock"]["output_outside"] == r["output_crossings"] and r["clock"]["ok_input"], _why(r)


@pytest.mark.flow
@pytest.mark.parametrize("extracted", [_streamed("ecl_dlatch")], indirect=True)
def test_planted_model_wrong_phase_fails_the_comparison(extracted, tmp_path):
    r = extracted["row"]("typ", FLOOR)
    assert r["bits_ok"] and r["driver"]["bits_ok"], _why(r)
    root = flow.patched_copy("ecl_dlatch", CASES / "ecl_dlatch" / "stream.model_wrong_phase.patch", tmp_path)
    drv, dut = stream.expected_stream("ecl_dlatch", stream.pattern(), FLOOR,
                                      model=root / "ecl_dlatch" / "ecl_dlatch.v", run="ci-stream-ecl_dlatch-wrong-phase")
    assert "".join(map(str, drv)) == stream.pattern()        # the data driver keeps its own model
    j = stream.judge_output(r, dut, "ecl_dlatch", "typ")
    assert not j["ok"] and j["errors"] > 0 and "bits" in j["fails"]


@pytest.mark.flow
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rate", ["function_rate", "top_rate"])
def test_extracted_stream_figures_agree_with_the_schematic(extracted, corner, rate):
    """The independent simulation: the same stream with every instance from
    its hand-written schematic; the schematic's stream must match the model
    bit for bit (its swings are the extracted run's to judge), and the
    extracted figures (least |v|, each leg's least swing and the latency of
    the cell and of the driver; the overshoot, undershoot and ringing of each
    leg of the cell) must agree with the schematic's within sim.compare's
    tolerances, or be listed misses (stream.compare_id)."""
    name = extracted["name"]
    rate = FLOOR if rate == "function_rate" else extracted["top"]
    library = {c: flow.schematic(c) for c in extracted["library"]}
    sch = stream.run_rate(name, flow.schematic(name), corner, rate, stream.stream_pattern(name),
                          tag=f"ci-stream-{name}-sch", library=library)
    assert not set(sch["fails"]) & set(FUNCTION), _why(sch)
    ok, detail = stream.compare_rows(name, extracted["row"](corner, rate), sch, unmet.ids())
    assert ok, detail


@pytest.mark.flow
@pytest.mark.parametrize("extracted", [_streamed("ecl_mux2")], indirect=True)
def test_planted_mux_model_select_reversed_fails_the_comparison(extracted, tmp_path):
    r = extracted["row"]("typ", FLOOR)
    assert r["bits_ok"] and r["driver"]["bits_ok"] and r["driver2"]["bits_ok"], _why(r)
    root = flow.patched_copy(MUX, CASES / MUX / "stream.model_select_reversed.patch", tmp_path)
    drv, dut = stream.expected_stream(MUX, stream.stream_pattern(MUX), FLOOR, model=root / MUX / f"{MUX}.v",
                                      run="ci-stream-ecl_mux2-model-select-reversed")
    # the data drivers keep their own model
    assert ["".join(map(str, x)) for x in drv] == list(stream.mux_split(stream.stream_pattern(MUX)))
    j = stream.judge_output(r, dut, MUX, "typ")
    assert not j["ok"] and j["errors"] > 0 and "bits" in j["fails"]


def _mux_copy_row(extracted, patch: Path, tag: str, corner: str, rate: float) -> dict:
    """The stream of a patched, built and extracted copy of ecl_mux2 as the
    cell under test, between the library's own extracted cells."""
    run = run_dir(tag)
    root = flow.patched_copy(MUX, patch, run)
    ext = Path(cellmod.build(MUX, run, root=root)["ext_spice"])
    r = stream.run_rate(MUX, ext, corner, rate, stream.stream_pattern(MUX), tag=f"{tag}-stream",
                        library=extracted["library"])
    assert "not_evaluated" not in r, r.get("not_evaluated")
    return r


@pytest.mark.flow
@pytest.mark.parametrize("extracted", [_streamed("ecl_mux2")], indirect=True)
def test_planted_mux_select_legs_swapped_fails_the_bits(extracted):
    """The select legs swapped at the pins the select's driver drives: the
    copy passes, in each output bit, the input that still holds the bit
    before; the data still change where the bench's select does not take
    them (the condition holds), and the bits verdict fails."""
    r = _mux_copy_row(extracted, CASES / MUX / "stream.select_legs_swapped.patch",
                      "ci-stream-ecl_mux2-select_legs_swapped", "typ", FLOOR)
    assert not r["ok"] and "bits" in r["fails"] and r["errors"] > 0, _why(r)
    assert r["clock"]["ok"] and r["driver"]["bits_ok"] and r["driver2"]["bits_ok"], _why(r)


@pytest.mark.flow
@pytest.mark.xdist_group(MUX)
@pytest.mark.proves("fault.mux_select_reversed")
def test_fault_mux_select_reversed_fails_the_extracted_bits():
    """The specification's planted fault (S and SN exchanged at the select
    pair in a layout copy, tests/cases/ecl_mux2/fault.mux_select_reversed.patch):
    the run the cell's report shows (etile.shared.fault, once per test run:
    the copy built, both LVS tools, and its extracted stream at
    flow.FAULT_STREAM_CORNER and limits.function_rate_min_gbps). The bits
    verdict fails, the drivers' and the data's phases do not, and the
    report's verdict says FAIL."""
    f = shared.fault(MUX, "fault.mux_select_reversed")
    r = f["stream_row"]
    assert "not_evaluated" not in r, r.get("not_evaluated")
    assert r["corner"] == flow.FAULT_STREAM_CORNER and r["rate_gbps"] == FLOOR, (r["corner"], r["rate_gbps"])
    assert not r["ok"] and "bits" in r["fails"] and not r["bits_ok"] and r["errors"] > 0, _why(r)
    assert r["driver"]["bits_ok"] and r["driver2"]["bits_ok"] and r["clock"]["ok"], _why(r)
    assert f["stream"].startswith("FAIL") and f"{r['errors']} bit errors" in f["stream"], f["stream"]
