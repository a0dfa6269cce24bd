"""Unit tests of etile.netlist and etile.sim: parsing, measuring and judging
on synthetic data.  No tool is run; a made-up kit model folder stands in
for the kit's parameter lists."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from etile import ReportError, netlist, sim, spec

FPD = sim.load_bench("fpd_ef")
PORTS = FPD.PORTS


def fpd_roles(sub):
    return FPD.roles(sub, netlist.port_map(sub, PORTS))

SCHEMATIC = """\
* test schematic
.subckt fpd_ef X OUT VCC VT VEE SUB
Q1 Y X OUT SUB npn13G2 le=0.9u we=0.07u Nx=2
Q2 OUT NB VT SUB npn13G2 le=0.9u we=0.07u Nx=2
QD1 Y Y NB SUB npn13G2 le=0.9u we=0.07u Nx=1
R1 VCC Y SUB rsil w=1.5u l=37.5u
R2 NB VT SUB rppd w=1u
+ l=15.2u
.ends fpd_ef
"""

# Magic-like: lower-case model, other names, extra parameters, unscaled
# lengths under .option scale, a parasitic capacitor, ports in another order.
EXTRACTED = """\
.option scale=1e-6
.subckt fpd_ef VCC VT OUT X VEE VSUBS
X0 a_10_20# a_3_4# VT VSUBS npn13g2 w1=0.07 l1=0.9 a1=0.063 p1=1.94 Nx=2
X1 a_7_7# X OUT VSUBS npn13g2 le=0.9 we=0.07 Nx=2
X2 a_7_7# a_7_7# a_3_4# VSUBS npn13g2 le=0.9 we=0.07 Nx=1
X3 VCC a_7_7# VSUBS rsil w=1.5 l=37.5
X4 VT a_3_4# VSUBS rppd w=1 l=15.2
R5 OUT a_10_20# 0.01
C0 OUT VSUBS 2.5f
.ends
"""


@pytest.fixture()
def fake_kit(tmp_path: Path) -> Path:
    m = tmp_path / "libs.tech" / "ngspice" / "models"
    m.mkdir(parents=True)
    (m / "sg13g2_hbt_mod.lib").write_text(
        ".subckt npn13G2 c b e bn\n.param Nx=1 dtemp=0\n+Ny=1 le=0.96e-6 we=0.12e-6\n"
        "Qx c b e bn mod\n.ends npn13G2\n")
    (m / "resistors_mod.lib").write_text(
        ".subckt rsil 1 2 bn\n.param w=0.5e-6 l=0.5e-6 b=0 m=1\nN1 1 bn 2 x\n.ends rsil\n"
        ".subckt rppd 1 2 bn\n.param w=0.5e-6 l=0.5e-6 b=0 ps=0.18e-6 m=1\nN1 1 bn 2 x\n.ends rppd\n"
        ".subckt ptap1 1 2\n.param R=262.8 w=0.78e-6 l=0.78e-6\nR1 1 2 R=R\n.ends ptap1\n")
    return tmp_path


# ------------------------------------------------------------------ netlist

def test_parse_number():
    assert netlist.parse_number("0.9u") == pytest.approx(0.9e-6)
    assert netlist.parse_number("70n") == pytest.approx(70e-9)
    assert netlist.parse_number("1.5meg") == pytest.approx(1.5e6)
    assert netlist.parse_number("2um") == pytest.approx(2e-6)
    assert netlist.parse_number("3") == 3.0
    for bad in ("abc", "1.2.3", "", "1x"):
        with pytest.raises(ReportError):
            netlist.parse_number(bad)


def test_parse_schematic_and_roles():
    subs = netlist.parse(SCHEMATIC)
    s = subs["fpd_ef"]
    assert s.ports == ["X", "OUT", "VCC", "VT", "VEE", "SUB"]
    assert [d.kind for d in s.devices] == ["npn", "npn", "npn", "res", "res"]
    assert s.devices[4].params["l"] == "15.2u"          # continuation line joined
    r = fpd_roles(s)
    assert r.devices == {"q1": "Q1", "q2": "Q2", "d1": "QD1", "r1": "R1", "r2": "R2"}
    assert r.nets == {"y": "Y", "nb": "NB"}


def test_roles_found_by_connection_not_name():
    s = netlist.parse(EXTRACTED)["fpd_ef"]
    r = fpd_roles(s)
    assert r.devices == {"q1": "X1", "q2": "X0", "d1": "X2", "r1": "X3", "r2": "X4"}
    assert r.ports["sub"] == "VSUBS"


def test_roles_missing_or_doubled_device_is_an_error():
    no_d1 = SCHEMATIC.replace("QD1 Y Y NB", "QD1 Y NB NB")        # D1 not diode-connected
    with pytest.raises(ReportError, match="D1"):
        fpd_roles(netlist.parse(no_d1)["fpd_ef"])
    two_q2 = SCHEMATIC.replace(".ends", "Q3 OUT NB VT SUB npn13G2 le=0.9u we=0.07u Nx=2\n.ends")
    with pytest.raises(ReportError, match="Q2"):
        fpd_roles(netlist.parse(two_q2)["fpd_ef"])
    bad_port = SCHEMATIC.replace("X OUT VCC VT VEE SUB", "X OUT VCC VT VEE SUB EXTRA")
    with pytest.raises(ReportError, match="EXTRA"):
        fpd_roles(netlist.parse(bad_port)["fpd_ef"])


@pytest.mark.parametrize("text", [
    "Q1 a b c d npn13G2\n.subckt a x\nQ2 a b c d npn13G2\n.ends\n",   # inside and outside
    ".subckt a x\nQ1 a b c npn13G2\n.ends\n",                  # 3 nodes
    ".subckt a x\nR1 a b rsil w=1u\n.ends\n",                  # 2 nodes for rsil
    ".subckt a x\nQ1 a b c d npn13G2\n",                       # no .ends
    ".subckt a x\nM1 a b c d nmos\n.ends\n",                   # unknown device
    ".subckt a x\nR1 a b 10q\n.ends\n",                        # garbled value
])
def test_parse_garbled(text):
    with pytest.raises(ReportError):
        netlist.parse(text)


def test_convert_schematic(fake_kit):
    c = netlist.convert(SCHEMATIC, "fpd_ef", fake_kit, bench=FPD)
    t = c.text
    assert "XQ1 s_i_c_q1 x out sub npn13G2 le=9e-07 we=7e-08 Nx=2" in t
    assert "XQD1 y y s_i_d1 sub npn13G2" in t and "Nx=1" in t
    assert "vs_i_c_q2 out s_i_c_q2 0" in t
    assert "vs_i_r1 vcc s_i_r1 0" in t and "XR1 s_i_r1 y sub rsil w=1.5e-06 l=3.75e-05" in t
    assert "vs_i_r2 nb s_i_r2 0" in t
    assert "vs_i_d1 s_i_d1 nb 0" in t
    assert c.dropped == []
    assert c.nodes["q2_e"] == "vt" and c.nodes["y"] == "y" and c.nodes["nb"] == "nb"
    assert set(c.sense) == {"i_c_q1", "i_c_q2", "i_d1", "i_r1", "i_r2"}


def test_convert_extracted(fake_kit):
    c = netlist.convert(EXTRACTED, "fpd_ef", fake_kit, bench=FPD)
    t = c.text
    # lower-case model written the kit's way, lengths scaled to metres
    assert "X1 s_i_c_q1 x out vsubs npn13G2 le=9e-07 we=7e-08 Nx=2" in t
    assert "XX3 s_i_r1 n_a_7_7_ vsubs rsil w=1.5e-06 l=3.75e-05" in t or \
           "XX3 s_i_r1" in t
    # Q2's collector is the far side of the small wire resistor, sensed there
    assert "vs_i_c_q2 n_a_10_20_ s_i_c_q2 0" in t
    assert "RR5 out n_a_10_20_ 0.01" in t and "CC0 out vsubs 2.5f" in t
    # parameters the kit subckt does not declare are dropped and listed
    assert sorted(c.dropped) == sorted(["X0: w1=0.07", "X0: l1=0.9", "X0: a1=0.063", "X0: p1=1.94"])
    assert c.ports == ["vcc", "vt", "out", "x", "vee", "vsubs"]
    assert c.port_of["sub"] == "vsubs"


def test_convert_refuses_unscaled_microns(fake_kit):
    text = EXTRACTED.replace(".option scale=1e-6\n", "")
    with pytest.raises(ReportError, match="not a length"):
        netlist.convert(text, "fpd_ef", fake_kit, bench=FPD)


def test_convert_refuses_fractional_nx(fake_kit):
    with pytest.raises(ReportError, match="Nx"):
        netlist.convert(SCHEMATIC.replace("Nx=1", "Nx=1.5"), "fpd_ef", fake_kit, bench=FPD)


def test_convert_missing_cell(fake_kit):
    with pytest.raises(ReportError, match="no .subckt"):
        netlist.convert(SCHEMATIC, "other", fake_kit, bench=FPD)


def test_tap_lines_pass_to_the_kit_subckt(fake_kit):
    text = SCHEMATIC.replace(".ends", "R3 SUB VEE ptap1 A=1e-12 P=4e-6\n.ends")
    c = netlist.convert(text, "fpd_ef", fake_kit, bench=FPD)
    assert "XR3 sub vee ptap1" in c.text
    assert "R3: a=1e-12" in c.dropped


# ---------------------------------------------------------- parsing outputs

def test_parse_prints():
    text = "junk\nm_high_i_ef = 2.069e-03\nm_low_i_ef = 2.05e-03\nother = 1\n"
    v = sim.parse_prints(text, ["m_high_i_ef", "m_low_i_ef"])
    assert v == {"m_high_i_ef": 2.069e-3, "m_low_i_ef": 2.05e-3}


@pytest.mark.parametrize("text", [
    "m_a = 1.0\n",                         # m_b missing
    "m_a = 1.0\nm_b = nan\n",              # not finite
    "m_a = 1.0\nm_b = 2\nm_b = 3\n",       # twice
    "",                                    # empty log
])
def test_parse_prints_refuses(text):
    with pytest.raises(ReportError):
        sim.parse_prints(text, ["m_a", "m_b"])


def test_check_log():
    assert sim.check_log("Circuit: x\nNote: fine\nWarning: vce_max exceeded\n") == ""
    assert "Timestep too small" in sim.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
    assert sim.check_log("Error: unknown subckt: npn13g2\n")
    assert sim.check_log("Error on line 3 : x1 a b c\n")


def _wr(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


def test_read_wrdata(tmp_path):
    p = _wr(tmp_path, " time v(x) v(pad)\n0 1 2\n1e-12 1.5 2.5\n2e-12 2 3\n")
    c = sim.read_wrdata(p, ["v(x)", "v(pad)"])
    assert c["v(pad)"] == [2, 2.5, 3]
    with pytest.raises(ReportError):
        sim.read_wrdata(_wr(tmp_path, " time v(x)\n0 1\n1 2\n2 3\n"), ["v(x)", "v(pad)"])
    with pytest.raises(ReportError):
        sim.read_wrdata(_wr(tmp_path, " time v(x) v(pad)\n0 1 2\n1 2\n2 3 4\n"), ["v(x)", "v(pad)"])
    with pytest.raises(ReportError):
        sim.read_wrdata(_wr(tmp_path, " time v(x) v(pad)\n0 1 2\n1 x 2\n2 3 4\n"), ["v(x)", "v(pad)"])
    with pytest.raises(ReportError):
        sim.read_wrdata(_wr(tmp_path, " time v(x) v(pad)\n"), ["v(x)", "v(pad)"])
    with pytest.raises(ReportError):
        sim.read_wrdata(tmp_path / "none.txt", ["v(x)"])


# ------------------------------------------------------------------ formula

def _dc_state(i_ef=2.0e-3, i_r1=2.2e-3, i_r2=0.2e-3, v_r1=0.4, vbe2=0.88, vd1=0.82):
    return {"i_ef": i_ef, "i_r1": i_r1, "i_r2": i_r2, "v_r1": v_r1, "v_r2": vbe2,
            "vbe2": vbe2, "vd1": vd1, "v_cc_vt": v_r1 + vbe2 + vd1,
            "r1_corner": 0.4 / 2.2e-3, "r2_corner": 0.88 / 0.2e-3}   # the design's values


def test_i_ef_figures():
    d = _dc_state()
    f = FPD.i_ef_figures(d)
    assert f["r1"] == pytest.approx(0.4 / 2.2e-3)
    assert f["r2"] == pytest.approx(0.88 / 0.2e-3)
    assert f["i_ef_formula"] == pytest.approx(2.0e-3)
    assert f["i_ef_rel_err"] == pytest.approx(0.0, abs=1e-12)
    f = FPD.i_ef_figures(_dc_state(i_ef=2.1e-3))
    assert f["i_ef_rel_err"] == pytest.approx(0.05)
    # the numerator comes from the rails and the diode drops, not from V_R1:
    # 10 mV lost elsewhere (a wire, a fault) shows as a formula error
    d2 = dict(d, v_cc_vt=d["v_cc_vt"] + 0.011)
    f = FPD.i_ef_figures(d2)
    assert f["i_ef_formula"] == pytest.approx(2.0e-3 + 0.011 / (0.4 / 2.2e-3))
    assert f["i_ef_rel_err"] < -0.02
    with pytest.raises(ReportError):
        FPD.i_ef_figures({k: v for k, v in d.items() if k != "vbe2"})
    with pytest.raises(ReportError):
        FPD.i_ef_figures({k: v for k, v in d.items() if k != "r1_corner"})
    with pytest.raises(ReportError):
        FPD.i_ef_figures(_dc_state(i_r2=0.0))
    with pytest.raises(ReportError):
        FPD.i_ef_figures(dict(d, r2_corner=0.0))


def test_i_ef_formula_uses_the_design_resistors_not_the_operating_point():
    # a netlist whose R1 is 10 % larger than the design's: its own V/I would
    # make the formula agree with it; the design's value shows the difference
    d = _dc_state()
    bad = dict(d, i_r1=d["i_r1"] / 1.1, i_ef=d["i_ef"] - d["i_r1"] * (1 - 1 / 1.1))
    f = FPD.i_ef_figures(bad)
    assert f["r1"] == pytest.approx(d["r1_corner"] * 1.1)
    assert f["i_ef_formula"] == pytest.approx(2.0e-3)
    assert abs(f["i_ef_rel_err"]) > 0.05


# ------------------------------------------------------------------ judging

def _corner(err_hi=0.0, err_lo=0.0, vce=(0.5, 1.2, 0.8)):
    st = lambda e: {"i_ef_rel_err": e, "vce_q1": vce[0], "vce_q2": vce[1], "vce_d1": vce[2]}  # noqa: E731
    return {"high": st(err_hi), "low": st(err_lo)}


def test_judge_i_ef_limit_and_worst():
    lim = spec.limit("i_ef_formula_rel")
    just_in, just_out = lim * (1 - 1e-6), lim * (1 + 1e-6)
    assert FPD.judge_i_ef({"typ": _corner(just_in), "slow": _corner(-just_in)}).ok
    # one corner past the limit fails, in either position and sign
    for bad in (just_out, -just_out):
        v = FPD.judge_i_ef({"typ": _corner(0.001), "slow": _corner(err_lo=bad)})
        assert not v.ok and v.where == "slow/low" and v.worst == pytest.approx(abs(bad))
        v = FPD.judge_i_ef({"typ": _corner(err_hi=bad), "slow": _corner(0.001)})
        assert not v.ok and v.where == "typ/high"
    # the worst is the larger of unequal values, whichever order they come in
    v = FPD.judge_i_ef({"typ": _corner(0.01, 0.02), "slow": _corner(0.03, 0.001)})
    assert v.worst == pytest.approx(0.03) and v.where == "slow/high"
    v = FPD.judge_i_ef({"typ": _corner(0.03, 0.001), "slow": _corner(0.01, 0.02)})
    assert v.worst == pytest.approx(0.03) and v.where == "typ/high"
    v = FPD.judge_i_ef({"typ": _corner(0.001, -0.04)})
    assert v.worst == pytest.approx(0.04) and v.where == "typ/low"


def test_judge_i_ef_missing_value():
    with pytest.raises(ReportError):
        FPD.judge_i_ef({"typ": {"high": {"i_ef_rel_err": 0.0}}})
    with pytest.raises(ReportError):
        FPD.judge_i_ef({"typ": {"high": {"i_ef_rel_err": math.nan}, "low": {"i_ef_rel_err": 0.0}}})
    with pytest.raises(ReportError):
        FPD.judge_i_ef({})


def test_judge_vce_limit_and_largest():
    lim = spec.limit("vce_dc_max_v")
    assert sim.judge_vce({"typ": _corner(vce=(0.5, lim, 0.8))}).ok
    for dev in range(3):
        vce = [0.5, 1.0, 0.8]
        vce[dev] = lim + 1e-6
        for order in (("typ", "slow"), ("slow", "typ")):
            res = {order[0]: _corner(vce=tuple(vce)), order[1]: _corner()}
            v = sim.judge_vce(res)
            assert not v.ok and v.where.startswith(order[0]) and v.where.endswith(("vce_q1", "vce_q2", "vce_d1")[dev])
    v = sim.judge_vce({"typ": _corner(vce=(0.5, 1.3, 0.8)), "slow": _corner(vce=(1.4, 1.0, 0.7))})
    assert v.worst == pytest.approx(1.4) and v.where == "slow/high/vce_q1"
    v = sim.judge_vce({"typ": _corner(vce=(1.4, 1.0, 0.7)), "slow": _corner(vce=(0.5, 1.3, 0.8))})
    assert v.worst == pytest.approx(1.4) and v.where == "typ/high/vce_q1"
    # a reversed device (VCE not above 0) fails even far below the limit, just past 0 too
    assert not sim.judge_vce({"typ": _corner(vce=(-0.1, 1.0, 0.7))}).ok
    for dev in range(3):
        low = [0.5, 1.0, 0.8]
        low[dev] = -1e-6
        assert not sim.judge_vce({"typ": _corner(), "slow": _corner(vce=tuple(low))}).ok
        low[dev] = 1e-6
        assert sim.judge_vce({"typ": _corner(), "slow": _corner(vce=tuple(low))}).ok


def _tr(eye, settled=None, margin=150.0, rise=5.0, fall=4.0):
    return {"swing_eye_mv": eye, "swing_settled_mv": settled if settled is not None else eye + 5,
            "margin_left_mv": margin, "rise_delay_ps": rise, "fall_delay_ps": fall}


def test_judge_swing():
    lim = spec.limit("swing_pad_single_ended_min_mv")
    stated = FPD.STATED_SWING_PAD_MV
    assert stated >= lim
    assert sim.judge_swing({"typ": _tr(stated), "slow": _tr(stated + 50)}, stated).ok
    for order in (("typ", "slow"), ("slow", "typ")):
        v = sim.judge_swing({order[0]: _tr(stated - 0.01), order[1]: _tr(stated + 50)}, stated)
        assert not v.ok and v.where == f"{order[0]}/swing_eye_mv"
        assert v.worst == pytest.approx(stated - 0.01)
    # settled swing below the stated one fails too
    assert not sim.judge_swing({"typ": _tr(stated + 10, settled=stated - 1)}, stated).ok
    # a stated swing below the specification's minimum fails whatever is measured
    assert not sim.judge_swing({"typ": _tr(1000)}, stated_mv=lim - 1)
    assert sim.judge_swing({"typ": _tr(lim)}, stated_mv=lim).ok


def test_judge_ringing_and_delays():
    assert sim.judge_ringing({"typ": _tr(300, margin=1.0), "slow": _tr(300, margin=100)}).ok
    for order in (("typ", "slow"), ("slow", "typ")):
        v = sim.judge_ringing({order[0]: _tr(300, margin=-0.1), order[1]: _tr(300, margin=100)})
        assert not v.ok and v.where == order[0]
        v = sim.judge_ringing({order[0]: _tr(300, margin=20), order[1]: _tr(300, margin=90)})
        assert v.ok and v.worst == 20 and v.where == order[0]
    ui = 1000.0 / sim.RATE_GBPS
    assert sim.judge_delays({"typ": _tr(300, rise=ui - 0.01, fall=1)}).ok
    for order in (("typ", "slow"), ("slow", "typ")):
        v = sim.judge_delays({order[0]: _tr(300, rise=3, fall=ui), order[1]: _tr(300, rise=4, fall=5)})
        assert not v.ok and v.where == f"{order[0]}/fall_delay_ps"
        v = sim.judge_delays({order[0]: _tr(300, rise=math.inf), order[1]: _tr(300)})
        assert not v.ok


@pytest.mark.parametrize("eye", [0.0, -1.7e-05, math.nan])
def test_judge_delays_on_a_closed_eye_fails_whatever_the_delays(eye):
    """A dead output (ecl_buf with its tail off: eye -1.7e-05 mV) has threshold
    crossings of noise, not edges; small 'delays' measured on it must not pass."""
    for order in (("typ", "slow"), ("slow", "typ")):
        closed = dict(_tr(300, rise=3, fall=3), swing_eye_mv=eye)
        v = sim.judge_delays({order[0]: closed, order[1]: _tr(300, rise=4, fall=5)})
        assert not v.ok and v.where == f"{order[0]}/eye closed"
    assert sim.judge_delays({"typ": dict(_tr(300, rise=3, fall=3), swing_eye_mv=0.001)}).ok


# ---------------------------------------------------------------- measuring

def test_pwl_pattern_times_are_whole_tenths():
    src, edges = sim.pwl_pattern("0011010", 10.0, 10.0, 2.9, 3.3, lead_ps=200.0)
    assert src.startswith("pwl(0.0p 2.9")
    for tok in src[4:-1].split()[::2]:
        t = float(tok[:-1])
        assert abs(t * 10 - round(t * 10)) < 1e-9
    assert [d for _, d, _ in edges] == [1, -1, 1, -1]
    assert edges[0] == (pytest.approx(400.0 + 12.5 / 2), 1, 400.0)
    with pytest.raises(ValueError):
        sim.pwl_pattern("01x", 10.0, 10.0, 0, 1)


def _synthetic(pattern, rate, delay_r, delay_f, v_lo=2.0, v_hi=2.4, ring=0.03, tau=3.0,
               lead=200.0, step=0.5, decay=15.0):
    """A pad waveform: each edge a step delayed past X's 50 % point, smoothed
    with time constant tau, plus a decaying cosine of amplitude ring."""
    _, edges = sim.pwl_pattern(pattern, rate, 10.0, 0.0, 1.0, lead_ps=lead)
    tend = lead + len(pattern) * 1000.0 / rate
    t = [i * step for i in range(int(tend / step) + 1)]
    v = []
    for ti in t:
        val = v_lo
        for tx, d, _ in edges:
            dl = delay_r if d > 0 else delay_f
            # step through 50 % at tx + dl: smooth tanh edge
            s = 0.5 * (1 + math.tanh((ti - tx - dl) / tau))
            val += d * (v_hi - v_lo) * s
            dt = ti - tx - dl - 3 * tau
            if dt > 0:
                val += d * ring * math.exp(-dt / decay) * math.cos(2 * math.pi * dt / 40.0) * min(1.0, dt / tau)
        v.append(val)
    return t, v, edges


def test_measure_tran_synthetic():
    pattern = "0000111100001000011110101100"
    t, v, edges = _synthetic(pattern, 10.0, delay_r=6.0, delay_f=4.0)
    m = sim.measure_tran(t, v, edges, pattern, 10.0)
    assert m["rise_delay_ps"] == pytest.approx(6.0, abs=0.05)
    assert m["fall_delay_ps"] == pytest.approx(4.0, abs=0.05)
    # tanh edge: 20-80 % time = 2 tau atanh(0.6), plus a little of the ringing
    assert m["rise_time_ps"] == pytest.approx(2 * 3.0 * math.atanh(0.6), rel=0.15)
    assert m["fall_time_ps"] == pytest.approx(2 * 3.0 * math.atanh(0.6), rel=0.15)
    assert m["swing_settled_mv"] == pytest.approx(400.0, abs=2.0)
    assert m["swing_eye_mv"] == pytest.approx(400.0, abs=5.0)
    # the cosine overshoots by about ring, then swings back by less (it decays)
    assert 15 < m["overshoot_mv"] < 31 and 15 < m["undershoot_mv"] < 31
    assert 3 < m["ringing_mv"] < m["overshoot_mv"]
    assert m["margin_left_mv"] == pytest.approx(m["noise_margin_mv"] - m["ringing_mv"])


def test_measure_tran_rise_fall_not_swapped():
    pattern = "0000111100001000011110101100"
    t, v, edges = _synthetic(pattern, 10.0, delay_r=3.0, delay_f=9.0, ring=0.0)
    m = sim.measure_tran(t, v, edges, pattern, 10.0)
    assert m["rise_delay_ps"] == pytest.approx(3.0, abs=0.05)
    assert m["fall_delay_ps"] == pytest.approx(9.0, abs=0.05)


def test_measure_tran_stuck_output_is_infinite_delay():
    pattern = "0000111100001000011110101100"
    t, _, edges = _synthetic(pattern, 10.0, 5.0, 5.0)
    flat = [2.0 + 0.4 * (ti > 700) for ti in t]      # one step, then stuck high
    m = sim.measure_tran(t, flat, edges, pattern, 10.0)
    assert m["fall_delay_ps"] == math.inf
    assert not sim.judge_delays({"typ": m}).ok


def test_measure_tran_large_ringing_leaves_no_margin():
    pattern = "0000111100001000011110101100"
    t, v, edges = _synthetic(pattern, 10.0, 5.0, 5.0, ring=0.5, decay=60.0)
    m = sim.measure_tran(t, v, edges, pattern, 10.0)
    assert m["ringing_mv"] > m["noise_margin_mv"] and m["margin_left_mv"] < 0
    assert not sim.judge_ringing({"typ": m}).ok


def test_measure_tran_refuses_bad_input():
    pattern = "0000111100001000011110101100"
    t, v, edges = _synthetic(pattern, 10.0, 5.0, 5.0)
    with pytest.raises(ReportError):
        sim.measure_tran(t[:5], v[:5], edges, pattern, 10.0)
    with pytest.raises(ReportError):
        sim.measure_tran(t, v[:-1], edges, pattern, 10.0)
    with pytest.raises(ReportError):
        sim.measure_tran(t, v, [], pattern, 10.0)


# ------------------------------------------------------------------ compare

FIGS = {
    "dc.typ.high": {"i_ef": 2.07e-3, "vce_q2": 1.217, "r1": 178.7, "r2": 3975.0},
    "tran.typ": {"swing_eye_mv": 396.0, "rise_delay_ps": 3.0, "fall_delay_ps": 6.2,
                 "overshoot_mv": 35.7, "undershoot_mv": 53.0, "ringing_mv": 16.0,
                 "margin_left_mv": 183.0},
}


def _copy(f):
    return {k: dict(v) for k, v in f.items()}


def test_compare_equal_and_small_changes_pass():
    assert all(r[3] for r in sim.compare(FIGS, FIGS))
    b = _copy(FIGS)
    b["dc.typ.high"]["i_ef"] *= 1.01
    b["tran.typ"]["rise_delay_ps"] *= 1.15
    b["tran.typ"]["swing_eye_mv"] -= 20
    assert all(r[3] for r in sim.compare(b, FIGS))


@pytest.mark.parametrize("group,key", [
    ("dc.typ.high", "i_ef"), ("dc.typ.high", "vce_q2"), ("dc.typ.high", "r1"),
    ("tran.typ", "swing_eye_mv"), ("tran.typ", "rise_delay_ps"), ("tran.typ", "fall_delay_ps"),
    ("tran.typ", "overshoot_mv"),
])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_compare_catches_factor_two(group, key, factor):
    b = _copy(FIGS)
    b[group][key] *= factor
    bad = [r for r in sim.compare(b, FIGS) if not r[3]]
    assert any(r[0] == f"{group}.{key}" for r in bad)
    bad = [r for r in sim.compare(FIGS, b) if not r[3]]
    assert any(r[0] == f"{group}.{key}" for r in bad)


def test_compare_catches_swapped_rise_fall():
    b = _copy(FIGS)
    b["tran.typ"]["rise_delay_ps"], b["tran.typ"]["fall_delay_ps"] = 6.2, 3.0
    bad = {r[0] for r in sim.compare(b, FIGS) if not r[3]}
    assert "tran.typ.rise_minus_fall_delay_ps" in bad
    assert "tran.typ.rise_delay_ps" in bad and "tran.typ.fall_delay_ps" in bad


def test_compare_missing_figure_fails():
    b = _copy(FIGS)
    del b["tran.typ"]["ringing_mv"]
    bad = [r for r in sim.compare(b, FIGS) if not r[3]]
    assert [r[0] for r in bad] == ["tran.typ.ringing_mv"]


def test_convert_bare_top_cell(fake_kit):
    """Magic's ext2spice without a .subckt wrapper: ports found by net name."""
    body = EXTRACTED.split("\n", 2)[2].replace(".ends\n", "")
    text = ".option scale=1e-6\n" + body + "C9 VEE VSUBS 1f  **FLOATING\n"
    c = netlist.convert(text, "fpd_ef", fake_kit, bench=FPD)
    assert "CC9 vee vsubs 1f\n" in c.text
    assert c.text.startswith(".subckt fpd_ef x out vcc vt vee vsubs\n")
    assert any("no .subckt line" in n for n in c.notes)


