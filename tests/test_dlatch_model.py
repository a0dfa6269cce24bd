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
not compile, and a testbench output cut short, are errors. The testbench
runner and the readers' checks: tests/verilog_model.py (shared with
ecl_mux2's model test).
"""
from __future__ import annotations

import pytest

from etile import REPO, EtileError

import verilog_model

MODEL = REPO / "cells" / "ecl_dlatch" / "ecl_dlatch.v"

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


RUNNER = verilog_model.Runner("ecl_dlatch", ("D", "DN", "CLK", "CLKN"), ("Q", "QN"), STEPS, "etile_dlatch_tb")
make_testbench = RUNNER.testbench
run_model = RUNNER.run          # 'QQN' after each step; a missing model, a compile error, a short output: EtileError
parse_output = RUNNER.parse


# ------------------------------------------------------------------ readers and planted models

(test_model_read_without_warnings, test_own_model_patches_are_there,
 test_planted_model_fails_the_testbench) = verilog_model.model_tests(RUNNER, "ecl_dlatch", MODEL, reference, (
     "model.transparent_while_clk_low.patch", "model.equal_data_legs_keep_value.patch",
     "model.equal_clock_legs_keep_value.patch", "model.equal_data_legs_while_holding_lose_value.patch"))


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
