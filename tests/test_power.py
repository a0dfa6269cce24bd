"""The power a cell draws, as the specification defines it (section
definitions.power): VCC times the mean current into the cell from the VCC
source over the stated pattern; the current the cell sinks into VT is drawn
from VCC, is not credited back, and is reported beside it.

Unit tests feed etile.sim.power_drawn and etile.sim.rail_power (and the
stage and level studies' measures, which go through power_drawn) synthetic
currents: the arithmetic, exchanged rails, a current's sign left unturned,
the limit on current out of VT each side, garbled input.

Flow tests run ngspice once per case (cheap runs: hand-written schematics,
typ) and check the reported power against VCC times the time-weighted mean
of I(VCC) computed here from the run's own waveform file and deck, read with
this file's own few lines (not etile.sim's readers or means); the same
comparison fed with the old accounting (VT x I(VT) credited back, from the
same file) must fail.
"""
from __future__ import annotations

import importlib.util
import math
import re
from pathlib import Path

import pytest

from etile import REPO, ReportError, cells_root, flow, kit, netlist, rundir, sim, stage

# The reported figure and the one computed here are means of the same samples
# (the waveform files hold 8 to 10 significant digits), so they agree far better than
# this; crediting VT back put the project's figures 21 % (ecl_buf) to 39 %
# (fpd_ef, rpd_ef) below VCC x I(VCC).
TIGHT_REL = 1e-3

_PATH = REPO / "cells" / "ecl_buf" / "ecl_buf_levels.py"
_spec = importlib.util.spec_from_file_location("ecl_buf_levels_power", _PATH)
levels = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(levels)


# ------------------------------------------------------------------ this file's own reading

