"""Spacing self-check of a drawn cell."""

from ..geometry import distance, narrow_gaps, spacing_errors
from .drawing import DrawError, npc_boxes, side_insets


def self_check(drawing, template, rules):
    """Same-layer spacing as a guard on the generator before Magic sees it: between nets for
    li1, poly and met1, between any two cuts of a layer, whatever their nets, the N diffusion's
    edge rule, and npc that is neither joined nor npc.2 with the margin apart."""
    rects = [rect for rect in drawing.rects]
    errors = []
    for layer, rule in (("locali", "li.3"), ("poly", "poly.2"), ("metal1", "m1.2")):
        errors += spacing_errors(rects, layer, rules(rule), drawing.name, rule)
    for layer, rule in (("viali", "ct.2"), ("mvndiffc", "licon.2"), ("mvpdiffc", "licon.2"), ("polycont", "licon.2")):
        errors += spacing_errors(rects, layer, rules(rule), drawing.name, rule, any_net=True)
    for layer, rule in (("locali", "li.3"), ("poly", "poly.2"), ("metal1", "m1.2")):
        try:
            gaps = narrow_gaps(rects, layer, rules(rule))
        except ValueError as error:
            raise DrawError(f"{drawing.name}: {error}") from None
        errors += [f"{drawing.name}: {layer} of {gap.net} leaves a gap narrower than {rules(rule):.3f} ({rule}) "
                   f"from ({gap.x0:.3f}, {gap.y0:.3f}) to ({gap.x1:.3f}, {gap.y1:.3f})"
                   for gap in gaps]
    errors += edge_errors(rects, drawing.width, template, rules, drawing.name)
    errors += [f"{drawing.name}: npc around poly contacts at ({first.x0:.3f}, {first.y0:.3f}) and "
               f"({second.x0:.3f}, {second.y0:.3f}) is {apart:.3f} apart, need {rules('npc.2'):.3f} or "
               f"drawn npc between (npc.2)" for first, second, apart in npc_gaps(rects, rules)]
    if errors:
        raise DrawError("; ".join(errors[:5]))


def edge_errors(rects, width, template, rules, name):
    """N diffusions whose inset from a side lies between the edge rule's two ranges."""
    least, near, far = template.n_edges(rules)
    return [f"{name}: N diffusion {inset:.3f} um from the {side} side at y {low:.3f} to {high:.3f}, "
            f"needs at most {near:.3f} or at least {far:.3f} (hvntm.2)"
            for side, low, high, inset, rect in side_insets(rects, width) if near + 1e-9 < inset < far - 1e-9]


def npc_gaps(rects, rules):
    """Pairs of npc boxes, drawn or grown, that lie apart but closer than npc.2 with the margin, with
    their distance, where no drawn npc joins them."""
    boxes = npc_boxes(rects, rules) + [rect for rect in rects if rect.layer == "npc"]
    found = []
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            apart = distance(first, second)
            if 1e-9 < apart < rules("npc.2") - 1e-9 and not any(
                    bridges(rect, first, second) for rect in rects if rect.layer == "npc"):
                found.append((first, second, round(apart, 6)))
    return found


def bridges(rect, first, second):
    """Whether a drawn npc rectangle touches both boxes."""
    return all(distance(rect, box) <= 1e-9 for box in (first, second))
