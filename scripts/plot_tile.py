#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tile.py  picture of the drawn bitcell tile
# ----------------------------------------------------------------------------

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "sram_tile.gds"
PICTURE = ROOT / "doc" / "sram_tile.png"

#  layer      name       colour     alpha
LAYERS = [
    ((31, 0), "NWell",   "#c8b400", 0.20),
    ((14, 0), "pSD",     "#d08020", 0.15),
    ((1, 0),  "Activ",   "#20a020", 0.55),
    ((5, 0),  "GatPoly", "#d02020", 0.55),
    ((6, 0),  "Cont",    "#000000", 0.90),
    ((8, 0),  "Metal1",  "#2040d0", 0.30),
    ((19, 0), "Via1",    "#600060", 0.90),
    ((10, 0), "Metal2",  "#a040c0", 0.25),
]


def main() -> int:
    if not GDS.exists():
        print(f"{GDS.relative_to(ROOT)} is missing; run scripts/draw_tile.py first", file=sys.stderr)
        return 1
    tile = {cell.name: cell for cell in gdstk.read_gds(GDS).cells}["sram_tile"]
    polygons = tile.get_polygons()

    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        collection = PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name)
        axes.add_collection(collection)
        handles.append(collection)
    for label in tile.labels:
        if label.layer in (8, 10):
            axes.text(*label.origin, label.text, fontsize=5, ha="center", va="center")

    (x0, y0), (x1, y1) = tile.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"sram_tile, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()

    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PICTURE, dpi=110)
    print(f"wrote {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
