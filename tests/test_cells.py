"""Every built cell through every sign-off step, rebuilt from source in a fresh run folder.

For each cell with a folder (etile.flow.built_cells()), the module fixture
runs etile.flow.sign_off once (layout from cells/<cell>/<cell>.py, DRC on the
cell, on its abutment array and abutting each cell built before it, each
array's placement (etile.abut), LVS with
both tools against cells/<cell>/<cell>.spice, extraction, ngspice at typ and
slow on the extracted netlist and on the schematic through the cell's bench,
LEF); each test reads one step's verdict. The schematic-side damage runs both
LVS tools on copies; its cases are taken from each schematic's own devices,
so a new cell needs no change here.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from etile import unmet, cell as cellmod
from etile import damage_sch as dmg
from etile import flow, lef, lvs_klayout, lvs_netgen, netlist, nokitcell, pins, shared, sim, spec
from etile.rundir import run_dir

CELLS = flow.built_cells()
pytestmark = [pytest.mark.flow]


@pytest.fixture(scope="module", params=[pytest.param(c, marks=pytest.mark.xdist_group(c)) for c in CELLS])
def signed(request):
    """The cell's sign-off, once per test run (etile.shared), on the shared builds."""
    return shared.signed(request.param)


def step(res, name):
    hits = [s for s in res["steps"] if s.name == name]
    assert len(hits) == 1, f"step {name} ran {len(hits)} times"
    return hits[0]


def test_cell_list_is_the_makefile_s():
    import re
    from etile import REPO
    m = re.search(r"^CELLS\s*:=\s*(.*)$", (REPO / "Makefile").read_text(), re.M)
    assert m and m.group(1).split() == CELLS, "the Makefile's CELLS must list every cell folder, in build order"


@pytest.mark.proves("cell.fpd_ef", "cell.rpd_ef", "cell.ecl_buf", "cell.ecl_dlatch", "cell.ecl_mux2", "cell.bias_mirror",
                    "ci.rebuild")
def test_rebuilt_from_source_and_every_step_ran(signed):
    name = signed["name"]
    bench = sim.load_bench(name)
    names = [s.name for s in signed["steps"]]
    want = ["template.column", "template.bias_band", "drc.cell", "drc.array", "lvs.klayout", "lvs.netgen", "extract.devices",
            "layout.nx", "layout.names", "lef.check", "lef.pins", "lef.stripes", "lef.equal", "no_kit_cell", "sim.compare"]
    want += [f"sim.{k}" for k in list(bench.dc_judges()) + list(sim.tran_judges(bench))]
    want += [f"drc.abut.{o}" for o in flow.abut_partners(name)]
    want += ["abut.array"] + [f"abut.pair.{o}" for o in flow.abut_partners(name)]
    want += ["ties.cell", "ties.array"] + [f"ties.abut.{o}" for o in flow.abut_partners(name)]
    if sim.has_tran(bench):
        assert sim.tran_judges(bench), f"{name}: a transient test with no verdict"
        want.append("sim.step")     # the step check (tests/test_step.py)
    for w in want:
        assert w in names, f"{name}: step {w} did not run"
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
    name = signed["name"]
    want = flow.device_table(flow.schematic(name).read_text(), name)
    assert any(m.startswith("npn13g2") for m, _ in want)
    assert str(want) in s.detail


@pytest.mark.proves("proof.i_ef_formula")
def test_i_ef_formula_extracted_typ_and_slow(signed):
    verdicts = signed["figures"]["extracted"]["verdicts"]
    if signed["name"] != "fpd_ef":
        # the section II formula is fpd_ef's alone; no other cell may claim it
        assert "i_ef_formula" not in verdicts
        return
    v = verdicts["i_ef_formula"]
    assert v["ok"], v
    assert set(signed["figures"]["extracted"]["dc"]) == {"typ", "slow"}
    assert v["limit"] == spec.limit("i_ef_formula_rel")


def test_vce_of_every_npn_typ_and_slow(signed):
    v = signed["figures"]["extracted"]["verdicts"]["vce_dc"]
    assert v["ok"], v
    assert v["limit"] == spec.limit("vce_dc_max_v")
    bench = sim.load_bench(signed["name"])
    for c, res in signed["figures"]["extracted"]["dc"].items():
        assert res["states"] == list(sim.bench_states(bench))
        for st in res["states"]:
            assert {f"vce_{q}" for q in bench.NPNS} <= set(res[st]), f"{c}/{st}: a VCE is not measured"


