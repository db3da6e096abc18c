"""Issue 24: no import circle in src/splab130. Every `import` and `from ... import` counts, at the
top of a module or inside a function (an import hidden in a function still ties the two modules)."""
from __future__ import annotations

import ast
from pathlib import Path

PKG = Path(__file__).resolve().parents[1] / "src" / "splab130"


def module_name(path: Path, root: Path = PKG) -> str:
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def graph(root: Path = PKG) -> dict[str, set[str]]:
    """module -> the modules of the package it imports (relative imports resolved)."""
    files = {module_name(p, root): p for p in sorted(root.rglob("*.py"))}
    top = root.name

    def known(name: str) -> str | None:
        """The module itself, else the nearest package of the package that holds the name."""
        while name and name not in files:
            name = name.rpartition(".")[0]
        return name or None

    edges: dict[str, set[str]] = {m: set() for m in files}
    for mod, path in files.items():
        package = mod if path.name == "__init__.py" else mod.rpartition(".")[0]
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            targets: list[str] = []
            if isinstance(node, ast.Import):
                targets = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = package.split(".")
                    base = base[:len(base) - (node.level - 1)]
                    stem = ".".join(base + ([node.module] if node.module else []))
                else:
                    stem = node.module or ""
                # `from pkg import name`: the module pkg.name if there is one, else pkg itself
                targets = [f"{stem}.{a.name}" if f"{stem}.{a.name}" in files else stem for a in node.names]
            for t in targets:
                if t == top or t.startswith(top + "."):
                    hit = known(t)
                    if hit and hit != mod:
                        edges[mod].add(hit)
    return edges


def cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """One circle per strongly connected group of modules (Tarjan), each printed as a path a -> ... -> a."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    stack: list[str] = []
    on: set[str] = set()
    groups: list[list[str]] = []

    def visit(v: str) -> None:
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(edges[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            group = []
            while True:
                w = stack.pop()
                on.discard(w)
                group.append(w)
                if w == v:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for v in sorted(edges):
        if v not in index:
            visit(v)
    return [_circle(edges, g) for g in groups]


def _circle(edges: dict[str, set[str]], group: list[str]) -> list[str]:
    """A shortest path from the group's first module back to itself, inside the group."""
    start = group[0]
    prev: dict[str, str] = {}
    frontier = [start]
    while frontier:
        nxt = []
        for v in frontier:
            for w in sorted(edges[v] & set(group)):
                if w == start:
                    path = [v]
                    while path[-1] != start:
                        path.append(prev[path[-1]])
                    return [start] + path[::-1][1:] + [start] if v != start else [start, start]
                if w not in prev:
                    prev[w] = v
                    nxt.append(w)
        frontier = nxt
    return group


def test_graph_sees_imports_in_functions_and_relative(tmp_path):
    """The graph itself: an import inside a function and a relative one both count, and a circle is found."""
    pkg = tmp_path / "pkg"
    (pkg / "sub").mkdir(parents=True)
    (pkg / "__init__.py").write_text("")
    (pkg / "sub" / "__init__.py").write_text("")
    (pkg / "sub" / "a.py").write_text("from .b import x\n")
    (pkg / "sub" / "b.py").write_text("def f():\n    from ..sub import a\n")
    (pkg / "c.py").write_text("import pkg.sub.a\nfrom . import d\n")
    (pkg / "d.py").write_text("import os\n")
    g = graph(pkg)
    assert g["pkg.sub.a"] == {"pkg.sub.b"}
    assert g["pkg.sub.b"] == {"pkg.sub.a"}
    assert g["pkg.c"] == {"pkg.sub.a", "pkg.d"}
    assert cycles(g) == [["pkg.sub.a", "pkg.sub.b", "pkg.sub.a"]]


def test_no_import_circle():
    g = graph()
    found = cycles(g)
    groups = [sorted({m for m in g if c[0] in _reach(g, m) and m in _reach(g, c[0])}) for c in found]
    assert not found, "import circles in src/splab130:\n" + "\n".join(
        f"{' -> '.join(c)}  (tied: {', '.join(grp)})" for c, grp in zip(found, groups))


def _reach(g: dict[str, set[str]], start: str) -> set[str]:
    seen, todo = {start}, [start]
    while todo:
        for w in g[todo.pop()] - seen:
            seen.add(w)
            todo.append(w)
    return seen
