"""Device GDS from the kit's SG13_dev PCells, one file per distinct device.

A KLayout Python script is written into the run folder and run with
`klayout -zz -r`. Each distinct device (PCell name plus parameters) becomes
a wrapper cell holding one PCell instance at the origin, written to
<run>/devices/<key>.gds (one Layout for all, so the PCell variant cells have
distinct names across files).

Every cell of those files is then renamed `<owner>__<name>`, owner being the
library cell the devices are for (unique_name()): KLayout names PCell
variants alike in every layout (`npn13G2`, `rppd$1`, ...), so the same name
would mean different devices in different library cells, and a merge of
their GDS (a routed block, an abutment array) would overlay them into one
cell without a warning. The files are then read back with the klayout
Python module for bounding boxes and terminal shapes.
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import EtileError
from . import kit
from .rundir import write_atomic

# Terminal shapes: pin layers of the PCells (Metal1.pin, Metal2.pin) and the
# TEXT layer whose labels (C, B, E) name the npn13G2 terminals.
PIN_LAYERS = {(8, 2): "metal1", (10, 2): "metal2"}
TEXT_LAYER = (63, 0)
EMWIND = (33, 0)


@dataclass(frozen=True)
class Device:
    """One distinct PCell variant: SG13_dev PCell name and its parameters (strings with units)."""
    pcell: str
    params: tuple  # ((name, value), ...) sorted

    @classmethod
    def of(cls, pcell: str, **params) -> "Device":
        return cls(pcell, tuple(sorted((k, str(v) if not isinstance(v, int) else v) for k, v in params.items())))

    @property
    def key(self) -> str:
        s = "_".join([self.pcell] + [f"{k}{v}" for k, v in self.params])
        return "dev_" + re.sub(r"[^A-Za-z0-9_]", "p", s)

    def param(self, name: str):
        return dict(self.params)[name]


SEP = "__"      # between the owning library cell's name and a sub-cell's own name


def unique_name(owner: str, name: str) -> str:
    """A sub-cell's name in the GDS of library cell `owner`: `<owner>__<name>`,
    with every character other than letters, digits and '_' made '_' (KLayout's
    'npn13G2$1' becomes 'npn13G2_1'; no '$' reaches a Magic Tcl script)."""
    if not owner or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", owner) or SEP in owner:
        raise EtileError(f"library cell name {owner!r} cannot prefix its sub-cells' names")
    return owner + SEP + re.sub(r"[^A-Za-z0-9_]", "_", name)


@dataclass
class DeviceGds:
    """A device's GDS and the geometry read back from it (um, device origin at 0,0)."""
    device: Device
    gds: Path
    cell: str                      # wrapper cell name (unique_name(owner, device.key))
    pcell_cell: str                # PCell variant cell name inside the wrapper (also unique_name'd)
    bbox: tuple                    # (x1, y1, x2, y2)
    pins: dict = field(default_factory=dict)   # terminal -> (magic layer, (x1, y1, x2, y2))
    emitters: list = field(default_factory=list)  # EmWind boxes (npn13G2)
    value: str = ""                # PCell's own value text, e.g. 'r=29.8' for resistors

    @property
    def width(self) -> float:
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self) -> float:
        return self.bbox[3] - self.bbox[1]


SCRIPT = r'''# Written by etile.devices: SG13_dev PCells, one GDS per distinct device.
import json
import pya

SPEC = json.loads(open({spec!r}).read())
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
out = {{}}
for d in SPEC:
    wrapper = ly.create_cell(d["key"])
    pc = ly.create_cell(d["pcell"], "SG13_dev", d["params"])
    if pc is None:
        raise RuntimeError("SG13_dev PCell %s not created (KLAYOUT_PATH?)" % d["pcell"])
    wrapper.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
    opt = pya.SaveLayoutOptions()
    opt.write_context_info = False
    opt.select_cell(wrapper.cell_index())
    ly.write(d["gds"], opt)
    out[d["key"]] = pc.name
open({result!r}, "w").write(json.dumps(out))
'''


def _pcell_params(dev: Device) -> dict:
    return {k: v for k, v in dev.params}


