"""The template's substrate-tie rule, read from layouts (etile.ties, flow.ties_step).

The kit's deck does not check the tie spacing of these cells (its LU.b
measures from the N+ Activ of FETs), so the sign-off's tie steps
(ties.cell, ties.array, ties.abut.<other>) are the only check of it.

Unit tests (no tool runs):
  - the shared case c-tie-gap (ecl_dlatch as built, with its middle tie
    removed, with its three inner ties removed): the fixture folder holds its
    README byte for byte and the SHA-256 of its GDS, read from the shared
    folder beside the repository; the README's table (file, tie centres,
    greatest distance) is read by a parser that refuses a garbled row; the
    ties read from each file are the table's, the greatest gap is its
    number, the as-built file passes and the other two are refused, each
    miss naming the two ties around a gap past the pitch;
  - the layers read, by the names the kit deck's layers_def.drc gives them,
    are the deck's; the deck derives ptap as read here; its LU.b reads the
    N+ Activ of FETs only; the template's pitch is no more than the deck's LU_b;
  - small layouts written here (one row, or two rows with the second
    mirrored as the sign-off's arrays are): a gap, a left end and a right
    end each at the limit passes and one grid step past it fails, in either
    row while the other passes; the greatest gap and the longest end
    stretch reported are the greatest in both orders; a p+ tap with no Cont
    or inside NWell is no tie; a contacted p+ tap off the VEE net, a tie
    not under its row's VEE rail, a tie in no outline, a row with no tie and
    a row with no VEE rail are each a miss; a missing, unreadable GDS, a
    missing top cell or a layout with no outline is an error naming it;
  - the command line on the shared case and on bad input.

Flow tests:
  - every tie of each built cell removed in turn from a copy (the kit's
    ptap1 instance deleted, its VEE stack left, as the shared case does):
    the verdict and the ties named equal those worked out from the ptap1
    instances' placements that remain;
  - a deliberate test bug (tests/cases/ties/) applied to a copy of
    ecl_dlatch's source leaves its middle tie out; the copy's build fails
    the sign-off's tie steps on the cell and on its array, naming the two
    ties around the gap;
  - the kit's DRC (run_drc.py --no_density, through flow.drc_step) passes
    the shared case's middle_tie_removed: it is this check alone that
    refuses it.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from etile import REPO, EtileError, ReportError, cell, drc, flow, kit, shared, ties
from etile.template import TEMPLATE
from copies import check_fixture_sums_shared_case, check_patches_marked

FIX = REPO / "tests" / "fixtures" / "c-tie-gap"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-tie-gap"
PATCHES = REPO / "tests" / "cases" / "ties"
DBU = 0.001
GRID = TEMPLATE.grid
PITCH = TEMPLATE.tie_pitch
H = TEMPLATE.row_h


# ------------------------------------------------------------------ the shared case

def case_table(readme: Path) -> dict[str, tuple[list[float], float]]:
    """{file: (tie centres x, greatest distance)} from the shared case's
    README table; the greatest distance must be the greatest of the
    centres' neighbour distances."""
    rows = {}
    for line in Path(readme).read_text().splitlines():
        if not line.startswith("| ecl_dlatch."):
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) != 4:
            raise ReportError(f"{readme}: a row without four columns: {line}")
        try:
            xs = [float(v) for v in cols[1].split(",")]
            far = float(cols[2])
        except ValueError:
            raise ReportError(f"{readme}: tie centres or distance not read from: {line}") from None
        if len(xs) < 2 or abs(max(b - a for a, b in zip(xs, xs[1:])) - far) > 1e-6:
            raise ReportError(f"{readme}: the greatest distance is not that of the tie centres in: {line}")
        rows[cols[0]] = (xs, far)
    if not rows:
        raise ReportError(f"{readme}: no table rows")
    return rows


def test_fixture_is_the_shared_case():
    check_fixture_sums_shared_case(FIX, SHARED_CASE, 3)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("| 17.01 |", "| 17.O1 |"),
    lambda t: t.replace("| 34.02 |", "| 17.01 |"),
    lambda t: t.replace("1.02, 18.03, 52.05", "1.02; 18.03; 52.05"),
    lambda t: t.replace(" | 0 errors |", " |", 1),
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("| ecl_dlatch.")),
])
def test_a_garbled_case_table_is_an_error_naming_the_row(tmp_path, garble):
    text = (FIX / "README.md").read_text()
    bad = garble(text)
    assert bad != text
    (tmp_path / "README.md").write_text(bad)
    with pytest.raises(ReportError) as e:
        case_table(tmp_path / "README.md")
    assert "README.md" in str(e.value)


