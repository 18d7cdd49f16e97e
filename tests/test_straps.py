"""Straps on li1 and met1: the reader's joins and the drawn met1 over gate columns."""

import shutil

import pytest

from support import CASES, CELLS
from thickcell.layout import reader
from thickcell.layout.draw import DrawError, Drawing, draw, self_check
from thickcell.layout.geometry import Rect
from thickcell.layout.reader import ReadError, internal_nets, read_cell
from thickcell.layout.retarget import retarget
from thickcell.layout.template import TemplateError


def edited_cell(tmp_path, name, old, new):
    """Copy a cell of the library with one line of its placement replaced."""
    folder = tmp_path / name
    shutil.copytree(CELLS / name, folder)
    place = folder / f"{name}.place.toml"
    lines = place.read_text().splitlines(keepends=True)
    hits = [number for number, line in enumerate(lines) if old in line]
    assert len(hits) == 1, f"expected one line with {old!r} in {place}, found {len(hits)}"
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    place.write_text("".join(lines))
    return folder, hits[0] + 1


def test_xor3_inner_node_without_its_strap_is_rejected(tmp_path, rules, template):
    print("XOR3_1 with the li1 strap of AXB deleted from the placement")
    folder, line = edited_cell(tmp_path, "XOR3_1", '{ net = "AXB", layer = "li1", track = 0, first = 0, last = 0 },', "")

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    message = str(caught.value)
    assert "net AXB is not joined" in message, message
    assert "column 0 N row" in message and "column 0 P row" in message, message
    assert caught.value.line > 0


# N2 joins N landings below the N diffusion and P2 P landings above the P diffusion; N2 on track 10
# would end over P2's landings (see test_library_strap_moved_over_another_nets_landing_is_refused)
@pytest.mark.parametrize("net, track, accepted", [("N2", 0, False), ("N2", 1, True), ("P2", 10, True),
                                                  ("P2", 11, False)])
def test_met1_track_between_the_rails(net, track, accepted, tmp_path, rules, template):
    print(f"MAJ3_1 with its {net} strap on met1 track {track}")
    old = 1 if net == "N2" else 10
    folder, line = edited_cell(tmp_path, "MAJ3_1", f'"{net}", layer = "met1", track = {old},',
                               f'"{net}", layer = "met1", track = {track},')
    if accepted:
        read_cell(folder, template, rules)
        return

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    assert f"met1 track {track} is not between the rails" in str(caught.value)
    assert caught.value.line == line


BAD_ENDS = [
    ("first = 0,", "first = 1,", "met1 strap N2 ends in column 1"),
    ("first = 0, last = 8", "first = 0, last = 0", "met1 strap N2 starts and ends in column 0"),
]


@pytest.mark.parametrize("old, new, words", BAD_ENDS, ids=["on a gate of B", "on one column"])
def test_met1_strap_ends(old, new, words, tmp_path, rules, template):
    print(f"MAJ3_1 with its N2 strap changed from '{old}' to '{new}'")
    strap = '"N2", layer = "met1", track = 1, '
    folder, line = edited_cell(tmp_path, "MAJ3_1", strap + old, strap + new)

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    assert words in str(caught.value)
    assert caught.value.line == line


def test_met1_strap_may_not_cross_another_net(tmp_path, rules, template):
    print("XOR3_1 with C moved onto track 4, where NR2 runs from column 15 to 26")
    folder, line = edited_cell(tmp_path, "XOR3_1", '"C", layer = "met1", track = 6,', '"C", layer = "met1", track = 4,')
    cell = retarget(read_cell(folder, template, rules), rules)

    with pytest.raises(DrawError) as caught:
        draw(cell, template, rules)

    assert "met1 strap NR2 on track 4 crosses met1 of C in pad17" in str(caught.value)


# a met1 head beside another net's line on the next track

