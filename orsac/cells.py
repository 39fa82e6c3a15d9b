"""One standard cell as Orsac characterises it: pins and functions from the shipped
Liberty, port order from the SPICE subcircuit.

Input states are integers: bit i is input i in Liberty order, ``(state >> i) & 1``.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from orsac import OrsacError
from orsac import boolexpr
from orsac.kit import Kit, KitCell

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
_PORT_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.:/#$-]*$")


@dataclass
class Subckt:
    name: str
    ports: list[str]
    line: int
    netlist: str


def _logical_lines(path: str) -> list[tuple[int, str]]:
    """SPICE lines with '+' continuations joined and comments dropped, with their first line number."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise OrsacError(f"netlist {path}: cannot read: {e.strerror}") from None
    out: list[tuple[int, str]] = []
    for n, line in enumerate(raw, 1):
        s = line.split("$ ", 1)[0].rstrip() if "$ " in line else line.rstrip()
        stripped = s.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise OrsacError(f"netlist {path}: line {n} continues nothing")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
            continue
        out.append((n, stripped))
    return out


@functools.lru_cache(maxsize=16)
def _subckts(path: str, mtime_ns: int, size: int) -> dict[str, Subckt | OrsacError]:
    """Every subckt of a netlist.  A garbled one maps to the error that describes it,
    so that only a request for that subckt fails."""
    found: dict[str, Subckt | OrsacError] = {}
    open_name: str | None = None
    open_line = 0
    for n, line in _logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if open_name is not None and not isinstance(found.get(open_name), OrsacError):
                found[open_name] = OrsacError(
                    f"netlist {path}: subckt {open_name} (line {open_line}) has no .ends "
                    f"before the .subckt on line {n}")
            if len(words) < 2:
                raise OrsacError(f"netlist {path}: line {n}: .subckt without a name")
            name = words[1]
            ports = []
            err = None
            for w in words[2:]:
                if "=" in w or w.lower() == "params:":
                    break
                if not _PORT_RE.match(w):
                    err = f"port {w!r} is not a node name"
                    break
                ports.append(w)
            if err is None and len(set(ports)) != len(ports):
                dup = sorted({p for p in ports if ports.count(p) > 1})
                err = f"port(s) {', '.join(dup)} listed twice"
            if name in found:
                err = f"defined twice (again on line {n})"
            found[name] = (OrsacError(f"netlist {path}: subckt {name} (line {n}): {err}") if err
                           else Subckt(name, ports, n, path))
            open_name, open_line = name, n
        elif key == ".ends":
            if open_name is None:
                raise OrsacError(f"netlist {path}: line {n}: .ends without a .subckt")
            if len(words) > 1 and words[1] != open_name:
                found[open_name] = OrsacError(
                    f"netlist {path}: subckt {open_name} (line {open_line}) is closed by "
                    f".ends {words[1]} on line {n}")
            open_name = None
    if open_name is not None and not isinstance(found.get(open_name), OrsacError):
        found[open_name] = OrsacError(f"netlist {path}: subckt {open_name} (line {open_line}) "
                                      f"has no .ends")
    return found


def read_subckt(netlist: str | os.PathLike, name: str) -> Subckt:
    path = Path(netlist)
    if not path.is_file():
        raise OrsacError(f"cell {name}: netlist {path} does not exist")
    st = path.stat()
    found = _subckts(str(path), st.st_mtime_ns, st.st_size)
    if name not in found:
        raise OrsacError(f"cell {name}: netlist {path} has no subckt {name}")
    sub = found[name]
    if isinstance(sub, OrsacError):
        raise OrsacError(f"cell {name}: {sub}")
    return sub


