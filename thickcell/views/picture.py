"""Layout and delay pictures for the datasheets."""

import io
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import matplotlib
import matplotlib.style
from matplotlib.backends.backend_svg import FigureCanvasSVG
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch, PathPatch
from matplotlib.path import Path as DrawPath

from ..layout.cuts import LayoutError, load, region
from ..layout.layers import (BOUNDARY, DIFF, HVI, HVNTM, LI1, LI1_LABEL, LICON, MCON, MET1, MET1_LABEL, MET2, NPC,
                             NSDM, NWELL, POLY, PSDM, TAP, VIA)

LABEL_LAYERS = [LI1_LABEL, MET1_LABEL]


@dataclass(frozen=True)
class Style:
    name: str
    gds: tuple
    colour: str
    alpha: float
    look: str    # fill, outline or cut
    hatch: str = None

    @property
    def caption(self):
        return f"{self.name} ({self.gds[0]}/{self.gds[1]})"


# Layers in drawing order, wells and implants under everything else
LAYERS = [
    Style("nwell", NWELL, "#f1e9c6", 1.0, "fill"),
    Style("hvi", HVI, "#8e44ad", 1.0, "outline"),
    Style("hvntm", HVNTM, "#c0398b", 1.0, "outline"),
    Style("nsdm", NSDM, "#1f5fbf", 1.0, "outline"),
    Style("psdm", PSDM, "#c8641e", 1.0, "outline"),
    Style("npc", NPC, "#2e8b57", 1.0, "outline"),
    Style("diff", DIFF, "#3cb44b", 0.45, "fill"),
    Style("tap", TAP, "#1a9e9e", 0.45, "fill", "xx"),
    Style("poly", POLY, "#e6194b", 0.50, "fill"),
    Style("licon1", LICON, "#111111", 1.0, "cut"),
    Style("li1", LI1, "#9a6fd6", 0.40, "fill"),
    Style("mcon", MCON, "#0a1f6e", 1.0, "cut"),
    Style("met1", MET1, "#4a9fe0", 0.35, "fill"),
    Style("via", VIA, "#5c0f5c", 1.0, "cut"),
    Style("met2", MET2, "#f39c12", 0.35, "fill", "//"),
]

CORNERS = [("#1f5fbf", "o"), ("#d62728", "s"), ("#2ca02c", "^"), ("#7f3fbf", "D")]

RC = {
    "svg.hashsalt": "thickcell",
    "svg.fonttype": "none",
    "font.family": "DejaVu Sans",
    "hatch.linewidth": 0.6,
}

# figure scale and frame, in inches
INCH_PER_UM = 0.85
LEAST_SPAN = 2.4          # um of x shown at least, so a one-site filler still carries its title
MARGIN = 0.25             # um around the drawn shapes
LEFT, RIGHT, BOTTOM, TOP = 0.7, 2.1, 0.55, 0.5


class PictureError(Exception):
    pass


def read_layout(gds, cell):
    try:
        return load(Path(gds), cell)
    except LayoutError as error:
        raise PictureError(str(error)) from None


def outline_path(polygon):
    """A compound path of the hull and holes, which the nonzero rule leaves open."""
    vertices, codes = [], []
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for contour in contours:
        vertices += [(point.x, point.y) for point in contour] + [(0.0, 0.0)]
        codes += [DrawPath.MOVETO] + [DrawPath.LINETO] * (len(contour) - 1) + [DrawPath.CLOSEPOLY]
    return DrawPath(vertices, codes)


def patch_look(style):
    if style.look == "outline":
        # Alternate the dash phase from one outline layer to the next, so that nsdm and psdm along a
        # shared edge show as interleaved dashes of both colours rather than one line.
        outlines = [layer.name for layer in LAYERS if layer.look == "outline"]
        phase = 3 * (outlines.index(style.name) % 2)
        return {"facecolor": "none", "edgecolor": style.colour, "linestyle": (phase, (3, 3)), "linewidth": 1.0}
    if style.look == "cut":
        return {"facecolor": style.colour, "edgecolor": "none", "alpha": style.alpha}
    look = {"facecolor": style.colour, "edgecolor": style.colour, "linewidth": 0.5, "alpha": style.alpha}
    if style.hatch:
        look.update(hatch=style.hatch, hatchcolor="#303030")
    return look


def write_svg(figure, svg, comment):
    """Save the figure and put the comment under the XML declaration."""
    buffer = io.StringIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None, "Creator": "thickcell datasheet"})
    declaration, rest = buffer.getvalue().split("\n", 1)
    svg = Path(svg)
    svg.parent.mkdir(parents=True, exist_ok=True)
    with open(svg, "w", encoding="utf-8", newline="\n") as stream:
        stream.write(f"{declaration}\n<!-- {comment} -->\n{rest}")


def check_source(source, name):
    # a comment cannot hold a double hyphen, and a newline would break the first-line form
    if "--" in source or "\n" in source:
        raise PictureError(f"{name}: source {source!r} cannot go in an XML comment")


