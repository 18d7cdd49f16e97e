"""The logic drawing object and its shared helpers."""

from dataclasses import dataclass, field

from ..compact import ConstraintGraph
from ..geometry import Rect
from ..reader import internal_nets
from ..rules import snap_down

RIGHT = "right"


class DrawError(Exception):
    pass


@dataclass
class Part:
    """Shapes that move together in x, drawn relative to their node."""
    node: str
    key: int
    shapes: list = field(default_factory=list)


@dataclass
class Drawing:
    name: str
    width: float
    rects: list
    labels: list            # (port, Rect, number)
    kind: str = "logic"
    cuts: dict = field(default_factory=dict)   # landing name -> cut count, for the yield notes
    single_cut: list = field(default_factory=list)
    extent: float = 0.0                        # least x of the right side, before rounding to sites
    binding: list = field(default_factory=list)  # (why, weight) of the arcs that hold the right side


class Geometry:
    """Sizes at the table's margin."""

    def __init__(self, template, rules):
        self.t, self.r = template, rules
        self.cut = rules("licon.1")
        self.cut_space = rules("licon.2")
        self.cut_pitch = self.cut + self.cut_space
        self.li_width = rules("li.1")
        self.li_space = rules("li.3")
        self.diff_cut_side = rules("licon.5a")
        self.diff_cut_end = rules("licon.5c")
        self.li_over_cut = rules("li.5")
        self.poly_over_cut = rules("licon.8")
        self.poly_over_cut_end = rules("licon.8a")
        self.cut_to_gate = rules("licon.11")
        self.rail_li = template.li_rail(rules)
        self.height = template.height


def device_span(geometry, row, width):
    template = geometry.t
    if row == "n":
        return template.n_zone[1] - width, template.n_zone[1]
    return template.p_zone[0], template.p_zone[0] + width


def spacing_table(rules, geometry):
    """Least x space between two shapes of different parts, by their layers."""
    return {
        ("locali", "locali"): geometry.li_space,
        ("poly", "poly"): rules("poly.2"),
        ("mvndiffc", "mvndiffc"): geometry.cut_space,
        ("mvpdiffc", "mvpdiffc"): geometry.cut_space,
        ("polycont", "polycont"): geometry.cut_space,
        ("mvndiff", "mvndiff"): rules("difftap.15a"),
        ("mvpdiff", "mvpdiff"): rules("difftap.15a"),
        ("mvndiffc", "poly"): geometry.cut_to_gate,
        ("mvpdiffc", "poly"): geometry.cut_to_gate,
        ("poly", "mvndiffc"): geometry.cut_to_gate,
        ("poly", "mvpdiffc"): geometry.cut_to_gate,
        ("viali", "viali"): rules("ct.2"),
        ("metal1", "metal1"): rules("m1.2"),
    }


def side_spaces(rules):
    """Room that each layer keeps from the cell's sides: half its spacing, so that abutted cells meet it."""
    return {
        "locali": rules.half("li.3"),
        "poly": rules.half("poly.2"),
        "mvndiff": rules.half("difftap.15a"),
        "mvpdiff": rules.half("difftap.15a"),
        "mvndiffc": rules.half("licon.2"),
        "mvpdiffc": rules.half("licon.2"),
        "viali": rules.half("ct.2"),
        "metal1": rules.half("m1.2"),
        # Magic grows npc around each poly contact, and npc.2 holds between abutted cells
        "polycont": max(rules.half("licon.2"), rules("licon.15") + rules.half("npc.2")),
    }


def side_insets(rects, width):
    """The inset of the N diffusion nearest each side in every strip of y that it covers, as
    (side, low y, high y, inset, rect that sets it)."""
    diffusion = [rect for rect in rects if rect.layer == "mvndiff"]
    edges = sorted({value for rect in diffusion for value in (rect.y0, rect.y1)})
    found = []
    for low, high in zip(edges, edges[1:]):
        across = [rect for rect in diffusion if rect.y0 <= low + 1e-9 and rect.y1 >= high - 1e-9]
        if not across:
            continue
        first = min(across, key=lambda rect: rect.x0)
        last = max(across, key=lambda rect: rect.x1)
        found.append(("left", low, high, round(first.x0, 6), first))
        found.append(("right", low, high, round(width - last.x1, 6), last))
    return found


def npc_boxes(rects, rules):
    """The npc that Magic grows around each poly contact."""
    grow = rules("licon.15")
    return [Rect("npc", round(rect.x0 - grow, 6), round(rect.y0 - grow, 6), round(rect.x1 + grow, 6),
                 round(rect.y1 + grow, 6), rect.net) for rect in rects if rect.layer == "polycont"]


class LogicDrawing:
    """A logic cell between placement and shapes, which each pass of the drawing adds to.

    The parts of the cell are drawn relative to their own x, the constraint graph between
    them is solved for the least x of each, and the parts are then laid out with the
    diffusion, straps, rails and labels that join them.
    """

    def __init__(self, cell, template, rules):
        self.cell, self.template, self.rules = cell, template, rules
        self.geometry = Geometry(template, rules)
        self.grid = rules.grid
        self.devices = cell.devices
        self.inner = internal_nets(cell, cell.devices)
        self.li_straps = [strap for strap in cell.straps if strap.layer == "li1"]
        self.metal_straps = [strap for strap in cell.straps if strap.layer == "met1"]
        # a pin's li1 runs from its centre on a site line, split on the grid when li.1 is an odd number of steps
        self.pin_left = snap_down(self.geometry.li_width / 2, self.grid)
        self.pin_right = round(self.geometry.li_width - self.pin_left, 6)
        self.spacing = spacing_table(rules, self.geometry)
        self.sides = side_spaces(rules)
        self.overlap = rules("poly.1a")

        self.parts = {}
        self.notes = {}              # landing, pad or head -> cut count
        self.single = []             # places left with one cut
        self.anchors = {}            # (column, row or "gate") -> li1 of that landing or pad
        self.heads = []              # (strap, [(node, Head) at each end])
        self.pins = {}               # port -> (pin part, owner part, li1 joined to the pin)
        self.graph = ConstraintGraph()
        self.x = {}
        self.moves = {}              # pin node -> arcs that held it and its move to a site line
        self.width = 0.0
        self.rects = []

    # placement lookups

    def band(self, strap):
        return self.template.li_band(self.rules, strap.track)

    def line_band(self, strap):
        return self.template.met1_line(self.rules, strap.track)

    def row_straps(self, net, index):
        return [strap for strap in self.li_straps if strap.net == net and strap.first <= index <= strap.last]

    def neighbours(self, index, row):
        entries = [column.entry(row) for column in self.cell.columns]
        left = entries[index - 1] if index > 0 else None
        right = entries[index + 1] if index + 1 < len(entries) else None
        return left, right

    def end_node(self, index):
        return f"pad{index}" if self.cell.columns[index].is_gate else f"land{index}"
