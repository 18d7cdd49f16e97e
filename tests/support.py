"""Paths and build helpers for the tests."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "sky130_thick.toml"
TEMPLATE = ROOT / "template" / "thick12.toml"
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"


def cell_names():
    return sorted(path.name for path in CELLS.iterdir() if path.is_dir())


def cells_of_kind(kind):
    names = []
    for name in cell_names():
        placement = tomllib.loads((CELLS / name / f"{name}.place.toml").read_text())
        if placement.get("kind", "logic") == kind:
            names.append(name)
    return names


def build_command(names, cells_folder, build, *extra):
    return ["build", *names, "--cells-folder", str(cells_folder), "--rules", str(RULES),
            "--template", str(TEMPLATE), "--build", str(build), *extra]


def outputs(build, name):
    return [build / "spice" / f"{name}.spice", build / "mag" / f"{name}.mag", build / "gds" / f"{name}.gds",
            build / "lef" / f"{name}.lef", build / "cells" / f"{name}.json"]


def seed_outputs(build, name):
    """Leave a stale copy of every output, as an earlier build would."""
    for path in outputs(build, name):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")


def left_behind(build, name):
    return sorted(str(path.relative_to(build)) for path in build.rglob(f"{name}.*"))