def test_head_beside_a_line_is_drawn_up_to_its_limit(rules, template):
    print("the XOR3_1 placement from before the sweep, at 0.03 um, where its heads beside lines still fit")
    at_limit = rules.with_settings(margin=0.03)
    cell = retarget(read_cell(CASES / "straps" / "XOR3_1", template, at_limit), at_limit)

    drawing = draw(cell, template, at_limit)

    # B's head in pad3 on track 4 and NR1's line on track 3 keep exactly m1.2 plus the margin
    line = next(rect for rect in drawing.rects if rect.layer == "metal1" and rect.net == "NR1"
                and rect.y0 == template.met1_line(at_limit, 3)[0])
    heads = [rect for rect in drawing.rects if rect.layer == "metal1" and rect.net == "B"
             and rect.y0 == template.met1_head(at_limit, 4)[0] and line.x0 < rect.x0 < line.x1]
    assert heads, "no head of B lies along the line of NR1"
    assert heads[0].y0 - line.y1 == pytest.approx(at_limit("m1.2"), abs=1e-9)


@pytest.mark.parametrize("margin", [0.035, 0.06])
def test_head_beside_a_line_is_refused_past_its_limit(margin, rules, template):
    print(f"the XOR3_1 placement from before the sweep, at {margin} um")
    past = rules.with_settings(margin=margin)
    place = CASES / "straps" / "XOR3_1" / "XOR3_1.place.toml"

    with pytest.raises(ReadError) as caught:
        read_cell(place.parent, template, past)

    message = str(caught.value)
    assert ("met1 strap NR1 on track 3 ends in column 8, beside met1 strap B on track 4 (columns 3 to 11): "
            "a head beside another net's line keeps m1.2 only up to margin 0.030 um, "
            f"and the table asks {margin:.3f} um") in message, message
    lines = place.read_text().splitlines()
    assert '"NR1", layer = "met1", track = 3' in lines[caught.value.line - 1]


def test_head_beside_a_line_in_another_cell(tmp_path, rules, template):
    print("MAJ3_1 with B moved from track 4 to track 5, beside A on track 6 (columns 3 to 9)")
    folder, line = edited_cell(tmp_path, "MAJ3_1", '"B", layer = "met1", track = 4,', '"B", layer = "met1", track = 5,')
    read_cell(folder, template, rules.with_settings(margin=0.03))

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules.with_settings(margin=0.035))

    # B's head in pad5 lies along A's line, and B comes first in the placement
    message = str(caught.value)
    assert "met1 strap B on track 5 ends in column 5, beside met1 strap A on track 6 (columns 3 to 9)" in message
    assert caught.value.line == line


def test_head_beside_a_line_of_its_own_net_is_drawn(tmp_path, rules, template):
    print("XOR3_1 with NR1's strap from column 8 to 12 moved to track 3, beside NR1's own line on track 4")
    folder, line = edited_cell(tmp_path, "XOR3_1", '"NR1", layer = "met1", track = 2,', '"NR1", layer = "met1", track = 3,')
    at_cap = rules.with_settings(margin=0.06)

    cell = retarget(read_cell(folder, template, at_cap), at_cap)
    drawing = draw(cell, template, at_cap)

    # the two NR1 heads in column 8 and 12 sit under NR1's line on track 4, at less than m1.2 plus
    # the margin, and nothing of another net is beside them; in column 12, where both NR1 straps
    # end, one head spans tracks 3 and 4
    low = template.met1_head(at_cap, 3)
    heads = sorted((rect for rect in drawing.rects if rect.layer == "metal1" and rect.y0 == low[0]),
                   key=lambda rect: rect.x0)
    assert len(heads) == 2 and {rect.net for rect in heads} == {"NR1"}
    assert heads[0].y1 == low[1] and heads[1].y1 == template.met1_head(at_cap, 4)[1]
    assert template.met1_line(at_cap, 4)[0] - low[1] < at_cap("m1.2")


# a met1 strap on the track next to a rail

def test_strap_next_to_the_rail_at_the_cap_and_one_step_past(tmp_path, rules, template):
    print("MAJ3_1, whose N2 strap runs on track 1 next to the VSS rail")
    at_cap = rules.with_settings(margin=0.06)
    cell = retarget(read_cell(CELLS / "MAJ3_1", template, at_cap), at_cap)
    drawing = draw(cell, template, at_cap)
    heads = [rect for rect in drawing.rects if rect.layer == "metal1" and rect.net == "N2"
             and rect.y0 == template.met1_head(at_cap, 1)[0]]
    assert heads
    assert heads[0].y0 - template.rail_width / 2 == pytest.approx(at_cap("m1.2"), abs=1e-9)

    # one step past the cap the template refuses the margin before any cell is read
    past = rules.with_settings(margin=0.065)
    with pytest.raises(TemplateError) as caught:
        template.check_margin(past)
    assert "met1 head on track 1 to the VSS rail is 0.200 um, needs 0.205" in str(caught.value)

    # and the drawing's own check refuses the head if the template's check is passed by
    cell = retarget(read_cell(CELLS / "MAJ3_1", template, past), past)
    with pytest.raises(DrawError) as caught:
        draw(cell, template, past)
    assert "metal1 of N2 at" in str(caught.value) and "are 0.200 apart, need 0.205" in str(caught.value)


