# ---------------------------------------------------------------------------------------------
# build.py    the build folder's layout, one cell-corner at a time
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import OrsacError
from .readback import Record, read_json, read_pickle_rows


def short_name(cell: str) -> str:
    """fa_1 of sky130_fd_sc_hd__fa_1, and of fa_1."""
    return cell.split("__")[-1]


def build_folder(path) -> Path:
    """The build folder, made where it is missing; a file in its place is refused."""
    build = Path(path)
    if build.exists() and not build.is_dir():
        raise OrsacError(f"the build folder {build} is a file, not a folder")
    for parent in build.parents:
        if parent.exists() and not parent.is_dir():
            raise OrsacError(f"the build folder {build} lies under {parent}, which is a file")
    return build


def writable(folder, what: str) -> Path:
    """The folder, made where it is missing, once a probe file has been written there."""
    folder = Path(folder)

    # A probe is written because os.access and the mode bits pass for root where the write
    # itself would fail, on a read-only mount for one.
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle, probe = tempfile.mkstemp(prefix=".orsac-probe-", dir=folder)
        os.close(handle)
        os.unlink(probe)
    except OSError as e:
        where = f"{e.filename}: " if e.filename and Path(e.filename) != folder else ""
        raise OrsacError(f"{what} {folder} cannot be written ({where}{e.strerror}); give a "
                         f"folder this run may write") from None
    return folder


# == Netlists =================================================================================

# The netlist a cell is characterised from: the kit's SPICE (plain), or the Magic extraction of
# the kit's layout, capacitance only, that `signoff extract` writes (extracted). The runs of
# each stand side by side in one build folder: the extracted ones in folders named STAGE_ext.
NETLISTS = ("plain", "extracted")
STAGE_SUFFIX = {"plain": "", "extracted": "_ext"}


def require_netlist_kind(kind: str) -> str:
    if kind not in NETLISTS:
        raise OrsacError(f"netlist {kind!r} is not one of {', '.join(NETLISTS)}")
    return kind


def cell_label(cell: str, netlist_kind: str = "plain") -> str:
    """fa_1 from the plain netlist, fa_1 (extracted) from the extracted one."""
    short = short_name(cell)
    return short if require_netlist_kind(netlist_kind) == "plain" else f"{short} ({netlist_kind})"


def library_name(corner: str, netlist_kind: str = "plain") -> str:
    """orsac_hd__CORNER, or orsac_hd_ext__CORNER from the extracted netlists."""
    return f"orsac_hd{STAGE_SUFFIX[require_netlist_kind(netlist_kind)]}__{corner}"


def corner_library(build: Path, corner: str, netlist_kind: str = "plain") -> Path:
    """The merged library of one corner: BUILD/lib/orsac_hd__CORNER.lib, or
    BUILD/lib_ext/orsac_hd_ext__CORNER.lib."""
    return (Path(build) / ("lib" + STAGE_SUFFIX[require_netlist_kind(netlist_kind)])
            / f"{library_name(corner, netlist_kind)}.lib")


def extracted_netlist(build: Path, cell: str) -> Path:
    """BUILD/extracted/CELL.spice (the whole cell name), where `signoff extract CONFIG --to
    BUILD/extracted` writes it."""
    return Path(build) / "extracted" / f"{cell}.spice"


def netlist_name(path, netlist_kind: str, build, pdk_root) -> str:
    """The netlist as written files name it, apart from the machine: BUILD/extracted/CELL.spice,
    or $PDK_ROOT/sky130A/libs.ref/... for the kit's own. A file that lies elsewhere keeps its
    absolute path."""
    root, prefix = ((build, "BUILD") if require_netlist_kind(netlist_kind) == "extracted"
                    else (pdk_root, "$PDK_ROOT"))
    path, root = Path(path), Path(root)
    for file, folder in ((path.absolute(), root.absolute()), (path.resolve(), root.resolve())):
        if file.is_relative_to(folder):
            return f"{prefix}/{file.relative_to(folder).as_posix()}"
    return str(path.absolute())


