"""The command lines' error handling: an error caused by input or set-up (a
missing tool, kit file, cell or specification, a garbled schematic, netlist
or report: etile.EtileError and its kinds) prints one line naming what is
wrong and where, and exits 2. Any other exception is an internal bug and
keeps its traceback."""
from __future__ import annotations

import sys

from . import EtileError


def run(main, argv=None, prog: str = "etile") -> int:
    try:
        return main(argv)
    except EtileError as e:
        text = str(e).strip()
        print(f"{prog}: {text.splitlines()[0] if text else type(e).__name__}", file=sys.stderr)
        return 2
