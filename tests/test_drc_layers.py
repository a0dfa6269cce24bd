"""The DRC gate on every layer the cells draw, not only Metal1 (etile.drc, flow.drc_step).

Unit tests (no tool runs):
  - the shared case c-drc-layers (six copies of rpd_ef, each with one
    spacing error on one of Metal1 to Metal5 and TopMetal1): the fixture
    folder holds its README byte for byte and the SHA-256 of its GDS, which
    are read from the shared folder beside the repository; the README's
    table (file, rule, the kit's count) is read by a parser that refuses a
    garbled row;
  - etile.drc.LAYERS: each layer's rule keys are in the deck's JSON, each
    layer drawn around a plant is a tabled one, each layer without a rule
    says why;
  - etile.drc.plant on a small cell written here: the gap is the rule less
    one grid step, or the rule itself for the control; the off-grid box is
    one database unit off the kit's grid, or on it; the input is unchanged;
    an unknown layer, a layer with no rule, a missing GDS or top cell is an
    error naming it that leaves no file; the template's grid, by which it
    steps, is the deck's (its offgrid table's GRID).

Flow tests (the kit's DRC deck, run_drc.py --no_density, through the
sign-off's own step flow.drc_step):
  - each file of the shared case gives exactly the rule and count its
    README names, and fails the step; rpd_ef as built gives 0 and passes;
  - the built cells draw exactly the layers etile.drc.LAYERS tables;
  - each tabled layer with a rule, planted alone on a copy of the built
    rpd_ef: just past its limit (a spacing one grid step below the rule, or
    a box one database unit off the grid) the report holds that rule alone
    and the step fails; at the limit (the control) the report is empty and
    the step passes;
  - a report that holds one item of every category the kit's report
    declares is counted item by item, each category once;
  - deliberate test bugs (patches in tests/cases/drc/, applied to a copy
    of etile/drc.py, never the product): a count that skips TopMetal1's
    rules, a deck run without its front-end tables, a count that skips the
    offgrid categories; each loses exactly the planted layers it should,
    and a comment-only control loses none.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from etile import REPO, EtileError, ReportError, cell, drc, flow, kit, rundir, shared, spec
from copies import check_fixture_sums_shared_case, check_patches_marked, fixture_sums, patched_etile

FIX = REPO / "tests" / "fixtures" / "c-drc-layers"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-drc-layers"
PATCHES = REPO / "tests" / "cases" / "drc"
CELL = "rpd_ef"                      # the cell the shared case and the plants damage
RULED = sorted(k for k, v in drc.LAYERS.items() if v.kind)


# ------------------------------------------------------------------ the shared case

def case_table(readme: Path) -> dict[str, tuple[str, int]]:
    """{file: (rule, count)} from the shared case's README table: the rule
    column and the kit's count column must name the same rule."""
    rows = {}
    for line in readme.read_text().splitlines():
        if not line.startswith("| rpd_ef."):
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) != 6:
            raise ReportError(f"{readme}: a row without six columns: {line}")
        m_rule = re.fullmatch(r"(\S+) [0-9.]+", cols[4])
        m_kit = re.match(r"(\d+) items?, (\S+?)(?: \(.*\))?$", cols[5])
        if not m_rule or not m_kit or m_rule[1] != m_kit[2]:
            raise ReportError(f"{readme}: rule and count not read from: {line}")
        rows[cols[0]] = (m_rule[1], int(m_kit[1]))
    if not rows:
        raise ReportError(f"{readme}: no row of the case's table")
    return rows


def test_fixture_is_the_shared_case():
    """The README byte for byte, and each GDS the shared folder holds with the sum the fixture names."""
    check_fixture_sums_shared_case(FIX, SHARED_CASE, 6)


def test_the_case_table_names_each_file_its_rule_and_count():
    rows = case_table(FIX / "README.md")
    assert sorted(rows) == sorted(fixture_sums(FIX))
    assert {r for r, _ in rows.values()} == {"M1.b", "M2.b", "M3.b", "M4.b", "M5.b", "TM1.b"}
    assert rows["rpd_ef.tm1_space.gds"] == ("TM1.b", 3)