def under_build(path, build) -> str:
    """A file of the build folder as written files name it, BUILD/lib/CORNER/CELL.lib."""
    path, build = Path(path).absolute(), Path(build).absolute()
    if not path.is_relative_to(build):
        raise OrsacError(f"{path} lies outside the build folder {build}")
    return f"BUILD/{path.relative_to(build).as_posix()}"


def cache_folder(build: Path, cache=None) -> Path:
    """The result cache: the one given, or the one inside the build folder."""
    return Path(cache) if cache else Path(build) / "cache"


# file -> what it is and the command that writes it
MADE_BY = {"liberty":         ("written library", "char"),
           "rows":            ("measured rows", "char"),
           "summary":         ("run summary", "char"),
           "verdict":         ("gate verdict", "gate"),
           "gate_rows":       ("gate rows", "gate"),
           "ranking":         ("ranking", "ranked"),
           "ranking_summary": ("ranking summary", "ranked"),
           "deep":            ("deep verdict", "deep")}


@dataclass(frozen=True)
class RunFiles:
    """Every file and folder of one cell at one corner in a build folder."""
    build: Path
    corner: str
    cell: str                        # short name, fa_1
    netlist_kind: str = "plain"      # plain or extracted

    @classmethod
    def of(cls, build, corner: str, cell: str, netlist_kind: str = "plain") -> "RunFiles":
        return cls(Path(build), corner, short_name(cell), require_netlist_kind(netlist_kind))

    def _stage(self, stage: str) -> Path:
        return self.build / (stage + STAGE_SUFFIX[self.netlist_kind])

    def _file(self, stage: str, suffix: str) -> Path:
        return self._stage(stage) / self.corner / f"{self.cell}{suffix}"

    # characterisation
    @property
    def liberty(self) -> Path:
        return self._file("lib", ".lib")

    @property
    def rows(self) -> Path:
        return self._file("char", ".pkl")

    @property
    def summary(self) -> Path:
        return self._file("char", ".json")

    @property
    def run_root(self) -> Path:
        return self._stage("run") / self.corner / self.cell

    # unseen-points gate
    @property
    def verdict(self) -> Path:
        return self._file("gate", ".json")

    @property
    def gate_rows(self) -> Path:
        return self._file("gate", ".csv")

    # ranked report
    @property
    def ranking(self) -> Path:
        return self._file("ranked", ".csv")

    @property
    def ranking_summary(self) -> Path:
        return self._file("ranked", ".json")

    def again(self, name: str) -> str:
        """The command that writes a file afresh, as the end of an error."""
        return f"; run orsac {MADE_BY[name][1]} --netlist {self.netlist_kind} again"

    def read_json(self, name: str, keys: dict | None = None) -> Record:
        """A JSON file of the run, which must exist, parse and hold these keys."""
        self.require(name)
        return read_json(getattr(self, name), f"the {MADE_BY[name][0]}", keys, self.again(name))

    def read_rows(self, name: str, columns=()):
        """A pickled table of the run, which must exist, unpickle and hold these columns."""
        self.require(name)
        return read_pickle_rows(getattr(self, name), f"the {MADE_BY[name][0]}", columns,
                                self.again(name))

    def writable(self, *names: str) -> "RunFiles":
        """The folders of these files (or run_root), each made and written once by a probe."""
        for name in names:
            path = getattr(self, name)
            folder = path if name == "run_root" else path.parent
            writable(folder, "the run folder" if name == "run_root"
                     else f"the folder of the {MADE_BY[name][0]}")
        return self

    def require(self, *names: str) -> "RunFiles":
        """These files, each of which must exist."""
        for name in names:
            path = getattr(self, name)
            if not path.is_file():
                what, command = MADE_BY[name]
                raise OrsacError(f"{self.cell} at {self.corner}: no {what} {path}; run orsac "
                                 f"{command} --netlist {self.netlist_kind}")
        return self

    # deep tour: states further back than the history
    @property
    def deep(self) -> Path:
        return self._file("deep", ".json")

    def stage_summary(self, stage: str) -> Path:
        """The JSON summary of char, gate or ranked."""
        return {"char": self.summary, "gate": self.verdict,
                "ranked": self.ranking_summary}[stage]
