"""Drawing of cells from the placement, the template and the rule table."""

from .check import edge_errors, self_check
from .constraints import constrain
from .drawing import DrawError, Drawing, LogicDrawing
from .edges import apply_edge_rules
from .ends import draw_strap_ends
from .finish import finish_cell
from .gates import draw_gates
from .landings import draw_landings
from .lines import space_lines
from .pins import add_pins
from .rails import draw_fill, draw_tap
from .shapes import place_shapes
from .solve import solve_graph
from .straps import draw_straps

__all__ = ["DrawError", "Drawing", "LogicDrawing", "draw", "edge_errors", "self_check"]

# logic cell passes, in the order of the draw row
PASSES = [draw_gates, draw_landings, draw_strap_ends, constrain, space_lines, add_pins, solve_graph,
          place_shapes, apply_edge_rules, draw_straps]


def draw_logic(cell, template, rules):
    drawing = LogicDrawing(cell, template, rules)
    for step in PASSES:
        step(drawing)
    return finish_cell(drawing)


def draw(cell, template, rules):
    if cell.kind == "tap":
        return draw_tap(cell, template, rules)
    if cell.kind == "fill":
        return draw_fill(cell, template, rules)
    return draw_logic(cell, template, rules)
