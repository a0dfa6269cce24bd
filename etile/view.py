"""A picture of each built cell and of its abutment arrays (`make view`).

    python -m etile.view [cells...]

For each cell (default: every cell of etile.flow.built_cells()) the run folder
that `make <cell>` leaves, build/main-<cell>/, must hold the cell's GDS
<cell>.gds (top <cell>, with its prBoundary outline). That GDS, and each array
GDS found beside it (<cell>_array.gds, top <cell>_array: the 3x2 abutment
array; <cell>_<other>_abut.gds, top <cell>_<other>_abut: the cell abutting an
earlier cell in both orders), is drawn to build/view/<top>.png by KLayout's
LayoutView in batch (no window), with the kit's layer properties file
(KIT_LYP under the kit's folder), zoomed to the top cell's bounding box, every
hierarchy level shown. <cell>_magic.gds (Magic's raw output, without the
outline) is not drawn. One line is printed per PNG written.

Every cell's GDS is looked for before anything is drawn: a missing one stops
the command with one line naming it (run `make <cell>` first), exit 2.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

from . import EtileError, KitError
from . import kit
from .rundir import write_through

KIT_LYP = "libs.tech/klayout/tech/sg13g2.lyp"   # the kit's KLayout layer properties, under kit.kit_root()
WIDTH_PX = 1600                                  # the picture's width
BACKGROUND = "#000000"
MAX_PX = 4000                                    # neither side longer than this (a tall cell is drawn narrower)


def lyp_path(name: str | None = None) -> Path:
    """The kit's layer properties file; a missing one is a KitError naming the path."""
    p = kit.kit_root(name) / KIT_LYP
    if not p.is_file():
        raise KitError(f"kit layer properties file missing: {p}")
    return p


def image_size(width_um: float, height_um: float, width_px: int = WIDTH_PX, max_px: int = MAX_PX) -> tuple[int, int]:
    """(width, height) in pixels: width_px wide, height from the aspect ratio;
    both scaled down together when a side would exceed max_px."""
    if width_um <= 0 or height_um <= 0:
        raise EtileError(f"nothing to draw: a box of {width_um} x {height_um} um")
    w, h = float(width_px), width_px * height_um / width_um
    scale = min(1.0, max_px / max(w, h))
    return max(1, round(w * scale)), max(1, round(h * scale))


def _lyp_layers(view, cv_index: int) -> int:
    """How many of the loaded layer entries name a layer the layout has."""
    n = 0
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if not lp.has_children() and lp.cellview() == cv_index and lp.layer_index() >= 0:
            n += 1
        it.next()
    return n


def draw(gds: Path, top: str, png: Path, lyp: Path | None = None, width_px: int = WIDTH_PX,
         max_px: int = MAX_PX) -> Path:
    """Draw cell `top` of `gds` to `png` with LayoutView and the layer
    properties `lyp` (default: the kit's, lyp_path()): zoomed to the cell's
    bounding box, all hierarchy levels. The PNG is written through a temporary
    file in its folder and renamed, so a failure leaves no half file. A
    missing or garbled GDS or lyp, a top cell the GDS does not have, or a lyp
    that names none of the layout's layers is an EtileError naming it."""
    import klayout.lay as lay

    gds, png = Path(gds), Path(png)
    lyp = Path(lyp) if lyp is not None else lyp_path()
    if not gds.is_file():
        raise EtileError(f"GDS to draw not found: {gds}")
    if not lyp.is_file():
        raise KitError(f"layer properties file not found: {lyp}")
    view = lay.LayoutView()
    try:
        cvi = view.load_layout(str(gds), False)
    except RuntimeError as e:
        raise EtileError(f"{gds} cannot be read as a layout: {str(e).splitlines()[0]}") from e
    cv = view.cellview(cvi)
    cell = cv.layout().cell(top)
    if cell is None:
        raise EtileError(f"{gds} has no cell {top}")
    cv.cell = cell
    box = cell.dbbox()
    if box.empty():
        raise EtileError(f"{gds}: cell {top} is empty")
    # first into a second view without KLayout's default entries: the file
    # itself must style a layer of this layout (LayoutView takes an empty
    # <layer-properties> without a word). Loading the file twice into one view
    # would add its custom fill patterns twice and draw with the wrong ones.
    probe = lay.LayoutView()
    pcv = probe.load_layout(str(gds), False)
    try:
        probe.load_layer_props(str(lyp), pcv, False)
    except RuntimeError as e:
        raise EtileError(f"layer properties file {lyp} cannot be read: {str(e).splitlines()[0]}") from e
    if _lyp_layers(probe, pcv) == 0:
        raise EtileError(f"layer properties file {lyp} names no layer of {gds}")
    # with default entries, so a layer the file does not name is still drawn
    view.load_layer_props(str(lyp), cvi, True)
    # the kit's file is drawn for a dark background: it styles Substrate.drawing
    # (40/0) and TEXT.drawing (63/0) in white, so the background is set, not left
    # to the view's 'auto'
    view.set_config("background-color", BACKGROUND)
    view.max_hier()
    view.zoom_box(box)
    w, h = image_size(box.width(), box.height(), width_px, max_px)

    def save(tmp):
        view.save_image_with_options(tmp, w, h, 0, 0, 0, box, False)
        if os.path.getsize(tmp) == 0:
            raise EtileError(f"KLayout wrote an empty picture of {top} of {gds}")
    write_through(png, save, suffix=".png")
    return png


def run_folder(cell: str) -> Path:
    """build/main-<cell>/ (under ETILE_BUILD), the folder `make <cell>` leaves; not created here."""
    from .rundir import BUILD
    return BUILD / f"main-{cell}"


def layouts(cell: str) -> list[tuple[Path, str]]:
    """(GDS, top cell) to draw for one cell: its own GDS first, then its arrays
    found in its run folder. A missing cell GDS is an error."""
    run = run_folder(cell)
    own = run / f"{cell}.gds"
    if not own.is_file():
        raise EtileError(f"{own} not found: run `make {cell}` first")
    found = [(own, cell)]
    arr = run / f"{cell}_array.gds"
    if arr.is_file():
        found.append((arr, arr.stem))
    found += [(p, p.stem) for p in sorted(run.glob(f"{cell}_*_abut.gds"))]
    return found


def main(argv=None) -> int:
    import argparse
    from . import flow
    from .rundir import BUILD
    ap = argparse.ArgumentParser(prog="python -m etile.view",
                                 description="draw each built cell and its abutment arrays to build/view/<top>.png")
    ap.add_argument("cells", nargs="*", help="cells to draw (default: every cell)")
    a = ap.parse_args(argv)
    known = flow.built_cells()
    cells = a.cells or known
    for c in cells:
        if c not in known:
            raise EtileError(f"cell {c} has no folder cells/{c}/ with {c}.py")
    todo = [item for c in cells for item in layouts(c)]      # every cell's GDS found before any drawing
    lyp = lyp_path()
    out = BUILD / "view"
    for gds, top in todo:
        png = draw(gds, top, out / f"{top}.png", lyp)
        print(f"wrote {png} ({top} of {gds})")
    return 0


if __name__ == "__main__":
    from .cli import run as cli_run
    raise SystemExit(cli_run(main, sys.argv[1:], "etile.view"))
