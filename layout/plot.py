#!/usr/bin/env python3
"""juradm layout pictures"""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Layers drawn, bottom to top: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#c8e6c9", 0.5),   # NWell
    ((1, 0), "#66bb6a", 0.6),    # Activ
    ((5, 0), "#e53935", 0.7),    # GatPoly
    ((128, 0), "#d81b60", 0.5),  # PolyRes
    ((8, 0), "#1e88e5", 0.45),   # Metal1
    ((10, 0), "#8e24aa", 0.45),  # Metal2
    ((30, 0), "#fb8c00", 0.45),  # Metal3
    ((50, 0), "#00897b", 0.55),  # Metal4
    ((67, 0), "#6d4c41", 0.35),  # Metal5
    ((36, 0), "#fdd835", 0.35),  # MIM
    ((126, 0), "#546e7a", 0.35), # TopMetal1
]


def plot(gds, png):
    top = gdstk.read_gds(str(gds)).top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=110)

    # Draw each layer as one collection
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = [p.points for p in top.polygons if (p.layer, p.datatype) == (layer, datatype)]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))

    # Port labels
    for label in [label for label in top.labels if label.texttype == 25]:
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"plot: {gds} -> {png} ({png.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="PNG picture of drawn juradm blocks")
    parser.add_argument("cells", nargs="*", default=["juradm_rc", "juradm_ota", "juradm_cmp"])
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    for cell in arguments.cells:
        plot(Path(arguments.gds) / f"{cell}.gds", Path(arguments.out) / f"layout_{cell}.png")


if __name__ == "__main__":
    main()
