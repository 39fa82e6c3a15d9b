# ---------------------------------------------------------------------------------------------
# test_layers.py    module floors, top-level imports and the command layer
# ---------------------------------------------------------------------------------------------
import ast
from dataclasses import dataclass
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "orsac"


# == Floors ===================================================================================

# top floor first
FLOORS = [
    "cli",
    "report",
    "library",
    "gate",
    "ranked deep faultdeck",
    "char mis chain estimate power sta",
    "grid",
    "runs",
    "compare",
    "corners cells extract provenance",
    "kit",
    "ngspice measure decks",
    "histogram",
    "arcs liberty",
    "build",
    "readback transitions model boolexpr",
    "textfile",
]
LATER_PARTS = {"mis", "chain", "estimate", "power", "sta"}
BOTTOM      = "orsac"

FLOOR = {BOTTOM: 0} | {name: len(FLOORS) - rank
                       for rank, line in enumerate(FLOORS) for name in line.split()}


def package_names(source: str) -> set[str]:
    """Names the package file defines at its top level."""
    names = set()
    for node in ast.parse(source).body:
        if isinstance(node, (ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            names.add(node.name)
        elif isinstance(node, ast.Assign):
            names |= {t.id for t in node.targets if isinstance(t, ast.Name)}
    return names


PACKAGE_NAMES = package_names((PACKAGE / "__init__.py").read_text(encoding="utf-8"))


# == Import statements ========================================================================

@dataclass(frozen=True)
class Import:
    line:      int
    statement: str
    scope:     str | None          # enclosing def or class, None at the top level
    targets:   tuple[str, ...]     # orsac modules named, BOTTOM for the package itself


def in_package(dotted: str) -> bool:
    return dotted == BOTTOM or dotted.startswith(BOTTOM + ".")


def module_of(dotted: str) -> str:
    parts = dotted.split(".")
    return parts[1] if len(parts) > 1 else BOTTOM


def orsac_targets(node: ast.Import | ast.ImportFrom, names: set[str]) -> tuple[str, ...]:
    """The orsac modules one import statement names, none for another package."""
    if isinstance(node, ast.Import):
        return tuple(module_of(a.name) for a in node.names if in_package(a.name))

    # module part
    if node.level == 0:
        if not in_package(node.module):
            return ()
        dotted = node.module
    elif node.level == 1:
        dotted = BOTTOM + ("." + node.module if node.module else "")
    else:
        return ("." * node.level + (node.module or ""),)
    if dotted != BOTTOM:
        return (module_of(dotted),)

    # names taken from the package
    return tuple(BOTTOM if a.name in names or a.name == "*" else a.name for a in node.names)


def imports(source: str, names: set[str]) -> list[Import]:
    found = []

    def visit(node, scope):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                found.append(Import(child.lineno, ast.unparse(child), scope,
                                    orsac_targets(child, names)))
            elif isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                visit(child, f"{scope}.{child.name}" if scope else child.name)
            else:
                visit(child, scope)

    visit(ast.parse(source), None)
    return found


def layer_faults(source: str, filename: str, names: set[str] = PACKAGE_NAMES) -> list[str]:
    """Imports of a module file that break its floor or sit below its top level."""
    module = BOTTOM if filename == "__init__.py" else filename.removesuffix(".py")
    faults = []
    if module not in FLOOR:
        faults.append(f"{filename}: {module} is not on the floor table")

    for entry in imports(source, names):
        where = f"{filename} line {entry.line}"
        if entry.scope:
            faults.append(f"{where}: '{entry.statement}' inside {entry.scope}")
        for target in entry.targets:
            if target not in FLOOR:
                faults.append(f"{where}: {target} is not on the floor table")
            elif module in FLOOR and FLOOR[target] >= FLOOR[module]:
                side = "its own floor" if FLOOR[target] == FLOOR[module] else "a floor above"
                faults.append(f"{where}: {module} (floor {FLOOR[module]}) imports {target} "
                              f"(floor {FLOOR[target]}), {side}")
    return faults


# == The checker on source strings ============================================================

ABOVE    = "grid (floor 11) imports char (floor 12), a floor above"
OWN      = "its own floor"
UNPLACED = "is not on the floor table"
CHECKING = "from typing import TYPE_CHECKING\nif TYPE_CHECKING:\n"

# file, source, fragments of the faults in order
CASES = [
    # one floor up in each spelling
    ("grid.py",     "from .char import claim\n",                  [ABOVE]),
    ("grid.py",     "from . import char\n",                       [ABOVE]),
    ("grid.py",     "from orsac.char import claim\n",             [ABOVE]),
    ("grid.py",     "from orsac import char\n",                   [ABOVE]),
    ("grid.py",     "import orsac.char\n",                        [ABOVE]),
    ("grid.py",     "import orsac.char as c\n",                   [ABOVE]),
    ("grid.py",     "from . import runs, char\n",                 [ABOVE]),
    ("grid.py",     CHECKING + "    from .char import Cores\n",   ["line 3: " + ABOVE]),
    ("report.py",   "from .cli import main\n",                    ["(floor 16) imports cli"]),
    ("__init__.py", "from .textfile import read_text\n",          ["orsac (floor 0) imports"]),

    # own floor
    ("corners.py",  "from .cells import load_cell\n",             ["(floor 8), " + OWN]),
    ("grid.py",     "from . import grid\n",                       ["(floor 11), " + OWN]),

    # one floor down and lower
    ("grid.py",     "from .runs import Pool\n",                   []),
    ("grid.py",     CHECKING + "    from .runs import Pool\n",    []),
    ("char.py",     "from .grid import load_axis\n",              []),
    ("char.py",     "from .ngspice import Cache\n",               []),
    ("char.py",     "from . import measure\n",                    []),
    ("textfile.py", "from . import OrsacError\n",                 []),
    ("textfile.py", "from orsac import OrsacError\n",             []),
    ("textfile.py", "import orsac\n",                             []),
    ("liberty.py",  "from liberty.parser import parse_liberty\n", []),

    # below the top level
    ("grid.py",     "def f():\n    from .runs import Pool\n",
                    ["grid.py line 2: 'from .runs import Pool' inside f"]),
    ("grid.py",     "async def f():\n    import os\n",            ["line 2: 'import os'"]),
    ("grid.py",     "def f():\n    if True:\n        import os\n",
                    ["line 3: 'import os' inside f"]),
    ("grid.py",     "class Rows:\n    def load(self):\n        import json\n",
                    ["line 3: 'import json' inside Rows.load"]),
    ("grid.py",     "class Rows:\n    import json\n",             ["inside Rows"]),
    ("grid.py",     "def f():\n    from . import char\n",         ["inside f", ABOVE]),

    # not on the table
    ("report.py",   "from .twoback import tour\n",                ["line 1: twoback " + UNPLACED]),
    ("report.py",   "from . import nomodule\n",                   ["nomodule " + UNPLACED]),
    ("report.py",   "from .. import x\n",                         [".. " + UNPLACED]),
    ("twoback.py",  "import ast\n",                               ["twoback.py: twoback"]),
    ("sub/x.py",    "import ast\n",                               ["sub/x.py: sub/x"]),
]


@pytest.mark.parametrize("filename,source,expected", CASES)
def test_the_checker_finds_each_bad_import(filename, source, expected):
    faults = layer_faults(source, filename, {"OrsacError"})
    assert len(faults) == len(expected), faults
    for fault, fragment in zip(faults, expected):
        assert fragment in fault


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        layer_faults("def f(:\n", "grid.py", {"OrsacError"})


def test_the_package_names_are_read():
    source = "class OrsacError(Exception):\n    pass\nLIMIT = 3\n"
    assert package_names(source) == {"OrsacError", "LIMIT"}


# == Floors of the package ====================================================================

MODULES = sorted(PACKAGE.rglob("*.py"))


@pytest.mark.parametrize("path", MODULES, ids=lambda p: str(p.relative_to(PACKAGE)))
def test_a_module_imports_only_below_its_floor_at_its_top_level(path):
    faults = layer_faults(path.read_text(encoding="utf-8"), str(path.relative_to(PACKAGE)))
    assert not faults, "\n" + "\n".join(faults)


def test_every_floor_entry_but_the_later_parts_has_a_file():
    placed  = [name for name in FLOOR if name != BOTTOM and name not in LATER_PARTS]
    missing = [name for name in placed if not (PACKAGE / f"{name}.py").exists()]
    assert not missing, f"on the floor table without a file in orsac/: {', '.join(missing)}"


# == Command layer ============================================================================

def imported_modules(source: str, module: str) -> set[str]:
    """Every module an import names, at the top or inside a function, relative ones resolved
    against orsac.MODULE."""
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = "orsac" + ("." + base if base else "")
            names.add(base)
            names |= {f"{base}.{alias.name}" for alias in node.names}
    return names


@pytest.mark.parametrize("source,found", [
    ("from .cli import units\n", True),
    ("def f():\n    from . import cli\n", True),
    ("import orsac.cli\n", True),
    ("from orsac.cli import main\n", True),
    ("from .char import claim\n", False),
    ("import argparse\n", False),
])
def test_imports_of_the_command_layer_are_found(source, found):
    assert ("orsac.cli" in imported_modules(source, "x")) is found


def namespace_parameters(source: str) -> list[str]:
    """Functions with a parameter named args, the name the command layer gives its parsed
    arguments (a *args tuple is not one)."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            every = node.args.posonlyargs + node.args.args + node.args.kwonlyargs
            if any(a.arg == "args" for a in every):
                found.append(node.name)
    return found


def test_a_namespace_parameter_is_found():
    assert namespace_parameters("def main(args):\n    pass\n") == ["main"]
    assert namespace_parameters("def git(*args):\n    pass\n") == []


ENGINE = sorted(p for p in PACKAGE.glob("*.py") if p.name != "cli.py")


@pytest.mark.parametrize("path", ENGINE, ids=lambda p: p.name)
def test_only_the_command_layer_imports_it_and_parses_arguments(path):
    source = path.read_text()
    names = imported_modules(source, path.stem)
    assert "orsac.cli" not in names, f"{path.name} imports orsac.cli"
    assert "argparse" not in names, f"{path.name} imports argparse"
    assert namespace_parameters(source) == [], f"{path.name} takes parsed arguments"
