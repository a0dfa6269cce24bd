"""Bad input through the command lines: one line naming what is wrong and
where, exit status 2, no traceback, no run folder and no half-written file.

Each case runs `python -m etile ...` (or etile.sim, etile.study, etile.sweep)
in a fresh process with HOME and the build folder in a temporary folder.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from etile import REPO, spec


def _env(tmp_path, **extra):
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home"), "ETILE_BUILD": str(tmp_path / "build"),
           "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    if os.environ.get("PYTHON_EXE"):
        env["PYTHON_EXE"] = os.environ["PYTHON_EXE"]
    env.update({k: str(v) for k, v in extra.items()})
    return env


def _run(tmp_path, args, module="etile", **extra):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=REPO, env=_env(tmp_path, **extra),
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


def _one_line(r, tmp_path, *words):
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == 2, (r.returncode, r.stdout[-2000:], r.stderr[-2000:])
    assert "Traceback" not in r.stderr and len(lines) == 1, r.stderr
    for w in words:
        assert w in lines[0], (w, lines[0])
    assert not (tmp_path / "build").exists(), "a run folder was made for bad input"


def _spec_copy(tmp_path, edit):
    data = yaml.safe_load(spec.spec_path().read_text())
    edit(data)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    return p


def _cells_copy(tmp_path, cell, edit):
    root = tmp_path / "cells"
    shutil.copytree(REPO / "cells", root)
    sch = root / cell / f"{cell}.spice"
    sch.write_text(edit(sch.read_text()))
    return root


def test_nokit(tmp_path):
    name = spec.load()["process"]["wrong_kit_test_name"]
    _one_line(_run(tmp_path, ["--kit", name, "build", "fpd_ef"]), tmp_path, name)


def test_nonexistent_cell(tmp_path):
    _one_line(_run(tmp_path, ["build", "nonexistent_cell"]), tmp_path, "nonexistent_cell")


def test_missing_magic_tech(tmp_path):
    p = _spec_copy(tmp_path, lambda d: d["process"].update(magic_tech="libs.tech/magic/no-such.tech"))
    _one_line(_run(tmp_path, ["build", "fpd_ef"], ETILE_SPEC=p), tmp_path, "no-such.tech")


def test_missing_and_garbled_specification(tmp_path):
    _one_line(_run(tmp_path, ["build", "fpd_ef"], ETILE_SPEC=tmp_path / "none.yaml"), tmp_path,
              "specification not found", "none.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("title: x\nlimits: {\n")
    _one_line(_run(tmp_path, ["build", "fpd_ef"], ETILE_SPEC=bad), tmp_path, "bad.yaml")


@pytest.mark.parametrize("missing", ["ngspice", "magic", "patch"])
def test_tool_off_path_is_found_before_any_step(tmp_path, missing):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in ("magic", "netgen", "klayout", "ngspice", "patch", "git"):
        w = shutil.which(t)
        if w and t != missing:
            (bin_ / t).symlink_to(w)
    r = _run(tmp_path, ["build", "fpd_ef"], PATH=bin_)
    _one_line(r, tmp_path, missing)


# (case, edit of fpd_ef.spice, words the one line must hold)
SCHEMATICS = [
    ("cut_in_the_R1_line", lambda t: t[: t.index("R1 VCC Y") + len("R1 VCC Y")], ["fpd_ef.spice", "no .ends"]),
    ("no_subckt", lambda t: t.replace(".subckt fpd_ef", "* .subckt fpd_ef"), ["fpd_ef.spice", ".subckt fpd_ef"]),
    ("unknown_port", lambda t: t.replace(".subckt fpd_ef X OUT", ".subckt fpd_ef X OUTX"),
     ["fpd_ef.spice:", "unknown ['OUTX']", "missing ['OUT']"]),
    ("device_without_nx", lambda t: t.replace("Q2 OUT NB VT SUB npn13G2 le=0.9u we=0.07u Nx=2",
                                              "Q2 OUT NB VT SUB npn13G2 le=0.9u we=0.07u"),
     ["fpd_ef.spice:", "Q2", "no nx"]),
    ("device_line_short", lambda t: t.replace("R2 NB VT SUB rppd w=1u l=15.2u", "R2 NB VT rppd w=1u l=15.2u"),
     ["fpd_ef.spice:", "R2"]),
]


@pytest.mark.parametrize("case, edit, words", SCHEMATICS, ids=[c[0] for c in SCHEMATICS])
def test_garbled_schematic_is_named_with_its_line(tmp_path, case, edit, words):
    root = _cells_copy(tmp_path, "fpd_ef", edit)
    r = _run(tmp_path, ["build", "fpd_ef"], ETILE_CELLS=root)
    _one_line(r, tmp_path, *words)
    if case != "no_subckt":
        import re
        assert re.search(r"fpd_ef\.spice:\d+", r.stderr), r.stderr


def test_garbled_netlist_through_the_sim_command_line(tmp_path):
    bad = tmp_path / "garbled.spice"
    bad.write_text(".subckt fpd_ef X OUT VCC VT VEE SUB\nQ1 Y X OUT npn13G2 Nx=2\n.ends\n")
    r = _run(tmp_path, ["fpd_ef", str(bad)], module="etile.sim")
    _one_line(r, tmp_path, "garbled.spice", "Q1")


@pytest.mark.parametrize("module", ["etile.study", "etile.sweep"])
def test_study_and_sweep_refuse_a_missing_specification(tmp_path, module):
    r = _run(tmp_path, [], module=module, ETILE_SPEC=tmp_path / "none.yaml")
    _one_line(r, tmp_path, module, "none.yaml")
