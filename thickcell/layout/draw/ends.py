"""Met1 strap ends and their heads."""

from dataclasses import dataclass

from ..geometry import Rect, gap
from ..reader import strap_end
from ..rules import snap_down, snap_up
from .drawing import DrawError


@dataclass
class Head:
    """The met1 end of a strap: its mcons and the met1 around them, relative to the part's node."""
    metal: Rect
    cuts: int


def draw_strap_ends(drawing):
    """The ends of met1 straps, each with its head; ends of one net in one column on the same or
    neighbouring tracks share one head, because their mcons would lie one track pitch apart
    (0.20 um on this template), inside ct.2 with a margin past 0.01 um."""
    ends = [(strap, index) for strap in drawing.metal_straps for index in (strap.first, strap.last)]
    heads = {}
    for group in shared_ends(ends):
        node, head = draw_strap_head(drawing, [ends[number] for number in group])
        for number in group:
            heads[number] = (node, head)
        strap, index = ends[group[0]]
        tracks = sorted({ends[number][0].track for number in group})
        where = f"met1 track{'s' if len(tracks) > 1 else ''} {' and '.join(map(str, tracks))}, column {index}"
        drawing.notes[f"met1 {strap.net} column {index}"] = head.cuts
        if head.cuts < 2:
            drawing.single.append(f"{strap.net} ({where})")
    for number, strap in enumerate(drawing.metal_straps):
        drawing.heads.append((strap, [heads[2 * number], heads[2 * number + 1]]))


def shared_ends(ends):
    """Groups of strap ends, by number, that share a head: one net, one column, and tracks that
    follow one another with no step of more than one."""
    buckets = {}
    for number, (strap, index) in enumerate(ends):
        buckets.setdefault((strap.net, index), []).append(number)
    groups = []
    for numbers in buckets.values():
        numbers.sort(key=lambda number: ends[number][0].track)
        groups.append([numbers[0]])
        for previous, number in zip(numbers, numbers[1:]):
            if ends[number][0].track - ends[previous][0].track > 1:
                groups.append([])
            groups[-1].append(number)
    return sorted(groups, key=min)


def draw_strap_head(drawing, ends):
    """mcons and a met1 head on the tracks of one or more strap ends of a net in one column,
    on li1 that reaches each landing or pad below. The mcons sit on the track nearest the li1
    they stand on, the lower one of a tie, and the met1 spans every track of the group."""
    cell, geometry, rules = drawing.cell, drawing.geometry, drawing.rules
    strap, index = ends[0]
    node = drawing.end_node(index)
    below = {}                  # track -> li1 of the landing or pad that its end reaches
    for end, _ in ends:
        spot = strap_end(cell, end, index, drawing.template, rules)
        if spot not in drawing.anchors or drawing.anchors[spot].net != end.net:
            raise DrawError(f"{cell.place_path}:{end.line}: met1 strap {end.net} ends in column {index}, "
                            f"where {end.net} has no li1")
        below[end.track] = drawing.anchors[spot]
    anchors = list(dict.fromkeys(below.values()))
    tracks = sorted(below)

    def reach(track):
        y = drawing.template.met1_track(track)
        return sum(abs(y - (anchor.y0 + anchor.y1) / 2) for anchor in anchors)

    track = min(tracks, key=lambda candidate: (round(reach(candidate), 6), candidate))
    li = below[track]
    y = drawing.template.met1_track(track)

    # mcons side by side along the strap, centred on the li1 below; Magic stacks them on licons
    count = 1 if rules.policy == "single" else 2
    size, space = rules("ct.1"), rules("ct.2")
    span = count * size + (count - 1) * space
    x0 = snap_down((li.x0 + li.x1 - span) / 2, rules.grid)
    y0 = snap_down(y - size / 2, rules.grid)
    cuts = [Rect("viali", round(x0 + number * (size + space), 6), y0,
                 round(x0 + number * (size + space) + size, 6), round(y0 + size, 6), strap.net)
            for number in range(count)]

    # li1 under the mcons, li.1 wide both ways, and a riser from each landing or pad where the track lies outside it
    rim = snap_up((geometry.li_width - size) / 2, rules.grid)
    side = snap_up(max(0.0, geometry.li_width - span) / 2, rules.grid)
    patch = Rect("locali", round(x0 - side, 6), round(y0 - rim, 6), round(x0 + span + side, 6),
                 round(y0 + size + rim, 6), strap.net)
    shapes = cuts + [patch]
    for anchor in anchors:
        apart = gap(anchor.y0, anchor.y1, patch.y0, patch.y1)
        if apart >= geometry.li_space:
            riser_x = snap_down((anchor.x0 + anchor.x1 - geometry.li_width) / 2, rules.grid)
            shapes.append(Rect("locali", riser_x, min(anchor.y0, patch.y0), round(riser_x + geometry.li_width, 6),
                               max(anchor.y1, patch.y1), strap.net))
        elif apart > 0:
            # fill a gap narrower than li.3 across the whole overlap, or Magic sees a notch
            shapes.append(Rect("locali", max(anchor.x0, patch.x0), min(anchor.y1, patch.y1),
                               min(anchor.x1, patch.x1), max(anchor.y0, patch.y0), strap.net))

    # met1 head over every track of the group
    low = min(drawing.template.met1_head(rules, each)[0] for each in tracks)
    high = max(drawing.template.met1_head(rules, each)[1] for each in tracks)
    metal = Rect("metal1", round(x0 - rules("m1.5"), 6), low, round(x0 + span + rules("m1.5"), 6), high, strap.net)
    shapes.append(metal)
    drawing.parts[node].shapes.extend(shapes)
    return node, Head(metal, count)
