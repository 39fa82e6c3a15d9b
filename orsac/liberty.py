# ---------------------------------------------------------------------------------------------
# liberty.py    Liberty writer, merger and reader
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import numbers
import re
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParser, parse_liberty

from orsac import OrsacError
from orsac.model import CellModel, LibraryHeader, Table

TIMING_TABLES     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES      = ("rise_power", "fall_power")
TIMING_SENSES     = ("positive_unate", "negative_unate", "non_unate")
WAVEFORM_TEMPLATE = "driver_waveform_template"
WAVEFORM_NAME     = "ramp"
WAVEFORM_VOLTAGES = (0.0, 0.5, 1.0)

_IND   = "    "
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_NAME  = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


# == Numbers ==================================================================================

def _num(x: float) -> str:
    """One number, 10 significant digits."""
    x = float(x)
    if not math.isfinite(x):
        raise OrsacError(f"value {x!r} is not finite and cannot be written to Liberty")
    s = "%.10g" % x
    return "0" if s == "-0" else s


def _row(values) -> str:
    return ", ".join(_num(v) for v in values)


def _key(x: float) -> float:
    """The float a written number reads back as (used to merge index sets)."""
    return float(_num(x))


# Every table carries its own index_1 and index_2. A template only names the shape, with the
# kit's placeholder indices "1, 2, ...".
def delay_template_name(n1: int, n2: int) -> str:
    return f"del_1_{n1}_{n2}"


def power_template_name(n1: int, n2: int) -> str:
    return f"power_outputs_1_{n1}_{n2}"


# == Validation ===============================================================================

def _check_header(h: LibraryHeader) -> None:
    if not _NAME.match(h.library_name or ""):
        raise OrsacError(f"library name {h.library_name!r} is not a plain identifier")
    if not _NAME.match(h.corner or ""):
        raise OrsacError(f"corner name {h.corner!r} is not a plain identifier")
    for name in ("voltage", "temperature", "nom_process", "slew_derate_from_library",
                 "default_max_transition"):
        v = getattr(h, name)
        if not _real(v):
            raise OrsacError(f"library {h.library_name}: header {name} = {v!r} is not a finite number")
    if h.voltage <= 0:
        raise OrsacError(f"library {h.library_name}: voltage {h.voltage} must be positive")
    if h.slew_derate_from_library <= 0 or h.default_max_transition <= 0:
        raise OrsacError(f"library {h.library_name}: slew_derate_from_library and "
                         "default_max_transition must be positive")
    for edge in ("rise", "fall"):
        lo = getattr(h, f"slew_lower_threshold_pct_{edge}")
        hi = getattr(h, f"slew_upper_threshold_pct_{edge}")
        if not (0 <= lo < hi <= 100):
            raise OrsacError(f"library {h.library_name}: slew thresholds ({edge}) {lo}/{hi} "
                             "must satisfy 0 <= lower < upper <= 100")
        for kind in ("input", "output"):
            t = getattr(h, f"{kind}_threshold_pct_{edge}")
            if not (0 < t < 100):
                raise OrsacError(f"library {h.library_name}: {kind}_threshold_pct_{edge} = {t} "
                                 "is outside (0, 100)")
    if not h.voltage_map:
        raise OrsacError(f"library {h.library_name}: voltage_map is empty")
    names = [n for n, _ in h.voltage_map]
    if len(set(names)) != len(names):
        raise OrsacError(f"library {h.library_name}: voltage_map names repeat: {names}")
    for text in list(h.comments) + [h.source_corner]:
        if "*/" in str(text) or "/*" in str(text):
            raise OrsacError(f"library {h.library_name}: comment {text!r} holds a comment delimiter")


def _check_table(where: str, name: str, t: Table | None) -> None:
    if t is None:
        raise OrsacError(f"{where}: table {name} is missing")
    if not isinstance(t, Table):
        raise OrsacError(f"{where}: {name} is not a Table")
    for idx_name in ("index_1", "index_2"):
        idx = [float(v) for v in getattr(t, idx_name)]
        if not idx:
            raise OrsacError(f"{where}: {name} {idx_name} is empty")
        if not all(math.isfinite(v) and v > 0 for v in idx):
            raise OrsacError(f"{where}: {name} {idx_name} holds a value that is not positive: {idx}")
        keys = [_key(v) for v in idx]
        if any(b <= a for a, b in zip(keys, keys[1:])):
            raise OrsacError(f"{where}: {name} {idx_name} is not strictly increasing: {idx}")
    if np.asarray(t.values).shape != (len(t.index_1), len(t.index_2)):
        raise OrsacError(f"{where}: {name} values shape {np.asarray(t.values).shape} does not "
                         f"match its indices ({len(t.index_1)}, {len(t.index_2)})")
    if not np.all(np.isfinite(t.values)):
        raise OrsacError(f"{where}: {name} holds a value that is not finite")


