"""Matching of extracted transistors to schematic devices."""

import pytest

from support import CASES, CELLS, write_netlist
from thickcell.studies import faults
from thickcell.studies.faults import FaultError
from thickcell.views.characterise import logic_cells

MATCHING = CASES / "faults" / "matching"
OAI21_EXTRACTED = (MATCHING / "OAI21_1.spice").read_text()

# OAI21_1.spice lists the C stack first, so that pairing the two gate-A devices in netlist order would
# give MNA1 the C stack's X1
OAI21_MATCHED = {"MNA1": "X3", "MNA2": "X1", "MNB": "X2", "MNC": "X0", "MPA": "X5", "MPB": "X4", "MPC": "X6"}


@pytest.fixture(scope="module")
def min3(template, rules):
    return logic_cells(["MIN3_1"], CELLS, template, rules)[0]


@pytest.fixture(scope="module")
def oai21(template, rules):
    return logic_cells(["OAI21_1"], MATCHING, template, rules)[0]



def names(matched):
    return {device: transistor.name for device, transistor in matched.items()}


# matches by structure

def test_unnamed_stack_nets_match_by_structure(min3, rules):
    extracted = faults.read_extracted(min3, MATCHING / "MIN3_1.spice")
    assert names(faults.match(min3, rules, extracted)) == {
        "MN1": "X8", "MN2": "X2", "MN3": "X1", "MN4": "X9", "MN5": "X0",
        "MP1": "X3", "MP2": "X7", "MP3": "X6", "MP4": "X4", "MP5": "X5"}


def test_stacks_told_apart_by_their_second_device(oai21, rules):
    extracted = faults.read_extracted(oai21, MATCHING / "OAI21_1.spice")
    assert names(faults.match(oai21, rules, extracted)) == OAI21_MATCHED


def test_matched_transistors_keep_their_extracted_nets(oai21, rules):
    extracted = faults.read_extracted(oai21, MATCHING / "OAI21_1.spice")
    matched = faults.match(oai21, rules, extracted)
    assert (matched["MNA1"].drain, matched["MNA1"].source) == ("a_28_47#", "Y")
    assert matched["MNA1"] is extracted.transistors[3]


def test_net_named_in_both_netlists_matches_in_any_case(tmp_path, oai21, rules):
    text = OAI21_EXTRACTED.replace("a_28_47#", "nb")
    extracted = faults.read_extracted(oai21, write_netlist(tmp_path, text, "OAI21_1.spice"))
    assert names(faults.match(oai21, rules, extracted)) == OAI21_MATCHED


@pytest.mark.parametrize("width", ["0.6404", "0.6396"])
def test_width_that_rounds_to_the_schematic_one_matches(tmp_path, oai21, rules, width):
    text = OAI21_EXTRACTED.replace("B a_28_47# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.64",
                                   f"B a_28_47# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w={width}")
    assert text != OAI21_EXTRACTED
    extracted = faults.read_extracted(oai21, write_netlist(tmp_path, text, "OAI21_1.spice"))
    assert names(faults.match(oai21, rules, extracted)) == OAI21_MATCHED


# refusals, each with the extracted netlist's path

def refused(cell, rules, path, message):
    extracted = faults.read_extracted(cell, path)
    with pytest.raises(FaultError, match=message) as error:
        faults.match(cell, rules, extracted)
    assert str(path) in str(error.value)
    return str(error.value)


def test_stack_in_another_order_is_refused(tmp_path, oai21, rules):
    # Y-[B]-x-[A]-VSS in place of Y-[A]-x-[B]-VSS
    text = (OAI21_EXTRACTED.replace("X2 VSS B a_28_47#", "X2 Y B a_28_47#")
            .replace("X3 a_28_47# A Y", "X3 a_28_47# A VSS"))
    message = refused(oai21, rules, write_netlist(tmp_path, text, "OAI21_1.spice"), "no one-to-one")
    assert "a_132_47#, a_28_47# in place of the schematic's nb, nc" in message


def test_shared_name_on_the_wrong_net_is_refused(tmp_path, oai21, rules):
    # the C stack's inner net carries the name of the B stack's, which the structure alone would accept
    text = OAI21_EXTRACTED.replace("a_132_47#", "NB")
    refused(oai21, rules, write_netlist(tmp_path, text, "OAI21_1.spice"), "no one-to-one")


def test_width_just_past_rounding_is_refused(tmp_path, oai21, rules):
    text = OAI21_EXTRACTED.replace("B a_28_47# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.64",
                                   "B a_28_47# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.6406")
    assert text != OAI21_EXTRACTED
    refused(oai21, rules, write_netlist(tmp_path, text, "OAI21_1.spice"), "no one-to-one")


def test_extra_transistor_on_an_unnamed_net_is_refused(tmp_path, oai21, rules):
    extra = "X7 a_28_47# B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.5\n"
    text = OAI21_EXTRACTED.replace("Cw0", extra + "Cw0")
    path = write_netlist(tmp_path, text, "OAI21_1.spice")
    refused(oai21, rules, path, "has 8 transistors and the schematic 7 devices")


def test_missing_transistor_on_an_unnamed_net_is_refused(tmp_path, oai21, rules):
    text = "".join(line for line in OAI21_EXTRACTED.splitlines(keepends=True) if not line.startswith("X2 "))
    path = write_netlist(tmp_path, text, "OAI21_1.spice")
    refused(oai21, rules, path, "has 6 transistors and the schematic 7 devices")


def test_unnamed_net_left_over_is_refused(tmp_path, oai21, rules):
    # the A device of the B stack is cut from its inner net, so one net too many remains
    text = OAI21_EXTRACTED.replace("X3 a_28_47# A Y", "X3 a_60_47# A Y")
    refused(oai21, rules, write_netlist(tmp_path, text, "OAI21_1.spice"), "no one-to-one")


def test_gate_and_channel_roles_are_told_apart(tmp_path, oai21, rules):
    # the same nets as MNA1's, with the inner net on the gate and A on the channel
    text = OAI21_EXTRACTED.replace("X3 a_28_47# A Y", "X3 A a_28_47# Y")
    refused(oai21, rules, write_netlist(tmp_path, text, "OAI21_1.spice"), "no one-to-one")
