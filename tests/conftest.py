"""Shared fixtures."""

import pytest

from support import CELLS, ROOT, RULES, TEMPLATE, build_command, cell_names
from thickcell.characterise import load_settings, logic_cells
from thickcell.cli import main
from thickcell.rules import load_rules
from thickcell.template import load_template


@pytest.fixture(scope="session")
def rules():
    return load_rules(RULES)


@pytest.fixture(scope="session")
def template():
    return load_template(TEMPLATE)


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """Every cell in cells/, built with one Magic run."""
    build = tmp_path_factory.mktemp("build")
    names = cell_names()
    assert names, f"no cells in {CELLS}"
    assert main(build_command(names, CELLS, build)) == 0
    return build


@pytest.fixture(scope="session")
def settings():
    return load_settings(ROOT / "template" / "characterise.toml")


@pytest.fixture(scope="session")
def cells(template, rules):
    """The logic cells of cells/, read with their functions."""
    return {cell.name: cell for cell in logic_cells(["INV_1", "MAJ3_1", "XOR3_1"], CELLS, template, rules)}
