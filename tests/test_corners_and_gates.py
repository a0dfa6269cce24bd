"""Corner definitions, corner-RC pairs and the DRC gate, read against the specification."""
import pytest

from etile import ReportError, drc, sim, spec


@pytest.mark.parametrize("name", ["typ", "slow"])
def test_corner_and_rc_pair_equal_the_specification(name):
    c, s = sim.corner(name), spec.corner(name)
    assert (c.hbt, c.res, c.mos, c.dio) == (s["hbt"], s["res"], s["mos"], s["dio"])
    assert c.temp_c == s["temp_c"] and c.scale == s["supply_scale"]
    assert s["rc"] in sim.RC_SETS
    head = sim._header(c, with_pad=True)
    for line in (f".lib cornerHBT.lib {s['hbt']}", f".lib cornerRES.lib {s['res']}",
                 f".lib cornerMOSlv.lib {s['mos']}", f".lib cornerMOShv.lib {s['mos']}",
                 f".lib cornerDIO.lib {s['dio']}", f".temp {s['temp_c']:g}"):
        assert line in head


@pytest.mark.parametrize("cell", ["fpd_ef", "rpd_ef"])
def test_rails_and_input_levels_scale_with_the_corner(cell):
    typ, slow = sim.rails(sim.corner("typ")), sim.rails(sim.corner("slow"))
    k = spec.corner("slow")["supply_scale"] / spec.corner("typ")["supply_scale"]
    for rail in ("vcc", "vt", "iovdd", "vdd"):
        assert slow[rail] == pytest.approx(typ[rail] * k)
    assert typ["vee"] == slow["vee"] == 0.0
    bench = sim.load_bench(cell)
    (lo_t, hi_t), (lo_s, hi_s) = bench.input_levels(typ), bench.input_levels(slow)
    assert lo_s == pytest.approx(lo_t * k) and hi_s == pytest.approx(hi_t * k)
    assert hi_t == pytest.approx(typ["vcc"]) and lo_t < hi_t


def test_corner_with_an_unknown_rc_set_or_a_missing_key_is_an_error(tmp_path, monkeypatch):
    import yaml
    data = yaml.safe_load(open(spec.spec_path()))
    data["corners"]["slow"]["rc"] = "nokit_rc"
    del data["corners"]["typ"]["dio"]
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    monkeypatch.setenv("ETILE_SPEC", str(p))
    with pytest.raises(ReportError, match="nokit_rc"):
        sim.corner("slow")
    with pytest.raises(ReportError, match="dio"):
        sim.corner("typ")


def test_drc_gate_each_side_of_its_limit():
    lim = spec.limit("drc_errors_max")
    assert drc.judge(lim)
    assert not drc.judge(lim + 1)
    for bad in (-1, None, 0.5):
        with pytest.raises(ReportError):
            drc.judge(bad)
