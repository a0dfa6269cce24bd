"""The specification is read, not restated; every id is proven or listed as unmet."""
import os
import subprocess
import sys

import pytest
import yaml

from etile import EtileError, KitError, REPO, citime, spec, template, unmet


def _proves_in_tests():
    """Ids named by @pytest.mark.proves(...) on test functions in tests/ (read from the sources,
    so the answer does not depend on which tests this run selected)."""
    import ast
    ids = set()
    for f in sorted((REPO / "tests").glob("test_*.py")):
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, (ast.FunctionDef, ast.ClassDef)):
                for d in node.decorator_list:
                    call = d if isinstance(d, ast.Call) else None
                    if call and getattr(call.func, "attr", "") == "proves":
                        ids.update(a.value for a in call.args if isinstance(a, ast.Constant))
            if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "pytestmark" for t in node.targets):
                for c in ast.walk(node.value):
                    if isinstance(c, ast.Call) and getattr(c.func, "attr", "") == "proves":
                        ids.update(a.value for a in c.args if isinstance(a, ast.Constant))
    return ids


def test_every_spec_id_is_proven_or_unmet():
    proven = _proves_in_tests()
    listed = unmet.ids()
    all_ids = set(spec.all_ids())
    neither = sorted(all_ids - proven - listed)
    both = sorted(proven & listed)
    assert not neither, f"specification ids neither proven by a test nor on unmet.yaml: {neither}"
    assert not both, f"ids both proven by a test and on unmet.yaml: {both}"
    assert not unmet.unknown_ids(), f"unmet.yaml rows naming no specification id: {unmet.unknown_ids()}"
    assert not (proven - all_ids), f"'proves' markers naming no specification id: {sorted(proven - all_ids)}"


def test_all_ids_finds_an_id_in_any_section(tmp_path, monkeypatch):
    data = yaml.safe_load(spec.spec_path().read_text())
    before = set(spec.all_ids())
    assert {"target.ecl_buf_stage_delay", "fig.vce_transient", "cell.fpd_ef", "ci.time"} <= before
    data["planted_section"] = [{"id": "planted.new_id", "note": "a section no version had"}]
    data["limits"]["nested"] = {"deeper": [{"id": "planted.nested_id"}]}
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    monkeypatch.setenv("ETILE_SPEC", str(p))
    got = set(spec.all_ids())
    assert got - before == {"planted.new_id", "planted.nested_id"}
    data["figures"].append({"id": "cell.fpd_ef"})
    p.write_text(yaml.safe_dump(data))
    spec._load.cache_clear()
    with pytest.raises(EtileError, match="twice"):
        spec.all_ids()


def test_unmet_list_garbled_is_an_error(tmp_path):
    bad = tmp_path / "unmet.yaml"
    bad.write_text("unmet:\n  - {id: cell.rpd_ef}\n")
    with pytest.raises(EtileError):
        unmet.load(bad)
    with pytest.raises(EtileError):
        unmet.load(tmp_path / "none.yaml")


def test_unmet_list_prints():
    out = subprocess.run([sys.executable, "-m", "etile.unmet"], cwd=REPO, capture_output=True, text=True)
    assert out.returncode == 0 and "UNMET LIST" in out.stdout


def test_missing_or_garbled_spec_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("ETILE_SPEC", str(tmp_path / "none.yaml"))
    with pytest.raises(EtileError):
        spec.load()
    g = tmp_path / "g.yaml"
    g.write_text("title: x\nlimits: {}\n")
    monkeypatch.setenv("ETILE_SPEC", str(g))
    with pytest.raises(EtileError):
        spec.load()


def test_nokit_is_refused():
    name = spec.load()["process"]["wrong_kit_test_name"]
    with pytest.raises(KitError, match=name):
        template.column_width(kit_name=name)


def test_column_width_read_from_the_kit_lef():
    w, h = template.pad_size()
    assert w > 0 and h > 0


def test_lef_without_the_pad_macro_is_refused(tmp_path):
    lef = tmp_path / "io.lef"
    lef.write_text("VERSION 5.8 ;\nMACRO other\n  SIZE 10 BY 10 ;\nEND other\nEND LIBRARY\n")
    with pytest.raises(KitError, match=spec.load()["process"]["io_pad_cell"]):
        template.pad_size(lef=lef)


@pytest.mark.proves("ci.time")
def test_ci_time_judge_both_sides():
    lim = spec.limit("ci_minutes_max")
    assert citime.judge(0, lim * 60 - 1)[0]
    assert not citime.judge(0, lim * 60 + 1)[0]
    with pytest.raises(EtileError):
        citime.judge(10, 0)


def test_cell_fits_the_column_each_side():
    col = template.column_width()
    assert template.fits_column(col, col)
    assert template.fits_column(col - 0.005, col)
    assert not template.fits_column(col + 0.005, col)
    with pytest.raises(KitError):
        template.fits_column(0.0, col)


def test_readme_states_the_swing_and_rate_the_benches_judge():
    import re
    from etile import sim
    text = (REPO / "README.md").read_text()
    m = re.search(r"Stated swing at the pad: ([0-9.]+) mV single-ended", text)
    assert m, "README does not state the swing at the pad"
    for cell in ("fpd_ef", "rpd_ef"):
        assert float(m.group(1)) == sim.load_bench(cell).STATED_SWING_PAD_MV
    assert float(m.group(1)) >= spec.limit("swing_pad_single_ended_min_mv")
    m = re.search(r"pattern at ([0-9.]+) Gb/s", text)
    assert m, "README does not state the transient's rate"
    assert float(m.group(1)) == sim.RATE_GBPS


def test_readme_states_the_input_levels_the_benches_drive():
    """The README's words and the bench say the same input, at typ and at slow."""
    import re
    from etile import sim
    text = " ".join((REPO / "README.md").read_text().split())
    m = re.search(r"at typ X high = VCC and X low = VCC - ([0-9.]+) V", text)
    assert m, "README does not state the input levels at typ"
    s = re.search(r"at slow X high = ([0-9.]+) V and X low = ([0-9.]+) V", text)
    assert s, "README does not state the input levels at slow"
    for cell in ("fpd_ef", "rpd_ef"):
        bench = sim.load_bench(cell)
        lo, hi = bench.input_levels(sim.rails(sim.corner("typ")))
        assert hi == pytest.approx(sim.VCC_V) and hi - lo == pytest.approx(float(m.group(1)))
        lo, hi = bench.input_levels(sim.rails(sim.corner("slow")))
        assert (hi, lo) == (pytest.approx(float(s.group(1)), abs=5e-4), pytest.approx(float(s.group(2)), abs=5e-4))
