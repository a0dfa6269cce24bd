"""LVS report reading, schematic damage and (flow) both LVS tools on our probe layout.

Fixture reports in tests/cases/ are copies of real runs on the probe layout
of tests/lvs_probe.py (KLayout logs and .lvsdb cut to the lines the parser
reads), plus truncated copies. They are named *.txt because the repository
ignores *.log and *.lvsdb.
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

import pytest

from etile import EtileError, ReportError
from etile import damage_sch as dmg
from etile import lvs_klayout, lvs_netgen
from etile.lvs_common import substrate_ports, subckt_ports, wrapper_netlist

CASES = Path(__file__).parent / "cases"
PROBE_SCH = CASES / "probe_lvs.spice"


def case(name: str) -> Path:
    return CASES / name


# ------------------------------------------------------------------ KLayout reports

def test_klayout_match():
    ok, det = lvs_klayout.read_reports(case("klayout_match.log.txt"),
                                       case("klayout_match.lvsdb.txt"), "probe")
    assert ok and det == []


def test_klayout_mismatch_nx():
    ok, det = lvs_klayout.read_reports(case("klayout_nx_mismatch.log.txt"),
                                       case("klayout_nx_mismatch.lvsdb.txt"), "probe")
    assert not ok
    assert any("Net C is not matching" in d for d in det)
    assert any("ERROR : Netlists don't match" in d for d in det)


def test_klayout_device_parameter_warning_is_a_mismatch():
    # a ptap1 with the wrong A: the device pair has status W, the circuit X
    ok, det = lvs_klayout.read_lvsdb(case("klayout_tap_area_mismatch.lvsdb.txt"), "probe")
    assert not ok
    assert any("device 3 (layout) vs 3 (schematic): match with warning" in d for d in det)


def test_klayout_port_error_with_all_status_1_is_a_mismatch():
    # the wrapper run of a .subckt port swap: every pair has status 1, only
    # the error messages tell
    ok, det = lvs_klayout.read_lvsdb(case("klayout_ports_swapped.lvsdb.txt"), "probe__ports")
    assert not ok
    assert any("Port mismatch 'P1' vs. 'P2'" in d for d in det)
    ok, _ = lvs_klayout.read_log(case("klayout_ports_swapped.log.txt"))
    assert not ok


def test_klayout_skipped_circuit_is_a_mismatch():
    ok, det = lvs_klayout.read_lvsdb(case("klayout_subcircuit_skipped.lvsdb.txt"), "probe__ports")
    assert not ok
    assert any("skipped" in d for d in det)


def test_klayout_log_pass_but_lvsdb_mismatch_fails():
    ok, det = lvs_klayout.read_reports(case("klayout_match.log.txt"),
                                       case("klayout_ports_swapped.lvsdb.txt"), "probe__ports")
    assert not ok
    assert det[0] == "log says match but the .lvsdb has mismatches"


def test_klayout_pass_printed_without_lvsdb_is_an_error(tmp_path):
    # a crash after the log said PASS leaves no database: never a pass
    with pytest.raises(ReportError, match="missing"):
        lvs_klayout.read_reports(case("klayout_match.log.txt"), tmp_path / "none.lvsdb", "probe")


@pytest.mark.parametrize("log, db", [
    ("klayout_truncated.log.txt", "klayout_match.lvsdb.txt"),
    ("klayout_match.log.txt", "klayout_truncated.lvsdb.txt"),
    ("missing.log.txt", "klayout_match.lvsdb.txt"),
    ("klayout_match.log.txt", "missing.lvsdb.txt"),
])
def test_klayout_truncated_or_missing_is_an_error(log, db):
    with pytest.raises(ReportError):
        lvs_klayout.read_reports(case(log), case(db), "probe")


def test_klayout_log_with_both_or_no_verdict_is_an_error(tmp_path):
    t = case("klayout_match.log.txt").read_text()
    both = tmp_path / "both.log"
    both.write_text(t + "x : ERROR : Netlists don't match\n")
    none = tmp_path / "none.log"
    none.write_text(t.replace("Congratulations! Netlists match.", "done"))
    for p in (both, none):
        with pytest.raises(ReportError, match="verdict"):
            lvs_klayout.read_log(p)


def test_klayout_lvsdb_unknown_line_or_wrong_top_is_an_error(tmp_path):
    t = case("klayout_match.lvsdb.txt").read_text()
    odd = tmp_path / "odd.lvsdb"
    odd.write_text(t.replace("N(2 2 1)", "Q(2 2 1)"))
    with pytest.raises(ReportError, match="not understood"):
        lvs_klayout.read_lvsdb(odd, "probe")
    with pytest.raises(ReportError, match="top circuit"):
        lvs_klayout.read_lvsdb(case("klayout_match.lvsdb.txt"), "other")
    bad = tmp_path / "bad.lvsdb"
    bad.write_text("#%lvsdb-klayout\nJ(\n)\n")
    with pytest.raises(ReportError, match="cross-reference"):
        lvs_klayout.read_lvsdb(bad, "probe")


def test_klayout_needs_a_port_order():
    with pytest.raises(EtileError, match="port order"):
        lvs_klayout.layout_port_order("probe", None, None)


# ------------------------------------------------------------------ netgen reports

def test_netgen_match():
    ok, det = lvs_netgen.read_report(case("netgen_match.report.txt"))
    assert ok and det == []


def test_netgen_ports_swapped():
    ok, det = lvs_netgen.read_report(case("netgen_ports_swapped.report.txt"))
    assert not ok
    assert "Final result: Top level cell failed pin matching." in det


def test_netgen_property_error_after_unique_match_fails():
    text = case("netgen_property_error.report.txt").read_text()
    assert "Final result: Circuits match uniquely." in text     # the trap
    ok, det = lvs_netgen.read_report(case("netgen_property_error.report.txt"))
    assert not ok
    assert "Property errors were found." in det
    assert any(re.search(r"Nx circuit1: 2\s+circuit2: 3", d) for d in det)


def test_netgen_w_past_tolerance_fails():
    ok, det = lvs_netgen.read_report(case("netgen_w_past_tolerance.report.txt"))
    assert not ok
    assert any("delta=1.05%, cutoff=1%" in d for d in det)


def test_netgen_truncated_or_missing_is_an_error():
    with pytest.raises(ReportError, match="Final result"):
        lvs_netgen.read_report(case("netgen_truncated.report.txt"))
    with pytest.raises(ReportError, match="missing"):
        lvs_netgen.read_report(case("missing.report.txt"))


def test_netgen_unknown_final_result_is_an_error(tmp_path):
    p = tmp_path / "r.report"
    p.write_text(case("netgen_match.report.txt").read_text().replace(
        "Final result: Circuits match uniquely.", "Final result: Circuits match somehow."))
    with pytest.raises(ReportError, match="not understood"):
        lvs_netgen.read_report(p)


# ------------------------------------------------------------------ schematic forms

def test_netgen_schematic_form():
    text, notes = lvs_netgen.netgen_schematic(PROBE_SCH.read_text())
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    assert body == [
        ".subckt probe C B E RA RB VEE",
        "XQ1 C B E VEE npn13G2 le=0.9u we=0.07u Nx=2",
        "XR1 RA RB VEE rppd w=0.5u l=2u",
        ".ends probe",
    ]
    assert notes == ["probe: tap R2 (ptap1) folded: SUB joined to VEE"]


def test_netgen_schematic_substrate_port_is_dropped():
    sch = ".subckt c A VEE SUB\nQ1 A A VEE SUB npn13G2 le=0.9u we=0.07u Nx=1\nR9 VEE SUB ptap1 A=1p P=4u\n.ends\n"
    text, notes = lvs_netgen.netgen_schematic(sch)
    assert text.splitlines()[:2] == [".subckt c A VEE", "XQ1 A A VEE VEE npn13G2 le=0.9u we=0.07u Nx=1"]
    assert any("substrate port SUB joined to port VEE" in n for n in notes)
    assert substrate_ports(sch, "c") == ["SUB"]
    w = wrapper_netlist(sch, "c", ["A", "VEE", "SUB"], internal=["SUB"])
    assert ".subckt c__ports P1 P2\n" in w and "Xetile_ports P1 P2 etile_internal_SUB c" in w


def test_netgen_schematic_bad_device_lines():
    with pytest.raises(EtileError, match="C B E S"):
        lvs_netgen.netgen_schematic(".subckt c A B\nQ1 A B A npn13G2 le=0.9u\n.ends\n")
    with pytest.raises(EtileError, match="A B SUB"):
        lvs_netgen.netgen_schematic(".subckt c A B\nR1 A B rppd w=1u l=1u\n.ends\n")


def test_wrapper_netlist_positions():
    w = wrapper_netlist(PROBE_SCH.read_text(), "probe", subckt_ports(PROBE_SCH.read_text(), "probe"))
    assert ".subckt probe__ports P1 P2 P3 P4 P5 P6" in w
    assert "Xetile_ports P1 P2 P3 P4 P5 P6 probe" in w
    assert w.rstrip().endswith(".end")
    assert subckt_ports(w, "probe__ports") == ["P1", "P2", "P3", "P4", "P5", "P6"]


# ------------------------------------------------------------------ damage transforms

def test_swap_ports():
    t = PROBE_SCH.read_text()
    d = dmg.swap_ports(t, "C", "B")
    assert subckt_ports(d, "probe") == ["B", "C", "E", "RA", "RB", "VEE"]
    assert [l for l in d.splitlines() if not l.startswith(".subckt")] == \
           [l for l in t.splitlines() if not l.startswith(".subckt")]
    with pytest.raises(EtileError):
        dmg.swap_ports(t, "C", "X")


def test_scale_param_and_set_nx():
    t = PROBE_SCH.read_text()
    d = dmg.scale_param(t, "R1", "w", 1.01)
    assert "R1 RA RB SUB rppd w=5.05e-07 l=2u" in d
    d = dmg.scale_param(t, "Q1", "le", 1.01)
    assert "le=9.09e-07" in d
    with pytest.raises(EtileError):
        dmg.scale_param(t, "R1", "le", 1.01)
    with pytest.raises(EtileError):
        dmg.scale_param(t, "R7", "w", 1.01)
    d = dmg.set_nx(t, "Q1", 3)
    assert "Q1 C B E SUB npn13G2 le=0.9u we=0.07u Nx=3" in d
    with pytest.raises(EtileError):
        dmg.set_nx(t, "Q1", 2)            # unchanged is no damage
    with pytest.raises(EtileError):
        dmg.set_nx(t, "R1", 3)


def test_netgen_factor_delta():
    for k in (0.95, 1.05):
        f = dmg.netgen_factor(k)
        assert 2 * (f - 1) / (f + 1) == pytest.approx(k * dmg.netgen_resistor_tolerance(), rel=1e-12)


# ------------------------------------------------------------------ flow: both tools

sys.path.insert(0, str(Path(__file__).parent))


@pytest.fixture(scope="module")
def probe():
    import lvs_probe
    from etile import kit, rundir
    kit.require_tools(("magic", "netgen", "klayout"))
    run = rundir.run_dir("ci-lvs-probe")
    gds = lvs_probe.make_gds(run)
    spice = lvs_probe.extract(run, gds)
    return run, gds, spice, lvs_probe.PORTS


FIN, FPAST = dmg.netgen_factor(0.95), dmg.netgen_factor(1.05)

# (name, transform, KLayout passes, netgen passes)
FAULTS = [
    ("untouched", lambda t: t, True, True),
    ("swap_C_B", lambda t: dmg.swap_ports(t, "C", "B"), False, False),
    ("swap_RA_RB", lambda t: dmg.swap_ports(t, "RA", "RB"), False, False),
    ("R1_w_x1.01", lambda t: dmg.scale_param(t, "R1", "w", dmg.KLAYOUT_PAST), False, True),
    ("R1_w_x1+2e-7", lambda t: dmg.scale_param(t, "R1", "w", 1 + 2e-7), True, True),
    ("R1_w_netgen_inside", lambda t: dmg.scale_param(t, "R1", "w", FIN), False, True),
    ("R1_w_netgen_past", lambda t: dmg.scale_param(t, "R1", "w", FPAST), False, False),
    ("R1_l_netgen_inside_down", lambda t: dmg.scale_param(t, "R1", "l", 1 / FIN), False, True),
    ("R1_l_netgen_past_down", lambda t: dmg.scale_param(t, "R1", "l", 1 / FPAST), False, False),
    ("Q1_le_x1.01", lambda t: dmg.scale_param(t, "Q1", "le", 1.01), False, False),
    ("Q1_we_x1.001", lambda t: dmg.scale_param(t, "Q1", "we", 1.001), False, False),
    ("Q1_nx3", lambda t: dmg.set_nx(t, "Q1", 3), False, False),
    ("Q1_nx1", lambda t: dmg.set_nx(t, "Q1", 1), False, False),
]


def _write(run: Path, name: str, transform) -> tuple[Path, Path]:
    d = run / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    s = d / "probe.spice"
    s.write_text(transform(PROBE_SCH.read_text()))
    return d, s


@pytest.mark.flow
@pytest.mark.parametrize("name, transform, k_pass, n_pass", FAULTS, ids=[f[0] for f in FAULTS])
def test_netgen_fault(probe, name, transform, k_pass, n_pass):
    run, gds, spice, ports = probe
    d, s = _write(run, "netgen_" + name, transform)
    r = lvs_netgen.run(spice, s, "probe", d)
    assert r.match is n_pass, "\n".join(r.details)


@pytest.mark.flow
@pytest.mark.parametrize("name, transform, k_pass, n_pass", FAULTS, ids=[f[0] for f in FAULTS])
def test_klayout_fault(probe, name, transform, k_pass, n_pass):
    run, gds, spice, ports = probe
    d, s = _write(run, "klayout_" + name, transform)
    r = lvs_klayout.run(gds, "probe", s, d, ports=ports)
    assert r.match is k_pass, "\n".join(r.details)


@pytest.mark.flow
def test_klayout_port_order_from_magic_netlist(probe):
    run, gds, spice, ports = probe
    d, s = _write(run, "klayout_order_from_spice", lambda t: dmg.swap_ports(t, "E", "VEE"))
    r = lvs_klayout.run(gds, "probe", s, d, layout_spice=spice)
    assert not r.match
    assert any("Port mismatch 'P3' vs. 'P6'" in x for x in r.details)


@pytest.mark.flow
def test_netgen_kit_setup_alone_misses_wrong_nx(probe, monkeypatch):
    """Why tech/netgen_setup.tcl exists: with the kit's setup alone (layout
    first) a wrong Nx passes. If this starts failing, the kit changed."""
    from etile import kit
    run, gds, spice, ports = probe
    d, s = _write(run, "netgen_kit_setup_nx3", lambda t: dmg.set_nx(t, "Q1", 3))
    sch_n = d / "probe.netgen.spice"
    sch_n.write_text(lvs_netgen.netgen_schematic(s.read_text())[0])
    import subprocess
    rep = d / "kit.report"
    subprocess.run(["netgen", "-batch", "lvs", f"{spice} probe", f"{sch_n} probe",
                    str(kit.kit_file("netgen_setup")), str(rep)], cwd=d, env=kit.env(),
                   capture_output=True, timeout=300, check=True)
    ok, _ = lvs_netgen.read_report(rep)
    assert ok


# The cell schematics name the substrate as a port (SUB, last); the layout
# cannot label it. Both tools must pass the right order and catch SUB moved.
SUBPORT = lambda t: t.replace(".subckt probe C B E RA RB VEE\n", ".subckt probe C B E RA RB VEE SUB\n")
SUBPORT_MOVED = lambda t: t.replace(".subckt probe C B E RA RB VEE\n", ".subckt probe C B E RA RB SUB VEE\n")


@pytest.mark.flow
@pytest.mark.parametrize("name, transform, passes", [
    ("subport", SUBPORT, True), ("subport_moved", SUBPORT_MOVED, False)])
def test_substrate_port(probe, name, transform, passes):
    run, gds, spice, ports = probe
    full = list(ports) + ["SUB"]
    d, s = _write(run, "sub_" + name, transform)
    assert transform(PROBE_SCH.read_text()) != PROBE_SCH.read_text()
    rk = lvs_klayout.run(gds, "probe", s, d, ports=full)
    assert rk.match is passes, "\n".join(rk.details)
    rn = lvs_netgen.run(spice, s, "probe", d, ports=full)
    assert rn.match is passes, "\n".join(rn.details)


# ------------------------------------------------------------------ KLayout crash handling (no tool runs)

def _fake_lvs(monkeypatch, outcomes):
    """Stands in for run_tool: 'crash' writes KLayout's crash line and exits 1;
    'match' writes the matching fixture reports and exits 0."""
    calls = []

    def fake(cmd, cwd, env, timeout, log, what):
        o = outcomes[len(calls)]
        calls.append(o)
        if o == "crash":
            log.write_text("...\nCrash log written to /tmp/x/klayout_crash.log\n")
            return 1
        log.write_text("ok\n")
        gds = Path(next(c for c in cmd if c.startswith("--layout=")).split("=", 1)[1])
        base = gds.name.split(".")[0]
        shutil.copy(case("klayout_match.log.txt"), Path(cwd) / f"{base}.log")
        shutil.copy(case("klayout_match.lvsdb.txt"), Path(cwd) / f"{base}.lvsdb")
        return 0
    monkeypatch.setattr(lvs_klayout, "run_tool", fake)
    return calls


def _probe_top():
    return re.search(r"^\.subckt (\S+)", PROBE_SCH.read_text(), re.M | re.I).group(1)


def test_klayout_crash_is_run_again_and_only_a_verdict_counts(tmp_path, monkeypatch):
    calls = _fake_lvs(monkeypatch, ["crash", "crash", "match"])
    ok, details, db = lvs_klayout._run_deck(tmp_path / "probe.gds", _probe_top(), PROBE_SCH, tmp_path / "d", False)
    assert ok and calls == ["crash", "crash", "match"]
    assert (tmp_path / "d" / "run_lvs.crash1.out").is_file()


def test_klayout_crashing_every_time_is_an_error(tmp_path, monkeypatch):
    from etile import kit
    calls = _fake_lvs(monkeypatch, ["crash"] * kit.CRASH_ATTEMPTS)
    with pytest.raises(ReportError):
        lvs_klayout._run_deck(tmp_path / "probe.gds", _probe_top(), PROBE_SCH, tmp_path / "d", False)
    assert len(calls) == kit.CRASH_ATTEMPTS