# ------------------------------------------------------------------ compare on real figures

REAL = ["fpd_ef", "rpd_ef", "ecl_buf", "bias_mirror"]
REAL_TRAN = [c for c in REAL if sim.has_tran(sim.load_bench(c))]


def _real_figures(cell):
    import json
    from etile import REPO
    d = REPO / "tests" / "cases" / cell
    # written by `python -m etile.sim <cell> build/main-<cell>/<cell>_pex.spice` (the
    # extracted netlist of `make <cell>`) and `python -m etile.sim <cell>` (the
    # schematic), 2026-12-17, on the sources of this commit's cells; their power entries
    # recomputed from each file's own i_vcc_mean_ma and i_vt_mean_ma with etile.sim.power_drawn
    # (p_cell_mw = VCC x I(VCC), the specification's definitions.power, equal to the file's old
    # p_vcc_mw; i_vt_sunk_ma = -i_vt_mean_ma; p_vcc_mw and p_vt_mw dropped)
    return (json.loads((d / "figures.extracted.json").read_text()),
            json.loads((d / "figures.schematic.json").read_text()))


@pytest.mark.parametrize("cell", REAL)
def test_compare_real_pair_agrees_but_for_listed_misses(cell):
    from etile import flow
    ext, sch = _real_figures(cell)
    s = flow.compare_step(cell, ext, sch)
    assert s.ok, s.detail


