"""Each LEF pin's DIRECTION and USE against the cell's template rails,
Verilog model and schematic (etile.pins), and the sign-off step lef.pins.

Unit tests (no kit tool runs; the LEF views are read as text):
  - the shared case c-lef-direction (three committed LEF views, each with one
    pin's DIRECTION or USE changed): each is refused with lines naming the
    pin and what it should be; the fixture folder holds the case byte for
    byte;
  - every committed LEF view passes;
  - on every cell's committed LEF, each pin alone given each other
    DIRECTION and each other USE, or its DIRECTION or USE line removed:
    refused, and every line of the refusal names that pin alone (the other
    pins pass);
  - a pin removed or added; a rail's PORT cut short of the cell's width; a
    signal pin's PORT over the full width; VCC's and VEE's rectangles
    exchanged: each refused naming the pin;
  - the terms of the verdict, each failing alone, on small cells written
    here: the model alone, the schematic alone, a role the schematic does
    not decide; the schematic's rule on each kind of terminal;
  - the Verilog port-list reader against Yosys (read_verilog, proc,
    write_json) on every committed model, and its errors;
  - bad input: a missing or garbled LEF, a missing model of a logic cell, a
    missing schematic, a garbled row of the specification's section cells:
    an error naming it (exit 2 from the command line); a garbled model stops
    a build in its preflight, before anything runs.

Flow tests (the test run's shared builds): the deliberate bugs of
tests/cases/pins/ (each applied to a copy, never the product) through the
sign-off's own LEF steps (flow.lef_steps) and `make lef`'s writer
(flow.regenerate_lef): a cell source's LEF directions wrong in a copy whose
committed LEF was regenerated from it (the input of issue 23: lef.check and
lef.equal pass, lef.pins fails naming the pins, `make lef` leaves the
committed view alone); the template's rail table wrong in a copy of
etile/ (the writer and the check then share the wrong table; the LEF's
geometry still refuses it); a comment-only control through the same path
passes.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from etile import REPO, EtileError, ReportError, cell as cellmod, flow, lef, pins, shared, spec
from etile.cli import run as cli_run
import verilog_model
from copies import check_fixture_is_shared_case, patched_etile

FIX = REPO / "tests" / "fixtures" / "c-lef-direction"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-lef-direction"
PATCHES = REPO / "tests" / "cases" / "pins"
CELLS = flow.built_cells()
DIRS = sorted(lef.LEF_DIRECTIONS)
USES = sorted(lef.LEF_USES)


def committed(name: str) -> Path:
    return REPO / "cells" / name / f"{name}.lef"


def judge_text(text: str, name: str, tmp_path: Path, root: Path | None = None) -> list[str]:
    f = tmp_path / f"{name}.lef"
    f.write_text(text)
    return pins.problems(lef.parse(f)[name], name, root)


def pin_block(text: str, pin: str) -> re.Match:
    m = re.search(rf"^  PIN {re.escape(pin)}\n(.*?)^  END {re.escape(pin)}\n", text, re.M | re.S)
    assert m, f"no PIN {pin}"
    return m


def edit_pin(text: str, pin: str, old: str, new: str) -> str:
    m = pin_block(text, pin)
    block = m.group(0)
    assert block.count(old) == 1, (pin, old)
    return text[:m.start()] + block.replace(old, new) + text[m.end():]


def only_pin(probs: list[str], pin: str) -> bool:
    return bool(probs) and all(p.startswith(f"pin {pin}:") or p.startswith(f"pin {pin} ") for p in probs)


# ------------------------------------------------------------------ the shared case

def test_fixture_is_the_shared_case_byte_for_byte():
    check_fixture_is_shared_case(FIX, SHARED_CASE)


CASE = {
    "ecl_mux2.outputs_as_input.lef": [
        "pin Y: DIRECTION INPUT; the schematic ecl_mux2.spice makes it OUTPUT (driven by Q1P emitter, Q2P collector)",
        "pin Y: DIRECTION INPUT; the model ecl_mux2.v declares it output",
        "pin YN: DIRECTION INPUT; the schematic ecl_mux2.spice makes it OUTPUT (driven by Q1N emitter, Q2N collector)",
        "pin YN: DIRECTION INPUT; the model ecl_mux2.v declares it output",
    ],
    "ecl_mux2.input_as_output.lef": [
        "pin S: DIRECTION OUTPUT; the schematic ecl_mux2.spice makes it INPUT (only QS base)",
        "pin S: DIRECTION OUTPUT; the model ecl_mux2.v declares it input",
    ],
    "ecl_buf.rail_as_signal.lef": ["pin VCC: USE SIGNAL; a rail of the template is USE POWER"],
}


@pytest.mark.parametrize("view", sorted(CASE))
def test_each_view_of_the_case_is_refused_naming_the_pin_and_what_it_should_be(view):
    name = view.split(".")[0]
    assert pins.problems(lef.parse(FIX / view)[name]) == CASE[view]
    # the view is the one committed at 8edd83e (the shared case c-pair-tracks
    # holds that commit's ecl_buf and ecl_mux2 views byte for byte) but for
    # the pin's lines
    base = REPO / "tests" / "fixtures" / "c-pair-tracks" / f"{name}.lef"
    diff = [(a, b) for a, b in zip(base.read_text().splitlines(), (FIX / view).read_text().splitlines())
            if a != b]
    assert len(diff) == (2 if "outputs" in view else 1), diff


def test_command_line_on_the_case_and_the_committed_views(capsys):
    for view, want in CASE.items():
        assert cli_run(pins.main, [str(FIX / view)], "etile.pins") == 1
        out = capsys.readouterr().out.splitlines()
        assert out == [f"{FIX / view}: {view.split('.')[0]}: {w}" for w in want]
    assert cli_run(pins.main, [str(committed(c)) for c in CELLS], "etile.pins") == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == len(CELLS) and all(o.endswith("agree with the cell's template rails, model and schematic")
                                          for o in out)


# ------------------------------------------------------------------ every cell, every pin

@pytest.mark.parametrize("name", CELLS)
def test_the_committed_view_passes(name):
    assert pins.problems(lef.parse(committed(name))[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_each_pin_alone_with_each_other_direction_or_use_is_refused_naming_it(name, tmp_path):
    text = committed(name).read_text()
    mac = lef.parse(committed(name))[name]
    cases = 0
    for pin, p in mac.pins.items():
        for d in DIRS:
            if d != p.direction:
                probs = judge_text(edit_pin(text, pin, f"DIRECTION {p.direction} ;", f"DIRECTION {d} ;"), name, tmp_path)
                assert only_pin(probs, pin) and any(f"DIRECTION {d}" in x for x in probs), (pin, d, probs)
                cases += 1
        for u in USES:
            if u != p.use:
                probs = judge_text(edit_pin(text, pin, f"USE {p.use} ;", f"USE {u} ;"), name, tmp_path)
                assert only_pin(probs, pin) and any(f"USE {u}" in x for x in probs), (pin, u, probs)
                cases += 1
        for line in (f"    DIRECTION {p.direction} ;\n", f"    USE {p.use} ;\n"):
            probs = judge_text(edit_pin(text, pin, line, ""), name, tmp_path)
            assert only_pin(probs, pin) and any("(none)" in x for x in probs), (pin, line, probs)
            cases += 1
    assert cases == len(mac.pins) * (len(DIRS) - 1 + len(USES) - 1 + 2)


@pytest.mark.parametrize("name", CELLS)
def test_a_pin_removed_is_refused_naming_it(name, tmp_path):
    text = committed(name).read_text()
    model = REPO / "cells" / name / f"{name}.v"
    for pin in lef.parse(committed(name))[name].pins:
        m = pin_block(text, pin)
        probs = judge_text(text[:m.start()] + text[m.end():], name, tmp_path)
        want = [f"schematic port {pin} of {name}.spice has no LEF pin"]
        if model.is_file() and pin in pins.model_directions(model, name):
            want.append(f"model port {pin} ({pins.model_directions(model, name)[pin]} in {name}.v) has no LEF pin")
        assert probs == want, (pin, probs)


def test_a_pin_added_is_refused_naming_it(tmp_path):
    text = committed("ecl_mux2").read_text()
    y = pin_block(text, "Y").group(0)
    extra = y.replace("PIN Y\n", "PIN Z\n").replace("END Y\n", "END Z\n")
    probs = judge_text(text.replace(y, y + extra), "ecl_mux2", tmp_path)
    assert probs == ["pin Z is not a port of the schematic ecl_mux2.spice", "pin Z is not a port of the model ecl_mux2.v"]


def test_a_rail_the_schematic_does_not_have_is_refused(tmp_path):
    # rpd_ef has no bias track: ecl_buf's VB pin added to its LEF
    vb = pin_block(committed("ecl_buf").read_text(), "VB").group(0)
    text = committed("rpd_ef").read_text()
    w = lef.parse(committed("rpd_ef"))["rpd_ef"].size[0]
    vb = re.sub(r"RECT 0\.000 (\S+) \S+ (\S+) ;", rf"RECT 0.000 \1 {w:.3f} \2 ;", vb)
    vt = pin_block(text, "VT").group(0)
    assert judge_text(text.replace(vt, vt + vb), "rpd_ef", tmp_path) == ["pin VB is not a port of the schematic rpd_ef.spice"]


def _rect(text: str, pin: str) -> str:
    return re.search(r"RECT [^;]*;", pin_block(text, pin).group(0)).group(0)


def test_a_rail_cut_short_of_the_cell_s_width_is_refused(tmp_path):
    text = committed("ecl_buf").read_text()
    r = _rect(text, "VT")
    x1, y1, x2, y2 = (float(v) for v in r[5:-2].split())
    cut = edit_pin(text, "VT", r, f"RECT {x1:.3f} {y1:.3f} {x2 - 0.48:.3f} {y2:.3f} ;")
    assert judge_text(cut, "ecl_buf", tmp_path) == [
        f"pin VT: a rail of the template, but no PORT rectangle spans the cell's width 0 .. {x2:.3f}"]


def test_a_signal_pin_over_the_full_width_is_refused(tmp_path):
    text = committed("ecl_buf").read_text()
    w = lef.parse(committed("ecl_buf"))["ecl_buf"].size[0]
    r = _rect(text, "Y")
    y1, y2 = (float(v) for v in r[5:-2].split()[1::2])
    wide = edit_pin(text, "Y", r, f"RECT 0.000 {y1:.3f} {w:.3f} {y2:.3f} ;")
    probs = judge_text(wide, "ecl_buf", tmp_path)
    assert only_pin(probs, "Y") and probs[0].startswith("pin Y spans the cell's full width"), probs
    # and, judged as the rail it looks like, its USE SIGNAL is refused too
    assert "pin Y: USE SIGNAL; a rail or track over the full width is USE POWER" in probs


def test_vcc_and_vee_rectangles_exchanged_are_refused_by_the_geometry(tmp_path):
    text = committed("ecl_buf").read_text()
    rc, re_ = _rect(text, "VCC"), _rect(text, "VEE")
    swapped = edit_pin(edit_pin(text, "VCC", rc, re_), "VEE", re_, rc)
    probs = judge_text(swapped, "ecl_buf", tmp_path)
    assert probs == [
        "pin VCC: the template makes it USE POWER, but its full-width PORT rectangle holds the bottom edge y = 0 "
        "(USE GROUND)",
        "pin VEE: the template makes it USE GROUND, but its full-width PORT rectangle does not hold the bottom edge "
        "y = 0 (USE POWER)"]


def test_a_rail_with_another_direction_is_refused(tmp_path):
    text = committed("bias_mirror").read_text()
    probs = judge_text(edit_pin(text, "VB", "DIRECTION INOUT ;", "DIRECTION OUTPUT ;"), "bias_mirror", tmp_path)
    assert probs == ["pin VB: DIRECTION OUTPUT; a rail of the template is DIRECTION INOUT"]


# ------------------------------------------------------------------ each term alone, on small cells

TOY_SCH = """* toy: a follower (a small cell written by tests/test_pins.py)
.subckt toy A Y VCC VT VEE SUB
Q1 VCC A Y SUB npn13G2 le=0.9u we=0.07u Nx=1
R1 Y VT SUB rppd w=2u l=4u
RT1 VEE SUB ptap1 A=0.6084p P=3.12u
.ends toy
"""
TOY_V = "module toy (input wire A, output wire Y);\n  assign Y = A;\nendmodule\n"
W, H = 10.08, 20.16


def _toy(tmp_path: Path, sch: str = TOY_SCH, model: str | None = TOY_V, dirs=None) -> tuple[Path, lef.Macro]:
    """A cell folder toy/ (schematic, model) under tmp_path and its LEF MACRO as the writer would make it."""
    d = tmp_path / "cells" / "toy"
    d.mkdir(parents=True, exist_ok=True)
    (d / "toy.spice").write_text(sch)
    if model is not None:
        (d / "toy.v").write_text(model)
    dirs = dirs or {"A": "INPUT", "Y": "OUTPUT"}
    rails = {"VCC": (0, H - 1.2, W, H + 1.2), "VEE": (0, -1.2, W, 1.2), "VT": (0, 16.97, W, 17.47)}
    pins_ = {n: lef.Pin(n, dirs.get(n, "INOUT"), pins.RAILS.get(n, "SIGNAL"), [("Metal3" if n == "VT" else "TopMetal1", r)])
             for n, r in rails.items()}
    for n, x in (("A", 2.0), ("Y", 6.0)):
        pins_[n] = lef.Pin(n, dirs.get(n, "INOUT"), "SIGNAL", [("Metal2", (x, 4.0, x + 0.3, 8.0))])
    return tmp_path / "cells", lef.Macro("toy", (W, H), pins_, [])


def test_the_small_cell_passes(tmp_path):
    root, mac = _toy(tmp_path)
    assert spec.cell_kinds().get("toy") is None
    assert pins.problems(mac, root=root) == []
    # written and read back through the LEF text
    f = tmp_path / "toy.lef"
    f.write_text(lef.render(mac))
    assert pins.problems(lef.parse(f)["toy"], root=root) == []


def test_the_model_term_alone(tmp_path):
    root, mac = _toy(tmp_path, model=TOY_V.replace("output wire Y", "input wire Y"))
    assert pins.problems(mac, root=root) == [
        "pin Y: DIRECTION OUTPUT; the model toy.v declares it input",
        "pin Y: the model toy.v declares it input, but the schematic toy.spice makes it OUTPUT"]


def test_the_schematic_term_alone(tmp_path):
    # Y on Q1's base and A on its emitter: the schematic makes A the output
    root, mac = _toy(tmp_path, sch=TOY_SCH.replace("Q1 VCC A Y SUB", "Q1 VCC Y A SUB"))
    assert pins.problems(mac, root=root) == [
        "pin A: DIRECTION INPUT; the schematic toy.spice makes it OUTPUT (driven by Q1 emitter)",
        "pin A: the model toy.v declares it input, but the schematic toy.spice makes it OUTPUT",
        "pin Y: DIRECTION OUTPUT; the schematic toy.spice makes it INPUT (only Q1 base and R1 (res terminal 1))",
        "pin Y: the model toy.v declares it output, but the schematic toy.spice makes it INPUT"]


def test_without_a_model_the_schematic_judges(tmp_path):
    root, mac = _toy(tmp_path, model=None)
    assert pins.problems(mac, root=root) == []
    root, mac = _toy(tmp_path / "b", model=None, dirs={"A": "OUTPUT", "Y": "INPUT"})
    assert pins.problems(mac, root=root) == [
        "pin A: DIRECTION OUTPUT; the schematic toy.spice makes it INPUT (only Q1 base)",
        "pin Y: DIRECTION INPUT; the schematic toy.spice makes it OUTPUT (driven by Q1 emitter)"]


def test_a_role_the_schematic_does_not_decide_is_a_problem(tmp_path):
    # A on a resistor alone: neither driven nor only loading
    sch = TOY_SCH.replace("Q1 VCC A Y SUB", "Q1 VCC VT Y SUB").replace(".ends", "RA A VT SUB rppd w=2u l=4u\n.ends")
    root, mac = _toy(tmp_path, sch=sch)
    assert pins.problems(mac, root=root) == [
        "pin A: the schematic toy.spice does not decide its direction (on RA (res terminal 1)); "
        "LEF says DIRECTION INPUT, USE SIGNAL"]


@pytest.mark.parametrize("lines, role", [
    (["Q1 VCC P E SUB npn13G2"], "INPUT"),                 # base
    (["Q1 VCC B P SUB npn13G2"], "OUTPUT"),                # emitter
    (["Q1 P B VEE SUB npn13G2"], "OUTPUT"),                # collector
    (["Q1 P P E SUB npn13G2"], "INPUT"),                   # diode-connected: the anode
    (["Q1 A A P SUB npn13G2"], "OUTPUT"),                  # diode-connected: the cathode
    (["Q1 VCC P E SUB npn13G2", "Q2 VCC B P SUB npn13G2"], "OUTPUT"),   # a base and an emitter
    (["R1 P VT SUB rppd w=2u l=4u"], None),                # a resistor alone
    (["R1 A VT SUB rppd w=2u l=4u"], None),                # no device
])
def test_the_schematic_rule_on_each_kind_of_terminal(lines, role):
    text = ".subckt c P VCC VT VEE SUB\n" + "\n".join(lines) + "\n.ends c\n"
    sub = next(iter(pins.netlist.parse(text).values()))
    assert pins.schematic_role(sub, "P")[0] == role


# ------------------------------------------------------------------ the Verilog port-list reader

@pytest.mark.parametrize("name", [c for c in CELLS if (REPO / "cells" / c / f"{c}.v").is_file()])
def test_the_model_reader_agrees_with_yosys(name, tmp_path):
    model = REPO / "cells" / name / f"{name}.v"
    got = pins.model_directions(model, name)
    assert got == verilog_model.yosys_port_directions(model, name, tmp_path)
    assert set(got.values()) == {"INPUT", "OUTPUT"}


def test_every_logic_cell_of_the_specification_that_is_built_has_a_model():
    for name in CELLS:
        if spec.cell_kinds().get(name) in spec.LOGIC_KINDS:
            assert (REPO / "cells" / name / f"{name}.v").is_file(), name


@pytest.mark.parametrize("text, error", [
    ("module m (input wire A, B, output Y);\nendmodule\n", None),
    ("module m (A, Y);\n input A; output Y;\nendmodule\n", "has no direction in the port list"),
    ("module m (input wire [1:0] A, output Y);\nendmodule\n", "is a vector"),
    ("module m (input wire A, output Y, input Y);\nendmodule\n", "declared twice"),
    ("module m (input wire A+, output Y);\nendmodule\n", "not understood"),
    ("module other (input wire A);\nendmodule\n", "no module m with a port list"),
])
def test_the_model_reader_on_each_form(tmp_path, text, error):
    f = tmp_path / "m.v"
    f.write_text(text)
    if error is None:
        assert pins.model_directions(f, "m") == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}
    else:
        with pytest.raises(ReportError, match=re.escape(error)):
            pins.model_directions(f, "m")


# ------------------------------------------------------------------ bad input

def _cells_copy(tmp_path: Path) -> Path:
    root = tmp_path / "cells"
    shutil.copytree(REPO / "cells", root, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def test_a_garbled_cells_section_of_the_specification_is_an_error_naming_it(tmp_path, monkeypatch):
    import yaml
    data = spec.load()
    data = {**data, "cells": {**data["cells"], "central": [*data["cells"]["central"], {"kind": "logic"}]}}
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(data))
    monkeypatch.setenv("ETILE_SPEC", str(f))
    with pytest.raises(EtileError, match=r"cells\.central holds \{'kind': 'logic'\}, not a cell row"):
        pins.problems(lef.parse(committed("ecl_mux2"))["ecl_mux2"])


def test_a_logic_cell_without_its_model_is_an_error_naming_it(tmp_path):
    root = _cells_copy(tmp_path)
    (root / "ecl_mux2" / "ecl_mux2.v").unlink()
    with pytest.raises(ReportError, match=r"Verilog model missing: .*ecl_mux2\.v .*as logic"):
        pins.problems(lef.parse(committed("ecl_mux2"))["ecl_mux2"], root=root)


def test_a_missing_schematic_is_an_error_naming_it(tmp_path):
    root = _cells_copy(tmp_path)
    (root / "rpd_ef" / "rpd_ef.spice").unlink()
    with pytest.raises(ReportError, match=r"hand-written schematic missing: .*rpd_ef\.spice"):
        pins.problems(lef.parse(committed("rpd_ef"))["rpd_ef"], root=root)


@pytest.mark.parametrize("how, error", [
    ("missing", "LEF not found"),
    ("truncated", "LEF is truncated"),
    ("direction garbled", "LEF line not understood: '    DIRECTION OUTPTU ;'"),
    ("direction twice", "LEF line not understood: '    DIRECTION OUTPUT ;'"),
    ("tristate", "LEF line not understood: '    DIRECTION OUTPUT TRISTATE ;'"),
    ("use garbled", "LEF line not understood: '    USE SIGNL ;'"),
])
def test_a_garbled_lef_is_an_error_naming_it(tmp_path, capsys, how, error):
    text = committed("ecl_mux2").read_text()
    f = tmp_path / "ecl_mux2.lef"
    if how == "truncated":
        f.write_text(text[: text.rindex("\n", 0, len(text) // 2) + 1])   # whole lines: a LEF left unfinished
    elif how == "direction garbled":
        f.write_text(edit_pin(text, "Y", "DIRECTION OUTPUT ;", "DIRECTION OUTPTU ;"))
    elif how == "direction twice":
        f.write_text(edit_pin(text, "Y", "DIRECTION OUTPUT ;\n", "DIRECTION OUTPUT ;\n    DIRECTION OUTPUT ;\n"))
    elif how == "tristate":
        f.write_text(edit_pin(text, "Y", "DIRECTION OUTPUT ;", "DIRECTION OUTPUT TRISTATE ;"))
    elif how == "use garbled":
        f.write_text(edit_pin(text, "Y", "USE SIGNAL ;", "USE SIGNL ;"))
    with pytest.raises(ReportError, match=re.escape(error)):
        pins.check_file(f)
    assert cli_run(pins.main, [str(f)], "etile.pins") == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and error in err[0], err


def test_a_macro_with_no_cell_folder_is_an_error_naming_it(tmp_path, capsys):
    f = tmp_path / "nocell.lef"
    f.write_text(committed("rpd_ef").read_text().replace("rpd_ef", "nocell"))
    assert cli_run(pins.main, [str(f)], "etile.pins") == 2
    err = capsys.readouterr().err
    assert "hand-written schematic missing" in err and "nocell.spice" in err, err


def test_command_line_without_arguments_is_exit_2(capsys):
    assert pins.main([]) == 2
    assert "usage" in capsys.readouterr().err


def test_the_command_line_runs_as_a_module():
    r = subprocess.run([sys.executable, "-m", "etile.pins", str(FIX / "ecl_mux2.input_as_output.lef")], cwd=REPO,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 1 and "pin S: DIRECTION OUTPUT" in r.stdout, r.stdout + r.stderr


# ------------------------------------------------------------------ deliberate bugs in a copy (flow)

# each cell-source patch: the cell, and the pins its refusal must name
SOURCE_BUGS = {
    "ecl_mux2.outputs_as_input.patch": ("ecl_mux2", ["Y", "YN"]),
    "ecl_mux2.input_as_output.patch": ("ecl_mux2", ["S"]),
    "rpd_ef.output_as_input.patch": ("rpd_ef", ["OUT"]),
    "ecl_dlatch.clock_left_out.patch": ("ecl_dlatch", ["CLK"]),
}
CONTROL = "control.ecl_mux2.comment_only.patch"
# each etile/template.py patch: the pin its refusal must name, on ecl_buf's build
TEMPLATE_BUGS = {
    "template.vt_left_out.patch": "VT",
    "template.vee_as_power.patch": "VEE",
}


def test_the_patches_are_marked_as_deliberate_bugs_or_the_control():
    names = sorted(p.name for p in PATCHES.glob("*.patch"))
    assert names == sorted([*SOURCE_BUGS, *TEMPLATE_BUGS, CONTROL])
    for n in [*SOURCE_BUGS, *TEMPLATE_BUGS]:
        assert (PATCHES / n).read_text().startswith("# DELIBERATE TEST BUG"), n
    assert (PATCHES / CONTROL).read_text().startswith("# TEST CONTROL, not a bug")


@pytest.mark.flow
@pytest.mark.parametrize("patch", [*SOURCE_BUGS, CONTROL])
def test_a_source_s_wrong_directions_fail_the_sign_off_s_lef_pins_step(tmp_path, monkeypatch, patch):
    """The input of issue 23: the copy's source and its committed LEF agree
    (the LEF regenerated from the copy), so lef.check and lef.equal pass;
    lef.pins must fail naming the pins, and `make lef`'s writer must leave
    the committed view as it was."""
    name, wrong = SOURCE_BUGS.get(patch, ("ecl_mux2", []))
    b = shared.built(name)
    root = flow.patched_copy(name, PATCHES / patch, tmp_path / "copy")
    mod = cellmod.load_cell(name, root)
    view = root / name / f"{name}.lef"
    before = view.read_bytes()
    assert before == committed(name).read_bytes()
    lef.write(b["gds"], b["top"], view, mod.PIN_DIRECTIONS)             # the copy's committed LEF, regenerated
    monkeypatch.setenv("ETILE_CELLS", str(root))
    _, steps = flow.lef_steps(name, mod, Path(b["gds"]), b["top"], tmp_path / "run")
    got = {s.name: s for s in steps}
    assert list(got) == ["lef.check", "lef.pins", "lef.stripes", "lef.equal"]
    assert got["lef.check"].ok and got["lef.equal"].ok, (got["lef.check"].detail, got["lef.equal"].detail)
    assert got["lef.stripes"].ok, got["lef.stripes"].detail          # the bugs move no pin
    view.write_bytes(before)
    (tmp_path / "lef").mkdir()
    out, probs = flow.regenerate_lef(name, mod, Path(b["gds"]), b["top"], tmp_path / "lef")
    if wrong:
        assert not got["lef.pins"].ok
        named = sorted({m for p in got["lef.pins"].detail.split("; ") for m in re.findall(r"^pin (\S+?):", p)})
        assert named == sorted(wrong), got["lef.pins"].detail
        assert probs and sorted({re.match(r"pin (\S+?):", p).group(1) for p in probs}) == sorted(wrong), probs
        assert out != view and view.read_bytes() == before
    else:
        assert got["lef.pins"].ok, got["lef.pins"].detail
        assert probs == [] and out == view and view.read_bytes() == before


@pytest.mark.flow
@pytest.mark.parametrize("patch", sorted(TEMPLATE_BUGS))
def test_a_wrong_rail_table_in_the_writer_and_the_check_is_refused_by_the_geometry(tmp_path, patch):
    """The copy's LEF writer and the copy's check read the same wrong table;
    the LEF written from ecl_buf's build is refused, naming the rail."""
    b = shared.built("ecl_buf")
    root = patched_etile(PATCHES / patch, tmp_path / "copy", "template.py")
    out = tmp_path / "ecl_buf.lef"
    script = (
        "import sys; from pathlib import Path; from etile import lef, pins, template\n"
        f"assert Path(template.__file__).resolve().parent == Path({str(root / 'etile')!r}).resolve()\n"
        f"f = lef.write(Path({str(b['gds'])!r}), {b['top']!r}, Path({str(out)!r}), {{'A': 'INPUT', 'AN': 'INPUT', "
        "'Y': 'OUTPUT', 'YN': 'OUTPUT'})\n"
        "print('\\n'.join(pins.problems(lef.parse(f)['ecl_buf'], 'ecl_buf')))\n")
    env = {"PYTHONPATH": str(root), "PATH": "/usr/bin:/bin", "ETILE_CELLS": str(REPO / "cells"),
           "ETILE_SPEC": str(spec.spec_path())}
    r = subprocess.run([sys.executable, "-c", script], cwd=root, env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    probs = r.stdout.splitlines()
    rail = TEMPLATE_BUGS[patch]
    assert only_pin(probs, rail), probs
    assert "USE" in out.read_text() and lef.parse(out)["ecl_buf"].pins[rail].use != pins.RAILS[rail]


def test_a_garbled_model_stops_the_build_before_anything_runs(tmp_path, monkeypatch):
    root = _cells_copy(tmp_path)
    v = root / "ecl_mux2" / "ecl_mux2.v"
    v.write_text(v.read_text().replace("output wire Y,", "output wire [1:0] Y,"))
    monkeypatch.setenv("ETILE_CELLS", str(root))
    with pytest.raises(ReportError, match=r"ecl_mux2\.v: port Y of ecl_mux2 is a vector"):
        flow.preflight(["ecl_mux2"], sim_runs=False)
