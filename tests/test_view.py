"""Pictures of the cells (etile/view.py, `make view`).

Tests marked 'flow' build rpd_ef with Magic and KLayout (the fixture
built_rpd_ef) and draw it with KLayout's LayoutView; the others read only
files or stop before any drawing.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from matplotlib import image as mpimg

from etile import REPO, EtileError, KitError
from etile import cell, shared, view


def _pixels(png: Path) -> np.ndarray:
    """The PNG as an (h, w, channels) array of 0..255 integers."""
    a = mpimg.imread(str(png))
    return np.rint(a * 255).astype(int) if a.dtype.kind == "f" else a.astype(int)


def _colours(a: np.ndarray) -> set[tuple[int, ...]]:
    return {tuple(c) for c in np.unique(a.reshape(-1, a.shape[2])[:, :3], axis=0)}


def _kit_colour(source: str) -> tuple[int, int, int]:
    """The frame colour the kit's layer properties file gives layer `source` ('30/0')."""
    for p in ET.parse(view.lyp_path()).getroot().iter("properties"):
        if (p.findtext("source") or "").split("@")[0] == source:
            c = p.findtext("frame-color").lstrip("#")
            return tuple(int(c[i:i + 2], 16) for i in (0, 2, 4))
    raise AssertionError(f"the kit's layer properties name no layer {source}")


@pytest.fixture(scope="module")
def built_rpd_ef():
    """rpd_ef's layout and abutment array: the test run's shared build (etile.shared)."""
    return shared.built("rpd_ef")


def _bbox(gds: Path, top: str) -> kdb.DBox:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly.cell(top).dbbox()


# ------------------------------------------------------------------ no drawing

def test_image_size_follows_the_aspect_ratio():
    assert view.image_size(10.0, 20.0, 1600) == (1600, 3200)
    assert view.image_size(30.0, 20.0, 1600) == (1600, 1067)
    w, h = view.image_size(1.0, 20.0, 1600, max_px=4000)       # a tall cell is drawn narrower
    assert h == 4000 and w == 200
    with pytest.raises(EtileError):
        view.image_size(0.0, 20.0)


def test_lyp_is_the_kits(monkeypatch, tmp_path):
    p = view.lyp_path()
    assert p.name == "sg13g2.lyp" and p.is_file()
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    (kit / "libs.tech").mkdir(parents=True)                     # a kit folder without the file
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=re.escape(str(kit / view.KIT_LYP))):
        view.lyp_path()


def _env(tmp_path):
    env = {"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home"), "ETILE_BUILD": str(tmp_path / "build"),
           "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    return env


