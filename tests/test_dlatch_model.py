"""ecl_dlatch's Verilog model (cells/ecl_dlatch/ecl_dlatch.v).

Read by Yosys (read_verilog, and read_slang, built into this Yosys) and by
Icarus Verilog (-g2005 -Wall) without a warning; run by iverilog/vvp on a
testbench of input steps whose outputs must equal, step by step, the
function the model's comment states (REFERENCE below): transparent follow,
hold with D changing, x where the data legs are equal (or x/z) while
transparent, x where the clock legs are equal (or x/z) and kept after the
clock turns to holding, and a held value left alone by equal (or x/z) data
legs while the latch holds. Every planted model patch
(tests/cases/ecl_dlatch/*.patch that changes ecl_dlatch.v; deliberate test
bugs applied to copies: the wrong clock phase, and each x rule broken) must
fail the same testbench, having compiled. A model that is missing or does
not compile, and a testbench output cut short, are errors.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from etile import REPO, EtileError, flow, kit

MODEL = REPO / "cells" / "ecl_dlatch" / "ecl_dlatch.v"
CASES = REPO / "tests" / "cases" / "ecl_dlatch"

# (D, DN, CLK, CLKN) at each step, 10 ps apart; '0', '1', 'x', 'z'
STEPS = [
    ("1", "0", "1", "0"),   # transparent: follows D
    ("0", "1", "1", "0"),
    ("1", "0", "1", "0"),
    ("1", "0", "0", "1"),   # holds 1
    ("0", "1", "0", "1"),   # D changes while holding
    ("0", "0", "0", "1"),   # D legs equal while holding
    ("1", "1", "0", "1"),
    ("x", "0", "0", "1"),
    ("z", "1", "0", "1"),
    ("0", "1", "1", "0"),   # transparent again: 0
    ("1", "1", "1", "0"),   # D legs equal while transparent: x
    ("0", "1", "1", "0"),
    ("0", "0", "1", "0"),
    ("1", "0", "1", "0"),
    ("x", "0", "1", "0"),   # an x or z data leg while transparent
    ("1", "z", "1", "0"),
    ("1", "0", "1", "0"),
    ("1", "0", "0", "1"),   # holds 1
    ("1", "0", "0", "0"),   # clock legs equal: x
    ("1", "0", "0", "1"),   # back to holding: the value stays lost
    ("0", "1", "1", "0"),   # a transparent phase stores a value again
    ("0", "1", "0", "1"),   # holds 0
    ("1", "0", "1", "1"),   # clock legs equal (both 1)
    ("1", "0", "1", "0"),
    ("1", "0", "x", "1"),   # an x or z clock leg
    ("1", "0", "0", "1"),
    ("1", "0", "1", "0"),
    ("1", "0", "1", "z"),
    ("0", "1", "1", "0"),
    ("0", "1", "0", "1"),   # holds 0
    ("1", "1", "0", "1"),   # equal data legs while holding 0
    ("0", "0", "0", "1"),
    ("1", "0", "0", "1"),   # D changes while holding 0
]


def reference(steps=STEPS) -> list[str]:
    """The function the model's comment states: 'QQN' after each step."""
    q = "x"
    out = []
    for d, dn, c, cn in steps:
        if (c, cn) not in (("1", "0"), ("0", "1")):
            q = "x"
        elif c == "1":
            q = d if (d, dn) in (("1", "0"), ("0", "1")) else "x"
        out.append(q + {"0": "1", "1": "0", "x": "x"}[q])
    return out


def _need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} not on PATH: the check cannot run")


def make_testbench(steps=STEPS) -> str:
    lines = ["`timescale 1ps/1fs", "module etile_dlatch_tb;", "  reg d, dn, clk, clkn;", "  wire q, qn;",
             "  ecl_dlatch dut (.D(d), .DN(dn), .CLK(clk), .CLKN(clkn), .Q(q), .QN(qn));", "  initial begin"]
    for d, dn, c, cn in steps:
        lines.append(f"    d = 1'b{d}; dn = 1'b{dn}; clk = 1'b{c}; clkn = 1'b{cn};")
        lines.append('    #10 $display("%b%b%b%b %b%b", d, dn, clk, clkn, q, qn);')
    lines += ["    $finish(0);", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_model(model: Path, run: Path, steps=STEPS) -> list[str]:
    """iverilog + vvp of the testbench on `model`: 'QQN' after each step. A
    missing model, a compile error and an output of the wrong length are
    EtileError."""
    _need("iverilog")
    _need("vvp")
    model = Path(model)
    if not model.is_file():
        raise EtileError(f"model missing: {model}")
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "tb.v").write_text(make_testbench(steps))
    c = subprocess.run(["iverilog", "-g2005", "-s", "etile_dlatch_tb", "-o", str(run / "tb.vvp"),
                        str(run / "tb.v"), str(model)], env=kit.env(), capture_output=True, text=True, timeout=60)
    if c.returncode != 0:
        raise EtileError(f"model {model} does not compile: {(c.stdout + c.stderr).strip()[:300]}")
    r = subprocess.run(["vvp", "-n", str(run / "tb.vvp")], env=kit.env(), capture_output=True, text=True,
                       timeout=60)
    return parse_output(r.stdout, steps)