def _keys(figs):
    """Every figure (nested legs included) whose size is above its comparison
    floor (rpd_ef's overshoot of 0.2 mV, for example, is zero within what the
    measure resolves), except the settled levels and the margin, which are
    differences of other figures, and the figures a listed miss names."""
    from etile import unmet
    out = []
    listed = {i.split(".", 3)[3] for i in unmet.ids() if i.startswith("miss.compare.")}
    for key, v in sim.flatten(figs).items():
        leaf = key.split(".")[-1]
        if leaf in ("v_hi", "v_lo", "margin_left_mv") or key in listed:
            continue
        if abs(v) > sim._tol(key)[1]:
            out.append(key)
    return out


def _scaled(figs, key, factor):
    import copy
    bad = copy.deepcopy(figs)
    parts = key.split(".")
    d = bad
    g = parts[0] + "." + parts[1]          # groups are 'dc.typ.high' or 'tran.typ'
    rest = parts[2:]
    if g not in d:
        g, rest = ".".join(parts[:3]), parts[3:]
    d = d[g]
    for p in rest[:-1]:
        d = d[p]
    d[rest[-1]] *= factor
    return bad


@pytest.mark.parametrize("cell", REAL)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_compare_real_pair_catches_every_figure_off_by_two(cell, factor):
    ext, sch = _real_figures(cell)
    keys = _keys(ext)
    assert any(k.split(".")[-1].startswith("vce_") for k in keys)
    if cell in REAL_TRAN:
        assert any(k.split(".")[-1].startswith("p_") for k in keys)
    for k in keys:
        bad = _scaled(ext, k, factor)
        assert any(not r[3] for r in sim.compare(bad, sch)), f"{cell} {k} x {factor} not caught"


