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


# Every key of the specification the flow reads (etile/ and cells/), with the
# kind of value it must hold. flow.preflight checks them all before a run
# folder is made, so a specification that lacks one stops a command at once
# with one line naming the key, not in the middle of a run.
# tests/test_spec_keys.py scans etile/ and cells/ for the reads (spec.limit,
# ["limits"][...], ["sdc"][...], ["process"][...], kit.kit_file, the corner
# keys of etile.sim.corner) and fails on one that is not here.
RUN_CORNERS = ("typ", "slow")          # the corners every sign-off, study and stream runs
CORNER_KEYS = {"hbt": "text", "res": "text", "mos": "text", "dio": "text", "rc": "text",
               "temp_c": "number", "supply_scale": "number"}
NEEDED: dict[str, str] = {
    "process.kit": "text",
    "process.devices": "mapping",
    "process.magic_tech": "text",
    "process.drc": "text",
    "process.lvs_klayout": "text",
    "process.netgen_setup": "text",
    "process.io_lef": "text",
    "process.io_pad_cell": "text",
    "limits.drc_errors_max": "number",
    "limits.vce_dc_max_v": "number",
    "limits.i_ef_formula_rel": "number",
    "limits.swing_pad_single_ended_min_mv": "number",
    "limits.function_rate_min_gbps": "number",
    "limits.ci_minutes_max": "number",
    "sdc.serial_rate_gbps": "number",
    "sdc.input_transition_ps": "number",
    "sdc.max_fanout": "number",
    "cells": "mapping",
    **{f"corners.{c}.{k}": kind for c in RUN_CORNERS for k, kind in CORNER_KEYS.items()},
}


def _holds(value, kind: str) -> bool:
    if kind == "number":
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind == "text":
        return isinstance(value, str) and bool(value.strip())
    return isinstance(value, dict) and bool(value)


def check_needed(keys: dict[str, str] | None = None, data: dict | None = None) -> None:
    """Each key of NEEDED (dotted: section.key[.key]) is in the specification
    and holds its kind of value (a number, a text, a non-empty mapping); the
    first one missing or garbled is an error naming it."""
    data = load() if data is None else data
    for key, kind in (NEEDED if keys is None else keys).items():
        node = data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise EtileError(f"specification {spec_path()} has no {key} (the run reads it)")
            node = node[part]
        if not _holds(node, kind):
            raise EtileError(f"specification {spec_path()}: {key} is {node!r}, not a {kind}")


LOGIC_KINDS = ("logic", "sequential")    # section cells: the kinds of cell that have a logic function


def cell_kinds() -> dict[str, str | None]:
    """{cell name: kind} of every cell of section cells (each group a list of
    {id: cell.<name>, kind: ...}); a row without an id cell.<name> is an error."""
    groups = load().get("cells")
    if not isinstance(groups, dict) or not groups:
        raise EtileError(f"specification {spec_path()} has no cells")
    out: dict[str, str | None] = {}
    for group, rows in groups.items():
        for row in rows if isinstance(rows, list) else [rows]:
            cid = row.get("id") if isinstance(row, dict) else None
            if not isinstance(cid, str) or not cid.startswith("cell."):
                raise EtileError(f"specification {spec_path()}: cells.{group} holds {row!r}, not a cell row")
            out[cid.split(".", 1)[1]] = row.get("kind")
    return out


def kit_devices() -> list[str]:
    """The kit's device names, as section process.devices lists them (each
    value a name or a list of names)."""
    devs = load()["process"].get("devices")
    if not isinstance(devs, dict) or not devs:
        raise EtileError(f"specification {spec_path()} has no process.devices")
    out: list[str] = []
    for v in devs.values():
        for name in (v if isinstance(v, list) else [v]):
            if not isinstance(name, str) or not name.strip():
                raise EtileError(f"specification {spec_path()}: process.devices holds {name!r}, not a device name")
            out.append(name)
    return out