def _same_index(a: Table, b: Table) -> bool:
    return ([_key(v) for v in a.index_1] == [_key(v) for v in b.index_1]
            and [_key(v) for v in a.index_2] == [_key(v) for v in b.index_2])


def _check_names_in(where: str, what: str, expr: str, allowed: set[str]) -> None:
    if not expr or not expr.strip():
        raise OrsacError(f"{where}: {what} is empty")
    if '"' in expr or "\\" in expr:
        raise OrsacError(f"{where}: {what} {expr!r} holds a quote or backslash")
    for name in _IDENT.findall(expr):
        if name not in allowed:
            raise OrsacError(f"{where}: {what} {expr!r} names {name!r}, "
                             f"which is not an input pin of the cell ({sorted(allowed)})")


def _real(v) -> bool:
    """A finite real number (bool excluded)."""
    return isinstance(v, numbers.Real) and not isinstance(v, bool) and math.isfinite(v)


def _finite_nonneg(where: str, name: str, v) -> None:
    if not _real(v) or v < 0:
        raise OrsacError(f"{where}: {name} = {v!r} must be a finite number >= 0")


def _check_cell(cell: CellModel, header: LibraryHeader) -> None:
    c = f"cell {cell.name}"
    if not _NAME.match(cell.name or ""):
        raise OrsacError(f"{c}: name is not a plain identifier")
    if not _real(cell.area) or cell.area <= 0:
        raise OrsacError(f"{c}: area {cell.area!r} must be a positive number")
    for text in cell.comments:
        if "*/" in text or "/*" in text:
            raise OrsacError(f"{c}: comment {text!r} holds a comment delimiter")

    # pg pins
    vmap = {n for n, _ in header.voltage_map}
    pg_names = [p.name for p in cell.pg_pins]
    for p in cell.pg_pins:
        if p.pg_type not in ("primary_power", "primary_ground", "nwell", "pwell",
                             "backup_power", "backup_ground", "internal_power", "internal_ground"):
            raise OrsacError(f"{c}: pg_pin {p.name} has unknown pg_type {p.pg_type!r}")
        if p.voltage_name not in vmap:
            raise OrsacError(f"{c}: pg_pin {p.name} voltage_name {p.voltage_name!r} "
                             f"is not in the library voltage_map {sorted(vmap)}")
        if p.related_bias_pin is not None and p.related_bias_pin not in pg_names:
            raise OrsacError(f"{c}: pg_pin {p.name} related_bias_pin {p.related_bias_pin!r} "
                             "is not a pg_pin of the cell")
    for kind in ("primary_power", "primary_ground"):
        if sum(p.pg_type == kind for p in cell.pg_pins) != 1:
            raise OrsacError(f"{c}: needs exactly one {kind} pg_pin")

    # signal pins
    ins = [p.name for p in cell.inputs]
    outs = [p.name for p in cell.outputs]
    allp = ins + outs + pg_names
    if len(set(allp)) != len(allp):
        raise OrsacError(f"{c}: pin names repeat: {allp}")
    if not outs:
        raise OrsacError(f"{c}: has no output pin")
    inset = set(ins)
    for p in cell.inputs:
        w = f"{c} pin {p.name}"
        if not _NAME.match(p.name):
            raise OrsacError(f"{w}: name is not a plain identifier")
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            _finite_nonneg(w, a, getattr(p, a))
        if not _real(p.max_transition) or p.max_transition <= 0:
            raise OrsacError(f"{w}: max_transition {p.max_transition!r} must be positive")

    # leakage
    whens = [w for w, _ in cell.leakage]
    if len(set(whens)) != len(whens):
        raise OrsacError(f"{c}: leakage_power when states repeat: {whens}")
    for when, v in cell.leakage:
        _check_names_in(c, "leakage_power when", when, inset)
        if not _real(v):
            raise OrsacError(f"{c}: leakage_power when {when!r} value {v!r} is not finite")

    for o in cell.outputs:
        w = f"{c} pin {o.name}"
        if not _NAME.match(o.name):
            raise OrsacError(f"{w}: name is not a plain identifier")
        _check_names_in(w, "function", o.function, inset)
        for a in ("max_capacitance", "max_transition"):
            v = getattr(o, a)
            if not _real(v) or v <= 0:
                raise OrsacError(f"{w}: {a} {v!r} must be positive")
        seen: set[tuple] = set()
        for arc in o.timing:
            a = f"{w} timing arc related_pin {arc.related_pin} {arc.timing_sense} when {arc.when!r}"
            if arc.related_pin not in inset:
                raise OrsacError(f"{a}: related_pin {arc.related_pin!r} is not an input pin of "
                                 f"the cell ({ins})")
            if arc.timing_sense not in TIMING_SENSES:
                raise OrsacError(f"{a}: timing_sense {arc.timing_sense!r} is not one of {TIMING_SENSES}")
            if (arc.when is None) != (arc.sdf_cond is None):
                raise OrsacError(f"{a}: when and sdf_cond must be both set or both unset "
                                 f"(when={arc.when!r}, sdf_cond={arc.sdf_cond!r})")
            if arc.when is not None:
                _check_names_in(a, "when", arc.when, inset)
                if not arc.sdf_cond.strip() or '"' in arc.sdf_cond:
                    raise OrsacError(f"{a}: sdf_cond {arc.sdf_cond!r} is empty or holds a quote")
            k = (arc.related_pin, arc.timing_sense, arc.when)
            if k in seen:
                raise OrsacError(f"{a}: a second timing group with the same "
                                 "(related_pin, timing_sense, when)")
            seen.add(k)
            tables = [getattr(arc, n) for n in TIMING_TABLES]
            for n, t in zip(TIMING_TABLES, tables):
                _check_table(a, n, t)
            if not all(_same_index(tables[0], t) for t in tables[1:]):
                raise OrsacError(f"{a}: the four tables do not share the same index_1/index_2")
        seen_p: set[tuple] = set()
        for arc in o.internal_power:
            a = f"{w} internal_power related_pin {arc.related_pin} when {arc.when!r}"
            if arc.related_pin not in inset:
                raise OrsacError(f"{a}: related_pin {arc.related_pin!r} is not an input pin of "
                                 f"the cell ({ins})")
            if arc.when is not None:
                _check_names_in(a, "when", arc.when, inset)
            k = (arc.related_pin, arc.when)
            if k in seen_p:
                raise OrsacError(f"{a}: a second internal_power group with the same (related_pin, when)")
            seen_p.add(k)
            if arc.rise_power is None and arc.fall_power is None:
                raise OrsacError(f"{a}: holds neither rise_power nor fall_power")
            for n in POWER_TABLES:
                t = getattr(arc, n)
                if t is not None:
                    _check_table(a, n, t)


