# ibf_ota layout picture
# The picture is generated from the GDS that layout/ibf_ota.py writes; it is never drawn by hand.

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# Layers drawn, bottom up: (layer, datatype), name, colour, opacity
LAYERS = [((64, 20), "nwell", "#d8c8a0", 0.5),
          ((65, 20), "diff", "#3fa34d", 0.8),
          ((65, 44), "tap", "#8fd18f", 0.8),
          ((66, 20), "poly", "#d43d3d", 0.55),
          ((67, 20), "li", "#7a4fbf", 0.35),
          ((68, 20), "met1", "#3a6fd8", 0.35),
          ((69, 20), "met2", "#e08a1e", 0.45)]


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    lib = gdstk.read_gds(args.gds)
    top = lib.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    # Size the figure to the cell, 6.2 in wide
    fig, ax = plt.subplots(figsize=(6.2, 1.2 + 5.4 * (y1 - y0) / (x1 - x0)), dpi=110)
    # Collect the polygons of each layer drawn
    handles = []
    for (layer, dt), name, colour, alpha in LAYERS:
        polys = [p.points for p in top.get_polygons(layer=layer, datatype=dt)]
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
        print(f"plot: {name}, {len(polys)} shapes")
    # Name the ports where they are labelled
    for label in top.get_labels():
        if label.text in ("inp", "inn", "out", "vbp", "vbn", "vdd", "vss"):
            ax.annotate(label.text, label.origin, fontsize=7, weight="bold", ha="center", va="center",
                        bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none", alpha=0.8))
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{top.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, from {args.gds}", fontsize=9)
    fig.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.output)
    print(f"wrote {args.output} ({Path(args.output).stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    main()
