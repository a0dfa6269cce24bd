"""The extracted bit stream of each logic cell against its Verilog model (etile/stream.py).

Unit tests (no ngspice): the PRBS, the model read by Yosys and Icarus
Verilog without warnings and run through its testbench, a model that does
not compile, the latency, the sampler and the judge on synthetic data (each
just past its limit, in both orders where a least value is found), the
patched copy of a cell folder.
Flow tests (ngspice on the Magic-extracted cell, built once per module): the
stream equals the model at typ and slow at limits.function_rate_min_gbps
(gates) and at sdc.serial_rate_gbps (a fail there passes only as a listed
miss on the unmet list); each planted bug (tests/cases/ecl_buf/stream.*.patch,
deliberate test bugs on copies) fails the comparison.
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
    for c in LOGIC:
        bench = sim.load_bench(c)
        assert stream.model_path(c).is_file(), c
        assert all(stream.pins(bench)), c
        assert stream.stream_swing_mv(bench) >= float(spec.limit("swing_pad_single_ended_min_mv"))


def test_ecl_buf_bench_has_its_marked_stream_section():
    text = (REPO / "cells" / "ecl_buf" / "ecl_buf_bench.py").read_text()
    assert "# --- bit stream (etile/stream.py)" in text
    b = sim.load_bench("ecl_buf")
    assert stream.stream_swing_mv(b) == b.STATED_SWING_MV == b.STATED_SWING_DIFF_MV / 2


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


# ------------------------------------------------------------------ measuring (synthetic)

def _wave(bits: str, rate: float, lat: float, amp: float = 0.38, invert: bool = False,
          lead: float = sim.LEAD_PS, step: float = 0.5, tail_ui: int = 2):
    """A differential output: +amp for a 1, -amp for a 0, each bit lat ps after
    the source's bit (linear 4 ps transitions centred there), held low before."""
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


def test_latency_and_samples_on_a_synthetic_stream():
    p = stream.pattern()
    rate, lat = 40.0, 9.3
    _, edges = sim.pwl_pattern(p, rate, 10.0, 0.0, 1.0)
    t, v = _wave(p, rate, lat + 6.25)       # the edge's 50 % point is 6.25 ps after the bit boundary
    L = stream.latency(t, v, edges, rate)
    assert abs(L["latency_ps"] - lat) < 0.05 and L["latency_edges"] == len(edges)
    s = stream.sample(t, v, len(p), rate, sim.LEAD_PS, L["latency_ps"])
    assert len(s) == len(p)
    assert "".join("1" if x > 0 else "0" for x in s) == p


def test_latency_of_an_inverted_output_is_still_measured():
    p = stream.pattern()
    rate = 10.0
    _, edges = sim.pwl_pattern(p, rate, 10.0, 0.0, 1.0)
    t, v = _wave(p, rate, 6.25 + 12.0, invert=True)
    L = stream.latency(t, v, edges, rate)
    assert abs(L["latency_ps"] - 12.0) < 0.05
    s = stream.sample(t, v, len(p), rate, sim.LEAD_PS, L["latency_ps"])
    assert stream.judge_stream(s, [int(b) for b in p], 300.0)["errors"] == len(p)


def test_latency_with_no_output_edge_is_an_error():
    p = "0110"
    _, edges = sim.pwl_pattern(p, 10.0, 10.0, 0.0, 1.0)
    t = [i * 1.0 for i in range(800)]
    with pytest.raises(ReportError):
        stream.latency(t, [-0.3] * len(t), edges, 10.0)


def test_waveform_ending_before_the_last_sample_is_an_error():
    p = stream.pattern()
    t, v = _wave(p, 40.0, 10.0, tail_ui=0)
    # the last sample lies at lead + 126.5 UI + 10 ps + ... past the end
    with pytest.raises(ReportError, match="before the last sample"):
        stream.sample(t, v, len(p), 40.0, sim.LEAD_PS, 20.0)
    # just inside: the same waveform sampled with a latency that keeps the last sample at its end
    last = t[-1] - (sim.LEAD_PS + (len(p) - 0.5) * 25.0)
    assert len(stream.sample(t, v, len(p), 40.0, sim.LEAD_PS, last)) == len(p)
    with pytest.raises(ReportError, match="before the last sample"):
        stream.sample(t, v, len(p), 40.0, sim.LEAD_PS, last + 0.01)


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


