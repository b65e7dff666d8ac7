"""Imports among the sizing modules"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "cesprim" / "sizing"


def imported(path, modules):
    """The sizing modules that one file imports, at its top or inside a function"""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "cesprim.sizing":
            found.update(alias.name for alias in node.names if alias.name in modules)
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("cesprim.sizing."):
            found.add(node.module.split(".")[2])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[2] for alias in node.names
                         if alias.name.startswith("cesprim.sizing.") and alias.name.split(".")[2] in modules)
    return found


def graph(folder=PACKAGE):
    modules = {path.stem for path in folder.glob("*.py") if path.stem != "__init__"}
    return {name: imported(folder / f"{name}.py", modules) for name in modules}


def cycle(edges):
    """One chain of imports that returns to its start, or None"""
    def visit(name, chain):
        for target in sorted(edges.get(name, ())):
            if target in chain:
                return chain[chain.index(target):] + [target]
            found = visit(target, chain + [target])
            if found:
                return found
        return None
    for start in sorted(edges):
        found = visit(start, [start])
        if found:
            return found
    return None


def test_no_sizing_module_imports_one_that_imports_it():
    edges = graph()
    for name in sorted(edges):
        print(f"  {name} imports {', '.join(sorted(edges[name])) or 'no sizing module'}")
    assert "load_model" in edges and "mixer" in edges
    assert cycle(edges) is None, " -> ".join(cycle(edges))


def test_load_model_is_shared():
    edges = graph()
    print(f"mixer imports {sorted(edges['mixer'])}, transient imports {sorted(edges['transient'])}")
    assert "load_model" in edges["mixer"] and "load_model" in edges["transient"]
    assert "mixer" not in edges["load_model"] and "transient" not in edges["load_model"]


@pytest.mark.parametrize("sources, expected", [
    ({"first": "from cesprim.sizing import second\n", "second": "def late():\n    from cesprim.sizing import first\n"},
     ["first", "second", "first"]),
    ({"first": "import cesprim.sizing.second\n", "second": "from cesprim.sizing.third import x\n",
      "third": "from cesprim.sizing import first\n"}, ["first", "second", "third", "first"]),
    ({"first": "from cesprim.sizing import second\n", "second": "import math\n"}, None),
], ids=["through_a_function", "three_long", "none"])
def test_cycle_is_found(tmp_path, sources, expected):
    for name, text in sources.items():
        (tmp_path / f"{name}.py").write_text(text)
    found = cycle(graph(tmp_path))
    print(f"  {sources} gives {found}")
    assert found == expected


def test_garbled_module_fails(tmp_path):
    (tmp_path / "broken.py").write_text("from cesprim.sizing import (\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path)
