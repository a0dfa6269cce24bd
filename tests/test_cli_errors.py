"""Bad input through the command lines: one line naming what is wrong and
where, exit status 2, no traceback, no run folder and no half-written file.

Each case runs `python -m etile ...` (or etile.sim, etile.study, etile.sweep,
etile.stream) in a fresh process with HOME and the build folder in a temporary
folder. Also here: Ctrl-C (one line, exit 130, the next run works), a Python
error in a cell's own source or bench (its file and line), and `make` running
pip only when pyproject.toml changed.
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

from etile import REPO, EtileError, spec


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


# ---------------------------------------------------------------- Ctrl-C

def _group_left(pgid: int) -> list[str]:
    """The processes of process group pgid still running (not zombies), from /proc."""
    left = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        head, rest = stat[: stat.rindex(")") + 1], stat[stat.rindex(")") + 2:].split()
        if int(rest[2]) == pgid and rest[0] != "Z":
            left.append(head)
    return left


def _interrupted(tmp_path, marker: str, to_group: bool = True, polls: int = 1500) -> None:
    """`python -m etile build fpd_ef` in a process group of its own (as a shell
    runs `make fpd_ef`: the tools it starts are in that group too); once the
    build folder holds `marker` (a glob), SIGINT to the whole group, as Ctrl-C
    sends it (to_group), or to the Python process alone, as `kill -INT` does
    (it must pass it on to its tools). It must end with one line and exit 130,
    leave no process of the group running, and write no report."""
    views = tmp_path / "views"
    p = subprocess.Popen([sys.executable, "-m", "etile", "build", "--views", str(views), "fpd_ef"], cwd=REPO,
                         env=_env(tmp_path), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, process_group=0)
    try:
        for _ in range(polls):
            if p.poll() is not None or list((tmp_path / "build").glob(marker)):
                break
            time.sleep(0.1)
        assert p.poll() is None, (marker, p.returncode, p.stderr.read()[-2000:])
        assert list((tmp_path / "build").glob(marker)), f"{marker} did not appear in {polls} polls"
        (os.killpg if to_group else os.kill)(p.pid, signal.SIGINT)
        t0 = time.monotonic()
        _, err = p.communicate(timeout=120)
        took = time.monotonic() - t0
    finally:
        if p.poll() is None:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
    lines = [ln for ln in err.splitlines() if ln.strip()]
    assert p.returncode == 130, (p.returncode, err[-2000:])
    assert "Traceback" not in err and lines == ["etile: interrupted"], err
    # the tools stopped: the run did not wait for them to finish (with the pass-on
    # of etile.cli disabled, the first run below exited 19.5 s after a SIGINT to
    # the Python process alone, its DRC and LVS run to their end; 2026-12-18)
    assert took < 10, f"{took:.1f} s from SIGINT to exit"
    for _ in range(50):
        left = _group_left(p.pid)
        if not left:
            break
        time.sleep(0.2)
    assert not left, f"still running after the interrupted build: {left}"
    assert not (views / "fpd_ef.report.md").exists()


def test_ctrl_c_is_one_line_exit_130_and_the_next_run_works(tmp_path):
    # first: while the DRC and LVS threads of flow.sign_off's pool run their
    # tools, SIGINT to the Python process alone (etile.cli passes it on)
    _interrupted(tmp_path, "main-fpd_ef/drc_fpd_ef", to_group=False)
    first = {p.name for p in (tmp_path / "build" / "main-fpd_ef").iterdir()}
    assert not list((tmp_path / "build").glob("main-fpd_ef-pex-*")), "the first run got past the DRC and LVS"
    # second, over the first's leftovers in the same build folder: it passes the
    # point where the first stopped (DRC, both LVS, extraction in main-fpd_ef/)
    # and is stopped in turn, by Ctrl-C, once ngspice runs on the extracted netlist
    _interrupted(tmp_path, "main-fpd_ef-pex-*/*.cir")
    second = {p.name for p in (tmp_path / "build" / "main-fpd_ef").iterdir()}
    assert {"lvs", "fpd_ef_pex.spice", "fpd_ef.gds"} <= second and first <= second | {"tmp"}


def test_no_tool_starts_after_an_interrupt():
    """etile.cli's SIGINT handler sets etile.kit.STOPPED; from then on every
    tool's environment is refused, so no thread of a pool starts its next tool."""
    from etile import kit
    assert not kit.STOPPED.is_set()
    kit.env()
    kit.STOPPED.set()
    try:
        with pytest.raises(EtileError, match="interrupted: no tool is started"):
            kit.env()
    finally:
        kit.STOPPED.clear()
    kit.env()


