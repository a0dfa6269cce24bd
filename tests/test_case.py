"""The shared case c-dlatch-swing (etile/case.py) and what reads and judges it.

Unit tests (no ngspice): the fixture is the shared case byte for byte; the
case reads as 19 bits on a 50 ps grid from lead 200 ps at the stated levels;
every garbled or missing input is an error naming its file; the held legs'
movement and the tail's extremes found wherever they lie; a row's verdict
against the unmet list (a missed swing only as a listed miss, a bit error
or a clock-phase miss never; a stale row fails) and its figures' comparison.

Flow tests (ngspice on the Magic-extracted ecl_dlatch and ecl_buf, built
once per test run): the case at typ and slow, every bit right and each
missed swing a listed miss; the same case on the hand-written schematics,
the independent simulation, its figures compared.
"""
from __future__ import annotations

import math
import shutil
from pathlib import Path

import pytest

from etile import REPO, EtileError, ReportError, case, flow, shared, sim, unmet
from copies import check_fixture_is_shared_case

FIX = REPO / "tests" / "fixtures" / "c-dlatch-swing"
SHARED_CASE = REPO.parent / "shared" / "cases" / "c-dlatch-swing"
CELL = "ecl_dlatch"
CORNERS = ("typ", "slow")


def test_fixture_is_the_shared_case_byte_for_byte():
    check_fixture_is_shared_case(FIX, SHARED_CASE)


def test_case_reads_as_its_readme_states():
    c = case.load_case(CELL, FIX)
    assert c["bits"] == [0, 1, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0]
    for cname, (lv, klv) in {"typ": ((2.03, 2.42), (1.18, 1.55)), "slow": ((1.96, 2.30), (1.17, 1.52))}.items():
        cc = c["corners"][cname]
        assert math.isclose(cc["ui_ps"], 50.0, abs_tol=1e-9) and math.isclose(cc["lead_ps"], 200.0, abs_tol=1e-9)
        assert cc["rate_gbps"] == pytest.approx(20.0)
        assert tuple(cc["levels_v"]) == lv and tuple(cc["clock_levels_v"]) == klv
        # a data edge at every change of the expected bits, at lead + k UI
        want = [200.0 + 50.0 * k for k in range(1, 19) if c["bits"][k] != c["bits"][k - 1]]
        assert [round(e[0], 6) for e in cc["data_edges"]] == want
        assert all(e[0] - e[2] == pytest.approx(6.25) for e in cc["data_edges"])


def _copy(tmp_path: Path) -> Path:
    d = tmp_path / "c-dlatch-swing"
    shutil.copytree(FIX, d)
    return d


def _edit(path: Path, old: str, new: str, count: int = 1):
    t = path.read_text()
    assert old in t, old
    path.write_text(t.replace(old, new, count))


