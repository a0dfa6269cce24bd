"""Read a cell netlist (hand-written schematic, Magic or KLayout extraction)
and write the form ngspice needs with the kit's models.

The schematic is written for the two LVS tools: npn13G2 as a Q line
(C B E S), rsil/rppd as three-node R lines (A B SUB), taps as two-node R
lines.  The kit's ngspice library defines all of these as subcircuits, so
every kit device becomes an X line here.  Magic writes the same devices as
X lines with a lower-case model name (npn13g2) and may add parameters the
kit subcircuit does not declare (a1, p1, w1, l1, ...); those are dropped
and listed, never guessed into something else.  Parasitic capacitors and
plain resistors pass through unchanged.

For a cell's simulations the converter takes the cell's bench
(cells/<cell>/<cell>_bench.py): the bench finds the devices by their
connections (not by their names, which the extraction changes), and the
converter puts 0 V sense sources in series with the terminals the bench
names, so that ngspice can report each device's current.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import EtileError, ReportError, cells_root, spec

# Kit device names (lower case) and their terminal counts in our netlists.
HBT_MODELS = {"npn13g2": "npn13G2"}
RES_MODELS = {"rsil": "rsil", "rppd": "rppd", "rhigh": "rhigh"}
TAP_MODELS = {"ptap1": "ptap1", "ntap1": "ntap1"}

# Parameters with a length unit; Magic may write them unscaled under
# ".option scale".
LENGTH_PARAMS = {"w", "l", "le", "we", "ps"}

_SUFFIX = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


def parse_number(text: str) -> float:
    """A SPICE number with an optional scale suffix and unit ('0.9u', '70n', '1.5meg', '2um')."""
    t = text.strip().strip("'\"")
    m = _NUM.match(t)
    if not m:
        raise ReportError(f"not a SPICE number: {text!r}")
    val = float(m.group(1))
    suf = m.group(2).lower()
    if not suf:
        return val
    for key in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(key):
            return val * _SUFFIX[key]
    # a bare unit such as 'ohm' or 'v' has no scale
    if suf in ("ohm", "v", "s", "h"):
        return val
    raise ReportError(f"unknown SPICE suffix in {text!r}")


def fmt(x: float) -> str:
    return f"{x:.6g}"


@dataclass
class Device:
    name: str            # as written (e.g. Q1, X0, R$3)
    kind: str            # 'npn', 'res', 'tap', 'cap', 'r', 'inst'
    nodes: list[str]
    model: str           # kit name spelled as the kit does, or the value/subckt
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    scale: float | None = None          # from ".option scale=" in the file


def numbered_lines(text: str, strict: bool = True) -> list[tuple[int, str]]:
    """(first physical line number, text) of each SPICE line, with '+'
    continuations joined; blanks, comment lines and inline comments dropped.
    strict: a '+' line with nothing before it is an error (kit model files
    are read with strict=False, where such a line is skipped)."""
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        # inline comments: '$ ' and ';' (ngspice accepts both), and the
        # '**FLOATING' mark Magic puts after a capacitor on a floating net
        s = re.split(r"\s\$\s|;|\s\*\*", s, maxsplit=1)[0].rstrip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                if strict:
                    raise ReportError(f"line {n}: continuation line with nothing to continue: {raw!r}")
                continue
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((n, s))
    return out


def logical_lines(text: str, strict: bool = True) -> list[str]:
    """The text of numbered_lines()."""
    return [s for _, s in numbered_lines(text, strict)]


# Parameters a hand-written schematic must give on each kit device (the KLayout
# deck compares them; see etile/lvs_klayout.py).
SCHEMATIC_PARAMS = {"npn": ("le", "we", "nx"), "res": ("w", "l"), "tap": ("a", "p")}


def check_schematic(path: Path, cell: str, ports: list[str]) -> None:
    """Stop with a message naming the schematic and its line when its .subckt
    or .ends is missing, a device line is incomplete or not a kit device, or
    a port of its .subckt line is not one of the cell's PORTS (or one is
    missing). Every other use of the schematic comes after this check."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"hand-written schematic missing: {path}")
    try:
        lines = numbered_lines(path.read_text(errors="replace"))
    except ReportError as e:
        raise ReportError(f"{path}: {e}") from None
    heads = [(n, t) for n, t in lines if t.lower().startswith(".subckt")]
    mine = [(n, t) for n, t in heads if len(t.split()) > 1 and t.split()[1].lower() == cell.lower()]
    if len(mine) != 1:
        raise ReportError(f"{path}: {len(mine)} '.subckt {cell}' lines (expected one)")
    n0, head = mine[0]
    i0 = lines.index((n0, head))
    end = next((k for k in range(i0 + 1, len(lines)) if lines[k][1].lower().startswith(".ends")), None)
    nxt = next((k for k in range(i0 + 1, len(lines)) if lines[k][1].lower().startswith(".subckt")), None)
    if end is None or (nxt is not None and nxt < end):
        raise ReportError(f"{path}:{n0}: .subckt {cell} has no .ends")
    got = [t for t in head.split()[2:] if "=" not in t]
    unknown = [p for p in got if p not in ports]
    missing = [p for p in ports if p not in got]
    if unknown or missing:
        raise ReportError(f"{path}:{n0}: .subckt {cell} ports {got}: "
                          + (f"unknown {unknown}" if unknown else "")
                          + ("; " if unknown and missing else "")
                          + (f"missing {missing}" if missing else "")
                          + f" (the cell's PORTS are {list(ports)})")
    kit = spec.kit_devices()
    for n, t in lines[i0 + 1:end]:
        if t.startswith("."):
            raise ReportError(f"{path}:{n}: control line inside .subckt {cell}: {t!r}")
        model = _model_token(t)
        if model is not None and model.lower() not in {k.lower() for k in kit}:
            raise ReportError(f"{path}:{n}: model {model} on line {n} is not a device of the kit "
                              f"(the specification's process.devices: {', '.join(kit)})")
        try:
            d = _device(t, f"{path}:{n}")
        except ReportError as e:
            raise ReportError(str(e) if str(e).startswith(f"{path}:{n}") else f"{path}:{n}: {e}") from None
        if d.kind not in SCHEMATIC_PARAMS:
            raise ReportError(f"{path}:{n}: {d.name} is not a kit device line "
                              f"({', '.join(sorted(HBT_MODELS) + sorted(RES_MODELS) + sorted(TAP_MODELS))}): {t!r}")
        lack = [k for k in SCHEMATIC_PARAMS[d.kind] if k not in d.params]
        if lack:
            raise ReportError(f"{path}:{n}: {d.name} ({d.model}) is incomplete: no {', '.join(lack)}: {t!r}")
        for k in SCHEMATIC_PARAMS[d.kind]:
            if k == "nx":
                if not re.fullmatch(r"[1-9][0-9]*", d.params[k]):
                    raise ReportError(f"{path}:{n}: {d.name}: Nx={d.params[k]} is not a whole number")
                continue
            try:
                parse_number(d.params[k])
            except ReportError as e:
                raise ReportError(f"{path}:{n}: {d.name}: {e}") from None


