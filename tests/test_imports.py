import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "power_keel"


def module_name(path, package):
    parts = [package.name, *path.relative_to(package).with_suffix("").parts]
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(package):
    """Every module of the package and the modules of the package that it imports, at any depth in its code.

    Read from the source alone, so no module is run. A file that does not parse raises.
    """
    files = {module_name(path, package): path for path in sorted(package.rglob("*.py"))}
    graph = {}
    for name, path in files.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        here = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = here.split(".")[:len(here.split(".")) - node.level + 1] if node.level else []
                source = ".".join([*base, *([node.module] if node.module else [])])
                found.add(source)
                found.update(f"{source}.{alias.name}" for alias in node.names)
        graph[name] = {item for item in found if item in files and item != name}
    return graph


def mutual(graph):
    """Pairs of modules that import each other, each pair once."""
    return sorted({tuple(sorted((name, other))) for name, targets in graph.items() for other in targets
                   if name in graph.get(other, ())})


def test_no_two_modules_import_each_other():
    assert mutual(imports(PACKAGE)) == []


def test_the_reader_sees_the_table_module():
    graph = imports(PACKAGE)
    assert "power_keel.optable" in graph["power_keel.amp"]
    assert "power_keel.layout.tech" in graph["power_keel.spice"]
    assert "power_keel.netlist.iref" in graph["power_keel.cli"]


def write_package(root, files):
    package = root / "chip"
    package.mkdir()
    for name, text in {"__init__.py": "", **files}.items():
        (package / name).parent.mkdir(parents=True, exist_ok=True)
        (package / name).write_text(text)
    return package


def test_planted_pair_is_found(tmp_path):
    # one side imports at the top, the other only inside a function
    package = write_package(tmp_path, {
        "table.py": "from . import spice\nfrom .bench import run\n",
        "bench.py": "def run():\n    from .table import read\n    return read()\n",
        "spice.py": "import math\n",
        "cells/__init__.py": "",
        "cells/amp.py": "from .. import spice\nimport chip.cells.mirror\n",
        "cells/mirror.py": "from ..cells import amp\n",
    })
    assert mutual(imports(package)) == [("chip.bench", "chip.table"), ("chip.cells.amp", "chip.cells.mirror")]


def test_one_way_imports_pass(tmp_path):
    package = write_package(tmp_path, {"table.py": "from . import spice\n", "bench.py": "from .table import read\n",
                                       "spice.py": ""})
    assert mutual(imports(package)) == []


def test_garbled_module_fails(tmp_path):
    package = write_package(tmp_path, {"table.py": "from . import (spice\n", "spice.py": ""})
    with pytest.raises(SyntaxError):
        imports(package)
