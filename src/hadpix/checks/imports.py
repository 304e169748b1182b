"""Import circles among the modules of a package tree, read from the source."""

import argparse
import ast
import io
import sys
import tokenize
from pathlib import Path


class ImportCheckError(ValueError):
    """The tree could not be read in full, so the check cannot pass."""


def import_graph(root: Path) -> dict[str, set[str]]:
    """Every module of the tree, with the modules of the same tree it imports anywhere in its source."""
    root = Path(root)
    if not root.exists():
        raise ImportCheckError(f"{root} does not exist")
    if not root.is_dir():
        raise ImportCheckError(f"{root} is not a directory")
    files = sorted(root.rglob("*.py"))
    if not files:
        raise ImportCheckError(f"{root} holds no .py file")

    # MODULE NAMES
    modules = {}
    for path in files:
        parts = (root.name, *path.relative_to(root).with_suffix("").parts)
        is_package = parts[-1] == "__init__"
        name = ".".join(parts[:-1] if is_package else parts)
        # Python loads a package in preference to a module file of the same name.
        if name not in modules or is_package:
            modules[name] = (path, is_package)

    # EDGES
    graph = {}
    for module, (path, is_package) in modules.items():
        edges = set()
        for node in ast.walk(_parse(path)):
            for named in _named(node, module, is_package, path, modules):
                if named in modules:
                    edges.add(named)
                parents = named.split(".")[:-1]
                for length in range(1, len(parents) + 1):
                    parent = ".".join(parents[:length])
                    if parent in modules and not _inside(module, parent):
                        edges.add(parent)
        graph[module] = edges
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Every strongly connected group of two or more modules, and every module that imports itself."""
    nodes = sorted(set(graph).union(*graph.values()))
    order = {}
    low = {}
    stack = []
    on_stack = set()
    found = []

    # TARJAN, ITERATIVE
    for start in nodes:
        if start in order:
            continue
        order[start] = low[start] = len(order)
        stack.append(start)
        on_stack.add(start)
        work = [(start, iter(sorted(graph.get(start, ()))))]
        while work:
            node, targets = work[-1]
            for target in targets:
                if target not in order:
                    order[target] = low[target] = len(order)
                    stack.append(target)
                    on_stack.add(target)
                    work.append((target, iter(sorted(graph.get(target, ())))))
                    break
                if target in on_stack:
                    low[node] = min(low[node], order[target])
            else:
                work.pop()
                if work:
                    caller = work[-1][0]
                    low[caller] = min(low[caller], low[node])
                if low[node] == order[node]:
                    members = []
                    while not members or members[-1] != node:
                        members.append(stack.pop())
                        on_stack.discard(members[-1])
                    if len(members) > 1 or node in graph.get(node, ()):
                        found.append(sorted(members))
    return sorted(found)


def _parse(path: Path) -> ast.Module:
    try:
        data = path.read_bytes()
        encoding, _ = tokenize.detect_encoding(io.BytesIO(data).readline)
        text = data.decode(encoding)
    except (OSError, SyntaxError, UnicodeDecodeError) as error:
        raise ImportCheckError(f"{path}: cannot read or decode: {error}") from error
    try:
        return ast.parse(text, filename=str(path))
    except SyntaxError as error:
        raise ImportCheckError(f"{path}:{error.lineno}: syntax error: {error.msg}") from error
    except ValueError as error:  # null bytes before Python 3.12
        raise ImportCheckError(f"{path}: cannot parse: {error}") from error


def _named(node: ast.AST, module: str, is_package: bool, path: Path, modules: dict) -> list[str]:
    """The modules an import statement names, before its parent packages are added."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if not isinstance(node, ast.ImportFrom):
        return []
    base = _resolve(node, module, is_package, path)
    named = []
    for alias in node.names:
        submodule = f"{base}.{alias.name}"
        named.append(submodule if submodule in modules else base)
    return named


def _resolve(node: ast.ImportFrom, module: str, is_package: bool, path: Path) -> str:
    if node.level == 0:
        return node.module
    package = module.split(".") if is_package else module.split(".")[:-1]
    if node.level > len(package):
        raise ImportCheckError(f"{path}:{node.lineno}: relative import goes above the root package {package[0]}")
    parts = package[:len(package) - node.level + 1]
    if node.module:
        parts.append(node.module)
    return ".".join(parts)


def _inside(module: str, package: str) -> bool:
    """True when module is package itself or lies below it, so the package has run before module does."""
    return module == package or module.startswith(package + ".")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hadpix.checks.imports")
    parser.add_argument("root", nargs="?", type=Path, default=Path(__file__).resolve().parents[1])
    args = parser.parse_args(argv)
    try:
        graph = import_graph(args.root)
    except ImportCheckError as error:
        print(f"imports: {error}", file=sys.stderr)
        return 2

    found = circles(graph)
    for members in found:
        print("import circle: " + " -> ".join(members))
    if found:
        return 1
    print(f"imports: {len(graph)} modules, no circle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
