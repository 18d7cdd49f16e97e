"""Corners: the limits files' corner sets, corner names and the supply in a Liberty header."""

import pytest

from support import ROOT
from thickcell.views import characterise
from thickcell.views.corners import LIMITS, CornerError, corner_of_name, load_corners
from thickcell.views.liberty import LibertyError, library_corner, read_library

MAIN = ROOT / "signoff" / "thickcell.limits.toml"
FIVE_VOLT = ROOT / "signoff" / "thickcell5v.limits.toml"
GOOD = """kind = "cells"
kit = "sky130"

[[corner]]
name = "ff_n40C_5v50"
process = "ff"
vdd = 5.5
temp = -40
"""


def limits(tmp_path, text, name="corners.limits.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def refused(path):
    with pytest.raises(CornerError) as caught:
        load_corners(path)
    print(caught.value)
    assert str(path) in str(caught.value)
    return str(caught.value)


# the committed corner sets

def test_both_configurations_give_five_corners():
    corners = load_corners(*(ROOT / path for path in LIMITS))
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt_025C_3v30", "tt", 3.3, 25), ("ss_100C_3v00", "ss", 3.0, 100), ("tt_025C_5v00", "tt", 5.0, 25),
        ("ss_100C_4v50", "ss", 4.5, 100), ("ff_n40C_5v50", "ff", 5.5, -40)]


@pytest.mark.parametrize("name, expected", [
    ("tt_025C_3v30", ("tt", 25, 3.3)), ("ss_100C_4v50", ("ss", 100, 4.5)), ("ff_n40C_5v50", ("ff", -40, 5.5)),
    ("tt_025C_1v80", ("tt", 25, 1.8)), ("tt_025C_3v3", None), ("tt_-40C_5v50", None), ("xx_025C_3v30", None),
    ("tt_025_3v30", None), ("tt_025C_3v30_extra", None), ("tt_hot", None)])
def test_corner_names(name, expected):
    assert corner_of_name(name) == expected


# refusals, each with the limits file's path

def test_a_good_file_is_read(tmp_path):
    [corner] = load_corners(limits(tmp_path, GOOD))
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ff_n40C_5v50", "ff", 5.5, -40)


def test_a_corner_name_that_does_not_parse_is_refused(tmp_path):
    path = limits(tmp_path, GOOD.replace('name = "ff_n40C_5v50"', 'name = "ff_cold_5v50"'))
    assert "corner name 'ff_cold_5v50' does not parse" in refused(path)


def test_a_corner_without_its_supply_is_refused(tmp_path):
    path = limits(tmp_path, GOOD.replace("vdd = 5.5\n", ""))
    assert "corner ff_n40C_5v50 has no supply vdd" in refused(path)


def test_a_corner_without_its_temperature_is_refused(tmp_path):
    path = limits(tmp_path, GOOD.replace("temp = -40\n", ""))
    assert "corner ff_n40C_5v50 has no temperature temp" in refused(path)


def test_a_kit_not_on_this_machine_is_refused(tmp_path):
    path = limits(tmp_path, GOOD.replace('kit = "sky130"', 'kit = "nokit"'))
    assert "kit nokit is not on this machine" in refused(path)


def test_a_kit_whose_folder_is_missing_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert "kit sky130 is not on this machine" in refused(limits(tmp_path, GOOD))


@pytest.mark.parametrize("old, new, says", [
    ('process = "ff"', 'process = "tt"', "names ff at -40 C and 5.5 V, but gives tt at -40 C and 5.5 V"),
    ("vdd = 5.5", "vdd = 5.0", "but gives ff at -40 C and 5 V"),
    ("vdd = 5.5", "vdd = 5.51", "but gives ff at -40 C and 5.51 V"),
    ("temp = -40", "temp = 40", "but gives ff at 40 C and 5.5 V"),
])
def test_a_name_that_disagrees_with_its_corner_is_refused(tmp_path, old, new, says):
    assert says in refused(limits(tmp_path, GOOD.replace(old, new)))


