# ------------------------------------------------------------------------------
# test_imports.py  no import circles among katrace's modules
# ------------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def graph(root, package="katrace"):
    """{module: modules of the package that it imports}, imports inside functions included. A name
    imported from a package that is itself a module counts as that module."""
    files = {module_name(path, root): path for path in (root / package).rglob("*.py")}
    edges = {}
    for name, path in files.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module:
                targets = [f"{node.module}.{alias.name}" for alias in node.names] + [node.module]
            else:
                continue
            for target in targets:
                while target and target not in files:
                    target = target.rpartition(".")[0]
                if target and target != name and target != package:
                    found.add(target)
        edges[name] = found
    return edges


def circles(edges):
    """Each circle of the graph once, as the list of modules along it."""
    found, done = [], set()

    def walk(node, path):
        if node in path:
            circle = path[path.index(node):]
            start = circle.index(min(circle))
            found.append(circle[start:] + circle[:start])
            return
        if node in done:
            return
        for target in sorted(edges.get(node, ())):
            walk(target, path + [node])
        done.add(node)

    for node in sorted(edges):
        walk(node, [])
    return sorted({tuple(circle) for circle in found})


def test_katrace_has_no_import_circle():
    assert circles(graph(ROOT)) == []


def test_a_planted_circle_is_found(tmp_path):
    package = tmp_path / "katrace"
    (package / "inner").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "inner" / "__init__.py").write_text("")
    (package / "inner" / "first.py").write_text("from katrace.inner import second\n")
    (package / "inner" / "second.py").write_text("def late():\n    from katrace.inner.first import late\n")
    (package / "third.py").write_text("import katrace.inner.first\n")
    assert circles(graph(tmp_path)) == [("katrace.inner.first", "katrace.inner.second")]


def test_a_garbled_module_fails(tmp_path):
    package = tmp_path / "katrace"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "broken.py").write_text("from katrace import (\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path)