def _model_token(line: str) -> str | None:
    """The model a device line names: the last token before its parameters on
    a Q, X, M, D or R line, unless that token is a value (a plain resistor
    R1 A B 100). None for other lines, and for a line whose tokens do not split."""
    toks = line.split()
    if not toks or toks[0][0].upper() not in "QXMDR":
        return None
    try:
        pos, _ = _split_params(toks[1:])
    except ReportError:
        return None
    if len(pos) < 2:
        return None
    try:
        parse_number(pos[-1])
        return None
    except ReportError:
        return pos[-1]


def _split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    """Positional tokens and name=value pairs ('w = 1u' and 'w=1u' both)."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    pos: list[str] = []
    params: dict[str, str] = {}
    for tok in joined.split():
        if "=" in tok:
            k, v = tok.split("=", 1)
            if not k or not v:
                raise ReportError(f"bad parameter {tok!r}")
            params[k.lower()] = v
        else:
            if params:
                raise ReportError(f"positional token {tok!r} after parameters")
            pos.append(tok)
    return pos, params


TOP = "<top>"


def parse(text: str, source: str = "<netlist>") -> dict[str, Subckt]:
    """Every .subckt in text, by lower-case name; a file of bare device lines
    (no .subckt at all) gives one entry TOP with no ports."""
    subckts: dict[str, Subckt] = {}
    cur: Subckt | None = None
    top = Subckt(TOP, [])
    scale = None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ReportError(f"{source}: .subckt {line.split()[1]} inside .subckt {cur.name}")
            toks = line.split()
            if len(toks) < 2:
                raise ReportError(f"{source}: .subckt line without a name")
            pos, _ = _split_params(toks[2:])
            cur = Subckt(toks[1], pos)
            continue
        if low.startswith(".ends"):
            if cur is None:
                raise ReportError(f"{source}: .ends without .subckt")
            cur.scale = scale
            subckts[cur.name.lower()] = cur
            cur = None
            continue
        if low.startswith(".option") or low.startswith(".options"):
            m = re.search(r"scale\s*=\s*(\S+)", low)
            if m:
                scale = parse_number(m.group(1))
            continue
        if low.startswith(".end") or low.startswith(".global"):
            continue
        if low.startswith("."):
            raise ReportError(f"{source}: control line not understood here: {line!r}")
        if cur is None:
            # Magic's ext2spice without "subcircuit top" writes the top cell's
            # devices bare; they are kept apart under TOP
            top.devices.append(_device(line, source))
            continue
        cur.devices.append(_device(line, source))
    if cur is not None:
        raise ReportError(f"{source}: .subckt {cur.name} has no .ends")
    if top.devices:
        if subckts:
            raise ReportError(f"{source}: device lines both inside and outside .subckt")
        top.scale = scale
        subckts[TOP] = top
    for s in subckts.values():
        if s.scale is None:
            s.scale = scale
    return subckts



def cell_schematic(cell: str, root: Path | None = None) -> tuple[Subckt, Path]:
    """A cell's hand-written schematic cells/<cell>/<cell>.spice (or under
    root) parsed: (its subcircuit `cell`, the file). A missing file or
    subcircuit is an error naming the file."""
    sch = Path(root or cells_root()) / cell / f"{cell}.spice"
    if not sch.is_file():
        raise ReportError(f"hand-written schematic missing: {sch}")
    subs = parse(sch.read_text(), str(sch))
    if cell.lower() not in subs:
        raise ReportError(f"{sch} has no subckt {cell}")
    return subs[cell.lower()], sch

def _device(line: str, source: str) -> Device:
    toks = line.split()
    name = toks[0]
    letter = name[0].upper()
    pos, params = _split_params(toks[1:])
    # find the model: the last positional token
    if letter in "QXR" and pos:
        model_l = pos[-1].lower()
        if model_l in HBT_MODELS:
            nodes = pos[:-1]
            if len(nodes) != 4:
                raise ReportError(f"{source}: {name}: npn13G2 needs 4 nodes (C B E S), got {len(nodes)}")
            return Device(name, "npn", nodes, HBT_MODELS[model_l], params)
        if model_l in RES_MODELS:
            nodes = pos[:-1]
            if len(nodes) != 3:
                raise ReportError(f"{source}: {name}: {model_l} needs 3 nodes (A B SUB), got {len(nodes)}")
            return Device(name, "res", nodes, RES_MODELS[model_l], params)
        if model_l in TAP_MODELS:
            nodes = pos[:-1]
            if len(nodes) != 2:
                raise ReportError(f"{source}: {name}: {model_l} needs 2 nodes, got {len(nodes)}")
            return Device(name, "tap", nodes, TAP_MODELS[model_l], params)
    if letter == "C":
        if len(pos) != 3:
            raise ReportError(f"{source}: capacitor line not understood: {line!r}")
        parse_number(pos[2])
        return Device(name, "cap", pos[:2], pos[2], params)
    if letter == "R":
        if len(pos) != 3:
            raise ReportError(f"{source}: resistor line not understood: {line!r}")
        parse_number(pos[2])
        return Device(name, "r", pos[:2], pos[2], params)
    if letter == "X":
        return Device(name, "inst", pos[:-1], pos[-1], params)
    raise ReportError(f"{source}: device line not understood: {line!r}")


# ---------------------------------------------------------------- kit params

@lru_cache(maxsize=8)
def kit_subckt_params(model_file: str, subckt: str) -> frozenset[str]:
    """The parameter names the kit's .subckt <subckt> declares (its .param lines)."""
    text = Path(model_file).read_text(errors="replace")
    lines = logical_lines(text, strict=False)
    names: set[str] = set()
    inside = False
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt.lower()
            continue
        if inside and low.startswith(".param"):
            body = re.sub(r"\s*=\s*", "=", ln[6:])
            for tok in body.split():
                if "=" in tok:
                    names.add(tok.split("=", 1)[0].lower())
        elif inside and not low.startswith("."):
            # the .param block is over once the first device line comes
            if names:
                break
    if not names:
        raise EtileError(f"kit model file {model_file} declares no parameters for {subckt}")
    return frozenset(names)


