"""One build, one sign-off and one run of each planted fault per cell in a test run.

The tests of a run (every pytest-xdist worker of it) share one folder,
ETILE_SHARED, which tests/conftest.py makes on the run's controller before
the workers start. once(key, make) computes make(folder) at most once in
that folder: the first caller takes the key's lock (fcntl) and computes,
any other caller waits on the lock and reads the pickled result. A result
that could not be made is stored as its error, and every later caller gets
the same error: it is never computed again, nor read as a pass.

What is shared is read-only to its users: a test that damages or patches a
cell copies it first (etile.flow.patched_copy, drc.damage_spacing write new
files). Nothing here is used outside the tests (`make` builds in its own run
folders).
"""
from __future__ import annotations

import fcntl
import os
import pickle
import traceback
from pathlib import Path

from . import EtileError

ENV = "ETILE_SHARED"
_memo: dict[str, object] = {}


def folder() -> Path:
    d = os.environ.get(ENV)
    if not d:
        raise EtileError(f"{ENV} is not set: the shared builds exist only in a test run (tests/conftest.py sets it)")
    p = Path(d)
    p.mkdir(parents=True, exist_ok=True)
    return p


def once(key: str, make):
    """make(run_folder) computed once per test run for `key`; its result,
    pickled, for every caller."""
    if key in _memo:
        return _memo[key]
    base = folder()
    done, failed = base / f"{key}.pickle", base / f"{key}.error"
    with open(base / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if failed.is_file():
                raise EtileError(f"shared {key} could not be made in this test run: {failed.read_text()}")
            if done.is_file():
                try:
                    with open(done, "rb") as f:
                        result = pickle.load(f)
                except (pickle.UnpicklingError, EOFError, AttributeError, ImportError) as e:
                    raise EtileError(f"shared {key}: stored result {done} cannot be read: {e}") from e
            else:
                run = base / key
                run.mkdir(parents=True, exist_ok=True)
                try:
                    result = make(run)
                except BaseException as e:
                    text = f"{type(e).__name__}: {e}" if isinstance(e, EtileError) else traceback.format_exc()
                    tmp = failed.with_suffix(".error.tmp")
                    tmp.write_text(text)
                    tmp.replace(failed)
                    raise
                tmp = done.with_suffix(".pickle.tmp")
                with open(tmp, "wb") as f:
                    pickle.dump(result, f)
                tmp.replace(done)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    _memo[key] = result
    return result


def built(name: str) -> dict:
    """cells/<name> built once (layout, abutment array, extraction): etile.cell.build."""
    from . import cell
    return once(f"build-{name}", lambda run: cell.build(name, run))


def signed(name: str) -> dict:
    """Every sign-off step of cells/<name> once (etile.flow.sign_off), on the
    shared builds of the cell and of the cells it abuts."""
    from . import flow
    return once(f"signoff-{name}", lambda run: flow.sign_off(name, run, builder=built))


def fault(name: str, fault_id: str) -> dict:
    """The planted fault tests/cases/<name>/<fault_id>.patch on a copy of the
    cell, built, through both LVS tools and simulated (etile.flow.damaged)."""
    from . import REPO, flow
    patch = REPO / "tests" / "cases" / name / f"{fault_id}.patch"
    return once(f"fault-{name}-{fault_id}", lambda run: flow.damaged(name, patch, run, with_sim=True))
