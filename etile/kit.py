"""The process kit and the tools: paths, environment, presence checks.

Every tool run goes through env() so that PDK names the kit we use (the
shell's PDK names another kit) and every ngspice run gets one thread.
"""
from __future__ import annotations

import os
import shutil
import tempfile
import threading
from pathlib import Path

from . import EtileError, KitError
from . import spec

TOOLS = ("magic", "netgen", "klayout", "ngspice")


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_name(name: str | None = None) -> str:
    """The kit to use: `name`, else ETILE_KIT (set by `python -m etile --kit`), else the specification's."""
    return name or os.environ.get("ETILE_KIT") or spec.load()["process"]["kit"]


def kit_root(name: str | None = None) -> Path:
    """The kit's folder; a kit that is not under PDK_ROOT (such as 'nokit') is an error."""
    name = kit_name(name)
    root = pdk_root() / name
    if not (root / "libs.tech").is_dir():
        raise KitError(f"process kit '{name}' not found under PDK_ROOT={pdk_root()}")
    return root


def kit_file(key: str, name: str | None = None) -> Path:
    """A kit file named in section process (magic_tech, drc, lvs_klayout, netgen_setup, io_lef)."""
    rel = spec.load()["process"][key]
    p = kit_root(name) / rel
    if not p.is_file():
        raise KitError(f"kit file missing: {p} (specification process.{key})")
    return p


def python_exe() -> str:
    """The Python that has the klayout module, for the kit's run_drc.py and run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(exe).exists():
        raise KitError(f"PYTHON_EXE {exe} not found (it must have the klayout module)")
    return exe


KLAYOUT_CRASH = "Crash log written to"   # what KLayout prints when it dies on a signal
CRASH_ATTEMPTS = 3                         # runs of one kit check, at most, when KLayout crashes


def klayout_crashed(text: str) -> bool:
    """True when a kit script's output shows that a KLayout process crashed
    (a segmentation fault: the deck wrote no verdict). A crash is never a pass."""
    return KLAYOUT_CRASH in text or "returned non-zero exit status 11" in text


def _private_tmp() -> str:
    """A fresh folder under build/tmp (removed by `make clean`)."""
    from .rundir import BUILD
    base = BUILD / "tmp"
    base.mkdir(parents=True, exist_ok=True)
    return tempfile.mkdtemp(prefix="t", dir=base)


# Set by etile.cli on Ctrl-C (SIGINT): from then on no tool starts. Every
# tool the flow runs takes its environment from env() below, so a thread of a
# pool (flow.sign_off's, the studies') that would start its next tool after
# the interrupt ends with an error instead of running it to its end.
STOPPED = threading.Event()


def env(name: str | None = None) -> dict[str, str]:
    """Environment for every kit tool: PDK set to our kit, one thread a run,
    and a temporary folder of its own: the kit's SG13_dev PCell library writes
    and then deletes fixed-name files (<module>_pre.py) in the temporary
    folder each time KLayout starts, so runs that share one race each other.
    After an interrupt (STOPPED) it refuses: no tool is started then."""
    if STOPPED.is_set():
        raise EtileError("interrupted: no tool is started after Ctrl-C")
    root = kit_root(name)
    e = dict(os.environ)
    e.update(
        PDK=root.name,
        PDK_ROOT=str(root.parent),
        KLAYOUT_PATH=str(root / "libs.tech" / "klayout"),
        OMP_NUM_THREADS="1",
        OPENBLAS_NUM_THREADS="1",
        TMPDIR=_private_tmp(),
    )
    e.setdefault("HOME", "/tmp")
    return e


def require_tools(tools=TOOLS) -> None:
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise KitError("tools missing from PATH: " + ", ".join(missing))