# == Header ===================================================================================

# The layout follows the shipped sky130_fd_sc_hd libraries, at the new corner's own values.
def _header_text(h: LibraryHeader, delay_shapes, power_shapes, waveform_index) -> list[str]:
    """Lines from the leading comment to the last library-level attribute (cells follow)."""
    i1 = _IND
    lines = ["/*",
             " * Written by Orsac (orsac/liberty.py) from its own ngspice runs; "
             f"header matched from the shipped corner {h.source_corner}"]
    lines += [f" * {c}" for c in h.comments]
    lines += [" */",
              f'library ("{h.library_name}") {{',
              f'{i1}technology("cmos");',
              f'{i1}delay_model : "table_lookup";',
              f'{i1}bus_naming_style : "%s[%d]";',
              f'{i1}time_unit : "{h.time_unit}";',
              f'{i1}voltage_unit : "{h.voltage_unit}";',
              f'{i1}leakage_power_unit : "{h.leakage_power_unit}";',
              f'{i1}current_unit : "{h.current_unit}";',
              f'{i1}pulling_resistance_unit : "{h.pulling_resistance_unit}";',
              f'{i1}capacitive_load_unit({_num(h.capacitive_load_unit[0])}, '
              f'"{h.capacitive_load_unit[1]}");',
              f'{i1}revision : 1;',
              f'{i1}default_cell_leakage_power : 0;',
              f'{i1}default_fanout_load : 1;',
              f'{i1}default_inout_pin_cap : 0;',
              f'{i1}default_input_pin_cap : 0;',
              f'{i1}default_max_transition : {_num(h.default_max_transition)};',
              f'{i1}default_output_pin_cap : 0;',
              f'{i1}default_leakage_power_density : 0;',
              f'{i1}default_operating_conditions : "{h.corner}";',
              f'{i1}operating_conditions ("{h.corner}") {{',
              f'{i1}{i1}voltage : {_num(h.voltage)};',
              f'{i1}{i1}process : {_num(h.nom_process)};',
              f'{i1}{i1}temperature : {_num(h.temperature)};',
              f'{i1}{i1}tree_type : "balanced_tree";',
              f'{i1}}}']
    for n1, n2 in sorted(power_shapes):
        lines += [f'{i1}power_lut_template ("{power_template_name(n1, n2)}") {{',
                  f'{i1}{i1}variable_1 : "input_transition_time";',
                  f'{i1}{i1}variable_2 : "total_output_net_capacitance";',
                  f'{i1}{i1}index_1("{_placeholder(n1)}");',
                  f'{i1}{i1}index_2("{_placeholder(n2)}");',
                  f'{i1}}}']
    for n1, n2 in sorted(delay_shapes):
        lines += [f'{i1}lu_table_template ("{delay_template_name(n1, n2)}") {{',
                  f'{i1}{i1}variable_1 : "input_net_transition";',
                  f'{i1}{i1}variable_2 : "total_output_net_capacitance";',
                  f'{i1}{i1}index_1("{_placeholder(n1)}");',
                  f'{i1}{i1}index_2("{_placeholder(n2)}");',
                  f'{i1}}}']
    if waveform_index:
        lines += [f'{i1}lu_table_template ("{WAVEFORM_TEMPLATE}") {{',
                  f'{i1}{i1}variable_1 : "input_net_transition";',
                  f'{i1}{i1}variable_2 : "normalized_voltage";',
                  f'{i1}{i1}index_1("1, 2");',
                  f'{i1}{i1}index_2("1, 2");',
                  f'{i1}}}']
        lines += _waveform_lines(h, waveform_index)
    for name, v in h.voltage_map:
        lines.append(f'{i1}voltage_map("{name}", {_num(v)});')
    lines += [f'{i1}in_place_swap_mode : "match_footprint";',
              f'{i1}input_threshold_pct_fall : {_num(h.input_threshold_pct_fall)};',
              f'{i1}input_threshold_pct_rise : {_num(h.input_threshold_pct_rise)};',
              f'{i1}nom_process : {_num(h.nom_process)};',
              f'{i1}nom_temperature : {_num(h.temperature)};',
              f'{i1}nom_voltage : {_num(h.voltage)};',
              f'{i1}output_threshold_pct_fall : {_num(h.output_threshold_pct_fall)};',
              f'{i1}output_threshold_pct_rise : {_num(h.output_threshold_pct_rise)};',
              f'{i1}slew_derate_from_library : {_num(h.slew_derate_from_library)};',
              f'{i1}slew_lower_threshold_pct_fall : {_num(h.slew_lower_threshold_pct_fall)};',
              f'{i1}slew_lower_threshold_pct_rise : {_num(h.slew_lower_threshold_pct_rise)};',
              f'{i1}slew_upper_threshold_pct_fall : {_num(h.slew_upper_threshold_pct_fall)};',
              f'{i1}slew_upper_threshold_pct_rise : {_num(h.slew_upper_threshold_pct_rise)};',
              ""]
    return lines


