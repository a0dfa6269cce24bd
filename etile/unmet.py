"""The one list of what the specification asks for and the project has not built or met.

unmet.yaml at the repository root holds one row per specification id not yet
proven, each with its reason. CI prints it; tests/test_spec_and_unmet.py fails when a
specification id is neither proven by a test (marker `proves`) nor listed.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from . import REPO, EtileError
from . import spec

UNMET = REPO / "unmet.yaml"


def load(path: Path = UNMET) -> list[dict]:
    if not Path(path).is_file():
        raise EtileError(f"unmet list not found: {path}")
    data = yaml.safe_load(Path(path).read_text())
    rows = (data or {}).get("unmet")
    if not isinstance(rows, list):
        raise EtileError(f"{path}: no 'unmet:' list")
    for r in rows:
        if not isinstance(r, dict) or not r.get("id") or not str(r.get("reason", "")).strip():
            raise EtileError(f"{path}: row without id or reason: {r!r}")
    ids = [r["id"] for r in rows]
    dup = {i for i in ids if ids.count(i) > 1}
    if dup:
        raise EtileError(f"{path}: ids listed twice: {sorted(dup)}")
    return rows


def ids(path: Path = UNMET) -> set[str]:
    return {r["id"] for r in load(path)}


def unknown_ids(path: Path = UNMET) -> set[str]:
    """Ids on the list that the specification does not have (misspelt rows)."""
    known = set(spec.all_ids())
    return {i for i in ids(path) if i not in known and not i.startswith("miss.")}


def render(path: Path = UNMET) -> str:
    rows = load(path)
    out = [f"UNMET LIST ({len(rows)} rows; no release while it holds a row)"]
    for r in rows:
        reason = " ".join(str(r["reason"]).split())
        out.append(f"  {r['id']}: {reason}")
    return "\n".join(out)


def main(argv=None) -> int:
    print(render())
    return 0


if __name__ == "__main__":
    import sys
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.unmet"))
