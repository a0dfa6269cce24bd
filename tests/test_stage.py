"""Stage delay (target.ecl_buf_stage_delay) and fig.kit_compare's first row (etile/stage.py).

Unit tests feed the measures, the Liberty reader, the interpolation, the LEF
reader and the judges synthetic inputs; the flow tests run the stage study
once (ecl_buf built and extracted, chains at fan-out 1 and
sdc.max_fanout, rings and the input capacitance, extracted and schematic,
typ and slow) and judge it.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from etile import EtileError, ReportError, cells_root, flow, kit, lef, rundir, shared, sim, spec, stage

# ------------------------------------------------------------------ a small Liberty written here

LIB = """/* a small library for the reader's tests */
library (tiny_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  lu_table_template (T2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.005, 0.009");
  }
  power_lut_template (P2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.005, 0.009");
  }
  cell (tiny_buf) {
    area : 7.2576;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (T2x3) {
          values ( \\
            "ROW0", \\
            "ROW1" \\
          );
        }
        cell_fall (T2x3) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.005, 0.009");
          values ("0.02, 0.03, 0.04", "0.04, 0.05, 0.06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (P2x3) {
          values ("0.005, 0.005, 0.005", "0.007, 0.007, 0.007");
        }
        fall_power (P2x3) {
          values ("0.003, 0.003, 0.003", "0.005, 0.005, 0.005");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
"""


def _rise(x_ns, y_pf):
    """cell_rise of the small library: bilinear in (x, y), so bilinear interpolation is exact."""
    return 0.01 + 2.0 * x_ns + 5.0 * y_pf + 100.0 * x_ns * y_pf


def _lib_text(rise=_rise) -> str:
    rows = [", ".join(f"{rise(x, y):.9g}" for y in (0.001, 0.005, 0.009)) for x in (0.01, 0.03)]
    return LIB.replace("ROW0", rows[0]).replace("ROW1", rows[1])


def test_liberty_reader_and_kit_figures_on_a_small_library():
    lib = stage.parse_liberty(_lib_text(), "tiny.lib")
    u = stage.liberty_units(lib)
    assert u["time_s"] == pytest.approx(1e-9) and u["cap_f"] == pytest.approx(1e-12)
    assert u["energy_j"] == pytest.approx(1e-12) and u["leakage_w"] == pytest.approx(1e-12)
    # at 20 ps and 3 fF: the middle of both index ranges
    f = stage.kit_figures(lib, "tiny_buf", ("A", "X"), 20.0, 3.0, 1.0)
    assert f["rise_delay_ps"] == pytest.approx(_rise(0.02, 0.003) * 1000)
    assert f["fall_delay_ps"] == pytest.approx((0.035) * 1000)        # table mean of the middle
    assert f["delay_ps"] == pytest.approx((f["rise_delay_ps"] + f["fall_delay_ps"]) / 2)
    assert f["e_rise_fj"] == pytest.approx(6.0) and f["e_fall_fj"] == pytest.approx(4.0)   # pF V^2 = pJ
    assert f["leakage_mw"] == pytest.approx(100e-12 * 1e3)
    assert f["p_internal_mw"] == pytest.approx(1e9 * 10e-15 * 1e3)   # (6 + 4) fJ at 1 GHz = 10 uW
    assert f["p_load_mw"] == pytest.approx(3e-15 * 1.44 * 1e9 * 1e3)
    assert f["power_mw"] == pytest.approx(f["p_internal_mw"] + f["leakage_mw"] + f["p_load_mw"])
    assert f["pdp_fj"] == pytest.approx(f["power_mw"] * f["delay_ps"])
    r = stage.table_ranges(lib, "tiny_buf", ("A", "X"))
    assert r["slew_ps"] == pytest.approx((10.0, 30.0)) and r["load_ff"] == pytest.approx((1.0, 9.0))


def test_liberty_time_unit_in_ps_scales_the_look_up():
    text = _lib_text().replace('"1ns"', '"1ps"')
    lib = stage.parse_liberty(text, "tiny_ps.lib")
    # the same numbers now mean ps: 0.02 ps is inside 0.01..0.03 ps
    f = stage.kit_figures(lib, "tiny_buf", ("A", "X"), 0.02, 3.0, 1.0)
    assert f["rise_delay_ps"] == pytest.approx(_rise(0.02, 0.003))
    with pytest.raises(ReportError, match="index_1"):
        stage.kit_figures(lib, "tiny_buf", ("A", "X"), 20.0, 3.0, 1.0)


@pytest.mark.parametrize("damage, match", [
    (lambda t: t.replace("cell (tiny_buf)", "cell (other_buf)"), "no cell tiny_buf"),
    (lambda t: t.replace("cell_rise (T2x3)", "cell_rose (T2x3)"), "no cell_rise"),
    (lambda t: t.replace("fall_power (P2x3)", "fall_pow (P2x3)"), "no fall_power"),
    (lambda t: t.replace('related_pin : "A";\n        cell_rise', 'related_pin : "B";\n        cell_rise'),
     "timing groups related to A"),
    (lambda t: t.replace('"0.04, 0.05, 0.06"', '"0.04, 0.05"'), "values are"),
    (lambda t: t.replace('"0.04, 0.05, 0.06"', '"0.04, x, 0.06"'), "not a list of numbers"),
    (lambda t: t.replace("cell_leakage_power : 100;", ""), "no cell_leakage_power"),
    (lambda t: t.replace('time_unit : "1ns";', ""), "no time_unit"),
    (lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1furlong";'), "time_unit"),
])
def test_liberty_garbled_or_missing_is_an_error_naming_it(damage, match):
    lib_text = damage(_lib_text())
    with pytest.raises(ReportError, match=match):
        lib = stage.parse_liberty(lib_text, "tiny.lib")
        stage.kit_figures(lib, "tiny_buf", ("A", "X"), 20.0, 3.0, 1.0)


@pytest.mark.parametrize("damage, line", [
    (lambda t: t.replace("nom_voltage : 1.2;", "nom_voltage : 1.2"), 9),     # no ';': found on the next line
    (lambda t: t.rsplit("}", 1)[0], None),                                    # the library not closed
    (lambda t: t.replace("/* a small", "/* a small").replace("tests */", "tests"), None),
    (lambda t: t.replace("pin (A) {", "pin (A {"), None),
    (lambda t: "", None),
])
def test_liberty_syntax_errors_name_the_file(damage, line):
    with pytest.raises(ReportError, match=r"Liberty tiny\.lib") as e:
        stage.parse_liberty(damage(_lib_text()), "tiny.lib")
    if line:
        assert f"tiny.lib:{line}:" in str(e.value)


def test_liberty_missing_file_is_an_error(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        stage.read_liberty(tmp_path / "none.lib")


# ------------------------------------------------------------------ bilinear interpolation

def _known():
    xs, ys = [0.0186, 0.0966, 0.174], [0.001, 0.0234, 0.039, 0.0648]
    f = lambda x, y: 0.05 + 0.4 * x + 2.5 * y + 7.0 * x * y  # noqa: E731
    return stage.Table(xs, ys, [[f(x, y) for y in ys] for x in xs]), f


def test_bilinear_exact_at_corners_and_midpoints():
    tab, f = _known()
    xs, ys = tab.index_1, tab.index_2
    pts = [(x, y) for x in xs for y in ys]
    pts += [((a + b) / 2, y) for a, b in zip(xs, xs[1:]) for y in ys]
    pts += [(x, (a + b) / 2) for x in xs for a, b in zip(ys, ys[1:])]
    pts += [((a + b) / 2, (c + d) / 2) for a, b in zip(xs, xs[1:]) for c, d in zip(ys, ys[1:])]
    for x, y in pts:
        assert stage.bilinear(tab, x, y) == pytest.approx(f(x, y), rel=1e-12), (x, y)
    # between the neighbouring points only: a point in the first cell does not see the last row
    tab2 = stage.Table(xs, ys, [[0.0] * 4, [0.0] * 4, [1e6] * 4])
    assert stage.bilinear(tab2, 0.05, 0.01) == 0.0


@pytest.mark.parametrize("x, y", [(0.0185, 0.01), (0.1741, 0.01), (0.05, 0.0009), (0.05, 0.0649),
                                  (math.nan, 0.01), (0.05, math.inf)])
def test_bilinear_refuses_points_outside(x, y):
    tab, _ = _known()
    with pytest.raises(ReportError, match="outside"):
        stage.bilinear(tab, x, y)


def test_kit_look_up_refuses_a_load_or_slew_outside_the_table():
    lib = stage.parse_liberty(_lib_text(), "tiny.lib")
    for slew, load in ((20.0, 0.5), (20.0, 9.5), (5.0, 3.0), (31.0, 3.0)):
        with pytest.raises(ReportError, match="outside"):
            stage.kit_figures(lib, "tiny_buf", ("A", "X"), slew, load, 1.0)


# ------------------------------------------------------------------ LEF areas

def test_area_from_both_lefs():
    w, h = stage.macro_size(cells_root() / "ecl_buf" / "ecl_buf.lef", "ecl_buf")
    # the project's own LEF reader agrees (and the SITE's SIZE before the MACRO is not taken)
    assert (w, h) == lef.parse(cells_root() / "ecl_buf" / "ecl_buf.lef")["ecl_buf"].size
    assert w > 1.0
    kw, kh = stage.macro_size(kit.kit_root() / stage.KIT_LEF, stage.KIT_CELL)
    # the kit's Liberty states the cell's area: the LEF outline agrees with it
    lib = stage.read_liberty(kit.kit_root() / stage.KIT_LIBERTY)
    area = float(lib.find("cell", stage.KIT_CELL)[0].attrs["area"])
    assert kw * kh == pytest.approx(area, rel=1e-6)


@pytest.mark.parametrize("text, match", [
    ("MACRO other\n  SIZE 1 BY 2 ;\nEND other\n", "no MACRO cellx"),
    ("MACRO cellx\n  CLASS CORE ;\nEND cellx\n", "no SIZE"),
    ("MACRO cellx\n  SIZE 1 BY ;\nEND cellx\n", "not understood"),
    ("MACRO cellx\n  SIZE 1 BY 2 ;\n", "no END cellx"),
    ("SITE s\n  SIZE 0.48 BY 20.16 ;\nEND s\nMACRO cellx\n  CLASS CORE ;\nEND cellx\n", "no SIZE"),
    ("MACRO cellx\n  SIZE 1 BY 2 ;\nEND cellx\nMACRO cellx\n  SIZE 1 BY 2 ;\nEND cellx\n", "more than one"),
])
def test_lef_size_garbled_or_missing(tmp_path, text, match):
    f = tmp_path / "x.lef"
    f.write_text(text)
    with pytest.raises(ReportError, match=match):
        stage.macro_size(f, "cellx")
    with pytest.raises(ReportError, match="missing"):
        stage.macro_size(tmp_path / "none.lef", "cellx")


# ------------------------------------------------------------------ the target

def _delays(rise, fall, corner=None):
    return {corner or stage.target()["corner"]: {"rise_delay_ps": rise, "fall_delay_ps": fall}}


def test_target_read_from_the_specification():
    t = stage.target()
    raw = next(x for x in spec.load()["targets"] if x["id"] == stage.TARGET)
    assert t["max_ps"] == float(raw["max_ps"]) and t["corner"] == raw["corner"]


def test_judge_target_each_side_of_the_limit():
    lim = stage.target()["max_ps"]
    eps = 1e-3
    assert stage.judge_target(_delays(lim - eps, lim - eps)).ok
    assert stage.judge_target(_delays(lim, lim)).ok
    assert not stage.judge_target(_delays(lim + eps, lim + eps)).ok
    # the mean decides, not either edge
    assert stage.judge_target(_delays(lim + 1.0, lim - 1.0 - eps)).ok
    assert not stage.judge_target(_delays(lim + 1.0, lim - 1.0 + 2 * eps)).ok


def test_judge_target_mean_whatever_the_order():
    lim = stage.target()["max_ps"]
    a = stage.judge_target(_delays(lim + 0.4, lim - 0.6))       # rise > fall
    b = stage.judge_target(_delays(lim - 0.6, lim + 0.4))       # fall > rise
    assert a.worst == pytest.approx(lim - 0.1) and b.worst == pytest.approx(lim - 0.1)
    assert a.ok and b.ok
    c = stage.judge_target(_delays(lim + 0.6, lim - 0.4))
    d = stage.judge_target(_delays(lim - 0.4, lim + 0.6))
    assert not c.ok and not d.ok and c.worst == d.worst == pytest.approx(lim + 0.1)


@pytest.mark.parametrize("bad", [
    lambda lim: {"elsewhere": {"rise_delay_ps": 1.0, "fall_delay_ps": 1.0}},
    lambda lim: _delays(math.nan, lim),
    lambda lim: _delays(lim, math.inf),
    lambda lim: {stage.target()["corner"]: {"rise_delay_ps": 1.0}},
    lambda lim: _delays(None, 1.0),
])
def test_judge_target_missing_corner_or_non_finite_is_an_error(bad):
    with pytest.raises(ReportError):
        stage.judge_target(bad(stage.target()["max_ps"]))


# ------------------------------------------------------------------ measures on synthetic waveforms

def _ramp_wave(t, crossings, amp=0.38, width=4.0):
    """A differential signal crossing zero at each (time, direction), a linear ramp of `width` ps."""
    v = []
    for x in t:
        s = -amp
        for tc, d in crossings:
            if x >= tc - width / 2:
                frac = min(1.0, (x - (tc - width / 2)) / width)
                s = (-amp + 2 * amp * frac) if d > 0 else (amp - 2 * amp * frac)
        v.append(s)
    return v


def test_edge_delays_and_worst_each_order():
    t = [k * 0.1 for k in range(0, 6001)]
    edges = [(100.0, 1, 95.0), (300.0, -1, 295.0), (400.0, 1, 395.0), (500.0, -1, 495.0)]
    d_in = _ramp_wave(t, [(103.0, 1), (303.0, -1), (403.0, 1), (503.0, -1)])
    # rise delays 4 and 5, fall delays 3 and 6: the largest of each
    d_out = _ramp_wave(t, [(107.0, 1), (306.0, -1), (408.0, 1), (509.0, -1)])
    per = stage.edge_delays(t, d_in, d_out, edges, 600.0)
    assert [round(e["delay_ps"], 6) for e in per] == [4.0, 3.0, 5.0, 6.0]
    w = stage.worst_edges(per)
    assert (w["rise_delay_ps"], w["fall_delay_ps"]) == pytest.approx((5.0, 6.0))
    assert (w["rise_delay_min_ps"], w["fall_delay_min_ps"]) == pytest.approx((4.0, 3.0))
    assert w["stage_delay_ps"] == pytest.approx(5.5)
    # the other order: the edges given reversed still take the largest of each
    assert stage.worst_edges(list(reversed(per)))["stage_delay_ps"] == pytest.approx(5.5)
    # an output that never crosses after an edge is an error naming it
    with pytest.raises(ReportError, match="output difference does not cross"):
        stage.edge_delays(t, d_in, _ramp_wave(t, [(107.0, 1)]), edges, 600.0)
    with pytest.raises(ReportError, match="rising and falling"):
        stage.worst_edges([e for e in per if e["dir"] > 0])


def _ring_wave(period, n=5, tstop=stage.RING_TSTOP_PS, chirp=0.0, step=0.25):
    """n stages of a differential ring: stage k's input a sine delayed by k x period / (2 n),
    rails constant."""
    t, ph = [], 0.0
    cols = {f"v({s}{k})": [] for k in range(n) for s in ("p", "n")}
    k = 0
    while k * step <= tstop + 1e-9:
        tk = k * step
        t.append(tk * 1e-12)
        per = period * (1 + chirp * tk)
        for s in range(n):
            x = math.sin(2 * math.pi * (tk - s * period / (2 * n)) / per)
            cols[f"v(p{s})"].append(2.2 + 0.19 * x)
            cols[f"v(n{s})"].append(2.2 - 0.19 * x)
        k += 1
    cols.update({"time": t, "i(vccr)": [-21e-3] * len(t), "i(vtr)": [11e-3] * len(t),
                 "i(veer)": [10.1e-3] * len(t), "i(vbr)": [0.1e-3] * len(t)})
    return [x * 1e12 for x in t], cols


def test_ring_measure_period_delay_tail_and_power():
    t, w = _ring_wave(42.0)
    m = stage.measure_ring(t, w, {"vcc": 3.3, "vt": 1.3}, 5)
    assert m["period_ps"] == pytest.approx(42.0, rel=1e-4)
    assert m["stage_delay_ps"] == pytest.approx(4.2, rel=1e-4)
    assert m["rise_delay_mean_ps"] == pytest.approx(4.2, rel=1e-3)
    assert m["fall_delay_mean_ps"] == pytest.approx(4.2, rel=1e-3)
    assert m["i_tail_ma"] == pytest.approx(2.0)
    # the specification's definitions.power: VCC x the current from VCC; VT's 11 mA beside it, not credited back
    assert m["p_stage_mw"] == pytest.approx(3.3 * 21.0 / 5)
    assert m["i_vcc_ma"] == pytest.approx(21.0 / 5) and m["i_vt_sunk_ma"] == pytest.approx(11.0 / 5)
    assert m["periods"] >= stage.RING_MIN_PERIODS


def test_ring_measure_refuses_an_unsteady_or_stopped_ring():
    t, w = _ring_wave(42.0, chirp=1e-4)
    with pytest.raises(ReportError, match="not steady"):
        stage.measure_ring(t, w, {"vcc": 3.3, "vt": 1.3}, 5)
    t, w = _ring_wave(400.0)
    with pytest.raises(ReportError, match="rising crossings"):
        stage.measure_ring(t, w, {"vcc": 3.3, "vt": 1.3}, 5)
    t, w = _ring_wave(42.0, tstop=1500.0)
    with pytest.raises(ReportError, match="ends at"):
        stage.measure_ring(t, w, {"vcc": 3.3, "vt": 1.3}, 5)


def _leg_current(t, start_high, c_f, i_b, swing, ramp, extra_c_first=0.0):
    """Current (A, into the leg) of an input leg toggled at stage.CIN_EDGES_PS: c_f dv/dt, plus
    i_b while its device is on (its input high, switching at each ramp's middle); the first
    ramp may draw extra_c_first more."""
    out = []
    for x in t:
        high, i = start_high, 0.0
        for k, t0 in enumerate(stage.CIN_EDGES_PS):
            if t0 <= x < t0 + ramp:
                c = c_f + (extra_c_first if k == 0 else 0.0)
                i += (-1 if high else 1) * c * swing / (ramp * 1e-12)
            if x >= t0 + ramp / 2:
                high = not high
        out.append(i + (i_b if high else 0.0))
    return out


def test_input_capacitance_cancels_the_base_current():
    """Each leg draws C dv/dt plus a base current while its device is on; the
    measure gives C, and the first ramp (from the DC start) is not measured."""
    swing, i_b = 0.39, 4e-6
    ramp = round(float(spec.load()["sdc"]["input_transition_ps"]) / 0.8, 1)
    t = [k * 0.1 for k in range(int(stage.CIN_TSTOP_PS * 10) + 1)]
    w = {"i(vina)": [-i for i in _leg_current(t, False, 8e-15, i_b, swing, ramp, extra_c_first=1e-15)],
         "i(vinan)": [-i for i in _leg_current(t, True, 7e-15, 2 * i_b, swing, ramp)]}
    m = stage.measure_cin(t, w, swing)
    assert m["c_a_ff"] == pytest.approx(8.0, rel=2e-3)
    assert m["c_an_ff"] == pytest.approx(7.0, rel=2e-3)
    assert m["c_in_ff"] == m["c_a_ff"]
    # AN the larger: the larger is still taken
    w2 = {"i(vina)": [-i for i in _leg_current(t, False, 7e-15, i_b, swing, ramp)],
          "i(vinan)": [-i for i in _leg_current(t, True, 8e-15, 2 * i_b, swing, ramp)]}
    m2 = stage.measure_cin(t, w2, swing)
    assert m2["c_in_ff"] == m2["c_an_ff"] == pytest.approx(8.0, rel=2e-3)
    with pytest.raises(ReportError):
        stage.measure_cin(t, w, 0.0)


def test_truncated_waveform_is_an_error(tmp_path):
    f = tmp_path / "wave.txt"
    f.write_text("time v(p0)\n0 1\n1e-12 1\n2e-12\n")
    with pytest.raises(ReportError):
        sim.read_wrdata(f, ["v(p0)"])


def test_mean_between_interpolates_its_ends():
    t = [0.0, 10.0, 20.0]
    assert stage.mean_between(t, [0.0, 10.0, 10.0], 5.0, 15.0) == pytest.approx((7.5 * 5 + 10 * 5) / 10)
    with pytest.raises(ReportError):
        stage.mean_between(t, [0.0, 1.0, 2.0], 5.0, 25.0)


# ------------------------------------------------------------------ the judge on synthetic results

def _res():
    def ch(s=1.0):
        return {"rise_delay_ps": 4.6 * s, "fall_delay_ps": 4.2 * s, "rise_delay_min_ps": 4.4 * s,
                "fall_delay_min_ps": 4.1 * s, "stage_delay_ps": 4.4 * s, "i_tail_ma": 2.02, "i_vcc_ma": 4.3,
                "i_vt_sunk_ma": 2.25, "p_stage_mw": 14.2, "p_static_mw": 14.1}

    def rg(s=1.0):
        return {"stage_delay_ps": 4.2 * s, "i_tail_ma": 2.0, "p_stage_mw": 14.5, "rise_delay_mean_ps": 4.2 * s,
                "fall_delay_mean_ps": 4.2 * s, "i_vcc_ma": 4.4, "i_vt_sunk_ma": 2.4, "period_ps": 42 * s,
                "periods": 20, "diff_pp_mv": 1090.0, "stages": 5}

    res = {"cell": "ecl_buf", "corners": ["typ", "slow"], "fanouts": [1, 4],
           "netlists": {"extracted": "x", "schematic": "y"}, "errors": [], "chain": {}, "ring": {}}
    for which, s in (("extracted", 1.0), ("schematic", 0.9)):
        for c in res["corners"]:
            res["chain"].setdefault(which, {})[c] = {"1": ch(s), "4": ch(s * 1.2)}
            res["ring"].setdefault(which, {})[c] = rg(s)
    for c in res["corners"]:                     # the stated tail at each corner
        stated = sim.load_bench("bias_mirror").STATED_TAIL_MA[c]
        for which in res["netlists"]:
            for f in list(res["chain"][which][c].values()) + [res["ring"][which][c]]:
                f["i_tail_ma"] = stated * 1.01
    res["compare"] = [list(x) for x in sim.compare(stage.figures(res, "extracted"), stage.figures(res, "schematic"))]
    res["kit_compare"] = {"ours": {}, "kit": {}}       # a row made (its figures are not judged here)
    return res


def _recompare(res):
    res["compare"] = [list(x) for x in sim.compare(stage.figures(res, "extracted"), stage.figures(res, "schematic"))]
    return res


def test_judge_passes_a_whole_result():
    assert stage.judge(_res()) == []
    res = _res()
    res.pop("kit_compare")
    rows = stage.tables(res)
    assert any(r.startswith("| extracted | typ | chain fan-out 4 |") for r in rows)
    assert any(r.startswith("| schematic | slow | ring of 5 |") for r in rows)


def test_judge_fails_a_factor_of_two_a_swapped_edge_and_a_lost_figure():
    res = _res()
    res["chain"]["extracted"]["typ"]["1"]["stage_delay_ps"] *= 2
    assert any("chain_fo1.typ.stage_delay_ps" in p for p in stage.judge(_recompare(res)))
    res = _res()
    f = res["chain"]["extracted"]["slow"]["4"]
    f["rise_delay_ps"], f["fall_delay_ps"] = 4.0, 5.5           # the schematic's rise is the larger
    assert any("rise_minus_fall" in p for p in stage.judge(_recompare(res)))
    res = _res()
    res["ring"]["schematic"]["typ"]["p_stage_mw"] *= 0.5
    assert any("ring.typ.p_stage_mw" in p for p in stage.judge(_recompare(res)))
    res = _res()
    del res["chain"]["extracted"]["slow"]["4"]
    assert any("fan-out 4: no result" in p for p in stage.judge(res))
    res = _res()
    res["ring"]["extracted"]["typ"]["stage_delay_ps"] = math.nan
    assert any("ring: no finite" in p for p in stage.judge(res))
    res = _res()
    res["errors"] = ["ring extracted typ: ngspice exit 1"]
    assert stage.judge(res) == ["ring extracted typ: ngspice exit 1"]


def test_judge_fails_a_tail_off_its_stated_value_and_a_missing_kit_row():
    bm = sim.load_bench("bias_mirror")
    res = _res()
    res["chain"]["extracted"]["typ"]["4"]["i_tail_ma"] = bm.STATED_TAIL_MA["typ"] * (1 + bm.TAIL_TOL_REL + 1e-3)
    res["chain"]["schematic"]["typ"]["4"]["i_tail_ma"] = res["chain"]["extracted"]["typ"]["4"]["i_tail_ma"]
    assert any("tail" in p and "fan-out 4" in p for p in stage.judge(_recompare(res)))
    res = _res()
    res["kit_compare"] = {"error": "index_1 = 10 outside"}
    assert any(p.startswith("fig.kit_compare") for p in stage.judge(res))
    res.pop("kit_compare")
    assert "fig.kit_compare: not made" in stage.judge(res)


def test_stage_cli_refuses_an_unknown_cell_before_any_run_folder(capsys):
    from etile.cli import run as cli_run
    before = set(p.name for p in rundir.BUILD.glob("stage-nocell*"))
    assert cli_run(stage.main, ["nocell"], "etile.stage") == 2
    assert "nocell" in capsys.readouterr().err
    assert set(p.name for p in rundir.BUILD.glob("stage-nocell*")) == before


def test_ring_of_even_stages_refused():
    with pytest.raises(EtileError, match="odd"):
        stage.ring("ecl_buf", cells_root() / "ecl_buf" / "ecl_buf.spice", "typ", n=4)


# ------------------------------------------------------------------ flow

@pytest.fixture(scope="module")
def stage_result():
    b = shared.built("ecl_buf")
    nets = {"extracted": Path(b["ext_spice"]), "schematic": flow.schematic("ecl_buf")}
    return stage.run("ecl_buf", nets, tag="ci-stage", jobs=2)


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_stage_every_figure_exists_finite_positive(stage_result):
    res = stage_result
    assert res["errors"] == [], "\n".join(res["errors"])
    fos = stage.fanouts()
    assert fos == (1, int(spec.load()["sdc"]["max_fanout"]))
    for which in ("extracted", "schematic"):
        for c in ("typ", "slow"):
            for fo in fos:
                f = res["chain"][which][c][str(fo)]
                for k in ("rise_delay_ps", "fall_delay_ps", "stage_delay_ps", "i_tail_ma", "i_vcc_ma",
                          "i_vt_sunk_ma", "p_stage_mw", "p_static_mw", "bit_end_diff_min_mv"):
                    assert math.isfinite(f[k]) and f[k] > 0, (which, c, fo, k, f[k])
            g = res["ring"][which][c]
            for k in ("stage_delay_ps", "period_ps", "i_tail_ma", "i_vt_sunk_ma", "p_stage_mw", "rise_delay_mean_ps",
                      "fall_delay_mean_ps"):
                assert math.isfinite(g[k]) and g[k] > 0, (which, c, k, g[k])
            assert g["periods"] >= stage.RING_MIN_PERIODS
        cin = res["cin"][which]
        assert all(math.isfinite(cin[k]) and cin[k] > 0 for k in ("c_a_ff", "c_an_ff", "c_in_ff"))
    # more load, more delay: fan-out 4 slower than fan-out 1 on every netlist and corner
    for which in ("extracted", "schematic"):
        for c in ("typ", "slow"):
            ch = res["chain"][which][c]
            assert ch[str(fos[-1])]["stage_delay_ps"] > ch["1"]["stage_delay_ps"], (which, c)


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_stage_tail_at_the_stated_current(stage_result):
    assert stage.judge_tail(stage_result) == []


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_stage_extracted_agrees_with_schematic(stage_result):
    rows = stage_result["compare"]
    assert rows, "no comparison made"
    assert any("delay" in r[0] for r in rows)
    bad = [f"{k}: extracted {a:.5g} vs schematic {b:.5g}" for k, a, b, ok in rows if not ok]
    assert not bad, "\n".join(bad)


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_stage_target_is_judged_at_its_corner(stage_result):
    t = stage_result["target"]
    spec_t = stage.target()
    assert t["where"] == spec_t["corner"] and t["limit"] == spec_t["max_ps"]
    f = stage_result["chain"]["extracted"][spec_t["corner"]]["1"]
    assert t["worst"] == pytest.approx((f["rise_delay_ps"] + f["fall_delay_ps"]) / 2)


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
@pytest.mark.proves("target.ecl_buf_stage_delay")
def test_stage_target_is_met(stage_result):
    """target.ecl_buf_stage_delay: the extracted fan-out-1 chain's stage delay at
    the target's corner within its max_ps (both from the specification)."""
    t = stage_result["target"]
    assert t["ok"], t


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_stage_kit_compare_reads_the_kit_at_its_least_transition_where_the_sdc_s_is_below(stage_result):
    kc = stage_result["kit_compare"]
    least = kc["kit_table_ranges"]["slew_ps"][0]
    assert kc["kit_slew_ps"] == max(kc["slew_ps"], least)
    assert kc["kit"]["slew_ps"] == kc["kit_slew_ps"]
    assert ("slew_note" in kc) is (kc["slew_ps"] < least)


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_stage_kit_compare_has_its_row(stage_result):
    kc = stage_result["kit_compare"]
    assert not kc.get("error"), kc.get("error")
    for side in ("ours", "kit"):
        for k in ("area_um2", "delay_ps", "power_mw", "pdp_fj"):
            assert math.isfinite(kc[side][k]) and kc[side][k] > 0, (side, k, kc[side].get(k))
    md = stage.kit_table(kc)
    assert re.search(rf"\| {stage.KIT_CELL} \(Liberty\) \| [0-9.]+ \|", md)
    assert re.search(r"\| ecl_buf \(extracted, chain fan-out 1\) \| [0-9.]+ \|", md)


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_stage_report_names_command_and_commit(stage_result):
    md = stage.markdown(stage_result, "python -m etile.stage ecl_buf", stage.source_commit(),
                        stage.judge(stage_result))
    assert md.startswith("Made by `python -m etile.stage ecl_buf` from the sources of commit ")
    assert re.search(r"commit [0-9a-f]{7,}", md.splitlines()[0])
    assert "| extracted | typ | chain fan-out 1 |" in md and "| schematic | slow | ring of 5 |" in md


@pytest.mark.flow
@pytest.mark.xdist_group("stage")
def test_chain_with_a_truncated_waveform_fails(monkeypatch):
    """One chain (schematic, typ, fan-out 1) whose waveform file is cut in half before it is read."""
    real = sim.read_wrdata

    def truncated(path, names):
        text = Path(path).read_text()
        Path(path).write_text(text[: len(text) // 2].rsplit("\n", 1)[0][:-3] + "\n")
        return real(path, names)

    monkeypatch.setattr(sim, "read_wrdata", truncated)
    with pytest.raises(ReportError):
        stage.chain("ecl_buf", flow.schematic("ecl_buf"), "typ", 1, tag="ci-stage-truncated")
