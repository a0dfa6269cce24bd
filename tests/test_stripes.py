"""Signal pin stripes and differential pairs against the template
(etile.stripes), and the sign-off step lef.stripes.

Unit tests (no kit tool runs; LEF views read as text, small GDS files
written here):
  - the shared case c-pair-tracks (the ecl_buf and ecl_mux2 LEF views of
    8edd83e): ecl_buf's view passes, ecl_mux2's is refused for Y / YN alone,
    naming both stripes and the distance; the fixture folder holds the case
    byte for byte; the command line on it and on every committed view;
  - every committed view passes, and on every committed view each pair
    alone with its complement's stripe one track nearer or farther (2 or 4
    tracks apart), or moved up until the two stripes have no y in common
    (touching: refused; sharing one grid step: passes), is refused naming
    that pair alone;
  - the stripe reader: a stripe cut by a via pad or with a jog on one side
    stays one stripe; a jog, a pad or a wide plate alone is none; a stripe
    no longer than it is wide is none;
  - each term of the rule just past its limit, each side: the stripe's
    centre one grid step off a track; its edge one grid step inside and
    exactly at pin_edge from each row edge; two stripes; none; a pair one
    grid step nearer and farther than the template's distance;
  - the GDS reader (pin boxes on 10/2 under labels on 10/25): a box one
    grid step too wide or too narrow, a label on another metal, a box moved
    off its track; a GDS with a signal label fewer or more than the view,
    or none, is refused naming each;
  - the naming rule finds every pair that the cells' benches name;
  - bad input: a missing or garbled LEF (exit 2 from the command line), a
    missing GDS.

Flow tests (the test run's shared builds): every built cell's GDS pin shapes
agree with its committed LEF's stripes; the deliberate bug of
tests/cases/stripes/ (ecl_mux2's outputs back above the followers, as
landed at 8edd83e: the input of issue 28), applied to a copy, through the
sign-off's own LEF steps (flow.lef_steps: lef.stripes fails naming Y / YN in
the LEF and in the GDS, the other LEF steps pass) and `make lef`'s writer
(flow.regenerate_lef: refused, the copy's committed view left alone); a
comment-only control through the same path passes.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from etile import REPO, EtileError, ReportError, cell as cellmod, flow, lef, magic, shared, sim, stripes
from etile.cli import run as cli_run
from etile.template import TEMPLATE
from copies import check_fixture_is_shared_case

FIX = REPO / "tests" / "fixtures" / "c-pair-tracks"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-pair-tracks"
PATCHES = REPO / "tests" / "cases" / "stripes"
CELLS = flow.built_cells()
T = TEMPLATE
GRID = T.grid
APART = T.pair_tracks * T.site_w


def committed(name: str) -> Path:
    return REPO / "cells" / name / f"{name}.lef"


def track(k: int) -> float:
    return T.site_w / 2 + k * T.site_w


def stripe_rect(x: float, y0: float, y1: float) -> tuple[str, tuple[float, float, float, float]]:
    return ("Metal2", (round(x - T.pin_w / 2, 4), y0, round(x + T.pin_w / 2, 4), y1))


def macro(pins: dict[str, list], width: float = 20.16) -> lef.Macro:
    return lef.Macro("cellx", (width, T.row_h),
                     {n: lef.Pin(n, "INPUT", "SIGNAL", list(r)) for n, r in pins.items()}, [])


def judge(pins: dict[str, list], width: float = 20.16) -> list[str]:
    m = macro(pins, width)
    return stripes.problems(stripes.lef_stripes(m), width)


def shifted(text: str, pin: str, dx: float = 0.0, dy: float = 0.0) -> str:
    """The LEF text with every RECT of `pin` moved by (dx, dy)."""
    m = re.search(rf"^  PIN {re.escape(pin)}\n(.*?)^  END {re.escape(pin)}\n", text, re.M | re.S)
    assert m, pin

    def mv(r: re.Match) -> str:
        v = [float(x) for x in r.group(2).split()]
        v = [v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy]
        return r.group(1) + " ".join(f"{a:.3f}" for a in v) + " ;"
    block = re.sub(r"(RECT )([-0-9. ]+?) ;", mv, m.group(0))
    assert block != m.group(0)
    return text[:m.start()] + block + text[m.end():]


def judge_text(text: str, name: str, tmp_path: Path) -> list[str]:
    f = tmp_path / f"{name}.lef"
    f.write_text(text)
    mac = lef.parse(f)[name]
    return stripes.problems(stripes.lef_stripes(mac), mac.size[0])


# ------------------------------------------------------------------ the shared case

def test_fixture_is_the_shared_case_byte_for_byte():
    check_fixture_is_shared_case(FIX, SHARED_CASE)


CASE_MUX2 = ["pair Y / YN: stripes at x 56.400 and 13.680, 42.720 um (89 tracks) apart, where the template's pair is "
             "3 tracks (1.44 um) apart"]


def test_the_case_ecl_buf_view_passes_and_the_ecl_mux2_view_is_refused_for_y_yn_alone():
    buf = lef.parse(FIX / "ecl_buf.lef")["ecl_buf"]
    assert stripes.problems(stripes.lef_stripes(buf), buf.size[0]) == []
    mux = lef.parse(FIX / "ecl_mux2.lef")["ecl_mux2"]
    got = stripes.lef_stripes(mux)
    # the README's table of the case: every stripe's centre
    assert {n: [s.x for s in v] for n, v in got.items()} == {
        "D0": [34.32], "D0N": [35.76], "D1": [34.32], "D1N": [35.76], "S": [34.32], "SN": [35.76],
        "Y": [56.40], "YN": [13.68]}
    assert stripes.problems(got, mux.size[0]) == CASE_MUX2


def test_command_line_on_the_case_and_the_committed_views(capsys):
    assert cli_run(stripes.main, [str(FIX / "ecl_mux2.lef")], "etile.stripes") == 1
    assert capsys.readouterr().out.splitlines() == [f"{FIX / 'ecl_mux2.lef'}: LEF ecl_mux2: {CASE_MUX2[0]}"]
    assert cli_run(stripes.main, [str(FIX / "ecl_buf.lef")], "etile.stripes") == 0
    assert capsys.readouterr().out.splitlines() == [
        f"{FIX / 'ecl_buf.lef'}: 4 signal pins, each one 0.30 Metal2 stripe on a track >= 1.5 from the row edges; "
        "pairs (tracks apart): A/AN 3, Y/YN 3"]
    assert cli_run(stripes.main, [str(committed(c)) for c in CELLS], "etile.stripes") == 0
    assert len(capsys.readouterr().out.splitlines()) == len(CELLS)


# ------------------------------------------------------------------ every committed view

@pytest.mark.parametrize("name", CELLS)
def test_the_committed_view_passes(name):
    mac = lef.parse(committed(name))[name]
    got = stripes.lef_stripes(mac)
    assert stripes.problems(got, mac.size[0]) == []
    assert all(len(v) == 1 for v in got.values())


def _pairs_of(name):
    return [(name, p, n) for p, n in stripes.pairs(lef.parse(committed(name))[name].pins)]


PAIRS = [x for c in CELLS for x in _pairs_of(c)]


def test_every_differential_cell_has_its_pairs():
    assert {c for c, _, _ in PAIRS} == {"ecl_buf", "ecl_dlatch", "ecl_mux2", "ecl_shift"}
    assert [(p, n) for c, p, n in PAIRS if c == "ecl_mux2"] == [("D0", "D0N"), ("D1", "D1N"), ("S", "SN"),
                                                               ("Y", "YN")]


@pytest.mark.parametrize("name,p,n", PAIRS)
@pytest.mark.parametrize("tracks", [-1, 1])
def test_each_pair_alone_one_track_nearer_or_farther_is_refused_naming_it(name, p, n, tracks, tmp_path):
    text = committed(name).read_text()
    mac = lef.parse(committed(name))[name]
    st = stripes.lef_stripes(mac)
    sign = 1 if st[n][0].x > st[p][0].x else -1            # the complement's side of the true leg
    probs = judge_text(shifted(text, n, dx=sign * tracks * T.site_w), name, tmp_path)
    want = T.pair_tracks + tracks
    assert len(probs) == 1 and probs[0].startswith(f"pair {p} / {n}: "), probs
    assert f"({want} tracks) apart" in probs[0], probs


@pytest.mark.parametrize("name,p,n", PAIRS)
def test_each_pair_alone_moved_apart_in_y_is_refused_when_no_y_is_shared(name, p, n, tmp_path):
    text = committed(name).read_text()
    mac = lef.parse(committed(name))[name]
    st = stripes.lef_stripes(mac)
    a, b = st[p][0], st[n][0]
    touch = round(a.y1 - b.y0, 4)                            # moved up by this, n's stripe starts where p's ends
    probs = judge_text(shifted(text, n, dy=touch), name, tmp_path)
    assert len(probs) == 1 and probs[0].startswith(f"pair {p} / {n}: ") and "not side by side" in probs[0], probs
    assert judge_text(shifted(text, n, dy=touch - GRID), name, tmp_path) == []


# ------------------------------------------------------------------ the stripe reader

def test_a_stripe_cut_by_a_via_pad_or_with_a_jog_on_one_side_is_one_stripe():
    x = track(20)
    pad = ("Metal2", (x - 0.24, 5.0, x + 0.24, 5.48))
    jog = ("Metal2", (x - 6.0, 6.0, x + T.pin_w / 2, 6.30))
    got = stripes.lef_stripes(macro({"A": [stripe_rect(x, 4.0, 5.0), pad, stripe_rect(x, 5.48, 7.0), jog]}))
    assert [(s.x, s.y0, s.y1) for s in got["A"]] == [(x, 4.0, 7.0)]


@pytest.mark.parametrize("what,rects", [
    ("a horizontal jog", [("Metal2", (5.0, 3.0, 9.0, 3.30))]),
    ("a via pad on a track", [("Metal2", (track(10) - 0.24, 3.0, track(10) + 0.24, 3.48))]),
    ("a wide plate", [("Metal2", (5.0, 3.0, 9.0, 6.0))]),
    ("a 0.30 square", [stripe_rect(track(10), 3.0, 3.0 + T.pin_w)]),
    ("a stripe one grid step too wide", [("Metal2", (track(10) - 0.15, 3.0, track(10) + 0.155, 6.0))]),
    ("a stripe one grid step too narrow", [("Metal2", (track(10) - 0.15, 3.0, track(10) + 0.145, 6.0))]),
    ("a stripe on Metal3", [("Metal3", stripe_rect(track(10), 3.0, 6.0)[1])]),
])
def test_no_stripe_is_refused(what, rects):
    assert judge({"A": rects}) == [f"pin A: no Metal2 stripe {T.pin_w:.2f} wide (the template's signal pin)"], what


def test_a_stripe_just_longer_than_wide_counts():
    assert judge({"A": [stripe_rect(track(10), 3.0, 3.0 + T.pin_w + GRID)]}) == []


def test_two_stripes_are_refused():
    probs = judge({"A": [stripe_rect(track(10), 3.0, 6.0), stripe_rect(track(14), 3.0, 6.0)]})
    assert len(probs) == 1 and probs[0].startswith("pin A: 2 Metal2 stripes"), probs


# ------------------------------------------------------------------ each term just past its limit

@pytest.mark.parametrize("dx", [-GRID, GRID])
def test_a_stripe_one_grid_step_off_its_track_is_refused(dx):
    probs = judge({"A": [stripe_rect(track(10) + dx, 3.0, 6.0)]})
    assert len(probs) == 1 and "off the Metal2 tracks" in probs[0], probs
    assert judge({"A": [stripe_rect(track(10), 3.0, 6.0)]}) == []


def _edge_lines(probs):
    return [p for p in probs if "of a row edge" in p]


def test_the_left_edge_term_at_and_just_past_pin_edge():
    at = T.pin_edge + T.pin_w / 2                                  # the stripe's left side on pin_edge
    assert _edge_lines(judge({"A": [stripe_rect(at, 3.0, 6.0)]})) == []
    assert len(_edge_lines(judge({"A": [stripe_rect(at - GRID, 3.0, 6.0)]}))) == 1


def test_the_right_edge_term_at_and_just_past_pin_edge():
    x = track(30)
    w_at = x + T.pin_w / 2 + T.pin_edge                            # the stripe's right side pin_edge from the edge
    assert judge({"A": [stripe_rect(x, 3.0, 6.0)]}, width=w_at) == []
    probs = judge({"A": [stripe_rect(x, 3.0, 6.0)]}, width=w_at - GRID)
    assert len(probs) == 1 and probs == _edge_lines(probs), probs


@pytest.mark.parametrize("d,ok", [(APART, True), (APART - T.site_w, False), (APART + T.site_w, False),
                                  (APART - GRID, False), (APART + GRID, False)])
def test_the_pair_distance_each_side_of_the_template_s(d, ok):
    x = track(20)
    probs = judge({"Y": [stripe_rect(x, 3.0, 6.0)], "YN": [stripe_rect(round(x + d, 4), 3.0, 6.0)]})
    pair = [p for p in probs if p.startswith("pair Y / YN: stripes at x")]
    assert (pair == []) == ok, probs
    if ok:
        assert probs == []


@pytest.mark.parametrize("order", [("Y", "YN"), ("YN", "Y")])
def test_the_pair_distance_does_not_depend_on_which_leg_is_left(order):
    x = track(20)
    left, right = order
    assert judge({left: [stripe_rect(x, 3.0, 6.0)], right: [stripe_rect(x + APART, 3.0, 6.0)]}) == []
    probs = judge({left: [stripe_rect(x, 3.0, 6.0)], right: [stripe_rect(x + APART + T.site_w, 3.0, 6.0)]})
    assert len(probs) == 1 and probs[0].startswith("pair Y / YN:") and "(4 tracks) apart" in probs[0], probs


def test_rails_are_not_signal_pins_and_a_pin_without_complement_is_no_pair():
    assert stripes.signal_pins(["VCC", "VEE", "VT", "VB", "A", "OUT"]) == ["A", "OUT"]
    assert stripes.pairs(["A", "AN", "OUT", "X", "VCC", "CLK", "CLKN", "YN"]) == [("A", "AN"), ("CLK", "CLKN")]


@pytest.mark.parametrize("name", CELLS)
def test_the_naming_rule_finds_every_pair_the_cell_s_bench_names(name):
    bench = sim.load_bench(name)
    named = {(getattr(bench, a, None), getattr(bench, a + "_N", None))
             for a in ("INPUT", "INPUT2", "OUTPUT", "CLOCK")}
    named = {pair for pair in named if pair[0] and pair[1]}
    found = set(stripes.pairs(lef.parse(committed(name))[name].pins))
    assert named <= found, (named, found)


# ------------------------------------------------------------------ the GDS reader

def write_gds(path: Path, pins: dict[str, tuple[tuple[float, float, float, float], int]]) -> Path:
    """A cell `cellx` with, for each pin, a pin box on <layer>/2 and a label on <layer>/25 at its centre."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("cellx")
    for name, (box, layer) in pins.items():
        b = kdb.DBox(*box)
        c.shapes(ly.layer(layer, 2)).insert(b)
        c.shapes(ly.layer(layer, 0)).insert(b)
        c.shapes(ly.layer(layer, 25)).insert(kdb.DText(name, b.center().x, b.center().y))
    ly.write(str(path))
    return path


