"""Corners: the limits files' corner sets, and the process, temperature and supply that a corner's name gives."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = ("signoff/thickcell.limits.toml", "signoff/thickcell5v.limits.toml")
# the kits that a limits file may name: its folder under PDK_ROOT
KITS = {"sky130": "sky130A"}
# a corner name: process, temperature in C (n for below zero) and supply in volts, as tt_025C_3v30
CORNER_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d+)v(\d{2})")


class CornerError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_of_name(name):
    """Process, temperature and supply that a corner name such as ff_n40C_5v50 gives, or None."""
    match = CORNER_NAME.fullmatch(name)
    if not match:
        return None
    process, below, degrees, volts, hundredths = match.groups()
    return process, -int(degrees) if below else int(degrees), round(int(volts) + int(hundredths) / 100, 2)


def _kit_folder(kit):
    """The kit's folder under PDK_ROOT, or None where the kit is not on this machine."""
    if kit not in KITS or not os.environ.get("PDK_ROOT"):
        return None
    folder = Path(os.environ["PDK_ROOT"]) / KITS[kit]
    return folder if folder.is_dir() else None


def load_corners(*paths):
    """The corners of one or more limits files, in their order; each name must give its own process,
    temperature and supply."""
    paths = paths or LIMITS
    corners = []
    for path in paths:
        corners += _file_corners(path)
    names = [corner.name for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise CornerError(f"{', '.join(str(path) for path in paths)}: corner {name} is given twice")
    return corners


def _file_corners(path):
    """The corners of one limits file, whose kit must be on this machine."""

    # read the file and its kit
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: cannot read the corners ({error})") from None
    kit = data.get("kit")
    if _kit_folder(kit) is None:
        raise CornerError(f"{path}: kit {kit} is not on this machine; the characteriser knows "
                          f"{', '.join(f'{name} ($PDK_ROOT/{folder})' for name, folder in KITS.items())}")

    # read each corner and hold it to what its name says
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]]")
    corners = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise CornerError(f"{path}: a corner has no name")
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            what = {"vdd": "supply vdd", "temp": "temperature temp", "process": "process"}
            raise CornerError(f"{path}: corner {name} has no {' and no '.join(what[key] for key in missing)}")
        try:
            corner = Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (TypeError, ValueError) as error:
            raise CornerError(f"{path}: cannot read corner {name} ({error})") from None
        named = corner_of_name(name)
        if named is None:
            raise CornerError(f"{path}: corner name {name!r} does not parse as PROCESS_TEMPERATUREC_SUPPLY, "
                              "such as tt_025C_3v30 or ff_n40C_5v50")
        if named != (corner.process, corner.temp, round(corner.vdd, 2)):
            raise CornerError(f"{path}: corner {name} names {named[0]} at {named[1]} C and {named[2]:g} V, "
                              f"but gives {corner.process} at {corner.temp:g} C and {corner.vdd:g} V")
        corners.append(corner)
    return corners
