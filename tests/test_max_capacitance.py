# ---------------------------------------------------------------------------------------------
# test_max_capacitance.py    each output's own limit, and a load axis that reaches it
# ---------------------------------------------------------------------------------------------
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from orsac.grid import load_axis
from orsac.model import Table

ROOT = Path(__file__).resolve().parent.parent
FA_1_COUT_TT = (0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565)


# == Load axis ================================================================================

@pytest.mark.parametrize("limits,last", [
    ((0.156565, 0.15565), 0.156565),            # fa_1 at tt_025C_1v80: COUT reaches both
    ((0.15565, 0.156565), 0.156565),
    ((0.156565, 0.156566), 0.156566),           # one digit past the last: moved out to it
    ((0.156565, 0.170000), 0.170000),
    ((0.170000, 0.156565), 0.170000),
])
def test_the_last_load_reaches_the_largest_limit(limits, last):
    axis = load_axis(FA_1_COUT_TT, limits)
    assert axis[:-1] == list(FA_1_COUT_TT[:-1]) and axis[-1] == last


@pytest.mark.parametrize("loads,limits,message", [
    ((0.0005, 0.0005, 0.1), (0.1,), "not rising"),
    ((0.1,), (0.1,), "not rising"),
    ((0.0, 0.01, 0.1), (0.1,), "not rising and positive"),
    (FA_1_COUT_TT, (math.nan, 0.1), "not a positive number"),
    (FA_1_COUT_TT, (-0.2,), "not a positive number"),
])
def test_a_garbled_grid_or_limit_fails(loads, limits, message):
    with pytest.raises(ValueError, match=message):
        load_axis(loads, limits)


# == Setups and written limits ================================================================

def _setup(corners: str, corner_name: str, cell_name: str, tmp_path):
    from orsac.cells import load_cell
    from orsac.char import make_setup
    from orsac.corners import get_corner, load_corners
    from orsac.kit import Kit
    kit = Kit()
    corner = get_corner(load_corners(ROOT / corners, kit), corner_name)
    cell = load_cell(kit, corner.source_corner, cell_name)
    return make_setup(kit, corner, cell, tmp_path, None)


def _model(setup):
    """The cell model of made-up arcs and auxiliary results: no ngspice."""
    from orsac.char import cell_model
    from orsac.model import TimingArc
    cell = setup.cell
    table = Table(setup.slews, setup.loads, np.ones((len(setup.slews), len(setup.loads))))
    arcs = {o: [TimingArc(cell.inputs[0], "positive_unate", None, None, table, table, table,
                          table)] for o in cell.outputs}
    arcset = SimpleNamespace(timing=arcs, power={o: [] for o in cell.outputs})
    aux = SimpleNamespace(pincap={p: {"rise": 1e-15, "fall": 1e-15} for p in cell.inputs},
                          leak_w={st: 1e-9 for st in range(cell.n_states)})
    return cell_model(setup, aux, arcset)


def _limits(model) -> dict:
    return {o.name: o.max_capacitance for o in model.outputs}


def test_each_output_of_fa_4_carries_the_kits_own_limit(tmp_path):
    """The kit's fa_4 at ff_100C_1v95: COUT 0.764475 pF, SUM 0.73884 pF."""
    setup = _setup("tests/cases/corners_ff_100C_1v95.toml", "ff_100C_1v95", "fa_4", tmp_path)
    assert _limits(_model(setup)) == {"COUT": 0.764475, "SUM": 0.73884}
    assert setup.loads[-1] == 0.764475 == setup.shipped_last_load


def test_the_sum_of_fa_1_carries_its_own_limit(tmp_path):
    setup = _setup("corners.toml", "tt_025C_1v20", "fa_1", tmp_path)
    assert _limits(_model(setup)) == {"COUT": 0.156565, "SUM": 0.15565}
    assert setup.loads == list(FA_1_COUT_TT)


def test_the_load_axis_of_ha_2_reaches_the_larger_sum(tmp_path):
    """ha_2 takes COUT's grid, which ends at 0.295725 pF, but its SUM may drive 0.312205 pF."""
    setup = _setup("corners.toml", "tt_025C_1v20", "ha_2", tmp_path)
    assert setup.cell.outputs == ["COUT", "SUM"]
    assert _limits(_model(setup)) == {"COUT": 0.295725, "SUM": 0.312205}
    assert setup.shipped_last_load == 0.295725 and setup.loads[-1] == 0.312205
    assert len(setup.loads) == 7 and setup.reference[1] == setup.cell.grids["COUT"][1][3]
