"""The operating points Orsac characterises, read from corners.toml.

A corner is a process letter (tt, ss, ff), a supply voltage and a temperature.
The point of Orsac is supplies below every shipped corner: a corner at or above
the kit's lowest shipped supply is refused, unless it is marked
``validation = true`` and the kit ships exactly that point (so that the project's
own tables can be compared with the kit's).  Temperatures outside the device
models' -40..125 C are accepted and flagged as an extrapolation.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from orsac import OrsacError
from orsac.kit import KNOWN_PROCESSES, Kit
from orsac.textfile import read_text

TEMP_MIN = -40          # C, the range the sky130 device models are specified over
TEMP_MAX = 125
ABSOLUTE_ZERO = -273.15

_FIELDS = {"name": str, "process": str, "vdd": (int, float), "temp": int, "validation": bool}
_REQUIRED = ("name", "process", "vdd", "temp")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str              # tt | ss | ff
    vdd: float                # V
    temp: int                 # C
    validation: bool          # a shipped point, characterised to compare with the kit's tables
    extrapolated: bool        # temperature outside TEMP_MIN..TEMP_MAX
    source_corner: str        # the shipped corner the Liberty header is matched from

    def comment_lines(self) -> list[str]:
        lines = []
        if self.extrapolated:
            lines.append(f"temperature {self.temp} C lies outside {TEMP_MIN}..{TEMP_MAX} C: "
                         f"an extrapolation of the device models")
        return lines


def corner_name(process: str, vdd: float, temp: int) -> str:
    """tt, 1.2, 25 -> tt_025C_1v20; ss, 1.14, -40 -> ss_n40C_1v14 (the kit's own spelling:
    three characters of temperature, 'n' taking the place of the sign)."""
    cents = round(vdd * 100)
    t = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{process}_{t}C_{cents // 100}v{cents % 100:02d}"


def _type_name(t) -> str:
    if isinstance(t, tuple):
        return "a number"
    return {str: "a string", int: "an integer", bool: "true or false"}[t]


def _check_entry(entry: dict, index: int, path: Path) -> dict:
    label = entry.get("name") if isinstance(entry.get("name"), str) else f"#{index + 1}"
    where = f"{path}: corner {label}"
    unknown = sorted(set(entry) - set(_FIELDS))
    if unknown:
        raise OrsacError(f"{where}: unknown field(s) {', '.join(unknown)} "
                         f"(fields: {', '.join(_FIELDS)})")
    missing = [k for k in _REQUIRED if k not in entry]
    if missing:
        raise OrsacError(f"{where}: missing field(s) {', '.join(missing)}")
    for key, want in _FIELDS.items():
        if key not in entry:
            continue
        value = entry[key]
        ok = isinstance(value, want) and not (want is not bool and isinstance(value, bool))
        if not ok:
            raise OrsacError(f"{where}: {key} = {value!r} is not {_type_name(want)}")
    if entry["process"] not in KNOWN_PROCESSES:
        raise OrsacError(f"{where}: unknown process {entry['process']!r} "
                         f"(known: {', '.join(KNOWN_PROCESSES)})")
    vdd = float(entry["vdd"])
    if not (math.isfinite(vdd) and vdd > 0):
        raise OrsacError(f"{where}: vdd = {entry['vdd']!r} is not a positive voltage")
    if abs(vdd * 100 - round(vdd * 100)) > 1e-6:
        raise OrsacError(f"{where}: vdd = {vdd} has more than two decimals; a corner name "
                         f"cannot carry it")
    if entry["temp"] < ABSOLUTE_ZERO:
        raise OrsacError(f"{where}: temp = {entry['temp']} C is below absolute zero")
    expect = corner_name(entry["process"], vdd, entry["temp"])
    if entry["name"] != expect:
        raise OrsacError(f"{where}: the name does not match its values "
                         f"(process {entry['process']}, vdd {vdd}, temp {entry['temp']} "
                         f"give {expect})")
    return {**entry, "vdd": vdd}


def load_corners(path: str | Path, kit: Kit) -> list[Corner]:
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, "corner file"))
    except tomllib.TOMLDecodeError as e:
        raise OrsacError(f"{path}: garbled TOML: {e}") from None
    extra = sorted(set(data) - {"corner"})
    if extra:
        raise OrsacError(f"{path}: unknown top-level key(s) {', '.join(extra)}; "
                         f"corners are [[corner]] tables")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(e, dict) for e in entries):
        raise OrsacError(f"{path}: no [[corner]] table")

    lowest = kit.lowest_supply()
    corners: list[Corner] = []
    seen: set[str] = set()
    for index, raw in enumerate(entries):
        e = _check_entry(raw, index, path)
        name, process, vdd, temp = e["name"], e["process"], e["vdd"], e["temp"]
        where = f"{path}: corner {name}"
        if name in seen:
            raise OrsacError(f"{where}: defined twice")
        seen.add(name)
        validation = e.get("validation", False)
        shipped = kit.shipped_corner(process, vdd, temp)
        if validation:
            if shipped is None:
                raise OrsacError(f"{where}: validation = true, but the kit ships no {process} "
                                 f"corner at {vdd} V, {temp} C to compare with")
            source = shipped
        else:
            if vdd >= lowest - 1e-9:
                raise OrsacError(f"{where}: vdd {vdd} V is at or above the kit's lowest shipped "
                                 f"supply {lowest} V; the kit's own corners serve there "
                                 f"(mark validation = true to compare with a shipped point)")
            source = kit.nearest_corner(process, temp)
        extrapolated = not (TEMP_MIN <= temp <= TEMP_MAX)
        corners.append(Corner(name=name, process=process, vdd=vdd, temp=temp,
                              validation=validation, extrapolated=extrapolated,
                              source_corner=source))
    return corners


def get_corner(corners: list[Corner], name: str) -> Corner:
    for c in corners:
        if c.name == name:
            return c
    raise OrsacError(f"unknown corner {name!r} (corners: {', '.join(c.name for c in corners)})")