@pytest.mark.parametrize("cell", REAL_TRAN)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_compare_real_pair_catches_a_swapped_edge(cell, corner):
    """The rising edge measured as the falling one: delay and 20-80 % time swap together
    (on each output leg and the difference, where the cell has them)."""
    ext, sch = _real_figures(cell)
    import copy
    t0 = ext[f"tran.{corner}"]
    for leg in [None] + [k for k in ("leg_n", "diff") if k in t0]:
        bad = copy.deepcopy(ext)
        t = bad[f"tran.{corner}"] if leg is None else bad[f"tran.{corner}"][leg]
        t["rise_delay_ps"], t["fall_delay_ps"] = t["fall_delay_ps"], t["rise_delay_ps"]
        t["rise_time_ps"], t["fall_time_ps"] = t["fall_time_ps"], t["rise_time_ps"]
        assert any(not r[3] for r in sim.compare(bad, sch)), (cell, corner, leg)


@pytest.mark.parametrize("cell", REAL_TRAN)
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_compare_real_pair_catches_min_for_max_of_every_transient_vce(cell, corner):
    ext, sch = _real_figures(cell)
    import copy
    t = ext[f"tran.{corner}"]
    devs = sorted(k[:-4] for k in t if k.startswith("vce_") and k.endswith("_min"))
    assert devs
    for d in devs:
        bad = copy.deepcopy(ext)
        b = bad[f"tran.{corner}"]
        b[f"{d}_min"], b[f"{d}_max"] = b[f"{d}_max"], b[f"{d}_min"]
        keys = {r[0] for r in sim.compare(bad, sch) if not r[3]}
        assert f"tran.{corner}.{d}_min_above_max_a" in keys, (d, keys)
        # caught in whichever set holds the exchange
        keys = {r[0] for r in sim.compare(sch, bad) if not r[3]}
        assert f"tran.{corner}.{d}_min_above_max_b" in keys, (d, keys)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_compare_real_pair_catches_an_inverted_leg(corner):
    """ecl_buf's YN measured as if it followed A (the leg inverted): its levels
    trade places and its swing changes sign, and compare catches it."""
    ext, sch = _real_figures("ecl_buf")
    import copy
    bad = copy.deepcopy(ext)
    n = bad[f"tran.{corner}"]["leg_n"]
    n["v_hi"], n["v_lo"] = n["v_lo"], n["v_hi"]
    for k in ("swing_settled_mv", "swing_eye_mv"):
        n[k] = -n[k]
    keys = {r[0] for r in sim.compare(bad, sch) if not r[3]}
    assert f"tran.{corner}.leg_n.swing_settled_mv" in keys and f"tran.{corner}.leg_n.v_hi" in keys


