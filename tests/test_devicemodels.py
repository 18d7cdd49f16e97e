"""Trimmed device model tests."""

import pytest

from thickcell.devicemodels import ModelError, called, trim, write_trimmed

LIBRARY = """* made-up library
.lib tt
.param corner_factor=1
.include "parts/parameters.spice"
.lib "parts/models.spice" fets
.endl tt
.lib ss
.param corner_factor=2
.endl ss
"""

PARAMETERS = """* parameters
.param sw_vth = {0.1*corner_factor}
+ sw_tox = 4e-9
.option scale=1.0u
.model unused_model nmos level=54
"""

MODELS = """* models
.lib fets
.model shared_model nmos level=54 vth0=0.5
.subckt wanted d g s b
Mwanted d g s b inner_model l=1 w=1
.model inner_model.1 nmos level=54
.ends wanted
.subckt caller d g s b
xinner d g s b
+ wanted w=1
.ends caller
.subckt other d g s b
Mother d g s b shared_model
.ends other
.endl fets
"""


@pytest.fixture
def library(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "parameters.spice").write_text(PARAMETERS)
    (tmp_path / "parts" / "models.spice").write_text(MODELS)
    path = tmp_path / "library.spice"
    path.write_text(LIBRARY)
    return path


def test_trim_keeps_parameters_and_the_called_subcircuits(library):
    text = trim(library, "tt", ["caller"])
    assert ".param corner_factor=1" in text and ".param sw_vth = {0.1*corner_factor}\n+ sw_tox = 4e-9" in text
    assert ".option scale=1.0u" in text
    assert ".subckt caller" in text and ".subckt wanted" in text and ".model inner_model.1" in text
    assert ".subckt other" not in text and "unused_model" not in text and "shared_model" not in text
    assert text.index(".param sw_vth") < text.index(".subckt caller")


def test_trim_keeps_a_top_level_model_that_a_subcircuit_calls(library):
    text = trim(library, "tt", ["other"])
    assert ".model shared_model" in text and ".subckt wanted" not in text


def test_trim_reads_only_its_section(library):
    assert ".param corner_factor=2" in trim(library, "ss", []) and "corner_factor=1" not in trim(library, "ss", [])


@pytest.mark.parametrize("section, names, message", [
    ("ff", ["caller"], "no section ff"),
    ("tt", ["missing"], "section tt has no subcircuit missing"),
])
def test_trim_fails_with_the_library_path(library, section, names, message):
    with pytest.raises(ModelError, match=message) as error:
        trim(library, section, names)
    assert str(library) in str(error.value)


def test_trim_fails_on_a_missing_include(library):
    (library.parent / "parts" / "parameters.spice").unlink()
    with pytest.raises(ModelError, match=f"{library.parent / 'parts' / 'parameters.spice'}: no such model file"):
        trim(library, "tt", ["caller"])


def test_trim_fails_on_a_subcircuit_with_no_end(library):
    (library.parent / "parts" / "models.spice").write_text(MODELS.replace(".ends other\n", ""))
    with pytest.raises(ModelError, match="no .ends|no .endl"):
        trim(library, "tt", ["caller"])


def test_called_subcircuits_leave_out_those_defined(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL A Y VDD VSS\nX0 Y A VSS VSS nfet_made w=0.74 l=0.5\nX1 Y A VDD VDD pfet_made\n"
                       "+ w=1.12 l=0.5\nX2 A Y INNER\nC0 A Y 1e-16\n.ends CELL\n.subckt INNER A Y\n.ends INNER\n")
    assert called([netlist]) == ["nfet_made", "pfet_made"]


def test_an_instance_that_calls_nothing_fails_with_its_path(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL A Y\nX0 w=1\n.ends CELL\n")
    with pytest.raises(ModelError, match=f"{netlist}: an instance calls no subcircuit: X0"):
        called([netlist])


def test_trimmed_file_is_written(library, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL A Y\nX0 A Y A Y caller\n.ends CELL\n")
    path = write_trimmed(library, "tt", [netlist], tmp_path / "models" / "tt.spice")
    assert path.is_file() and ".subckt wanted" in path.read_text()
