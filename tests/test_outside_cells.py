"""Cells outside the library and unequal widths."""

import functools
from dataclasses import dataclass, replace

import pytest

from support import CASES, CELLS, cell_names
from thickcell.cli import ERRORS
from thickcell.layout.draw import draw
from thickcell.layout.reader import internal_nets, read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.rules import POLICIES

STEP = 0.005
CASE_CELLS = ["NAND2_1", "NOR2_1", "AOI21_1"]
SAMPLED_MARGINS = [0.0, 0.01, 0.03, 0.06]

# landings and inner nodes between devices of unequal width, as (cell, row, column)
UNEQUAL = [
    ("NAND2_1", "n", 2),
    ("NAND2_1", "p", 2),
    ("NOR2_1", "n", 2),
    ("NOR2_1", "p", 2),
    ("AOI21_1", "n", 2),
    ("AOI21_1", "n", 4),
    ("AOI21_1", "p", 2),
    ("MAJ3_1", "n", 10),
    ("MAJ3_1", "p", 10),
]


def folder_of(name):
    case = CASES / "cells" / name
    return case if case.is_dir() else CELLS / name


def margins_up_to(cap):
    steps = int(round(cap / STEP, 6))
    return [round(step * STEP, 6) for step in range(steps + 1)]


@functools.cache
def drawn(name, margin, policy, rules, template):
    at_margin = rules.with_settings(margin=margin, policy=policy)
    cell = retarget(read_cell(folder_of(name), template, at_margin), at_margin)
    return cell, at_margin, draw(cell, template, at_margin)


def unequal_sites(cell):
    """Landings and inner nodes whose two devices in the row differ in width, as (row, column)."""
    sites = []
    for row in ("n", "p"):
        entries = [column.entry(row) for column in cell.columns]
        for index in range(1, len(entries) - 1):
            left, entry, right = entries[index - 1:index + 2]
            if not entry or entry[0] != "net":
                continue
            if not all(side and side[0] == "device" for side in (left, right)):
                continue
            if cell.devices[left[1]].width != cell.devices[right[1]].width:
                sites.append((row, index))
    return sites


# geometric check of the excess diffusion

@dataclass(frozen=True)
class Excess:
    wide_edge: float
    narrow_edge: float
    x0: float
    x1: float
    clearance: float
    reach: float
    wide_left: bool


def merged(spans):
    joined = []
    for low, high in sorted(spans):
        if high <= low + 1e-9:
            continue
        if joined and low <= joined[-1][1] + 1e-9:
            joined[-1][1] = max(joined[-1][1], high)
        else:
            joined.append([low, high])
    return [(round(low, 6), round(high, 6)) for low, high in joined]


def stripes(drawing, template, row):
    """Gate poly that crosses the row's device edge, in x order; pad heads stay in the channel."""
    edge = template.n_zone[1] - STEP if row == "n" else template.p_zone[0] + STEP
    return sorted((rect for rect in drawing.rects if rect.layer == "poly" and rect.y0 < edge < rect.y1),
                  key=lambda rect: rect.x0)


def gate_stripes(drawing, cell, template, row):
    gates = [column.index for column in cell.columns
             if column.entry(row) and column.entry(row)[0] == "device"]
    found = stripes(drawing, template, row)
    assert len(found) == len(gates), f"{cell.name}: {len(found)} stripes cross the {row} row, {len(gates)} gates"
    return dict(zip(gates, found))