# ------------------------------------------------------------------ judging (synthetic)

BITS = [int(b) for b in stream.pattern()]


def _samples(bits, mv=380.0):
    return [(mv if b else -mv) * 1e-3 for b in bits]


def test_judge_passes_a_clean_stream():
    j = stream.judge_stream(_samples(BITS), BITS, 300.0)
    assert j["ok"] and j["errors"] == 0 and abs(j["least_abs_mv"] - 380.0) < 1e-9


@pytest.mark.parametrize("where", [0, len(BITS) - 1, 60])
def test_judge_one_bit_flipped_fails(where):
    s = _samples(BITS)
    s[where] = -s[where]
    j = stream.judge_stream(s, BITS, 300.0)
    assert not j["ok"] and j["errors"] == 1 and j["error_bits"] == [where]


@pytest.mark.parametrize("where", [0, len(BITS) - 1])
def test_judge_one_sample_just_below_the_swing_fails_just_above_passes(where):
    s = _samples(BITS)
    s[where] = math.copysign(0.2999, s[where])
    j = stream.judge_stream(s, BITS, 300.0)
    assert not j["ok"] and j["errors"] == 0 and j["least_bit"] == where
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


def test_testbench_samples_at_mid_bit():
    tb = stream.testbench("ecl_buf", ("A", "AN", "Y", "YN"), [0, 1], 40.0)
    assert "`timescale 1ps/1fs" in tb and ".A(in_p)" in tb and ".YN(out_n)" in tb
    # lead-in from 1 ps to LEAD_PS, then 12.5 ps to the first sample, 12.5 ps to the next bit
    assert f"#{sim.LEAD_PS - 1:.3f}; in_p = 1'b0; in_n = 1'b1;" in tb
    assert tb.count("#12.500; $display") == 2


def test_markdown_names_command_and_commit():
    res = {"cell": "ecl_buf", "netlist": "x.spice", "pattern": stream.pattern(), "pattern_name": "PRBS7",
           "seed": 0x7F, "function_rate_min_gbps": FLOOR, "serial_rate_gbps": SERIAL,
           "highest_passed_gbps": {"typ": SERIAL, "slow": None},
           "rows": [{"corner": "typ", "rate_gbps": SERIAL, "n_bits": 127, "errors": 0, "least_abs_mv": 350.0,
                     "least_bit": 3, "latency_ps": 10.0, "ok": True},
                    {"corner": "slow", "rate_gbps": FLOOR, "n_bits": 127, "ok": False,
                     "not_evaluated": "ngspice stopped"}]}
    md = stream.markdown(res, "python -m etile.stream ecl_buf", "abc1234")
    assert md.startswith("Made by `python -m etile.stream ecl_buf` from the sources of commit abc1234.")
    assert "| typ | 40 | 127 | 0 | 350.0 at 3 | 10.00 | - | pass |" in md
    assert "FAIL (not evaluated: ngspice stopped)" in md
    assert stream.miss_id("ecl_buf", "slow", 40.0) == "miss.stream.ecl_buf.slow.40"


def test_rate_sweep_tries_lower_rates_only_where_the_serial_rate_fails(monkeypatch):
    seen = []

    def fake(cell, net, corner, rate, bits, fanout=None, tag="", model=None, driver_netlist=None):
        seen.append((corner, rate))
        ok = rate <= (20.0 if corner == "slow" else SERIAL)
        return {"corner": corner, "rate_gbps": rate, "n_bits": len(bits), "ok": ok}
    monkeypatch.setattr(stream, "run_rate", fake)
    res = stream.rate_sweep("ecl_buf", Path("x.spice"), ("typ", "slow"))
    fallback = [r for r in stream.FALLBACK_RATES_GBPS if FLOOR < r < SERIAL]
    assert fallback == sorted(fallback, reverse=True) and fallback
    # typ passes at the serial rate: no lower rate but the gate's; slow fails down to 20 Gb/s
    want_slow = [SERIAL] + [r for r in fallback if r >= 20.0] + [FLOOR]
    assert [r for c, r in seen if c == "typ"] == [SERIAL, FLOOR]
    assert [r for c, r in seen if c == "slow"] == want_slow
    assert res["highest_passed_gbps"] == {"typ": SERIAL, "slow": 20.0} and res["gate_ok"]