@pytest.mark.parametrize("state", ["one_tail", "max_tails"])
def test_compare_real_pair_catches_tails_exchanged_in_bias_mirror(state):
    """The tail current of one state read in the other (one tail against nine):
    the sum over the tails differs by nine times and is caught."""
    ext, sch = _real_figures("bias_mirror")
    import copy
    bad = copy.deepcopy(ext)
    other = "max_tails" if state == "one_tail" else "one_tail"
    bad[f"dc.typ.{state}"]["i_tails"] = ext[f"dc.typ.{other}"]["i_tails"]
    assert any(not r[3] for r in sim.compare(bad, sch))


def test_compare_infinite_edge_agrees_only_with_itself():
    a = {"t": {"fall_time_ps": math.inf, "swing_eye_mv": 300.0}}
    assert all(r[3] for r in sim.compare(a, a))
    b = {"t": {"fall_time_ps": 70.0, "swing_eye_mv": 300.0}}
    assert not all(r[3] for r in sim.compare(a, b))
    assert not all(r[3] for r in sim.compare(b, a))
    c = {"t": {"fall_time_ps": 70.0, "swing_eye_mv": math.inf}}
    assert not all(r[3] for r in sim.compare(c, c))     # inf is a word for edges only


# ------------------------------------------------------------------ transient extremes and power

