"""The lower-level study (cells/ecl_shift/ecl_shift_levels.py): where L3 is made.

Unit tests feed its measure synthetic waveforms and its variant builder
garbled schematics; the flow tests run the library's choice (ecl_shift as
drawn) at typ and slow into sdc.max_fanout latches and judge what the README
states of it: it latches at that fan-out, and every npn13G2 of the shift stays
within the specification's limits.vce_dc_max_v."""
from __future__ import annotations

import importlib.util
import math
import shutil

import pytest

from etile import REPO, EtileError, ReportError, netlist, spec

_PATH = REPO / "cells" / "ecl_shift" / "ecl_shift_levels.py"
_spec = importlib.util.spec_from_file_location("ecl_shift_levels", _PATH)
l3 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(l3)

RAILS = {"vcc": 3.3, "vt": 1.3}


# ------------------------------------------------------------------ units

def _waves(shift_ps=2.0, cq_ps=6.0, q_follows=True, step=0.5, i_drv=-4.5e-3, i_twin=-4.3e-3, i_f=0.0,
           last_change=None):
    """Square waves: the driver's clock (period clock_period_ps, opaque half
    first from LEAD_PS), the pins' clock shift_ps later, Q changing cq_ps after
    each opening pin edge at which D_BITS asks it to; constant rail currents."""
    T = l3.clock_period_ps()
    t_stop = l3.LEAD_PS + l3.CLOCKS * T
    t, drv, pin, q, vce = [], [], [], [], []
    bits = l3.D_BITS[:l3.CLOCKS]
    k = 0
    while k * step <= t_stop + 1e-9:
        tk = k * step

        def clk(x):
            if x < l3.LEAD_PS:
                return 0.3
            ph = ((x - l3.LEAD_PS) % T) / T
            return -0.3 if ph < 0.5 else 0.3

        def qv(x):
            val = 1 if bits[0] == "1" else -1
            for j in range(1, l3.CLOCKS):
                edge = l3.LEAD_PS + j * T + T / 2 + shift_ps + cq_ps
                if x >= edge and q_follows and (last_change is None or j <= last_change):
                    val = 1 if bits[j] == "1" else -1
            return 0.3 * val

        t.append(tk * 1e-12)
        drv.append(clk(tk))
        pin.append(clk(tk - shift_ps))
        q.append(qv(tk))
        vce.append(0.45)
        k += 1
    n = len(t)
    return {"time": t, "v(ck2)-v(ck2n)": drv, "v(clk0)-v(clkn0)": pin, "v(q0)-v(qn0)": q,
            "v(xl0.te)-v(xl0.et)": vce, "i(vccd)": [i_drv] * n, "i(vcct)": [i_twin] * n, "i(vccf)": [i_f] * n}


def _ops():
    return {"l3_high": 1.59, "l3_low": 1.22, "tail_vce": 0.42, "latch_i_vcc_ma": 4.15, "shift_vce_max_v": 1.24}


def test_measure_shift_clock_to_q_and_power():
    m = l3.measure(_waves(shift_ps=2.0, cq_ps=6.0), _ops(), RAILS, 1, "diode")
    assert m["works"]
    assert m["shift_rise_ps"] == pytest.approx(2.0, abs=0.3) and m["shift_fall_ps"] == pytest.approx(2.0, abs=0.3)
    assert m["clk_to_q_ps"] == pytest.approx(6.0, abs=0.3)
    # the shift's power: VCC x (driver's current less its unloaded twin's)
    assert m["p_shift_mw"] == pytest.approx(3.3 * 0.2)
    assert l3.measure(_waves(i_f=-1e-3), _ops(), RAILS, 4, "follower")["p_shift_per_latch_mw"] == \
        pytest.approx(3.3 * 1.0 / 4)


def test_measure_tells_rise_from_fall_and_uses_the_least_tail_vce():
    w = _waves()
    # the falling pin edges later than the rising ones
    T = l3.clock_period_ps()
    w2 = _waves(shift_ps=2.0)
    w3 = _waves(shift_ps=5.0)
    mixed = [a if ((t * 1e12 - l3.LEAD_PS) % T) / T < 0.75 and ((t * 1e12 - l3.LEAD_PS) % T) / T > 0.25 else b
             for t, a, b in zip(w["time"], w2["v(clk0)-v(clkn0)"], w3["v(clk0)-v(clkn0)"])]
    w["v(clk0)-v(clkn0)"] = mixed
    m = l3.measure(w, _ops(), RAILS, 1, "diode")
    assert m["shift_fall_ps"] > m["shift_rise_ps"] + 2.0
    # one dip of the tail's VCE is its least value, wherever it lies
    # two dips, unequal, in both orders: the least is the smaller, wherever it lies
    for a, b in ((0.21, 0.30), (0.30, 0.21)):
        w = _waves()
        n = len(w["time"])
        w["v(xl0.te)-v(xl0.et)"][int(n * 0.5)] = a
        w["v(xl0.te)-v(xl0.et)"][int(n * 0.9)] = b
        assert l3.measure(w, _ops(), RAILS, 1, "diode")["tail_vce_least_v"] == pytest.approx(0.21)