def rename_cells(gds: Path, owner: str) -> dict[str, str]:
    """Rename every cell of gds to unique_name(owner, name), in place (through a
    temporary file); returns {old name: new name}. Two names that become one
    are an error."""
    ly = kdb.Layout()
    ly.read(str(gds))
    names = {c.name: unique_name(owner, c.name) for c in ly.each_cell()}
    if len(set(names.values())) != len(names):
        raise EtileError(f"{gds}: cell names {sorted(names)} do not stay distinct when made unique to {owner}")
    for c in list(ly.each_cell()):
        c.name = names[c.name]
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    tmp = Path(gds).with_name("." + Path(gds).name + ".tmp")
    ly.write(str(tmp), opt)
    tmp.replace(gds)
    return names


def generate(devices, run: Path, owner: str) -> dict[str, DeviceGds]:
    """Write one GDS per distinct device into run/devices, every cell in them
    named unique_name(owner, ...); return them by device key."""
    unique_name(owner, "x")          # a bad owner name stops before KLayout runs
    distinct = sorted(set(devices), key=lambda d: d.key)
    folder = Path(run).resolve() / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    spec = [dict(key=d.key, pcell=d.pcell, params=_pcell_params(d), gds=str(folder / f"{d.key}.gds"))
            for d in distinct]
    spec_file = write_atomic(folder / "devices.json", json.dumps(spec, indent=1))
    result = folder / "devices_out.json"
    if result.exists():
        result.unlink()
    script = write_atomic(folder / "make_devices.py", SCRIPT.format(spec=str(spec_file), result=str(result)))
    kit.require_tools(("klayout",))
    r = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=folder, env=kit.env(),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    (folder / "make_devices.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not result.is_file():
        raise EtileError(f"klayout device script failed (exit {r.returncode}):\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    names = json.loads(result.read_text())
    out = {}
    for d, s in zip(distinct, spec):
        gds = Path(s["gds"])
        if not gds.is_file() or gds.stat().st_size < 200:
            raise EtileError(f"device GDS missing or empty: {gds}")
        renamed = rename_cells(gds, owner)
        out[d.key] = read_back(d, gds, renamed[d.key], renamed[names[d.key]])
    return out


def read_back(dev: Device, gds: Path, cell: str, pcell_cell: str) -> DeviceGds:
    """Bounding box, terminal shapes and value text of a device GDS whose
    wrapper cell is `cell`."""
    if not gds.is_file() or gds.stat().st_size < 200:
        raise EtileError(f"device GDS missing or empty: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None or top.bbox().empty():
        raise EtileError(f"device GDS {gds} has no cell {cell} with shapes")
    um = ly.dbu

    def box(b):
        return (round(b.left * um, 4), round(b.bottom * um, 4), round(b.right * um, 4), round(b.top * um, 4))

    pin_shapes = []
    for (ln, dt), mlayer in PIN_LAYERS.items():
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        for poly in kdb.Region(top.begin_shapes_rec(li)).merged().each():
            pin_shapes.append((mlayer, poly.bbox()))
    labels, value = [], ""
    li = ly.find_layer(*TEXT_LAYER)
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.append((t.string, kdb.Point(t.x, t.y)))
                if t.string.startswith(dev.pcell + " r="):
                    value = t.string.split(" ", 1)[1]
            it.next()
    pins: dict = {}
    if dev.pcell.startswith("npn"):
        for name in ("C", "B", "E"):
            hits = [(ml, b) for txt, p in labels if txt == name for ml, b in pin_shapes if b.contains(p)]
            if len(hits) != 1:
                raise EtileError(f"{gds}: terminal {name} of {dev.pcell} not found on a pin shape")
            pins[name] = (hits[0][0], box(hits[0][1]))
    elif dev.pcell in ("rsil", "rppd", "rhigh"):
        ends = sorted((b for ml, b in pin_shapes if ml == "metal1"), key=lambda b: b.bottom)
        if len(ends) != 2:
            raise EtileError(f"{gds}: {dev.pcell} has {len(ends)} Metal1 pin shapes, expected 2")
        pins["A"], pins["B"] = ("metal1", box(ends[0])), ("metal1", box(ends[1]))
    else:
        if len(pin_shapes) != 1:
            raise EtileError(f"{gds}: {dev.pcell} has {len(pin_shapes)} pin shapes, expected 1")
        pins["T"] = (pin_shapes[0][0], box(pin_shapes[0][1]))
    emitters = []
    li = ly.find_layer(*EMWIND)
    if li is not None:
        emitters = [box(p.bbox()) for p in kdb.Region(top.begin_shapes_rec(li)).merged().each()]
    return DeviceGds(dev, gds, cell, pcell_cell, box(top.bbox()), pins, sorted(emitters), value)
