"""Rule table and template files, and the spacing guard of the drawing."""

import pytest

from support import CASES
from thickcell.layout.draw import DrawError, self_check, Drawing
from thickcell.layout.geometry import Rect, spacing_errors
from thickcell.layout.rules import RuleError, load_rules
from thickcell.layout.template import TemplateError, load_template

TABLES = CASES / "tables"


def test_missing_rule_table(tmp_path):
    with pytest.raises(RuleError, match="no such rule table"):
        load_rules(tmp_path / "absent.toml")


@pytest.mark.parametrize("name, words", [
    ("garbled_rules.toml", "garbled_rules.toml"),
    ("unknown_kind.toml", "kind 'diagonal'"),
    ("unknown_policy.toml", "contact_policy 'triple'"),
])
def test_bad_rule_table(name, words):
    with pytest.raises(RuleError, match=words):
        load_rules(TABLES / name)


def test_missing_template(tmp_path):
    with pytest.raises(TemplateError, match="no such template"):
        load_template(tmp_path / "absent.toml")


def test_garbled_template():
    with pytest.raises(TemplateError, match="garbled_template.toml"):
        load_template(TABLES / "garbled_template.toml")


def test_margin_applies_to_widths_and_spacings_only(rules):
    at_margin = rules.with_settings(margin=0.03)

    # width and spacing take the margin, cuts and enclosures the kit value
    assert at_margin("li.1") == pytest.approx(0.20)
    assert at_margin("li.3") == pytest.approx(0.20)
    assert at_margin("licon.1") == pytest.approx(0.17)
    assert at_margin("licon.5a") == pytest.approx(0.04)
    assert at_margin("poly.7") == pytest.approx(0.25)


def test_margin_rounds_up_to_the_grid(rules):
    assert rules.with_settings(margin=0.031)("li.3") == pytest.approx(0.205)


@pytest.mark.parametrize("apart, errors", [(0.195, 1), (0.20, 0)])
def test_spacing_guard_at_the_limit(apart, errors):
    first = Rect("locali", 0, 0, 0.2, 1, "A")
    second = Rect("locali", 0.2 + apart, 0, 0.6, 1, "Y")
    assert len(spacing_errors([first, second], "locali", 0.20, "case")) == errors
    assert len(spacing_errors([second, first], "locali", 0.20, "case")) == errors


def test_spacing_guard_ignores_one_net():
    first = Rect("locali", 0, 0, 0.2, 1, "Y")
    second = Rect("locali", 0.3, 0, 0.6, 1, "Y")
    assert spacing_errors([first, second], "locali", 0.20, "case") == []


def test_spacing_guard_counts_corners():
    first = Rect("locali", 0, 0, 0.2, 0.2, "A")
    second = Rect("locali", 0.3, 0.3, 0.5, 0.5, "Y")

    # 0.1 um apart in x and in y is 0.141 um at the corner
    assert len(spacing_errors([first, second], "locali", 0.15, "case")) == 1
    assert spacing_errors([first, second], "locali", 0.14, "case") == []


def test_drawing_guard_stops_the_build(rules, template):
    drawing = Drawing("CASE", 1.44, [Rect("locali", 0, 0, 0.2, 1, "A"), Rect("locali", 0.3, 0, 0.5, 1, "Y")], [])
    with pytest.raises(DrawError, match="locali of A"):
        self_check(drawing, template, rules)