def _placeholder(n: int) -> str:
    return ", ".join(str(i + 1) for i in range(n))


def _waveform_lines(h: LibraryHeader, index_1: list[float]) -> list[str]:
    """normalized_driver_waveform: a linear ramp whose measured (lower..upper) slew is index_1.

    t(v) = v * slew * slew_derate_from_library / ((upper - lower) / 100), rise thresholds.
    """
    i1, i2, i3 = _IND, _IND * 2, _IND * 3
    span = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0
    rows = [[v * s * h.slew_derate_from_library / span for v in WAVEFORM_VOLTAGES] for s in index_1]
    lines = [f'{i1}normalized_driver_waveform ("{WAVEFORM_TEMPLATE}") {{',
             f'{i2}index_1("{_row(index_1)}");',
             f'{i2}index_2("{_row(WAVEFORM_VOLTAGES)}");',
             f'{i2}driver_waveform_name : "{WAVEFORM_NAME}";']
    lines += _values_lines(i2, i3, rows)
    lines.append(f"{i1}}}")
    return lines


def _values_lines(ind: str, cont: str, rows) -> list[str]:
    rows = [f'"{_row(r)}"' for r in rows]
    if len(rows) == 1:
        return [f"{ind}values({rows[0]});"]
    out = [f"{ind}values({rows[0]}, \\"]
    out += [f"{cont}{r}, \\" for r in rows[1:-1]]
    out.append(f"{cont}{rows[-1]});")
    return out


# == Cells ====================================================================================

def _table_lines(level: int, name: str, template: str, t: Table) -> list[str]:
    a, b, c = _IND * level, _IND * (level + 1), _IND * (level + 2)
    lines = [f'{a}{name} ("{template}") {{',
             f'{b}index_1("{_row(t.index_1)}");',
             f'{b}index_2("{_row(t.index_2)}");']
    lines += _values_lines(b, c, np.asarray(t.values, dtype=float))
    lines.append(f"{a}}}")
    return lines