def _columns(path: Path) -> dict[str, list[float]]:
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): header of names, rows of numbers."""
    lines = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    head, rows = [h.lower() for h in lines[0]], lines[1:]
    assert rows and all(len(r) == len(head) for r in rows), f"{path}: ragged or empty"
    return {h: [float(r[i]) for r in rows] for i, h in enumerate(head)}


def _mean(t: list[float], v: list[float], t0: float, t1: float) -> float:
    """Time-weighted mean of v over [t0, t1]: trapezoids, the ends interpolated."""
    def at(x):
        for k in range(1, len(t)):
            if t[k] >= x:
                return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
        raise AssertionError(f"{x} beyond the waveform")
    pts = [(t0, at(t0))] + [(a, b) for a, b in zip(t, v) if t0 < a < t1] + [(t1, at(t1))]
    return sum((q[0] - p[0]) * (p[1] + q[1]) / 2 for p, q in zip(pts, pts[1:])) / (t1 - t0)


def _source_v(deck: Path, name: str) -> float:
    """The dc value of voltage source `name` on its deck line."""
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+dc\s+(\S+)", Path(deck).read_text(), re.I | re.M)
    assert m, f"{deck}: no source {name}"
    return float(m.group(1))


def _agrees(reported: float, computed: float) -> bool:
    return abs(reported - computed) <= TIGHT_REL * abs(computed)


def _check(reported_mw: float, reported_sunk_ma: float, p_vcc_mw: float, p_vt_mw: float, sunk_ma: float):
    """The reported power is VCC x I(VCC) from the file; the old accounting
    (VT's share credited back) fails the same comparison; the current sunk
    into VT is reported beside it."""
    assert _agrees(reported_mw, p_vcc_mw), (reported_mw, p_vcc_mw)
    old = p_vcc_mw - p_vt_mw
    assert not _agrees(old, p_vcc_mw), (old, p_vcc_mw)
    assert _agrees(reported_sunk_ma, sunk_ma), (reported_sunk_ma, sunk_ma)


def test_own_reading_agrees_with_itself_and_catches_the_old_accounting():
    """The comparison above on numbers made by hand: a figure 0.05 % off agrees,
    one 0.2 % off and one with VT's share taken off do not."""
    t = [0.0, 100.0, 100.5, 300.0]
    assert _mean(t, [1.0, 1.0, 3.0, 3.0], 50.0, 300.0) == pytest.approx((50 + 0.5 * 2 + 199.5 * 3) / 250)
    assert _agrees(7.3436 * 1.0005, 7.3436) and not _agrees(7.3436 * 1.002, 7.3436)
    with pytest.raises(AssertionError):
        _check(4.45, 2.226, 7.3436, 2.894, 2.226)


# ------------------------------------------------------------------ units: the arithmetic

def test_power_drawn_is_vcc_times_the_vcc_current_and_reports_vt_beside():
    p = sim.power_drawn(3.3, 4.347, -2.321, 1.3)
    assert p["p_mw"] == pytest.approx(3.3 * 4.347)
    assert p["i_vcc_ma"] == pytest.approx(4.347) and p["i_vt_sunk_ma"] == pytest.approx(2.321)
    # shared by five stages: every figure per stage
    p5 = sim.power_drawn(3.3, 21.0, -11.0, 1.3, per=5)
    assert p5 == pytest.approx({"p_mw": 3.3 * 21.0 / 5, "i_vcc_ma": 21.0 / 5, "i_vt_sunk_ma": 11.0 / 5})
    # a cell without VT: no VT figure
    assert sim.power_drawn(3.3, 2.0) == pytest.approx({"p_mw": 6.6, "i_vcc_ma": 2.0})


def _waves():
    """2 mA then 4 mA from VCC (unequal steps), 1 mA then 3 mA sunk into VT, as ngspice signs them."""
    t = [0.0, 100.0, 100.1, 200.0, 400.0]
    i_vcc = [-2e-3, -2e-3, -4e-3, -4e-3, -4e-3]
    i_vt = [1e-3, 1e-3, 3e-3, 3e-3, 3e-3]
    return t, i_vcc, i_vt


def test_rail_power_takes_the_time_weighted_vcc_current_and_credits_nothing_back():
    t, i_vcc, i_vt = _waves()
    p = sim.rail_power(t, {"vcc": (3.3, i_vcc), "vt": (1.3, i_vt)}, 0.0)
    m_vcc = (100 * 2 + 0.1 * 3 + 299.9 * 4) / 400
    m_vt = (100 * 1 + 0.1 * 2 + 299.9 * 3) / 400
    assert p["i_vcc_mean_ma"] == pytest.approx(m_vcc) and p["i_vt_mean_ma"] == pytest.approx(-m_vt)
    assert p["i_vt_sunk_ma"] == pytest.approx(m_vt)
    assert p["p_cell_mw"] == pytest.approx(3.3 * m_vcc)
    assert p["p_cell_mw"] != pytest.approx(3.3 * m_vcc - 1.3 * m_vt, rel=0.1)
    # from t_from on only
    assert sim.rail_power(t, {"vcc": (3.3, i_vcc), "vt": (1.3, i_vt)}, 200.0)["p_cell_mw"] == pytest.approx(13.2)
    # a cell without VT
    q = sim.rail_power(t, {"vcc": (3.3, i_vcc)}, 0.0)
    assert q["p_cell_mw"] == pytest.approx(3.3 * m_vcc) and "i_vt_sunk_ma" not in q


@pytest.mark.parametrize("how", ["rails_exchanged", "currents_exchanged", "voltages_exchanged",
                                 "signs_unturned", "vcc_sign_unturned", "vt_sign_unturned"])
def test_rail_power_catches_exchanged_rails_and_unturned_signs(how):
    t, i_vcc, i_vt = _waves()
    neg = lambda v: [-x for x in v]  # noqa: E731
    rails = {"rails_exchanged": {"vcc": (1.3, i_vt), "vt": (3.3, i_vcc)},
             "currents_exchanged": {"vcc": (3.3, i_vt), "vt": (1.3, i_vcc)},
             "voltages_exchanged": {"vcc": (1.3, i_vcc), "vt": (3.3, i_vt)},
             "signs_unturned": {"vcc": (3.3, neg(i_vcc)), "vt": (1.3, neg(i_vt))},
             "vcc_sign_unturned": {"vcc": (3.3, neg(i_vcc)), "vt": (1.3, i_vt)},
             "vt_sign_unturned": {"vcc": (3.3, i_vcc), "vt": (1.3, neg(i_vt))}}[how]
    with pytest.raises(ReportError, match="power"):
        sim.rail_power(t, rails, 0.0)


def test_current_out_of_vt_each_side_of_its_limit():
    """VT_DELIVERED_MAX_MA: the solver's residue passes, a current just past it is an error."""
    t = [0.0, 100.0, 200.0]
    lim_a = sim.VT_DELIVERED_MAX_MA * 1e-3
    ok = sim.rail_power(t, {"vcc": (3.3, [-2e-3] * 3), "vt": (1.3, [-0.99 * lim_a] * 3)}, 0.0)
    assert ok["i_vt_sunk_ma"] == pytest.approx(-0.99 * sim.VT_DELIVERED_MAX_MA)
    assert ok["p_cell_mw"] == pytest.approx(6.6)
    with pytest.raises(ReportError, match="flows from VT into the cell"):
        sim.rail_power(t, {"vcc": (3.3, [-2e-3] * 3), "vt": (1.3, [-1.01 * lim_a] * 3)}, 0.0)
    # none drawn from VCC: just above zero is a figure, zero is not
    assert sim.power_drawn(3.3, 1e-9, 0.0, 1.3)["p_mw"] == pytest.approx(3.3e-9)
    with pytest.raises(ReportError, match="none drawn"):
        sim.power_drawn(3.3, 0.0, 0.0, 1.3)


@pytest.mark.parametrize("garble", ["nan_sample", "short_column", "no_vcc", "unknown_rail", "no_samples",
                                    "vt_voltage_none", "per_zero", "text"])
def test_garbled_power_input_is_an_error(garble):
    t, i_vcc, i_vt = _waves()
    if garble in ("vt_voltage_none", "per_zero", "text"):
        args = {"vt_voltage_none": ((3.3, 4.0, -2.0, None), {}),
                "per_zero": ((3.3, 4.0, -2.0, 1.3), {"per": 0}),
                "text": ((3.3, "4.0", -2.0, 1.3), {})}[garble]
        with pytest.raises(ReportError, match="power"):
            sim.power_drawn(*args[0], **args[1])
        return
    rails = {"vcc": (3.3, i_vcc), "vt": (1.3, i_vt)}
    t_from = 0.0
    if garble == "nan_sample":
        rails["vcc"] = (3.3, i_vcc[:2] + [math.nan] + i_vcc[3:])
    elif garble == "short_column":
        rails["vt"] = (1.3, i_vt[:-1])
    elif garble == "no_vcc":
        del rails["vcc"]
    elif garble == "unknown_rail":
        rails["vdd"] = (1.2, i_vt)
    else:
        t_from = 500.0
    with pytest.raises(ReportError):
        sim.rail_power(t, rails, t_from)


def test_stage_and_level_measures_catch_exchanged_rail_columns():
    """The stage study's rail_figures and the level study's ring measure go through
    power_drawn: their VCC and VT columns exchanged is an error, not a figure."""
    t = [0.0, 50.0, 100.0]
    w = {"i(vccd)": [-4.3e-3] * 3, "i(vtd)": [2.25e-3] * 3, "i(veed)": [2.05e-3] * 3, "i(vbd)": [0.02e-3] * 3}
    cols = {"vcc": "i(vccd)", "vt": "i(vtd)", "vee": "i(veed)", "vb": "i(vbd)"}
    f = stage.rail_figures(t, {"vcc": 3.3, "vt": 1.3}, w, cols, 0.0, 100.0)
    assert f["p_stage_mw"] == pytest.approx(3.3 * 4.3) and f["i_vt_sunk_ma"] == pytest.approx(2.25)
    with pytest.raises(ReportError, match="power"):
        stage.rail_figures(t, {"vcc": 3.3, "vt": 1.3}, w, dict(cols, vcc="i(vtd)", vt="i(vccd)"), 0.0, 100.0)
    ring = {"time": [k * 0.5e-12 for k in range(int(levels.TSTOP_PS * 2) + 1)]}
    ring["v(p0)"] = [2.4 + 0.2 * math.sin(2 * math.pi * x * 1e12 / 35.0) for x in ring["time"]]
    ring["v(n0)"] = [4.8 - v for v in ring["v(p0)"]]
    n = len(ring["time"])
    ring.update({"i(vcc)": [-23e-3] * n, "i(vvt)": [11e-3] * n, "i(vsm)": [2e-3] * n})
    assert levels.measure_ring(ring, {"vcc": 3.3, "vt": 1.3})["p_stage_mw"] == pytest.approx(3.3 * 21.0 / 5)
    ring["i(vcc)"], ring["i(vvt)"] = ring["i(vvt)"], ring["i(vcc)"]
    with pytest.raises(ReportError, match="power"):
        levels.measure_ring(ring, {"vcc": 3.3, "vt": 1.3})


# ------------------------------------------------------------------ flow: the figure against its waveform

@pytest.mark.flow
@pytest.mark.xdist_group("power")
@pytest.mark.parametrize("cell", ["fpd_ef", "ecl_buf"])
def test_bench_power_is_vcc_times_the_mean_vcc_current_of_its_waveform(cell):
    """sim.tran_test on the cell's hand-written schematic at typ (fpd_ef into the
    pad, ecl_buf into its stated load): p_cell_mw against VCC x the mean of
    I(VVCC) over the pattern, from the run's tran.txt and tran.cir."""
    name = f"ci-power-{cell}"
    m = sim.tran_test(cells_root() / cell / f"{cell}.spice", "typ", sim.load_bench(cell), run_name=name)
    run = rundir.run_dir(f"{name}-typ", fresh=False)
    w = _columns(run / "tran.txt")
    t = [x * 1e12 for x in w["time"]]
    vcc, vt = _source_v(run / "tran.cir", "VVCC"), _source_v(run / "tran.cir", "VVT")
    t0, t1 = sim.LEAD_PS, t[-1]          # the pattern: after the lead, to the run's end
    i_vcc = -_mean(t, w["i(vvcc)"], t0, t1) * 1e3
    sunk = _mean(t, w["i(vvt)"], t0, t1) * 1e3
    assert i_vcc > 0 and sunk > 0
    _check(m["p_cell_mw"], m["i_vt_sunk_ma"], vcc * i_vcc, vt * sunk, sunk)


@pytest.mark.flow
@pytest.mark.xdist_group("power")
def test_stage_power_is_vcc_times_the_mean_vcc_current_of_its_waveform():
    """etile.stage's chain (fan-out 1) and ring on ecl_buf's hand-written schematic
    at typ: the power per stage (and the chain's static power) against VCC x the
    mean of the DUT's (the ring's) own VCC source current from wave.txt and stage.cir."""
    sch = flow.schematic("ecl_buf")
    ch = stage.chain("ecl_buf", sch, "typ", 1, tag="ci-power-stage")
    run = Path(ch["run"])
    w = _columns(run / "wave.txt")
    t = [x * 1e12 for x in w["time"]]
    vcc, vt = _source_v(run / "stage.cir", "VCCD"), _source_v(run / "stage.cir", "VTD")
    for (t0, t1), p_key in (((sim.LEAD_PS, t[-1]), "p_stage_mw"), (stage.STATIC_WINDOW_PS, "p_static_mw")):
        i_vcc = -_mean(t, w["i(vccd)"], t0, t1) * 1e3
        sunk = _mean(t, w["i(vtd)"], t0, t1) * 1e3
        _check(ch[p_key], sunk if p_key == "p_static_mw" else ch["i_vt_sunk_ma"], vcc * i_vcc, vt * sunk, sunk)
    rg = stage.ring("ecl_buf", sch, "typ", tag="ci-power-stage")
    run = Path(rg["run"])
    w = _columns(run / "wave.txt")
    t = [x * 1e12 for x in w["time"]]
    n = rg["stages"]
    vcc, vt = _source_v(run / "stage.cir", "VCCR"), _source_v(run / "stage.cir", "VTR")
    i_vcc = -_mean(t, w["i(vccr)"], rg["t_first_ps"], rg["t_last_ps"]) * 1e3 / n
    sunk = _mean(t, w["i(vtr)"], rg["t_first_ps"], rg["t_last_ps"]) * 1e3 / n
    _check(rg["p_stage_mw"], rg["i_vt_sunk_ma"], vcc * i_vcc, vt * sunk, sunk)


@pytest.mark.flow
@pytest.mark.xdist_group("power")
def test_level_study_power_is_vcc_times_the_stages_mean_vcc_current_of_its_waveform():
    """The level study's cascode variant (ecl_buf.spice) at typ: the power per stage
    against VCC x the mean of the ring's VCC source current less the mirror's (VSM),
    over the measured periods, over the stages, from ring.txt and ring.cir."""
    convs = levels.variants(levels.default_schematic(), kit.kit_root())
    mirror = netlist.convert(levels.default_mirror(), levels.MIRROR, kit.kit_root())
    r = levels.run_one("cascode", "typ", convs["cascode"], mirror)
    g, run = r["ring"], Path(r["run"])
    w = _columns(run / "ring.txt")
    t = [x * 1e12 for x in w["time"]]
    vcc, vt = _source_v(run / "ring.cir", "VCC"), _source_v(run / "ring.cir", "VVT")
    t0, t1, n = g["t_first_ps"], g["t_last_ps"], levels.RING_STAGES
    i_stages = (-_mean(t, w["i(vcc)"], t0, t1) - _mean(t, w["i(vsm)"], t0, t1)) * 1e3 / n
    sunk = _mean(t, w["i(vvt)"], t0, t1) * 1e3 / n
    _check(g["p_stage_mw"], g["i_vt_sunk_stage_ma"], vcc * i_stages, vt * sunk, sunk)
