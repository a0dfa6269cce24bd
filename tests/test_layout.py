"""Layout flow of fpd_ef: device GDS, patched Magic tech, Magic layout, DRC, extraction, damage.

Tests without the 'flow' marker read only files; 'flow' tests run KLayout,
Magic and the kit's DRC deck in build/ci-layout*.
"""
from __future__ import annotations

import collections
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from etile import EtileError, KitError, ReportError
from etile import abut, cell, drc, extract, magic, rundir, shared, spec
from etile.template import TEMPLATE

FPD = cell.load_cell("fpd_ef")


# ------------------------------------------------------------------ report parsing

LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <cells><cell><name>t</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = "  <item><category>'{rule}'</category><cell>t</cell><values/></item>"


def _lyrdb(tmp_path, rules, text=None):
    p = tmp_path / "r.lyrdb"
    p.write_text(text if text is not None else LYRDB.format(items="\n".join(ITEM.format(rule=r) for r in rules)))
    return p


def test_lyrdb_counts_items_by_rule(tmp_path):
    count, by_rule = drc.parse_lyrdb(_lyrdb(tmp_path, ["M1.b", "M1.b", "V1.c1"]))
    assert count == 3
    assert by_rule == {"M1.b": 2, "V1.c1": 1}


def test_lyrdb_clean_is_zero(tmp_path):
    assert drc.parse_lyrdb(_lyrdb(tmp_path, [])) == (0, {})


@pytest.mark.parametrize("text", ["", "   \n", "<report-database><items>", "not xml at all",
                                  "<report-database><categories/></report-database>"])
def test_lyrdb_empty_truncated_or_garbled_is_an_error(tmp_path, text):
    with pytest.raises(ReportError):
        drc.parse_lyrdb(_lyrdb(tmp_path, [], text=text))


