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

For the fpd_ef simulations the converter also finds the five devices by
their connections (not by their names, which the extraction changes) and
puts 0 V sense sources in series with chosen terminals, so that ngspice can
report each device's current.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import EtileError, ReportError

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


def logical_lines(text: str, strict: bool = True) -> list[str]:
    """SPICE lines with '+' continuations joined; blanks, comment lines and inline
    comments dropped. strict: a '+' line with nothing before it is an error
    (kit model files are read with strict=False, where such a line is skipped)."""
    out: list[str] = []
    for raw in text.splitlines():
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
                    raise ReportError(f"continuation line with nothing to continue: {raw!r}")
                continue
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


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


# ------------------------------------------------------------- fpd_ef roles

PORT_ALIASES = {
    "x": ("x",), "out": ("out",), "vcc": ("vcc",), "vt": ("vt",), "vee": ("vee",),
    "sub": ("sub", "vsubs", "substrate", "sub!"),
}


@dataclass
class Roles:
    """Where the fpd_ef devices and nets are in one netlist (names as written there)."""
    q1: str
    q2: str
    d1: str
    r1: str
    r2: str
    y: str
    nb: str
    ports: dict[str, str]      # our port name -> the netlist's port name
    notes: list[str] = field(default_factory=list)


def port_map(sub: Subckt, needed=("x", "out", "vcc", "vt", "vee")) -> dict[str, str]:
    low = {p.lower(): p for p in sub.ports}
    out: dict[str, str] = {}
    for key, aliases in PORT_ALIASES.items():
        for a in aliases:
            if a in low:
                out[key] = low[a]
                break
    missing = [k for k in needed if k not in out]
    if missing:
        raise ReportError(f"subckt {sub.name}: ports {missing} not found in {sub.ports}")
    unknown = [p for p in sub.ports if p not in out.values()]
    if unknown:
        raise ReportError(f"subckt {sub.name}: ports {unknown} are not fpd_ef ports")
    return out


def fpd_roles(sub: Subckt) -> Roles:
    """Find Q1, Q2, D1, R1, R2 by their connections to the ports.

    Q1: the npn whose base is port X.  Q2: the other npn whose emitter is
    port VT.  D1: the npn with base tied to collector.  R1: the kit resistor
    with an end on VCC.  R2: the kit resistor with an end on VT.  Each must
    be exactly one.  Y is Q1's collector and NB Q2's base; the rest of the
    wiring (D1 from Y to NB, R1 to Y, R2 to NB) is LVS's to prove: where it
    differs (an extracted wire resistor, a planted fault) it is listed in
    Roles.notes, and the measures use each device's own terminals.
    """
    pm = port_map(sub)
    eq = lambda a, b: a.lower() == b.lower()  # noqa: E731
    npns = [d for d in sub.devices if d.kind == "npn"]
    ress = [d for d in sub.devices if d.kind == "res"]

    def one(cands, what):
        if len(cands) != 1:
            raise ReportError(f"subckt {sub.name}: expected one {what}, found {[c.name for c in cands]}")
        return cands[0]

    q1 = one([d for d in npns if eq(d.nodes[1], pm["x"])], "npn with base X (Q1)")
    d1 = one([d for d in npns if d is not q1 and eq(d.nodes[0], d.nodes[1])],
             "diode-connected npn (D1)")
    q2 = one([d for d in npns if d not in (q1, d1) and eq(d.nodes[2], pm["vt"])],
             "npn with emitter VT (Q2)")
    r1 = one([d for d in ress if any(eq(n, pm["vcc"]) for n in d.nodes[:2])], "resistor on VCC (R1)")
    r2 = one([d for d in ress if d is not r1 and any(eq(n, pm["vt"]) for n in d.nodes[:2])],
             "resistor on VT (R2)")
    y, nb = q1.nodes[0], q2.nodes[1]
    notes = []
    if not eq(q1.nodes[2], pm["out"]):
        notes.append(f"Q1 emitter on {q1.nodes[2]}, not OUT")
    if not eq(q2.nodes[0], pm["out"]):
        notes.append(f"Q2 collector on {q2.nodes[0]}, not OUT")
    if not (eq(d1.nodes[0], y) and eq(d1.nodes[2], nb)):
        notes.append(f"D1 from {d1.nodes[0]} to {d1.nodes[2]}, not Y={y} to NB={nb}")
    if not any(eq(n, y) for n in r1.nodes[:2]):
        notes.append(f"R1 {r1.nodes[:2]} does not end on Y={y}")
    if not any(eq(n, nb) for n in r2.nodes[:2]):
        notes.append(f"R2 {r2.nodes[:2]} does not end on NB={nb}")
    return Roles(q1.name, q2.name, d1.name, r1.name, r2.name, y, nb, pm, notes)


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
    port_of: dict[str, str]    # our port key (x, out, ...) -> converted port name
    nodes: dict[str, str]      # measurement nodes: y, nb, and each device terminal
    sense: dict[str, str]      # current name -> sense source name (inside the subckt)
    dropped: list[str]         # parameters dropped, 'device: name=value'
    notes: list[str] = field(default_factory=list)   # wiring that differs from fpd_ef's