@pytest.mark.parametrize("garble", [
    ("| 1 item, M2.b |", "| 1 item, M3.b |"),          # the two columns disagree
    ("| 1 item, M2.b |", "| one item, M2.b |"),        # no count
    ("| M2.b 0.21 |", "| M2.b |"),                     # no rule value
    ("| 0.15 | M2.b", "| M2.b"),                       # a column missing
])
def test_a_garbled_case_table_is_an_error_naming_the_row(tmp_path, garble):
    text = (FIX / "README.md").read_text()
    assert garble[0] in text
    bad = tmp_path / "README.md"
    bad.write_text(text.replace(garble[0], garble[1], 1))
    with pytest.raises(ReportError, match="rpd_ef.m2_space.gds"):
        case_table(bad)
    bad.write_text("# no table\n")
    with pytest.raises(ReportError, match="no row"):
        case_table(bad)


# ------------------------------------------------------------------ the layer table

def test_each_layer_rule_is_in_the_kits_deck():
    for key, layer in drc.LAYERS.items():
        assert layer.kind in ("space", "grid", ""), key
        if layer.kind == "space":
            assert drc.rule_value(layer.space) > 0 and drc.rule_value(layer.width) > 0, key
            assert re.fullmatch(r"[A-Za-z0-9]+\.b", layer.rule), key
        elif layer.kind == "grid":
            assert layer.rule.endswith("_Offgrid"), key
        else:
            assert layer.why and not layer.rule, key
        assert all(a in drc.LAYERS and drc.LAYERS[a].kind for a in layer.around), key
    assert len({v.rule for v in drc.LAYERS.values() if v.kind}) == len(RULED)
    # a plant stands apart from the cell's own shapes on every tabled layer
    assert drc.CLEAR_UM > max(drc.rule_value(v.space) for v in drc.LAYERS.values() if v.kind == "space")


def test_the_templates_grid_is_the_decks():
    """drc.plant steps and moves by the template's grid (etile.cell.GRID); the
    deck's offgrid table states its own (GRID = <n>.nm): the two must agree."""
    table = kit.kit_file("drc").parent / "rule_decks" / "geometry" / "3_1_offgrid.drc"
    m = re.findall(r"^\s*GRID\s*=\s*(\d+)\.nm\b", table.read_text(), re.M)
    assert len(m) == 1, f"{table}: no single 'GRID = <n>.nm' line"
    assert cell.GRID == pytest.approx(int(m[0]) / 1000)


# ------------------------------------------------------------------ plant, on a small cell

def _small(path: Path) -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 2000, 1000))
    ly.write(str(path))
    return path


def _boxes(gds: Path, layer) -> list:
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer)
    return sorted((s.box for s in ly.top_cell().shapes(li).each()), key=lambda b: (b.left, b.bottom))


@pytest.mark.parametrize("layer", RULED, ids=lambda k: drc.LAYERS[k].name)
def test_plant_is_one_grid_step_past_the_limit_and_the_control_at_it(tmp_path, layer):
    src = _small(tmp_path / "t.gds")
    before = src.read_bytes()
    grid = round(cell.GRID / 0.001)
    spec_ = drc.LAYERS[layer]
    for past in (True, False):
        d = drc.plant(src, "t", tmp_path / f"{past}.gds", layer, past)
        assert d["rule"] == spec_.rule and d["past"] is past
        boxes = _boxes(d["gds"], layer)
        if layer == (8, 0):
            boxes = [b for b in boxes if b.left > 2000]     # not the cell's own box
        assert all(b.left >= 2000 + 5000 for b in boxes)     # CLEAR_UM right of the cell
        if spec_.kind == "space":
            a, b = boxes
            rule = round(drc.rule_value(spec_.space) / 0.001)
            assert b.left - a.right == rule - (grid if past else 0)
            assert min(a.width(), a.height()) == round(drc.rule_value(spec_.width) / 0.001)
        else:
            (b,) = boxes
            assert (b.left % grid != 0) is past and b.right % grid == 0 and b.bottom % grid == 0
        for other in spec_.around:
            hull = [x for x in _boxes(d["gds"], other) if x.left > 2000]
            assert len(hull) == 1 and all(hull[0].enlarged(-1000, -1000).contains(p)
                                          for x in boxes for p in (x.p1, x.p2))
    assert src.read_bytes() == before