def _cell_lines(cell: CellModel, with_waveform: bool) -> list[str]:
    l1, l2, l3, l4 = (_IND * k for k in (1, 2, 3, 4))
    pw = next(p.name for p in cell.pg_pins if p.pg_type == "primary_power")
    gn = next(p.name for p in cell.pg_pins if p.pg_type == "primary_ground")
    lines = [f'{l1}cell ("{cell.name}") {{']
    lines += [f"{l2}/* {c} */" for c in cell.comments]
    for when, v in cell.leakage:
        lines += [f"{l2}leakage_power () {{",
                  f"{l3}value : {_num(v)};",
                  f'{l3}when : "{when}";',
                  f"{l2}}}"]
    lines.append(f"{l2}area : {_num(cell.area)};")
    if cell.footprint:
        lines.append(f'{l2}cell_footprint : "{cell.footprint}";')
    lines.append(f"{l2}cell_leakage_power : {_num(cell.cell_leakage_power)};")
    if with_waveform:
        lines += [f'{l2}driver_waveform_fall : "{WAVEFORM_NAME}";',
                  f'{l2}driver_waveform_rise : "{WAVEFORM_NAME}";']
    for p in cell.pg_pins:
        lines.append(f'{l2}pg_pin ("{p.name}") {{')
        lines.append(f'{l3}pg_type : "{p.pg_type}";')
        if p.physical_connection:
            lines.append(f'{l3}physical_connection : "{p.physical_connection}";')
        if p.related_bias_pin:
            lines.append(f'{l3}related_bias_pin : "{p.related_bias_pin}";')
        lines.append(f'{l3}voltage_name : "{p.voltage_name}";')
        lines.append(f"{l2}}}")
    for p in cell.inputs:
        lines += [f'{l2}pin ("{p.name}") {{',
                  f"{l3}capacitance : {_num(p.capacitance)};",
                  f'{l3}clock : "false";',
                  f'{l3}direction : "input";',
                  f"{l3}fall_capacitance : {_num(p.fall_capacitance)};",
                  f"{l3}max_transition : {_num(p.max_transition)};",
                  f'{l3}related_ground_pin : "{gn}";',
                  f'{l3}related_power_pin : "{pw}";',
                  f"{l3}rise_capacitance : {_num(p.rise_capacitance)};",
                  f"{l2}}}"]
    for o in cell.outputs:
        lines += [f'{l2}pin ("{o.name}") {{',
                  f'{l3}direction : "output";',
                  f'{l3}function : "{o.function}";']
        for arc in o.internal_power:
            lines.append(f"{l3}internal_power () {{")
            if arc.fall_power is not None:
                t = arc.fall_power
                lines += _table_lines(4, "fall_power",
                                      power_template_name(len(t.index_1), len(t.index_2)), t)
            lines.append(f'{l4}related_pin : "{arc.related_pin}";')
            if arc.rise_power is not None:
                t = arc.rise_power
                lines += _table_lines(4, "rise_power",
                                      power_template_name(len(t.index_1), len(t.index_2)), t)
            if arc.when is not None:
                lines.append(f'{l4}when : "{arc.when}";')
            lines.append(f"{l3}}}")
        lines += [f"{l3}max_capacitance : {_num(o.max_capacitance)};",
                  f"{l3}max_transition : {_num(o.max_transition)};",
                  f'{l3}power_down_function : "(!{pw} + {gn})";',
                  f'{l3}related_ground_pin : "{gn}";',
                  f'{l3}related_power_pin : "{pw}";']
        for arc in o.timing:
            tpl = delay_template_name(len(arc.cell_rise.index_1), len(arc.cell_rise.index_2))
            lines.append(f"{l3}timing () {{")
            lines += _table_lines(4, "cell_fall", tpl, arc.cell_fall)
            lines += _table_lines(4, "cell_rise", tpl, arc.cell_rise)
            lines += _table_lines(4, "fall_transition", tpl, arc.fall_transition)
            lines.append(f'{l4}related_pin : "{arc.related_pin}";')
            lines += _table_lines(4, "rise_transition", tpl, arc.rise_transition)
            if arc.sdf_cond is not None:
                lines.append(f'{l4}sdf_cond : "{arc.sdf_cond}";')
            lines += [f'{l4}timing_sense : "{arc.timing_sense}";',
                      f'{l4}timing_type : "combinational";']
            if arc.when is not None:
                lines.append(f'{l4}when : "{arc.when}";')
            lines.append(f"{l3}}}")
        lines.append(f"{l2}}}")
    lines.append(f"{l1}}}")
    return lines


def _model_usage(cells: list[CellModel]):
    """(delay shapes, power shapes, sorted union of index_1) used by the cells' tables."""
    dshapes, pshapes, idx = set(), set(), set()
    for cell in cells:
        for o in cell.outputs:
            for arc in o.timing:
                for n in TIMING_TABLES:
                    t = getattr(arc, n)
                    dshapes.add((len(t.index_1), len(t.index_2)))
                    idx.update(_key(v) for v in t.index_1)
            for arc in o.internal_power:
                for n in POWER_TABLES:
                    t = getattr(arc, n)
                    if t is not None:
                        pshapes.add((len(t.index_1), len(t.index_2)))
                        idx.update(_key(v) for v in t.index_1)
    return dshapes, pshapes, sorted(idx)