def test_the_case_table_reads_three_files():
    assert sorted(case_table(FIX / "README.md")) == sorted(p.name for p in SHARED_CASE.glob("*.gds"))


@pytest.mark.parametrize("name", sorted(case_table(FIX / "README.md")))
def test_each_file_of_the_shared_case_is_judged_as_its_readme_says(name):
    xs, far = case_table(FIX / "README.md")[name]
    gds = SHARED_CASE / name
    rows, misses, dbu = ties.read(gds, "ecl_dlatch")
    assert misses == [] and len(rows) == 1
    assert [round(x * dbu, 3) for x in rows[0].ties] == xs
    gap = ties.greatest([s for s in ties.stretches(rows[0], dbu) if s.kind == "gap"])
    assert gap.length == pytest.approx(far, abs=1e-9)
    misses, lines = ties.check(gds, "ecl_dlatch")
    over = [(a, b) for a, b in zip(xs, xs[1:]) if b - a > PITCH]
    assert len(misses) == len(over)
    for (a, b), m in zip(over, misses):
        assert f"the ties at x {a:.3f} and {b:.3f} are {b - a:.3f} apart, more than {PITCH:.3f}" in m, m
    step = flow.ties_step("ties.cell", gds, "ecl_dlatch")
    assert step.ok == (not over) == (far <= PITCH), step.detail
    assert f"{far:.3f}" in step.detail


