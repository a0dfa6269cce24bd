"""Run folders (one per worker) and all-or-nothing file writes."""
from __future__ import annotations

import os
import shutil
import tempfile
from pathlib import Path

from . import REPO

BUILD = Path(os.environ.get("ETILE_BUILD", REPO / "build"))


def run_dir(name: str, fresh: bool = True) -> Path:
    """build/<name>[-<xdist worker>], emptied first when fresh."""
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    d = BUILD / (f"{name}-{worker}" if worker else name)
    if fresh and d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True, exist_ok=True)
    return d


def write_through(path: Path, write, suffix: str = "") -> Path:
    """Make path by write(temporary path) in the same folder, then rename it
    into place, so a failure leaves no half file (and no temporary one)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix="." + path.name + ".", suffix=suffix)
    os.close(fd)
    try:
        write(tmp)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def write_atomic(path: Path, text: str) -> Path:
    """Write text to path through a temporary file, so a failure leaves no half file."""
    return write_through(path, lambda tmp: Path(tmp).write_text(text))
