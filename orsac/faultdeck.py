# ---------------------------------------------------------------------------------------------
# faultdeck.py    small fixed deck that catches planted measuring faults
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import shutil
import sys
from pathlib import Path

from . import OrsacError
from .arcs import build_arcs
from .build import writable
from .cells import load_cell
from .char import make_setup, plan_decks, run_aux, run_decks
from .compare import side_of
from .corners import get_corner, load_corners
from .kit import Kit
from .ngspice import Cache
from .runs import Cores, hold

# fa_1 at tt_025C_1v80, one copy at one grid point, the whole history tour and every settled
# start, from an empty cache. Each delay and slew entry of the tables arcs.py builds must equal
# the largest value over histories (and side states, for a default arc) of its windows, counted
# here by plain loops rather than by arcs.py's own reduction.
CELL = "fa_1"
CORNER = "tt_025C_1v80"
SLEW_INDEX = 2          # a fixed grid point of the kit's index grids
LOAD_INDEX = 3
SAYS = "fault deck: an arc entry is not the worst over histories"


def expected_worst(rows, cell, table: str, pin: str, out: str, sense: str, side: int | None):
    """Largest measured value the entry stands for, by plain iteration over the rows."""
    rising = table in ("cell_rise", "rise_transition")
    col = "delay" if table.startswith("cell_") else "out_slew"
    best = None
    i = cell.inputs.index(pin)
    for r in rows.itertuples(index=False):
        if r.pin != pin or r.output != out or not r.changes or bool(r.out_rise) != rising:
            continue
        if ("positive_unate" if r.in_rise == r.out_rise else "negative_unate") != sense:
            continue
        if side is not None and (r.cur & ~(1 << i)) != side:
            continue
        v = getattr(r, col) * 1e9
        best = v if best is None else max(best, v)
    if best is None:
        raise OrsacError(f"fault deck: no window for {pin}->{out} {sense} {table}")
    return best


def check(cell, rows, arcset) -> list[str]:
    problems = []
    for out, arcs in arcset.timing.items():
        for a in arcs:
            side = side_of(cell, a.related_pin, a.when) if a.when else None
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                got = float(getattr(a, table).values[0, 0])
                want = expected_worst(rows, cell, table, a.related_pin, out, a.timing_sense, side)
                if abs(got - want) > 1e-9:
                    problems.append(f"{a.related_pin}->{out} {a.timing_sense} "
                                    f"{a.when or 'default'} {table}: table {got:.6f} ns, worst "
                                    f"measured {want:.6f} ns")
    return problems


def fault_deck(build: Path) -> int:
    """The fault deck in build, emptied first; 1 where a table entry is not the worst of its
    histories."""
    build = Path(build)
    kit = Kit()
    corner = get_corner(load_corners("corners.toml", kit), CORNER)
    cell = load_cell(kit, corner.source_corner, CELL)
    with hold(build, "fault deck"):
        try:
            if build.exists():
                shutil.rmtree(build)        # an empty cache, always
        except OSError as e:
            raise OrsacError(f"fault deck: its folder {build} cannot be emptied ({e.filename}: "
                             f"{e.strerror}); give a folder this run may write") from None
        writable(build, "the fault deck's folder")
        setup = make_setup(kit, corner, cell, build, Cache(build / "cache"))
        setup.slews, setup.loads = [setup.slews[SLEW_INDEX]], [setup.loads[LOAD_INDEX]]
        cores = Cores(1)
        aux = run_aux(setup, cores)
        plan = plan_decks(setup, aux, prefix="fault")
        if len(plan) != 1 or len(plan[0].loads) != 1:
            raise OrsacError("fault deck: expected one deck of one copy")
        rows, tally = run_decks(setup, aux, plan, cores)
    tally = tally + aux.tally
    arcset = build_arcs(cell, rows, setup.slews, setup.loads)
    problems = check(cell, rows, arcset)
    windows = len(plan[0].tour) - 1 + len(plan[0].settled)
    print(f"fault deck: {cell.name} at {corner.name}, slew {setup.slews[0]} ns, load "
          f"{setup.loads[0]} pF, 1 copy, {windows} windows, {tally.text()}", file=sys.stderr)
    if problems:
        print(SAYS, file=sys.stdout)
        for p in problems[:20]:
            print("  " + p, file=sys.stdout)
        return 1
    print("fault deck: every arc entry is the worst over its histories", file=sys.stdout)
    return 0