def test_lyrdb_truncated_real_report_is_an_error(tmp_path):
    full = LYRDB.format(items=ITEM.format(rule="M1.b"))
    with pytest.raises(ReportError):
        drc.parse_lyrdb(_lyrdb(tmp_path, [], text=full[: len(full) // 2]))


def test_lyrdb_missing_is_an_error(tmp_path):
    with pytest.raises(ReportError):
        drc.parse_lyrdb(tmp_path / "none.lyrdb")


# ------------------------------------------------------------------ Magic tech patch

def test_patch_changes_only_the_stated_lines(tmp_path):
    magic.prepare_tech(tmp_path)
    got = collections.Counter(magic.changed_lines(tmp_path))
    want = collections.Counter(magic.patch_changes())
    assert got == want
    added = [c.text.split() for c in want if c.sign == "+"]
    assert ["gec,*m1", "gec,*m1"] in added
    npn = [c.text for c in want if c.sign == "+" and "npn13g2 npn gec" in c.text]
    assert len(npn) == 2 and all("w1=le l1=we" in t for t in npn)
    # the kit's own file is untouched
    assert "gec,*m1" not in magic.kit_tech().read_text()


def test_patch_header_gives_a_reason_per_change():
    head = [ln for ln in magic.PATCH.read_text().splitlines() if ln.startswith("#")]
    text = "\n".join(head)
    assert "gec" in text and "#994" in text
    assert "w1=le l1=we" in text and "#1010" in text


def test_missing_magic_tech_is_a_kit_error(tmp_path, monkeypatch):
    data = yaml.safe_load(spec.spec_path().read_text())
    data["process"]["magic_tech"] = "libs.tech/magic/no-such.tech"
    bad = tmp_path / "spec.yaml"
    bad.write_text(yaml.safe_dump(data))
    monkeypatch.setenv("ETILE_SPEC", str(bad))
    with pytest.raises(KitError, match="no-such.tech"):
        magic.prepare_tech(tmp_path / "run")


def test_magic_tcl_error_is_raised(tmp_path):
    rc = magic.setup(tmp_path)
    script = tmp_path / "bad.tcl"
    script.write_text(magic.wrap_script("load t -silent\nno_such_command 1 2\n"))
    with pytest.raises(EtileError):
        magic.run(script, rc)


# ------------------------------------------------------------------ the cell source

def test_sizes_are_one_dict_and_devices_follow_it():
    devs = FPD.devices(FPD.SIZES)
    assert devs["Q1"].param("Nx") == FPD.SIZES["Q1"]["Nx"]
    assert devs["R2"].param("l") == FPD.SIZES["R2"]["l"]
    assert all(d.param("le") == "0.9u" and d.param("we") == "0.07u"
               for k, d in devs.items() if d.pcell == "npn13G2")
    assert FPD.PORTS[:5] == ["X", "OUT", "VCC", "VT", "VEE"]


# ------------------------------------------------------------------ flow

@pytest.fixture(scope="module")
def built():
    return rundir.run_dir("ci-layout"), shared.built("fpd_ef")


def _texts(gds, top):
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in c.shapes(li).each():
            if s.is_text():
                out[s.text.string] = (info.layer, info.datatype)
    return ly, c, out


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")   # with fpd_ef's shared sign-off (test_cells)
def test_gds_ports_outline_and_template(built):
    run, b = built
    ly, c, texts = _texts(b["gds"], b["top"])
    assert texts["X"] == (10, 25) and texts["OUT"] == (10, 25)
    assert texts["VCC"] == (126, 25) and texts["VEE"] == (126, 25)
    assert texts["VT"] == (30, 25)
    bound = [s.dbox for s in c.shapes(ly.layer(189, 0)).each()]
    assert bound == [kdb.DBox(0, 0, b["width"], b["height"])]
    for li in ly.layer_indexes():
        if ly.get_info(li).layer == 189:
            assert c.dbbox_per_layer(li) == kdb.DBox(0, 0, b["width"], b["height"])
    assert b["height"] == TEMPLATE.row_h
    assert abs(b["width"] / TEMPLATE.site_w - round(b["width"] / TEMPLATE.site_w)) < 1e-9


def _schematic_devices():
    """(model, nets, params) of the hand-written schematic cells/fpd_ef/fpd_ef.spice."""
    sch = Path(__file__).resolve().parent.parent / "cells" / "fpd_ef" / "fpd_ef.spice"
    return sorted(_row(d) for d in extract.devices_in(sch)
                  if d["type"] not in ("ptap1", "ntap1"))   # taps: KLayout LVS only, not extracted by Magic


def _row(d):
    if d["type"] == "npn13g2":
        return ("npn13g2", tuple(d["nodes"][:3]), d["Nx"], extract.si(d["params"]["le"]),
                extract.si(d["params"]["we"]))
    return (d["type"], tuple(sorted(d["nodes"][:2])), None, extract.si(d["params"]["w"]),
            extract.si(d["params"]["l"]))


def _extracted(netlist):
    out = []
    for d in extract.devices_in(netlist):
        assert d["nodes"][-1] == "VEE"           # bulk: substrate, tied to VEE by the ptap1 ties
        out.append(_row(d))
    return sorted(out)


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")   # with fpd_ef's shared sign-off (test_cells)
def test_extracted_devices_match_schematic(built):
    """Type, Nx, le/we or w/l and every terminal's net (internal nets labelled Y and NB)."""
    run, b = built
    taps = [p for p in b["plan"].places if p.dev.device.pcell == "ptap1"]
    sch = Path(__file__).resolve().parent.parent / "cells" / "fpd_ef" / "fpd_ef.spice"
    assert len(taps) == sum(1 for d in extract.devices_in(sch) if d["type"] == "ptap1")
    want = _schematic_devices()
    for netlist in (b["lvs_spice"], b["ext_spice"]):
        assert extract.subckt_ports(netlist, "fpd_ef") == FPD.LAYOUT_PORTS
        got = _extracted(netlist)
        assert [g[:3] for g in got] == [w[:3] for w in want]
        for g, w in zip(got, want):
            assert g[3:] == pytest.approx(w[3:], rel=1e-6)


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")   # with fpd_ef's shared sign-off (test_cells)
def test_parasitic_netlist_has_capacitances(built):
    run, b = built
    text = Path(b["ext_spice"]).read_text()
    assert any(ln.startswith("C") for ln in text.splitlines())
    assert not any(ln.startswith("C") for ln in Path(b["lvs_spice"]).read_text().splitlines())


@pytest.mark.flow
@pytest.mark.xdist_group("fpd_ef")   # with fpd_ef's shared sign-off (test_cells)
@pytest.mark.proves("ci.drc")
def test_drc_zero_on_cell_and_array(built):
    """The sign-off's DRC runs on this cell and its array (shared: one per test run)."""
    run, b = built
    r, a = shared.signed("fpd_ef")["drc"]
    assert r.top == b["top"] and a.top == b["array_top"]
    assert r.count <= spec.limit("drc_errors_max"), r.by_rule
    assert a.count <= spec.limit("drc_errors_max"), a.by_rule
    ly = kdb.Layout()
    ly.read(str(b["array_gds"]))
    insts = list(ly.cell(b["array_top"]).each_inst())
    assert len(insts) >= 6 and any(i.dcplx_trans.is_mirror() for i in insts)
    # and the six abut: each outline on its neighbours' edges, row 1 (MX) on row 0's rail edge
    assert abut.problems(b["array_gds"], b["array_top"], cell.array_rows(b["top"])) == []


@pytest.mark.flow
def test_drc_on_a_garbled_gds_is_an_error(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage")
    run = rundir.run_dir("ci-layout-drc-garbled")
    with pytest.raises(ReportError):
        drc.run(bad, "fpd_ef", run)


# ------------------------------------------------------------------ DRC crash handling (no tool runs)

class _FakeRun:
    """Stands in for subprocess.run: a list of outcomes, 'crash', 'fail' or a report text."""

    def __init__(self, outcomes, report):
        self.outcomes, self.report, self.calls = list(outcomes), report, 0

    def __call__(self, cmd, **kw):
        import types
        self.calls += 1
        o = self.outcomes.pop(0)
        if o == "crash":
            return types.SimpleNamespace(returncode=1, stdout="", stderr=f"Command 'klayout ...' {drc.CRASH_MARK}.")
        if o == "fail":
            return types.SimpleNamespace(returncode=1, stdout="", stderr="some other error")
        self.report.write_text(o)
        return types.SimpleNamespace(returncode=0, stdout="", stderr="")


def _fake_drc(tmp_path, monkeypatch, outcomes):
    gds = tmp_path / "t.gds"
    gds.write_bytes(b"x")
    report = tmp_path / "drc_t" / "t_t_full.lyrdb"
    fake = _FakeRun(outcomes, report)
    monkeypatch.setattr(drc.subprocess, "run", fake)
    return gds, fake


def test_drc_crash_is_run_again_and_only_a_full_report_counts(tmp_path, monkeypatch):
    clean = LYRDB.format(items="")
    gds, fake = _fake_drc(tmp_path, monkeypatch, ["crash", "crash", clean])
    r = drc.run(gds, "t", tmp_path)
    assert r.count == 0 and r.attempts == 3 and fake.calls == 3
    assert r.log.read_text().count("# attempt") == 3


def test_drc_crashing_every_time_is_an_error(tmp_path, monkeypatch):
    gds, fake = _fake_drc(tmp_path, monkeypatch, ["crash"] * drc.ATTEMPTS)
    with pytest.raises(ReportError, match="wrote no report"):
        drc.run(gds, "t", tmp_path)
    assert fake.calls == drc.ATTEMPTS


def test_drc_other_failure_is_not_run_again(tmp_path, monkeypatch):
    gds, fake = _fake_drc(tmp_path, monkeypatch, ["fail", LYRDB.format(items="")])
    with pytest.raises(ReportError):
        drc.run(gds, "t", tmp_path)
    assert fake.calls == 1
