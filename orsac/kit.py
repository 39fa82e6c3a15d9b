# ---------------------------------------------------------------------------------------------
# kit.py    shipped headers, cell groups, SPICE and model paths
# ---------------------------------------------------------------------------------------------
# Only what a new corner needs is read from the kit. No table value is ever taken from a
# shipped library. A header is read up to the first `cell (` line, and a cell from its own
# `cell ("NAME")` line to the next one, so reading stays cheap.
from __future__ import annotations

import copy
import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

from orsac import OrsacError
from orsac.model import LibraryHeader, PgPin

DEFAULT_PDK_ROOT = "/opt/pdk"
KNOWN_PROCESSES = ("tt", "ss", "ff")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ADDER_RE = re.compile(r"^(fa|ha)[a-z]*_\d+$")       # full and half adders


# == Liberty parser ===========================================================================

_TOKEN_RE = re.compile(
    r'(?P<ws>(?:[ \t\r\n]|\\\r?\n)+)'
    r'|(?P<comment>/\*.*?\*/|//[^\n]*)'
    r'|(?P<str>"[^"]*")'
    r'|(?P<punct>[(){}:;,])'
    r'|(?P<word>[^\s(){}:;,"\\/]+(?:/(?![*/])[^\s(){}:;,"\\/]*)*)'
    r'|(?P<bad>.)',
    re.S,
)


@dataclass
class LibGroup:
    """One Liberty group: ``kind (args) { ... }``."""
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["LibGroup"] = field(default_factory=list)

    def subgroups(self, kind: str) -> list["LibGroup"]:
        return [g for g in self.groups if g.kind == kind]

    def complex_all(self, name: str) -> list[list[str]]:
        return [args for n, args in self.complex if n == name]

    def complex_one(self, name: str) -> list[str] | None:
        found = self.complex_all(name)
        return found[0] if found else None


class _LibParser:
    def __init__(self, text: str, where: str):
        self.text = text
        self.where = where
        self.toks: list[tuple[str, str, int]] = []
        for m in _TOKEN_RE.finditer(text):
            kind = m.lastgroup
            if kind in ("ws", "comment"):
                continue
            if kind == "bad":
                self.fail(f"unexpected character {m.group()!r}", m.start())
            value = m.group()
            if kind == "str":
                value = value[1:-1]
            self.toks.append((kind, value, m.start()))
        self.i = 0

    def line_of(self, pos: int) -> int:
        return self.text.count("\n", 0, pos) + 1

    def fail(self, msg: str, pos: int | None = None):
        if pos is None:
            pos = self.toks[self.i][2] if self.i < len(self.toks) else len(self.text)
        raise OrsacError(f"{self.where}: garbled Liberty near line {self.line_of(pos)}: {msg}")

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self, kind: str | None = None, value: str | None = None):
        tok = self.peek()
        if tok is None:
            self.fail("unexpected end of text" + (f", expected {value!r}" if value else ""))
        if (kind and tok[0] != kind) or (value is not None and tok[1] != value) or \
                (value is not None and tok[0] != "punct"):
            want = repr(value) if value is not None else kind
            self.fail(f"expected {want}, found {tok[1]!r}")
        self.i += 1
        return tok

    def is_punct(self, value: str) -> bool:
        tok = self.peek()
        return tok is not None and tok[0] == "punct" and tok[1] == value

    def statements(self, into: LibGroup, until_eof: bool) -> None:
        """Parse statements into ``into`` up to a closing brace (consumed) or, if until_eof, the end."""
        while True:
            tok = self.peek()
            if tok is None:
                if until_eof:
                    return
                self.fail(f"unexpected end of text inside {into.kind} ({', '.join(into.args)})")
            if tok[0] == "punct" and tok[1] == "}":
                if until_eof:
                    self.fail("unbalanced '}'")
                self.i += 1
                return
            if tok[0] == "punct" and tok[1] == ";":      # a stray ';' after a group
                self.i += 1
                continue
            self.statement(into)

    def statement(self, into: LibGroup) -> None:
        name_tok = self.peek()
        if name_tok[0] != "word":
            self.fail(f"expected an attribute or group name, found {name_tok[1]!r}")
        self.i += 1
        name = name_tok[1]
        if self.is_punct(":"):
            self.i += 1
            parts = []
            while True:
                tok = self.peek()
                if tok is None:
                    self.fail(f"attribute {name} has no closing ';'")
                if tok[0] == "punct":
                    if tok[1] == ";":
                        self.i += 1
                        break
                    self.fail(f"attribute {name}: unexpected {tok[1]!r} before ';'")
                parts.append(tok[1])
                self.i += 1
            if not parts:
                self.fail(f"attribute {name} has no value")
            into.attrs[name] = " ".join(parts)
            return
        if self.is_punct("("):
            self.i += 1
            args: list[str] = []
            current: list[str] = []
            while True:
                tok = self.peek()
                if tok is None:
                    self.fail(f"{name}( has no closing ')'")
                self.i += 1
                if tok[0] == "punct":
                    if tok[1] == ")":
                        if current:
                            args.append(" ".join(current))
                        elif args:
                            self.fail(f"{name}(): empty argument after ','")
                        break
                    if tok[1] == ",":
                        if not current:
                            self.fail(f"{name}(): empty argument")
                        args.append(" ".join(current))
                        current = []
                        continue
                    self.fail(f"{name}(): unexpected {tok[1]!r}")
                current.append(tok[1])
            if self.is_punct("{"):
                self.i += 1
                group = LibGroup(name, args)
                self.statements(group, until_eof=False)
                into.groups.append(group)
                return
            if self.is_punct(";"):
                self.i += 1
                into.complex.append((name, args))
                return
            self.fail(f"{name}(...) is followed by neither '{{' nor ';'")
        self.fail(f"{name} is followed by neither ':' nor '('")