def test_rate_sweep_gate_fails_when_the_function_rate_fails(monkeypatch):
    def fake(cell, net, corner, rate, bits, fanout=None, tag="", model=None, driver_netlist=None):
        ok = not (corner == "slow" and rate == FLOOR)
        return {"corner": corner, "rate_gbps": rate, "n_bits": len(bits), "ok": ok}
    monkeypatch.setattr(stream, "run_rate", fake)
    res = stream.rate_sweep("ecl_buf", Path("x.spice"), ("typ", "slow"))
    assert not res["gate_ok"]


@pytest.mark.parametrize("argv", [["nosuchcell"], ["ecl_buf", "--netlist", "/nonexistent/ecl_buf_pex.spice"]])
def test_runner_bad_input_is_one_line_and_exit_2(argv, capsys):
    from etile.cli import run as cli_run
    assert cli_run(stream.main, argv, "etile.stream") == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("etile.stream: ")


# ------------------------------------------------------------------ flow

@pytest.fixture(scope="module", params=LOGIC)
def extracted(request):
    """A logic cell built once from source (layout, extraction) and a cache of its stream rows."""
    name = request.param
    b = shared.built(name)
    rows: dict = {}

    def row(corner, rate):
        if (corner, rate) not in rows:
            rows[(corner, rate)] = stream.run_rate(name, Path(b["ext_spice"]), corner, rate, stream.pattern(),
                                                   tag=f"ci-stream-{name}")
        return rows[(corner, rate)]
    return {"name": name, "ext": Path(b["ext_spice"]), "row": row}


def _why(r):
    if "not_evaluated" in r:
        return f"not evaluated: {r['not_evaluated']}"
    return (f"{r['errors']} bit errors (first at {r['error_bits'][:5]}), least |v| {r['least_abs_mv']:.1f} mV "
            f"at bit {r['least_bit']} (stated {r['stated_swing_mv']:g}), latency {r['latency_ps']:.2f} ps; "
            f"driver's output: {r['driver']['errors']} bit errors, least |v| {r['driver']['least_abs_mv']:.1f} mV")


@pytest.mark.flow
@pytest.mark.xdist_group("stream")
@pytest.mark.proves("ci.pex_sim")
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_stream_equals_the_model_at_the_function_rate(extracted, corner):
    r = extracted["row"](corner, FLOOR)
    assert r["ok"], f"{extracted['name']} {corner} at {FLOOR:g} Gb/s: {_why(r)}"
    assert r["n_bits"] == stream.PRBS_BITS and r["fanout"] == int(spec.load()["sdc"]["max_fanout"])
    assert r["latency_edges"] == r["source_edges"] and r["driver"]["latency_edges"] == r["source_edges"]


@pytest.mark.flow
@pytest.mark.xdist_group("stream")
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_stream_at_the_serial_rate_passes_or_is_a_listed_miss(extracted, corner):
    r = extracted["row"](corner, SERIAL)
    mid = stream.miss_id(extracted["name"], corner, SERIAL)
    listed = mid in unmet.ids()
    if r["ok"]:
        assert not listed, f"{mid}: the stream passes at {SERIAL:g} Gb/s; the unmet row must go"
    else:
        assert listed, f"{extracted['name']} {corner} at {SERIAL:g} Gb/s fails and {mid} is not on the " \
                       f"unmet list: {_why(r)}"


@pytest.mark.flow
@pytest.mark.xdist_group("stream")
@pytest.mark.parametrize("extracted", ["ecl_buf"], indirect=True)
def test_planted_inverted_output_leg_fails_the_comparison(extracted):
    run = run_dir("ci-stream-ecl_buf-output_leg_inverted")
    root = flow.patched_copy("ecl_buf", CASES / "ecl_buf" / "stream.output_leg_inverted.patch", run)
    ext = Path(cellmod.build("ecl_buf", run, root=root)["ext_spice"])
    n = stream.PRBS_BITS
    # as the gate runs: every instance is the copy. The driver's output shows the
    # inversion at every bit; the cell under test's does not (the two inversions cancel)
    r = stream.run_rate("ecl_buf", ext, "typ", FLOOR, stream.pattern(), tag="ci-stream-ecl_buf-inverted-all")
    assert "not_evaluated" not in r, r.get("not_evaluated")
    assert not r["ok"]
    assert r["driver"]["errors"] == n and r["errors"] == 0, _why(r)
    # the copy as the cell under test (and the loads), driven by the library's own cell
    r = stream.run_rate("ecl_buf", ext, "typ", FLOOR, stream.pattern(), tag="ci-stream-ecl_buf-inverted",
                        driver_netlist=extracted["ext"])
    assert "not_evaluated" not in r, r.get("not_evaluated")
    assert not r["ok"]
    assert r["errors"] == n and r["driver"]["errors"] == 0, _why(r)


