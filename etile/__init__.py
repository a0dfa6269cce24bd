"""etile-serdes: ECL/CML leaf cells for IHP SG13G2 and their sign-off flow.

One module per flow step (spec, kit, template, devices, magic, drc,
lvs_klayout, lvs_netgen, extract, sim, lef, unmet); one source file per cell
under cells/<name>/.
"""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


def cells_root() -> Path:
    """The folder of the cell folders: cells/ of the repository, or ETILE_CELLS
    (tests point it at a copy to feed the flow a garbled cell)."""
    return Path(os.environ.get("ETILE_CELLS") or REPO / "cells")


class EtileError(RuntimeError):
    """A flow step could not run or its input was bad; the message names it."""


class KitError(EtileError):
    """A kit, kit file or kit tool is missing or is not the one named."""


class ReportError(EtileError):
    """A tool's report is missing, truncated or has a line we do not parse."""
