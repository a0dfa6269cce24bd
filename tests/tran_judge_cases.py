"""Synthetic transient figures and the single-leg checks of a differential
cell's transient judges (etile.sim.differential_tran_judges), shared by
tests/test_benches.py (ecl_buf) and tests/test_dlatch_bench.py (ecl_dlatch)."""
from __future__ import annotations

CORNERS = ("typ", "slow")


def leg(swing_mv, delay=5.0, margin=150.0):
    """One leg's transient figures at one corner."""
    return {"swing_eye_mv": swing_mv, "swing_settled_mv": swing_mv, "rise_delay_ps": delay,
            "fall_delay_ps": delay, "margin_left_mv": margin, "noise_margin_mv": swing_mv / 2,
            "ringing_mv": swing_mv / 2 - margin}


def tran(bench, corners=CORNERS):
    """Every leg of every corner 50 mV (the difference 100 mV) above the bench's stated swing."""
    out = {}
    for c in corners:
        f = leg(bench.STATED_SWING_MV + 50)
        f["leg_n"] = leg(bench.STATED_SWING_MV + 50)
        f["diff"] = leg(bench.STATED_SWING_DIFF_MV + 100)
        out[c] = f
    return out


def set_fig(t, c, which, key, value):
    """Set figure key of leg `which` ('out', 'leg_n' or 'diff') at corner c."""
    (t[c] if which == "out" else t[c][which])[key] = value


def check_single_leg(judges: dict, bench, which: str, name: str, corners=CORNERS):
    """Each judge (swing, delays, ringing) fails just past its limit on leg
    `which` alone, at each corner, naming the leg (name) first, and passes
    just inside it."""
    ui = 1000.0 / bench.RATE_GBPS
    stated = bench.STATED_SWING_DIFF_MV if which == "diff" else bench.STATED_SWING_MV
    for c in corners:
        for key in ("swing_eye_mv", "swing_settled_mv"):
            t = tran(bench, corners)
            set_fig(t, c, which, key, stated - 1e-3)
            v = judges["swing"](t)
            assert not v.ok and v.where.startswith(name + "/"), v
            set_fig(t, c, which, key, stated + 1e-3)
            assert judges["swing"](t).ok
        for key in ("rise_delay_ps", "fall_delay_ps"):
            t = tran(bench, corners)
            set_fig(t, c, which, key, ui)
            v = judges["delays"](t)
            assert not v.ok and v.where.startswith(name + "/")
            set_fig(t, c, which, key, ui - 1e-3)
            assert judges["delays"](t).ok
        t = tran(bench, corners)
        set_fig(t, c, which, "margin_left_mv", 0.0)
        v = judges["ringing"](t)
        assert not v.ok and v.where.startswith(name + "/")
        set_fig(t, c, which, "margin_left_mv", 1e-3)
        assert judges["ringing"](t).ok