def _box(x, y0=3.0, y1=6.0, w=T.pin_w):
    return (round(x - T.pin_w / 2, 4), y0, round(x - T.pin_w / 2 + w, 4), y1)


def test_the_gds_reader_on_a_good_pair(tmp_path):
    g = write_gds(tmp_path / "a.gds", {"Y": (_box(track(20)), 10), "YN": (_box(track(20) + APART), 10),
                                        "VT": ((0, 16.97, 20.16, 17.47), 30)})
    got = stripes.gds_stripes(g, "cellx")
    assert sorted(got) == ["Y", "YN"] and [s.x for s in got["Y"]] == [track(20)]
    assert stripes.problems(got, 20.16) == []


@pytest.mark.parametrize("w", [T.pin_w - GRID, T.pin_w + GRID])
def test_the_gds_reader_refuses_a_box_one_grid_step_off_the_width(tmp_path, w):
    g = write_gds(tmp_path / "a.gds", {"A": (_box(track(20), w=w), 10)})
    probs = stripes.problems(stripes.gds_stripes(g, "cellx"), 20.16)
    assert any(f"is {w:.3f} wide, not {T.pin_w:.2f}" in p for p in probs), probs


def test_the_gds_reader_refuses_a_label_on_another_metal_and_a_box_off_its_track(tmp_path):
    g = write_gds(tmp_path / "a.gds", {"A": (_box(track(20)), 30), "B": (_box(track(10) + GRID), 10)})
    probs = stripes.problems(stripes.gds_stripes(g, "cellx"), 20.16)
    assert probs[0] == f"pin A: no Metal2 stripe {T.pin_w:.2f} wide (the template's signal pin)"
    assert len(probs) == 2 and probs[1].startswith("pin B: stripe") and "off the Metal2 tracks" in probs[1]