def layout_picture(gds, cell, svg, source):
    """Draw the cell's layout as SVG; return the merged polygon count of each layer drawn."""
    check_source(source, cell)
    layout, top = read_layout(gds, cell)
    scale = layout.dbu

    # find the outline
    boundary = region(layout, top, BOUNDARY)
    if boundary.is_empty():
        raise PictureError(f"{gds}: cell {cell} has no prBoundary shape on {BOUNDARY[0]}/{BOUNDARY[1]}")
    outline = boundary.bbox().to_dtype(scale)
    width, height = outline.width(), outline.height()

    # merge each layer
    shapes = {}
    extent = boundary.bbox()
    for style in LAYERS:
        merged = region(layout, top, style.gds).merged()
        if not merged.is_empty():
            shapes[style.name] = [polygon.to_dtype(scale) for polygon in merged.each()]
            extent += merged.bbox()
    extent = extent.to_dtype(scale).enlarged(MARGIN, MARGIN)
    if extent.width() < LEAST_SPAN:
        extent = extent.enlarged((LEAST_SPAN - extent.width()) / 2, 0)

    # collect the pin names
    labels = []
    for gds_layer in LABEL_LAYERS:
        index = layout.find_layer(*gds_layer)
        if index is not None:
            for text in db.Texts(top.begin_shapes_rec(index)).each():
                labels.append((text.string, text.x * scale, text.y * scale))
    labels.sort()

    with matplotlib.rc_context():
        matplotlib.style.use("default")
        matplotlib.rcParams.update(RC)

        # size the figure from the cell
        plot_width, plot_height = extent.width() * INCH_PER_UM, extent.height() * INCH_PER_UM
        figure_width = LEFT + plot_width + RIGHT
        figure_height = BOTTOM + plot_height + TOP
        figure = Figure(figsize=(figure_width, figure_height))
        FigureCanvasSVG(figure)
        axes = figure.add_axes((LEFT / figure_width, BOTTOM / figure_height,
                                plot_width / figure_width, plot_height / figure_height))

        # draw the layers
        counts, handles = {}, []
        for order, style in enumerate(LAYERS):
            if style.name not in shapes:
                continue
            look = patch_look(style)
            for number, polygon in enumerate(shapes[style.name]):
                patch = PathPatch(outline_path(polygon), zorder=order + 1, **look)
                patch.set_gid(f"{style.name}_{number}")
                axes.add_patch(patch)
            counts[style.name] = len(shapes[style.name])
            handles.append(Patch(label=style.caption, **look))

        # draw the outline and pin names
        axes.add_patch(PathPatch(outline_path(db.DPolygon(outline)), facecolor="none",
                                 edgecolor="black", linewidth=1.5, zorder=len(LAYERS) + 1, gid="prBoundary"))
        handles.append(Line2D([], [], color="black", linewidth=1.5,
                              label=f"prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})"))
        for name, x, y in labels:
            axes.text(x, y, name, ha="center", va="center", fontsize=10, fontweight="bold",
                      zorder=len(LAYERS) + 2, gid=f"pin_{name}",
                      bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "edgecolor": "#444444",
                            "linewidth": 0.6, "alpha": 0.9})

        axes.set_xlim(extent.left, extent.right)
        axes.set_ylim(extent.bottom, extent.top)
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
        axes.set_title(f"{cell} ({width:g} x {height:g} um)")
        axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.03, 1.0), borderaxespad=0.0,
                    fontsize=9, frameon=False, handlelength=1.6)

        write_svg(figure, svg, f"{cell} layout: written by thickcell datasheet from {source}; do not edit")
    return counts


def delay_plot(cell, curves, svg, source):
    """Plot the worst delay against load for each corner as SVG."""
    check_source(source, cell)

    # check the points
    if not curves:
        raise PictureError(f"{cell}: no corner to plot")
    for corner, points in curves.items():
        if not points:
            raise PictureError(f"{cell}: corner {corner} has no points")
        for load, delay in points:
            if not all(isinstance(value, numbers.Real) and math.isfinite(value) and value >= 0
                       for value in (load, delay)):
                raise PictureError(f"{cell}: corner {corner} has the point ({load}, {delay}); "
                                   "load and delay must be finite and not negative")

    with matplotlib.rc_context():
        matplotlib.style.use("default")
        matplotlib.rcParams.update(RC)
        figure = Figure(figsize=(6.0, 4.0))
        FigureCanvasSVG(figure)
        axes = figure.add_axes((0.12, 0.13, 0.84, 0.77))

        # draw a line for each corner
        for order, (corner, points) in enumerate(curves.items()):
            colour, marker = CORNERS[order % len(CORNERS)]
            loads, delays = zip(*sorted(points))
            axes.plot(loads, delays, color=colour, marker=marker, linewidth=1.5, markersize=5,
                      label=corner, gid=f"delay_{corner}")

        axes.set_xlim(left=0)
        axes.set_ylim(bottom=0)
        axes.grid(True, color="#dddddd", linewidth=0.6)
        axes.set_xlabel("load (fF)")
        axes.set_ylabel("worst delay (ns)")
        axes.set_title(f"{cell} worst delay at 0.1 ns input slew")
        axes.legend(loc="upper left", fontsize=9)

        write_svg(figure, svg, f"{cell} delay against load: written by thickcell datasheet "
                               f"from {source}; do not edit")
