# ---------------------------------------------------------------------------------------------
# test_layers.py    the command layer on top of the engine
# ---------------------------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "orsac"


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
