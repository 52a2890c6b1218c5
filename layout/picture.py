"""A drawn block's picture: its cells side by side, layers in colour, ports named beside them."""
import math

# layer: (name, colour, alpha), drawn in this order (lowest first)
LAYERS = {
    (31, 0): ("NWell", "#d8d8b0", 0.35),
    (1, 0): ("Activ", "#2e9e3a", 0.55),
    (5, 0): ("GatPoly", "#d62728", 0.65),
    (8, 0): ("Metal1", "#1f5fbf", 0.45),
    (10, 0): ("Metal2", "#e07b00", 0.40),
    (30, 0): ("Metal3", "#8c3fbf", 0.40),
    (50, 0): ("Metal4", "#00a0a0", 0.45),
    (67, 0): ("Metal5", "#7a7a7a", 0.30),
    (36, 0): ("MIM", "#c0a000", 0.45),
}
GAP = 14.0          # um between cells, room for the port names


def _spread(ys, step):
    """ys sorted; the least moves that keep neighbours at least step apart."""
    out = []
    for y in ys:
        out.append(y if not out or y - out[-1] >= step else out[-1] + step)
    # centre the stack on the anchors again
    shift = (sum(ys) - sum(out)) / max(len(ys), 1)
    return [y + shift for y in out]


def draw(cells, path, title, note, width_in=7.5, height_in=10.0):
    """cells: [(gdstk cell, caption)], drawn left to right. Port labels (texts of the cell)
    are written in the gap to each cell's right, spread so that none overlaps, with a leader
    line to where the label sits on metal."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    fig, ax = plt.subplots(figsize=(width_in, height_in))
    x_at = 0.0
    ymin, ymax = math.inf, -math.inf
    font = 6.0
    for cell, caption in cells:
        (x0, y0), (x1, y1) = cell.bounding_box()
        dx = x_at - x0
        by_layer = {}
        for poly in cell.get_polygons():
            key = (poly.layer, poly.datatype)
            if key in LAYERS:
                by_layer.setdefault(key, []).append([(px + dx, py) for px, py in poly.points])
        for key, (name, colour, alpha) in LAYERS.items():
            if key in by_layer:
                ax.add_collection(PolyCollection(by_layer[key], facecolors=colour,
                                                 edgecolors="none", alpha=alpha))
        ax.add_patch(plt.Rectangle((x0 + dx, y0), x1 - x0, y1 - y0, fill=False, lw=0.6,
                                   ec="black"))
        ax.text(x0 + dx + (x1 - x0) / 2, y1 + 2.0, f"{caption}\n{x1 - x0:.1f} x {y1 - y0:.1f} um",
                ha="center", va="bottom", fontsize=8)
        labels = {}
        for lab in cell.get_labels(depth=0):         # ports: the cell's own labels
            labels.setdefault(lab.text, (lab.origin[0] + dx, lab.origin[1]))
        names = sorted(labels, key=lambda n: labels[n][1])
        step = (y1 - y0) / max(len(names), 1)
        step = min(max(step, 2.2), 3.0)
        ys = _spread([labels[n][1] for n in names], step)
        xt = x1 + dx + 2.0
        for n, yt in zip(names, ys):
            xa, ya = labels[n]
            ax.plot([xa, xt - 0.3], [ya, yt], lw=0.3, color="black")
            ax.plot([xa], [ya], marker="o", ms=1.5, color="black")
            ax.text(xt, yt, n, fontsize=font, va="center", ha="left")
        ymin, ymax = min(ymin, y0, min(ys, default=y0)), max(ymax, y1, max(ys, default=y1))
        x_at = x1 + dx + GAP
    # scale bar, 10 um
    sx, sy = 0.0, ymin - 6.0
    ax.plot([sx, sx + 10.0], [sy, sy], lw=2.5, color="black")
    ax.text(sx + 5.0, sy - 1.2, "10 um", ha="center", va="top", fontsize=7)
    handles = [plt.Rectangle((0, 0), 1, 1, fc=c, alpha=a) for (n, c, a) in LAYERS.values()]
    ax.legend(handles, [n for n, _, _ in LAYERS.values()], loc="lower right", fontsize=6,
              ncol=3, frameon=False, bbox_to_anchor=(1.0, -0.06))
    ax.set_xlim(-2.0, x_at - GAP + 14.0)
    ax.set_ylim(ymin - 10.0, ymax + 10.0)
    ax.set_aspect("equal")
    ax.axis("off")
    ax.set_title(title, fontsize=10)
    fig.text(0.01, 0.005, note, fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
