"""Cell sources that a step reads."""

from pathlib import Path


def source_arguments(parser, cells=True):
    """The cell folder, rule table and template that a command reads."""
    if cells:
        parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--rules", default="rules/sky130_thick.toml")
    parser.add_argument("--template", default="template/thick12.toml")


def cell_names(folder):
    return sorted(path.name for path in Path(folder).iterdir() if path.is_dir())