def test_the_gds_reader_refuses_a_pair_far_apart(tmp_path):
    g = write_gds(tmp_path / "a.gds", {"Y": (_box(track(20)), 10), "YN": (_box(track(10)), 10)})
    probs = stripes.problems(stripes.gds_stripes(g, "cellx"), 20.16)
    assert len(probs) == 1 and "(10 tracks) apart" in probs[0], probs


def test_the_gds_is_judged_on_every_signal_pin_of_the_view(tmp_path):
    """A GDS with fewer signal labels than the view, or none, is refused
    naming each missing pin; a label that is no pin of the view is refused
    naming it; the same labels as the view pass."""
    view = macro({"Y": [stripe_rect(track(20), 3.0, 6.0)], "YN": [stripe_rect(track(20) + APART, 3.0, 6.0)]})
    pair = {"Y": (_box(track(20)), 10), "YN": (_box(track(20) + APART), 10)}
    assert stripes.gds_problems(write_gds(tmp_path / "a.gds", pair), "cellx", view) == []
    only_y = write_gds(tmp_path / "b.gds", {"Y": pair["Y"]})
    assert stripes.gds_problems(only_y, "cellx", view) == \
        ["pin YN: a signal pin of the LEF with no label in the GDS"]
    none = write_gds(tmp_path / "c.gds", {"VT": ((0, 16.97, 20.16, 17.47), 30)})
    assert stripes.gds_problems(none, "cellx", view) == \
        [f"pin {n}: a signal pin of the LEF with no label in the GDS" for n in ("Y", "YN")]
    more = write_gds(tmp_path / "d.gds", {**pair, "A": (_box(track(10)), 10)})
    assert stripes.gds_problems(more, "cellx", view) == \
        ["pin A: a signal label in the GDS that is no pin of the LEF"]