@pytest.mark.parametrize("what, change, match", [
    ("a missing stimulus", lambda d: (d / "stimulus_slow.pwl").unlink(), "stimulus not found.*stimulus_slow"),
    ("missing expected bits", lambda d: (d / "expected.txt").unlink(), "expected bits not found"),
    ("a point that is no number", lambda d: _edit(d / "stimulus_typ.pwl", "243.75:2.030", "243.75:2.O30"),
     "stimulus_typ.pwl, line 2: point '243.75:2.O30'"),
    ("a point without its colon", lambda d: _edit(d / "stimulus_typ.pwl", "243.75:2.030", "243.75 2.030"),
     "stimulus_typ.pwl, line 2"),
    ("times out of order", lambda d: _edit(d / "stimulus_typ.pwl", "D 0.00:2.030 243.75", "D 0.00:2.030 0.00"),
     "line 2: pin D: time 0 ps does not follow 0 ps"),
    ("a pin not the cell's", lambda d: _edit(d / "stimulus_typ.pwl", "\nCLKN ", "\nCLKX "), "pin 'CLKX' is not one of"),
    ("a pin given twice", lambda d: _edit(d / "stimulus_typ.pwl", "\nDN ", "\nD "), "pin D given twice"),
    ("a pin missing", lambda d: (d / "stimulus_typ.pwl").write_text(
        "".join(x for x in (d / "stimulus_typ.pwl").read_text().splitlines(True) if not x.startswith("CLKN"))),
     "no line for pin.*CLKN"),
    ("a data level off the stated", lambda d: _edit(d / "stimulus_typ.pwl", "243.75:2.030", "243.75:2.040"),
     "pin D takes 2.04 V, not the stated data levels"),
    ("a clock level off the stated", lambda d: _edit(d / "stimulus_slow.pwl", "206.25:1.170", "206.25:1.190"),
     "pin CLK takes 1.19 V, not the stated clock levels"),
    ("the complement leg not the mirror", lambda d: _edit(d / "stimulus_typ.pwl", "DN 0.00:2.420 243.75:2.420",
                                                          "DN 0.00:2.420 244.75:2.420"),
     "pin DN is not the complement of D"),
    ("a clock edge off its period", lambda d: (_edit(d / "stimulus_typ.pwl", "418.75:1.550", "419.75:1.550"),
                                               _edit(d / "stimulus_typ.pwl", "418.75:1.180", "419.75:1.180")),
     "transparent edge 4 .* is off its period"),
    ("a data edge off the bit grid", lambda d: (
        _edit(d / "stimulus_typ.pwl", "243.75:2.030 256.25:2.420", "244.75:2.030 257.25:2.420"),
        _edit(d / "stimulus_typ.pwl", "243.75:2.420 256.25:2.030", "244.75:2.420 257.25:2.030")),
     "data edge at 251 ps is not on the bit grid"),
    ("an expected bit that is not the data's", lambda d: _edit(d / "expected.txt", "bits 0 1", "bits 1 1"),
     "data bit 0 of pin D is 0, the expected bit 1"),
    ("a bit that is no bit", lambda d: _edit(d / "expected.txt", "bits 0 1", "bits 0 2"), "0s and 1s"),
    ("two bits lines", lambda d: _edit(d / "expected.txt", "bits 0 1", "bits 0 1\nbits 0 1"), "not one 'bits"),
    ("no bits line", lambda d: (d / "expected.txt").write_text("# nothing\n"), "no 'bits' line"),
    ("more bits than the clock holds", lambda d: _edit(d / "expected.txt", " 1 0\n", " 1 0 0 0 0\n"),
     "closes fewer times|ends before"),
])
def test_garbled_or_missing_case_is_an_error_naming_it(tmp_path, what, change, match):
    d = _copy(tmp_path)
    change(d)
    with pytest.raises(EtileError, match=match):
        case.load_case(CELL, d)


def test_case_for_a_cell_that_is_no_latch_or_a_missing_folder_is_an_error(tmp_path):
    with pytest.raises(EtileError, match="not a latch"):
        case.load_case("ecl_buf", FIX)
    with pytest.raises(EtileError, match="not a latch"):
        case.load_case("ecl_mux2", FIX)
    with pytest.raises(EtileError, match="case folder not found"):
        case.load_case(CELL, tmp_path / "nocase")


def test_runner_bad_input_is_one_line_and_exit_2(capsys, tmp_path):
    from etile.cli import run as cli_run
    assert cli_run(case.main, [CELL, str(tmp_path / "nocase")], "etile.case") == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "case folder not found" in err[0]
    assert cli_run(case.main, [CELL, str(FIX), "--netlist", "x.spice", "--schematic"], "etile.case") == 2


# ------------------------------------------------------------------ measuring (synthetic)

