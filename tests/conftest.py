import os
import shutil
import sys
import uuid
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def pytest_configure(config):
    config.addinivalue_line("markers", "proves(*ids): the specification ids this test proves")
    # One folder of shared builds and sign-offs for this test run (etile.shared),
    # made on the controller before any pytest-xdist worker starts; the workers
    # inherit ETILE_SHARED. Folders of earlier runs are removed.
    if hasattr(config, "workerinput"):
        return
    from etile import rundir, shared
    rundir.BUILD.mkdir(parents=True, exist_ok=True)
    for old in rundir.BUILD.glob("ci-shared-*"):
        shutil.rmtree(old, ignore_errors=True)
    d = rundir.BUILD / f"ci-shared-{uuid.uuid4().hex[:12]}"
    d.mkdir()
    os.environ[shared.ENV] = str(d)