def test_output_passes_gate_columns_on_met1(rules, template):
    print("MAJ3_1: XB runs from its landing in column 6 to the inverter gate in column 11")
    cell = retarget(read_cell(CELLS / "MAJ3_1", template, rules), rules)
    drawing = draw(cell, template, rules)
    metal = [rect for rect in drawing.rects if rect.layer == "metal1" and rect.net == "XB"]
    cuts = [rect for rect in drawing.rects if rect.layer == "viali" and rect.net == "XB"]
    gates = {name: [rect for rect in drawing.rects if rect.layer == "poly" and rect.net == name]
             for name in ("C", "A")}

    # the line spans the C and A gate columns between its ends
    line = max(metal, key=lambda rect: rect.width)
    for name, stripes in gates.items():
        assert any(line.x0 < stripe.x0 and stripe.x1 < line.x1 for stripe in stripes), f"XB does not pass gate {name}"

    # two mcons at each end, and no li1 of XB reaches across a gate stripe
    assert len(cuts) == 4
    assert min(cut.x0 for cut in cuts) >= line.x0 and max(cut.x1 for cut in cuts) <= line.x1
    lis = [rect for rect in drawing.rects if rect.layer == "locali" and rect.net == "XB"]
    for stripes in gates.values():
        for stripe in stripes:
            assert not any(li.x0 < stripe.x0 and stripe.x1 < li.x1 and li.y0 < stripe.y1 and stripe.y0 < li.y1
                           for li in lis)


# a net that steps one met1 track at a column: the XOR2_1 case, whose NR runs on track 3 from
# column 1 to 8 and on track 2 from column 8 to 12

STEP_CELL = CASES / "cells" / "XOR2_1"


def cuts_in_column(drawing, net, x0, x1):
    return [rect for rect in drawing.rects if rect.layer == "viali" and rect.net == net and x0 <= rect.x0 < x1]


@pytest.mark.parametrize("policy, count", [("widen", 2), ("double", 2), ("single", 1)])
def test_step_draws_one_head_over_both_tracks(policy, count, rules, template):
    at_cap = rules.with_settings(margin=0.06, policy=policy)
    cell = retarget(read_cell(STEP_CELL, template, at_cap), at_cap)
    drawing = draw(cell, template, at_cap)

    # one NR head reaches from track 2's head to track 3's, with one row of mcons on track 3,
    # the nearer to the li1 of the N landing below
    low, high = template.met1_head(at_cap, 2)[0], template.met1_head(at_cap, 3)[1]
    heads = [rect for rect in drawing.rects if rect.layer == "metal1" and rect.net == "NR"
             and (rect.y0, rect.y1) == (low, high)]
    assert len(heads) == 1, heads
    cuts = cuts_in_column(drawing, "NR", heads[0].x0, heads[0].x1)
    print(f"NR at the step, {policy} 0.060 um: head {heads[0]}, mcons {cuts}")
    assert len(cuts) == count
    assert {cut.y0 for cut in cuts} == {round(template.met1_track(3) - at_cap("ct.1") / 2, 6)}
    assert f"NR (met1 tracks 2 and 3, column 8)" in drawing.single_cut or count == 2


def test_self_check_names_ct2_at_the_step_without_the_shared_head(monkeypatch, rules, template):
    # each end drawn with its own head: mcons one track pitch apart, 0.20 um
    from thickcell.layout.draw import ends
    monkeypatch.setattr(ends, "shared_ends", lambda pairs: [[number] for number in range(len(pairs))])
    last = rules.with_settings(margin=0.01)
    draw(retarget(read_cell(STEP_CELL, template, last), last), template, last)

    past = rules.with_settings(margin=0.015)
    with pytest.raises(DrawError) as caught:
        draw(retarget(read_cell(STEP_CELL, template, past), past), template, past)
    message = str(caught.value)
    print(message)
    assert "viali of NR at" in message and "are 0.200 apart, need 0.205 (ct.2)" in message, message