def _square(bits, ui=50.0, lead=200.0, hi=2.42, lo=2.03, bump=None):
    """Q and QN of an ideal latch output (bit k from lead + k ui), times every
    0.5 ps; bump = (t0, t1, dv) raises the low leg by dv within [t0, t1]."""
    t = [i * 0.5 for i in range(int((lead + (len(bits) + 1) * ui) / 0.5))]
    p, n = [], []
    for x in t:
        k = min(max(int((x - lead) // ui), 0), len(bits) - 1)
        b = bits[k]
        d = bump[2] if bump and bump[0] <= x <= bump[1] else 0.0
        p.append((hi if b else lo + d))
        n.append((lo + d if b else hi))
    return t, p, n


@pytest.mark.parametrize("where", [0, 1])
def test_held_movement_greatest_found_first_or_last(where):
    bits = [0, 0, 0, 1, 1, 1]
    samples = [225.0 + 50 * k for k in range(6)]
    # two held periods of the low leg (bits 0-1, 1-2) and two of the high (3-4, 4-5), one bump in each pair
    bumps = {0: [(240, 245, 0.20), (290, 295, 0.05)], 1: [(240, 245, 0.05), (290, 295, 0.20)]}[where]
    t, p, n = _square(bits)
    for t0, t1, dv in bumps:
        p = [v + (dv if t0 <= x <= t1 else 0.0) for x, v in zip(t, p)]
    for t0, t1, dv in ((390, 395, 0.03 if where == 0 else 0.09), (440, 445, 0.09 if where == 0 else 0.03)):
        p = [v - (dv if t0 <= x <= t1 else 0.0) for x, v in zip(t, p)]      # Q, high for bits 3..5
    h = case.held_movement(t, p, n, bits, samples)
    assert h["held_low_swing_pp_mv"] == pytest.approx(200.0) and h["held_low_bit"] == where
    assert h["held_high_swing_pp_mv"] == pytest.approx(90.0) and h["held_high_bit"] == 3 + (1 - where)


def test_held_movement_without_a_held_period_or_garbled_is_an_error():
    t, p, n = _square([0, 1, 0, 1])
    with pytest.raises(ReportError, match="never holds"):
        case.held_movement(t, p, n, [0, 1, 0, 1], [225.0, 275.0, 325.0, 375.0])
    with pytest.raises(ReportError, match="unequal"):
        case.held_movement(t, p, n[:-1], [0, 0], [225.0, 275.0])
    with pytest.raises(ReportError, match="unequal"):
        case.held_movement(t, p, n, [0, 0, 1], [225.0, 275.0])


# ------------------------------------------------------------------ verdict (synthetic rows)

def _row(corner="typ", fails=(), **kw):
    r = {"case": "c-dlatch-swing", "corner": corner, "fails": list(fails), "ok": not fails,
         "least_abs_mv": 350.0, "legs": {"p": {"least_mv": 320.0, "least_bit": 1}, "n": {"least_mv": 330.0,
                                                                                     "least_bit": 2}},
         "latency_ps": 20.0, "held_low_swing_pp_mv": 250.0, "held_high_swing_pp_mv": 70.0, "vce_qt_min": 0.30,
         "vce_qt_max": 0.38, "i_tail_min_ma": 1.70, "i_tail_max_ma": 2.10}
    r.update(kw)
    return r


@pytest.mark.parametrize("fails, listed, ok", [
    ([], set(), True),
    (["swing_Q"], {"miss.case.c-dlatch-swing.typ.swing_Q"}, True),
    (["swing_Q"], set(), False),
    (["swing_Q"], {"miss.case.c-dlatch-swing.slow.swing_Q"}, False),     # the other corner's row
    (["swing_diff", "swing_QN"], {"miss.case.c-dlatch-swing.typ.swing_diff"}, False),
    (["bits"], {"miss.case.c-dlatch-swing.typ.bits"}, False),          # a bit error is never a listed miss
    (["clock_phase"], {"miss.case.c-dlatch-swing.typ.clock_phase"}, False),
    (["data_in_opaque"], set(), False),
    ([], {"miss.case.c-dlatch-swing.typ.swing_Q"}, False),            # a stale row
])
def test_listed_misses_of_a_row(fails, listed, ok):
    bad = case.listed_misses(_row(fails=fails), listed)
    assert (not bad) is ok, bad


def test_markdown_row_of_a_run_not_evaluated_has_the_table_s_columns():
    res = {"case": "c-dlatch-swing", "cell": CELL, "date": "2026-12-18 00:00 UTC", "netlist_kind": "extracted netlists",
           "pins": ["Q", "QN"], "ui_ps": {"typ": 50.0},
           "rows": [_row(rate_gbps=20.0, n_bits=19, fails=["not_evaluated"], not_evaluated="ngspice | stopped")]}
    md = case.markdown(res, "python -m etile.case ecl_dlatch x", "abc1234")
    head = next(ln for ln in md.splitlines() if ln.startswith("| corner |"))
    row = next(ln for ln in md.splitlines() if ln.startswith("| typ |"))
    assert row == "| typ | 20 | 19 | - | - | - | - | - | - | - | - | - | FAIL (not evaluated: ngspice / stopped) |"
    assert row.count("|") == head.count("|")


def test_listed_misses_of_a_row_not_evaluated_or_garbled():
    bad = case.listed_misses(_row(fails=["not_evaluated"], not_evaluated="ngspice stopped"), set())
    assert len(bad) == 1 and "ngspice stopped" in bad[0]
    r = _row()
    del r["fails"]
    with pytest.raises(ReportError, match="no 'fails'"):
        case.listed_misses(r, set())


def test_one_corner_failing_alone_is_named_with_its_corner():
    listed = set()
    rows = [_row("typ"), _row("slow", fails=["swing_QN"])]
    bad = [b for r in rows for b in case.listed_misses(r, listed)]
    assert len(bad) == 1 and "slow: swing_QN" in bad[0]


def test_figures_and_their_compare_catch_a_factor_of_two_and_min_for_max():
    ext = case.figures(_row())
    key = "case.typ"
    assert len(ext[key]) == len(case.FIGURES)
    for f in ext[key]:
        for factor in (2.0, 0.5):
            bad = {key: dict(ext[key], **{f: ext[key][f] * factor})}
            assert any(not r[3] for r in sim.compare(bad, ext)), (f, factor)
    for lo, hi in (("vce_qt_min", "vce_qt_max"), ("i_tail_ma_min", "i_tail_ma_max")):
        swapped = {key: dict(ext[key], **{lo: ext[key][hi], hi: ext[key][lo]})}
        assert any(not r[3] for r in sim.compare(swapped, swapped)), lo
    # each leg's figure is its own: Q's least swing for QN's is caught
    legs = _row(legs={"p": {"least_mv": 330.0, "least_bit": 2}, "n": {"least_mv": 200.0, "least_bit": 1}})
    swapped = _row(legs={"p": {"least_mv": 200.0, "least_bit": 1}, "n": {"least_mv": 330.0, "least_bit": 2}})
    assert any(not r[3] for r in sim.compare(case.figures(legs), case.figures(swapped)))
    r = _row()
    del r["vce_qt_min"]
    with pytest.raises(ReportError, match="no vce_qt_min"):
        case.figures(r)
    with pytest.raises(ReportError, match="not evaluated"):
        case.figures(_row(not_evaluated="x"))


def test_compare_rows_takes_listed_misses_and_finds_stale_rows():
    a, b = _row(), _row(least_abs_mv=200.0)
    ok, why = case.compare_rows(a, b, set())
    assert not ok and "miss.case.c-dlatch-swing.compare.typ.least_swing_mv" in why
    ok, why = case.compare_rows(a, b, {"miss.case.c-dlatch-swing.compare.typ.least_swing_mv"})
    assert ok, why
    ok, why = case.compare_rows(a, a, {"miss.case.c-dlatch-swing.compare.typ.least_swing_mv"})
    assert not ok and "remove the row" in why
    with pytest.raises(ReportError, match="different"):
        case.compare_rows(_row("typ"), _row("slow"), set())


# ------------------------------------------------------------------ flow

def _run(netlist: Path, load: Path, corner: str, tag: str) -> dict:
    return case.run(CELL, netlist, case.load_case(CELL, FIX), corner, load, tag=tag)


@pytest.fixture(scope="module")
def rows():
    """The case on the extracted ecl_dlatch and ecl_buf (built once per test
    run) and on their hand-written schematics, at typ and slow."""
    ext, load = Path(shared.built(CELL)["ext_spice"]), Path(shared.built("ecl_buf")["ext_spice"])
    out = {}
    for cname in CORNERS:
        out[("ext", cname)] = _run(ext, load, cname, "ci-case-c-dlatch-swing")
        out[("sch", cname)] = _run(flow.schematic(CELL), flow.schematic("ecl_buf"), cname,
                                   "ci-case-c-dlatch-swing-sch")
    return out


def _why(r):
    if "not_evaluated" in r:
        return f"not evaluated: {r['not_evaluated']}"
    return (f"fails {r['fails']}: {r['errors']} bit errors, least |Q - QN| {r['least_abs_mv']:.1f} mV, legs "
            f"{r['legs']['p']['least_mv']:.1f} / {r['legs']['n']['least_mv']:.1f} mV, held low leg "
            f"{r['held_low_swing_pp_mv']:.1f} mV p-p, tail VCE least {r['vce_qt_min']:.3f} V")


@pytest.mark.flow
@pytest.mark.xdist_group("case-c-dlatch-swing")
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_latch_case_bits_right_and_swing_met_or_listed(rows, corner):
    """The issue's case on the extracted latch: every bit right at its
    sample, every output crossing while transparent (never listed); a leg or
    |Q - QN| below the stated swing passes only as a listed miss, and a
    listed miss that no longer fails fails here."""
    r = rows[("ext", corner)]
    assert "not_evaluated" not in r, r.get("not_evaluated")
    assert r["errors"] == 0 and not set(r["fails"]) & set(case.FUNCTION_FAILS), _why(r)
    assert r["n_bits"] == 19 and r["fanout"] == 4 and r["latency_edges"] == r["source_edges"]
    bad = case.listed_misses(r, unmet.ids())
    assert not bad, f"{bad}: {_why(r)}"


@pytest.mark.flow
@pytest.mark.xdist_group("case-c-dlatch-swing")
@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_case_figures_agree_with_the_schematic(rows, corner):
    sch = rows[("sch", corner)]
    assert "not_evaluated" not in sch and sch["errors"] == 0, _why(sch)
    ok, detail = case.compare_rows(rows[("ext", corner)], sch, unmet.ids())
    assert ok, detail