def test_interrupt_in_process_is_one_line_and_130(capsys):
    from etile import cli

    def main(argv):
        raise KeyboardInterrupt
    before = signal.getsignal(signal.SIGINT)
    try:
        assert cli.run(main, [], "etile") == 130
    finally:
        signal.signal(signal.SIGINT, before)
    assert capsys.readouterr().err.splitlines() == ["etile: interrupted"]


# ------------------------------------------------- schematic: a model not of the kit

def test_unknown_device_model_is_named_with_its_line(tmp_path):
    text = (REPO / "cells" / "fpd_ef" / "fpd_ef.spice").read_text()
    n = next(i for i, ln in enumerate(text.splitlines(), 1) if ln.startswith("Q1 "))
    root = _cells_copy(tmp_path, "fpd_ef", lambda t: t.replace("Q1 Y X OUT SUB npn13G2", "Q1 Y X OUT SUB npn99G9"))
    r = _run(tmp_path, ["build", "fpd_ef"], ETILE_CELLS=root)
    _one_line(r, tmp_path, "fpd_ef.spice", f"model npn99G9 on line {n} is not a device of the kit")


def test_the_kit_devices_are_the_specifications(tmp_path):
    # the same schematic, a specification whose process.devices lacks rppd: R2's line is refused
    text = (REPO / "cells" / "fpd_ef" / "fpd_ef.spice").read_text()
    n = next(i for i, ln in enumerate(text.splitlines(), 1) if ln.startswith("R2 ") and " rppd " in ln)
    p = _spec_copy(tmp_path, lambda d: d["process"]["devices"].update(
        resistors=[x for x in d["process"]["devices"]["resistors"] if x != "rppd"]))
    r = _run(tmp_path, ["build", "fpd_ef"], ETILE_SPEC=p)
    _one_line(r, tmp_path, "fpd_ef.spice", f"model rppd on line {n} is not a device of the kit")


# ----------------------------------------------- the stream of a cell with no logic

def test_stream_of_a_cell_without_logic(tmp_path):
    r = _run(tmp_path, ["fpd_ef"], module="etile.stream")
    _one_line(r, tmp_path, "fpd_ef has no logic", "no_logic")
    assert "Verilog model" not in r.stderr.split("no logic", 1)[0]
    # the kind comes from the specification's section cells: called a logic
    # cell there, fpd_ef is refused for its missing Verilog model instead
    def to_logic(d):
        for group in d["cells"].values():
            for c in group:
                if c["id"] == "cell.fpd_ef":
                    c["kind"] = "logic"
    r = _run(tmp_path, ["fpd_ef"], module="etile.stream", ETILE_SPEC=_spec_copy(tmp_path, to_logic))
    _one_line(r, tmp_path, "Verilog model of fpd_ef", "fpd_ef.v")


# ------------------------------------------------------------ an empty cell folder

def test_empty_cell_folder(tmp_path):
    root = tmp_path / "cells"
    shutil.copytree(REPO / "cells", root)
    (root / "mycell").mkdir()
    _one_line(_run(tmp_path, ["build", "mycell"], ETILE_CELLS=root), tmp_path, "cells/mycell has no mycell.py")


# -------------------------------------------- a Python error in a cell's own code

def _plant(tmp_path, file: str, after: str, line: str):
    """A copy of the cells folder with `line` put after the first line of
    cells/fpd_ef/<file> that starts with `after` (indented as a body line);
    returns the copy's root, the planted file and its line number."""
    root = tmp_path / "cells"
    shutil.copytree(REPO / "cells", root)
    f = root / "fpd_ef" / file
    lines = f.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(after))
    lines.insert(i + 1, line)
    f.write_text("\n".join(lines) + "\n")
    return root, f, i + 2


