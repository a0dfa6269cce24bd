"""A copy of the project's etile/ package with a deliberate test bug applied,
shared by the tests that plant a bug in the flow's own code
(tests/test_abut.py: etile/cell.py; tests/test_pins.py: etile/template.py).
The product is never changed; the copy is imported only by a separate
Python process (PYTHONPATH set to the copy's root)."""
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
