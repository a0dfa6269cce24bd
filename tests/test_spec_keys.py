"""The one list of specification keys the flow reads (etile.spec.NEEDED),
which flow.preflight checks before any run folder is made: every read in
etile/ and cells/ is on it, and each key on it, missing or garbled, stops
the check with an error naming the key."""
from __future__ import annotations

import copy
import re

import pytest

from etile import REPO, EtileError, spec

# a read of the specification in source, and the dotted key it reads
READS = [
    (re.compile(r"""\blimit\(\s*["']([A-Za-z0-9_]+)["']\s*\)"""), "limits.{}"),
    (re.compile(r"""\[["']limits["']\]\s*\[["']([A-Za-z0-9_]+)["']\]"""), "limits.{}"),
    (re.compile(r"""\[["']sdc["']\]\s*\[["']([A-Za-z0-9_]+)["']\]"""), "sdc.{}"),
    (re.compile(r"""\bsdc\[["']([A-Za-z0-9_]+)["']\]"""), "sdc.{}"),
    (re.compile(r"""\b_sdc\(\s*["']([A-Za-z0-9_]+)["']\s*\)"""), "sdc.{}"),
    (re.compile(r"""\[["']process["']\]\s*\[["']([A-Za-z0-9_]+)["']\]"""), "process.{}"),
    (re.compile(r"""\bkit_file\(\s*["']([A-Za-z0-9_]+)["']"""), "process.{}"),
    (re.compile(r"""\[["'](limits|sdc|process)["']\]\.get\(\s*["']([A-Za-z0-9_]+)["']"""), "{}.{}"),
]
# the keys etile.sim.corner requires of each corner
CORNER_READ = re.compile(r"for key in \(([^)]*)\):\s*\n\s*if key not in c:")


def reads(text: str) -> set[str]:
    """Every specification key a source text reads, by the forms in READS."""
    return {form.format(*m.groups()) for rx, form in READS for m in rx.finditer(text)}


def sources():
    return sorted(p for d in ("etile", "cells") for p in (REPO / d).rglob("*.py") if "__pycache__" not in p.parts)


def test_every_read_of_the_specification_is_on_the_list():
    found = {}
    for p in sources():
        for key in reads(p.read_text()):
            found.setdefault(key, []).append(str(p.relative_to(REPO)))
    assert {"limits.vce_dc_max_v", "sdc.input_transition_ps", "process.io_pad_cell"} <= set(found), \
        "the scan finds none of the reads it must find"
    missing = {k: v for k, v in found.items() if k not in spec.NEEDED}
    assert not missing, f"read but not in etile.spec.NEEDED: {missing}"


def test_the_corner_keys_sim_requires_are_on_the_list():
    m = CORNER_READ.search((REPO / "etile" / "sim.py").read_text())
    assert m, "etile.sim.corner's key tuple not found"
    keys = re.findall(r"""["']([A-Za-z0-9_]+)["']""", m.group(1))
    assert keys and set(keys) <= set(spec.CORNER_KEYS), (keys, spec.CORNER_KEYS)
    for c in spec.RUN_CORNERS:
        assert all(f"corners.{c}.{k}" in spec.NEEDED for k in keys)


def test_the_scan_catches_a_read_not_on_the_list():
    planted = ('x = spec.limit("not_a_limit")\ny = spec.load()["sdc"]["no_such_sdc"]\n'
               'z = sdc["max_fanout"]\nw = kit.kit_file("no_such_file")\n'
               'v = spec.load()["process"].get("no_such_key")\n')
    got = reads(planted)
    assert got == {"limits.not_a_limit", "sdc.no_such_sdc", "sdc.max_fanout", "process.no_such_file",
                   "process.no_such_key"}
    assert {k for k in got if k not in spec.NEEDED} == {"limits.not_a_limit", "sdc.no_such_sdc",
                                                        "process.no_such_file", "process.no_such_key"}


def test_the_specification_holds_every_key_on_the_list():
    spec.check_needed()


def _drop(data: dict, key: str) -> None:
    *path, last = key.split(".")
    node = data
    for part in path:
        node = node[part]
    del node[last]


def _set(data: dict, key: str, value) -> None:
    *path, last = key.split(".")
    node = data
    for part in path:
        node = node[part]
    node[last] = value


@pytest.mark.parametrize("key", sorted(spec.NEEDED))
def test_each_key_missing_or_garbled_is_named(key):
    data = spec.load()
    gone = copy.deepcopy(data)
    _drop(gone, key)
    with pytest.raises(EtileError, match=re.escape(f"has no {key}")):
        spec.check_needed(data=gone)
    bad = copy.deepcopy(data)
    # a text where a number belongs, a number where a text or mapping belongs
    _set(bad, key, "garbled" if spec.NEEDED[key] == "number" else 12.5)
    with pytest.raises(EtileError, match=re.escape(f"{key} is ")):
        spec.check_needed(data=bad)


def test_the_kit_devices_come_from_the_specification():
    devs = spec.kit_devices()
    p = spec.load()["process"]["devices"]
    assert devs == [n for v in p.values() for n in (v if isinstance(v, list) else [v])]
    assert spec.load()["process"]["devices"]["hbt"] in devs