# (case, file, after, planted line, the exception's type, a run folder is made)
PY_ERRORS = [
    ("source_syntax", "fpd_ef.py", "NAME = ", "if NAME\n    pass", "SyntaxError", False),
    ("bench_name_at_import", "fpd_ef_bench.py", "CELL = ", "BROKEN = undefined_name", "NameError", False),
    ("source_devices", "fpd_ef.py", "def devices(", "    1 / 0", "ZeroDivisionError", False),
    ("source_plan", "fpd_ef.py", "def plan(", "    1 / 0", "ZeroDivisionError", True),
]


@pytest.mark.parametrize("case, file, after, line, exc, folder", PY_ERRORS, ids=[c[0] for c in PY_ERRORS])
def test_python_error_in_a_cell_names_its_file_and_line(tmp_path, case, file, after, line, exc, folder):
    root, f, n = _plant(tmp_path, file, after, line)
    r = _run(tmp_path, ["build", "--views", str(tmp_path / "views"), "fpd_ef"], ETILE_CELLS=root)
    if folder:       # plan() runs once the devices are made in the run folder
        shutil.rmtree(tmp_path / "build")
    _one_line(r, tmp_path, f"{f}, line {n}: {exc}")
    assert "etile/" not in r.stderr, "a frame of the flow is named"


def test_python_error_in_a_bench_function_names_its_file_and_line(tmp_path):
    root, f, n = _plant(tmp_path, "fpd_ef_bench.py", "def input_levels(", "    1 / 0")
    r = _run(tmp_path, ["fpd_ef"], module="etile.sim", ETILE_CELLS=root)
    shutil.rmtree(tmp_path / "build", ignore_errors=True)       # the corner's run folder is made first
    _one_line(r, tmp_path, f"{f}, line {n}: ZeroDivisionError")


def test_python_error_in_the_flow_keeps_its_traceback():
    from etile import cli

    def main(argv):
        return {}["no key"]
    with pytest.raises(KeyError):
        cli.run(main, [])


# ----------------------------------------- a specification without a key the run reads

def test_missing_limit_is_found_before_any_run_folder(tmp_path):
    p = _spec_copy(tmp_path, lambda d: d["limits"].pop("vce_dc_max_v"))
    t0 = time.monotonic()
    r = _run(tmp_path, ["build", "rpd_ef"], ETILE_SPEC=p)
    _one_line(r, tmp_path, "limits.vce_dc_max_v", str(p))
    assert time.monotonic() - t0 < 20, "found late"
    p = _spec_copy(tmp_path, lambda d: d["limits"].update(vce_dc_max_v="high"))
    _one_line(_run(tmp_path, ["build", "rpd_ef"], ETILE_SPEC=p), tmp_path, "limits.vce_dc_max_v", "'high'")


# ------------------------------------------------ make: no pip once set up

def _make_n(tmp_path, target: str, stamp_age: float | None) -> str:
    """`make -n <target>` with VENV in tmp_path: its bin/python there, and its
    set-up stamp stamp_age seconds older than pyproject.toml (negative: newer),
    or none."""
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True, exist_ok=True)
    py = venv / "bin" / "python"
    py.write_text("")
    t = (REPO / "pyproject.toml").stat().st_mtime
    os.utime(py, (t - 100, t - 100))
    stamp = venv / ".etile-installed"
    if stamp_age is None:
        stamp.unlink(missing_ok=True)
    else:
        stamp.write_text("")
        os.utime(stamp, (t - stamp_age, t - stamp_age))
    r = subprocess.run(["make", "-n", f"VENV={venv}", target], cwd=REPO, capture_output=True, text=True,
                       timeout=60, env={"PATH": os.environ["PATH"], "HOME": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    return r.stdout


@pytest.mark.parametrize("target", ["unmet", "setup"])
def test_make_runs_pip_only_when_pyproject_changed(tmp_path, target):
    assert "pip install" not in _make_n(tmp_path, target, stamp_age=-10)        # set up, nothing changed
    assert "pip install" in _make_n(tmp_path, target, stamp_age=10)             # pyproject.toml is newer
    assert "pip install" in _make_n(tmp_path, target, stamp_age=None)           # a .venv never set up
