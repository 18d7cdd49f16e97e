"""Trimmed device model tests."""

import pytest

from thickcell.views.devicemodels import ModelError, called, number, sizes, trim, write_trimmed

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


# model bins

BINNED = """* binned models
.lib fets
.subckt binned d g s b
Mbinned d g s b bin_model l={l} w={w}
.model bin_model.1 nmos level=54 lmin=5e-7 lmax=6e-7 wmin=4.2e-7 wmax=7.5e-7
.model bin_model.2 nmos level=54 lmin=5e-7 lmax=6e-7 wmin=7.5e-7
+ wmax=1e-6
.model bin_model.3 nmos level=54 lmin=6e-7 lmax=8e-7 wmin=4.2e-7 wmax=7.5e-7
.model bin_model.4 nmos level=54 vth0=0.5
.ends binned
.endl fets
"""


@pytest.fixture
def bins(library):
    (library.parent / "parts" / "models.spice").write_text(BINNED)
    return library


def kept_bins(text):
    return [number for number in range(1, 5) if f".model bin_model.{number} " in text]


@pytest.mark.parametrize("sizes, kept", [
    ({(0.5, 0.64)}, [1, 4]),
    ({(0.5, 0.89)}, [2, 4]),
    ({(0.5, 0.64), (0.7, 0.64)}, [1, 3, 4]),
    ({(0.6, 0.75)}, [1, 2, 3, 4]),
])
def test_trim_keeps_the_bins_that_hold_the_sizes(bins, sizes, kept):
    # a size on the edge between bins keeps both, as ngspice picks between them; a model with no bin
    # limits is always kept
    text = trim(bins, "tt", ["binned"], {"binned": sizes})
    assert kept_bins(text) == kept
    assert "wmin=7.5e-7\n+ wmax=1e-6" in text or 2 not in kept


def test_trim_keeps_every_bin_with_no_sizes(bins):
    assert kept_bins(trim(bins, "tt", ["binned"])) == [1, 2, 3, 4]
    assert kept_bins(trim(bins, "tt", ["binned"], {"binned": set()})) == [1, 2, 3, 4]


@pytest.mark.parametrize("size", [(0.5, 1.01), (0.49, 0.64), (0.81, 0.64)])
def test_size_that_no_bin_holds_fails_with_the_library_path(bins, size):
    with pytest.raises(ModelError, match="no model bin of binned holds") as error:
        trim(bins, "tt", ["binned"], {"binned": {size}})
    assert str(bins) in str(error.value)


def test_sizes_of_the_netlists(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt CELL A Y VDD VSS\nX0 Y A VSS VSS nfet_made w=0.74 l=0.5\nX1 Y A VDD VDD pfet_made\n"
                       "+ w=1.12 l=0.5\nX2 Y A VSS VSS nfet_made w=1.28 l=0.5 nf=2\nX3 A Y INNER\nX4 A Y odd_made l=1u\n"
                       ".ends CELL\n")
    assert sizes([netlist]) == {"nfet_made": {(0.5, 0.74), (0.5, 1.28), (0.5, 0.64)}, "pfet_made": {(0.5, 1.12)},
                                "inner": set(), "odd_made": set()}


@pytest.mark.parametrize("text, value", [("1.0u", 1e-6), ("5E-7", 5e-7), ("2meg", 2e6), ("0.5", 0.5), ("3mil", 7.62e-5),
                                         ("1uF", 1e-6), ("u", None), ("1.5n", 1.5e-9), ("", None)])
def test_spice_numbers(text, value):
    assert number(text) == (pytest.approx(value) if value is not None else None)
