"""etile.shared: one computation per key and test run, whichever pytest-xdist
worker asks first; the others wait for it and read its result."""
from __future__ import annotations

import multiprocessing as mp
import time
from pathlib import Path

import pytest

from etile import EtileError, shared


def _count_and_return(folder: str, key: str, counter: str):
    import os
    os.environ[shared.ENV] = folder
    shared._memo.clear()

    def make(run: Path):
        with open(counter, "a") as f:
            f.write("x")
        time.sleep(0.5)            # long enough for the other process to find the lock taken
        return {"key": key, "run": str(run)}
    return shared.once(key, make)


def test_two_processes_compute_once_and_read_the_same_result(tmp_path):
    counter = tmp_path / "made.txt"
    ctx = mp.get_context("spawn")
    with ctx.Pool(2) as pool:
        out = pool.starmap(_count_and_return, [(str(tmp_path / "sh"), "k", str(counter))] * 2)
    assert counter.read_text() == "x", "computed more than once"
    assert out[0] == out[1] == {"key": "k", "run": str(tmp_path / "sh" / "k")}


def test_a_failure_is_stored_and_every_later_caller_gets_it(tmp_path, monkeypatch):
    monkeypatch.setenv(shared.ENV, str(tmp_path))
    monkeypatch.setattr(shared, "_memo", {})
    calls = []

    def bad(run):
        calls.append(run)
        raise EtileError("the kit's DRC wrote no report")
    with pytest.raises(EtileError, match="wrote no report"):
        shared.once("b", bad)
    with pytest.raises(EtileError, match="could not be made in this test run.*wrote no report"):
        shared.once("b", lambda run: "a pass")
    assert len(calls) == 1


def test_no_shared_folder_is_an_error(monkeypatch):
    monkeypatch.delenv(shared.ENV, raising=False)
    monkeypatch.setattr(shared, "_memo", {})
    with pytest.raises(EtileError, match=shared.ENV):
        shared.once("c", lambda run: 1)


def test_a_garbled_stored_result_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv(shared.ENV, str(tmp_path))
    monkeypatch.setattr(shared, "_memo", {})
    (tmp_path / "g.pickle").write_bytes(b"not a pickle")
    with pytest.raises(EtileError, match="g.pickle"):
        shared.once("g", lambda run: 1)