def test_tran_extremes_least_and_greatest_whatever_the_order():
    t = [0.0, 100.0, 200.0, 300.0, 400.0]
    up = [0.9, 0.8, 0.3, 1.1, 0.5]
    for v in (up, list(reversed(up))):
        e = sim.tran_extremes(t, {"vce_q1": v}, 0.0)
        assert e == {"vce_q1_min": 0.3, "vce_q1_max": 1.1}
    # samples before t_from do not count
    e = sim.tran_extremes(t, {"vce_q1": [0.1, 0.8, 0.7, 1.0, 2.0]}, 150.0)
    assert e == {"vce_q1_min": 0.7, "vce_q1_max": 2.0}
    with pytest.raises(ReportError):
        sim.tran_extremes(t, {"vce_q1": up[:-1]}, 0.0)
    with pytest.raises(ReportError):
        sim.tran_extremes(t, {"vce_q1": up}, 500.0)


def test_mean_over_weights_unequal_steps():
    # 1 mA for 90 ps then 3 mA for 10 ps: a plain mean of the samples would give 2 mA
    t = [0.0, 90.0, 90.0001, 100.0]
    v = [1.0, 1.0, 3.0, 3.0]
    assert sim.mean_over(t, v, 0.0) == pytest.approx(1.2, rel=1e-4)
    with pytest.raises(ReportError):
        sim.mean_over([0.0], [1.0], 0.0)