def test_command_line_on_the_shared_case():
    files = [str(SHARED_CASE / n) for n in sorted(case_table(FIX / "README.md"))]
    r = subprocess.run([sys.executable, "-m", "etile.ties", *files], cwd=REPO, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 1, r.stderr
    assert "ecl_dlatch.as_built.gds: ecl_dlatch: ties within the pitch" in r.stdout
    assert "the ties at x 18.030 and 52.050 are 34.020 apart" in r.stdout
    assert "the ties at x 1.020 and 69.060 are 68.040 apart" in r.stdout
    r = subprocess.run([sys.executable, "-m", "etile.ties", files[0]], cwd=REPO, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr


# ------------------------------------------------------------------ the kit's deck

def _deck_text(name: str) -> str:
    p = kit.kit_file("drc").parent / "rule_decks" / name
    assert p.is_file(), p
    return p.read_text()


def test_the_layers_read_are_the_decks():
    text = _deck_text("layers_def.drc")
    for name, (ln, dt) in ties.DECK_LAYERS.items():
        m = re.search(rf"^{name} = (?:get_polygons|labels)\((\d+), (\d+)\)", text, re.M)
        assert m, f"{name} not in the deck's layers_def.drc"
        assert (int(m[1]), int(m[2])) == (ln, dt), name


def test_the_deck_derives_ptap_as_read_here_and_its_lu_b_reads_fets_only():
    main = (kit.kit_file("drc").parent / "ihp-sg13g2.drc").read_text()
    assert re.search(r"^\s*pactiv\s*= activ_drw\.and\(psd_drw\)", main, re.M)
    assert re.search(r"^\s*ptap = pactiv\.and\(pwell\)", main, re.M)
    assert re.search(r"^pwell = pwell_allowed\.not\(nwell_drw\)", main, re.M)
    assert re.search(r"^pwell_allowed = CHIP\.not\(pwell_block\)", main, re.M)
    assert re.search(r"^\s*nact_fet = nactiv\.and\(pwell\)", main, re.M)
    lu = _deck_text("feol/7_2_latchup.drc")
    assert re.search(r"lu_b = nact_fet\.not_interacting\(lu_b_ptap_sized\)", lu)


def test_the_templates_pitch_is_no_more_than_the_decks_lu_b():
    assert 0 < PITCH <= drc.rule_value("LU_b")


# ------------------------------------------------------------------ small layouts written here

def _box(cell_, ly, ld, x1, y1, x2, y2):
    cell_.shapes(ly.layer(*ld)).insert(kdb.DBox(x1, y1, x2, y2))


def _tie(top, ly, cx, cy, cont=True, stack=True, nwell=False):
    """A p+ tap 0.78 square centred at (cx, cy) (the kit's ptap1 size); with
    cont, a Cont and Metal1 on it; with stack, vias and metals up to
    TopVia1 over it, which join it to TopMetal1 drawn there."""
    L = ties.DECK_LAYERS
    for ld in (L["activ_drw"], L["psd_drw"]):
        _box(top, ly, ld, cx - 0.39, cy - 0.39, cx + 0.39, cy + 0.39)
    if nwell:
        _box(top, ly, L["nwell_drw"], cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0)
    if cont:
        _box(top, ly, L["cont_drw"], cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        _box(top, ly, L["metal1_drw"], cx - 0.25, cy - 0.25, cx + 0.25, cy + 0.25)
    if cont and stack:
        for n in ties.STACK[2:-1]:
            _box(top, ly, L[n], cx - 0.25, cy - 0.25, cx + 0.25, cy + 0.25)


def _row(top, ly, x0, widths, xs, r, label=True, **tie_kw):
    """Row r (0: y 0..H, VEE at the bottom; 1: y H..2H mirrored, VEE at the
    top, as the sign-off's arrays): outlines of the given widths from x0, the
    VEE rail (TopMetal1 2.40 wide on the VEE edge, labelled VEE), and a tie
    at each x, 0.72 inside the VEE edge."""
    L = ties.DECK_LAYERS
    y1, vee = (0.0, 0.0) if r == 0 else (H, 2 * H)
    x = x0
    for w in widths:
        _box(top, ly, cell.PR_BOUNDARY, x, y1, x + w, y1 + H)
        x += w
    _box(top, ly, L["topmetal1_drw"], x0, vee - 1.2, x, vee + 1.2)
    if label:
        top.shapes(ly.layer(*L["topmetal1_text"])).insert(kdb.DText("VEE", kdb.DTrans(x0 + 0.5, vee)))
    inward = 0.72 if r == 0 else -0.72
    for cx in xs:
        _tie(top, ly, cx, vee + inward, **tie_kw)


def _write(path: Path, build) -> Path:
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell("t")
    build(top, ly)
    ly.write(str(path))
    return path


def _even(width: float, n: int, end: float) -> list[float]:
    """n tie centres from `end` inside the left edge to `end` inside the right, evenly spaced."""
    return [round(end + (width - 2 * end) * i / (n - 1), 3) for i in range(n)]


def test_a_row_as_the_builder_places_it_passes(tmp_path):
    g = _write(tmp_path / "a.gds", lambda t, ly: _row(t, ly, 0, [70.08], _even(70.08, 5, 1.02), 0))
    misses, lines = ties.check(g, "t")
    assert misses == [] and len(lines) == 1
    assert "5 ties under the VEE rail at y 0.000" in lines[0]


def _limit_row(kind: str, step: float) -> tuple[list[float], list[float]]:
    """(widths, tie centres) of a row whose `kind` stretch ("gap", "left",
    "right") is at its limit plus step, every other stretch well inside."""
    if kind == "gap":
        return [PITCH + 12.0 + step], [1.0, 11.0, 11.0 + PITCH + step]
    if kind == "left":
        return [PITCH / 2 + 10.0 + step], [PITCH / 2 + step, PITCH / 2 + step + 9.0]
    return [PITCH / 2 + 10.0 + step], [1.0, 10.0]


@pytest.mark.parametrize("r", [0, 1])
@pytest.mark.parametrize("kind", ["gap", "left", "right"])
@pytest.mark.parametrize("past", [False, True])
def test_one_stretch_at_or_just_past_its_limit_in_one_row(tmp_path, r, kind, past):
    step = GRID if past else 0.0
    widths, xs = _limit_row(kind, step)
    # the other row: the same width, ties at 1, then 9 apart: well within
    other_w = widths[0]
    other = [1.0] + [1.0 + 9.0 * k for k in range(1, int((other_w - 2) // 9) + 1)] + [other_w - 1.0]
    other = sorted(set(round(x, 3) for x in other))

    def build(t, ly):
        _row(t, ly, 0, widths, xs, r)
        _row(t, ly, 0, [other_w], other, 1 - r)
    g = _write(tmp_path / "l.gds", build)
    misses, lines = ties.check(g, "t")
    if not past:
        assert misses == [], misses
        return
    assert len(misses) == 1, misses
    row = "row y 0.000..20.160" if r == 0 else "row y 20.160..40.320"
    assert misses[0].startswith(row + ": "), misses[0]
    limit = PITCH if kind == "gap" else PITCH / 2
    assert f"more than {limit:.3f}" in misses[0]
    assert f"{limit + GRID:.3f} apart" in misses[0]
    want = {"gap": "the ties at x", "left": "the row's left end", "right": "and the row's right end"}[kind]
    assert want in misses[0]


@pytest.mark.parametrize("order", [(5.0, 15.0), (15.0, 5.0)])
def test_the_greatest_gap_and_longest_end_are_reported_in_both_orders(tmp_path, order):
    a, b = order
    left, right = (3.0, 7.0) if a < b else (7.0, 3.0)
    xs = [left, left + a, left + a + b]
    w = xs[-1] + right
    g = _write(tmp_path / "o.gds", lambda t, ly: _row(t, ly, 0, [w], xs, 0))
    misses, lines = ties.check(g, "t")
    assert misses == []
    assert f"greatest gap: the ties at x {xs[0] if a > b else xs[1]:.3f}" in lines[0], lines[0]
    assert "are 15.000 apart (limit" in lines[0] and "are 5.000 apart" not in lines[0], lines[0]
    assert "are 7.000 apart (limit 10.000)" in lines[0] and "are 3.000 apart" not in lines[0], lines[0]


def test_every_stretch_past_its_limit_is_named(tmp_path):
    xs = [12.0, 35.0, 60.0]                      # left end 12, gaps 23 and 25, right end 13
    g = _write(tmp_path / "m.gds", lambda t, ly: _row(t, ly, 0, [73.0], xs, 0))
    misses, _ = ties.check(g, "t")
    assert len(misses) == 4, misses
    assert "left end (x 0.000) and the tie at x 12.000 are 12.000 apart" in misses[0]
    assert "the ties at x 12.000 and 35.000 are 23.000 apart" in misses[1]
    assert "the ties at x 35.000 and 60.000 are 25.000 apart" in misses[2]
    assert "the tie at x 60.000 and the row's right end (x 73.000) are 13.000 apart" in misses[3]


def test_the_rows_of_an_array_are_judged_across_their_seams(tmp_path):
    """Three outlines side by side in a row: the ties of neighbours are
    measured across the seam; outlines with no tie between are a gap."""
    good = _write(tmp_path / "s.gds", lambda t, ly: _row(t, ly, 0, [10.0, 10.0, 10.0], [1.0, 9.0, 11.0, 19.0, 21.0, 29.0], 0))
    assert ties.check(good, "t")[0] == []
    bad = _write(tmp_path / "b.gds", lambda t, ly: _row(t, ly, 0, [10.0, 20.0, 10.0], [1.0, 9.0, 31.0, 39.0], 0))
    misses, _ = ties.check(bad, "t")
    assert len(misses) == 1 and "the ties at x 9.000 and 31.000 are 22.000 apart" in misses[0], misses


def test_a_p_tap_without_cont_or_in_nwell_is_no_tie(tmp_path):
    """The npn13G2's ring is a p+ tap without Cont: not a tie, so a gap it
    sits in stays a gap; likewise Activ and pSD inside NWell."""
    for kw in ({"cont": False}, {"nwell": True}):
        def build(t, ly, kw=kw):
            _row(t, ly, 0, [40.0], [1.0, 39.0], 0)
            _tie(t, ly, 20.0, 0.72, **kw)
        misses, _ = ties.check(_write(tmp_path / "n.gds", build), "t")
        assert len(misses) == 1 and "the ties at x 1.000 and 39.000 are 38.000 apart" in misses[0], (kw, misses)
    ok = _write(tmp_path / "y.gds", lambda t, ly: _row(t, ly, 0, [40.0], [1.0, 20.0, 39.0], 0))
    assert ties.check(ok, "t")[0] == []


def test_a_contacted_p_tap_off_the_vee_net_is_a_miss(tmp_path):
    def build(t, ly):
        _row(t, ly, 0, [40.0], [1.0, 39.0], 0)
        _tie(t, ly, 20.0, 0.72, stack=False)
    misses, _ = ties.check(_write(tmp_path / "f.gds", build), "t")
    assert len(misses) == 2, misses
    assert "a p+ tap with Cont at x 20.000 y 0.720 is not on a VEE net" in misses[0]
    assert "the ties at x 1.000 and 39.000 are 38.000 apart" in misses[1]


def test_a_tie_not_under_the_rail_is_a_miss(tmp_path):
    """A tie on the VEE net through its own TopMetal1 (labelled VEE) in the
    middle of the row, not under the row's rail."""
    L = ties.DECK_LAYERS

    def build(t, ly):
        _row(t, ly, 0, [30.0], [1.0, 15.0, 29.0], 0)
        _tie(t, ly, 15.0, 8.0)
        _box(t, ly, L["topmetal1_drw"], 14.0, 7.0, 16.0, 9.0)
        t.shapes(ly.layer(*L["topmetal1_text"])).insert(kdb.DText("VEE", kdb.DTrans(15.0, 8.0)))
    misses, _ = ties.check(_write(tmp_path / "u.gds", build), "t")
    assert misses == ["row y 0.000..20.160: the tie at x 15.000 y 8.000 is not under the row's VEE rail"], misses


def test_a_tie_in_no_outline_a_row_without_ties_or_without_a_rail_is_a_miss(tmp_path):
    def stray(t, ly):
        _row(t, ly, 0, [10.0], [1.0, 9.0], 0)
        _tie(t, ly, 15.0, 0.72)
        _box(t, ly, ties.DECK_LAYERS["topmetal1_drw"], 9.0, -1.2, 16.0, 1.2)
    misses, _ = ties.check(_write(tmp_path / "s.gds", stray), "t")
    assert misses == ["the tie at x 15.000 y 0.720 lies in no cell outline"], misses
    misses, _ = ties.check(_write(tmp_path / "e.gds", lambda t, ly: _row(t, ly, 0, [10.0], [], 0)), "t")
    assert misses == ["row y 0.000..20.160: no tie under the row's VEE rail between its ends (x 0.000 and 10.000)"]
    misses, _ = ties.check(_write(tmp_path / "l.gds", lambda t, ly: _row(t, ly, 0, [10.0], [1.0, 9.0], 0,
                                                                          label=False)), "t")
    assert misses[:2] == [f"a p+ tap with Cont at x {x:.3f} y 0.720 is not on a VEE net" for x in (1, 9)], misses
    assert len(misses) == 3 and "covers neither its bottom nor its top edge" in misses[2], misses


def test_bad_input_is_an_error_naming_it(tmp_path):
    with pytest.raises(EtileError, match="GDS not found: .*none.gds"):
        ties.check(tmp_path / "none.gds", "t")
    (tmp_path / "bad.gds").write_bytes(b"not a GDS at all" * 8)
    with pytest.raises(EtileError, match="bad.gds is not a GDS KLayout can read"):
        ties.check(tmp_path / "bad.gds", "t")
    g = _write(tmp_path / "a.gds", lambda t, ly: _row(t, ly, 0, [10.0], [1.0, 9.0], 0))
    with pytest.raises(EtileError, match="a.gds has no cell nokit"):
        ties.check(g, "nokit")

    def no_outline(t, ly):
        _tie(t, ly, 1.0, 0.72)
    with pytest.raises(EtileError, match="t has no outline on prBoundary"):
        ties.check(_write(tmp_path / "o.gds", no_outline), "t")


def test_command_line_bad_input_is_one_line_exit_2(tmp_path):
    r = subprocess.run([sys.executable, "-m", "etile.ties", str(tmp_path / "none.gds")], cwd=REPO,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "none.gds" in r.stderr, r.stderr


# ------------------------------------------------------------------ the built cells

def _tie_instances(gds: Path, top: str) -> list[tuple[int, kdb.Box]]:
    """The ptap1 instances of top (index, placed bounding box of the
    instance's p+ tap), as the builder placed them."""
    ly, c = cell.read_top(gds, top)
    la = ly.layer(*ties.DECK_LAYERS["activ_drw"])
    out = []
    for i, inst in enumerate(c.each_inst()):
        if "__dev_ptap1_" in inst.cell.name:         # the builder names devices <cell>__dev_<device>_...
            out.append((i, inst.cell.bbox_per_layer(la).transformed(inst.cplx_trans)))
    return out


def _expected(width: int, boxes: list[kdb.Box]) -> list[tuple[float, float]]:
    """The stretches past their limits (in database units) from the tie boxes
    that remain, worked out here from the instances' placements."""
    xs = sorted((b.left + b.right) / 2 for b in boxes)
    pitch = round(PITCH / DBU)
    if not xs:
        return [(0, width)]
    out = [(0, xs[0])] if xs[0] > pitch / 2 else []
    out += [(a, b) for a, b in zip(xs, xs[1:]) if b - a > pitch]
    return out + ([(xs[-1], width)] if width - xs[-1] > pitch / 2 else [])


@pytest.mark.flow
@pytest.mark.parametrize("name", flow.built_cells())
def test_each_tie_of_a_built_cell_removed_in_turn(tmp_path, name):
    b = shared.built(name)
    gds, top = Path(b["gds"]), b["top"]
    assert flow.ties_step("ties.cell", gds, top).ok
    assert flow.ties_step("ties.array", Path(b["array_gds"]), b["array_top"]).ok
    insts = _tie_instances(gds, top)
    assert len(insts) >= 2, f"{name}: {len(insts)} ptap1 instances"
    width = round(b["width"] / DBU)
    for k, (idx, box) in enumerate(insts):
        ly, c = cell.read_top(gds, top)
        victim = list(c.each_inst())[idx]
        victim.delete()
        out = tmp_path / f"{name}.no{k}.gds"
        ly.write(str(out))
        left = [bx for j, (_, bx) in enumerate(insts) if j != k]
        want = _expected(width, left)
        misses, _ = ties.check(out, top)
        assert len(misses) == len(want), (name, k, misses, want)
        for (a, bb), m in zip(want, misses):
            assert f"{(bb - a) * DBU:.3f} apart" in m, (m, a, bb)


BUG = "ecl_dlatch.middle_tie_left_out.patch"
CONTROL = "control.ecl_dlatch.comment_only.patch"


def test_the_patches_are_marked_as_deliberate_bugs():
    check_patches_marked(PATCHES, [BUG], control=CONTROL)


@pytest.mark.flow
@pytest.mark.parametrize("patch", [BUG, CONTROL])
def test_a_source_that_leaves_a_tie_out_fails_the_sign_offs_tie_steps(tmp_path, patch):
    """The issue's change, as it would land: ecl_dlatch's source (a copy)
    leaves its middle tie out; the copy's build fails ties.cell and
    ties.array, naming the ties around the gap in the cell and in each of
    the array's six instances. The control's copy passes both."""
    root = flow.patched_copy("ecl_dlatch", PATCHES / patch, tmp_path)
    b = cell.build("ecl_dlatch", tmp_path, root=root)
    s_cell = flow.ties_step("ties.cell", Path(b["gds"]), b["top"])
    s_arr = flow.ties_step("ties.array", Path(b["array_gds"]), b["array_top"])
    if patch == CONTROL:
        assert s_cell.ok and s_arr.ok, (s_cell.detail, s_arr.detail)
        return
    assert not s_cell.ok and "the ties at x 18.030 and 52.050 are 34.020 apart" in s_cell.detail, s_cell.detail
    assert not s_arr.ok and s_arr.detail.count("are 34.020 apart, more than") == 6, s_arr.detail


@pytest.mark.flow
def test_the_kits_drc_passes_the_case_that_this_check_refuses(tmp_path):
    r, step = flow.drc_step("drc.cell", SHARED_CASE / "ecl_dlatch.middle_tie_removed.gds", "ecl_dlatch", tmp_path)
    assert step.ok and r.count == 0, r.by_rule
    assert not flow.ties_step("ties.cell", SHARED_CASE / "ecl_dlatch.middle_tie_removed.gds", "ecl_dlatch").ok