def parse_liberty_group(text: str, where: str) -> LibGroup:
    """Parse one complete group (``kind (args) { ... }``) from the start of ``text``."""
    p = _LibParser(text, where)
    holder = LibGroup("<top>", [])
    if p.peek() is None:
        p.fail("empty text")
    p.statement(holder)
    if not holder.groups:
        p.fail("no group found")
    return holder.groups[0]


def _parse_header_text(text: str, where: str) -> LibGroup:
    """Parse an open ``library (name) {`` header whose closing brace lies beyond the text."""
    p = _LibParser(text, where)
    tok = p.take("word")
    if tok[1] != "library":
        p.fail(f"expected 'library', found {tok[1]!r}", tok[2])
    p.take(value="(")
    name = p.take()
    if name[0] not in ("str", "word"):
        p.fail("library has no name")
    p.take(value=")")
    p.take(value="{")
    group = LibGroup("library", [name[1]])
    p.statements(group, until_eof=True)
    return group


def _number(value: str, what: str, where: str) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise OrsacError(f"{where}: {what} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise OrsacError(f"{where}: {what} is not finite: {value!r}")
    return x


def _numbers(value: str, what: str, where: str) -> list[float]:
    parts = [p.strip() for p in value.split(",")]
    if not parts or any(p == "" for p in parts):
        raise OrsacError(f"{where}: {what} is not a list of numbers: {value!r}")
    return [_number(p, what, where) for p in parts]


_UNIT_RE = re.compile(r"^\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*$")


def _unit(value: str, what: str, where: str) -> tuple[float, str]:
    m = _UNIT_RE.match(value)
    if not m:
        raise OrsacError(f"{where}: {what} is not a unit like '1ns': {value!r}")
    return _number(m.group(1), what, where), m.group(2)


def _unit_str(unit: tuple[float, str]) -> str:
    return f"{unit[0]:g}{unit[1]}"


# == Cached file access =======================================================================

_CELL_LINE_RE = re.compile(r"^[ \t]*cell[ \t]*\(")
_CELL_LINE_BYTES_RE = re.compile(rb'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)', re.M)


@functools.lru_cache(maxsize=None)
def _header_group(path: str) -> LibGroup:
    lines = []
    found_cell = False
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            for line in f:
                if _CELL_LINE_RE.match(line):
                    found_cell = True
                    break
                lines.append(line)
    except OSError as e:
        raise OrsacError(f"{path}: cannot read the Liberty file: {e.strerror}") from None
    if not found_cell:
        raise OrsacError(f"{path}: no 'cell (' line found; the header cannot be delimited")
    return _parse_header_text("".join(lines), path)


@functools.lru_cache(maxsize=None)
def _cell_offsets(path: str) -> dict[str, tuple[int, int]]:
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise OrsacError(f"{path}: cannot read the Liberty file: {e.strerror}") from None
    starts = [(m.start(), m.group(1).decode("utf-8", "replace"))
              for m in _CELL_LINE_BYTES_RE.finditer(data)]
    offsets: dict[str, tuple[int, int]] = {}
    for k, (start, name) in enumerate(starts):
        end = starts[k + 1][0] if k + 1 < len(starts) else len(data)
        offsets.setdefault(name, (start, end))
    return offsets


@functools.lru_cache(maxsize=256)
def _cell_group(path: str, name: str, corner: str) -> LibGroup:
    offsets = _cell_offsets(path)
    if name not in offsets:
        raise OrsacError(f"cell {name} is not in the kit's corner {corner} ({path})")
    start, end = offsets[name]
    with open(path, "rb") as f:
        f.seek(start)
        text = f.read(end - start).decode("utf-8", "replace")
    group = parse_liberty_group(text, f"{path}: cell {name}, corner {corner}")
    if group.kind != "cell" or group.args[:1] != [name]:
        raise OrsacError(f"{path}: cell {name}, corner {corner}: the block read is "
                         f"{group.kind}({', '.join(group.args)}), not the cell")
    return group


# == Cell groups ==============================================================================

@dataclass(frozen=True)
class KitTiming:
    """Names of one shipped timing group (no table values)."""
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    sdf_cond: str | None
    tables: tuple[str, ...]           # which of cell_rise/cell_fall/... the group holds


@dataclass(frozen=True)
class KitInput:
    name: str
    max_transition: float             # ns


@dataclass(frozen=True)
class KitOutput:
    name: str
    function: str
    max_capacitance: float            # pF
    max_transition: float             # ns
    index_1: tuple[float, ...]        # input_net_transition grid, ns
    index_2: tuple[float, ...]        # total_output_net_capacitance grid, pF
    timing: tuple[KitTiming, ...]


@dataclass
class KitCell:
    name: str                         # full name, sky130_fd_sc_hd__fa_1
    corner: str
    area: float
    cell_footprint: str | None
    pg_pins: list[PgPin]
    inputs: list[KitInput]            # Liberty order
    outputs: list[KitOutput]          # Liberty order

    @property
    def input_names(self) -> list[str]:
        return [p.name for p in self.inputs]

    @property
    def output_names(self) -> list[str]:
        return [p.name for p in self.outputs]

    def output(self, name: str) -> KitOutput:
        for o in self.outputs:
            if o.name == name:
                return o
        raise OrsacError(f"cell {self.name}, corner {self.corner}: no output pin {name}")


# == Nearest shipped corner ===================================================================

@dataclass(frozen=True)
class ShippedPoint:
    corner: str                       # e.g. ss_n40C_1v28 or ff_n40C_1v95_ccsnoise
    process: str                      # tt | ss | ff
    voltage: float
    temperature: float
    plain: bool                       # False for a *_ccsnoise (or other variant) file


def choose_nearest(points: Iterable[ShippedPoint], process: str, temperature: float) -> str:
    """Nearest temperature, then lowest voltage, then a plain file, then the colder point, then name."""
    same = [p for p in points if p.process == process]
    if not same:
        raise OrsacError(f"the kit ships no corner of process {process!r}")
    best = min(same, key=lambda p: (abs(p.temperature - temperature), p.voltage,
                                    not p.plain, p.temperature, p.corner))
    return best.corner


def _process_letter(corner: str) -> str:
    return corner.split("_", 1)[0]


# == The kit ==================================================================================

class Kit:
    def __init__(self, pdk_root: str | os.PathLike | None = None, pdk: str = "sky130A",
                 library: str = "sky130_fd_sc_hd"):
        root = Path(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))
        self.pdk_root = root
        self.pdk = pdk
        self.library = library
        if not root.is_dir():
            raise OrsacError(f"PDK root {root} does not exist")
        if not (root / pdk).is_dir():
            raise OrsacError(f"PDK {pdk!r} not found: {root / pdk} does not exist")
        lib_root = root / pdk / "libs.ref" / library
        if not lib_root.is_dir():
            raise OrsacError(f"library {library!r} not found: {lib_root} does not exist")
        self.lib_dir = lib_root / "lib"
        if not self.lib_dir.is_dir():
            raise OrsacError(f"library {library!r} has no Liberty folder: {self.lib_dir} does not exist")
        self.prefix = f"{library}__"

    def __repr__(self) -> str:
        return f"Kit({str(self.pdk_root)!r}, {self.pdk!r}, {self.library!r})"

    # paths
    @property
    def spice_path(self) -> Path:
        p = self.pdk_root / self.pdk / "libs.ref" / self.library / "spice" / f"{self.library}.spice"
        if not p.is_file():
            raise OrsacError(f"library {self.library!r}: SPICE netlist {p} does not exist")
        return p

    @property
    def models_lib(self) -> Path:
        p = self.pdk_root / self.pdk / "libs.tech" / "combined" / "sky130.lib.spice"
        if not p.is_file():
            raise OrsacError(f"PDK {self.pdk!r}: device model library {p} does not exist")
        return p

    @property
    def layout_path(self) -> Path:
        """The library's layouts, one GDS file."""
        p = self.pdk_root / self.pdk / "libs.ref" / self.library / "gds" / f"{self.library}.gds"
        if not p.is_file():
            raise OrsacError(f"library {self.library!r}: layout file {p} does not exist")
        return p

    @property
    def magic_files(self) -> list[Path]:
        """Magic's start-up file and technology file of the PDK."""
        folder = self.pdk_root / self.pdk / "libs.tech" / "magic"
        paths = [folder / f"{self.pdk}.magicrc", folder / f"{self.pdk}.tech"]
        for p in paths:
            if not p.is_file():
                raise OrsacError(f"PDK {self.pdk!r}: Magic file {p} does not exist")
        return paths

    def model_lines(self, process: str) -> list[str]:
        """The `.lib` section of `process`: its parameters and continuous models, with absolute
        include paths.

        The section's legacy discrete models (RF, vpp capacitors, SONOS, SRAM) are left out.
        They take about 6.5 s of the 7 s that ngspice spends reading the section, and no logic
        cell instantiates them; a device the cell needs from them fails as an unknown subckt."""
        path = self.models_lib
        text = path.read_text(errors="replace").splitlines()
        lines, inside, found = [], False, False
        for raw in text:
            words = raw.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".lib" and len(words) == 2 and words[1].lower() == process.lower():
                inside = found = True
                continue
            if not inside:
                continue
            if key == ".endl":
                break
            if key == ".param":
                lines.append(raw.strip())
            elif key == ".include" and len(words) == 2:
                rel = words[1].strip('"\'')
                if rel.startswith("continuous/"):
                    lines.append(f'.include "{path.parent / rel}"')
        if not found:
            raise OrsacError(f"device model library {path} has no section {process!r}")
        if not any("models_fet" in ln for ln in lines):
            raise OrsacError(f"device model library {path}, section {process!r}: no continuous "
                             f"FET models (continuous/models_fet.spice) were found")
        return lines

    def full_name(self, cell: str) -> str:
        return cell if cell.startswith(self.prefix) else self.prefix + cell

    # corners
    def _files(self) -> dict[str, str]:
        return _corner_files(str(self.lib_dir), self.prefix)

    def corners(self) -> list[str]:
        """Every shipped corner: the library name inside each file after the prefix,
        plus the file's own variant suffix (e.g. ``_ccsnoise``) where the file adds one."""
        return sorted(self._files())

    def _path(self, corner: str) -> str:
        files = self._files()
        if corner not in files:
            raise OrsacError(f"corner {corner!r} is not shipped in {self.lib_dir} "
                             f"(shipped: {', '.join(sorted(files))})")
        return files[corner]

    def header(self, corner: str) -> dict:
        """The shipped header of ``corner`` (a copy; the cached one stays untouched)."""
        return copy.deepcopy(self._header(corner))

    def _header(self, corner: str) -> dict:
        return _header_dict(self._path(corner), corner)

    def shipped_points(self) -> list[ShippedPoint]:
        pts = []
        for c in self.corners():
            h = self._header(c)
            pts.append(ShippedPoint(c, _process_letter(c), h["voltage"], h["temperature"],
                                    h["variant"] == ""))
        return pts

    def lowest_supply(self) -> float:
        return min(self._header(c)["voltage"] for c in self.corners())

    def nearest_corner(self, process: str, temperature: float) -> str:
        if process not in KNOWN_PROCESSES:
            raise OrsacError(f"unknown process {process!r} (known: {', '.join(KNOWN_PROCESSES)})")
        return choose_nearest(self.shipped_points(), process, temperature)

    def shipped_corner(self, process: str, voltage: float, temperature: float) -> str | None:
        """The shipped corner at exactly this point (plain file preferred), or None."""
        hits = [p for p in self.shipped_points()
                if p.process == process and abs(p.voltage - voltage) < 1e-6
                and abs(p.temperature - temperature) < 1e-6]
        if not hits:
            return None
        return min(hits, key=lambda p: (not p.plain, p.corner)).corner

    def ramp_check(self, corner: str) -> float:
        """Check the normalized_driver_waveform is the straight ramp the slew thresholds imply.

        Returns the full-swing factor: full-swing ramp time = factor x Liberty slew.
        """
        h = self._header(corner)
        where = f"corner {corner} ({h['file']})"
        lo_r, lo_f = h["slew_lower_threshold_pct_rise"], h["slew_lower_threshold_pct_fall"]
        up_r, up_f = h["slew_upper_threshold_pct_rise"], h["slew_upper_threshold_pct_fall"]
        if lo_r != lo_f or up_r != up_f:
            raise OrsacError(f"{where}: rise and fall slew thresholds differ "
                             f"({lo_r}/{up_r} vs {lo_f}/{up_f}); one ramp cannot serve both")
        if not up_r > lo_r:
            raise OrsacError(f"{where}: slew upper threshold {up_r} is not above the lower {lo_r}")
        factor = h["slew_derate_from_library"] / ((up_r - lo_r) / 100.0)
        wf = h["normalized_driver_waveform"]
        for slew, row in zip(wf["index_1"], wf["values"]):
            for v, t in zip(wf["index_2"], row):
                expect = v * slew * factor
                if not math.isclose(t, expect, rel_tol=1e-3, abs_tol=1e-12):
                    raise OrsacError(
                        f"{where}: normalized_driver_waveform is not a straight ramp: at slew {slew} ns "
                        f"the fraction {v} is reached at {t} ns, a ramp gives {expect:.7g} ns")
        return factor

    def library_header(self, corner_name: str, process: str, voltage: float, temperature: float,
                       source_corner: str, comments: Sequence[str] = (),
                       library_name: str | None = None) -> LibraryHeader:
        h = self._header(source_corner)
        src_process = _process_letter(source_corner)
        if process != src_process:
            raise OrsacError(f"corner {corner_name}: process {process!r} differs from the source "
                             f"corner {source_corner} ({src_process!r})")
        if not (isinstance(voltage, (int, float)) and math.isfinite(voltage) and voltage > 0):
            raise OrsacError(f"corner {corner_name}: voltage {voltage!r} is not a positive number")
        if not (isinstance(temperature, (int, float)) and math.isfinite(temperature)):
            raise OrsacError(f"corner {corner_name}: temperature {temperature!r} is not a number")
        vmap = [(name, 0.0 if value == 0.0 else float(voltage)) for name, value in h["voltage_map"]]
        return LibraryHeader(
            library_name=library_name or f"orsac_hd__{corner_name}",
            corner=corner_name,
            process=process,
            voltage=float(voltage),
            temperature=float(temperature),
            nom_process=h["nom_process"],
            time_unit=_unit_str(h["time_unit"]),
            voltage_unit=_unit_str(h["voltage_unit"]),
            current_unit=_unit_str(h["current_unit"]),
            leakage_power_unit=_unit_str(h["leakage_power_unit"]),
            pulling_resistance_unit=_unit_str(h["pulling_resistance_unit"]),
            capacitive_load_unit=h["capacitive_load_unit"],
            input_threshold_pct_rise=h["input_threshold_pct_rise"],
            input_threshold_pct_fall=h["input_threshold_pct_fall"],
            output_threshold_pct_rise=h["output_threshold_pct_rise"],
            output_threshold_pct_fall=h["output_threshold_pct_fall"],
            slew_lower_threshold_pct_rise=h["slew_lower_threshold_pct_rise"],
            slew_lower_threshold_pct_fall=h["slew_lower_threshold_pct_fall"],
            slew_upper_threshold_pct_rise=h["slew_upper_threshold_pct_rise"],
            slew_upper_threshold_pct_fall=h["slew_upper_threshold_pct_fall"],
            slew_derate_from_library=h["slew_derate_from_library"],
            default_max_transition=h["default_max_transition"],
            voltage_map=vmap,
            source_corner=source_corner,
            comments=list(comments),
        )

    # cells
    def cell_names(self, corner: str) -> list[str]:
        return sorted(_cell_offsets(self._path(corner)))

    def require_cell(self, corner: str, cell: str) -> str:
        """The whole name of a cell the corner's Liberty holds."""
        name = self.full_name(cell)
        names = self.cell_names(corner)
        if name in names:
            return name
        shorts = [n[len(self.prefix):] for n in names if n.startswith(self.prefix)]
        adders = [n for n in shorts if ADDER_RE.match(n)]
        raise OrsacError(f"{cell} is not a cell of the kit's {self.library}: its Liberty "
                         f"{self._path(corner)} holds no cell {name}. The kit's adder cells are "
                         f"{', '.join(adders) or 'none'}, and the cell groups of that file name "
                         f"every cell of the kit")

    def cell(self, corner: str, cell: str) -> KitCell:
        name = self.full_name(cell)
        path = self._path(corner)
        return _kit_cell(_cell_group(path, name, corner), corner, path)