def model_files(kit_root: Path) -> dict[str, Path]:
    m = kit_root / "libs.tech" / "ngspice" / "models"
    return {
        "npn13G2": m / "sg13g2_hbt_mod.lib",
        "rsil": m / "resistors_mod.lib",
        "rppd": m / "resistors_mod.lib",
        "rhigh": m / "resistors_mod.lib",
        "ptap1": m / "resistors_mod.lib",
        "ntap1": m / "resistors_mod.lib",
    }


# ------------------------------------------------------------------- roles

SUB_ALIASES = ("sub", "vsubs", "substrate", "sub!")


@dataclass
class Roles:
    """Where a cell's devices and nets are in one netlist (names as written there).

    A cell's bench (cells/<cell>/<cell>_bench.py) finds them by their
    connections, not by their names, which an extraction changes."""
    devices: dict[str, str]    # role (q1, r1, ...) -> device name in the netlist
    nets: dict[str, str]       # internal nets the bench measures (y, nb, ...) -> netlist name
    ports: dict[str, str]      # port key (lower-case port name) -> the netlist's port name
    notes: list[str] = field(default_factory=list)   # wiring that differs from the cell's schematic


def port_map(sub: Subckt, ports: list[str], optional=("sub",)) -> dict[str, str]:
    """Port key (the cell's port name in lower case) -> the netlist's port name.

    `ports` are the cell's ports (its PORTS); the substrate port may be written
    under another name (Magic: VSUBS) or be absent (Magic joins it to VEE)."""
    low = {p.lower(): p for p in sub.ports}
    out: dict[str, str] = {}
    for key in (p.lower() for p in ports):
        for a in (SUB_ALIASES if key == "sub" else (key,)):
            if a in low:
                out[key] = low[a]
                break
    missing = [k for k in (p.lower() for p in ports) if k not in out and k not in optional]
    if missing:
        raise ReportError(f"subckt {sub.name}: ports {missing} not found in {sub.ports}")
    unknown = [p for p in sub.ports if p not in out.values()]
    if unknown:
        raise ReportError(f"subckt {sub.name}: ports {unknown} are not {sub.name} ports {list(ports)}")
    return out