@pytest.mark.flow
@pytest.mark.xdist_group("stream")
@pytest.mark.parametrize("extracted", ["ecl_buf"], indirect=True)
def test_planted_model_delayed_one_bit_fails_the_comparison(extracted, tmp_path):
    r = extracted["row"]("typ", FLOOR)
    assert r["ok"], _why(r)
    root = flow.patched_copy("ecl_buf", CASES / "ecl_buf" / "stream.model_delayed_one_bit.patch", tmp_path)
    drv, dut = stream.expected_stream("ecl_buf", stream.pattern(), FLOOR, model=root / "ecl_buf" / "ecl_buf.v",
                                      run="ci-stream-ecl_buf-delayed-model")
    swing = stream.stream_swing_mv(sim.load_bench("ecl_buf"))
    j = stream.judge_stream(r["samples_v"], dut, swing)
    assert not j["ok"] and j["errors"] > 0
    jd = stream.judge_stream(r["driver"]["samples_v"], drv, swing)
    assert not jd["ok"] and jd["errors"] > 0


# ------------------------------------------------------------------ against the schematic

def _row(corner, rate, least, lat, d_least, d_lat):
    return {"corner": corner, "rate_gbps": rate, "least_abs_mv": least, "latency_ps": lat,
            "driver": {"least_abs_mv": d_least, "latency_ps": d_lat}}


def test_stream_figures_compare_catches_a_factor_of_two_on_each():
    """Real figures (etile.stream.run_rate at typ, 40 Gb/s, 2026-12-17, on the
    extracted netlist of `make stream` and on the hand-written schematic,
    rounded): they agree, and each doubled or halved is caught."""
    ext = stream.figures(_row("typ", 40.0, 356.5, 10.27, 375.7, 4.30))
    sch = stream.figures(_row("typ", 40.0, 370.9, 8.40, 370.0, 3.68))
    assert all(r[3] for r in sim.compare(ext, sch))
    for k in ext["stream.typ.40"]:
        for f in (2.0, 0.5):
            bad = {"stream.typ.40": dict(ext["stream.typ.40"], **{k: ext["stream.typ.40"][k] * f})}
            assert any(not r[3] for r in sim.compare(bad, sch)), (k, f)


def test_stream_figures_of_an_unevaluated_or_garbled_row_are_an_error():
    with pytest.raises(ReportError):
        stream.figures({"corner": "typ", "rate_gbps": 40.0, "not_evaluated": "ngspice stopped"})
    r = _row("typ", 40.0, 356.5, 10.27, 375.7, 4.30)
    r["latency_ps"] = math.nan
    with pytest.raises(ReportError):
        stream.figures(r)
    r = _row("typ", 40.0, 356.5, 10.27, 375.7, 4.30)
    del r["driver"]
    with pytest.raises(ReportError):
        stream.figures(r)


@pytest.mark.flow
@pytest.mark.xdist_group("stream")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rate", [FLOOR, SERIAL], ids=["function_rate", "serial_rate"])
def test_extracted_stream_figures_agree_with_the_schematic(extracted, corner, rate):
    """The independent simulation: the same stream on the hand-written
    schematic; the least sampled |Y - YN| and the latency, of the cell under
    test and of the driver, within sim.compare's swing and delay tolerances."""
    name = extracted["name"]
    sch = stream.run_rate(name, flow.schematic(name), corner, rate, stream.pattern(), tag=f"ci-stream-{name}-sch")
    assert sch["ok"], _why(sch)
    bad = [r for r in sim.compare(stream.figures(extracted["row"](corner, rate)), stream.figures(sch)) if not r[3]]
    assert not bad, bad
