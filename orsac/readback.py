# ---------------------------------------------------------------------------------------------
# readback.py    JSON, pickle and CSV files read back, each named
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
from pathlib import Path

import pandas as pd

from . import OrsacError
from .textfile import read_text

# A key's kind in read_json's keys: a Python type, or a list of finite numbers
NUMBERS = "a list of finite numbers"
KIND_TEXT = {dict: "a JSON object", list: "a list", str: "a string", bool: "true or false",
             float: "a number", int: "a whole number", NUMBERS: NUMBERS}


class Record(dict):
    """A JSON object read back, a missing key named with its file."""

    def __init__(self, pairs, path: Path, what: str, again: str = ""):
        super().__init__(pairs)
        self.path, self.what, self.again = path, what, again

    def __missing__(self, key):
        raise OrsacError(f"{self.what} {self.path} has no {key!r}{self.again}")


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _holds(value, kind) -> bool:
    if kind == NUMBERS:
        return (isinstance(value, list) and bool(value)
                and all(_number(x) and math.isfinite(x) for x in value))
    if kind in (float, int):
        return _number(value) and (kind is float or isinstance(value, int))
    return isinstance(value, kind)


def _present(path: Path, what: str, again: str) -> Path:
    path = Path(path)
    if not path.is_file():
        state = "is a folder" if path.is_dir() else "is missing"
        raise OrsacError(f"{what} {path} {state}{again}")
    return path


# == JSON =====================================================================================

def _cut_short(text: str, error_at: int) -> bool:
    """Whether JSON text that fails at error_at ends inside an object, array or string, its
    error at the last token."""
    closing = {"{": "}", "[": "]"}
    stack, in_string, escaped = [], False, False
    for ch in text:
        if in_string:
            if escaped:
                escaped = False
            elif ch == "\\":
                escaped = True
            elif ch == '"':
                in_string = False
        elif ch == '"':
            in_string = True
        elif ch in closing:
            stack.append(closing[ch])
        elif ch in "}]":
            if not stack or stack.pop() != ch:
                return False
    if not (stack or in_string):
        return False
    tail = text[error_at:].rstrip()
    return (not tail or (in_string and tail.startswith('"'))
            or all(ch.isalnum() or ch in ".+-" for ch in tail))


def read_json(path, what: str, keys: dict | None = None, again: str = "") -> Record:
    """The JSON object of a file. what names the file's role (the run summary); keys maps each
    key the reader needs to its kind; again is added to each error (; run orsac char)."""
    path = _present(path, what, again)
    text = read_text(path, what)
    try:
        data = json.loads(text, object_hook=lambda pairs: Record(pairs, path, what, again))
    except json.JSONDecodeError as e:
        if not text.strip():
            problem = "is empty"
        elif _cut_short(text, e.pos):
            last_line = text.count("\n") + 1
            problem = f"is cut short inside an open value at line {last_line}"
        else:
            problem = f"is garbled at line {e.lineno}, column {e.colno} ({e.msg})"
        raise OrsacError(f"{what} {path} does not parse as JSON, it {problem}{again}") from None
    except RecursionError:
        raise OrsacError(f"{what} {path} is nested too deep to read{again}") from None
    if not isinstance(data, Record):
        kind = "an array" if isinstance(data, list) else f"the {type(data).__name__} {data!r}"
        raise OrsacError(f"{what} {path} is not a JSON object but {kind}{again}")
    return check_keys(data, keys)


def check_keys(data: Record, keys: dict | None, inside: str = "") -> Record:
    """A JSON object read back (the file's own or one inside it, named by inside), holding each
    key of keys as its kind."""
    where = f"{data.what} {data.path}" + (f", {inside}" if inside else "")
    for key, kind in (keys or {}).items():
        if key not in data:
            raise OrsacError(f"{where} has no {key!r}{data.again}")
        if not _holds(data[key], kind):
            raise OrsacError(f"{where}: {key!r} is not {KIND_TEXT[kind]}, it is "
                             f"{data[key]!r}{data.again}")
    return data


# == Pickle and CSV ===========================================================================

def _columns(table, path: Path, what: str, columns, again: str) -> pd.DataFrame:
    missing = [c for c in columns if c not in table.columns]
    if missing:
        raise OrsacError(f"{what} {path} has no column {', '.join(missing)}{again}")
    return table


def read_pickle_rows(path, what: str, columns=(), again: str = "") -> pd.DataFrame:
    """The data frame of a pickle file, holding at least these columns."""
    path = _present(path, what, again)
    try:
        table = pd.read_pickle(path)
    except OSError as e:
        raise OrsacError(f"{what} {path} cannot be read: {e.strerror}{again}") from None
    # An unpickler raises many kinds of error on a file cut short or not a pickle at all.
    except Exception as e:
        raise OrsacError(f"{what} {path} does not unpickle, it is cut short or garbled "
                         f"({type(e).__name__}: {e}){again}") from None
    if not isinstance(table, pd.DataFrame):
        raise OrsacError(f"{what} {path} holds a {type(table).__name__}, not a table of "
                         f"rows{again}")
    return _columns(table, path, what, columns, again)


def read_csv_rows(path, what: str, columns=(), again: str = "", **options) -> pd.DataFrame:
    """The rows of a CSV file, holding at least these columns; options go to pandas."""
    path = _present(path, what, again)
    read_text(path, what)
    try:
        table = pd.read_csv(path, **options)
    except OSError as e:
        raise OrsacError(f"{what} {path} cannot be read: {e.strerror}{again}") from None
    except pd.errors.EmptyDataError:
        raise OrsacError(f"{what} {path} is empty{again}") from None
    except (pd.errors.ParserError, ValueError) as e:
        raise OrsacError(f"{what} {path} does not parse as CSV: {e}{again}") from None
    return _columns(table, path, what, columns, again)