def one(cands: list[Device], what: str, sub: Subckt) -> Device:
    """The one device of cands; none or several is an error naming `what`."""
    if len(cands) != 1:
        raise ReportError(f"subckt {sub.name}: expected one {what}, found {[c.name for c in cands]}")
    return cands[0]


def same(a: str, b: str) -> bool:
    return a.lower() == b.lower()


# --------------------------------------------------------------- converting

_SAFE = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class _Names:
    def __init__(self):
        self.map: dict[str, str] = {}
        self.used: set[str] = set()

    def __call__(self, n: str) -> str:
        key = n.lower()
        if key in self.map:
            return self.map[key]
        if key in ("0", "gnd"):
            new = "0"
        elif _SAFE.match(n):
            new = key
        else:
            new = "n_" + re.sub(r"[^a-z0-9_]", "_", key)
        while new in self.used and new != "0":
            new += "_"
        self.map[key] = new
        self.used.add(new)
        return new


@dataclass
class Converted:
    text: str                  # the ngspice subckt
    name: str                  # its name
    ports: list[str]           # converted port names in order
    port_of: dict[str, str]    # port key (x, out, ...) -> converted port name
    nodes: dict[str, str]      # measurement nodes: <role>_<terminal> and the bench's nets
    sense: dict[str, str]      # current name -> sense source name (inside the subckt)
    dropped: list[str]         # parameters dropped, 'device: name=value'
    notes: list[str] = field(default_factory=list)   # wiring that differs from the cell's schematic
    devices: dict[str, str] = field(default_factory=dict)   # role -> converted instance name


