"""Package imports: direction and circles."""

import ast
from pathlib import Path

import networkx as nx
import pytest

from support import ROOT

# the sub-packages from the bottom up; __main__ is the command's entry, so it alone may import cli
RANKS = {"layout": 0, "views": 1, "studies": 2, "cli": 3, "__main__": 4}


class ImportProblem(Exception):
    pass


def module_names(package):
    """Every module of a package folder by its dotted name, with its file."""
    if not (package / "__init__.py").is_file():
        raise ImportProblem(f"{package}: no package here")
    names = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        names[".".join(parts)] = path
    return names


def rank(name):
    """The rank of a module by the sub-package or top-level module that holds it."""
    parts = name.split(".")
    if len(parts) == 1:
        return None
    key = parts[1]
    if key not in RANKS:
        raise ImportProblem(f"{name}: in no sub-package of {', '.join(RANKS)}")
    return RANKS[key]


def imported(name, path, names):
    """The package's modules that one module imports, relative or absolute, at any depth of its code."""
    try:
        tree = ast.parse(path.read_text(), str(path))
    except SyntaxError as error:
        raise ImportProblem(f"{path}: cannot parse ({error.msg}, line {error.lineno})") from None
    top = next(iter(names)).split(".")[0]
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.split(".")[0] == top)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                if node.level - 1 >= len(parts):
                    raise ImportProblem(f"{path}: line {node.lineno} imports past the top of the package")
                base = ".".join(parts[:len(parts) - node.level + 1])
                base = f"{base}.{node.module}" if node.module else base
            elif node.module and node.module.split(".")[0] == top:
                base = node.module
            else:
                continue
            for alias in node.names:
                found.add(f"{base}.{alias.name}" if f"{base}.{alias.name}" in names else base)
    missing = sorted(module for module in found if module not in names)
    if missing:
        raise ImportProblem(f"{path}: imports {', '.join(missing)}, which the package does not hold")
    return found - {name}


def import_problems(package):
    """Imports from a lower sub-package to a higher one, and circles of modules that import each other."""
    names = module_names(Path(package))
    graph = nx.DiGraph()
    problems = []
    ranks = {name: rank(name) for name in names}
    for name, path in names.items():
        graph.add_node(name)
        for target in sorted(imported(name, path, names)):
            graph.add_edge(name, target)
            if ranks[target] is not None and (ranks[name] is None or ranks[target] > ranks[name]):
                problems.append(f"{name} imports {target}, which lies higher")
    for circle in sorted(sorted(component) for component in nx.strongly_connected_components(graph)
                         if len(component) > 1):
        problems.append(f"circle: {', '.join(circle)}")
    return problems


def test_the_package_imports_downward_only():
    print("reading every module of thickcell/")
    assert import_problems(ROOT / "thickcell") == []


# made-up module trees

def make_tree(root, files):
    for relative, text in files.items():
        path = root / "pkg" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "pkg"


LEGAL = {
    "__init__.py": "",
    "__main__.py": "from .cli import main\n",
    "cli.py": "from .studies.study import run\nfrom .layout import shape\n",
    "layout/__init__.py": "",
    "layout/shape.py": "from .point import Point\n",
    "layout/point.py": "",
    "views/__init__.py": "",
    "views/table.py": "from ..layout.shape import draw\n",
    "studies/__init__.py": "",
    "studies/study.py": "from ..views import table\nimport pkg.layout.point\n",
}


def test_a_legal_tree_passes(tmp_path):
    assert import_problems(make_tree(tmp_path, LEGAL)) == []


@pytest.mark.parametrize("module, text, problem", [
    ("layout/point.py", "from ..views.table import row\n", "pkg.layout.point imports pkg.views.table, which lies higher"),
    ("views/table.py", "from ..studies import study\n", "pkg.views.table imports pkg.studies.study, which lies higher"),
    ("studies/study.py", "def run():\n    from .. import cli\n", "pkg.studies.study imports pkg.cli, which lies higher"),
    ("layout/shape.py", "import pkg.cli\n", "pkg.layout.shape imports pkg.cli, which lies higher"),
], ids=["layout_to_views", "views_to_studies", "studies_to_cli", "absolute_to_cli"])
def test_an_upward_import_fails(tmp_path, module, text, problem):
    files = dict(LEGAL, **{module: text})
    assert problem in import_problems(make_tree(tmp_path, files))


def test_two_modules_that_import_each_other_fail(tmp_path):
    files = dict(LEGAL, **{"layout/point.py": "from .shape import draw\n"})
    assert import_problems(make_tree(tmp_path, files)) == ["circle: pkg.layout.point, pkg.layout.shape"]


def test_a_circle_of_three_fails(tmp_path):
    files = dict(LEGAL, **{"layout/point.py": "from .line import Line\n", "layout/line.py": "from .shape import draw\n"})
    assert import_problems(make_tree(tmp_path, files)) == ["circle: pkg.layout.line, pkg.layout.point, pkg.layout.shape"]


@pytest.mark.parametrize("files, message", [
    ({"layout/point.py": "from .shape import (\n"}, "cannot parse"),
    ({"layout/point.py": "from .nothing import Line\n"}, "which the package does not hold"),
    ({"layout/point.py": "from .... import anything\n"}, "past the top"),
    ({"extra/thing.py": "", "extra/__init__.py": ""}, "in no sub-package"),
], ids=["garbled", "missing_module", "past_top", "unknown_package"])
def test_a_garbled_or_unknown_tree_fails(tmp_path, files, message):
    with pytest.raises(ImportProblem, match=message):
        import_problems(make_tree(tmp_path, dict(LEGAL, **files)))


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(ImportProblem, match="no package here"):
        import_problems(tmp_path / "nothing")
