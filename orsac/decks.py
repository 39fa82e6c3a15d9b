# ---------------------------------------------------------------------------------------------
# decks.py    SPICE deck templates, PWL sources, port lines
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2

from .transitions import bits

DECK_DIR = Path(__file__).resolve().parent.parent / "decks"
# Simulator tolerances. The default chgtol of 1e-14 C floors the charge tolerance far above the
# charge of the cell's internal nodes, so reltol alone hardly sets the step. Against reltol 1e-6,
# trtol 1, chgtol 1e-16 and a ten times finer step, reltol 3e-5 trtol 1 missed by 4.5 ps
# (0.59 %) on delay and 2.1 % on slew (fa_1, tt_025C_1v20). This setting stayed within 0.66 of
# the 0.5 % or 0.5 ps delay bound and 0.70 % on slew at eight grid points of fa_1 across both
# CI corners, for about 1.2 times the Newton iterations. tests/test_sim.py holds one point.
OPTIONS = "reltol=1e-4 trtol=1 chgtol=1e-15"
# The auxiliary deck integrates each input's charge for pin capacitance, which OPTIONS left
# 0.062 fF off the same reference (fa_1 pin B, tt_025C_1v20). This setting came within 0.003 fF
# for about 7 s more a cell-corner.
AUX_OPTIONS = "reltol=1e-5 trtol=1 chgtol=1e-16"
_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECK_DIR)),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def fmt(x: float) -> str:
    return f"{x:.9e}"


def pwl_points(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Drop repeated points; times must not go back."""
    out: list[tuple[float, float]] = []
    for t, v in points:
        if out and t < out[-1][0]:
            raise ValueError(f"PWL time goes back at {t}")
        if out and t == out[-1][0]:
            if v != out[-1][1]:
                raise ValueError(f"PWL has two values at {t}")
            continue
        out.append((t, v))
    return out


def pwl_lines(points, per_line: int = 4) -> list[str]:
    pts = pwl_points(points)
    return [" ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts[i:i + per_line])
            for i in range(0, len(pts), per_line)]


def pwl_flat(points) -> str:
    return " ".join(f"{fmt(t)} {fmt(v)}" for t, v in pwl_points(points))


@dataclass
class Schedule:
    """A state sequence driven as straight ramps: window k is states[k] -> states[k+1],
    starting at k * window with a full ramp of length ramp (all changing inputs together)."""
    states: list[int]
    window: float           # s
    ramp: float             # s, 0-100 % of the swing

    @property
    def windows(self) -> int:
        return len(self.states) - 1

    @property
    def tstop(self) -> float:
        return self.windows * self.window

    def start(self, k: int) -> float:
        return k * self.window

    def pin_points(self, i: int, n: int, vdd: float) -> list[tuple[float, float]]:
        """PWL points of input i."""
        v0 = bits(self.states[0], n)[i] * vdd
        pts = [(0.0, v0)]
        for k in range(self.windows):
            a = bits(self.states[k], n)[i]
            b = bits(self.states[k + 1], n)[i]
            if a != b:
                t = self.start(k)
                pts.append((t, a * vdd))
                pts.append((t + self.ramp, b * vdd))
        pts.append((self.tstop, pts[-1][1]))
        return pts


POWER_PG = ("primary_power", "nwell")
GROUND_PG = ("primary_ground", "pwell")


def port_line(cell, inputs: dict[str, str], outputs: dict[str, str], vdd_node: str) -> str:
    """The subcircuit call's nodes in port order: supplies and n-wells on the copy's own VDD
    source (so its current is the copy's), grounds and p-wells on 0."""
    pg = {p.name: p.pg_type for p in cell.kit_cell.pg_pins}
    nodes = []
    for port in cell.ports:
        if port in inputs:
            nodes.append(inputs[port])
        elif port in outputs:
            nodes.append(outputs[port])
        elif pg.get(port) in POWER_PG:
            nodes.append(vdd_node)
        elif pg.get(port) in GROUND_PG:
            nodes.append("0")
        else:
            raise ValueError(f"{cell.name}: port {port} is neither a pin nor a supply")
    return " ".join(nodes)


def render(template: str, **kw) -> str:
    return _env.get_template(template).render(**kw)