NPN_TERMINALS = {"c": 0, "b": 1, "e": 2}


def _sense_index(d: Device, where: str, pm: dict[str, str], source: str) -> int:
    """Node index of device d named by a sense spec's terminal: c/b/e of an
    npn13G2, or for a resistor 'on:<port>' (the end on that port) or
    'off:<port>' (the end that is not on it)."""
    if d.kind == "npn":
        if where not in NPN_TERMINALS:
            raise EtileError(f"sense terminal {where!r} is not c, b or e")
        return NPN_TERMINALS[where]
    if d.kind == "res" and ":" in where:
        how, port = where.split(":", 1)
        net = pm.get(port)
        on = [i for i in (0, 1) if net is not None and same(d.nodes[i], net)]
        if how == "on":
            if not on:
                raise ReportError(f"{source}: {d.name} has no end on port {port}")
            return on[0]
        if how == "off":
            return 1 if on == [0] else 0
    raise EtileError(f"sense terminal {where!r} not understood for {d.kind} {d.name}")


def convert(path_or_text, cell: str, kit_root: Path, bench=None, ports: list[str] | None = None,
            overrides: dict[str, dict[str, str]] | None = None) -> Converted:
    """The ngspice form of subckt `cell` of the netlist, with sense sources.

    bench: the cell's bench module (etile.sim.load_bench), or None for a plain
    conversion. It gives PORTS (the cell's ports), roles(sub, port_map) and
    SENSE, {current name: (role, terminal, 'in' | 'out')}: a 0 V source in
    series with that terminal, positive for current into the device ('in')
    or out of it ('out').
    overrides: {role: {parameter: value}} set on those devices (a sweep).
    """
    if isinstance(path_or_text, Path):
        text, source = path_or_text.read_text(), str(path_or_text)
    else:
        text, source = str(path_or_text), "<text>"
    subs = parse(text, source)
    notes_in: list[str] = []
    cell_ports = list(ports or (bench.PORTS if bench is not None else []))
    if cell.lower() in subs:
        sub = subs[cell.lower()]
    elif TOP in subs:
        # bare top-cell lines: the ports are the cell's port names found as nets
        top = subs[TOP]
        nets = {n.lower(): n for d in top.devices for n in d.nodes}
        found = []
        for key in (p.lower() for p in cell_ports):
            for a in (SUB_ALIASES if key == "sub" else (key,)):
                if a in nets:
                    found.append(nets[a])
                    break
        sub = Subckt(cell, found, top.devices, top.scale)
        notes_in.append(f"no .subckt line: ports taken by net name {found}")
    else:
        raise ReportError(f"{source}: no .subckt {cell} (found {sorted(subs)})")
    pm = port_map(sub, cell_ports) if bench is not None else {}
    roles = bench.roles(sub, pm) if bench is not None else None
    byrole = {v: k for k, v in roles.devices.items()} if roles is not None else {}
    senses: dict[str, list[tuple[str, str, str]]] = {}
    for key, (role, where, how) in (getattr(bench, "SENSE", {}) if bench is not None else {}).items():
        if roles is None or role not in roles.devices:
            raise EtileError(f"sense {key}: role {role} not found by the bench")
        senses.setdefault(roles.devices[role], []).append((key, where, how))
    overrides = overrides or {}
    for role in overrides:
        if roles is None or role not in roles.devices:
            raise EtileError(f"override of role {role}: not a device role of {cell}")
    files = model_files(kit_root)
    nm = _Names()
    conv_ports = [nm(p) for p in sub.ports]
    lines = [f".subckt {sub.name} {' '.join(conv_ports)}"]
    dropped: list[str] = []
    meas_nodes: dict[str, str] = {}
    sense_src: dict[str, str] = {}
    conv_dev: dict[str, str] = {}
    scale = sub.scale

    def kit_params(d: Device) -> str:
        allowed = kit_subckt_params(str(files[d.model]), d.model)
        out = []
        for k, v in d.params.items():
            if k == "nx":
                k = "Nx"
            if k.lower() not in allowed:
                dropped.append(f"{d.name}: {k}={v}")
                continue
            if k.lower() in LENGTH_PARAMS:
                val = parse_number(v)
                if scale is not None and not re.search(r"[a-zA-Z]", v.strip("'\"")):
                    val *= scale
                if val > 1e-3:
                    raise ReportError(f"{source}: {d.name}: {k}={v} is not a length in metres "
                                      "(unscaled microns without .option scale?)")
                out.append(f"{k}={fmt(val)}")
            elif k.lower() == "nx":
                n = parse_number(v)
                if n != int(n) or n < 1:
                    raise ReportError(f"{source}: {d.name}: Nx={v} is not a whole number")
                out.append(f"Nx={int(n)}")
            else:
                out.append(f"{k}={v}")
        return " ".join(out)

    for d in sub.devices:
        d = Device(d.name, d.kind, list(d.nodes), d.model, dict(d.params))
        role = byrole.get(d.name)
        if role in overrides:
            for k, v in overrides[role].items():
                if k.lower() not in d.params:
                    raise EtileError(f"override {role}.{k}: {d.name} has no parameter {k}")
                d.params[k.lower()] = v
        extra: list[str] = []
        for key, where, how in senses.get(d.name, []):
            i = _sense_index(d, where, pm, source)
            net, inner = nm(d.nodes[i]), nm(f"s_{key}")
            vname = f"vs_{key}"
            sense_src[key] = vname
            extra.append(f"{vname} {net} {inner} 0" if how == "in" else f"{vname} {inner} {net} 0")
            if d.kind == "res":
                meas_nodes[f"{role}_a"], meas_nodes[f"{role}_b"] = net, nm(d.nodes[1 - i])
            d.nodes[i] = f"s_{key}"
        iname = re.sub(r"[^A-Za-z0-9_]", "_", d.name)
        if d.kind in ("npn", "res", "tap"):
            p = kit_params(d)
            lines += extra
            lines.append(f"X{iname} {' '.join(nm(n) for n in d.nodes)} {d.model} {p}".rstrip())
            if role:
                conv_dev[role] = f"X{iname}"
        elif d.kind == "cap":
            lines.append(f"C{iname} {nm(d.nodes[0])} {nm(d.nodes[1])} {d.model}")
        elif d.kind == "r":
            lines.append(f"R{iname} {nm(d.nodes[0])} {nm(d.nodes[1])} {d.model}")
        else:
            raise ReportError(f"{source}: instance {d.name} of {d.model}: hierarchical netlists "
                              "are not supported here (flatten the cell first)")
        if role and d.kind == "npn":
            c, b, e = (nm(n) for n in d.nodes[:3])
            meas_nodes.update({f"{role}_c": c, f"{role}_b": b, f"{role}_e": e})
        elif role and d.kind == "res" and f"{role}_a" not in meas_nodes:
            meas_nodes[f"{role}_a"], meas_nodes[f"{role}_b"] = nm(d.nodes[0]), nm(d.nodes[1])
    lines.append(f".ends {sub.name}")
    if roles is not None:
        for k, n in roles.nets.items():
            meas_nodes[k] = nm(n)
        for k, n in pm.items():
            meas_nodes[k] = nm(n)
    port_of = {k: nm(v) for k, v in pm.items()}
    return Converted("\n".join(lines) + "\n", sub.name, conv_ports, port_of, meas_nodes, sense_src, dropped,
                     notes_in + (list(roles.notes) if roles is not None else []), conv_dev)
