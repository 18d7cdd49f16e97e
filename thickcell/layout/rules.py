"""Rule table."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = ("width", "spacing", "enclosure", "extension", "area", "cut", "device")
POLICIES = ("widen", "double", "single")


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layers: tuple
    min_um: float
    about: str = ""


def snap_up(value, grid):
    """Round up to the grid, forgiving float noise below a thousandth of a step."""
    steps = value / grid
    return round(math.ceil(steps - 1e-6) * grid, 6)


def snap_down(value, grid):
    steps = value / grid
    return round(math.floor(steps + 1e-6) * grid, 6)


class RuleTable:
    def __init__(self, rules, margin, policy, grid=0.005, path=None):
        if policy not in POLICIES:
            raise RuleError(f"{path}: contact_policy '{policy}' is not one of {', '.join(POLICIES)}")
        if margin < 0:
            raise RuleError(f"{path}: margin_um must not be negative")
        self.rules = {rule.name: rule for rule in rules}
        self.margin = margin
        self.policy = policy
        self.grid = grid
        self.path = path

    def with_settings(self, margin=None, policy=None):
        return RuleTable(self.rules.values(),
                         self.margin if margin is None else margin,
                         self.policy if policy is None else policy,
                         self.grid, self.path)

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise RuleError(f"{self.path}: rule '{name}' is missing from the table") from None

    def kit(self, name):
        """The kit minimum alone."""
        return self.rule(name).min_um

    def __call__(self, name, margin=None):
        """The value that drawing must meet: width and spacing rules take the margin."""
        rule = self.rule(name)
        value = rule.min_um
        if rule.kind in ("width", "spacing"):
            value += self.margin if margin is None else margin
        return snap_up(value, self.grid)

    def half(self, name):
        """Half a spacing rule, kept from a cell side so that abutted cells meet the whole rule."""
        return snap_up(self(name) / 2, self.grid)

    def snap(self, value):
        return snap_up(value, self.grid)


def load_rules(path, margin=None, policy=None):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None

    rules = []
    for index, entry in enumerate(data.get("rule", [])):
        where = f"{path}: rule {index + 1}"
        try:
            rule = Rule(entry["name"], entry["kind"], tuple(entry["layers"]),
                        float(entry["min_um"]), entry.get("about", ""))
        except (KeyError, TypeError, ValueError) as error:
            raise RuleError(f"{where}: needs name, kind, layers and min_um ({error})") from None
        if rule.kind not in KINDS:
            raise RuleError(f"{where} ({rule.name}): kind '{rule.kind}' is not one of {', '.join(KINDS)}")
        if not 1 <= len(rule.layers) <= 2:
            raise RuleError(f"{where} ({rule.name}): one or two layers")
        rules.append(rule)
    if not rules:
        raise RuleError(f"{path}: no [[rule]] entries")

    try:
        table_margin = float(data["margin_um"])
        table_policy = data["contact_policy"]
    except (KeyError, ValueError) as error:
        raise RuleError(f"{path}: needs margin_um and contact_policy ({error})") from None
    return RuleTable(rules,
                     table_margin if margin is None else margin,
                     table_policy if policy is None else policy,
                     float(data.get("grid_um", 0.005)), path)
