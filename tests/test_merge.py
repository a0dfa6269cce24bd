"""The library's cells merge without clashing: every sub-cell of a cell's GDS
is named after the cell (etile.devices.unique_name), so a block that reads
every cell's GDS into one layout with KLayout's default cell conflict
handling (as the routed block's merge does) keeps each cell as it was built.

The planted cases are copies of built GDS files changed by the test: one
sub-cell renamed to the name another cell uses for a different device (each
read order), a sub-cell not named after its cell, and GDS that is missing or
garbled."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from etile import EtileError, cell, devices, flow, shared

CELLS = flow.built_cells()
pytestmark = [pytest.mark.flow]


def _gds(name):
    b = shared.built(name)
    return b["gds"], b["top"]


def _rename(src, dst, old, new):
    ly = kdb.Layout()
    ly.read(str(src))
    assert ly.cell(old) is not None, f"{src} has no cell {old}"
    ly.cell(old).name = new
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(dst), opt)
    return dst


def _subcells(gds, prefix):
    ly = kdb.Layout()
    ly.read(str(gds))
    return {c.name: c for c in ly.each_cell() if c.name.startswith(prefix)}, ly


def test_every_cell_placed_in_one_merged_layout_equals_its_own_gds():
    tops = [_gds(c) for c in CELLS]
    assert len(tops) >= 2, "a merge of fewer than two cells checks nothing"
    assert cell.merge_problems(tops) == []
    for gds, top in tops:
        assert cell.foreign_subcells(gds, top) == []
    # and no name is shared by two cells at all
    names = {}
    for gds, top in tops:
        ly = kdb.Layout()
        ly.read(str(gds))
        for c in ly.each_cell():
            assert c.name not in names, f"{c.name} in {top} and {names.get(c.name)}"
            names[c.name] = top


def _planted_clash(tmp_path):
    """A copy of rpd_ef's GDS whose rppd sub-cell (its RPD, w 2u l 4.14u) is
    renamed to the name fpd_ef's GDS gives its rppd sub-cell (R2, another
    resistor): the two cells then share one name for different contents."""
    fg, ft = _gds("fpd_ef")
    rg, rt = _gds("rpd_ef")
    f_cells, fly = _subcells(fg, "fpd_ef__rppd")
    r_cells, rly = _subcells(rg, "rpd_ef__rppd")
    assert f_cells and r_cells
    f_name, r_name = sorted(f_cells)[0], sorted(r_cells)[0]
    # the planted case is only a case if the contents differ
    assert f_cells[f_name].dbbox() != r_cells[r_name].dbbox()
    bad = _rename(rg, tmp_path / "rpd_ef_clash.gds", r_name, f_name)
    return (fg, ft), (bad, rt), f_name


def test_a_sub_cell_name_shared_with_other_contents_fails_in_either_read_order(tmp_path):
    a, b, name = _planted_clash(tmp_path)
    for order in ((a, b), (b, a)):
        probs = cell.merge_problems(list(order))
        assert probs, f"{name} shared by fpd_ef and the rpd_ef copy was not caught"
        assert any("rpd_ef" in p or "fpd_ef" in p for p in probs), probs
    # the sign-off's own check finds the foreign name in the copy
    assert cell.foreign_subcells(b[0], "rpd_ef") == [name]
    # and the pair array refuses to read the two into one layout
    with pytest.raises(EtileError, match="share cell names"):
        cell.build_pair_array(b[0], "rpd_ef", a[0], "fpd_ef", tmp_path / "pair.gds")


def test_names_just_past_the_prefix_rule(tmp_path):
    """'rpd_ef__x' is the cell's own name; 'rpd_ef_x' (one underscore) is not."""
    rg, rt = _gds("rpd_ef")
    r_cells, _ = _subcells(rg, "rpd_ef__")
    one = sorted(r_cells)[0]
    ok = _rename(rg, tmp_path / "ok.gds", one, "rpd_ef__x")
    assert cell.foreign_subcells(ok, rt) == []
    bad = _rename(rg, tmp_path / "bad.gds", one, "rpd_ef_x")
    assert cell.foreign_subcells(bad, rt) == ["rpd_ef_x"]
    with pytest.raises(EtileError):
        devices.unique_name("rpd__ef", "x")
    assert devices.unique_name("rpd_ef", "npn13G2$1") == "rpd_ef__npn13G2_1"


def test_missing_or_garbled_gds_is_an_error(tmp_path):
    fg, ft = _gds("fpd_ef")
    with pytest.raises(EtileError, match="not found"):
        cell.merge_problems([(fg, ft), (tmp_path / "none.gds", "rpd_ef")])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage")
    with pytest.raises(EtileError, match="junk.gds"):
        cell.merge_problems([(fg, ft), (junk, "rpd_ef")])
    with pytest.raises(EtileError, match="no cell"):
        cell.merge_problems([(fg, "nosuchtop")])
    with pytest.raises(EtileError, match="junk.gds"):
        cell.foreign_subcells(junk, "fpd_ef")
