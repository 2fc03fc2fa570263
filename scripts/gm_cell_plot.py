"""Plot of the drawn gm_cell from build/gds/gm_cell.gds; this script generated doc/gm_cell_layout.png."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order and colours, bottom layer first
STYLE = [
    ((64, 20), "#d9d2b0", 1.0),   # nwell
    ((65, 20), "#3a9d3a", 1.0),   # diff
    ((65, 44), "#8fbf3f", 1.0),   # tap
    ((66, 20), "#d43f3f", 0.8),   # poly
    ((86, 20), "#a05cc0", 0.3),   # rpm
    ((67, 20), "#7f7fff", 0.5),   # li1
    ((68, 20), "#3f5fbf", 0.45),  # met1
    ((69, 20), "#d08a2a", 0.45),  # met2
    ((70, 20), "#2aa8a8", 0.45),  # met3
    ((89, 44), "#606060", 0.5),   # capm
    ((71, 20), "#b0b030", 0.35),  # met4
]


def main(gds, png):
    library = gdstk.read_gds(str(gds))
    cell = next(c for c in library.top_level() if c.name == "gm_cell")
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(6.0, 7.5), dpi=110)
    for key, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"gm_cell, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_cell.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/gm_cell_layout.png")
    main(gds, png)
