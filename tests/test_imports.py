import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "gimlet_vref"


def module_name(path, root):
    parts = path.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def base_of(node, name, is_package):
    """The module that a from-import reads its names from, with relative levels resolved."""
    if node.level == 0:
        return node.module
    parts = name.split(".")
    parts = parts if is_package else parts[:-1]
    parts = parts[:len(parts) - (node.level - 1)]
    return ".".join(parts + ([node.module] if node.module else []))


def imports(path, name, modules):
    """The package's own modules that one file imports, at any depth of its code."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = base_of(node, name, path.name == "__init__.py")
            for alias in node.names:
                # from a package, a name is either a submodule or something its __init__ defines
                submodule = f"{base}.{alias.name}"
                found.add(submodule if submodule in modules else base)
    return {target for target in found if target in modules and target != name}


def import_graph(package):
    package = Path(package)
    paths = sorted(package.rglob("*.py"))
    if not paths:
        raise FileNotFoundError(f"no modules under {package}")
    names = {module_name(path, package.parent): path for path in paths}
    return {name: imports(path, name, names) for name, path in names.items()}


def path_between(graph, start, end):
    """The shortest chain of imports from start to end, or None."""
    before = {start: None}
    queue = [start]
    for name in queue:
        if name == end:
            chain = []
            while name is not None:
                chain.append(name)
                name = before[name]
            return chain[::-1]
        for target in sorted(graph[name]):
            if target not in before:
                before[target] = name
                queue.append(target)
    return None


def cycles(graph):
    """One cycle through each import that leads back to its own module, each named from its least module."""
    found = set()
    for name in graph:
        for target in graph[name]:
            back = path_between(graph, target, name)
            if back:
                ring = [name] + back[:-1]
                first = ring.index(min(ring))
                found.add(tuple(ring[first:] + ring[:first]))
    return sorted(list(ring) + [ring[0]] for ring in found)


def write_modules(folder, sources):
    for relative, source in sources.items():
        path = folder / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(source)
    return folder


# The package

def test_package_has_no_import_cycle():
    graph = import_graph(PACKAGE)
    assert any(graph.values())
    found = cycles(graph)
    assert not found, "import cycles:\n" + "\n".join(" -> ".join(cycle) for cycle in found)


# The check itself

def test_cycle_through_a_function_is_found(tmp_path):
    package = write_modules(tmp_path / "chain", {
        "__init__.py": "",
        "low.py": "import math\n",
        "middle.py": "from chain import low\nfrom chain.top import run\n",
        "top.py": "def run():\n    import chain.middle\n",
    })
    assert cycles(import_graph(package)) == [["chain.middle", "chain.top", "chain.middle"]]


def test_cycle_through_relative_and_nested_imports_is_found(tmp_path):
    package = write_modules(tmp_path / "chain", {
        "__init__.py": "",
        "inner/__init__.py": "",
        "inner/core.py": "from ..match import trace\n",
        "match.py": "from chain.fit import FitError\n",
        "fit.py": "def main():\n    from chain.inner import core\n",
    })
    assert cycles(import_graph(package)) == [["chain.fit", "chain.inner.core", "chain.match", "chain.fit"]]


def test_acyclic_modules_pass(tmp_path):
    package = write_modules(tmp_path / "chain", {
        "__init__.py": "",
        "low.py": "import numpy as np\n\n\ndef own():\n    from chain import low\n",
        "middle.py": "from chain.low import np\nfrom chain import low\n",
        "top.py": "import chain.middle\n\n\ndef run():\n    from chain import low, middle\n",
        "inner/__init__.py": "",
        "inner/core.py": "from chain.inner import BOUND\nfrom ..top import run\n",
    })
    graph = import_graph(package)
    assert graph["chain.top"] == {"chain.low", "chain.middle"}
    assert graph["chain.inner.core"] == {"chain.inner", "chain.top"}
    assert cycles(graph) == []


def test_unparsable_module_fails(tmp_path):
    package = write_modules(tmp_path / "chain", {"__init__.py": "", "broken.py": "def run(:\n"})
    with pytest.raises(SyntaxError, match="broken.py"):
        import_graph(package)


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "absent")
