# ---------------------------------------------------------------------------------------------
# extract.py    extracted netlists, made again when their inputs change
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import fcntl
import functools
import json
import os
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from . import OrsacError
from .build import extracted_netlist, short_name
from .ngspice import file_digest
from .textfile import read_toml, say

DEFAULT_CONFIG    = Path("signoff/hd_adders_ext.toml")     # holds every cell of the library
EXTRACT_TIMEOUT_S = 600
VERSION_TIMEOUT_S = 60


# == Inputs of one extraction =================================================================

def read_config(config: Path) -> dict:
    """A configuration with the files it includes, each found beside it."""
    config = Path(config)
    cfg = read_toml(config, "the sign-off configuration")
    include = cfg.pop("include", [])
    merged: dict = {}
    for part in [read_toml(config.parent / Path(i).name, "the limits file") for i in
                 ([include] if isinstance(include, str) else include)] + [cfg]:
        for key, value in part.items():
            if isinstance(value, dict):
                merged[key] = {**merged.get(key, {}), **value}
            elif isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            else:
                merged[key] = value
    return merged


def config_netlist_kind(config: Path) -> str:
    """The netlist kind a configuration's cells are characterised from: extracted where it, with
    the limits file it includes, sets parasitics = "c" under [library], else plain."""
    parasitics = read_config(Path(config)).get("library", {}).get("parasitics")
    if parasitics is None:
        return "plain"
    if parasitics == "c":
        return "extracted"
    raise OrsacError(f"{config}: parasitics = {parasitics!r}; Orsac characterises the kit's "
                     f"SPICE or its capacitance-only extraction (\"c\")")


def config_settings(config: Path, cell: str) -> dict:
    """What signoff extract reads of a configuration for one cell: its kind, kit and [vars],
    and [library] with the cell's own [[cell]] entries laid over it."""
    cfg = read_config(config)
    if not isinstance(cfg.get("library", {}), dict) or not isinstance(cfg.get("cell", []), list):
        raise OrsacError(f"{config}: the sign-off configuration's [library] is not a table or "
                         f"its [[cell]] not a list of tables")
    library = {k: v for k, v in cfg.get("library", {}).items() if k != "cells"}
    entries = [e for e in cfg.get("cell", []) if isinstance(e, dict) and e.get("name") == cell]
    return dict(kind=cfg.get("kind"), kit=cfg.get("kit"), vars=cfg.get("vars", {}),
                library=library, cell=entries)


def config_for(configs, cell: str) -> Path:
    """The first configuration that lists the cell, short or whole, and is characterised from
    the extracted netlists (parasitics = "c"), else the library's own."""
    for config in configs or ():
        cells = read_config(Path(config)).get("library", {}).get("cells", [])
        if (config_netlist_kind(Path(config)) == "extracted"
                and short_name(cell) in map(short_name, cells)):
            return Path(config)
    return DEFAULT_CONFIG


def _version(command: list[str]) -> str:
    try:
        done = subprocess.run(command, capture_output=True, text=True,
                              timeout=VERSION_TIMEOUT_S)
    except FileNotFoundError:
        raise OrsacError(f"{command[0]} is not on PATH; the extracted netlists need it") from None
    except subprocess.TimeoutExpired:
        raise OrsacError(f"`{' '.join(command)}` did not end within "
                         f"{VERSION_TIMEOUT_S} s") from None
    lines = done.stdout.strip().splitlines()
    if done.returncode != 0 or not lines:
        raise OrsacError(f"`{' '.join(command)}` exited {done.returncode} without a version: "
                         f"{(done.stdout + done.stderr).strip()[-300:]!r}")
    return lines[0].strip()


_versions_lock = threading.Lock()


@functools.lru_cache(maxsize=None)
def _tool_versions() -> dict:
    return {"signoff": _version(["signoff", "--version"]),
            "magic": _version(["magic", "--version"])}


def tool_versions() -> dict:
    """The versions of signoff and Magic, asked once a process."""
    with _versions_lock:
        return _tool_versions()


