"""Cell model shared by the reader, retargeter and drawing."""

from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VSS")


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    line: int = 0

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def diffusion_nets(self):
        return {self.drain, self.source}


@dataclass
class Strap:
    net: str
    layer: str
    track: int
    first: int
    last: int
    line: int = 0


@dataclass
class Column:
    """One x slot of the placement: a gate, a landing, a break or nothing, in each row."""
    index: int
    n: tuple = None
    p: tuple = None

    def entry(self, row):
        return self.n if row == "n" else self.p

    @property
    def is_gate(self):
        return any(entry and entry[0] == "device" for entry in (self.n, self.p))


@dataclass
class Cell:
    name: str
    ports: list
    kind: str = "logic"
    devices: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    sites: int = 0
    spice_path: str = ""
    place_path: str = ""
    port_lines: dict = field(default_factory=dict)
    function: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return [port for port in self.ports if port in self.function]

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.function and port not in SUPPLIES]
