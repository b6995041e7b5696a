"""Import direction tests"""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("havring", "model")


def modules():
    """Map every module name of the packages to its source file."""
    found = {}
    for package in PACKAGES:
        for path in sorted((ROOT / package).rglob("*.py")):
            parts = path.relative_to(ROOT).with_suffix("").parts
            if parts[-1] == "__init__":
                parts = parts[:-1]
            found[".".join(parts)] = path
    return found


def imported(path, known=()):
    """Every module name that a file imports, at module level or inside a function.

    `from pack import name` counts as an import of pack.name when that is a known module, else of pack.
    """
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            assert node.level == 0, f"{path}: relative import at line {node.lineno}"
            for alias in node.names:
                full = f"{node.module}.{alias.name}"
                names.add(full if full in known else node.module)
    return names


def edges(known):
    """The package modules that each package module imports."""
    return {name: {target for target in imported(path, known) if target in known and target != name}
            for name, path in known.items()}


def cycles(graph):
    """Strongly connected groups of more than one module, found by Tarjan's method."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return groups


def test_the_model_imports_nothing_from_the_benches():
    known = modules()
    files = [path for name, path in known.items() if name.split(".")[0] == "model"]
    print(f"reading the imports of {len(files)} model files")
    assert files
    offending = []
    for path in files:
        for target in imported(path):
            if target.split(".")[0] == "havring":
                offending.append(f"{path.relative_to(ROOT)} imports {target}")
    assert not offending, "; ".join(offending)


def test_the_packages_hold_no_import_cycle():
    graph = edges(modules())
    print(f"checking {len(graph)} modules and {sum(map(len, graph.values()))} imports for cycles")
    assert "havring.cosim" in graph and "model.response" in graph
    found = cycles(graph)
    assert not found, "import cycles: " + "; ".join(" <-> ".join(group) for group in found)


def test_the_cycle_search_finds_a_function_level_circle(tmp_path):
    first = tmp_path / "first.py"
    second = tmp_path / "second.py"
    third = tmp_path / "third.py"
    first.write_text("from second import VALUE\n")
    second.write_text("def late():\n    from first import late\n")
    third.write_text("import first\n")
    graph = edges({"first": first, "second": second, "third": third})
    assert graph == {"first": {"second"}, "second": {"first"}, "third": {"first"}}
    assert cycles(graph) == [["first", "second"]]
    assert cycles({"first": {"second"}, "second": set(), "third": {"first"}}) == []


def test_a_package_import_names_its_module(tmp_path):
    init = tmp_path / "__init__.py"
    blocks = tmp_path / "blocks.py"
    bench = tmp_path / "bench.py"
    init.write_text("")
    blocks.write_text("")
    bench.write_text("from pack import blocks\n")
    graph = edges({"pack": init, "pack.blocks": blocks, "pack.bench": bench})
    assert graph["pack.bench"] == {"pack.blocks"}
