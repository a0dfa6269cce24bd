"""The one list of what the specification asks for and the project has not built or met.

unmet.yaml at the repository root holds one row per specification id not yet
proven, each with its reason. CI prints it; tests/test_spec_and_unmet.py fails when a
specification id is neither proven by a test (marker `proves`) nor listed.

    python -m etile.unmet [list.yaml]

prints the row count, then the rows under plain headings (HEADINGS: cells,
macro, proofs, faults, damage, checks, figures, targets, listed misses) by
id prefix. A reader that stops early (`| head -1`) ends it quietly, exit 0.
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
    try:
        data = yaml.safe_load(Path(path).read_text())
    except yaml.YAMLError as e:
        raise EtileError(f"{path} is not YAML: {' '.join(str(e).split())}") from e
    rows = data.get("unmet") if isinstance(data, dict) else None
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


# The headings of the printed list, in order, each with the id prefix of its
# rows: the specification's sections (cells, macro, proofs, faults, damage,
# checks, figures, targets) and the listed misses.
HEADINGS = (
    ("cells", "cell."),
    ("macro", "macro."),
    ("proofs", "proof."),
    ("faults", "fault."),
    ("damage", "damage."),
    ("checks", "ci."),
    ("figures", "fig."),
    ("targets", "target."),
    ("listed misses", "miss."),
)


def heading(row_id: str) -> str | None:
    """The heading a row goes under, by its id's prefix; None for an id with none of them."""
    for name, prefix in HEADINGS:
        if row_id.startswith(prefix):
            return name
    return None


def render(path: Path = UNMET) -> str:
    """The list under its headings, in the order of HEADINGS, each row once,
    rows in the file's order within a heading; a heading without rows is left
    out. A row whose id has none of the prefixes is an error naming it (with
    every other such row), not a row under a catch-all heading: every
    specification id has one of the prefixes today, a row that has none is
    misspelt or belongs to a section a later specification adds, and either
    way the list must say which, not print it as 'other'."""
    rows = load(path)
    stray = [r["id"] for r in rows if heading(r["id"]) is None]
    if stray:
        raise EtileError(f"{path}: row(s) {stray} have none of the id prefixes "
                         f"{', '.join(p for _, p in HEADINGS)} (a new section needs its heading in "
                         "etile/unmet.py HEADINGS)")
    groups: dict[str, list[dict]] = {name: [] for name, _ in HEADINGS}
    for r in rows:
        groups[heading(r["id"])].append(r)
    out = [f"UNMET LIST ({len(rows)} rows; no release while it holds a row)"]
    for name, _ in HEADINGS:
        if not groups[name]:
            continue
        out += ["", name]
        for r in groups[name]:
            reason = " ".join(str(r["reason"]).split())
            out.append(f"  {r['id']}: {reason}")
    return "\n".join(out)


def main(argv=None) -> int:
    import argparse
    import os
    import sys
    ap = argparse.ArgumentParser(prog="python -m etile.unmet", description="print the unmet list")
    ap.add_argument("path", nargs="?", default=str(UNMET), help="the list to print (default: unmet.yaml)")
    a = ap.parse_args(argv)
    text = render(Path(a.path))
    try:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()
    except BrokenPipeError:
        # the reader stopped reading (`python -m etile.unmet | head -1`): not an
        # error of the list; stdout goes to /dev/null so that the flush at exit
        # raises nothing either
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
    return 0


if __name__ == "__main__":
    import sys
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.unmet"))
