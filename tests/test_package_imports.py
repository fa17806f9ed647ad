import ast
from pathlib import Path

import jonspan

PACKAGE = Path(jonspan.__file__).parent


def imported_modules(source, modules):
    """Modules of the package that source imports, at top level or inside any function or class."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "jonspan" and len(parts) > 1:
                    found.add(parts[1])
        elif isinstance(node, ast.ImportFrom):
            if node.level > 1:
                continue
            parts = (node.module or "").split(".") if node.module else []
            if node.level == 0:
                if not parts or parts[0] != "jonspan":
                    continue
                parts = parts[1:]
            if parts:
                found.add(parts[0])
            else:
                found.update(alias.name for alias in node.names)
    return found & modules


def import_graph(folder):
    modules = {path.stem for path in folder.glob("*.py") if path.stem != "__init__"}
    return {name: imported_modules((folder / f"{name}.py").read_text(), modules) - {name} for name in modules}


def find_cycle(graph):
    """One import circle as a list of modules, its first repeated at the end, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                cycle = visit(target, path + [target])
                if cycle:
                    return cycle
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            cycle = visit(name, [name])
            if cycle:
                return cycle
    return None


def test_finder_sees_imports_inside_functions(tmp_path):
    (tmp_path / "low.py").write_text("import numpy\n\n\ndef late():\n    from jonspan import high\n    return high\n")
    (tmp_path / "high.py").write_text("from jonspan.low import late\n")
    (tmp_path / "side.py").write_text("import jonspan.low as low\nfrom . import high\n")
    graph = import_graph(tmp_path)
    assert graph == {"low": {"high"}, "high": {"low"}, "side": {"low", "high"}}
    assert find_cycle(graph) in (["high", "low", "high"], ["low", "high", "low"])
    assert find_cycle({"low": set(), "high": {"low"}, "side": {"low", "high"}}) is None


def test_no_import_circle_in_the_package():
    graph = import_graph(PACKAGE)
    assert {"curvature", "trim_law", "ring_curves", "calibration"} <= set(graph)
    assert {"trim_law", "ring_curves", "calibration"} <= graph["curvature"]
    assert find_cycle(graph) is None, " imports ".join(find_cycle(graph))