# ------------------------------------------------------------------ bad input

def test_a_missing_or_garbled_lef_exits_2_naming_it(tmp_path, capsys):
    missing = tmp_path / "none.lef"
    assert cli_run(stripes.main, [str(missing)], "etile.stripes") == 2
    assert str(missing) in capsys.readouterr().err
    garbled = tmp_path / "g.lef"
    garbled.write_text(committed("ecl_buf").read_text()[:400])
    assert cli_run(stripes.main, [str(garbled)], "etile.stripes") == 2
    assert str(garbled) in capsys.readouterr().err
    with pytest.raises(ReportError):
        stripes.check(garbled)
    assert cli_run(stripes.main, [], "etile.stripes") == 2


def test_a_missing_gds_is_an_error_naming_it(tmp_path):
    with pytest.raises(EtileError, match="GDS not found"):
        stripes.check(committed("ecl_buf"), tmp_path / "none.gds", "ecl_buf")


# ------------------------------------------------------------------ flow: the builds

@pytest.mark.flow
@pytest.mark.parametrize("name", CELLS)
def test_the_built_gds_pin_shapes_agree_with_the_committed_view(name):
    b = shared.built(name)
    gds = stripes.gds_stripes(Path(b["gds"]), b["top"])
    mac = lef.parse(committed(name))[name]
    view = stripes.lef_stripes(mac)
    assert {n: [s.x for s in v] for n, v in gds.items()} == {n: [s.x for s in v] for n, v in view.items()}
    assert stripes.problems(gds, mac.size[0]) == []


