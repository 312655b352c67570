#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py   layout plot of a built GDS
# ------------------------------------------------------------------------------
"""Plot the drawn layers of a GDS top cell to a small PNG.

Needs the KLayout and matplotlib modules:
    plot_layout.py build/layout/ring_vco.gds doc/ring_vco_layout.png
"""
import subprocess
import sys

import klayout.db as kdb
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402
from matplotlib.collections import PolyCollection     # noqa: E402

# SKY130 GDS layer, datatype, colour, alpha; drawn bottom to top
LAYERS = [
    ("nwell", 64, 20, "#b0b0b0", 0.35),
    ("diff",  65, 20, "#2e8b57", 0.8),
    ("tap",   65, 44, "#6b8e23", 0.8),
    ("poly",  66, 20, "#d62728", 0.8),
    ("li",    67, 20, "#9467bd", 0.5),
    ("met1",  68, 20, "#1f77b4", 0.45),
    ("met2",  69, 20, "#ff7f0e", 0.45),
    ("met3",  70, 20, "#17becf", 0.45),
    ("capm",  89, 44, "#8c564b", 0.6),
    ("met4",  71, 20, "#e377c2", 0.35),
]


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def polygons(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    # merged, then cut into trapezoids so that rings keep their holes
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    out = []
    for poly in region.decompose_trapezoids():
        out.append([(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()])
    return out


def main(gds, png):
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    fig, ax = plt.subplots(figsize=(6.4, 6.4), dpi=110)
    for name, layer, datatype, colour, alpha in LAYERS:
        polys = polygons(layout, top, layer, datatype)
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                             alpha=alpha, label=name))
    box = top.dbbox()
    ax.set_xlim(box.left, box.right)
    ax.set_ylim(box.bottom, box.top)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{top.name}, {box.width():.1f} x {box.height():.1f} um", fontsize=10)
    ax.legend(loc="upper right", fontsize=6, ncol=2, framealpha=0.8)
    fig.text(0.01, 0.005, f"layout/plot_layout.py from {gds}, commit {commit()}", fontsize=6)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