@pytest.mark.parametrize("text, says", [
    (GOOD.replace("vdd = 5.5", "vdd = [5.5"), "cannot read the corners"),
    (GOOD.replace("vdd = 5.5", 'vdd = "high"'), "cannot read corner ff_n40C_5v50"),
    (GOOD.split("[[corner]]")[0], "no [[corner]]"),
    (GOOD.replace('name = "ff_n40C_5v50"\n', ""), "a corner has no name"),
])
def test_garbled_limits_are_refused(tmp_path, text, says):
    assert says in refused(limits(tmp_path, text))


def test_a_missing_limits_file_is_refused(tmp_path):
    assert "no such limits file" in refused(tmp_path / "none.limits.toml")


def test_one_corner_in_two_files_is_refused(tmp_path):
    first, second = limits(tmp_path, GOOD, "first.toml"), limits(tmp_path, GOOD, "second.toml")
    with pytest.raises(CornerError, match="corner ff_n40C_5v50 is given twice"):
        load_corners(first, second)


def test_the_characteriser_stops_on_a_kit_not_on_this_machine(tmp_path, capsys):
    path = limits(tmp_path, GOOD.replace('kit = "sky130"', 'kit = "nokit"'))
    assert characterise.main(["INV_1", "--build", str(tmp_path / "build"), "--limits", str(MAIN), str(path),
                              "--cells-folder", str(ROOT / "cells"), "--settings",
                              str(ROOT / "template" / "characterise.toml"), "--rules",
                              str(ROOT / "rules" / "sky130_thick.toml"), "--template",
                              str(ROOT / "template" / "thick12.toml")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert str(path) in error and "kit nokit is not on this machine" in error
    assert not (tmp_path / "build" / "lib").exists()


# the corner in a Liberty header

HEADER = """library ("thickcell__ff_n40C_5v50") {
  nom_process : 1;
  nom_voltage : 5.5;
  nom_temperature : -40;
  default_operating_conditions : "ff_n40C_5v50";
  voltage_map ("VDD", 5.5);
  voltage_map ("VSS", 0);
}
"""


def header_refused(tmp_path, text):
    path = tmp_path / "thickcell__ff_n40C_5v50.lib"
    path.write_text(text)
    with pytest.raises(LibertyError) as caught:
        library_corner(read_library(path), path)
    print(caught.value)
    assert str(path) in str(caught.value)
    return str(caught.value)


def test_a_good_header_gives_its_corner(tmp_path):
    path = tmp_path / "thickcell__ff_n40C_5v50.lib"
    path.write_text(HEADER)
    corner = library_corner(read_library(path), path)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ff_n40C_5v50", "ff", 5.5, -40)


@pytest.mark.parametrize("old, new, says", [
    ("  nom_voltage : 5.5;\n", "", "the header gives no supply"),
    ('  voltage_map ("VDD", 5.5);\n', "", "the header gives no supply"),
    ('voltage_map ("VDD", 5.5)', 'voltage_map ("VDD", 5)', "nom_voltage 5.5 V and voltage_map VDD 5 V differ"),
    ("nom_voltage : 5.5;", "nom_voltage : 5.51;", "nom_voltage 5.51 V and voltage_map VDD 5.5 V differ"),
    ("  nom_temperature : -40;\n", "", "the header gives no temperature"),
    ("nom_temperature : -40;", "nom_temperature : 25;", "names -40 C and 5.5 V, but the header gives 25 C"),
    ('default_operating_conditions : "ff_n40C_5v50";', "", "no default_operating_conditions"),
    ('default_operating_conditions : "ff_n40C_5v50";', 'default_operating_conditions : "fast";', "does not parse"),
    ('library ("thickcell__ff_n40C_5v50")', 'library ("thickcell__tt_025C_5v00")', "not named for its corner"),
    ("nom_voltage : 5.5;", "nom_voltage : high;", "cannot read the header"),
])
def test_a_header_that_does_not_give_its_corner_is_refused(tmp_path, old, new, says):
    assert HEADER.count(old) == 1
    assert says in header_refused(tmp_path, HEADER.replace(old, new))


def test_the_committed_libraries_give_their_corners():
    for corner in load_corners(MAIN, FIVE_VOLT):
        path = ROOT / "lib" / f"thickcell__{corner.name}.lib"
        header = library_corner(read_library(path), path)
        assert (header.name, header.process, header.vdd, header.temp) == (corner.name, corner.process, corner.vdd,
                                                                           corner.temp)
