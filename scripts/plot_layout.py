import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, colour, opacity, drawn as an outline
LAYERS = [
    ("nwell", 64, 20, "#c8c8a0", 0.35, False),
    ("lvtn", 125, 44, "#806020", 0.9, True),
    ("diff", 65, 20, "#40a040", 0.7, False),
    ("tap", 65, 44, "#208080", 0.7, False),
    ("poly", 66, 20, "#d03030", 0.6, False),
    ("li1", 67, 20, "#7050c0", 0.45, False),
    ("met1", 68, 20, "#3070e0", 0.4, False),
    ("met2", 69, 20, "#e08020", 0.45, False),
    ("met3", 70, 20, "#a02080", 0.35, False),
    ("capm", 89, 44, "#202020", 0.9, True),
    ("met4", 71, 20, "#20a0a0", 0.2, False),
    ("boundary", 235, 4, "#000000", 1.0, True),
]

# text layers whose labels are printed
LABELS = [(68, 5), (69, 5), (71, 5)]


def main():
    parser = argparse.ArgumentParser(description="Draw the main layers of a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    box = cell.dbbox()
    scale = 12.0 / max(box.width(), box.height())
    figure, axes = plt.subplots(figsize=(box.width() * scale + 1.6, box.height() * scale + 0.6))

    handles = []
    for name, layer, datatype, colour, alpha, outline in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        if not polygons:
            continue
        if outline:
            collection = PolyCollection(polygons, facecolors="none", edgecolors=colour, linewidths=0.8)
        else:
            collection = PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha)
        axes.add_collection(collection)
        handles.append(plt.Rectangle((0, 0), 1, 1, facecolor=colour if not outline else "none",
                                     edgecolor=colour, alpha=alpha, label=name))

    for layer, datatype in LABELS:
        labels = layout.find_layer(layer, datatype)
        if labels is None:
            continue
        for shape in cell.begin_shapes_rec(labels):
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                axes.annotate(text.string, (text.x * layout.dbu, text.y * layout.dbu), fontsize=6,
                              color="black", ha="center", va="center", weight="bold")

    axes.set_xlim(box.left - 0.5, box.right + 0.5)
    axes.set_ylim(box.bottom - 0.5, box.top + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {box.width():.1f} um x {box.height():.1f} um", fontsize=9)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.png, dpi=args.dpi)


if __name__ == "__main__":
    main()
