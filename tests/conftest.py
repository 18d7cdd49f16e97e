"""Shared fixtures."""

import pytest

from support import CELLS, RULES, TEMPLATE, build_command, cell_names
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
