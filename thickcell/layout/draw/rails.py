"""Rails and wells, and the tap and fill cells."""

from ..geometry import Rect
from .check import self_check
from .drawing import Drawing


def rails(template, rules, width, contacts):
    height = template.height
    half = template.rail_width / 2
    shapes = [Rect("metal1", 0, -half, width, half, "VSS"),
              Rect("metal1", 0, height - half, width, height + half, "VDD")]
    if not contacts:
        return shapes
    li = template.li_rail(rules)
    shapes += [Rect("locali", 0, -li, width, li, "VSS"),
               Rect("locali", 0, height - li, width, height + li, "VDD")]
    mcon = rules("ct.1") / 2
    sites = int(round(width / template.site))
    for site in range(sites):
        centre = template.site * site + template.site / 2
        for y, net in ((0, "VSS"), (height, "VDD")):
            shapes.append(Rect("viali", round(centre - mcon, 6), y - mcon, round(centre + mcon, 6), y + mcon, net))
    return shapes


def well(template, width, overhang):
    """The nwell band; cells with P diffusion or an N tap reach past both sides."""
    reach = template.well_overhang if overhang else 0.0
    return Rect("nwell", -reach, template.nwell[0], round(width + reach, 6), template.nwell[1], "VDD")


def rail_labels(cell, template, width):
    height = template.height
    half = template.rail_width / 2
    number = {port: index for index, port in enumerate(cell.ports, 1)}
    return [("VDD", Rect("metal1", 0, height - half, width, height + half, "VDD"), number["VDD"]),
            ("VSS", Rect("metal1", 0, -half, width, half, "VSS"), number["VSS"])]


def draw_tap(cell, template, rules):
    width = round(cell.sites * template.site, 6)
    height = template.height
    cut = rules("licon.1") / 2
    rects = [Rect("mvpsubdiff", 0, template.p_tap[0], width, template.p_tap[1], "VSS"),
             Rect("mvnsubdiff", 0, template.n_tap[0], width, template.n_tap[1], "VDD")]
    li = template.li_rail(rules)
    rects += [Rect("metal1", 0, -template.rail_width / 2, width, template.rail_width / 2, "VSS"),
              Rect("metal1", 0, height - template.rail_width / 2, width, height + template.rail_width / 2, "VDD"),
              Rect("locali", 0, -li, width, li, "VSS"),
              Rect("locali", 0, height - li, width, height + li, "VDD")]
    # tap cuts on the site edges inside the cell, rail cuts on the site lines as in every cell,
    # so that rows which share a rail never bring two mcons close
    p_centre = (template.p_tap[0] + template.p_tap[1]) / 2
    n_centre = (template.n_tap[0] + template.n_tap[1]) / 2
    for site in range(1, cell.sites):
        edge = template.site * site
        rects.append(Rect("mvpsubdiffcont", edge - cut, p_centre - cut, edge + cut, p_centre + cut, "VSS"))
        rects.append(Rect("mvnsubdiffcont", edge - cut, n_centre - cut, edge + cut, n_centre + cut, "VDD"))
    mcon = rules("ct.1") / 2
    for site in range(cell.sites):
        centre = template.site * site + template.site / 2
        for y, net in ((0, "VSS"), (height, "VDD")):
            rects.append(Rect("viali", centre - mcon, y - mcon, centre + mcon, y + mcon, net))
    rects.append(well(template, width, overhang=True))
    drawing = Drawing(cell.name, width, rects, rail_labels(cell, template, width), "tap",
                      {"ptap": cell.sites - 1, "ntap": cell.sites - 1, "VSS rail": cell.sites,
                       "VDD rail": cell.sites})
    self_check(drawing, template, rules)
    return drawing


def draw_fill(cell, template, rules):
    width = round(cell.sites * template.site, 6)
    rects = rails(template, rules, width, contacts=False) + [well(template, width, overhang=False)]
    return Drawing(cell.name, width, rects, rail_labels(cell, template, width), "fill")
