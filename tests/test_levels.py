"""The logic-level study (cells/ecl_buf/ecl_buf_levels.py): the stage delay,
power per stage and DC VCE of the cascode (the library's ecl_buf.spice), the
same without cascodes, and plain CML without followers, at typ and slow.

Unit tests feed the ring measure synthetic waveforms and the runner a failing
ngspice; the flow tests run the study once (six ngspice runs, at most two at
once) and judge it; the garbled-input tests point it at a schematic without
its .subckt."""
from __future__ import annotations

import importlib.util
import json
import math
import re

import pytest

from etile import REPO, EtileError, ReportError, kit, netlist, sim, spec

_PATH = REPO / "cells" / "ecl_buf" / "ecl_buf_levels.py"
_spec = importlib.util.spec_from_file_location("ecl_buf_levels", _PATH)
levels = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(levels)


# ------------------------------------------------------------------ units

def _ring_wave(period_ps, t_stop=levels.TSTOP_PS, step=0.5, chirp=0.0):
    """v(p0) - v(n0) a sine of the given period (its period growing by `chirp`
    per ps when set), constant rail currents."""
    t, p, n = [], [], []
    ph = 0.0
    k = 0
    while k * step <= t_stop + 1e-9:
        tk = k * step
        if k:
            ph += 2 * math.pi * step / (period_ps * (1 + chirp * tk))
        t.append(tk * 1e-12)
        p.append(2.4 + 0.2 * math.sin(ph))
        n.append(2.4 - 0.2 * math.sin(ph))
        k += 1
    return {"time": t, "v(p0)": p, "v(n0)": n, "i(vcc)": [-23e-3] * len(t), "i(vvt)": [11e-3] * len(t),
            "i(vsm)": [2e-3] * len(t)}


def test_ring_measure_period_delay_and_power():
    rails = {"vcc": 3.3, "vt": 1.3}
    m = levels.measure_ring(_ring_wave(35.0), rails)
    assert m["period_ps"] == pytest.approx(35.0, rel=1e-4)
    assert m["stage_delay_ps"] == pytest.approx(3.5, rel=1e-4)
    assert m["i_vcc_stages_ma"] == pytest.approx(21.0)
    assert m["i_vt_sunk_ma"] == pytest.approx(11.0) and m["i_vt_sunk_stage_ma"] == pytest.approx(11.0 / 5)
    # the specification's definitions.power: VCC x the stages' current from VCC; VT's share not credited back
    assert m["p_stage_mw"] == pytest.approx(3.3 * 21.0 / 5)
    assert m["i_tail_ma"] == pytest.approx(2.0)


def test_ring_measure_refuses_an_unsettled_or_stopped_ring():
    rails = {"vcc": 3.3, "vt": 1.3}
    with pytest.raises(ReportError, match="not steady"):
        levels.measure_ring(_ring_wave(35.0, chirp=2e-4), rails)
    with pytest.raises(ReportError, match="rising crossings"):
        levels.measure_ring(_ring_wave(400.0), rails)
    flat = _ring_wave(35.0)
    flat["v(p0)"] = list(flat["v(n0)"])
    with pytest.raises(ReportError, match="rising crossings"):
        levels.measure_ring(flat, rails)


def test_variants_derived_from_the_schematic():
    convs = levels.variants(levels.default_schematic(), kit.kit_root())
    assert set(convs) == set(levels.VARIANTS)
    own = netlist.convert(levels.default_schematic(), levels.CELL, kit.kit_root()).text
    assert convs["cascode"].text.split("\n", 1)[1] == own.split("\n", 1)[1].replace(
        f".ends {levels.CELL}", f".ends {levels.CELL}_cascode")
    npn = {v: [d for d, _, _ in levels.npn_lines(c)] for v, c in convs.items()}
    assert set(npn["cascode"]) - set(npn["no_cascode"]) == {"QCA", "QCAN"}
    assert sorted(npn["cml"]) == ["QA", "QAN", "QT"]