@functools.lru_cache(maxsize=None)
def _corner_files(lib_dir: str, prefix: str) -> dict[str, str]:
    files: dict[str, str] = {}
    paths = sorted(Path(lib_dir).glob(f"{prefix}*.lib"))
    if not paths:
        raise OrsacError(f"{lib_dir}: no {prefix}*.lib file")
    for p in paths:
        libname = _header_group(str(p)).args[0]
        if not libname.startswith(prefix):
            raise OrsacError(f"{p}: library name {libname!r} does not start with {prefix!r}")
        stem = p.name[:-len(".lib")]
        if not stem.startswith(libname):
            raise OrsacError(f"{p}: file name and library name {libname!r} disagree")
        corner = libname[len(prefix):] + stem[len(libname):]
        if not corner or _process_letter(corner) == corner:
            raise OrsacError(f"{p}: library name {libname!r} does not name a corner")
        if corner in files:
            raise OrsacError(f"{p}: corner {corner} also shipped as {files[corner]}")
        files[corner] = str(p)
    return files


_HEADER_NUMBERS = (
    "nom_voltage", "nom_temperature", "nom_process",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
)
_HEADER_UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit")


@functools.lru_cache(maxsize=None)
def _header_dict(path: str, corner: str) -> dict:
    g = _header_group(path)
    where = f"{path} (corner {corner})"

    def attr(name: str) -> str:
        if name not in g.attrs:
            raise OrsacError(f"{where}: header lacks {name}")
        return g.attrs[name]

    h: dict = {"file": path, "corner": corner, "library_name": g.args[0]}
    stem = Path(path).name[:-len(".lib")]
    h["variant"] = stem[len(g.args[0]):]
    ocs = g.subgroups("operating_conditions")
    if not ocs:
        raise OrsacError(f"{where}: header lacks operating_conditions")
    oc = ocs[0]
    h["operating_conditions"] = oc.args[0] if oc.args else None
    for key in ("voltage", "process", "temperature"):
        if key not in oc.attrs:
            raise OrsacError(f"{where}: operating_conditions lacks {key}")
        h[key] = _number(oc.attrs[key], f"operating_conditions {key}", where)
    for key in _HEADER_NUMBERS:
        h[key] = _number(attr(key), key, where)
    for key in _HEADER_UNITS:
        h[key] = _unit(attr(key), key, where)
    cl = g.complex_one("capacitive_load_unit")
    if cl is None or len(cl) != 2:
        raise OrsacError(f"{where}: header lacks capacitive_load_unit(value, unit)")
    h["capacitive_load_unit"] = (_number(cl[0], "capacitive_load_unit", where), cl[1])
    vmap = []
    for args in g.complex_all("voltage_map"):
        if len(args) != 2:
            raise OrsacError(f"{where}: voltage_map{tuple(args)} is not (name, value)")
        vmap.append((args[0], _number(args[1], f"voltage_map {args[0]}", where)))
    if not vmap:
        raise OrsacError(f"{where}: header lacks voltage_map")
    h["voltage_map"] = vmap
    wfs = g.subgroups("normalized_driver_waveform")
    if not wfs:
        raise OrsacError(f"{where}: header lacks normalized_driver_waveform")
    wf = wfs[0]
    i1, i2 = wf.complex_one("index_1"), wf.complex_one("index_2")
    vals = wf.complex_one("values")
    if not i1 or not i2 or not vals or len(i1) != 1 or len(i2) != 1:
        raise OrsacError(f"{where}: normalized_driver_waveform lacks index_1, index_2 or values")
    index_1 = _numbers(i1[0], "normalized_driver_waveform index_1", where)
    index_2 = _numbers(i2[0], "normalized_driver_waveform index_2", where)
    values = [_numbers(v, "normalized_driver_waveform values", where) for v in vals]
    if len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
        raise OrsacError(f"{where}: normalized_driver_waveform values are not "
                         f"{len(index_1)} x {len(index_2)}")
    if "driver_waveform_name" not in wf.attrs:
        raise OrsacError(f"{where}: normalized_driver_waveform lacks driver_waveform_name")
    h["normalized_driver_waveform"] = {
        "template": wf.args[0] if wf.args else None,
        "name": wf.attrs["driver_waveform_name"],
        "index_1": index_1, "index_2": index_2, "values": values,
    }
    h["driver_waveform_name"] = wf.attrs["driver_waveform_name"]
    return h