def test_a_latch_that_does_not_follow_is_reported_as_not_latching():
    m = l3.measure(_waves(q_follows=False), _ops(), RAILS, 4, "resistor")
    assert not m["works"] and "opening clock edges" in m["fails"]
    assert math.isnan(m["clk_to_q_ps"])
    # one Q change missing is already a failure (the count is exact)
    b = l3.D_BITS[:l3.CLOCKS]
    last = max(k for k in range(1, l3.CLOCKS) if b[k] != b[k - 1])
    m = l3.measure(_waves(last_change=last - 1), _ops(), RAILS, 1, "diode")
    assert not m["works"] and f"{l3.expected_q_changes() - 1} opening" in m["fails"]


def test_measure_refuses_a_short_or_garbled_waveform():
    w = _waves()
    short = {k: v[:10] for k, v in w.items()}
    with pytest.raises(ReportError):
        l3.measure(short, _ops(), RAILS, 1, "diode")
    w["i(vccd)"] = [float("nan")] * len(w["time"])
    with pytest.raises(ReportError, match="p_shift_mw"):
        l3.measure(w, _ops(), RAILS, 1, "diode")


def test_expected_q_changes_counts_the_data_edges():
    b = l3.D_BITS[:l3.CLOCKS]
    assert l3.expected_q_changes() == sum(b[k] != b[k - 1] for k in range(l3.T_FROM_CLOCKS, l3.CLOCKS))
    assert 0 < l3.expected_q_changes() < l3.CLOCKS


def test_clock_is_half_the_serial_rate():
    assert l3.clock_period_ps() == pytest.approx(2000.0 / float(spec.load()["sdc"]["serial_rate_gbps"]))
    assert l3.fanouts() == (1, int(spec.load()["sdc"]["max_fanout"]))


def test_variants_are_derived_by_connection():
    base, ports = l3.variant_lines("diode")
    assert [p.lower() for p in ports] == [p.lower() for p in l3.PORTS[l3.SHIFT]]
    low, _ = l3.variant_lines("diode_low")
    rs_base = [ln for ln in base.splitlines() if " rppd " in ln]
    rs_low = [ln for ln in low.splitlines() if " rppd " in ln]
    assert len(rs_base) == len(rs_low) == 2
    for a, b in zip(rs_base, rs_low):
        la = float(a.split("l=")[1].split()[0])
        lb = float(b.split("l=")[1].split()[0])
        assert lb == pytest.approx(2 * la)
    res, _ = l3.variant_lines("resistor")
    assert sum(" npn13G2 " in ln for ln in res.splitlines()) == 2          # the sinks only
    assert sum(" rppd " in ln for ln in res.splitlines()) == 4             # RS, RSN, RDP, RDN
    fol, _ = l3.variant_lines("follower")
    q = [ln.split() for ln in fol.splitlines() if ln.split() and ln.split()[0].upper().startswith("XQF")]
    assert len(q) == 2 and all(t[1] == "vcc" for t in q)                   # collectors on VCC
    with pytest.raises(EtileError, match="no L3 variant"):
        l3.variant_lines("nokit")


def test_garbled_shifter_schematic_stops_before_any_run(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    shutil.copytree(REPO / "cells", cells)
    sp = cells / "ecl_shift" / "ecl_shift.spice"
    # the diode of A no longer ends on Y: no diode from A to Y is found
    sp.write_text(sp.read_text().replace("QS A A Y SUB", "QS A A ES SUB"))
    monkeypatch.setenv("ETILE_CELLS", str(cells))
    with pytest.raises(ReportError, match="diode from A to Y"):
        l3.run(("diode",), ("typ",), (1,))
    sp.write_text("* no subckt here\n")
    with pytest.raises(EtileError):
        l3.run(("diode",), ("typ",), (1,))


# ------------------------------------------------------------------ the choice, run

@pytest.mark.flow
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_the_choice_latches_at_the_largest_fan_out_within_the_vce_limit(corner):
    n = int(spec.load()["sdc"]["max_fanout"])
    r = l3.run_one("diode", corner, n)
    assert r["works"], r["fails"]
    assert r["shift_vce_max_v"] <= float(spec.limit("vce_dc_max_v"))
    # one diode below L2: the L3 high sits between half a VBE and one and a half below ecl_buf's stated L2 high
    lo, hi = l3.sim.load_bench("ecl_buf").STATED_LEVELS_V[corner]
    assert 0.4 < hi - r["l3_high"] < 1.2
    assert r["l3_high"] - r["l3_low"] > 0.3