def test_rail_power_signs():
    """ngspice's i(V) is into the source's + node: 2 mA drawn from VCC reads -2e-3,
    2 mA sunk into VT reads +2e-3. The power is VCC x 2 mA; VT's share is not
    credited back (the specification's definitions.power; more in test_power.py)."""
    t = [0.0, 50.0, 100.0]
    p = sim.rail_power(t, {"vcc": (3.3, [-2e-3] * 3), "vt": (1.3, [2e-3] * 3)}, 0.0)
    assert p["i_vcc_mean_ma"] == pytest.approx(2.0) and p["i_vt_mean_ma"] == pytest.approx(-2.0)
    assert p["i_vt_sunk_ma"] == pytest.approx(2.0)
    assert p["p_cell_mw"] == pytest.approx(6.6)
    assert not {"p_vcc_mw", "p_vt_mw"} & set(p)


def test_model_vce_range_read_from_the_kit_header_and_garbled(tmp_path):
    lo, hi = sim.model_vce_range()
    assert 0 < lo < hi
    m = tmp_path / "libs.tech" / "ngspice" / "models"
    m.mkdir(parents=True)
    f = m / "sg13g2_hbt_mod.lib"
    f.write_text("* Valid range for model\n* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V  vce :(0.35 - 1.8) V\n"
                 ".subckt npn13G2 c b e bn\n.ends\n")
    assert sim.model_vce_range(tmp_path) == (0.35, 1.8)
    f.write_text("* Valid range for model\n* ic: <(0.003*Nx) A\n.subckt npn13G2 c b e bn\n.ends\n")
    with pytest.raises(ReportError):
        sim.model_vce_range(tmp_path)
    f.unlink()
    with pytest.raises(ReportError):
        sim.model_vce_range(tmp_path)