def test_every_bench_verdict_passes(signed):
    for which in ("extracted", "schematic"):
        bad = {k: v for k, v in signed["figures"][which]["verdicts"].items() if not v["ok"]}
        assert not bad, f"{signed['name']} {which}: {bad}"


def test_swing_at_least_the_stated_swing(signed):
    """A follower into the pad: its swing_pad verdict; ecl_buf: its DC and
    transient swing verdicts (each leg and the difference); bias_mirror
    drives a bias track and states no swing (no transient test)."""
    bench = sim.load_bench(signed["name"])
    verdicts = signed["figures"]["extracted"]["verdicts"]
    if bench.STATED_SWING_PAD_MV is not None:
        v = verdicts["swing_pad"]
        assert v["ok"], v
        assert bench.STATED_SWING_PAD_MV >= spec.limit("swing_pad_single_ended_min_mv")
    elif getattr(bench, "STATED_SWING_MV", None) is not None:
        for k in ("swing", "swing_dc"):
            assert verdicts[k]["ok"], verdicts[k]
        assert bench.STATED_SWING_MV >= spec.limit("swing_pad_single_ended_min_mv")
    else:
        assert not sim.has_tran(bench) and not any("swing" in k for k in verdicts), verdicts


@pytest.mark.proves("fig.vce_transient")
def test_transient_vce_of_every_npn_reported_and_compared(signed):
    """fig.vce_transient: least and greatest VCE of every npn13G2 over the
    transient at typ and slow, on both netlists, in the report's table beside
    the model's stated range; the extracted against the schematic is part of
    sim.compare (a unit test shows that compare catches min for max)."""
    name = signed["name"]
    bench = sim.load_bench(name)
    lo, hi = sim.model_vce_range()
    if not sim.has_tran(bench):
        # no transient bench (bias_mirror: no logic); the report says so instead
        for which in ("extracted", "schematic"):
            assert signed["figures"][which]["tran"] == {}
        assert f"No transient test: {bench.NO_TRAN}" in flow.report(signed, "test")
        return
    for which in ("extracted", "schematic"):
        tr = signed["figures"][which]["tran"]
        assert set(tr) == {"typ", "slow"}
        for c, f in tr.items():
            for q in bench.NPNS:
                a, b = f[f"vce_{q}_min"], f[f"vce_{q}_max"]
                assert a < b, f"{which} {c} {q}: least {a} not below greatest {b}"
        rows = sim.vce_table(tr)
        assert rows[0].count(f"{lo:g} to {hi:g} V") == 1
        assert len(rows) == 2 + 2 * len(bench.NPNS)
    text = flow.report(signed, "test")
    assert "fig.vce_transient" in text


def test_extracted_figures_agree_with_the_schematic_simulation(signed):
    s = step(signed, "sim.compare")
    assert s.ok, s.detail


def test_abuts_every_cell_built_before_it(signed):
    name = signed["name"]
    for other in flow.abut_partners(name):
        s = step(signed, f"drc.abut.{other}")
        assert s.ok, s.detail


@pytest.mark.proves("ci.drc")
def test_every_array_the_sign_off_built_abuts(signed):
    """A DRC zero on an array speaks of the cells side by side only if they
    are: the sign-off's own placement steps pass, and each array GDS it
    built, judged again here from its file, abuts as the sign-off builds it."""
    from etile import abut
    name, b, run = signed["name"], signed["built"], Path(signed["run"])
    assert step(signed, "abut.array").ok, step(signed, "abut.array").detail
    assert abut.problems(b["array_gds"], b["array_top"], cellmod.array_rows(b["top"])) == []
    for other in flow.abut_partners(name):
        s = step(signed, f"abut.pair.{other}")
        assert s.ok, s.detail
        top = f"{b['top']}_{other}_abut"
        assert abut.problems(run / f"{top}.gds", top, cellmod.pair_rows(b["top"], other)) == []


