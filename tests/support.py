"""Paths and build helpers for the tests."""

import tomllib
from pathlib import Path

from thickcell.characterise import Corner
from thickcell.function import states

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "sky130_thick.toml"
TEMPLATE = ROOT / "template" / "thick12.toml"
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
TT = Corner("tt_025C_3v30", "tt", 3.3, 25)


def cell_names():
    return sorted(path.name for path in CELLS.iterdir() if path.is_dir())


def cells_of_kind(kind):
    names = []
    for name in cell_names():
        placement = tomllib.loads((CELLS / name / f"{name}.place.toml").read_text())
        if placement.get("kind", "logic") == kind:
            names.append(name)
    return names


def build_command(names, cells_folder, build, *extra):
    return ["build", *names, "--cells-folder", str(cells_folder), "--rules", str(RULES),
            "--template", str(TEMPLATE), "--build", str(build), *extra]


def outputs(build, name):
    return [build / "spice" / f"{name}.spice", build / "mag" / f"{name}.mag", build / "gds" / f"{name}.gds",
            build / "lef" / f"{name}.lef", build / "cells" / f"{name}.json"]


def seed_outputs(build, name):
    """Leave a stale copy of every output, as an earlier build would."""
    for path in outputs(build, name):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")


def left_behind(build, name):
    return sorted(str(path.relative_to(build)) for path in build.rglob(f"{name}.*"))


# synthetic characteriser output

def delay_of(case, slew, load):
    """MAJ3_1-like: B&!C is slower when the output rises, !B&C when it falls."""
    base = 0.2 + 0.1 * slew + 0.3 * load
    slower = (case.output_edge == "rise") == (case.state.get("B", case.state.get("A", 0)) == 1)
    return (base * 1.15 if slower else base) * 1e-9


def synthetic_log(cell, corner, settings, cases, broken=None, done=True):
    """What the characteriser's deck prints, with one line changed by broken = ((case, slew, load), change)."""
    vdd = corner.vdd
    lines = [f"leakage {index} -1e-12" for index in range(len(states(cell.inputs)))]
    for case in cases:
        function = cell.function[case.output]
        final = vdd * function({**case.state, case.pin: 1 if case.edge == "rise" else 0})
        loads = settings.loads_pf if case.kind == "arc" else settings.loads_pf[:1]
        for slew_index, slew in enumerate(settings.slews_ns):
            for load_index, load in enumerate(loads):
                tail = f"-1e-14 -1.2e-14 {final} -1e-12 -1e-12 1e-8"
                if case.kind == "arc":
                    delay = delay_of(case, slew_index, load_index)
                    line = f"point {case.number} {slew * 1e-9:g} {load * 1e-12:g} {delay:g} {2 * delay:g} {tail}"
                else:
                    line = f"quiet {case.number} {slew * 1e-9:g} {load * 1e-12:g} {tail}"
                if broken and broken[0] == (case.number, slew_index, load_index):
                    line = broken[1](line)
                lines.append(line)
    if done:
        lines.append("characterisation done")
    return "\n".join(lines) + "\n"