def convert(path_or_text, cell: str, kit_root: Path, sense=True) -> Converted:
    """The ngspice form of subckt `cell` of the netlist, with sense sources.

    Sense sources (0 V, in series, positive current into the device):
      i_c_q1, i_c_q2 : collectors of Q1 and Q2 (i_c_q2 is I_EF)
      i_d1           : D1's emitter (cathode) current, leaving the diode
      i_r1, i_r2     : current from VCC into R1, from NB into R2
    """
    if isinstance(path_or_text, Path):
        text, source = path_or_text.read_text(), str(path_or_text)
    else:
        text, source = str(path_or_text), "<text>"
    subs = parse(text, source)
    notes_in: list[str] = []
    if cell.lower() in subs:
        sub = subs[cell.lower()]
    elif TOP in subs:
        # bare top-cell lines: the ports are the fpd_ef port names found as nets
        top = subs[TOP]
        nets = {n.lower(): n for d in top.devices for n in d.nodes}
        ports = []
        for key in PORT_ALIASES:
            for a in PORT_ALIASES[key]:
                if a in nets:
                    ports.append(nets[a])
                    break
        sub = Subckt(cell, ports, top.devices, top.scale)
        notes_in.append(f"no .subckt line: ports taken by net name {ports}")
    else:
        raise ReportError(f"{source}: no .subckt {cell} (found {sorted(subs)})")
    roles = fpd_roles(sub) if sense else None
    files = model_files(kit_root)
    nm = _Names()
    ports = [nm(p) for p in sub.ports]
    pm = port_map(sub) if sense else {}
    lines = [f".subckt {sub.name} {' '.join(ports)}"]
    dropped: list[str] = []
    meas_nodes: dict[str, str] = {}
    sense_src: dict[str, str] = {}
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

    def sensed(dev: Device, idx: int, key: str) -> list[str]:
        """Put a sense source between net nodes[idx] and a new device-side node."""
        net = nm(dev.nodes[idx])
        inner = nm(f"s_{key}")
        vname = f"vs_{key}"
        sense_src[key] = vname
        dev.nodes = list(dev.nodes)
        dev.nodes[idx] = f"s_{key}"
        return [f"{vname} {net} {inner} 0"]

    for d in sub.devices:
        d = Device(d.name, d.kind, list(d.nodes), d.model, dict(d.params))
        extra: list[str] = []
        if roles is not None:
            if d.name == roles.q1:
                extra = sensed(d, 0, "i_c_q1")
            elif d.name == roles.q2:
                extra = sensed(d, 0, "i_c_q2")
            elif d.name == roles.d1:
                # current leaving D1's emitter into NB: source from inner to net
                net = nm(d.nodes[2])
                d.nodes[2] = "s_i_d1"
                sense_src["i_d1"] = "vs_i_d1"
                extra = [f"vs_i_d1 {nm('s_i_d1')} {net} 0"]
            elif d.name == roles.r1:
                i = 0 if d.nodes[0].lower() == pm["vcc"].lower() else 1
                meas_nodes["r1_a"], meas_nodes["r1_b"] = nm(d.nodes[i]), nm(d.nodes[1 - i])
                extra = sensed(d, i, "i_r1")
            elif d.name == roles.r2:
                i = 1 if d.nodes[0].lower() == pm["vt"].lower() else 0
                meas_nodes["r2_a"], meas_nodes["r2_b"] = nm(d.nodes[i]), nm(d.nodes[1 - i])
                extra = sensed(d, i, "i_r2")
        iname = re.sub(r"[^A-Za-z0-9_]", "_", d.name)
        if d.kind in ("npn", "res", "tap"):
            p = kit_params(d)
            lines += extra
            lines.append(f"X{iname} {' '.join(nm(n) for n in d.nodes)} {d.model} {p}".rstrip())
        elif d.kind == "cap":
            lines.append(f"C{iname} {nm(d.nodes[0])} {nm(d.nodes[1])} {d.model}")
        elif d.kind == "r":
            lines.append(f"R{iname} {nm(d.nodes[0])} {nm(d.nodes[1])} {d.model}")
        else:
            raise ReportError(f"{source}: instance {d.name} of {d.model}: hierarchical netlists "
                              "are not supported here (flatten the cell first)")
        if roles is not None:
            for role, key in ((roles.q1, "q1"), (roles.q2, "q2"), (roles.d1, "d1")):
                if d.name == role:
                    c, b, e = (nm(n) for n in d.nodes[:3])
                    meas_nodes.update({f"{key}_c": c, f"{key}_b": b, f"{key}_e": e})
    lines.append(f".ends {sub.name}")
    if roles is not None:
        meas_nodes["y"] = nm(roles.y)
        meas_nodes["nb"] = nm(roles.nb)
        meas_nodes["vcc"] = nm(pm["vcc"])
        meas_nodes["vt"] = nm(pm["vt"])
        meas_nodes["out"] = nm(pm["out"])
    port_of = {k: nm(v) for k, v in pm.items()}
    return Converted("\n".join(lines) + "\n", sub.name, ports, port_of, meas_nodes, sense_src, dropped,
                     notes_in + (list(roles.notes) if roles is not None else []))
