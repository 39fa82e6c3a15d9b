# ---------------------------------------------------------------------------------------------
# conftest.py    fixtures shared by the test files
# ---------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from orsac.cells import load_cell
from orsac.char import make_setup
from orsac.corners import get_corner, load_corners
from orsac.kit import Kit

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def fa_setup(tmp_path_factory):
    """fa_1 at tt_025C_1v20 from the kit's netlist, its build folder empty."""
    kit = Kit()
    corner = get_corner(load_corners(ROOT / "corners.toml", kit), "tt_025C_1v20")
    cell = load_cell(kit, corner.source_corner, "fa_1")
    return make_setup(kit, corner, cell, tmp_path_factory.mktemp("build"), None)


class AlwaysHit:
    """A cache whose every entry is there: what a fully cached rerun sees."""

    def __init__(self, value):
        self.value, self.folder = value, "hit"

    def get(self, key, label=""):
        return self.value

    def put(self, key, value):
        raise AssertionError("a cached deck is stored again")


@pytest.fixture
def always_hit():
    """AlwaysHit(value): a cache that gives value for every key and refuses a store."""
    return AlwaysHit
