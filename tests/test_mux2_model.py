"""ecl_mux2's Verilog model (cells/ecl_mux2/ecl_mux2.v).

Read by Yosys (read_verilog, and read_slang, built into this Yosys) and by
Icarus Verilog (-g2005 -Wall) without a warning; run by iverilog/vvp on a
testbench of every combination of the six inputs D0, D0N, D1, D1N, S, SN in
{0, 1, x, z} (4096 steps; the model is combinational, so each step's outputs
depend on that step's inputs alone), whose outputs must equal, step by step,
the function the model's comment states (REFERENCE below): Y = D1 while S = 1,
SN = 0 and D0 while S = 0, SN = 1; x on Y and YN where the select legs are
equal, x or z, or where the selected data pair's legs are; the unselected
pair does not matter; YN the complement of Y. Every planted model patch
(tests/cases/ecl_mux2/*.patch that changes ecl_mux2.v; deliberate test bugs
applied to copies: the select's sense reversed, x on the unselected pair
making Y x, equal select legs picking D0, equal legs of the selected pair
passing a value) must fail the same testbench, having compiled. A model
that is missing or does not compile, and a testbench output cut short, are
errors. The runner and the readers' checks: tests/verilog_model.py.
"""
from __future__ import annotations

import itertools

from etile import REPO

import verilog_model

MODEL = REPO / "cells" / "ecl_mux2" / "ecl_mux2.v"
INPUTS = ("D0", "D0N", "D1", "D1N", "S", "SN")
LEVELS = ("0", "1", "x", "z")
STEPS = list(itertools.product(LEVELS, repeat=len(INPUTS)))
RUNNER = verilog_model.Runner("ecl_mux2", INPUTS, ("Y", "YN"), STEPS, "etile_mux2_tb")
PAIR = (("1", "0"), ("0", "1"))           # a differential pair's legs that carry a value


def function(d0, d0n, d1, d1n, s, sn) -> str:
    """The function the model's comment states: 'Y YN' of one step."""
    if (s, sn) not in PAIR:
        return "xx"
    d, dn = (d1, d1n) if s == "1" else (d0, d0n)
    if (d, dn) not in PAIR:
        return "xx"
    return d + dn


def reference(steps=STEPS) -> list[str]:
    return [function(*s) for s in steps]


# ------------------------------------------------------------------ readers and planted models

(test_model_read_without_warnings, test_own_model_patches_are_there,
 test_planted_model_fails_the_testbench) = verilog_model.model_tests(RUNNER, "ecl_mux2", MODEL, reference, (
     "model.select_sense_reversed.patch", "model.unselected_input_x.patch",
     "model.equal_select_legs_pick_d0.patch", "model.selected_equal_legs_pass_value.patch"))


def test_model_ports_in_the_cell_order():
    text = MODEL.read_text()
    assert "module ecl_mux2 (" in text
    order = [text.index(f"wire {p},") if f"wire {p}," in text else text.index(f"wire {p}\n") for p in
             INPUTS + ("Y", "YN")]
    assert order == sorted(order)
    assert "#" not in text.split("module ecl_mux2", 1)[1]          # no delays


# ------------------------------------------------------------------ the function

def test_reference_covers_each_stated_case():
    kinds = {}
    for s, out in zip(STEPS, reference()):
        d0, d0n, d1, d1n, sel, seln = s
        sel_ok = (sel, seln) in PAIR
        picked = (d1, d1n) if sel == "1" else (d0, d0n)
        other = (d0, d0n) if sel == "1" else (d1, d1n)
        if not sel_ok:
            kinds.setdefault("x: select legs equal or x/z", set()).add(out)
        elif picked not in PAIR:
            kinds.setdefault("x: selected pair equal or x/z", set()).add(out)
        elif other not in PAIR:
            kinds.setdefault(f"value with the unselected pair garbled, S={sel}", set()).add(out)
        else:
            kinds.setdefault(f"value, S={sel}", set()).add(out)
    assert kinds == {"x: select legs equal or x/z": {"xx"}, "x: selected pair equal or x/z": {"xx"},
                     "value with the unselected pair garbled, S=1": {"10", "01"},
                     "value with the unselected pair garbled, S=0": {"10", "01"},
                     "value, S=1": {"10", "01"}, "value, S=0": {"10", "01"}}
    assert function("0", "1", "1", "0", "1", "0") == "10" and function("0", "1", "1", "0", "0", "1") == "01"
    assert len(STEPS) == 4 ** 6 and len(set(STEPS)) == len(STEPS)


def test_model_follows_the_stated_function(tmp_path):
    got = RUNNER.run(MODEL, tmp_path)
    want = reference()
    bad = [("".join(s), g, w) for s, g, w in zip(STEPS, got, want) if g != w]
    assert not bad, (len(bad), bad[:20])


def test_the_selected_input_only(tmp_path):
    """Where the select carries a value: Y is the selected input's value,
    whatever the other pair does, in both senses of S."""
    got = dict(zip(STEPS, RUNNER.run(MODEL, tmp_path)))
    for s, out in got.items():
        d0, d0n, d1, d1n, sel, seln = s
        if (sel, seln) == ("1", "0") and (d1, d1n) in PAIR:
            assert out == d1 + d1n, s
        if (sel, seln) == ("0", "1") and (d0, d0n) in PAIR:
            assert out == d0 + d0n, s


def test_missing_garbled_or_short_is_an_error(tmp_path):
    verilog_model.check_errors(RUNNER, MODEL, tmp_path, reference())
