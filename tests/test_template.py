"""Template figures: li1 pitch and the margin cap."""

import os
import re
from pathlib import Path

import pytest

from support import CASES, CELLS, RULES, TEMPLATE, build_command, left_behind, outputs, seed_outputs
from thickcell.cli import main
from thickcell.layout.template import TemplateError, load_template

CAP_RULES = ("difftap.15b", "difftap.18")


@pytest.mark.parametrize("margin, pitch", [(0.03, 0.40), (0.06, 0.46)])
def test_li_pitch(margin, pitch, rules, template):
    at_margin = rules.with_settings(margin=margin)

    # work the pitch out from the kit minimums
    expected = at_margin.kit("li.1") + at_margin.kit("li.3") + 2 * margin
    assert expected == pytest.approx(pitch, abs=1e-9)

    assert template.li_pitch(at_margin) == pytest.approx(pitch, abs=1e-9)


def test_margin_cap_of_committed_template(rules, template):
    cap = template.margin_cap(rules)

    # the met1 head on track 1, 0.555 um up: its mcon starts at 0.555 - 0.085 = 0.47 um and its met1
    # 0.03 um lower (m1.4), so it keeps 0.44 - 0.24 = 0.20 um from the 0.48 um rail, which is m1.2
    # (0.14 um) plus a margin of 0.06 um
    assert cap.margin == pytest.approx(0.06, abs=1e-9)
    assert cap.rule == "m1.2"
    assert "met1 head on track 1 to the VSS rail is 0.200 um, needs 0.205" in cap.detail


def test_check_margin_at_cap_and_one_step_past(rules, template):
    template.check_margin(rules.with_settings(margin=0.06))

    with pytest.raises(TemplateError) as caught:
        template.check_margin(rules.with_settings(margin=0.065))
    message = str(caught.value)
    assert "(0.06 um)" in message
    assert "m1.2, met1 head on track 1 to the VSS rail" in message, message


def test_fixed_edges_alone_would_reach_0_09(rules, template):
    """The rules of the zone and well edges, without the met1 rules, hold up to 0.09 um."""
    names = ("difftap.15b", "difftap.18", "difftap.20", "licon.14")
    assert not [found for found in template.shortfalls(rules.with_settings(margin=0.09)) if found[0] in names]
    past = [found for found in template.shortfalls(rules.with_settings(margin=0.095)) if found[0] in names]
    assert past and past[0][0] in CAP_RULES


@pytest.mark.parametrize("margin, room, drawn", [(0.0, 0.17, 0.17), (0.03, 0.155, 0.155), (0.06, 0.14, 0.14),
                                                 (0.065, 0.1375, 0.135)])
def test_router_via_room_by_hand(margin, room, drawn, rules, template):
    """The via between two straps: track pitch 0.37 um, less half the via's 0.26 um of met1 in y,
    less half the strap's m1.1 of 0.14 um plus the margin, is 0.17 um less half the margin.
    A strap whose half width falls between grid points starts on the grid point below, so at
    0.065 um the via keeps 0.14 um below it and 0.135 um above."""
    at_margin = rules.with_settings(margin=margin)
    assert 0.37 - 0.26 / 2 - (0.14 + margin) / 2 == pytest.approx(room, abs=1e-9)
    room = drawn

    found = [detail for rule, detail in template.shortfalls(at_margin) if rule == "router met1 spacing"]
    if room >= 0.14:
        assert found == []
    else:
        assert found == [f"the router's via met1 on a free track between two met1 straps keeps {room:.4f} um, "
                         "the technology LEF asks 0.140"]


def test_router_via_binds_a_taller_via(rules):
    template = shifted_template("router_via_taller")

    cap = template.margin_cap(rules)

    # 0.37 - 0.135 - (0.14 + m) / 2 >= 0.14 holds up to m = 0.05 um; at 0.055 um the strap above
    # the via starts on the grid point below its centre less half its width, which leaves 0.135 um
    assert cap.margin == pytest.approx(0.05, abs=1e-9)
    assert cap.rule == "router met1 spacing"
    template.check_margin(rules.with_settings(margin=0.05))
    with pytest.raises(TemplateError) as caught:
        template.check_margin(rules.with_settings(margin=0.055))
    assert "router met1 spacing" in str(caught.value)
    assert "keeps 0.1350 um" in str(caught.value)


def test_worst_met1_rule_is_named_first(rules, template):
    """At 0.095 um the strap on track 1 is short of m1.2 by 0.040 um and its head by 0.035 um:
    the line is named; at 0.065 um only the head is short (0.005 um) and the via (0.0025 um)."""
    past = template.shortfalls(rules.with_settings(margin=0.095))
    assert past[0] == ("m1.2", "met1 strap on track 1 to the VSS rail is 0.195 um, needs 0.235")
    assert ("m1.2", "met1 head on track 1 to the VSS rail is 0.200 um, needs 0.235") in past

    just = template.shortfalls(rules.with_settings(margin=0.065))
    assert [rule for rule, detail in just] == ["m1.2", "m1.2", "router met1 spacing"]
    assert "head on track 1" in just[0][1] and "head on track 10" in just[1][1]


def test_template_without_router_fails():
    with pytest.raises(TemplateError) as caught:
        shifted_template("no_router")
    assert "missing or malformed entry" in str(caught.value)
    assert "router" in str(caught.value)


