"""Site LEF from the template."""

import os
from pathlib import Path


def site_lef(template):
    return "\n".join([
        "# thick12 site, written by thickcell from template/thick12.toml; do not edit",
        "VERSION 5.7 ;",
        f"SITE {template.name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.site:.3f} BY {template.height:.3f} ;",
        f"END {template.name}",
        "END LIBRARY",
        "",
    ])


def write_site_lef(template, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(site_lef(template))
    temporary.replace(path)