def test_a_failing_run_names_variant_and_corner(monkeypatch, tmp_path):
    convs = levels.variants(levels.default_schematic(), kit.kit_root())
    mirror = netlist.convert(levels.default_mirror(), levels.MIRROR, kit.kit_root())

    def broken(run, deck, name, timeout=0):
        raise ReportError(f"ngspice {run / name}.cir exit 1: timestep too small")

    monkeypatch.setattr(sim, "_run_ngspice", broken)
    monkeypatch.setattr(levels.rundir, "run_dir", lambda name, fresh=True: tmp_path)
    with pytest.raises(ReportError, match=r"variant cml, corner slow: .*timestep too small"):
        levels.run_one("cml", "slow", convs["cml"], mirror)


@pytest.mark.parametrize("which", ["schematic", "mirror"])
def test_schematic_without_its_subckt_is_named(tmp_path, which):
    src = levels.default_schematic() if which == "schematic" else levels.default_mirror()
    bad = tmp_path / src.name
    bad.write_text("\n".join(ln for ln in src.read_text().splitlines()
                             if not ln.lower().startswith((".subckt", ".ends"))) + "\n")
    with pytest.raises((ReportError, EtileError), match=re.escape(str(bad))):
        levels.run(**{"schematic" if which == "schematic" else "mirror_file": bad})


# ------------------------------------------------------------------ flow

@pytest.fixture(scope="module")
def study(tmp_path_factory):
    out = tmp_path_factory.mktemp("levels")
    assert levels.main(["--out", str(out)]) == 0
    return json.loads((out / "levels.json").read_text()), (out / "levels.md").read_text()


@pytest.mark.flow
@pytest.mark.xdist_group("levels")
def test_levels_every_variant_and_corner_has_every_figure(study):
    res, md = study
    figs = levels.figures(res)
    for v in levels.VARIANTS:
        for c in levels.CORNERS:
            f = figs[v][c]
            assert set(f) == {"stage_delay_ps", "delay_rel_cascode", "p_stage_mw", "vce_max_v"}, (v, c)
            for k, x in f.items():
                assert isinstance(x, float) and math.isfinite(x) and x > 0, (v, c, k, x)
            r = res["results"][v][c]
            for k in ("period_ps", "i_vcc_stages_ma", "i_tail_ma", "i_mirror_ma", "p_mirror_mw"):
                assert math.isfinite(r["ring"][k]) and r["ring"][k] > 0, (v, c, k)
            assert r["ring"]["periods"] >= levels.MIN_PERIODS
            for state in ("high", "low"):
                vce = r["dc"]["states"][state]["vce_v"]
                assert vce and all(math.isfinite(x) and x > 0 for x in vce.values()), (v, c, state, vce)
    rows = [ln for ln in md.splitlines() if re.match(r"\| \([abc]\) .* \| (typ|slow) \| [0-9.]+ \| ", ln)]
    assert len(rows) == len(levels.VARIANTS) * len(levels.CORNERS)
    assert md.startswith("Made by `python cells/ecl_buf/ecl_buf_levels.py --out ")
    assert re.search(r"from the sources of commit [0-9a-f]{7,}", md.splitlines()[0])


@pytest.mark.flow
@pytest.mark.xdist_group("levels")
def test_levels_cascode_within_the_vce_limit_and_no_cascode_above_it(study):
    res, _ = study
    lim = float(spec.limit("vce_dc_max_v"))
    for c in levels.CORNERS:
        a = res["results"]["cascode"][c]["dc"]
        assert a["vce_max_v"] <= lim and a["within_limit"], (c, a["vce_max_v"], a["vce_max_at"])
    b = res["results"]["no_cascode"]["typ"]["dc"]
    assert b["vce_max_v"] > lim and not b["within_limit"], (b["vce_max_v"], b["vce_max_at"])
