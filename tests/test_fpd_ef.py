"""fpd_ef through every sign-off step, rebuilt from source in a fresh run folder.

The module fixture runs etile.flow.sign_off once (layout from
cells/fpd_ef/fpd_ef.py, DRC on the cell and on the abutment array, LVS with
both tools against cells/fpd_ef/fpd_ef.spice, extraction, ngspice at typ and
slow on the extracted netlist and on the schematic, LEF); each test reads one
step's verdict. The schematic-side damage runs both LVS tools on copies.
"""
from __future__ import annotations

import re
import shutil

import pytest

from etile import cell as cellmod
from etile import damage_sch as dmg
from etile import flow, lef, lvs_klayout, lvs_netgen, nokitcell, sim, spec
from etile.rundir import run_dir

CELL = "fpd_ef"
pytestmark = [pytest.mark.flow, pytest.mark.xdist_group(CELL)]


@pytest.fixture(scope="module")
def signed():
    return flow.sign_off(CELL, run_dir(f"ci-{CELL}"))


def step(res, name):
    hits = [s for s in res["steps"] if s.name == name]
    assert len(hits) == 1, f"step {name} ran {len(hits)} times"
    return hits[0]


@pytest.mark.proves("cell.fpd_ef", "ci.rebuild")
def test_rebuilt_from_source_and_every_step_ran(signed):
    names = [s.name for s in signed["steps"]]
    for want in ("template.column", "drc.cell", "drc.array", "lvs.klayout", "lvs.netgen", "extract.devices",
                 "layout.nx", "lef.check", "lef.equal", "no_kit_cell", "sim.i_ef_formula", "sim.vce_dc",
                 "sim.swing_pad", "sim.ringing", "sim.delays", "sim.compare"):
        assert want in names, f"step {want} did not run"
    bad = [f"{s.name}: {s.detail}" for s in signed["steps"] if not s.ok]
    assert not bad, "\n".join(bad)


@pytest.mark.proves("ci.drc")
def test_drc_zero_on_cell_and_abutment_array(signed):
    r_cell, r_arr = signed["drc"]
    lim = spec.limit("drc_errors_max")
    assert r_cell.count <= lim, r_cell.by_rule
    assert r_arr.count <= lim, r_arr.by_rule
    assert r_arr.top != r_cell.top


@pytest.mark.proves("ci.lvs")
def test_lvs_both_tools_match(signed):
    k, n = signed["lvs"]
    assert k.tool == "klayout" and k.match, "\n".join(k.details)
    assert n.tool == "netgen" and n.match, "\n".join(n.details)


def test_extracted_devices_and_nx_equal_the_schematic(signed):
    s = step(signed, "extract.devices")
    assert s.ok, s.detail
    assert "('npn13g2', 2)" in s.detail and "('npn13g2', 1)" in s.detail


@pytest.mark.proves("proof.i_ef_formula")
def test_i_ef_formula_extracted_typ_and_slow(signed):
    v = signed["figures"]["extracted"]["verdicts"]["i_ef_formula"]
    assert v["ok"], v
    assert set(signed["figures"]["extracted"]["dc"]) == {"typ", "slow"}
    assert v["limit"] == spec.limit("i_ef_formula_rel")


def test_vce_of_every_npn_typ_and_slow(signed):
    v = signed["figures"]["extracted"]["verdicts"]["vce_dc"]
    assert v["ok"], v
    assert v["limit"] == spec.limit("vce_dc_max_v")


def test_swing_at_the_pad_at_least_the_stated_swing(signed):
    v = signed["figures"]["extracted"]["verdicts"]["swing_pad"]
    assert v["ok"], v
    assert sim.STATED_SWING_PAD_MV >= spec.limit("swing_pad_single_ended_min_mv")


def test_extracted_figures_agree_with_the_schematic_simulation(signed):
    s = step(signed, "sim.compare")
    assert s.ok, s.detail


@pytest.mark.proves("ci.lef_equal")
def test_committed_lef_equals_regenerated(signed):
    committed = flow.cell_dir(CELL) / f"{CELL}.lef"
    assert committed.is_file(), f"{committed} is not committed"
    assert committed.read_text() == signed["lef"].read_text(), "run `make lef` and commit the LEF"
    assert lef.check(committed, signed["built"]["gds"], CELL) == []