SOURCE_BUGS = {"ecl_mux2.outputs_at_the_followers.patch": ("ecl_mux2", ("Y", "YN"))}
CONTROL = "control.ecl_mux2.comment_only.patch"


def test_the_patches_are_marked_as_deliberate_bugs_or_the_control():
    assert sorted(p.name for p in PATCHES.glob("*.patch")) == sorted([*SOURCE_BUGS, CONTROL])
    for n in SOURCE_BUGS:
        assert (PATCHES / n).read_text().startswith("# DELIBERATE TEST BUG"), n
    assert (PATCHES / CONTROL).read_text().startswith("# TEST CONTROL, not a bug")


@pytest.mark.flow
@pytest.mark.parametrize("patch", [*SOURCE_BUGS, CONTROL])
def test_a_layout_whose_pair_is_apart_fails_the_sign_off_s_lef_stripes_step(tmp_path, monkeypatch, patch):
    """The input of issue 28: the copy's layout (built here from the patched
    source) and its committed LEF agree (the LEF regenerated from it), so
    lef.check, lef.pins and lef.equal pass; lef.stripes must fail naming the
    pair in the LEF and in the GDS, and `make lef`'s writer must leave the
    committed view as it was."""
    name, pair = SOURCE_BUGS.get(patch, ("ecl_mux2", None))
    root = flow.patched_copy(name, PATCHES / patch, tmp_path / "copy")
    run = tmp_path / "layout"
    run.mkdir()
    mod, plan = cellmod.make_plan(name, run, root=root)
    gds = cellmod.write_layout(plan, run, magic.setup(run))
    view = root / name / f"{name}.lef"
    before = view.read_bytes()
    lef.write(gds, name, view, mod.PIN_DIRECTIONS)                     # the copy's committed LEF, regenerated
    monkeypatch.setenv("ETILE_CELLS", str(root))
    _, steps = flow.lef_steps(name, mod, gds, name, tmp_path / "run")
    got = {s.name: s for s in steps}
    assert list(got) == ["lef.check", "lef.pins", "lef.stripes", "lef.equal"]
    for ok in ("lef.check", "lef.pins", "lef.equal"):
        assert got[ok].ok, got[ok].detail
    fixed = view.read_bytes()
    view.write_bytes(before)
    (tmp_path / "lef").mkdir()
    out, probs = flow.regenerate_lef(name, mod, gds, name, tmp_path / "lef")
    if pair:
        p, n = pair
        lines = got["lef.stripes"].detail.split("; ")
        assert not got["lef.stripes"].ok
        assert [re.match(r"(LEF|GDS) \S+: pair (\S+) / (\S+):", x).groups() for x in lines] == \
            [("LEF", p, n), ("GDS", p, n)], lines
        assert probs == lines
        assert out != view and view.read_bytes() == before
    else:
        assert got["lef.stripes"].ok, got["lef.stripes"].detail
        assert probs == [] and out == view and fixed == before