def _kit_cell(g: LibGroup, corner: str, path: str) -> KitCell:
    name = g.args[0]
    where = f"cell {name}, corner {corner} ({path})"

    def num(group: LibGroup, key: str, what: str) -> float:
        if key not in group.attrs:
            raise OrsacError(f"{where}: {what} lacks {key}")
        return _number(group.attrs[key], f"{what} {key}", where)

    area = num(g, "area", "cell")
    pg_pins = []
    for p in g.subgroups("pg_pin"):
        for key in ("pg_type", "voltage_name"):
            if key not in p.attrs:
                raise OrsacError(f"{where}: pg_pin {p.args[0]} lacks {key}")
        pg_pins.append(PgPin(name=p.args[0], pg_type=p.attrs["pg_type"],
                             voltage_name=p.attrs["voltage_name"],
                             related_bias_pin=p.attrs.get("related_bias_pin"),
                             physical_connection=p.attrs.get("physical_connection")))
    for kind in ("bus", "bundle"):
        if g.subgroups(kind):
            raise OrsacError(f"{where}: {kind} pins are not supported")
    inputs, outputs = [], []
    for p in g.subgroups("pin"):
        if len(p.args) != 1:
            raise OrsacError(f"{where}: pin group with arguments {p.args}")
        pin = p.args[0]
        direction = p.attrs.get("direction")
        if direction == "input":
            inputs.append(KitInput(pin, num(p, "max_transition", f"pin {pin}")))
        elif direction == "output":
            if "function" not in p.attrs:
                raise OrsacError(f"{where}: output pin {pin} has no function")
            timings, grid = [], None
            for t in p.subgroups("timing"):
                if "related_pin" not in t.attrs:
                    raise OrsacError(f"{where}: a timing group of pin {pin} lacks related_pin")
                present = []
                for tab in TIMING_TABLES:
                    for tg in t.subgroups(tab):
                        present.append(tab)
                        i1, i2 = tg.complex_one("index_1"), tg.complex_one("index_2")
                        if not i1 or not i2:
                            raise OrsacError(f"{where}: pin {pin} {tab} (related_pin "
                                             f"{t.attrs['related_pin']}) lacks index_1/index_2")
                        this = (tuple(_numbers(i1[0], f"pin {pin} {tab} index_1", where)),
                                tuple(_numbers(i2[0], f"pin {pin} {tab} index_2", where)))
                        if grid is None:
                            grid = this
                        elif this != grid:
                            raise OrsacError(
                                f"{where}: the timing groups of output {pin} disagree: {tab} "
                                f"(related_pin {t.attrs['related_pin']}) has index_1 {list(this[0])}, "
                                f"index_2 {list(this[1])}; an earlier table has index_1 "
                                f"{list(grid[0])}, index_2 {list(grid[1])}")
                timings.append(KitTiming(t.attrs["related_pin"], t.attrs.get("timing_sense"),
                                         t.attrs.get("timing_type"), t.attrs.get("when"),
                                         t.attrs.get("sdf_cond"), tuple(present)))
            if grid is None:
                raise OrsacError(f"{where}: output {pin} has no timing table")
            outputs.append(KitOutput(pin, p.attrs["function"],
                                     num(p, "max_capacitance", f"pin {pin}"),
                                     num(p, "max_transition", f"pin {pin}"),
                                     grid[0], grid[1], tuple(timings)))
        else:
            raise OrsacError(f"{where}: pin {pin} has direction {direction!r}; only input and "
                             f"output pins are supported")
    if not inputs or not outputs:
        raise OrsacError(f"{where}: the cell has {len(inputs)} inputs and {len(outputs)} outputs")
    return KitCell(name=name, corner=corner, area=area, cell_footprint=g.attrs.get("cell_footprint"),
                   pg_pins=pg_pins, inputs=inputs, outputs=outputs)