@pytest.mark.parametrize("apart, margin, errors", [(0.20, 0.01, 0), (0.20, 0.015, 1), (0.205, 0.015, 0)])
def test_self_check_spaces_cuts_of_one_net(apart, margin, errors, rules, template):
    first = Rect("viali", 0, 0, 0.17, 0.17, "NR")
    second = Rect("viali", 0, 0.17 + apart, 0.17, 0.34 + apart, "NR")
    at_margin = rules.with_settings(margin=margin)
    for rects in ([first, second], [second, first]):
        drawing = Drawing("CASE", 1.44, rects, [])
        if errors:
            with pytest.raises(DrawError, match=r"viali of NR .* need 0\.205 \(ct\.2\)"):
                self_check(drawing, template, at_margin)
        else:
            self_check(drawing, template, at_margin)


def test_step_of_two_tracks_keeps_two_heads(rules, template):
    print("XOR3_1: NR1 ends in column 12 on tracks 2 and 4, which are 0.57 um apart in mcons")
    cell = retarget(read_cell(CELLS / "XOR3_1", template, rules), rules)
    drawing = draw(cell, template, rules)
    heads = [rect for rect in drawing.rects if rect.layer == "metal1" and rect.net == "NR1"
             and (rect.y0, rect.y1) in (template.met1_head(rules, 2), template.met1_head(rules, 4))]
    assert len(heads) == 4


def test_shared_head_joins_both_rows(tmp_path, rules, template):
    print("XOR2_1 with NR's li1 in column 12 left out and its straps on tracks 4 and 5, "
          "which end in column 12 on the N and the P landing")
    folder = tmp_path / "XOR2_1"
    shutil.copytree(STEP_CELL, folder)
    place = folder / "XOR2_1.place.toml"
    text = place.read_text()
    for old, new in (('  { net = "NR", layer = "li1", track = 0, first = 12, last = 12 },\n', ""),
                     ('track = 3, first = 1, last = 8', 'track = 5, first = 1, last = 12'),
                     ('track = 2, first = 8, last = 12', 'track = 4, first = 8, last = 12')):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    place.write_text(text)

    # the reader counts the shared head as a join of both rows, and the head reaches both landings
    for policy in ("widen", "double", "single"):
        at_zero = rules.with_settings(margin=0.0, policy=policy)
        drawing = draw(retarget(read_cell(folder, template, at_zero), at_zero), template, at_zero)
        low, high = template.met1_head(at_zero, 4)[0], template.met1_head(at_zero, 5)[1]
        heads = [rect for rect in drawing.rects if rect.layer == "metal1" and (rect.y0, rect.y1) == (low, high)]
        assert len(heads) == 1 and heads[0].net == "NR"
        risers = [rect for rect in drawing.rects if rect.layer == "locali" and rect.net == "NR"
                  and heads[0].x0 <= rect.x0 < heads[0].x1]
        assert min(rect.y0 for rect in risers) < template.n_zone[1] and max(rect.y1 for rect in risers) > \
            template.p_zone[0], risers


# a met1 end whose net lands only in the far row: TMUX2_1, a transmission-gate multiplexer whose
# YB strap on track 1 ends in column 8, where YB lands only in the P row

OVER_LANDING = CASES / "straps" / "end_over_landing" / "TMUX2_1"
OVER_EMPTY_ROW = CASES / "straps" / "end_over_empty_row" / "TMUX2_1"
OVER_INNER_NET = CASES / "straps" / "end_over_inner_net" / "NAND2_1"
SAMPLE = [("widen", 0.0), ("widen", 0.03), ("widen", 0.06), ("double", 0.06), ("single", 0.06)]


def strap_line(place, words):
    lines = place.read_text().splitlines()
    hits = [number for number, line in enumerate(lines, 1) if words in line]
    assert len(hits) == 1, f"expected one line with {words!r} in {place}, found {len(hits)}"
    return hits[0]


