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


def _toy_npn_gds(path, top_emwind=False):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    em = ly.layer(33, 0)
    a, b = ly.create_cell("dev_a"), ly.create_cell("dev_b")
    for i in range(2):
        a.shapes(em).insert(kdb.Box(i * 1850, 0, i * 1850 + 70, 900))
    b.shapes(em).insert(kdb.Box(0, 0, 70, 900))
    top = ly.create_cell("toy")
    top.insert(kdb.CellInstArray(a.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(b.cell_index(), kdb.Trans(10000, 0)))
    if top_emwind:
        top.shapes(em).insert(kdb.Box(20000, 0, 20070, 900))
    ly.write(str(path))
    return path


class _Plan:
    def __init__(self, labels):
        self.nx_labels = labels


def test_nx_check_drawn_emitters_labels_and_schematic(tmp_path):
    gds = _toy_npn_gds(tmp_path / "toy.gds")
    sch = [("npn13g2", 2), ("npn13g2", 1), ("rsil", None)]
    good = _Plan([(0.5, 0.4, 2), (10.03, 0.4, 1)])
    assert flow.nx_check(gds, "toy", good, sch) == []
    # a label that claims 2 emitters on the one-emitter device, in either position
    assert flow.nx_check(gds, "toy", _Plan([(0.5, 0.4, 2), (10.03, 0.4, 2)]), sch)
    assert flow.nx_check(gds, "toy", _Plan([(0.5, 0.4, 1), (10.03, 0.4, 1)]), sch)
    # the schematic's Nx one off, each way
    assert flow.nx_check(gds, "toy", good, [("npn13g2", 3), ("npn13g2", 1)])
    assert flow.nx_check(gds, "toy", good, [("npn13g2", 2), ("npn13g2", 2)])
    # a device without its label
    assert flow.nx_check(gds, "toy", _Plan([(0.5, 0.4, 2)]), sch)


def test_nx_check_refuses_loose_emitters_and_a_missing_cell(tmp_path):
    gds = _toy_npn_gds(tmp_path / "toy.gds", top_emwind=True)
    with pytest.raises(EtileError):
        flow.emitter_counts(gds, "toy")
    with pytest.raises(EtileError):
        flow.emitter_counts(gds, "other")


def _bench_copy(tmp_path, edit):
    import shutil
    root = tmp_path / "cells"
    shutil.copytree(REPO / "cells" / "rpd_ef", root / "rpd_ef")
    b = root / "rpd_ef" / "rpd_ef_bench.py"
    b.write_text(edit(b.read_text()))
    return root


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("def dc_lets(", "def other_lets("), "dc_lets"),
    (lambda t: t.replace('CELL = "rpd_ef"', 'CELL = "fpd_ef"'), "is for fpd_ef"),
    (lambda t: t.replace("NO_FAULTS = (", "NOT_SAID = ("), "NO_FAULTS"),
])
def test_a_bench_that_lacks_what_the_flow_needs_is_refused(tmp_path, edit, words):
    from etile import sim
    root = _bench_copy(tmp_path, edit)
    with pytest.raises(EtileError, match=words):
        sim.load_bench("rpd_ef", root)
    assert sim.load_bench("rpd_ef", _bench_copy(tmp_path / "ok", lambda t: t)).CELL == "rpd_ef"


def test_a_cell_without_a_bench_is_refused(tmp_path):
    from etile import sim
    root = _bench_copy(tmp_path, lambda t: t)
    (root / "rpd_ef" / "rpd_ef_bench.py").unlink()
    with pytest.raises(EtileError, match="bench not found"):
        sim.load_bench("rpd_ef", root)


def test_built_cells_follow_the_specification_order_and_partners():
    cells = flow.built_cells()
    assert cells[:2] == ["fpd_ef", "rpd_ef"]
    assert flow.abut_partners("fpd_ef") == [] and flow.abut_partners("rpd_ef") == ["fpd_ef"]
    with pytest.raises(EtileError):
        flow.abut_partners("no_such_cell")


