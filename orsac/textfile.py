# ---------------------------------------------------------------------------------------------
# textfile.py    UTF-8 text files, counts in words, progress lines
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
import threading
import tomllib
from pathlib import Path

from . import OrsacError


def read_text(path, what: str) -> str:
    """The file's text as UTF-8. what names the file's role in the errors (pending list)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise OrsacError(f"{path}: {what} does not exist") from None
    except OSError as e:
        raise OrsacError(f"{path}: {what} cannot be read: {e.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as e:
        line = data.count(b"\n", 0, e.start) + 1
        raise OrsacError(f"{path}: {what}, line {line}: byte 0x{data[e.start]:02x} is not "
                         f"UTF-8") from None


def read_toml(path, what: str) -> dict:
    """The TOML tables of a UTF-8 file, what naming its role (the limits file)."""
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as e:
        raise OrsacError(f"{path}: {what} is garbled TOML: {e}") from None


def counted(n: int, noun: str) -> str:
    """1 deck, 2 decks."""
    return f"{n} {noun}" + ("" if n == 1 else "s")


_SAID = threading.Lock()


def say(line: str) -> None:
    """One progress line on stderr, written whole whichever thread writes it."""
    with _SAID:
        sys.stderr.write(line + "\n")
        sys.stderr.flush()
