"""Flow pieces that need no kit tool: the device comparison, bad kits, missing tools and inputs."""
import subprocess
import sys

import pytest

from etile import EtileError, KitError, REPO, flow, kit, nokitcell, spec
from etile.netlist import ReportError

SCH = flow.schematic("fpd_ef").read_text()
# Magic's extracted form of the same devices (lower-case model, X lines, VEE for the substrate)
EXT = """.subckt fpd_ef X OUT VCC VT VEE
X0 Y Y NB VEE npn13g2 we=70n le=0.9u Nx=1
X1 Y VCC VEE rsil l=29.5u w=1.5u
X2 VT NB VEE rppd l=15.2u w=1u
X3 Y X OUT VEE npn13g2 we=70n le=0.9u Nx=2
X4 OUT NB VT VEE npn13g2 we=70n le=0.9u Nx=2
C0 OUT VEE 1.2f
.ends
"""


def test_device_table_equal_for_schematic_and_extraction():
    assert flow.device_table(EXT, "fpd_ef") == flow.device_table(SCH, "fpd_ef")


@pytest.mark.parametrize("change", [
    ("X3 Y X OUT VEE npn13g2 we=70n le=0.9u Nx=2", "X3 Y X OUT VEE npn13g2 we=70n le=0.9u Nx=3"),
    ("X0 Y Y NB VEE npn13g2 we=70n le=0.9u Nx=1", "X0 Y Y NB VEE npn13g2 we=70n le=0.9u"),
    ("X1 Y VCC VEE rsil l=29.5u w=1.5u\n", ""),
    ("X2 VT NB VEE rppd", "X2 VT NB VEE rsil"),
])
def test_device_table_catches_one_device_off(change):
    bad = EXT.replace(*change)
    assert bad != EXT
    assert flow.device_table(bad, "fpd_ef") != flow.device_table(SCH, "fpd_ef")


def test_device_table_garbled_or_wrong_cell_is_an_error():
    with pytest.raises((EtileError, ReportError)):
        flow.device_table(EXT.replace("X3 Y X OUT VEE", "+X3"), "fpd_ef")
    with pytest.raises(EtileError):
        flow.device_table(EXT, "other_cell")


def test_build_with_the_wrong_kit_stops_and_writes_nothing(tmp_path):
    name = spec.load()["process"]["wrong_kit_test_name"]
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path), "ETILE_BUILD": str(tmp_path / "build")}
    r = subprocess.run([sys.executable, "-m", "etile", "--kit", name, "build", "fpd_ef"], cwd=REPO,
                       capture_output=True, text=True, env=env, timeout=120)
    assert r.returncode != 0
    assert name in r.stderr
    assert not (tmp_path / "build").exists()


def test_missing_tool_is_an_error_naming_it(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(KitError, match="magic"):
        kit.require_tools(("magic",))


def test_missing_kit_file_is_an_error_naming_it(tmp_path, monkeypatch):
    import yaml
    data = yaml.safe_load(open(spec.spec_path()))
    data["process"]["magic_tech"] = "libs.tech/magic/missing.tech"
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    monkeypatch.setenv("ETILE_SPEC", str(p))
    with pytest.raises(KitError, match="missing.tech"):
        kit.kit_file("magic_tech")


def test_no_kit_cell_check_on_a_missing_gds_is_an_error(tmp_path):
    with pytest.raises(EtileError):
        nokitcell.find_copies(tmp_path / "none.gds")
