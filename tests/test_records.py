import ast
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(__file__))
PACKAGE = os.path.join(ROOT, "revrail")


def package_imports(module):
    """revrail modules that one module imports, each with whether the import is at the top of the file."""
    with open(os.path.join(PACKAGE, module + ".py")) as handle:
        tree = ast.parse(handle.read())
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name.removeprefix("revrail.") for alias in node.names if alias.name.startswith("revrail.")]
        elif isinstance(node, ast.ImportFrom) and (node.level == 1 or node.module == "revrail"):
            names = [node.module] if node.level == 1 and node.module else [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("revrail."):
            names = [node.module.removeprefix("revrail.")]
        else:
            continue
        found += [(name, node in tree.body) for name in names]
    return found


def test_no_import_cycle():
    modules = [name[:-3] for name in os.listdir(PACKAGE) if name.endswith(".py")]
    graph = {}
    for module in modules:
        found = package_imports(module)
        assert all(top for _, top in found), f"{module} imports a revrail module inside a function"
        graph[module] = {name for name, _ in found}
    assert "datasheet" not in graph["bursts"] and "bursts" not in graph["datasheet"]

    for module in modules:
        reached, stack = set(), list(graph[module])
        while stack:
            name = stack.pop()
            if name not in reached:
                reached.add(name)
                stack += graph.get(name, ())
        assert module not in reached, f"{module} imports itself through {sorted(reached)}"

    for order in (("bursts", "datasheet", "records"), ("datasheet", "bursts", "records"), ("records", "datasheet", "bursts")):
        statement = "; ".join(f"import revrail.{name}" for name in order)
        subprocess.run([sys.executable, "-c", statement], cwd=ROOT, check=True)