def riser_across(drawing, template, rules, net, track):
    """li1 of the net that reaches from the mcons on a track below the N diffusion up into the P zone."""
    cut = template.met1_track(track) - rules("ct.1") / 2
    return [rect for rect in drawing.rects if rect.layer == "locali" and rect.net == net
            and rect.y0 <= cut and rect.y1 >= template.p_zone[0]]


@pytest.mark.parametrize("policy, margin", SAMPLE)
def test_met1_end_over_another_nets_landing_is_refused(policy, margin, rules, template):
    print(f"TMUX2_1 with YB on track 1 ending over the N landing of A0B, {policy} {margin:.3f} um")
    place = OVER_LANDING / "TMUX2_1.place.toml"

    with pytest.raises(ReadError) as caught:
        read_cell(OVER_LANDING, template, rules.with_settings(margin=margin, policy=policy))

    error = caught.value
    message = str(error)
    line = strap_line(place, '{ net = "YB", layer = "met1", track = 1, first = 8, last = 10 }')
    assert (str(error.path), error.line) == (str(place), line), message
    assert message.startswith(f"{place}:{line}: met1 strap YB on track 1 ends in column 8 over the N landing "
                              f"of A0B, and YB lands there only in the P row"), message
    assert "li.3, m1.2 and ct.2" in message, message


def test_library_strap_moved_over_another_nets_landing_is_refused(tmp_path, rules, template):
    print("MAJ3_1 with its N2 strap moved from met1 track 1 to track 10, above the P landings of P2")
    folder, line = edited_cell(tmp_path, "MAJ3_1", '"N2", layer = "met1", track = 1,', '"N2", layer = "met1", track = 10,')

    with pytest.raises(ReadError) as caught:
        read_cell(folder, template, rules)

    message = str(caught.value)
    assert caught.value.line == line, message
    assert "met1 strap N2 on track 10 ends in column 0 over the P landing of P2, and N2 lands there only in the " \
           "N row" in message, message


def test_met1_end_over_another_nets_landing_stops_the_self_check_unless_refused(monkeypatch, rules, template):
    print("TMUX2_1 with YB ending over A0B's landing, with the reader's refusal taken out, widen 0.030 um")
    monkeypatch.setattr(reader, "_check_end_rows", lambda *arguments: None)
    at_table = rules.with_settings(margin=0.03, policy="widen")
    cell = retarget(read_cell(OVER_LANDING, template, at_table), at_table)

    with pytest.raises(DrawError) as caught:
        draw(cell, template, at_table)

    message = str(caught.value)
    print(message)
    assert "locali of A0B at" in message and "need 0.200 (li.3)" in message, message


@pytest.mark.parametrize("policy, margin", SAMPLE)
def test_met1_end_across_an_empty_row_is_drawn(policy, margin, rules, template):
    print(f"TMUX2_1 with YB on track 1 ending in column 8 across an empty N row, {policy} {margin:.3f} um")
    at_margin = rules.with_settings(margin=margin, policy=policy)
    cell = read_cell(OVER_EMPTY_ROW, template, at_margin)
    assert cell.columns[8].n is None and cell.columns[8].p == ("net", "YB")

    # the drawing runs its self-check before it returns
    drawing = draw(retarget(cell, at_margin), template, at_margin)

    assert riser_across(drawing, template, at_margin, "YB", 1), "no li1 of YB reaches from track 1 to the P row"


@pytest.mark.parametrize("policy, margin", SAMPLE)
def test_met1_end_over_an_uncontacted_landing_is_drawn(policy, margin, rules, template):
    print(f"NAND2_1 with Y on track 1 ending in column 2 over N1, which joins the N stack with no contact, "
          f"{policy} {margin:.3f} um")
    at_margin = rules.with_settings(margin=margin, policy=policy)
    cell = read_cell(OVER_INNER_NET, template, at_margin)
    assert cell.columns[2].n == ("net", "N1") and internal_nets(cell, cell.devices) == {"N1"}

    # the drawing runs its self-check before it returns
    drawing = draw(retarget(cell, at_margin), template, at_margin)

    assert riser_across(drawing, template, at_margin, "Y", 1), "no li1 of Y reaches from track 1 to the P row"