def test_bias_band_holds_the_vb_track_or_nothing(signed, tmp_path):
    """Cells with a tail or the bias reference carry the VB track over the full
    width; every other cell keeps the band free, so the block's VB stripe can
    cross it. Planted: a Metal3 square in the band of a copy (a cell without
    VB), or a cut across the track (a cell with VB), is caught."""
    import klayout.db as kdb
    name, gds = signed["name"], signed["built"]["gds"]
    ports = cellmod.load_cell(name).PORTS
    assert cellmod.bias_band_problems(gds, name, ports) == []
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    li = ly.layer(30, 0)
    y = round(cellmod.BIAS_Y / ly.dbu)
    x = round(signed["built"]["width"] / 2 / ly.dbu)
    if "VB" in ports:
        # cut the track: every Metal3 shape of the cell (and of its children) loses 0.5 um across the band
        cut = kdb.Region(kdb.Box(x - 250, y - 1000, x + 250, y + 1000))
        m3 = kdb.Region(top.begin_shapes_rec(li)) - cut
        for c in ly.each_cell():
            c.shapes(li).clear()
        top.shapes(li).insert(m3)
    else:
        top.shapes(li).insert(kdb.Box(x - 200, y - 200, x + 200, y + 200))
    bad = tmp_path / f"{name}.gds"
    ly.write(str(bad))
    probs = cellmod.bias_band_problems(bad, name, ports)
    assert len(probs) == 1 and "bias band" in probs[0], probs


@pytest.mark.proves("ci.lef_equal")
def test_committed_lef_equals_regenerated(signed):
    name = signed["name"]
    committed = flow.cell_dir(name) / f"{name}.lef"
    assert committed.is_file(), f"{committed} is not committed"
    assert committed.read_text() == signed["lef"].read_text(), "run `make lef` and commit the LEF"
    assert lef.check(committed, signed["built"]["gds"], name) == []
    assert pins.problems(lef.parse(committed)[name]) == []      # each pin's DIRECTION and USE (tests/test_pins.py)


@pytest.mark.proves("damage.lef_pin_off_shape")
def test_lef_pin_moved_off_its_shape_is_caught(signed, tmp_path):
    name = signed["name"]
    bench = sim.load_bench(name)
    pin = bench.INPUT or bench.OUTPUT
    text = signed["lef"].read_text()
    m = re.search(rf"(PIN {pin}\n.*?RECT )([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)", text, re.S)
    assert m, f"pin {pin} has no RECT in the LEF"
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:])
    dx = (x2 - x1) + 1.0            # one pin width and 1 um to the side
    moved = text[:m.start(2)] + f"{x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f}" + text[m.end(5):]
    bad = tmp_path / f"{name}.lef"
    bad.write_text(moved)
    probs = lef.check(bad, signed["built"]["gds"], name)
    assert any(f"pin {pin}" in p for p in probs), probs


@pytest.mark.proves("ci.no_kit_cell")
def test_no_cell_equals_a_kit_cell(signed, tmp_path):
    name = signed["name"]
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
    assert nokitcell.find_copies(planted, [name]) == []


# ------------------------------------------------------------ LVS alone, schematic copies

FIN, FPAST = dmg.netgen_factor(0.95), dmg.netgen_factor(1.05)
# KLayout's deck compares device parameters exactly (SG13G2 toolchain notes, section 4; 2e-7
# relative passed and 2e-6 failed on our probe): 2e-6 is just past it.
K_IN, K_PAST = 1 + 2e-7, 1 + 2e-6


def _devices(cell: str, kind: str) -> list[str]:
    """Names of the schematic's devices of one kind ('res', 'npn'), in its order."""
    sub = netlist.parse(flow.schematic(cell).read_text())[cell]
    names = [d.name for d in sub.devices if d.kind == kind]
    assert names, f"{cell}: no {kind} device to damage"
    return names


def _res(cell, i):
    r = _devices(cell, "res")
    return r[i % len(r)]


def _nx_other(cell):
    sub = netlist.parse(flow.schematic(cell).read_text())[cell]
    q = next(d for d in sub.devices if d.kind == "npn")
    return q.name, int(q.params["nx"]) % 2 + 1       # 2 -> 1, 1 -> 2