def measure(drawing, cell, template, row, index):
    """Diffusion beyond the narrower width between the gates beside a landing, from the drawn
    rectangles alone. The reach counts only diffusion that covers the whole extra width."""
    poly = gate_stripes(drawing, cell, template, row)
    left, right = poly[index - 1], poly[index + 1]
    widths = [cell.devices[cell.columns[side].entry(row)[1]].width for side in (index - 1, index + 1)]
    narrow, wide = min(widths), max(widths)
    wide_left = widths[0] > widths[1]
    if row == "n":
        band = (template.n_zone[1] - wide, template.n_zone[1] - narrow)
    else:
        band = (template.p_zone[0] + narrow, template.p_zone[0] + wide)

    # collect diffusion in the extra band between the stripes
    low, high = left.x1, right.x0
    pieces = [rect for rect in drawing.rects
              if rect.layer == f"mv{row}diff" and min(rect.y1, band[1]) - max(rect.y0, band[0]) > 1e-6
              and rect.x1 > low + 1e-9 and rect.x0 < high - 1e-9]
    touching = merged((max(rect.x0, low), min(rect.x1, high)) for rect in pieces)
    covering = merged((max(rect.x0, low), min(rect.x1, high)) for rect in pieces
                      if rect.y0 <= band[0] + 1e-6 and rect.y1 >= band[1] - 1e-6)

    # measure room to the narrower poly and reach from the wider poly
    if not touching:
        return Excess(low if wide_left else high, high if wide_left else low, 0.0, 0.0,
                      round(high - low, 6), 0.0, wide_left)
    x0, x1 = touching[0][0], touching[-1][1]
    if wide_left:
        clearance = high - x1
        reach = next((end - low for start, end in covering if abs(start - low) < 1e-6), 0.0)
        return Excess(low, high, x0, x1, round(clearance, 6), round(reach, 6), wide_left)
    clearance = x0 - low
    reach = next((high - start for start, end in covering if abs(end - high) < 1e-6), 0.0)
    return Excess(high, low, x0, x1, round(clearance, 6), round(reach, 6), wide_left)


def excess_faults(excess, rules):
    faults = []
    if excess.clearance < rules("poly.4") - 1e-6:
        faults.append(f"poly.4: excess diffusion {excess.x0:.3f} to {excess.x1:.3f} keeps {excess.clearance:.3f} "
                      f"from the narrower gate's poly at {excess.narrow_edge:.3f}, needs {rules('poly.4'):.3f}")
    if excess.reach < rules("poly.7") - 1e-6:
        faults.append(f"poly.7: excess diffusion reaches {excess.reach:.3f} from the wider gate's poly at "
                      f"{excess.wide_edge:.3f}, needs {rules('poly.7'):.3f}")
    return faults


def moved(drawing, rect, dx):
    rects = list(drawing.rects)
    rects[rects.index(rect)] = rect.moved(round(dx, 6))
    return replace(drawing, rects=rects)


# every cell at every margin and policy

@pytest.mark.parametrize("policy", POLICIES)
@pytest.mark.parametrize("name", CASE_CELLS + ["XOR2_1"] + cell_names())
def test_draws_at_every_margin(name, policy, rules, template):
    cap = template.margin_cap(rules).margin
    stopped = []
    for margin in margins_up_to(cap):
        try:
            cell, at_margin, drawing = drawn(name, margin, policy, rules, template)
        except ERRORS as error:
            print(f"{name} {policy} {margin:.3f} um: STOP {error}", flush=True)
            stopped.append(f"{margin:.3f} um: {error}")
            continue
        print(f"{name} {policy} {margin:.3f} um: {drawing.width:.2f} um wide", flush=True)
    assert not stopped, f"{name} {policy}, cap {cap:.3f} um:\n" + "\n".join(stopped)


def test_unequal_sites_of_case_cells_and_maj3(rules, template):
    kinds = set()
    listed = []
    for name in CASE_CELLS + ["MAJ3_1"]:
        cell, at_margin, drawing = drawn(name, 0.0, "widen", rules, template)
        inner = internal_nets(cell, cell.devices)
        for row, index in unequal_sites(cell):
            kind = "inner" if cell.columns[index].entry(row)[1] in inner else "landing"
            print(f"{name} {row} row column {index}: {kind}")
            kinds.add(kind)
            listed.append((name, row, index))
    assert kinds == {"inner", "landing"}
    assert listed == UNEQUAL


# the unequal-width rule in the drawing

