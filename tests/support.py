"""Paths and build helpers for the tests."""

import os
import shlex
import signal
import subprocess
import tomllib
from pathlib import Path

import pytest

from thickcell.layout.function import states
from thickcell.views.corners import Corner

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "sky130_thick.toml"
TEMPLATE = ROOT / "template" / "thick12.toml"
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
TT = Corner("tt_025C_3v30", "tt", 3.3, 25)
KIT_MODELS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
KIT_STARTUP = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/spinit"))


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


def write_netlist(folder, text, name):
    """A made-up netlist written into a test's folder."""
    path = folder / name
    path.write_text(text)
    return path


def kit_startup(folder):
    """Write the kit's ngspice start-up file, with one thread, as the .spiceinit of a test's run folder."""
    if not KIT_STARTUP.is_file():
        pytest.fail(f"no ngspice start-up file {KIT_STARTUP}; set PDK_ROOT")
    (folder / ".spiceinit").write_text(KIT_STARTUP.read_text() + "set num_threads=1\n")


def run_extract(command, folder, timeout=300):
    """Run signoff extract in a folder; fail the test if it gives no end in time or exits other than 0.
    Returns what it printed on stdout and stderr together."""
    run = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           start_new_session=True)
    try:
        stdout, stderr = run.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # Kill the whole session, so that no Magic or netgen run of signoff's is left behind.
        os.killpg(run.pid, signal.SIGKILL)
        stdout, stderr = run.communicate()
        pytest.fail(f"{shlex.join(command)} gave no end within {timeout} s:\n{stdout}{stderr}")
    output = f"{shlex.join(command)} exited {run.returncode}:\n{stdout}{stderr}"
    assert run.returncode == 0, output
    return stdout + "\n" + stderr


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
    lines = [f"leakage {cell.name} {index} -1e-12" for index in range(len(states(cell.inputs)))]
    for case in cases:
        function = cell.function[case.output]
        final = vdd * function({**case.state, case.pin: 1 if case.edge == "rise" else 0})
        loads = settings.loads_pf if case.kind == "arc" else settings.loads_pf[:1]
        for slew_index, slew in enumerate(settings.slews_ns):
            for load_index, load in enumerate(loads):
                tail = f"-1e-14 -1.2e-14 {final} -1e-12 -1e-12 1e-8"
                if case.kind == "arc":
                    delay = delay_of(case, slew_index, load_index)
                    line = f"point {cell.name} {case.number} {slew * 1e-9:g} {load * 1e-12:g} {delay:g} {2 * delay:g} {tail}"
                else:
                    line = f"quiet {cell.name} {case.number} {slew * 1e-9:g} {load * 1e-12:g} {tail}"
                if broken and broken[0] == (case.number, slew_index, load_index):
                    line = broken[1](line)
                lines.append(line)
    if done:
        lines.append("characterisation done")
    return "\n".join(lines) + "\n"


# what make built, for the tests marked built

def built_folder(request, option, made_by):
    """A folder that a make step wrote; a test that needs it fails where it is not given or not there."""
    value = request.config.getoption(option)
    if not value:
        pytest.fail(f"this test reads what {made_by} built: give {option} (make test-built does)")
    folder = Path(value).resolve()
    if not folder.is_dir():
        pytest.fail(f"no folder {folder} for {option}; run {made_by} first")
    return folder


def built_file(folder, relative, made_by):
    path = folder / relative
    if not path.is_file():
        pytest.fail(f"no {path}; run {made_by} first")
    return path