def test_plant_bad_input_is_an_error_naming_it_and_leaves_no_file(tmp_path):
    src = _small(tmp_path / "t.gds")
    out = tmp_path / "out" / "p.gds"
    cases = [
        ((src, "t", out, (99, 0)), "(99, 0)"),
        ((src, "t", out, (26, 0)), "TRANS"),
        ((tmp_path / "none.gds", "t", out, (8, 0)), "none.gds"),
        ((src, "nocell", out, (8, 0)), "nocell"),
    ]
    for args, name in cases:
        with pytest.raises(EtileError, match=re.escape(name)):
            drc.plant(*args)
        assert not out.exists() and not (out.parent.exists() and any(out.parent.iterdir()))


# ------------------------------------------------------------------ flow: the kit's deck

def _judge_plant(d: dict, by_rule: dict, ok: bool) -> str | None:
    """None when the step judged the plant as it must: past, the plant's rule
    alone and the step fails; the control, an empty report and a pass."""
    if d["past"]:
        if set(by_rule) != {d["rule"]} or ok:
            return f"{d['name']} past: {by_rule}, step {'pass' if ok else 'FAIL'}"
    elif by_rule or not ok:
        return f"{d['name']} control: {by_rule}, step {'pass' if ok else 'FAIL'}"
    return None


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(case_table(FIX / "README.md")) + ["as built"])
def test_each_file_of_the_shared_case_gives_its_rule_and_count(name):
    run = rundir.run_dir(f"ci-drc-case-{name.replace(' ', '-')}")
    if name == "as built":
        r, s = flow.drc_step("drc.cell", shared.built(CELL)["gds"], CELL, run)
        assert r.count == 0 and r.by_rule == {} and s.ok, s.detail
        return
    gds = SHARED_CASE / name
    assert hashlib.sha256(gds.read_bytes()).hexdigest() == fixture_sums(FIX)[name], name
    rule, count = case_table(FIX / "README.md")[name]
    r, s = flow.drc_step("drc.cell", gds, CELL, run)
    assert r.by_rule == {rule: count} and r.count == count, r.by_rule
    assert not s.ok and f"{count} errors" in s.detail, s.detail


@pytest.mark.flow
def test_the_cells_draw_exactly_the_tabled_layers():
    drawn = {}
    for name in flow.built_cells():
        b = shared.built(name)
        for key in drc.drawn_layers(b["gds"], b["top"]):
            drawn.setdefault(key, []).append(name)
    missing = sorted(set(drawn) - set(drc.LAYERS))
    assert not missing, f"drawn but not in etile.drc.LAYERS: {[(k, drawn[k]) for k in missing]}"
    assert sorted(set(drc.LAYERS) - set(drawn)) == [], "tabled layers no cell draws"


@pytest.mark.flow
@pytest.mark.proves("damage.spacing_below_rule")
@pytest.mark.parametrize("layer", RULED, ids=lambda k: drc.LAYERS[k].name)
def test_one_planted_error_on_each_layer_fails_the_drc_step_alone(layer):
    name = drc.LAYERS[layer].name
    run = rundir.run_dir(f"ci-drc-plant-{name}")
    b = shared.built(CELL)
    plants = [drc.plant(b["gds"], b["top"], run / f"{CELL}.{name}.{p}.gds", layer, past)
              for p, past in (("past", True), ("control", False))]
    with ThreadPoolExecutor(2) as ex:
        steps = list(ex.map(lambda d: flow.drc_step("drc.cell", d["gds"], d["top"], d["gds"].with_suffix("")),
                            plants))
    for d, (r, s) in zip(plants, steps):
        assert _judge_plant(d, r.by_rule, s.ok) is None, _judge_plant(d, r.by_rule, s.ok)