@pytest.mark.proves("damage.lef_pin_off_shape")
def test_lef_pin_moved_off_its_shape_is_caught(signed, tmp_path):
    text = signed["lef"].read_text()
    m = re.search(r"(PIN X\n.*?RECT )([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)", text, re.S)
    assert m, "pin X has no RECT in the LEF"
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:])
    dx = (x2 - x1) + 1.0            # one pin width and 1 um to the side
    moved = text[:m.start(2)] + f"{x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f}" + text[m.end(5):]
    bad = tmp_path / f"{CELL}.lef"
    bad.write_text(moved)
    probs = lef.check(bad, signed["built"]["gds"], CELL)
    assert any("pin X" in p for p in probs), probs


@pytest.mark.proves("ci.no_kit_cell")
def test_no_cell_equals_a_kit_cell(signed, tmp_path):
    assert step(signed, "no_kit_cell").ok
    # planted: the kit's sg13g2_inv_1 under another name, mirrored, beside our cell
    import klayout.db as kdb
    from etile import kit
    src = kdb.Layout()
    src.read(str(kit.kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    ly = kdb.Layout()
    ly.read(str(signed["built"]["gds"]))
    top = ly.create_cell("renamed_copy")
    for l, d in nokitcell.LAYERS:
        top.shapes(ly.layer(l, d)).insert(
            kdb.Region(src.cell("sg13g2_inv_1").begin_shapes_rec(src.layer(l, d))).transformed(kdb.Trans(2, True, 0, 0)))
    planted = tmp_path / "planted.gds"
    ly.write(str(planted))
    assert nokitcell.find_copies(planted, ["renamed_copy"]) == ["renamed_copy = sg13g2_stdcell.gds:sg13g2_inv_1"]
    assert nokitcell.find_copies(planted, [CELL]) == []


# ------------------------------------------------------------ LVS alone, schematic copies

FIN, FPAST = dmg.netgen_factor(0.95), dmg.netgen_factor(1.05)
# KLayout's deck compares device parameters exactly (SG13G2 toolchain notes, section 4; 2e-7
# relative passed and 2e-6 failed on our probe): 2e-6 is just past it.
K_IN, K_PAST = 1 + 2e-7, 1 + 2e-6

# (case, transform, KLayout must match, netgen must match)
SCH_DAMAGE = [
    ("untouched", lambda t: t, True, True),
    ("ports_X_OUT_swapped", lambda t: dmg.swap_ports(t, "X", "OUT", CELL), False, False),
    ("ports_VCC_VT_swapped", lambda t: dmg.swap_ports(t, "VCC", "VT", CELL), False, False),
    ("R1_w_klayout_inside", lambda t: dmg.scale_param(t, "R1", "w", K_IN), True, True),
    ("R1_w_klayout_past", lambda t: dmg.scale_param(t, "R1", "w", K_PAST), False, True),
    ("R2_l_netgen_inside", lambda t: dmg.scale_param(t, "R2", "l", FIN), False, True),
    ("R2_l_netgen_past", lambda t: dmg.scale_param(t, "R2", "l", FPAST), False, False),
    ("R1_w_netgen_past_down", lambda t: dmg.scale_param(t, "R1", "w", 1 / FPAST), False, False),
    ("Q2_nx_1", lambda t: dmg.set_nx(t, "Q2", 1), False, False),
]
PROVES = {"ports_X_OUT_swapped": "damage.subckt_ports_swapped",
          "R1_w_klayout_past": "damage.device_w_or_l_past_tolerance"}


@pytest.fixture(scope="module")
def damage_dir(signed):
    d = run_dir(f"ci-{CELL}-schdamage")
    return d


@pytest.mark.proves("damage.subckt_ports_swapped", "damage.device_w_or_l_past_tolerance")
@pytest.mark.parametrize("case, transform, k_match, n_match", SCH_DAMAGE, ids=[c[0] for c in SCH_DAMAGE])
def test_lvs_alone_catches_schematic_damage(signed, damage_dir, case, transform, k_match, n_match):
    built = signed["built"]
    src = flow.schematic(CELL).read_text()
    text = transform(src)
    assert (text == src) is (case == "untouched")
    d = damage_dir / case
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    sch = d / f"{CELL}.spice"
    sch.write_text(text)
    mod_ports = cellmod.load_cell(CELL).PORTS
    k = lvs_klayout.run(built["gds"], CELL, sch, d / "k", ports=mod_ports, layout_spice=built["lvs_spice"])
    n = lvs_netgen.run(built["lvs_spice"], sch, CELL, d / "n", ports=mod_ports)
    assert k.match is k_match, "\n".join(k.details)
    assert n.match is n_match, "\n".join(n.details)
