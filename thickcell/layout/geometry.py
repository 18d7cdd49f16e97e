"""Rectangles and the spacing self-check of drawn cells."""

import math
from dataclasses import dataclass, replace


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def moved(self, dx):
        return replace(self, x0=round(self.x0 + dx, 6), x1=round(self.x1 + dx, 6))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def gap(low0, high0, low1, high1):
    """Distance between two intervals, negative where they overlap."""
    return max(low1 - high0, low0 - high1)


def distance(a, b):
    dx, dy = gap(a.x0, a.x1, b.x0, b.x1), gap(a.y0, a.y1, b.y0, b.y1)
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    return max(dx, dy)


def spacing_errors(rects, layer, space, label, rule="", any_net=False):
    """Pairs of shapes on one layer that are closer than the rule: of different nets, or of any
    nets where any_net is set, as cuts of one net must keep their spacing too."""
    errors = []
    shapes = [rect for rect in rects if rect.layer == layer]
    named = f" ({rule})" if rule else ""
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.net == second.net and first.net and not any_net:
                continue
            if distance(first, second) < space - 1e-9:
                errors.append(f"{label}: {layer} of {first.net or '?'} at ({first.x0:.3f}, {first.y0:.3f}) and "
                              f"{second.net or '?'} at ({second.x0:.3f}, {second.y0:.3f}) are "
                              f"{max(distance(first, second), 0):.3f} apart, need {space:.3f}{named}")
    return errors


def narrow_gaps(rects, layer, space):
    """Gaps narrower than the rule inside one net's shapes on a layer, in x along each strip of
    y and in y along each strip of x: notches and slots that a DRC deck flags as spacing.
    Each is returned as a Rect of the net that fills it."""
    # refuse a shape with no area, which fills nothing and points to a garbled drawing
    for rect in rects:
        if rect.layer == layer and (rect.x1 <= rect.x0 or rect.y1 <= rect.y0):
            raise ValueError(f"{layer} of {rect.net or '?'} from ({rect.x0:.3f}, {rect.y0:.3f}) to "
                             f"({rect.x1:.3f}, {rect.y1:.3f}) has no area")
    found = []
    nets = sorted({rect.net for rect in rects if rect.layer == layer})
    for net in nets:
        shapes = [rect for rect in rects if rect.layer == layer and rect.net == net]
        xs = sorted({value for rect in shapes for value in (rect.x0, rect.x1)})
        ys = sorted({value for rect in shapes for value in (rect.y0, rect.y1)})
        filled = set()
        for rect in shapes:
            for i in range(xs.index(rect.x0), xs.index(rect.x1)):
                for j in range(ys.index(rect.y0), ys.index(rect.y1)):
                    filled.add((i, j))
        for along, across, edges, spans in ((0, 1, xs, ys), (1, 0, ys, xs)):
            for j in range(len(spans) - 1):
                i = 0
                while i < len(edges) - 1:
                    cell = (i, j) if along == 0 else (j, i)
                    if cell in filled:
                        i += 1
                        continue
                    start = i
                    while i < len(edges) - 1 and ((i, j) if along == 0 else (j, i)) not in filled:
                        i += 1
                    if start == 0 or i == len(edges) - 1:
                        continue
                    if edges[i] - edges[start] < space - 1e-9:
                        if along == 0:
                            found.append(Rect(layer, edges[start], spans[j], edges[i], spans[j + 1], net))
                        else:
                            found.append(Rect(layer, spans[j], edges[start], spans[j + 1], edges[i], net))
    return found