def extraction_inputs(kit, config: Path, cell: str) -> dict:
    """Everything that feeds the extraction of a kit cell: the kit's layouts, its SPICE (the
    schematic that names the nets), Magic's technology, the configuration's settings for the
    cell, and the versions of signoff and Magic."""
    files = [kit.layout_path, kit.spice_path] + kit.magic_files
    return dict(cell=cell, settings=config_settings(config, cell),
                files={str(p): file_digest(Path(p)) for p in files}, tools=tool_versions())


# == Stamp ====================================================================================

def stamp_path(netlist: Path) -> Path:
    return netlist.with_name(netlist.name + ".stamp")


def changed_inputs(old: dict, new: dict) -> list[str]:
    """The inputs that differ, each by name: a file, a tool, the cell or the settings."""
    changed = []
    for key in new:
        before, now = old.get(key), new[key]
        if before == now:
            continue
        if isinstance(before, dict) and isinstance(now, dict) and key in ("files", "tools"):
            changed += [name for name in sorted(set(before) | set(now))
                        if before.get(name) != now.get(name)]
        else:
            changed.append("the configuration's settings" if key == "settings" else key)
    return changed


def stale(netlist: Path, inputs: dict) -> str:
    """Why the netlist must be extracted again, or "" where its stamp names these inputs and
    its own digest."""
    if not netlist.is_file():
        return "the netlist is missing"
    stamp = stamp_path(netlist)
    if not stamp.is_file():
        return f"it has no stamp {stamp.name}"
    try:
        held = json.loads(stamp.read_text())
        old, sha = held["inputs"], held["netlist_sha256"]
    except (ValueError, KeyError, TypeError):
        return f"its stamp {stamp.name} is unreadable"
    if not isinstance(old, dict):
        return f"its stamp {stamp.name} is unreadable"
    changed = changed_inputs(old, inputs)
    if changed:
        return f"{', '.join(changed)} changed since its extraction"
    if sha != file_digest(netlist):
        return "it was changed after its extraction"
    return ""


# == Extraction ===============================================================================

@contextmanager
def waiting_hold(path: Path):
    """Hold a lock file beside path, waiting while another thread or process holds it."""
    lock = path.with_name(path.name + ".lock")
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        yield


def run_extract(config: Path, cell: str, netlist: Path) -> None:
    log = netlist.parent / "log" / cell
    command = ["signoff", "extract", str(config), cell, "--to", str(netlist.parent),
               "--out", str(log)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    except FileNotFoundError:
        raise OrsacError(f"{cell}: signoff is not on PATH, and the extracted netlist "
                         f"{netlist} needs `{' '.join(command)}`") from None
    except subprocess.TimeoutExpired:
        raise OrsacError(f"{cell}: `{' '.join(command)}` did not end within "
                         f"{EXTRACT_TIMEOUT_S} s (logs in {log})") from None
    said = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or not netlist.is_file() or netlist.stat().st_size == 0:
        raise OrsacError(f"{cell}: `{' '.join(command)}` exited {done.returncode} and wrote "
                         f"{'an empty' if netlist.is_file() else 'no'} netlist {netlist}: "
                         f"{said[-500:]!r} (logs in {log})")


def extracted(kit, build: Path, cell: str, config: Path) -> Path:
    """The cell's extracted netlist in BUILD/extracted, extracted by signoff where it is
    missing or its inputs changed, and stamped with them."""
    netlist = extracted_netlist(build, cell).resolve()
    config = Path(config)
    if not config.is_file():
        raise OrsacError(f"{cell}: the configuration {config} to extract it with does not exist "
                         f"(run from the project's folder)")
    inputs = extraction_inputs(kit, config, cell)
    with waiting_hold(netlist):
        why = stale(netlist, inputs)
        if not why:
            return netlist
        say(f"orsac: {cell}: extracting, because {why}: signoff extract {config} {cell}")
        start = time.monotonic()
        stamp = stamp_path(netlist)
        stamp.unlink(missing_ok=True)
        run_extract(config, cell, netlist)
        held = dict(inputs=inputs, netlist_sha256=file_digest(netlist), config=str(config))
        part = stamp.with_name(stamp.name + f".{os.getpid()}")
        part.write_text(json.dumps(held, indent=1) + "\n")
        part.replace(stamp)
        say(f"orsac: {cell}: extracted in {time.monotonic() - start:.1f} s -> {netlist}")
    return netlist