def write_cell_library(header: LibraryHeader, cells: list[CellModel], path) -> Path:
    """Validate the cells and write them as one Liberty library at path."""
    if not cells:
        raise OrsacError(f"library {header.library_name}: no cells to write")
    _check_header(header)
    names = [c.name for c in cells]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise OrsacError(f"library {header.library_name}: cells repeat: {dup}")
    for cell in cells:
        _check_cell(cell, header)
    dshapes, pshapes, idx = _model_usage(cells)
    lines = _header_text(header, dshapes, pshapes, idx)
    for cell in cells:
        lines += _cell_lines(cell, with_waveform=bool(idx))
        lines.append("")
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# == Parsing ==================================================================================

def _parse(path) -> "object":
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise OrsacError(f"cannot read Liberty file {path}: {e}") from e
    try:
        return parse_liberty(text)
    except Exception as e:  # the parser raises its own error classes and assertions
        raise OrsacError(f"Liberty file {path} does not parse: {e}") from e


def _parse_text(text: str, what: str):
    try:
        return parse_liberty(text)
    except Exception as e:
        raise OrsacError(f"{what} does not parse: {e}") from e


def _s(v) -> str:
    """Unwrap a parsed value (EscapedString, name or number) to a string."""
    return str(getattr(v, "value", v))


def _f(v, where: str) -> float:
    try:
        return float(_s(v))
    except ValueError as e:
        raise OrsacError(f"{where}: {v!r} is not a number") from e


def _array(group, key: str, where: str) -> np.ndarray:
    vals = group.get_attributes(key)
    if len(vals) != 1:
        raise OrsacError(f"{where}: expected one {key}, found {len(vals)}")
    v = vals[0]
    rows = v if isinstance(v, list) else [v]
    out = []
    for r in rows:
        s = _s(r).replace("\\\n", "").strip()
        try:
            out.append([float(x) for x in s.split(",") if x.strip() != ""])
        except ValueError as e:
            raise OrsacError(f"{where}: {key} row {s!r} holds a value that is not a number") from e
    if len({len(r) for r in out}) != 1:
        raise OrsacError(f"{where}: {key} rows differ in length")
    return np.array(out, dtype=float)


def _table_from_group(g, templates: dict, where: str) -> dict[str, np.ndarray]:
    """{'values', 'index_1', 'index_2'} of one parsed table group."""
    tpl = templates.get(_s(g.args[0])) if g.args else None
    out = {}
    for k in ("index_1", "index_2"):
        if k in g:
            out[k] = _array(g, k, where).ravel()
        elif tpl is not None and k in tpl:
            out[k] = _array(tpl, k, where).ravel()
    vals = _array(g, "values", where)
    if "index_2" not in out and vals.shape[0] == 1:
        vals = vals.ravel()
    out["values"] = vals
    return out


def _templates(lib) -> dict:
    return {_s(g.args[0]): g for g in lib.groups
            if g.group_name in ("lu_table_template", "power_lut_template") and g.args}


