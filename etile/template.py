"""The tile template: column width read from the kit's IO LEF, row numbers chosen here.

The column width is never typed: it is the SIZE of the pad macro named in
specification section process.io_pad_cell, read from process.io_lef at
build time. The other numbers are the project's choices, stated in the README.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import KitError
from . import kit, spec


def pad_size(lef: Path | None = None, macro: str | None = None, kit_name: str | None = None) -> tuple[float, float]:
    """(width, height) in um of `macro` in the IO LEF; a LEF without it is an error."""
    lef = Path(lef) if lef else kit.kit_file("io_lef", kit_name)
    macro = macro or spec.load()["process"]["io_pad_cell"]
    if not lef.is_file():
        raise KitError(f"IO LEF not found: {lef}")
    text = lef.read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                  text, re.M | re.S)
    if not m:
        raise KitError(f"IO LEF {lef} has no MACRO {macro}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise KitError(f"MACRO {macro} in {lef} has no SIZE line")
    return float(s.group(1)), float(s.group(2))


def column_width(**kw) -> float:
    return pad_size(**kw)[0]


def fits_column(cell_width: float, column: float) -> bool:
    """A cell fits a tile column when it is no wider than the column."""
    if not (cell_width > 0 and column > 0):
        raise KitError(f"cell width {cell_width} or column width {column} is not positive")
    return cell_width <= column + 1e-9


@dataclass(frozen=True)
class Template:
    """Row template numbers (um). Chosen by the project; see README 'Template'."""
    site_w: float = 0.48          # Metal2/Metal4 track pitch
    row_h: float = 20.16          # 42 x 0.48 = 48 x 0.42: on both track pitches
    grid: float = 0.005           # manufacturing grid
    pin_w: float = 0.30           # a signal pin's Metal2 stripe, centred on a Metal2 track
    pin_edge: float = 1.5         # a signal pin's stripe keeps this far from the row edges
    pair_tracks: int = 3          # a differential pair's two stripes: this many tracks apart
    tie_pitch: float = 20.0       # ptap1 ties' centres along a VEE rail at most this far apart,
                                  # a row's end ties at most half of it from its ends (etile.ties)


TEMPLATE = Template()

# The template's rails and tracks, as etile.cell.Plan.rails() and Plan.bias()
# draw them (see the README, "Template"), with the LEF USE of each: VEE is the
# 0 V rail; VCC, VT and the bias track VB are supplies above it (VB and VT are
# secondary supplies of the block, joined by its PDN stripes).
RAILS = {"VCC": "POWER", "VT": "POWER", "VB": "POWER", "VEE": "GROUND"}