# (case, transform(text, cell), KLayout must match, netgen must match); the
# resistor cases take the schematic's first and second kit resistor (the one
# resistor twice, where there is one)
SCH_DAMAGE = [
    ("untouched", lambda t, c: t, True, True),
    ("ports_first_two_swapped", lambda t, c: dmg.swap_ports(t, *cellmod.load_cell(c).PORTS[:2], c), False, False),
    ("ports_VCC_VT_swapped", lambda t, c: dmg.swap_ports(t, "VCC", "VT", c), False, False),
    ("res_w_klayout_inside", lambda t, c: dmg.scale_param(t, _res(c, 0), "w", K_IN), True, True),
    ("res_w_klayout_past", lambda t, c: dmg.scale_param(t, _res(c, 0), "w", K_PAST), False, True),
    ("res_l_netgen_inside", lambda t, c: dmg.scale_param(t, _res(c, 1), "l", FIN), False, True),
    ("res_l_netgen_past", lambda t, c: dmg.scale_param(t, _res(c, 1), "l", FPAST), False, False),
    ("res_w_netgen_past_down", lambda t, c: dmg.scale_param(t, _res(c, 0), "w", 1 / FPAST), False, False),
    ("npn_nx_changed", lambda t, c: dmg.set_nx(t, *_nx_other(c)), False, False),
]


@pytest.mark.proves("damage.subckt_ports_swapped", "damage.device_w_or_l_past_tolerance")
@pytest.mark.parametrize("case, transform, k_match, n_match", SCH_DAMAGE, ids=[c[0] for c in SCH_DAMAGE])
def test_lvs_alone_catches_schematic_damage(signed, case, transform, k_match, n_match):
    name, built = signed["name"], signed["built"]
    src = flow.schematic(name).read_text()
    text = transform(src, name)
    assert (text == src) is (case == "untouched")
    d = run_dir(f"ci-{name}-schdamage", fresh=False) / case
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    sch = d / f"{name}.spice"
    sch.write_text(text)
    mod_ports = cellmod.load_cell(name).PORTS
    k = lvs_klayout.run(built["gds"], name, sch, d / "k", ports=mod_ports, layout_spice=built["lvs_spice"])
    n = lvs_netgen.run(built["lvs_spice"], sch, name, d / "n", ports=mod_ports)
    listed = set(unmet.ids())
    bad = lvs_alone_misses(name, case, {"klayout": (k, k_match), "netgen": (n, n_match)}, listed)
    assert not bad, "\n".join(bad)


def lvs_alone_miss_id(cell: str, case: str, tool: str) -> str:
    return f"miss.lvs_alone.{cell}.{case}.{tool}"


def lvs_alone_misses(cell: str, case: str, results: dict, listed: set[str]) -> list[str]:
    """What is wrong with one schematic-damage case: a tool whose verdict is
    not the expected one fails unless the unmet list holds its row (a listed
    miss, which stays in); a listed row whose tool now gives the expected
    verdict fails too (the row must go)."""
    bad = []
    for tool, (r, want) in results.items():
        row = lvs_alone_miss_id(cell, case, tool)
        if r.match is not want and row not in listed:
            bad.append(f"{tool}: match {r.match}, expected {want}; {row} is not on the unmet list\n"
                       + "\n".join(r.details))
        elif r.match is want and row in listed:
            bad.append(f"{tool}: gives the expected verdict; the unmet list still holds {row}")
    return bad


class _R:
    def __init__(self, match):
        self.match, self.details = match, []


def test_lvs_alone_listed_miss_unlisted_and_stale_rows():
    row = lvs_alone_miss_id("c", "ports_VCC_VT_swapped", "klayout")
    # a tool that matched where it should not: a miss, passing only when listed
    assert lvs_alone_misses("c", "ports_VCC_VT_swapped", {"klayout": (_R(True), False)}, set())
    assert not lvs_alone_misses("c", "ports_VCC_VT_swapped", {"klayout": (_R(True), False)}, {row})
    # the row names its cell, case and tool: another's row does not cover it
    assert lvs_alone_misses("c", "ports_VCC_VT_swapped", {"netgen": (_R(True), False)}, {row})
    assert lvs_alone_misses("d", "ports_VCC_VT_swapped", {"klayout": (_R(True), False)}, {row})
    # the expected verdict with the row still listed: stale
    assert lvs_alone_misses("c", "ports_VCC_VT_swapped", {"klayout": (_R(False), False)}, {row})
    assert not lvs_alone_misses("c", "ports_VCC_VT_swapped", {"klayout": (_R(False), False)}, set())
