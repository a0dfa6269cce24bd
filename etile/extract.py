"""Magic extraction of a cell's GDS: a parasitic netlist for ngspice and an LVS netlist for netgen.

The cell's GDS is read back into Magic (patched tech, run folder magicrc)
with `gds flatglob` on the cell's own sub-cells (every one is named
`<top>__<name>`: etile.devices.unique_name), so the devices are flat in the
top cell and no cell name shadows a model name.
Each npn13G2 gets a label `Nx=<n>^` on its npn region (Magic copies it into
the device line); internal nets named in the plan (net_labels) get plain labels.
  <run>/<top>_pex.spice  ext2spice cthresh 0 (every capacitance), for ngspice
  <run>/<top>_lvs.spice  ext2spice lvs, for netgen
"""
from __future__ import annotations

import re
from pathlib import Path

from . import EtileError
from .devices import SEP
from .netlist import logical_lines
from . import magic
from .rundir import write_atomic


def _um(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".") + "um"


def extract_tcl(gds: Path, plan, ports) -> str:
    top = plan.name
    lines = [f"# {top}: extraction written by etile.extract", f"gds flatglob {top}{SEP}*",
             f"gds read {gds}", f"load {top}", "box 0 0 0 0"]
    for i, name in enumerate([p for p in ports if p in {q.name for q in plan.ports}], 1):
        lines.append(f"port {name} index {i}")
    for x, y, nx in plan.nx_labels:
        lines.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        lines.append(f"label Nx={nx}^ c npn")
    for name, layer, x, y in plan.net_labels:
        lines.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        lines.append(f"label {name} c {layer}")
    lines += [
        "select top cell",
        "extract path ext",
        "extract all",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        f"ext2spice -p ext -o {top}_pex.spice",
        "ext2spice lvs",
        f"ext2spice -p ext -o {top}_lvs.spice",
    ]
    return "\n".join(lines) + "\n"


def extract(gds: Path, plan, run: Path, rc: Path, ports) -> dict:
    run = Path(run).resolve()
    (run / "ext").mkdir(exist_ok=True)
    script = write_atomic(run / f"{plan.name}_extract.tcl", magic.wrap_script(extract_tcl(Path(gds).resolve(), plan, ports)))
    out = magic.run(script, rc, cwd=run)
    res = {"pex": run / f"{plan.name}_pex.spice", "lvs": run / f"{plan.name}_lvs.spice", "log": script.with_suffix(".log")}
    for k in ("pex", "lvs"):
        if not res[k].is_file() or ".subckt" not in res[k].read_text().lower():
            raise EtileError(f"extraction wrote no subcircuit in {res[k]}")
    if "nothing here to extract" in out:
        raise EtileError(f"Magic found nothing to extract in {gds}")
    return res


def _lines(spice: Path) -> list[str]:
    return logical_lines(Path(spice).read_text(), strict=False)


def subckt_ports(spice: Path, top: str) -> list[str]:
    for s in _lines(spice):
        t = s.split()
        if t[0].lower() == ".subckt" and t[1] == top:
            return t[2:]
    raise EtileError(f"{spice} has no .subckt {top}")


MODELS = ("npn13g2", "rsil", "rppd", "ptap1", "ntap1")


def devices_in(spice: Path) -> list[dict]:
    """Extracted devices: {'name', 'type', 'nodes', 'params', 'Nx'} for every device line."""
    devs = []
    for s in _lines(spice):
        t = s.split()
        if t[0][0].upper() not in "XQR" or t[0].startswith("."):
            continue
        params = dict(tok.split("=", 1) for tok in t[1:] if "=" in tok)
        pos = [tok for tok in t[1:] if "=" not in tok]
        model = pos[-1] if pos else ""
        if model.lower() not in MODELS:
            continue
        nx = params.get("Nx", params.get("nx"))
        devs.append({"name": t[0], "type": model.lower(), "nodes": pos[:-1], "params": params,
                     "Nx": int(float(nx)) if nx is not None else None})
    if not devs:
        raise EtileError(f"no devices found in {spice}")
    return devs


def si(value: str) -> float:
    """A SPICE number with suffix ('70n', '0.9u', '1.5e-6') as a float."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not m:
        raise EtileError(f"not a number: {value}")
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suf = m.group(2).lower()
    if suf not in mult:
        raise EtileError(f"unknown suffix in {value}")
    return float(m.group(1)) * mult[suf]
