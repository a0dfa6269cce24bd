"""Copies the tests compare or damage, shared by several test files.

patched_etile: a copy of the project's etile/ package with a deliberate
test bug applied, for the tests that plant a bug in the flow's own code
(tests/test_abut.py: etile/cell.py; tests/test_pins.py: etile/template.py).
The product is never changed; the copy is imported only by a separate
Python process (PYTHONPATH set to the copy's root).

check_fixture_is_shared_case: a fixture folder under tests/fixtures/ holds
a shared case byte for byte (tests/test_case.py, tests/test_pins.py).

fixture_sums, check_fixture_sums_shared_case: a fixture folder that holds a
shared case's README byte for byte and the SHA-256 of its GDS, which the
project does not commit (tests/test_abut.py, tests/test_drc_layers.py).

check_patches_marked: a folder of deliberate test bugs holds exactly the
named bugs and the control, each marked as such in its first line."""
from __future__ import annotations

import hashlib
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


def fixture_sums(fixture: Path) -> dict[str, str]:
    """{file: SHA-256} from fixture/SHA256SUMS (sha256sum's lines; '#' lines are comments)."""
    sums = {}
    for line in (Path(fixture) / "SHA256SUMS").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        digest, name = line.split()
        sums[name] = digest
    return sums


def check_fixture_sums_shared_case(fixture: Path, shared_case: Path, n_gds: int) -> None:
    """The shared case holds its README, byte for byte the fixture's, and
    n_gds GDS files, each with the sum the fixture names, and nothing else;
    a shared case not beside the repository is a test failure."""
    assert shared_case.is_dir(), f"the shared case is not beside the repository: {shared_case}"
    sums = fixture_sums(fixture)
    assert sorted(sums) == sorted(p.name for p in shared_case.glob("*.gds")) and len(sums) == n_gds
    assert sorted(p.name for p in shared_case.iterdir()) == sorted(["README.md", *sums])
    assert (fixture / "README.md").read_bytes() == (shared_case / "README.md").read_bytes()
    for name, digest in sums.items():
        assert hashlib.sha256((shared_case / name).read_bytes()).hexdigest() == digest, name


def check_patches_marked(folder: Path, bugs, control: str = "control.comment_only.patch") -> None:
    """folder holds exactly the patches `bugs` and `control`; each bug's first
    line says it is a deliberate test bug, the control's that it is not a bug."""
    names = sorted(p.name for p in Path(folder).glob("*.patch"))
    assert names == sorted([*bugs, control]), names
    for n in bugs:
        assert (Path(folder) / n).read_text().startswith("# DELIBERATE TEST BUG"), n
    assert (Path(folder) / control).read_text().startswith("# TEST CONTROL, not a bug"), control
