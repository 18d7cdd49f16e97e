"""LEF class of each written cell."""

import re

import pytest

from support import cells_of_kind

# class that a placer, tapcell and a filler step look for
CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def lef_class(path):
    assert path.is_file(), f"no LEF at {path}"
    classes = re.findall(r"^\s*CLASS\s+([^;]*?)\s*;", path.read_text(), re.MULTILINE)
    assert len(classes) == 1, f"{path.name}: expected one CLASS line, found {classes}"
    return classes[0]


# logic cells of constant outputs, which the flow's tie step looks for
TIES = {"TIEHI": "CORE TIEHIGH", "TIELO": "CORE TIELOW"}


@pytest.mark.parametrize("kind", list(CLASSES))
def test_lef_class_follows_kind(kind, library):
    names = cells_of_kind(kind)
    assert names, f"no {kind} cell in cells/"

    # read the class that Magic wrote for each cell of this kind
    for name in names:
        print(f"{name}: {kind}")
        assert lef_class(library / "lef" / f"{name}.lef") == TIES.get(name, CLASSES[kind]), name


def test_tie_cells_have_tie_classes(library):
    for name, wanted in TIES.items():
        assert lef_class(library / "lef" / f"{name}.lef") == wanted, name


def test_lef_without_class_fails(tmp_path):
    path = tmp_path / "BARE.lef"
    path.write_text("MACRO BARE\n  SIZE 0.480 BY 4.440 ;\nEND BARE\n")
    with pytest.raises(AssertionError, match="expected one CLASS line"):
        lef_class(path)