@pytest.mark.parametrize("margin, fits", [(0.03, True), (0.035, False)])
def test_head_beside_a_line_by_hand(margin, fits, rules, template):
    """A head 0.23 um tall on one track and a line m1.1 plus the margin wide on the next keep
    0.37 - 0.115 - (0.14 + m) / 2 = 0.185 - m/2 um, against m1.2 of 0.14 um plus m."""
    at_margin = rules.with_settings(margin=margin)
    room = 0.185 - margin / 2
    assert template.head_beside_line(at_margin) == pytest.approx(round(room, 3), abs=0.0026)
    assert (template.head_beside_line(at_margin) >= at_margin("m1.2") - 1e-9) == fits
    assert template.head_beside_line_limit(rules) == pytest.approx(0.03, abs=1e-9)


SHIFTED = [
    ("n_zone_top_up", "difftap.18", "difftap.15b"),
    ("n_zone_bottom_down", "difftap.15b", "difftap.18"),
]


def shifted_template(folder):
    path = CASES / "template" / folder / "thick12.toml"
    assert path.is_file(), f"case input {path} is missing"
    return load_template(path)


@pytest.mark.parametrize("folder, binding, other", SHIFTED, ids=[row[0] for row in SHIFTED])
def test_margin_cap_names_the_nearer_rule(folder, binding, other, rules):
    template = shifted_template(folder)

    cap = template.margin_cap(rules)

    assert cap.margin == pytest.approx(0.05, abs=1e-9)
    assert cap.rule == binding

    # one grid step past the cap breaks the binding rule alone
    template.check_margin(rules.with_settings(margin=0.05))
    with pytest.raises(TemplateError) as caught:
        template.check_margin(rules.with_settings(margin=0.055))
    assert binding in str(caught.value)
    assert other not in str(caught.value)


@pytest.mark.parametrize("folder, binding, other", SHIFTED, ids=[row[0] for row in SHIFTED])
def test_check_margin_names_the_worst_rule(folder, binding, other, rules):
    template = shifted_template(folder)

    # at 0.095 um both rules are broken, the binding one by 0.045 um and the other by 0.005 um,
    # and the met1 rules by 0.040 um at most
    with pytest.raises(TemplateError) as caught:
        template.check_margin(rules.with_settings(margin=0.095))

    message = str(caught.value)
    assert "(0.05 um)" in message
    assert binding in message, message


def test_cli_margin_past_cap_leaves_no_outputs(tmp_path, capsys):
    build = tmp_path / "build"
    seed_outputs(build, "INV_1")

    status = main(build_command(["INV_1"], CELLS, build, "--margin", "0.095"))

    assert status == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("thickcell: "), error
    assert "past what the template supports (0.06 um): m1.2" in error, error
    assert not any(path.exists() for path in outputs(build, "INV_1"))
    assert left_behind(build, "INV_1") == []


def test_cli_margin_prints_the_cap_and_the_head_limit(capsys):
    status = main(["margin", "--rules", str(RULES), "--template", str(TEMPLATE)])

    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("supported margin: 0.060 um; the next grid step breaks m1.2 "
                        "(met1 head on track 1 to the VSS rail is 0.200 um, needs 0.205)")
    assert lines[1].startswith("a met1 head beside another net's met1 line on the next track keeps m1.2 up to 0.030 um")


@pytest.mark.parametrize("margin, short", [(0.07, False), (0.075, True)])
def test_strap_line_next_to_the_rail(margin, short, rules, template):
    """A strap on track 1 is m1.1 plus the margin wide, centred 0.555 um up: it keeps
    0.555 - 0.07 - m/2 - 0.24 = 0.245 - m/2 um from the rail, which is m1.2 plus m up to 0.07 um."""
    found = [detail for rule, detail in template.shortfalls(rules.with_settings(margin=margin))
             if detail.startswith("met1 strap on track 1 to the VSS rail")]
    assert bool(found) == short
    if short:
        assert found == ["met1 strap on track 1 to the VSS rail is 0.205 um, needs 0.215"]


def test_router_figures_match_the_technology_lef(template):
    """The template's [router] figures against the kit's technology LEF on this machine."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    assert path.is_file(), f"no technology LEF at {path}; set PDK_ROOT"
    text = path.read_text()
    print(f"reading {path}")

    # met1 of via M1M2_PR
    via = re.search(r"^VIA M1M2_PR DEFAULT(.*?)^END M1M2_PR", text, re.S | re.M)
    assert via, "no VIA M1M2_PR in the technology LEF"
    rect = re.search(r"LAYER met1 ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", via.group(1))
    assert rect, "no met1 RECT in VIA M1M2_PR"
    x0, y0, x1, y1 = (float(value) for value in rect.groups())
    assert (round(x1 - x0, 6), round(y1 - y0, 6)) == template.via_met1

    # met1 spacing of the narrowest width
    layer = re.search(r"^LAYER met1\b(.*?)^END met1", text, re.S | re.M)
    assert layer, "no LAYER met1 in the technology LEF"
    table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH 0\s+WIDTH 0 ([\d.]+)", layer.group(1))
    assert table, "no met1 SPACINGTABLE in the technology LEF"
    assert float(table.group(1)) == template.router_met1_space
