"""Our own small LVS probe layout (not a kit cell): one npn13G2 (Nx = 2), one
rppd and one ptap1 from the kit's SG13_dev PCells, pins as text on
Metal1/25 and Metal2/25; and its Magic extraction.

Used by tests/test_lvs.py (flow tests) until the real cells exist. All files
go to a run folder under build/.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from etile import kit

TOP = "probe"
PORTS = ["C", "B", "E", "RA", "RB", "VEE"]          # the layout's port order

GDS_SCRIPT = r'''
import pya
out = OUT; nx = NX
ly = pya.Layout(); ly.technology_name = 'sg13g2'; ly.dbu = 0.001
top = ly.create_cell('probe')
npn = ly.create_cell('npn13G2', 'SG13_dev', {'Nx': nx, 'le': '0.9u', 'we': '0.07u'})
rp = ly.create_cell('rppd', 'SG13_dev', {'w': '0.5u', 'l': '2u'})
pt = ly.create_cell('ptap1', 'SG13_dev', {'w': '0.78u', 'l': '0.78u'})
assert npn and rp and pt, 'SG13_dev PCells not found (KLAYOUT_PATH?)'
top.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(0, 0)))
rx = 5200 + 1850 * (nx - 2) + 1500
top.insert(pya.CellInstArray(rp.cell_index(), pya.Trans(rx, 0)))
px = rx + 2500
top.insert(pya.CellInstArray(pt.cell_index(), pya.Trans(px, 0)))
ex = 1850 * (nx - 1)
def txt(l, s, x, y): top.shapes(ly.layer(l, 25)).insert(pya.Text(s, pya.Trans(x, y)))
txt(8, 'C', ex // 2, 1240)
txt(8, 'B', ex // 2, -1140)
txt(10, 'E', ex // 2, 0)
txt(8, 'RA', rx + 250, -280)
txt(8, 'RB', rx + 250, 2280)
txt(8, 'VEE', px + 390, 390)
o = pya.SaveLayoutOptions(); o.write_context_info = False
ly.write(out, o)
'''

MAGIC_SCRIPT = r'''
foreach c {npn13G2* rppd* rsil* ptap1* ntap1*} { gds flatglob $c }
gds read {GDS}
load probe
# Nx as a gate attribute label on the base region of the first emitter
box 0.195um -0.005um 0.205um 0.005um
label Nx={NX}^ c pbase
set i 0
foreach p {{PORTS}} {
  incr i
  findlabel $p
  port make $i
}
select top cell
extract path .
extract all
ext2spice lvs
ext2spice -o probe.spice
quit -noprompt
'''


def make_gds(run: Path, nx: int = 2) -> Path:
    out = run / "probe.gds"
    script = run / "mkprobe.py"
    script.write_text(f"OUT = {str(out)!r}\nNX = {int(nx)}\n" + GDS_SCRIPT)
    subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=run, env=kit.env(),
                   check=True, timeout=300, capture_output=True)
    assert out.is_file()
    return out


def patched_magic_tech(run: Path) -> Path:
    """A copy of the kit's Magic tech in the run folder with the npn13G2
    emitter contact connected to metal1 and le/we in the right order
    (SG13G2 toolchain notes, section 5). The kit itself is never changed."""
    d = run / "magtech"
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(kit.kit_root() / "libs.tech" / "magic", d)
    tech = d / "ihp-sg13g2.tech"
    t = tech.read_text()
    anchor = "  npn,pbc\tnpn,pbc\n"
    assert anchor in t, "kit Magic tech changed: connect anchor not found"
    tech.write_text(t.replace(anchor, anchor + "  gec\t*m1\n", 1))
    ext = d / "ihp-sg13g2-extract.tech"
    e = ext.read_text()
    old = "npn13g2 npn gec *ndiff space/w error w1=we l1=le"
    assert e.count(old) == 2, "kit Magic extract section changed"
    ext.write_text(e.replace(old, "npn13g2 npn gec *ndiff space/w error w1=le l1=we"))
    return d / "ihp-sg13g2.magicrc"


def extract(run: Path, gds: Path, nx: int = 2, ports=PORTS) -> Path:
    rc = patched_magic_tech(run)
    d = run / "magic"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir()
    s = (MAGIC_SCRIPT.replace("{GDS}", str(gds)).replace("{NX}", str(int(nx)))
         .replace("{PORTS}", " ".join(ports)))
    (d / "ext.tcl").write_text(s)
    with open(d / "magic.out", "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "ext.tcl"], cwd=d,
                       env=kit.env(), stdout=f, stderr=subprocess.STDOUT, timeout=300, check=True)
    sp = d / "probe.spice"
    assert sp.is_file(), f"Magic wrote no netlist (see {d / 'magic.out'})"
    return sp