@dataclass
class Cell:
    name: str                                   # sky130_fd_sc_hd__fa_1
    short: str                                  # fa_1
    corner: str                                 # the shipped corner pins and grids were read from
    inputs: list[str]                           # Liberty order; bit i of a state is inputs[i]
    outputs: list[str]                          # Liberty order
    function_strings: dict[str, str]
    functions: dict[str, Callable[[int], int]]  # output -> f(state)
    ports: list[str]                            # subckt port order
    supplies: list[str]                         # VGND VNB VPB VPWR (pg_pin order)
    grids: dict[str, tuple[tuple[float, ...], tuple[float, ...]]]   # output -> (slews ns, loads pF)
    netlist: Path
    kit_cell: KitCell = field(repr=False)

    @property
    def n_states(self) -> int:
        return 1 << len(self.inputs)

    def _check_state(self, state: int) -> None:
        if isinstance(state, bool) or not isinstance(state, int) or not 0 <= state < self.n_states:
            raise OrsacError(f"cell {self.name}: input state {state!r} is not in 0..{self.n_states - 1}")

    def env(self, state: int) -> dict[str, int]:
        self._check_state(state)
        return {pin: (state >> i) & 1 for i, pin in enumerate(self.inputs)}

    def state_of(self, values: dict[str, int]) -> int:
        """The state integer of a full input assignment."""
        self._check_side(values, full=True)
        return sum(values[pin] << i for i, pin in enumerate(self.inputs))

    def truth(self, state: int) -> dict[str, int]:
        self._check_state(state)
        return {out: self.functions[out](state) for out in self.outputs}

    def _check_side(self, side: dict[str, int], full: bool = False) -> list[str]:
        if not side:
            raise OrsacError(f"cell {self.name}: an empty side-input assignment has no condition")
        unknown = sorted(set(side) - set(self.inputs))
        if unknown:
            raise OrsacError(f"cell {self.name}: {', '.join(unknown)} not input pins "
                             f"(inputs: {', '.join(self.inputs)})")
        bad = [p for p, v in side.items() if isinstance(v, bool) or v not in (0, 1)]
        if bad:
            raise OrsacError(f"cell {self.name}: side input(s) {', '.join(bad)} not 0 or 1")
        if full and len(side) != len(self.inputs):
            missing = [p for p in self.inputs if p not in side]
            raise OrsacError(f"cell {self.name}: no value for {', '.join(missing)}")
        return [p for p in self.inputs if p in side]

    def when_string(self, side: dict[str, int]) -> str:
        """Liberty ``when``: "B&!CIN", pins in Liberty order."""
        pins = self._check_side(side)
        return "&".join(p if side[p] else f"!{p}" for p in pins)

    def sdf_cond(self, side: dict[str, int]) -> str:
        """Liberty ``sdf_cond``: "B == 1'b1 && CIN == 1'b0", pins in Liberty order."""
        pins = self._check_side(side)
        return " && ".join(f"{p} == 1'b{side[p]}" for p in pins)


def _state_function(fn: Callable[[dict[str, int]], int], inputs: list[str]) -> Callable[[int], int]:
    def f(state: int) -> int:
        return fn({pin: (state >> i) & 1 for i, pin in enumerate(inputs)})
    return f


def load_cell(kit: Kit, corner: str, name: str, netlist: str | os.PathLike | None = None) -> Cell:
    full = kit.full_name(name)
    kc = kit.cell(corner, full)
    path = Path(netlist) if netlist is not None else kit.spice_path
    sub = read_subckt(path, full)

    inputs, outputs = kc.input_names, kc.output_names
    supplies = [p.name for p in kc.pg_pins]
    missing_supplies = [s for s in SUPPLY_PORTS if s not in supplies]
    if missing_supplies:
        raise OrsacError(f"cell {full}, corner {corner}: the Liberty lacks pg_pin "
                         f"{', '.join(missing_supplies)}")
    wanted = inputs + outputs + supplies
    missing = [p for p in wanted if p not in sub.ports]
    extra = [p for p in sub.ports if p not in wanted]
    if missing or extra:
        parts = []
        if missing:
            parts.append(f"lacks port(s) {', '.join(missing)}")
        if extra:
            parts.append(f"has port(s) {', '.join(extra)} the Liberty does not list")
        raise OrsacError(f"cell {full}: subckt in netlist {path} (line {sub.line}) "
                         f"{' and '.join(parts)}; ports: {' '.join(sub.ports)}")

    function_strings, functions = {}, {}
    for out in kc.outputs:
        if not out.function.strip():
            raise OrsacError(f"cell {full}, corner {corner}: output {out.name} has no function")
        try:
            used = boolexpr.variables(out.function)
            fn = boolexpr.parse(out.function)
        except OrsacError as e:
            raise OrsacError(f"cell {full}, corner {corner}, output {out.name}: {e}") from None
        stray = sorted(used - set(inputs))
        if stray:
            raise OrsacError(f"cell {full}, corner {corner}: function of {out.name} reads "
                             f"{', '.join(stray)}, not input pins")
        function_strings[out.name] = out.function
        functions[out.name] = _state_function(fn, inputs)

    short = full[len(kit.prefix):] if full.startswith(kit.prefix) else full
    return Cell(name=full, short=short, corner=corner, inputs=inputs, outputs=outputs,
                function_strings=function_strings, functions=functions, ports=list(sub.ports),
                supplies=supplies, grids={o.name: (o.index_1, o.index_2) for o in kc.outputs},
                netlist=path, kit_cell=kc)