def read_tables(path, cells=None) -> dict[tuple, np.ndarray]:
    """Numbers of a Liberty library, keyed by where they sit.

    Keys are 6-tuples (cell, pin, related_pin, timing_sense, when, name):
      timing tables:   (cell, pin, related_pin, timing_sense, when or '', 'cell_rise' | 'cell_fall'
                        | 'rise_transition' | 'fall_transition') -> 2-D values
      their indices:   same key with name 'cell_rise.index_1', 'cell_rise.index_2', ...
      internal power:  (cell, pin, related_pin, '', when or '', 'rise_power' | 'fall_power'),
                        and '.index_1' / '.index_2' as above
      pin numbers:     (cell, pin, '', '', '', 'capacitance' | 'rise_capacitance' |
                        'fall_capacitance' | 'max_capacitance' | 'max_transition') -> 0-d
      leakage:         (cell, '', '', '', when, 'leakage_power') -> 0-d,
                       (cell, '', '', '', '', 'cell_leakage_power') -> 0-d
      area:            (cell, '', '', '', '', 'area') -> 0-d
    cells: optional iterable of cell names to read (others are skipped while parsing).
    """
    if cells is not None:
        wanted = set(cells)
        p = LibertyParser()
        p.set_cell_name_filter(lambda n: _s(n) in wanted)
        try:
            lib = p.parse_liberty(Path(path).read_text())
        except OSError as e:
            raise OrsacError(f"cannot read Liberty file {path}: {e}") from e
        except Exception as e:
            raise OrsacError(f"Liberty file {path} does not parse: {e}") from e
    else:
        lib = _parse(path)
    templates = _templates(lib)
    out: dict[tuple, np.ndarray] = {}

    def put(key, value, where):
        if key in out:
            raise OrsacError(f"{path}: {where}: two entries for {key}")
        out[key] = np.asarray(value, dtype=float)

    for cg in lib.get_groups("cell"):
        cname = _s(cg.args[0])
        w = f"{path} cell {cname}"
        if "area" in cg:
            put((cname, "", "", "", "", "area"), _f(cg["area"], w), w)
        if "cell_leakage_power" in cg:
            put((cname, "", "", "", "", "cell_leakage_power"), _f(cg["cell_leakage_power"], w), w)
        for lg in cg.get_groups("leakage_power"):
            when = _s(lg["when"]) if "when" in lg else ""
            put((cname, "", "", "", when, "leakage_power"), _f(lg["value"], w), w)
        for pg in cg.get_groups("pin"):
            pname = _s(pg.args[0])
            wp = f"{w} pin {pname}"
            for a in ("capacitance", "rise_capacitance", "fall_capacitance",
                      "max_capacitance", "max_transition"):
                if a in pg:
                    put((cname, pname, "", "", "", a), _f(pg[a], wp), wp)
            for tg in pg.get_groups("timing"):
                rel = _s(tg["related_pin"]) if "related_pin" in tg else ""
                sense = _s(tg["timing_sense"]) if "timing_sense" in tg else ""
                when = _s(tg["when"]) if "when" in tg else ""
                wt = f"{wp} timing related_pin {rel}"
                for g in tg.groups:
                    if g.group_name in TIMING_TABLES:
                        t = _table_from_group(g, templates, f"{wt} {g.group_name}")
                        base = (cname, pname, rel, sense, when)
                        put(base + (g.group_name,), t["values"], wt)
                        for k in ("index_1", "index_2"):
                            if k in t:
                                put(base + (f"{g.group_name}.{k}",), t[k], wt)
            for ig in pg.get_groups("internal_power"):
                rel = _s(ig["related_pin"]) if "related_pin" in ig else ""
                when = _s(ig["when"]) if "when" in ig else ""
                wi = f"{wp} internal_power related_pin {rel}"
                for g in ig.groups:
                    if g.group_name in POWER_TABLES:
                        t = _table_from_group(g, templates, f"{wi} {g.group_name}")
                        base = (cname, pname, rel, "", when)
                        put(base + (g.group_name,), t["values"], wi)
                        for k in ("index_1", "index_2"):
                            if k in t:
                                put(base + (f"{g.group_name}.{k}",), t[k], wi)
    return out


# == Merge ====================================================================================

_HEADER_SCALARS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
                   "pulling_resistance_unit", "default_max_transition",
                   "default_operating_conditions", "nom_process", "nom_temperature",
                   "nom_voltage", "input_threshold_pct_fall", "input_threshold_pct_rise",
                   "output_threshold_pct_fall", "output_threshold_pct_rise",
                   "slew_derate_from_library", "slew_lower_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "delay_model")


def _norm(v) -> str:
    s = _s(v)
    try:
        return _num(float(s))
    except (ValueError, OrsacError):
        return s


def _header_signature(lib) -> dict[str, str]:
    """The header attributes two libraries must share to be merged, as normalised text."""
    sig = {}
    for k in _HEADER_SCALARS:
        vals = lib.get_attributes(k)
        sig[k] = _norm(vals[0]) if len(vals) == 1 else f"<{len(vals)} values>"
    clu = lib.get_attributes("capacitive_load_unit")
    sig["capacitive_load_unit"] = (", ".join(_norm(x) for x in clu[0]) if len(clu) == 1
                                   else f"<{len(clu)} values>")
    vm = lib.get_attributes("voltage_map")
    sig["voltage_map"] = "; ".join(sorted(", ".join(_norm(x) for x in v) for v in vm))
    oc = lib.get_groups("operating_conditions")
    for g in oc:
        name = _s(g.args[0]) if g.args else ""
        for a in ("voltage", "process", "temperature", "tree_type"):
            sig[f"operating_conditions({name}).{a}"] = _norm(g[a]) if a in g else "<none>"
    sig["operating_conditions"] = ", ".join(sorted(_s(g.args[0]) for g in oc if g.args))
    return sig