def test_compare_step_listed_miss_unlisted_and_stale_rows():
    """A differing figure fails sim.compare unless the unmet list holds its
    miss.compare row; a row whose figure agrees, or names no figure, fails."""
    from etile import flow
    sch = {"tran.typ": {"rise_time_ps": 4.0, "fall_time_ps": 4.0}}
    same = {"tran.typ": {"rise_time_ps": 4.1, "fall_time_ps": 4.0}}
    off = {"tran.typ": {"rise_time_ps": 6.0, "fall_time_ps": 4.0}}
    row = "miss.compare.x.tran.typ.rise_time_ps"
    assert flow.compare_step("x", same, sch, set()).ok
    s = flow.compare_step("x", off, sch, set())
    assert not s.ok and "tran.typ.rise_time_ps" in s.detail
    s = flow.compare_step("x", off, sch, {row})
    assert s.ok and "listed miss" in s.detail and s.listed == 1
    assert s.verdict == "pass but for 1 listed miss"      # the report never says a plain pass for it
    assert flow.compare_step("x", same, sch, set()).verdict == "pass"
    s = flow.compare_step("x", same, sch, {row})          # the listed figure now agrees: the row must go
    assert not s.ok and "remove the row" in s.detail
    s = flow.compare_step("x", off, sch, {row, "miss.compare.x.tran.typ.no_such_ps"})
    assert not s.ok and "no_such_ps" in s.detail
    # a row of another cell does not excuse this one
    assert not flow.compare_step("x", off, sch, {"miss.compare.y.tran.typ.rise_time_ps"}).ok
    # a second figure off, not listed, fails though the first is listed
    off2 = {"tran.typ": {"rise_time_ps": 6.0, "fall_time_ps": 2.0}}
    assert not flow.compare_step("x", off2, sch, {row}).ok


def test_bias_band_check_on_a_missing_or_outline_less_gds_is_an_error(tmp_path):
    import klayout.db as kdb
    from etile import EtileError, cell
    with pytest.raises(EtileError, match="not found"):
        cell.bias_band_problems(tmp_path / "none.gds", "x", ["VB"])
    ly = kdb.Layout()
    top = ly.create_cell("x")
    top.shapes(ly.layer(30, 0)).insert(kdb.Box(0, 17810, 5000, 18310))
    g = tmp_path / "x.gds"
    ly.write(str(g))
    with pytest.raises(EtileError, match="prBoundary"):
        cell.bias_band_problems(g, "x", ["VB"])
    with pytest.raises(EtileError, match="no cell"):
        cell.bias_band_problems(g, "y", ["VB"])


def _fault(k_match: bool, n_match: bool, stream: str | None) -> dict:
    from etile.lvs_common import LvsResult
    out = {"patch": "fault.x.patch", "klayout": LvsResult(k_match), "netgen": LvsResult(n_match)}
    if stream is not None:
        out["stream"] = stream
    return out


@pytest.mark.parametrize("k, n, stream, caught", [
    (False, False, None, True),                      # no bit stream: both LVS tools decide
    (False, False, "FAIL (typ, 10 Gb/s: 127 bit errors of 254)", True),
    (False, False, "pass (typ, 10 Gb/s: 0 bit errors of 254)", False),   # the stream misses the fault
    (True, False, "FAIL (typ, 10 Gb/s: 127 bit errors of 254)", False),  # KLayout misses it
    (False, True, "FAIL (typ, 10 Gb/s: 127 bit errors of 254)", False),  # netgen misses it
    (True, True, None, False),
])
def test_planted_fault_step_needs_both_lvs_tools_and_the_stream(k, n, stream, caught):
    (step,) = flow.fault_steps([_fault(k, n, stream)])
    assert step.name == "planted.fault.x" and step.ok is caught
    assert ("NOT caught" in step.detail) is (not caught)
    rows = flow.fault_rows([_fault(k, n, stream)])
    assert (stream or "not run here") in rows[-1]
