"""Read the etile-serdes specification (the one source of limits and corners).

The specification lives in shared/spec/ beside the repository; ETILE_SPEC
may name another copy (tests use that to garble it).
"""
from __future__ import annotations

import os
from functools import lru_cache
from pathlib import Path

import yaml

from . import REPO, EtileError

DEFAULT = REPO.parent / "shared" / "spec" / "etile-serdes-specification.yaml"


def spec_path() -> Path:
    return Path(os.environ.get("ETILE_SPEC", DEFAULT))


@lru_cache(maxsize=4)
def _load(path: str) -> dict:
    p = Path(path)
    if not p.is_file():
        raise EtileError(f"specification not found: {p}")
    try:
        data = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise EtileError(f"specification {p} is not valid YAML: {e}") from e
    for key in ("process", "corners", "limits", "cells", "damage", "planted_faults"):
        if not isinstance(data, dict) or key not in data:
            raise EtileError(f"specification {p} has no section '{key}'")
    return data


def load() -> dict:
    return _load(str(spec_path()))


def limit(name: str) -> float:
    """A number from section limits; a missing one is an error, never a default."""
    lim = load()["limits"]
    if name not in lim:
        raise EtileError(f"specification has no limits.{name}")
    return lim[name]


def corner(name: str) -> dict:
    c = load()["corners"]
    if name not in c:
        raise EtileError(f"specification has no corner '{name}'")
    return c[name]


def all_ids(data: dict | None = None) -> list[str]:
    """Every id the specification names, in any section, at any depth: each
    mapping with an 'id' key (cells, macro, proofs, faults, damage, checks,
    figures, targets, and any section a later version adds). An id named
    twice is an error."""
    ids: list[str] = []

    def walk(node):
        if isinstance(node, dict):
            if "id" in node:
                if not isinstance(node["id"], str) or not node["id"].strip():
                    raise EtileError(f"specification {spec_path()}: an id that is not a name: {node!r}")
                ids.append(node["id"])
            for v in node.values():
                walk(v)
        elif isinstance(node, list):
            for v in node:
                walk(v)

    walk(load() if data is None else data)
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise EtileError(f"specification {spec_path()}: ids named twice: {dup}")
    return ids