def parse_output(text: str, steps=STEPS) -> list[str]:
    rows = [ln.split() for ln in text.splitlines() if re.fullmatch(r"[01xz]{4} [01xz]{2}", ln.strip())]
    if len(rows) != len(steps):
        raise EtileError(f"testbench printed {len(rows)} steps, {len(steps)} expected")
    for (ins, _), s in zip(rows, steps):
        if ins != "".join(s):
            raise EtileError(f"testbench printed inputs {ins}, {''.join(s)} expected")
    return [o for _, o in rows]


# ------------------------------------------------------------------ readers

def test_model_read_by_iverilog_without_warnings(tmp_path):
    _need("iverilog")
    p = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(tmp_path / "m.vvp"), str(MODEL)],
                       env=kit.env(), capture_output=True, text=True, timeout=120)
    assert p.returncode == 0 and not (p.stdout + p.stderr).strip(), p.stdout + p.stderr


def test_model_read_by_yosys_read_verilog_without_warnings():
    _need("yosys")
    p = subprocess.run(["yosys", "-p", f"read_verilog {MODEL}"], env=kit.env(), capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    assert "warning" not in out.lower() and "error" not in out.lower(), out[-2000:]
    assert re.search(r"Generating RTLIL representation for module `\\ecl_dlatch'", out), out[-2000:]


def test_model_read_by_yosys_read_slang_without_warnings():
    _need("yosys")
    p = subprocess.run(["yosys", "-p", f"read_slang {MODEL}"], env=kit.env(), capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-2000:]
    # slang's summary line names its (zero) warnings; no other line may
    assert re.search(r"Build succeeded: 0 errors, 0 warnings", out), out[-2000:]
    others = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)
              and not re.search(r"Build succeeded: 0 errors, 0 warnings", ln)]
    assert not others, others


# ------------------------------------------------------------------ the function

def test_reference_covers_each_stated_case():
    ref = reference()
    kinds = set()
    q = "x"
    for (d, dn, c, cn), out in zip(STEPS, ref):
        clk_ok = (c, cn) in (("1", "0"), ("0", "1"))
        d_ok = (d, dn) in (("1", "0"), ("0", "1"))
        if clk_ok and c == "1" and d_ok:
            kinds.add("follow")
        if clk_ok and c == "0" and d_ok and d != q[0] and q != "x":
            kinds.add("hold with D changing")
        if clk_ok and c == "1" and not d_ok:
            kinds.add("x: data legs equal or x/z while transparent")
        if not clk_ok:
            kinds.add("x: clock legs equal or x/z")
        if clk_ok and c == "0" and not d_ok and q != "x":
            kinds.add("hold with data legs equal or x/z")
        q = out
    assert kinds == {"follow", "hold with D changing", "x: data legs equal or x/z while transparent",
                     "x: clock legs equal or x/z", "hold with data legs equal or x/z"}
    assert {"10", "01", "xx"} <= set(ref)


def test_model_follows_the_stated_function(tmp_path):
    got = run_model(MODEL, tmp_path)
    want = reference()
    bad = [(i, "".join(s), g, w) for i, (s, g, w) in enumerate(zip(STEPS, got, want)) if g != w]
    assert not bad, bad


def test_model_held_value_kept_through_equal_data_legs(tmp_path):
    # the model's answer while holding with equal or x/z data legs: Q and QN as stored
    got = run_model(MODEL, tmp_path)
    for i, (d, dn, c, cn) in enumerate(STEPS):
        if (c, cn) == ("0", "1") and (d, dn) not in (("1", "0"), ("0", "1")) and got[i - 1] != "xx":
            assert got[i] == got[i - 1] and got[i] in ("10", "01"), (i, got[i - 1], got[i])


def _model_patches() -> list[Path]:
    """Every planted patch of ecl_dlatch that changes its model."""
    out = []
    for p in sorted(CASES.glob("*.patch")):
        if re.search(r"^\+\+\+ b/ecl_dlatch/ecl_dlatch\.v\s*$", p.read_text(), re.M):
            out.append(p)
    return out


def test_own_model_patches_are_there():
    names = {p.name for p in _model_patches()}
    for n in ("model.transparent_while_clk_low.patch", "model.equal_data_legs_keep_value.patch",
              "model.equal_clock_legs_keep_value.patch", "model.equal_data_legs_while_holding_lose_value.patch"):
        assert n in names, sorted(names)


@pytest.mark.parametrize("patch", _model_patches(), ids=lambda p: p.stem)
def test_planted_model_fails_the_testbench(patch, tmp_path):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("#") and "DELIBERATE TEST BUG" in first
    root = flow.patched_copy("ecl_dlatch", patch, tmp_path / "copy")
    got = run_model(root / "ecl_dlatch" / "ecl_dlatch.v", tmp_path / "run")     # it compiles ...
    assert got != reference(), f"{patch.name}: the planted model passes the testbench"   # ... and fails


def test_model_missing_is_an_error(tmp_path):
    with pytest.raises(EtileError, match="missing"):
        run_model(tmp_path / "none.v", tmp_path / "run")


def test_model_that_does_not_compile_is_an_error(tmp_path):
    bad = tmp_path / "ecl_dlatch.v"
    bad.write_text(MODEL.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(EtileError, match="does not compile"):
        run_model(bad, tmp_path / "run")


def test_testbench_output_cut_short_is_an_error():
    text = "\n".join(f"{''.join(s)} {o}" for s, o in zip(STEPS, reference()))
    assert parse_output(text) == reference()
    with pytest.raises(EtileError, match="steps"):
        parse_output("\n".join(text.splitlines()[:-1]))
    with pytest.raises(EtileError, match="inputs"):
        parse_output(text.replace("1010 10", "1000 10", 1))
