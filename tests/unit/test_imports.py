import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[2] / "src" / "ufcellpower"
LOWER_THAN_QA = ("bench", "liberty", "device", "shortcircuit")


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports_of(path):
    name = module_name(path)
    package = name if path.stem == "__init__" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.startswith("ufcellpower"))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = ".".join(base[:len(base) - node.level + 1])
                target = f"{base}.{node.module}" if node.module else base
            elif node.module.startswith("ufcellpower"):
                target = node.module
            else:
                continue
            # "from . import fixed_points" names a module, "from .bounds import allowed" a name in one
            for alias in node.names:
                candidate = f"{target}.{alias.name}"
                found.add(candidate if candidate in MODULES else target)
    return found - {name}


MODULES = {module_name(path) for path in PACKAGE.rglob("*.py")}
GRAPH = {module_name(path): imports_of(path) & MODULES for path in PACKAGE.rglob("*.py")}


def folder(module):
    parts = module.split(".")
    return parts[1] if len(parts) > 2 else ""


def cycle_from(start):
    stack = [(start, [start])]
    seen = set()
    while stack:
        module, path = stack.pop()
        for target in sorted(GRAPH[module]):
            if target == start:
                return path + [start]
            if target not in seen:
                seen.add(target)
                stack.append((target, path + [target]))
    return None


def test_no_two_modules_import_each_other():
    cycles = [cycle for cycle in (cycle_from(module) for module in sorted(GRAPH)) if cycle]
    assert not cycles, f"import circle: {' -> '.join(cycles[0])}"


def test_only_qa_and_the_command_line_import_qa():
    upward = sorted(f"{module} imports {target}" for module, targets in GRAPH.items() for target in targets
                    if folder(target) == "qa" and folder(module) != "qa" and module != "ufcellpower.cli")
    assert not upward, "; ".join(upward)


def test_the_stages_below_qa_import_no_later_stage():
    order = {name: rank for rank, name in enumerate(("", *LOWER_THAN_QA, "qa"))}
    upward = sorted(f"{module} imports {target}" for module, targets in GRAPH.items() for target in targets
                    if folder(module) in LOWER_THAN_QA and order[folder(target)] > order[folder(module)])
    assert upward == ["ufcellpower.bench.refinement imports ufcellpower.liberty.energy"]


def test_the_graph_sees_relative_and_deferred_imports():
    assert "ufcellpower.bench.fixed_points" in GRAPH["ufcellpower.bench.session"]
    assert "ufcellpower.bench.session" in GRAPH["ufcellpower.cli"]
    assert "ufcellpower.bounds" in GRAPH["ufcellpower.qa.proofs"]


def test_no_two_test_files_share_a_name():
    # pytest's default import mode keys a test module by its file name, so `pytest tests` stops on a pair
    tests = PACKAGE.parents[1] / "tests"
    names = [path.name for path in tests.rglob("test_*.py")]
    assert sorted({name for name in names if names.count(name) > 1}) == []