def _run(tmp_path, *args):
    return subprocess.run([sys.executable, "-m", "etile.view", *args], cwd=REPO, env=_env(tmp_path),
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


def _one_line(r, *words):
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert "Traceback" not in r.stderr and len(lines) == 1, r.stderr
    for w in words:
        assert w in lines[0], (w, lines[0])


def test_unknown_cell_is_one_line(tmp_path):
    r = _run(tmp_path, "nosuchcell")
    _one_line(r, "nosuchcell")
    assert not (tmp_path / "build" / "view").exists()


def test_unbuilt_cell_names_its_gds_and_make(tmp_path):
    r = _run(tmp_path, "rpd_ef")
    _one_line(r, str(tmp_path / "build" / "main-rpd_ef" / "rpd_ef.gds"), "make rpd_ef")
    assert not (tmp_path / "build" / "view").exists()


# ------------------------------------------------------------------ drawing (KLayout)

@pytest.mark.flow
@pytest.mark.xdist_group("view")
def test_draw_cell_is_sized_and_shows_the_kit_colours(built_rpd_ef, tmp_path):
    gds, top = built_rpd_ef["gds"], built_rpd_ef["top"]
    png = view.draw(gds, top, tmp_path / "cell.png")
    box = _bbox(gds, top)
    a = _pixels(png)
    assert (a.shape[1], a.shape[0]) == view.image_size(box.width(), box.height())
    assert a.shape[1] == view.WIDTH_PX
    cols = _colours(a)
    assert len(cols) > 1, "the picture is one colour"
    for layer in ("30/0", "126/0", "189/0"):                   # Metal3 (VT), TopMetal1 (rails), prBoundary
        assert _kit_colour(layer) in cols, f"no pixel in the kit's colour of {layer}"
    assert [p.name for p in tmp_path.iterdir()] == ["cell.png"]     # no temporary file left


@pytest.mark.flow
@pytest.mark.xdist_group("view")
def test_draw_keeps_the_kits_fill_patterns(built_rpd_ef, tmp_path):
    """The kit's file fills TRANS.drawing (26/0, the marker over each npn13G2)
    with its own blank pattern, so the transistor inside it shows. Drawn with a
    wrong pattern (the file's custom patterns loaded twice into one view) the
    marker is filled solid in its colour and hides it."""
    gds, top = built_rpd_ef["gds"], built_rpd_ef["top"]
    png = view.draw(gds, top, tmp_path / "cell.png")
    a = _pixels(png)[:, :, :3]
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    box, li = c.dbbox(), ly.find_layer(26, 0)
    assert li is not None, "rpd_ef has no TRANS.drawing (26/0) marker"
    h, w = a.shape[:2]
    trans = c.dbbox_per_layer(li)
    x0, x1 = [round((x - box.left) / box.width() * w) for x in (trans.left, trans.right)]
    y0, y1 = [round((box.top - y) / box.height() * h) for y in (trans.top, trans.bottom)]
    inside = a[y0 + 5:y1 - 5, x0 + 5:x1 - 5].reshape(-1, 3)
    colour = np.array(_kit_colour("26/0"))
    share = float(np.mean(np.all(inside == colour, axis=1)))
    assert share < 0.5, f"{share:.0%} of the TRANS marker's inside is drawn in its colour (filled solid)"
    assert len(_colours(inside.reshape(-1, 1, 3))) > 3


@pytest.mark.flow
@pytest.mark.xdist_group("view")
def test_draw_array(built_rpd_ef, tmp_path):
    gds, top = built_rpd_ef["array_gds"], built_rpd_ef["array_top"]
    png = view.draw(gds, top, tmp_path / "array.png", width_px=800)
    box = _bbox(gds, top)
    a = _pixels(png)
    assert (a.shape[1], a.shape[0]) == view.image_size(box.width(), box.height(), 800)
    assert len(_colours(a)) > 1


@pytest.mark.flow
@pytest.mark.xdist_group("view")
def test_missing_lyp_is_an_error(built_rpd_ef, tmp_path):
    missing = tmp_path / "none.lyp"
    with pytest.raises(KitError, match=re.escape(str(missing))):
        view.draw(built_rpd_ef["gds"], built_rpd_ef["top"], tmp_path / "x.png", lyp=missing)
    assert not list(tmp_path.glob("*.png*")) and not list(tmp_path.glob(".x*"))


def _truncated_lyp():
    text = view.lyp_path().read_text()
    return text[: len(text) // 3]


@pytest.mark.flow
@pytest.mark.xdist_group("view")
@pytest.mark.parametrize("case,text", [
    ("not_xml", "this is not a layer properties file\n"),
    ("other_root", "<?xml version='1.0'?>\n<foo><bar/></foo>\n"),
    # LayoutView accepts this one silently (no layer styled): caught by view.draw
    ("no_layer", "<?xml version='1.0'?>\n<layer-properties>\n</layer-properties>\n"),
    ("truncated", None),
])
def test_garbled_lyp_is_an_error(built_rpd_ef, tmp_path, case, text):
    bad = tmp_path / f"{case}.lyp"
    bad.write_text(text if text is not None else _truncated_lyp())
    out = tmp_path / "pic"
    with pytest.raises(EtileError, match=re.escape(str(bad))):
        view.draw(built_rpd_ef["gds"], built_rpd_ef["top"], out / "x.png", lyp=bad)
    assert not out.exists() or not any(out.iterdir()), "a half-written picture was left"


@pytest.mark.flow
@pytest.mark.xdist_group("view")
def test_missing_garbled_or_truncated_gds_is_an_error(built_rpd_ef, tmp_path):
    top = built_rpd_ef["top"]
    with pytest.raises(EtileError, match=re.escape(str(tmp_path / "none.gds"))):
        view.draw(tmp_path / "none.gds", top, tmp_path / "x.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS stream\n")
    with pytest.raises(EtileError, match=re.escape(str(garbled))):
        view.draw(garbled, top, tmp_path / "x.png")
    data = Path(built_rpd_ef["gds"]).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(EtileError, match=re.escape(str(cut))):
        view.draw(cut, top, tmp_path / "x.png")
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.flow
@pytest.mark.xdist_group("view")
def test_top_cell_not_in_gds_is_an_error(built_rpd_ef, tmp_path):
    gds = built_rpd_ef["gds"]
    with pytest.raises(EtileError, match="fpd_ef") as e:
        view.draw(gds, "fpd_ef", tmp_path / "x.png")
    assert str(gds) in str(e.value)
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.flow
@pytest.mark.xdist_group("view")
def test_command_line_draws_the_cell_and_its_arrays(built_rpd_ef, tmp_path):
    """The run folder `make rpd_ef` leaves, laid out from the fixture's files:
    the cell, its array and one abutment array (made here with
    cell.build_pair_array from two copies, as sign-off makes it from two cells);
    Magic's raw GDS is beside them and is not drawn."""
    run = tmp_path / "build" / "main-rpd_ef"
    run.mkdir(parents=True)
    src = Path(built_rpd_ef["gds"])
    shutil.copy(src, run / "rpd_ef.gds")
    shutil.copy(built_rpd_ef["array_gds"], run / "rpd_ef_array.gds")
    shutil.copy(src.with_name("rpd_ef_magic.gds"), run / "rpd_ef_magic.gds")
    # a stand-in partner: the same layout under the top name fpd_ef
    ly = kdb.Layout()
    ly.read(str(src))
    ly.rename_cell(ly.cell("rpd_ef").cell_index(), "fpd_ef")
    for c in list(ly.each_cell()):
        if c.name != "fpd_ef":
            ly.rename_cell(c.cell_index(), "other__" + c.name)
    ly.write(str(tmp_path / "partner.gds"))
    cell.build_pair_array(run / "rpd_ef.gds", "rpd_ef", tmp_path / "partner.gds", "fpd_ef",
                          run / "rpd_ef_fpd_ef_abut.gds")
    r = _run(tmp_path, "rpd_ef")
    assert r.returncode == 0, r.stderr
    out = tmp_path / "build" / "view"
    want = ["rpd_ef.png", "rpd_ef_array.png", "rpd_ef_fpd_ef_abut.png"]
    assert sorted(p.name for p in out.iterdir()) == sorted(want)
    lines = r.stdout.splitlines()
    assert len(lines) == 3 and [ln.split()[1] for ln in lines] == [str(out / w) for w in want]
    for w in want:
        assert len(_colours(_pixels(out / w))) > 1, w
