"""LEF generation and the LEF check, on a small GDS written here (no kit tool runs)."""
import re

import klayout.db as kdb
import pytest

from etile import ReportError, lef
from etile.template import TEMPLATE


def _toy_gds(path, pin_dx=0.0, width=None):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("toy")
    w = width if width is not None else 10 * TEMPLATE.site_w
    h = TEMPLATE.row_h
    um = lambda v: int(round(v / ly.dbu))
    c.shapes(ly.layer(189, 0)).insert(kdb.Box(0, 0, um(w), um(h)))
    m2 = ly.layer(10, 0)
    c.shapes(m2).insert(kdb.Box(um(1.0), um(2.0), um(1.3), um(8.0)))
    c.shapes(ly.layer(10, 25)).insert(kdb.Text("A", kdb.Trans(um(1.15 + pin_dx), um(5.0))))
    c.shapes(ly.layer(126, 0)).insert(kdb.Box(0, um(h - 1.0), um(w), um(h)))
    c.shapes(ly.layer(126, 25)).insert(kdb.Text("VCC", kdb.Trans(um(2.0), um(h - 0.5))))
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(um(3.0), um(3.0), um(4.0), um(4.0)))
    ly.write(str(path))
    return path


def test_generate_and_check(tmp_path):
    gds = _toy_gds(tmp_path / "toy.gds")
    out = lef.write(gds, "toy", tmp_path / "toy.lef", {"A": "INPUT"})
    text = out.read_text()
    assert "PIN A" in text and "DIRECTION INPUT" in text and "USE POWER" in text
    assert "LAYER Metal1" in text  # OBS
    assert lef.check(out, gds, "toy") == []


def test_pin_moved_off_its_shape_fails(tmp_path):
    gds = _toy_gds(tmp_path / "toy.gds")
    out = lef.write(gds, "toy", tmp_path / "toy.lef")
    text = out.read_text()
    # move pin A's rectangle 2 um right, off its Metal2 shape (damage.lef_pin_off_shape)
    moved = re.sub(r"(PIN A.*?RECT )([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)",
                   lambda m: m.group(1) + " ".join(f"{float(v) + (2 if i % 2 == 0 else 0):.3f}"
                                                   for i, v in enumerate(m.groups()[1:])),
                   text, count=1, flags=re.S)
    assert moved != text
    bad = tmp_path / "moved.lef"
    bad.write_text(moved)
    probs = lef.check(bad, gds, "toy")
    assert any("not on a Metal2 shape" in p for p in probs)


def test_size_off_grid_fails(tmp_path):
    gds = _toy_gds(tmp_path / "toy.gds", width=10 * TEMPLATE.site_w + 0.01)
    out = lef.write(gds, "toy", tmp_path / "toy.lef")
    assert any("site width" in p for p in lef.check(out, gds, "toy"))


@pytest.mark.parametrize("cut", ["truncate", "garble", "missing"])
def test_garbled_lef_is_an_error(tmp_path, cut):
    gds = _toy_gds(tmp_path / "toy.gds")
    out = lef.write(gds, "toy", tmp_path / "toy.lef")
    text = out.read_text()
    if cut == "truncate":
        out.write_text(text[: len(text) // 2])
    elif cut == "garble":
        out.write_text(text.replace("RECT", "RECTX", 1))
    else:
        out.unlink()
    with pytest.raises(ReportError):
        lef.check(out, gds, "toy")
