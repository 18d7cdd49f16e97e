"""Shared fixtures."""

import shlex

import pytest

from support import CELLS, ROOT, RULES, TEMPLATE, build_command, built_folder, cell_names, run_extract
from thickcell.cli import main
from thickcell.layout.rules import load_rules
from thickcell.layout.template import load_template
from thickcell.views.characterise import load_settings, logic_cells


def pytest_addoption(parser):
    parser.addoption("--built", default=None,
                     help="the build folder of make cells lib block, for the tests marked built")
    parser.addoption("--wide", default=None,
                     help="the wide variant's folder of make sweep, with its block, for the tests marked built")
    parser.addoption("--variants", default=None,
                     help="the folder of make variants, one folder a variant, for the tests marked built")


@pytest.fixture(scope="session")
def built(request):
    """The folder of make cells, lib and block: built cells, extracted netlists, Liberty and the main block."""
    return built_folder(request, "--built", "make cells lib block")


@pytest.fixture(scope="session")
def wide(request):
    """The wide variant's folder of make sweep, with the block built from its cells."""
    return built_folder(request, "--wide", "make sweep")


@pytest.fixture(scope="session")
def variants(request):
    """The folder of make variants: every variant of the sweep with its comparison."""
    return built_folder(request, "--variants", "make variants")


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
def config(library, tmp_path_factory):
    """A signoff configuration whose layout, schematic and LEF are the test build's."""
    path = tmp_path_factory.mktemp("signoff") / "thickcell.toml"
    path.write_text(f'include = "{ROOT}/signoff/thickcell.limits.toml"\n\n'
                    f'[vars]\nlayout = "{library}/gds/{{cell}}.gds"\n\n'
                    f'[library]\ncells = ["INV_1", "TAP"]\nlayout = "$layout"\n'
                    f'schematic = "{library}/spice/{{cell}}.spice"\n'
                    f'lef = ["{library}/lef/{{cell}}.lef", "{library}/lef/thick12_site.lef"]\ntap = "TAP"\n')
    return path


@pytest.fixture(scope="session")
def extracted_inv1(library, config, tmp_path_factory):
    """INV_1 of the test build as signoff extract writes it, for the characteriser and cut study tests."""
    timeout = 300
    folder = tmp_path_factory.mktemp("extracted")
    netlist = folder / "INV_1.spice"
    command = ["signoff", "extract", str(config), "INV_1", "-D", f"layout={library / 'gds' / 'INV_1.gds'}",
               "--to", str(folder), "--out", str(folder / "logs"), "-j", "1"]
    printed = run_extract(command, folder, timeout)
    output = f"{shlex.join(command)}:\n{printed}"
    # signoff names the netlist that it wrote relative to the folder that it ran in
    wrote = [(folder / line.removeprefix("wrote ").strip()).resolve()
             for line in printed.splitlines() if line.startswith("wrote ")]
    assert wrote == [netlist.resolve()], output
    assert netlist.is_file(), output
    return netlist


@pytest.fixture(scope="session")
def settings():
    return load_settings(ROOT / "template" / "characterise.toml")


@pytest.fixture(scope="session")
def cells(template, rules):
    """The logic cells of cells/, read with their functions."""
    return {cell.name: cell for cell in logic_cells(["INV_1", "MAJ3_1", "XOR3_1"], CELLS, template, rules)}
