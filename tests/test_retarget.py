"""Retargeting to thick-oxide devices."""

import pytest

from support import CASES, CELLS
from thickcell.layout.model import Cell
from thickcell.layout.reader import read_cell, read_netlist
from thickcell.layout.retarget import retarget, write_schematic

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# name: (model, W, L) after retargeting
NAND2_1 = {
    "MN1": (NFET, 0.42, 0.50),
    "MN2": (NFET, 0.74, 0.50),
    "MP1": (PFET, 0.42, 0.60),
    "MP2": (PFET, 1.12, 0.50),
}


def read_source(name):
    path = CASES / "retarget" / name / f"{name}.spice"
    assert path.is_file(), f"case input {path} is missing"
    ports, devices, port_lines = read_netlist(path, name)
    return Cell(name, ports, devices=devices, spice_path=str(path), port_lines=port_lines)


def read_schematic(path):
    """Ports and devices (name: nets, model, W, L) of a written schematic."""
    ports, devices = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0] != ".ends":
            params = dict(word.lower().split("=", 1) for word in words[6:])
            devices[words[0]] = (tuple(words[1:5]), words[5], float(params["w"]), float(params["l"]))
    return ports, devices


def test_sizes_and_models(rules):
    source = read_source("NAND2_1")

    thick = retarget(source, rules)

    assert set(thick.devices) == set(NAND2_1)
    for name, (model, width, length) in NAND2_1.items():
        device = thick.devices[name]
        assert device.model == model
        assert device.width == pytest.approx(width, abs=1e-9)
        assert device.length == pytest.approx(length, abs=1e-9)
        assert (device.drain, device.gate, device.source, device.body) == \
            (source.devices[name].drain, source.devices[name].gate,
             source.devices[name].source, source.devices[name].body)

    # the source cell keeps its 1.8 V devices
    assert source.devices["MN1"].model == "sky130_fd_pr__nfet_01v8"
    assert source.devices["MN1"].width == pytest.approx(0.30)


def test_inv_1_keeps_its_width(rules, template):
    thick = retarget(read_cell(CELLS / "INV_1", template, rules), rules)

    assert thick.devices["MN"].model == NFET
    assert thick.devices["MP"].model == PFET
    assert thick.devices["MN"].width == pytest.approx(0.74, abs=1e-9)
    assert thick.devices["MP"].width == pytest.approx(1.12, abs=1e-9)
    assert thick.devices["MN"].length == pytest.approx(0.50, abs=1e-9)


def test_schematic_models_and_port_order(rules, tmp_path):
    source = read_source("NAND2_1")
    path = tmp_path / "NAND2_1.spice"

    write_schematic(retarget(source, rules), path)
    ports, devices = read_schematic(path)

    assert ports == ["B", "A", "Y", "VDD", "VSS"]
    assert ports == source.ports
    assert {name.removeprefix("X") for name in devices} == set(NAND2_1)
    for name, (nets, model, width, length) in devices.items():
        expected_model, expected_width, expected_length = NAND2_1[name.removeprefix("X")]
        assert model == expected_model
        assert width == pytest.approx(expected_width, abs=1e-9)
        assert length == pytest.approx(expected_length, abs=1e-9)
        original = source.devices[name.removeprefix("X")]
        assert nets == (original.drain, original.gate, original.source, original.body)
    assert "01v8" not in path.read_text()