# ------------------------------------------------------------------ rpd_ef's current, fpd_ef's hand value

RPD = sim.load_bench("rpd_ef")


def test_rpd_current_match_each_side_of_the_stated_limit():
    lim = RPD.CURRENT_MATCH_REL
    ref = 2.0e-3
    res = lambda i: {"typ": {"high": {"i_pd": i}, "low": {"i_pd": i * 0.66}}}  # noqa: E731
    assert RPD.judge_current(res(ref * (1 + lim * (1 - 1e-6))), ref).ok
    assert RPD.judge_current(res(ref * (1 - lim * (1 - 1e-6))), ref).ok
    assert not RPD.judge_current(res(ref * (1 + lim * (1 + 1e-6))), ref).ok
    assert not RPD.judge_current(res(ref * (1 - lim * (1 + 1e-6))), ref).ok
    # the low state and the slow corner do not stand in for typ/high
    with pytest.raises(ReportError):
        RPD.judge_current({"slow": {"high": {"i_pd": ref}}}, ref)
    with pytest.raises(ReportError):
        RPD.judge_current(res(math.nan), ref)


def test_rpd_roles_and_notes():
    text = ".subckt rpd_ef X OUT VCC VT VEE SUB\nQ1 VCC X OUT SUB npn13G2 Nx=2\nRPD OUT VT SUB rppd w=2u l=4.14u\n.ends\n"
    sub = netlist.parse(text)["rpd_ef"]
    r = RPD.roles(sub, netlist.port_map(sub, RPD.PORTS))
    assert r.devices == {"q1": "Q1", "rpd": "RPD"} and r.notes == []
    sub = netlist.parse(text.replace("RPD OUT VT", "RPD N1 VT"))["rpd_ef"]
    assert RPD.roles(sub, netlist.port_map(sub, RPD.PORTS)).notes


def test_hand_resistor_and_hand_i_ef():
    k = FPD.kit_sheet("rsil", "res_typ")
    assert k["rsh"] > 0 and k["tc1"] != 0
    r27 = FPD.hand_resistor("rsil", 1.5e-6, 29.5e-6, "res_typ", 27.0)
    assert r27 == pytest.approx(k["rsh"] * 29.5 / 1.5)
    r125 = FPD.hand_resistor("rsil", 1.5e-6, 29.5e-6, "res_typ", 125.0)
    assert r125 == pytest.approx(r27 * (1 + k["tc1"] * 98 + k["tc2"] * 98 ** 2))
    with pytest.raises(ReportError):
        FPD.kit_sheet("rsil", "res_nokit")
    c = sim.corner("typ")
    h = FPD.hand_i_ef(c, sim.rails(c))
    vbe = FPD.HAND_VBE_27C_V
    assert h["i_ef_hand"] == pytest.approx((3.3 - 1.3 - 2 * vbe) / h["r1_hand"] - vbe / h["r2_hand"])


def _edge(d, delay, t2080, over, ring, left):
    return {"dir": d, "delay_ps": delay, "t2080_ps": t2080, "overshoot_v": over,
            "ringing_v": ring, "margin_left_v": left}


def test_edge_worst_takes_max_and_min_whatever_the_order():
    a = [_edge(+1, 3.0, 8.0, 0.020, 0.010, 0.19), _edge(-1, 2.0, 6.0, 0.040, 0.012, 0.18)]
    b = [_edge(+1, 5.0, 9.0, 0.030, 0.015, 0.17), _edge(-1, 4.0, 7.0, 0.050, 0.005, 0.195)]
    for edges in (a + b, b + a):
        w = sim.edge_worst(edges)
        assert w["rise_delay_ps"] == 5.0 and w["rise_delay_min_ps"] == 3.0
        assert w["fall_delay_ps"] == 4.0 and w["fall_delay_min_ps"] == 2.0
        assert w["rise_time_ps"] == 9.0 and w["fall_time_ps"] == 7.0
        assert w["overshoot_mv"] == pytest.approx(30.0) and w["undershoot_mv"] == pytest.approx(50.0)
        assert w["ringing_mv"] == pytest.approx(15.0)
        assert w["margin_left_mv"] == pytest.approx(170.0)
    with pytest.raises(ReportError):
        sim.edge_worst(a[:1])


def test_vce_table_places_each_device_against_the_model_range():
    lo, hi = sim.model_vce_range()
    tran = {"typ": {"vce_q1_min": lo - 0.01, "vce_q1_max": 1.0, "vce_q2_min": lo, "vce_q2_max": hi,
                    "vce_d1_min": 0.6, "vce_d1_max": hi + 0.01},
            "slow": {"vce_q1_min": lo - 0.1, "vce_q1_max": hi + 0.1}}
    rows = sim.vce_table(tran)
    got = {tuple(c.strip() for c in r.split("|")[1:3]): r.split("|")[-2].strip() for r in rows[2:]}
    assert got == {("typ", "Q1"): "below its least", ("typ", "Q2"): "inside",
                   ("typ", "D1"): "above its greatest", ("slow", "Q1"): "below its least and above its greatest"}
