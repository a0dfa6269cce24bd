"""Copies the tests compare or damage, shared by several test files.

patched_etile: a copy of the project's etile/ package with a deliberate
test bug applied, for the tests that plant a bug in the flow's own code
(tests/test_abut.py: etile/cell.py; tests/test_pins.py: etile/template.py).
The product is never changed; the copy is imported only by a separate
Python process (PYTHONPATH set to the copy's root).

check_fixture_is_shared_case: a fixture folder under tests/fixtures/ holds
a shared case byte for byte (tests/test_case.py, tests/test_pins.py).

check_patches_marked: a folder of deliberate test bugs holds exactly the
named bugs and the control, each marked as such in its first line."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from etile import REPO


def patched_etile(patch: Path, root: Path, changed: str) -> Path:
    """A copy of etile/ under root with patch applied (patch -p1 --fuzz=0);
    a patch that does not apply, applies at another line than it names, or
    leaves etile/<changed> as it was is a test failure."""
    shutil.copytree(REPO / "etile", root / "etile", ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(root)],
                       stdin=patch.open(), capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, f"{patch.name} does not apply to etile/{changed}: {r.stdout}{r.stderr}"
    assert "offset" not in r.stdout, f"{patch.name} applies at another line than it names: {r.stdout}"
    assert (root / "etile" / changed).read_bytes() != (REPO / "etile" / changed).read_bytes()
    return root


def check_fixture_is_shared_case(fixture: Path, shared_case: Path) -> None:
    """The fixture folder holds the same files as the shared case, byte for
    byte; a shared case not beside the repository is a test failure."""
    assert shared_case.is_dir(), f"the shared case is not beside the repository: {shared_case}"
    names = sorted(p.name for p in shared_case.iterdir())
    assert names == sorted(p.name for p in fixture.iterdir())
    for n in names:
        assert (fixture / n).read_bytes() == (shared_case / n).read_bytes(), n


def check_patches_marked(folder: Path, bugs, control: str = "control.comment_only.patch") -> None:
    """folder holds exactly the patches `bugs` and `control`; each bug's first
    line says it is a deliberate test bug, the control's that it is not a bug."""
    names = sorted(p.name for p in Path(folder).glob("*.patch"))
    assert names == sorted([*bugs, control]), names
    for n in bugs:
        assert (Path(folder) / n).read_text().startswith("# DELIBERATE TEST BUG"), n
    assert (Path(folder) / control).read_text().startswith("# TEST CONTROL, not a bug"), control
