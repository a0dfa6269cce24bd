"""Whether an abutment array abuts (etile.abut), and that the sign-off judges it.

Unit tests (no tool runs; GDS written here with the klayout module):
  - the shared case c-abut-gap (three pair arrays of rpd_ef and fpd_ef, each
    clean in the kit's DRC): as built it abuts; with 20 um gaps and with row
    0 overlapping by one site it is refused, naming the instances and the
    gap or overlap in um. The project commits no GDS: the fixture folder
    holds the case's README byte for byte and the SHA-256 of its GDS, which
    are read from the shared folder beside the repository;
  - two small cells (outline and one Metal1 box each) in the sign-off's
    arrays, built by etile.cell's own builders: they abut; then each single
    instance, and each whole row, moved one database unit (0.001 um) each
    way in x and in y, each alone, is refused naming it; each term of the
    verdict (rows, cells per row, placement R0 / MX, magnification, own
    shapes, row start, rail edge) failing alone; instance arrays taken apart;
  - bad input (a missing, garbled or empty GDS, a missing top cell, a cell
    with no outline, a top cell named after no array the sign-off builds,
    several top cells): an error naming it, exit 2 from the command line;
  - the array builders with a deliberate bug (patches in tests/cases/abut/,
    applied to a copy of etile/cell.py, never the product): 20 um gaps, row 0
    overlapping by one site, row 1 unmirrored, each refused; a comment-only
    control patch through the same path builds arrays that abut.

Flow tests (the test run's shared builds of rpd_ef and fpd_ef): the same
builder bugs on the real cells are refused by the sign-off's own step
(flow.placement_step); the sign-off's steps abut.array and abut.pair.<cell>
are checked in tests/test_cells.py.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from etile import REPO, EtileError, abut, cell, flow, shared
from etile.cli import run as cli_run
from copies import check_fixture_sums_shared_case, check_patches_marked, patched_etile

FIX = REPO / "tests" / "fixtures" / "c-abut-gap"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-abut-gap"
PATCHES = REPO / "tests" / "cases" / "abut"
TOP = "rpd_ef_fpd_ef_abut"

# The two small cells of the unit tests, in database units (0.001 um): the
# template's row height and two widths that are multiples of the site.
H = 20160
W = {"ca": 10080, "cb": 32160}


# ------------------------------------------------------------------ the shared case

def _case(kind: str) -> Path:
    return SHARED_CASE / f"{TOP}.{kind}.gds"


def test_fixture_is_the_shared_case():
    """The README byte for byte, and each GDS the shared folder holds with the sum the fixture names."""
    check_fixture_sums_shared_case(FIX, SHARED_CASE, 3)


def test_shared_case_good_abuts():
    assert abut.problems(_case("good"), TOP, cell.pair_rows("rpd_ef", "fpd_ef")) == []


def test_shared_case_gap20_is_refused_naming_each_pair_and_the_gap():
    probs = abut.problems(_case("gap20"), TOP, cell.pair_rows("rpd_ef", "fpd_ef"))
    assert probs == [
        "20.000 um gap between rpd_ef [row 0 #0] (right edge x 10.080) and fpd_ef [row 0 #1] (left edge x 30.080)",
        "20.000 um gap between fpd_ef [row 0 #1] (right edge x 62.240) and rpd_ef [row 0 #2] (left edge x 82.240)",
        "20.000 um gap between fpd_ef [row 1 #0] (right edge x 32.160) and rpd_ef [row 1 #1] (left edge x 52.160)",
        "20.000 um gap between rpd_ef [row 1 #1] (right edge x 62.240) and fpd_ef [row 1 #2] (left edge x 82.240)",
    ]


def test_shared_case_overlap048_is_refused_naming_each_pair_and_the_overlap():
    probs = abut.problems(_case("overlap048"), TOP, cell.pair_rows("rpd_ef", "fpd_ef"))
    assert probs == [
        "rpd_ef [row 0 #0] (right edge x 10.080) and fpd_ef [row 0 #1] (left edge x 9.600) overlap by 0.480 um",
        "fpd_ef [row 0 #1] (right edge x 41.760) and rpd_ef [row 0 #2] (left edge x 41.280) overlap by 0.480 um",
    ]


def test_command_line_on_the_shared_case(capsys):
    """The expected rows from the top cell's name; exit 1 on a miss, 0 when it abuts."""
    assert cli_run(abut.main, [str(_case("good"))], "etile.abut") == 0
    assert "abuts" in capsys.readouterr().out
    assert cli_run(abut.main, [str(_case(k)) for k in ("good", "gap20", "overlap048")], "etile.abut") == 1
    out = capsys.readouterr().out
    assert "gap20.gds: rpd_ef_fpd_ef_abut: 4 misses" in out and "overlap048.gds: rpd_ef_fpd_ef_abut: 2 misses" in out
    r = subprocess.run([sys.executable, "-m", "etile.abut", str(_case("gap20"))], cwd=REPO,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 1 and "20.000 um gap between rpd_ef [row 0 #0]" in r.stdout


# ------------------------------------------------------------------ two small cells

def _cell_gds(path: Path, name: str, outline: bool = True) -> Path:
    """A cell `name` of width W[name] and height H: its outline on prBoundary
    and one Metal1 box inside."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    if outline:
        c.shapes(ly.layer(*cell.PR_BOUNDARY)).insert(kdb.Box(0, 0, W[name], H))
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(600, 600, W[name] - 600, H - 600))
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(path), opt)
    return path


def _good(rows):
    """[cell, x, y, orientation] of the sign-off's placement of rows (dbu)."""
    out = []
    for r, row in enumerate(rows):
        x = 0
        for name in row:
            out.append([name, x, (r + 1) * H if r % 2 else r * H, "m0" if r % 2 else "r0"])
            x += W[name]
    return out


_ROT = {"r0": (0, False), "m0": (0, True), "r180": (2, False), "r90": (1, False)}


def _write(path: Path, places, top: str = "ca_cb_abut", mag: dict | None = None, own=False, outline=True) -> Path:
    """An array GDS: top placing each [cell, x, y, orientation] (dbu); mag:
    {index: magnification}; own: a Metal1 box in top itself."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = {}
    for name in W:
        c = ly.create_cell(name)
        if outline:
            c.shapes(ly.layer(*cell.PR_BOUNDARY)).insert(kdb.Box(0, 0, W[name], H))
        c.shapes(ly.layer(8, 0)).insert(kdb.Box(600, 600, W[name] - 600, H - 600))
        cells[name] = c
    t = ly.create_cell(top)
    for i, (name, x, y, o) in enumerate(places):
        rot, mirror = _ROT[o]
        m = (mag or {}).get(i, 1.0)
        t.insert(kdb.CellInstArray(cells[name].cell_index(), kdb.ICplxTrans(m, rot * 90.0, mirror, x, y)))
    if own:
        t.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(path), opt)
    return path


PAIR = cell.pair_rows("ca", "cb")
ARRAY = cell.array_rows("ca")


def _label(places, i):
    """'<cell> [row r #c]' of the i-th placement of the sign-off's pair array."""
    r, c = divmod(i, 3)
    return f"{places[i][0]} [row {r} #{c}]"


def test_the_builders_arrays_of_two_small_cells_abut(tmp_path):
    a, b = _cell_gds(tmp_path / "ca.gds", "ca"), _cell_gds(tmp_path / "cb.gds", "cb")
    g, top = cell.build_array(a, "ca", W["ca"] / 1000, H / 1000, tmp_path / "ca_array.gds")
    assert abut.problems(g, top, cell.array_rows("ca")) == []
    g, top = cell.build_pair_array(a, "ca", b, "cb", tmp_path / "ca_cb_abut.gds")
    assert abut.problems(g, top, PAIR) == []
    # the written placements are the ones the unit tests start from
    assert abut.problems(_write(tmp_path / "w.gds", _good(PAIR)), "ca_cb_abut", PAIR) == []


@pytest.mark.parametrize("i", range(6))
@pytest.mark.parametrize("axis,d", (("x", 1), ("x", -1), ("y", 1), ("y", -1)),
                         ids=("right", "left", "up", "down"))
def test_one_instance_one_unit_off_is_refused_naming_it(tmp_path, i, axis, d):
    places = _good(PAIR)
    places[i][1 if axis == "x" else 2] += d
    probs = abut.problems(_write(tmp_path / "one.gds", places), "ca_cb_abut", PAIR)
    me = _label(places, i)
    assert probs and all(me in p for p in probs), probs
    r, c = divmod(i, 3)
    if axis == "x":
        if c > 0:       # its left neighbour: a gap when moved right, an overlap when moved left
            assert any(("0.001 um gap" if d > 0 else "overlap by 0.001 um") in p for p in probs), probs
        if c < 2:       # its right neighbour: the other way round
            assert any(("overlap by 0.001 um" if d > 0 else "0.001 um gap") in p for p in probs), probs
        if c == 0:
            assert any("starts at x" in p for p in probs), probs
    else:
        assert any("are not in one row" in p for p in probs), probs
        # row 0 moved up, or row 1 moved down, runs into the other row; the other way leaves a gap
        into = (r == 0 and d > 0) or (r == 1 and d < 0)
        assert any(("the rows overlap by 0.001 um" if into else "0.001 um gap between the rows") in p
                   for p in probs), probs


@pytest.mark.parametrize("d", (1, -1), ids=("up", "down"))
def test_row_1_one_unit_off_the_rail_edge_is_refused(tmp_path, d):
    places = _good(PAIR)
    for p in places[3:]:
        p[2] += d
    probs = abut.problems(_write(tmp_path / "r.gds", places), "ca_cb_abut", PAIR)
    assert probs and all(("0.001 um gap between the rows" if d > 0 else "the rows overlap by 0.001 um") in p
                         for p in probs), probs
    # each instance of row 1 named against each of row 0 under it: cb over ca
    # and cb, ca over cb, cb over ca
    assert len(probs) == 4 and all("row 1 #" in p and "row 0 #" in p for p in probs), probs


@pytest.mark.parametrize("r", (0, 1))
@pytest.mark.parametrize("d", (1, -1), ids=("right", "left"))
def test_one_row_one_unit_off_in_x_is_refused_as_the_row_start_alone(tmp_path, r, d):
    places = _good(PAIR)
    for p in places[3 * r:3 * r + 3]:
        p[1] += d
    probs = abut.problems(_write(tmp_path / "s.gds", places), "ca_cb_abut", PAIR)
    start = (0 if r == 0 else d) * 0.001, (d if r == 0 else 0) * 0.001
    assert probs == [f"row 1 starts at x {start[0]:.3f} ({places[3][0]} [row 1 #0]), row 0 at x "
                     f"{start[1]:.3f} ({places[0][0]} [row 0 #0])"], probs


@pytest.mark.parametrize("i", range(6))
def test_one_instance_in_the_wrong_orientation_alone_is_refused(tmp_path, i):
    """The outline in its place, the placement not: row 0 mirrored (MX), row 1
    unmirrored, or rotated 180 degrees."""
    for o in ("flip", "r180"):
        places = _good(PAIR)
        name, x, y, _ = places[i]
        if o == "flip":
            places[i] = [name, x, y + H, "m0"] if i < 3 else [name, x, y - H, "r0"]
        else:
            places[i] = [name, x + W[name], y + H, "r180"] if i < 3 else [name, x + W[name], y, "r180"]
        probs = abut.problems(_write(tmp_path / f"o{o}.gds", places), "ca_cb_abut", PAIR)
        assert len(probs) == 1 and probs[0].startswith(f"{_label(places, i)} is placed"), probs
        assert ("mirrored (MX, m0)" if i >= 3 else "unmirrored (r0)") in probs[0]


def test_a_magnified_instance_is_refused(tmp_path):
    places = _good(PAIR)
    probs = abut.problems(_write(tmp_path / "m.gds", places, mag={2: 2.0}), "ca_cb_abut", PAIR)
    assert any("magnified 2" in p for p in probs), probs


def test_cells_per_row_and_rows_each_alone(tmp_path):
    good = _good(PAIR)
    # a cell more at the end of row 0, abutting
    more = good + [["ca", W["ca"] * 2 + W["cb"], 0, "r0"]]
    probs = abut.problems(_write(tmp_path / "more.gds", more), "ca_cb_abut", PAIR)
    assert probs == ["row 0 holds ca cb ca ca; the sign-off's array holds ca cb ca there"], probs
    # the last cell of row 1 missing
    probs = abut.problems(_write(tmp_path / "less.gds", good[:5]), "ca_cb_abut", PAIR)
    assert probs == ["row 1 holds cb ca; the sign-off's array holds cb ca cb there"], probs
    # a third row (unmirrored, on row 1's other rail edge)
    third = good + [[n, x, 2 * H, "r0"] for n, x, *_ in good[:3]]
    probs = abut.problems(_write(tmp_path / "third.gds", third), "ca_cb_abut", PAIR)
    assert len(probs) == 1 and probs[0].startswith("ca_cb_abut has 3 rows of cells"), probs
    # one row only
    probs = abut.problems(_write(tmp_path / "one.gds", good[:3]), "ca_cb_abut", PAIR)
    assert len(probs) == 1 and probs[0].startswith("ca_cb_abut has 1 rows of cells"), probs
    # the rows of the other order: each row holds the other cells
    probs = abut.problems(_write(tmp_path / "w.gds", good), "ca_cb_abut", cell.pair_rows("cb", "ca"))
    assert probs == ["row 0 holds ca cb ca; the sign-off's array holds cb ca cb there",
                     "row 1 holds cb ca cb; the sign-off's array holds ca cb ca there"], probs
    # no cells at all
    probs = abut.problems(_write(tmp_path / "none.gds", []), "ca_cb_abut", PAIR)
    assert probs == ["ca_cb_abut places no cells"]


def test_shapes_of_the_top_cell_alone_are_refused(tmp_path):
    probs = abut.problems(_write(tmp_path / "own.gds", _good(PAIR), own=True), "ca_cb_abut", PAIR)
    assert probs == ["ca_cb_abut draws shapes of its own on layers 8/0: an abutment array holds only the cells"]


@pytest.mark.parametrize("pitch,n", ((0, 0), (1, 4)))
def test_an_instance_array_is_judged_member_by_member(tmp_path, pitch, n):
    """The cell's 3 x 2 array as two instance arrays (3 members each): at the
    cell's width they abut; one unit wider, each neighbour pair has a gap."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("ca")
    c.shapes(ly.layer(*cell.PR_BOUNDARY)).insert(kdb.Box(0, 0, W["ca"], H))
    t = ly.create_cell("ca_array")
    step = kdb.Vector(W["ca"] + pitch, 0)
    t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, False, 0, 0), step, kdb.Vector(0, 0), 3, 1))
    t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, True, 0, 2 * H), step, kdb.Vector(0, 0), 3, 1))
    ly.write(str(tmp_path / "ia.gds"))
    probs = abut.problems(tmp_path / "ia.gds", "ca_array", ARRAY)
    assert len(probs) == n and all("0.001 um gap" in p for p in probs), probs


# ------------------------------------------------------------------ bad input

def test_bad_input_is_an_error_naming_it(tmp_path):
    with pytest.raises(EtileError, match="GDS not found: .*nothere.gds"):
        abut.problems(tmp_path / "nothere.gds", "x", PAIR)
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage")
    with pytest.raises(EtileError, match="garbled.gds is not a GDS"):
        abut.problems(bad, "x", PAIR)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(EtileError, match="empty.gds"):
        abut.problems(empty, "x", PAIR)
    g = _write(tmp_path / "w.gds", _good(PAIR))
    with pytest.raises(EtileError, match="has no cell other_top"):
        abut.problems(g, "other_top", PAIR)
    no_outline = _write(tmp_path / "no.gds", _good(PAIR), outline=False)
    with pytest.raises(EtileError, match="cell c[ab] .* has no outline on prBoundary 189/0"):
        abut.problems(no_outline, "ca_cb_abut", PAIR)


def test_command_line_bad_input_is_one_line_exit_2(tmp_path, capsys):
    assert cli_run(abut.main, [str(tmp_path / "nothere.gds")], "etile.abut") == 2
    assert capsys.readouterr().err.strip() == f"etile.abut: GDS not found: {tmp_path / 'nothere.gds'}"
    # a top cell named after no array the sign-off builds
    g = _write(tmp_path / "odd.gds", _good(PAIR), top="ca_cb_pairs")
    assert cli_run(abut.main, [str(g)], "etile.abut") == 2
    err = capsys.readouterr().err.strip()
    assert "top cell ca_cb_pairs is named neither" in err and len(err.splitlines()) == 1
    # two top cells
    ly = kdb.Layout()
    ly.read(str(_write(tmp_path / "w.gds", _good(PAIR))))
    ly.create_cell("stray")
    ly.write(str(tmp_path / "two.gds"))
    assert cli_run(abut.main, [str(tmp_path / "two.gds")], "etile.abut") == 2
    assert "has 2 top cells" in capsys.readouterr().err


def test_expected_rows_from_the_names_the_sign_off_gives():
    assert abut.expected_from_name(_case("good"), TOP) == cell.pair_rows("rpd_ef", "fpd_ef")


# ------------------------------------------------------------------ builder bugs in a copy

def _build_with_copy(root: Path, out: Path, a: tuple[Path, str], b: tuple[Path, str], w: float, h: float):
    """The copy's build_array of a and build_pair_array of a and b, in a
    Python that imports the copy; returns both (gds, top)."""
    script = (
        "import sys; from pathlib import Path; from etile import cell\n"
        f"assert Path(cell.__file__).resolve().parent == Path({str(root / 'etile')!r}).resolve()\n"
        f"g, t = cell.build_array(Path({str(a[0])!r}), {a[1]!r}, {w!r}, {h!r}, Path({str(out / 'arr.gds')!r}))\n"
        f"p, q = cell.build_pair_array(Path({str(a[0])!r}), {a[1]!r}, Path({str(b[0])!r}), {b[1]!r}, "
        f"Path({str(out / 'pair.gds')!r}))\n"
        "print(t); print(q)\n")
    r = subprocess.run([sys.executable, "-c", script], cwd=root, env={"PYTHONPATH": str(root), "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    t, q = r.stdout.split()
    return (out / "arr.gds", t), (out / "pair.gds", q)


# each deliberate bug, and a phrase that a refusal of the arrays it builds must hold
BUGS = {
    "gap20.patch": "20.000 um gap between",
    "overlap_one_site.patch": "overlap by 0.480 um",
    "row1_unmirrored.patch": "is placed r0; row 1 of the sign-off's array is mirrored",
}


def test_the_patches_are_marked_as_deliberate_bugs_or_the_control():
    check_patches_marked(PATCHES, BUGS)


@pytest.mark.parametrize("patch", [*BUGS, "control.comment_only.patch"])
def test_builder_bug_in_a_copy_is_refused(tmp_path, patch):
    a, b = _cell_gds(tmp_path / "ca.gds", "ca"), _cell_gds(tmp_path / "cb.gds", "cb")
    root = patched_etile(PATCHES / patch, tmp_path / "copy", "cell.py")
    arr, pair = _build_with_copy(root, tmp_path, (a, "ca"), (b, "cb"), W["ca"] / 1000, H / 1000)
    pa, pp = abut.problems(*arr, ARRAY), abut.problems(*pair, PAIR)
    if patch in BUGS:
        assert pa and any(BUGS[patch] in p for p in pa), pa
        assert pp and any(BUGS[patch] in p for p in pp), pp
    else:
        assert pa == [] and pp == []


@pytest.mark.flow
@pytest.mark.parametrize("patch", [*BUGS, "control.comment_only.patch"])
def test_builder_bug_on_the_built_cells_fails_the_sign_off_step(tmp_path, patch):
    """The copy's builders on the test run's builds of rpd_ef and fpd_ef (the
    shared case's cells); the sign-off's step judges the arrays."""
    r, f = shared.built("rpd_ef"), shared.built("fpd_ef")
    root = patched_etile(PATCHES / patch, tmp_path / "copy", "cell.py")
    arr, pair = _build_with_copy(root, tmp_path, (Path(r["gds"]), r["top"]), (Path(f["gds"]), f["top"]),
                                 r["width"], r["height"])
    sa = flow.placement_step("abut.array", *arr, cell.array_rows(r["top"]))
    sp = flow.placement_step("abut.pair.fpd_ef", *pair, cell.pair_rows(r["top"], f["top"]))
    if patch in BUGS:
        assert not sa.ok and BUGS[patch] in sa.detail and "rpd_ef [row" in sa.detail, sa.detail
        assert not sp.ok and BUGS[patch] in sp.detail and "fpd_ef [row" in sp.detail, sp.detail
    else:
        assert sa.ok and sp.ok, (sa.detail, sp.detail)
