"""Template figures: li1 pitch and the margin cap."""

import pytest

from support import CASES, CELLS, build_command, left_behind, outputs, seed_outputs
from thickcell.cli import main
from thickcell.template import TemplateError, load_template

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

    assert cap.margin == pytest.approx(0.09, abs=1e-9)
    assert cap.rule in CAP_RULES


def test_check_margin_at_cap_and_one_step_past(rules, template):
    template.check_margin(rules.with_settings(margin=0.09))

    with pytest.raises(TemplateError) as caught:
        template.check_margin(rules.with_settings(margin=0.095))
    message = str(caught.value)
    assert "0.09 um" in message
    assert any(rule in message for rule in CAP_RULES), message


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

    assert cap.margin == pytest.approx(0.07, abs=1e-9)
    assert cap.rule == binding

    # one grid step past the cap breaks the binding rule alone
    template.check_margin(rules.with_settings(margin=0.07))
    with pytest.raises(TemplateError) as caught:
        template.check_margin(rules.with_settings(margin=0.075))
    assert binding in str(caught.value)
    assert other not in str(caught.value)


@pytest.mark.parametrize("folder, binding, other", SHIFTED, ids=[row[0] for row in SHIFTED])
def test_check_margin_names_the_worst_rule(folder, binding, other, rules):
    template = shifted_template(folder)

    # at 0.095 um both rules are broken, the binding one by 0.025 um and the other by 0.005 um
    with pytest.raises(TemplateError) as caught:
        template.check_margin(rules.with_settings(margin=0.095))

    message = str(caught.value)
    assert "(0.07 um)" in message
    assert binding in message, message


def test_cli_margin_past_cap_leaves_no_outputs(tmp_path, capsys):
    build = tmp_path / "build"
    seed_outputs(build, "INV_1")

    status = main(build_command(["INV_1"], CELLS, build, "--margin", "0.095"))

    assert status == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("thickcell: "), error
    assert any(rule in error for rule in CAP_RULES), error
    assert not any(path.exists() for path in outputs(build, "INV_1"))
    assert left_behind(build, "INV_1") == []
