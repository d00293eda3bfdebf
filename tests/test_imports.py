import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "konbrik"


def module_name(path: Path, root: Path) -> str:
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path: Path, root: Path, modules: set) -> set:
    """Modules of the package that a file imports, at its top or inside a function."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in modules}
        elif isinstance(node, ast.ImportFrom):
            base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
            target = ".".join(base + ([node.module] if node.module else []))
            for alias in node.names:
                if f"{target}.{alias.name}" in modules:
                    found.add(f"{target}.{alias.name}")
                elif target in modules:
                    found.add(target)
    return found


def graph(root: Path) -> dict:
    paths = {module_name(path, root): path for path in root.rglob("*.py")}
    return {name: imports(path, root, set(paths)) - {name} for name, path in paths.items()}


def loops(edges: dict) -> list[list[str]]:
    """Every import loop, each as the modules along it, found by a depth-first walk."""
    found = []
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(edges.get(name, ())):
            if state.get(target) == "open":
                found.append(trail[trail.index(target):] + [target])
            elif target not in state:
                visit(target, trail + [target])
        state[name] = "done"

    for name in sorted(edges):
        if name not in state:
            visit(name, [name])
    return found


def test_konbrik_has_no_import_loop():
    edges = graph(PACKAGE)
    assert "konbrik.primitives.finger" in edges["konbrik.primitives.mos_mirror"]
    assert loops(edges) == []


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, [["a", "b", "a"]]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, [["a", "b", "c", "a"]]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, []),
])
def test_loop_finder_on_known_graphs(edges, expected):
    assert loops(edges) == expected


def test_function_level_import_counts(tmp_path):
    root = tmp_path / "konbrik"
    (root / "inner").mkdir(parents=True)
    (root / "__init__.py").write_text("")
    (root / "inner" / "__init__.py").write_text("")
    (root / "inner" / "first.py").write_text("from . import second\n")
    (root / "inner" / "second.py").write_text("def late():\n    from .first import name\n")
    assert loops(graph(root)) == [["konbrik.inner.first", "konbrik.inner.second", "konbrik.inner.first"]]
