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


# ------------------------------------------------------------------ the printed list, grouped

def _sections(text: str) -> tuple[str, list[tuple[str, list[str]]]]:
    """(first line, [(heading, [row id, ...]), ...]) of a rendered list: each
    block after the first line is a blank line, a heading, then its rows."""
    first, *rest = text.split("\n")
    blocks, cur = [], None
    for ln in rest:
        if not ln.strip():
            cur = None
        elif cur is None:
            assert not ln.startswith(" "), f"a row outside any heading: {ln!r}"
            cur = (ln, [])
            blocks.append(cur)
        else:
            assert ln.startswith("  ") and ": " in ln, f"not a row: {ln!r}"
            cur[1].append(ln.strip().split(": ", 1)[0])
    return first, blocks


def _check_grouped(text: str, rows: list[dict]):
    first, blocks = _sections(text)
    assert f"({len(rows)} rows;" in first
    names = [h for h, _ in unmet.HEADINGS]
    got = [h for h, _ in blocks]
    assert all(h in names for h in got), got
    assert got == sorted(got, key=names.index) and len(set(got)) == len(got), f"headings out of order: {got}"
    assert all(ids for _, ids in blocks), "a heading without rows is printed"
    printed = [i for _, ids in blocks for i in ids]
    assert sorted(printed) == sorted(r["id"] for r in rows), "a row missing or printed twice"
    prefix = dict(unmet.HEADINGS)
    for h, ids in blocks:
        assert all(i.startswith(prefix[h]) for i in ids), (h, ids)
    return blocks


def test_unmet_list_printed_under_its_headings():
    rows = unmet.load()
    out = subprocess.run([sys.executable, "-m", "etile.unmet"], cwd=REPO, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    _check_grouped(out.stdout.rstrip("\n"), rows)


def _planted(tmp_path, ids, name="unmet.yaml"):
    p = tmp_path / name
    p.write_text(yaml.safe_dump({"unmet": [{"id": i, "reason": f"planted row {i}"} for i in ids]}))
    return p


def test_unmet_planted_row_per_prefix_lands_under_its_heading(tmp_path):
    # one row per prefix, written in reverse heading order, plus a second cell row last
    ids = [f"{prefix}planted_{k}" for k, (_, prefix) in enumerate(reversed(unmet.HEADINGS))] + ["cell.planted_z"]
    p = _planted(tmp_path, ids)
    blocks = _check_grouped(unmet.render(p), unmet.load(p))
    assert [h for h, _ in blocks] == [h for h, _ in unmet.HEADINGS]
    want = {h: [i for i in ids if i.startswith(prefix)] for h, prefix in unmet.HEADINGS}
    assert dict(blocks) == want
    assert dict(blocks)["cells"] == ["cell.planted_8", "cell.planted_z"]       # the file's order within a heading
    # a list with rows of two prefixes only prints those two headings
    p2 = _planted(tmp_path, ["miss.x", "macro.y"], "two.yaml")
    assert [h for h, _ in _check_grouped(unmet.render(p2), unmet.load(p2))] == ["macro", "listed misses"]


def test_unmet_row_without_a_known_prefix_is_an_error(tmp_path):
    p = _planted(tmp_path, ["cell.a", "block.new_section", "fig.b"])
    with pytest.raises(EtileError, match="block.new_section"):
        unmet.render(p)
    r = subprocess.run([sys.executable, "-m", "etile.unmet", str(p)], cwd=REPO, capture_output=True, text=True)
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == 2 and len(lines) == 1 and "block.new_section" in lines[0], r.stderr
    assert "Traceback" not in r.stderr and r.stdout == ""


@pytest.mark.parametrize("text", [None, "", "unmet: [\n", "unmet: {id: cell.x}\n",
                                  "unmet:\n  - {id: cell.rpd_ef}\n", "something: else\n", "- cell.x\n"])
def test_unmet_render_of_a_missing_or_garbled_list_is_an_error(tmp_path, text):
    p = tmp_path / "unmet.yaml"
    if text is not None:
        p.write_text(text)
    with pytest.raises(EtileError, match=str(p)):
        unmet.render(p)
    r = subprocess.run([sys.executable, "-m", "etile.unmet", str(p)], cwd=REPO, capture_output=True, text=True)
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == 2 and len(lines) == 1 and "Traceback" not in r.stderr, r.stderr


def test_unmet_list_into_head_closes_quietly(tmp_path):
    """`python -m etile.unmet | head -1`: the reader stops after one line. The
    planted list is larger than a pipe's buffer, so the writer meets the
    closed pipe; it exits 0 without a traceback."""
    p = _planted(tmp_path, [f"cell.planted_{k:05d}" for k in range(5000)])
    assert len(unmet.render(p)) > 4 * 65536
    cmd = f"set -o pipefail; '{sys.executable}' -m etile.unmet '{p}' | head -1"
    r = subprocess.run(["bash", "-c", cmd], cwd=REPO, capture_output=True, text=True, timeout=120)
    assert r.stderr == "", r.stderr
    assert r.returncode == 0
    assert r.stdout == "UNMET LIST (5000 rows; no release while it holds a row)\n"