@pytest.mark.flow
def test_every_category_the_kits_report_declares_is_counted():
    """The kit's own report of rpd_ef as built, given one item of each category it declares."""
    run = rundir.run_dir("ci-drc-categories")
    r = drc.run(shared.built(CELL)["gds"], CELL, run)
    root = ET.parse(r.report).getroot()
    names = [c.findtext("name") for c in root.find("categories")]
    assert len(names) > 500 and len(set(names)) == len(names)
    assert {v.rule for v in drc.LAYERS.values() if v.kind} <= set(names)
    items = root.find("items")
    assert len(items) == 0
    for n in names:
        item = ET.SubElement(items, "item")
        ET.SubElement(item, "category").text = f"'{n}'"
        ET.SubElement(item, "cell").text = CELL
        ET.SubElement(ET.SubElement(item, "values"), "value").text = "edge-pair: (0,0;1,0)|(0,0.1;1,0.1)"
    filled = run / "every_category.lyrdb"
    ET.ElementTree(root).write(filled, encoding="utf-8", xml_declaration=True)
    count, by_rule = drc.parse_lyrdb(filled)
    assert count == len(names) and by_rule == {n: 1 for n in names}


# ------------------------------------------------------------------ deliberate bugs in a copy

# each bug and the planted layers whose rule it loses, of the layers LOSS_PLANTS
BUGS = {
    "bug.count_skips_topmetal1.patch": {"TopMetal1"},
    "bug.deck_without_front_end.patch": {"Activ", "GatPoly", "Cont"},
    "bug.count_skips_offgrid.patch": {"EmWind"},
}
LOSS_PLANTS = [(126, 0), (1, 0), (5, 0), (6, 0), (33, 0), (8, 0)]


def test_the_patches_are_marked_as_deliberate_bugs_or_the_control():
    check_patches_marked(PATCHES, BUGS)


@pytest.mark.flow
@pytest.mark.parametrize("patch", [*BUGS, "control.comment_only.patch"])
def test_a_count_that_loses_a_layers_rules_fails_the_plant_check(tmp_path, patch):
    """The copy's flow.drc_step on each past plant of LOSS_PLANTS, in a separate Python.
    A count that skips some rules is refused by drc.run where the deck's exit
    says errors and the count is 0 (here: a plant whose only errors are
    skipped); either way the plant's check does not pass."""
    b = shared.built(CELL)
    plants = [drc.plant(b["gds"], b["top"], tmp_path / f"{drc.LAYERS[k].name}.gds", k) for k in LOSS_PLANTS]
    root = patched_etile(PATCHES / patch, tmp_path / "copy", "drc.py")
    script = ("import json, sys\nfrom pathlib import Path\nfrom concurrent.futures import ThreadPoolExecutor\n"
              "from etile import flow\n"
              f"assert Path(flow.__file__).resolve().parent == Path({str(root / 'etile')!r}).resolve()\n"
              "gds = [Path(p) for p in sys.argv[1:]]\n"
              "def go(g):\n"
              "    try:\n"
              "        r, s = flow.drc_step('drc.cell', g, 'rpd_ef', g.with_suffix(''))\n"
              "    except Exception as e:\n"
              "        return {'refused': str(e)}, None\n"
              "    return r.by_rule, s.ok\n"
              "with ThreadPoolExecutor(3) as ex:\n"
              "    print(json.dumps(list(ex.map(go, gds))))\n")
    env = dict(os.environ, PYTHONPATH=str(root), ETILE_CELLS=str(REPO / "cells"), ETILE_SPEC=str(spec.spec_path()),
               ETILE_BUILD=str(tmp_path / "build"))
    p = subprocess.run([sys.executable, "-c", script, *[str(d["gds"]) for d in plants]], cwd=root, env=env,
                       capture_output=True, text=True, timeout=1200)
    assert p.returncode == 0, p.stderr[-3000:]
    results = json.loads(p.stdout.strip().splitlines()[-1])
    # a plant the copy refuses with an error (its count 0 beside the deck's exit 1) is lost as well
    lost = {d["name"] for d, (by_rule, ok) in zip(plants, results) if ok is None or _judge_plant(d, by_rule, ok)}
    assert lost == BUGS.get(patch, set()), (patch, lost, results)