def _cell_blocks(text: str, where: str) -> list[tuple[str, str]]:
    """(name, text) of each top-level `cell (...) { ... }` group inside the library group."""
    blocks = []
    depth = 0
    i, n = 0, len(text)
    start = None
    name = None
    cell_re = re.compile(r'cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
    while i < n:
        ch = text[i]
        if text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise OrsacError(f"{where}: unterminated comment")
            i = j + 2
            continue
        if ch == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            if j >= n:
                raise OrsacError(f"{where}: unterminated string")
            i = j + 1
            continue
        if depth == 1 and start is None and (i == 0 or not (text[i - 1].isalnum()
                                                             or text[i - 1] == "_")):
            m = cell_re.match(text, i)
            if m:
                start, name = i, m.group(1)
                i = m.end()
                depth += 1
                continue
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth < 0:
                raise OrsacError(f"{where}: unbalanced braces")
            if depth == 1 and start is not None:
                # take the whole line the cell starts on, for its indentation
                line_start = text.rfind("\n", 0, start) + 1
                if text[line_start:start].strip():
                    line_start = start
                blocks.append((name, text[line_start:i + 1]))
                start = name = None
        i += 1
    if depth != 0:
        raise OrsacError(f"{where}: unbalanced braces")
    return blocks


def _parsed_usage(lib, where: str):
    """(delay shapes, power shapes, index_1 union) of the parsed cells, checking template names."""
    dshapes, pshapes, idx = set(), set(), set()
    templates = _templates(lib)
    for cg in lib.get_groups("cell"):
        for pg in cg.get_groups("pin"):
            for kind, names, shapes, namer in (
                    ("timing", TIMING_TABLES, dshapes, delay_template_name),
                    ("internal_power", POWER_TABLES, pshapes, power_template_name)):
                for ag in pg.get_groups(kind):
                    for g in ag.groups:
                        if g.group_name not in names:
                            continue
                        w = f"{where} cell {_s(cg.args[0])} pin {_s(pg.args[0])} {g.group_name}"
                        t = _table_from_group(g, templates, w)
                        if "index_1" not in t or "index_2" not in t:
                            raise OrsacError(f"{w}: table lacks its own index_1/index_2")
                        shape = (len(t["index_1"]), len(t["index_2"]))
                        tpl = _s(g.args[0]) if g.args else ""
                        if tpl != namer(*shape):
                            raise OrsacError(f"{w}: template {tpl!r} is not {namer(*shape)!r} "
                                             "(not a file from write_cell_library?)")
                        shapes.add(shape)
                        idx.update(_key(v) for v in t["index_1"])
    return dshapes, pshapes, idx


def merge_libraries(header: LibraryHeader, paths, out_path) -> Path:
    """Merge libraries written by write_cell_library into one library at out_path.

    Each file's header must agree with `header` (units, thresholds, operating
    conditions and corner, nominal values, voltage_map); its library name may differ.
    Cell groups are kept as text, in the order of paths, under a fresh header.
    """
    _check_header(header)
    paths = [Path(p) for p in paths]
    if not paths:
        raise OrsacError("merge_libraries: no input files")
    want = _header_signature(_parse_text("\n".join(_header_text(header, set(), set(), [])) + "}\n",
                                         f"header of {header.library_name}"))
    dshapes, pshapes, idx = set(), set(), set()
    cells: list[tuple[str, str, Path]] = []
    seen: dict[str, Path] = {}
    for p in paths:
        lib = _parse(p)
        have = _header_signature(lib)
        diff = [k for k in sorted(set(want) | set(have)) if want.get(k) != have.get(k)]
        if diff:
            k = diff[0]
            raise OrsacError(f"{p}: header does not match library {header.library_name} at "
                             f"corner {header.corner}: {k} is {have.get(k, '<none>')!r}, "
                             f"expected {want.get(k, '<none>')!r}"
                             + (f" (and {len(diff) - 1} more)" if len(diff) > 1 else ""))
        d, pw, ix = _parsed_usage(lib, str(p))
        dshapes |= d
        pshapes |= pw
        idx |= ix
        parsed_names = [_s(g.args[0]) for g in lib.get_groups("cell")]
        blocks = _cell_blocks(p.read_text(), str(p))
        if [b[0] for b in blocks] != parsed_names:
            raise OrsacError(f"{p}: cell groups found as text {[b[0] for b in blocks]} differ "
                             f"from the parsed cells {parsed_names}")
        if not blocks:
            raise OrsacError(f"{p}: holds no cell")
        for name, block in blocks:
            if name in seen:
                raise OrsacError(f"cell {name} appears twice: in {seen[name]} and in {p}")
            seen[name] = p
            cells.append((name, block, p))
    idx = sorted(idx)
    lines = _header_text(header, dshapes, pshapes, idx)
    for name, block, p in cells:
        has_wave = re.search(r'driver_waveform_(rise|fall)\s*:\s*"' + WAVEFORM_NAME, block)
        if has_wave and not idx:
            raise OrsacError(f"{p}: cell {name} refers to driver waveform without any table")
        lines += block.split("\n")
        lines.append("")
    lines.append("}")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    merged = _parse_text(text, f"merged library {out_path}")
    got = [_s(g.args[0]) for g in merged.get_groups("cell")]
    if got != [c[0] for c in cells]:
        raise OrsacError(f"merged library {out_path}: cells {got} differ from {[c[0] for c in cells]}")
    out_path.write_text(text)
    return out_path
