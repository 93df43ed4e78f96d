import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Data flows one way: specification, tables, the sized object, sizing, then the views and the
# commands that build them. Each module may import only those left of it.
ORDER = ["spec", "layout.rules", "circuit", "comparator", "gmid", "passives", "tables", "equations", "netlist",
         "sizing", "build"]


def imports(path: Path) -> list[tuple[str, list[str]]]:
    """(module, names) of every import from the sizer package in a file, module relative to sizer."""
    found = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "sizer":
            names = [alias.name for alias in node.names]
            if node.module == "sizer":
                found += [(name, []) for name in names]
            else:
                found.append((node.module.removeprefix("sizer."), names))
    return found


def backward(order: list[str], table: dict[str, list[tuple[str, list[str]]]]) -> list[str]:
    """Imports that run against the order, or that take a private name."""
    faults = []
    for module, found in table.items():
        for source, names in found:
            if source in order and order.index(source) >= order.index(module):
                faults.append(f"{module} imports {source}")
            faults += [f"{module} takes {source}.{name}" for name in names if name.startswith("_")]
    return faults


def package() -> dict[str, list[tuple[str, list[str]]]]:
    return {name: imports(ROOT / "sizer" / (name.replace(".", "/") + ".py")) for name in ORDER}


def test_the_package_imports_one_way():
    assert backward(ORDER, package()) == []


@pytest.mark.parametrize("table, fault", [
    ({"spec": [], "gmid": [("build", ["load_spec"])], "build": []}, "gmid imports build"),
    ({"spec": [], "gmid": [], "passives": [("gmid", ["_TROUBLE"])]}, "passives takes gmid._TROUBLE"),
    ({"spec": [], "gmid": [("gmid", [])]}, "gmid imports gmid"),
])
def test_a_backward_or_private_import_is_found(table, fault):
    assert fault in backward(["spec", "gmid", "passives", "build"], table)


def test_an_unreadable_module_fails(tmp_path):
    broken = tmp_path / "broken.py"
    broken.write_text("from sizer import (\n")
    with pytest.raises(SyntaxError):
        imports(broken)