@pytest.mark.parametrize("policy", POLICIES)
@pytest.mark.parametrize("margin", SAMPLED_MARGINS)
@pytest.mark.parametrize("name, row, index", UNEQUAL)
def test_excess_diffusion_keeps_poly4_and_poly7(name, row, index, margin, policy, rules, template):
    cell, at_margin, drawing = drawn(name, margin, policy, rules, template)
    excess = measure(drawing, cell, template, row, index)
    print(f"{name} {row} row column {index}, {policy} {margin:.3f} um: excess {excess.x0:.3f} to "
          f"{excess.x1:.3f}, {excess.clearance:.3f} from the narrower poly, reaches {excess.reach:.3f}")

    assert excess_faults(excess, at_margin) == []


@pytest.mark.parametrize("policy", POLICIES)
@pytest.mark.parametrize("margin", SAMPLED_MARGINS)
@pytest.mark.parametrize("name, row, index", UNEQUAL)
def test_check_catches_a_step_past_each_limit(name, row, index, margin, policy, rules, template):
    cell, at_margin, drawing = drawn(name, margin, policy, rules, template)
    excess = measure(drawing, cell, template, row, index)
    poly = gate_stripes(drawing, cell, template, row)
    toward = 1 if excess.wide_left else -1
    wide_gate = poly[index - toward]
    narrow_gate = poly[index + toward]

    # move the narrower gate onto poly.4, then one step further
    slack = excess.clearance - at_margin("poly.4")
    at_limit = moved(drawing, narrow_gate, -toward * slack)
    assert excess_faults(measure(at_limit, cell, template, row, index), at_margin) == []
    past = moved(drawing, narrow_gate, -toward * (slack + STEP))
    faults = excess_faults(measure(past, cell, template, row, index), at_margin)
    print(f"{name} {row} {index} {policy} {margin:.3f} um, narrower gate moved {slack + STEP:.3f}: {faults}")
    assert len(faults) == 1 and faults[0].startswith("poly.4"), faults

    # move the wider gate in until the excess reaches only poly.7, then one step further
    slack = excess.reach - at_margin("poly.7")
    at_limit = moved(drawing, wide_gate, toward * slack)
    assert excess_faults(measure(at_limit, cell, template, row, index), at_margin) == []
    past = moved(drawing, wide_gate, toward * (slack + STEP))
    faults = excess_faults(measure(past, cell, template, row, index), at_margin)
    print(f"{name} {row} {index} {policy} {margin:.3f} um, wider gate moved {slack + STEP:.3f}: {faults}")
    assert len(faults) == 1 and faults[0].startswith("poly.7"), faults


@pytest.mark.parametrize("row", ["n", "p"])
def test_maj3_column_10_worked_by_hand(row, rules, template):
    cell, at_margin, drawing = drawn("MAJ3_1", 0.01, "single", rules, template)
    excess = measure(drawing, cell, template, row, 10)
    print(f"MAJ3_1 {row} row column 10, single 0.010 um: {excess}")

    assert (excess.narrow_edge, excess.x0, excess.clearance, at_margin("poly.4"),
            excess.x1, excess.wide_edge, excess.reach, at_margin("poly.7")) == \
        pytest.approx((4.080, 4.165, 4.165 - 4.080, 0.075 + 0.01, 4.415, 4.415, 4.415 - 4.165, 0.25), abs=1e-9)
    assert (excess.clearance, excess.reach) == pytest.approx((0.085, 0.25), abs=1e-9)

    # move each gate one grid step from where it is drawn
    poly = gate_stripes(drawing, cell, template, row)
    gate_a, gate_xb = poly[9], poly[11]
    assert (gate_a.net, gate_xb.net) == ("A", "XB")
    faults = excess_faults(measure(moved(drawing, gate_a, STEP), cell, template, row, 10), at_margin)
    assert faults == ["poly.4: excess diffusion 4.165 to 4.415 keeps 0.080 from the narrower gate's poly at "
                      "4.085, needs 0.085"]
    faults = excess_faults(measure(moved(drawing, gate_xb, -STEP), cell, template, row, 10), at_margin)
    assert faults == ["poly.7: excess diffusion reaches 0.245 from the wider gate's poly at 4.410, needs 0.250"]
