# ---------------------------------------------------------------------------------------------
# build.py    the build folder's layout, one cell-corner at a time
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import OrsacError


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


# == Netlists =================================================================================

# The netlist a cell is characterised from: the kit's SPICE (plain), or the Magic extraction of
# the kit's layout, capacitance only, that `signoff extract` writes (extracted). The runs of
# each stand side by side in one build folder: the extracted ones in folders named STAGE_ext.
NETLISTS = ("plain", "extracted")
STAGE_SUFFIX = {"plain": "", "extracted": "_ext"}


def netlist_kind(kind: str) -> str:
    if kind not in NETLISTS:
        raise OrsacError(f"netlist {kind!r} is not one of {', '.join(NETLISTS)}")
    return kind


def cell_label(cell: str, netlist: str = "plain") -> str:
    """fa_1 from the plain netlist, fa_1 (extracted) from the extracted one."""
    short = short_name(cell)
    return short if netlist_kind(netlist) == "plain" else f"{short} ({netlist})"


def library_name(corner: str, netlist: str = "plain") -> str:
    """orsac_hd__CORNER, or orsac_hd_ext__CORNER from the extracted netlists."""
    return f"orsac_hd{STAGE_SUFFIX[netlist_kind(netlist)]}__{corner}"


def corner_library(build: Path, corner: str, netlist: str = "plain") -> Path:
    """The merged library of one corner: BUILD/lib/orsac_hd__CORNER.lib, or
    BUILD/lib_ext/orsac_hd_ext__CORNER.lib."""
    return (Path(build) / ("lib" + STAGE_SUFFIX[netlist_kind(netlist)])
            / f"{library_name(corner, netlist)}.lib")


def extracted_netlist(build: Path, cell: str) -> Path:
    """BUILD/extracted/CELL.spice (the whole cell name), where `signoff extract CONFIG --to
    BUILD/extracted` writes it."""
    return Path(build) / "extracted" / f"{cell}.spice"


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
    netlist: str = "plain"           # plain or extracted

    @classmethod
    def of(cls, build, corner: str, cell: str, netlist: str = "plain") -> "RunFiles":
        return cls(Path(build), corner, short_name(cell), netlist_kind(netlist))

    def _stage(self, stage: str) -> Path:
        return self.build / (stage + STAGE_SUFFIX[self.netlist])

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

    def require(self, *names: str) -> "RunFiles":
        """These files, each of which must exist."""
        for name in names:
            path = getattr(self, name)
            if not path.is_file():
                what, command = MADE_BY[name]
                netlist = "" if self.netlist == "plain" else " --netlist extracted"
                raise OrsacError(f"{self.cell} at {self.corner}: no {what} {path}; run orsac "
                                 f"{command}{netlist}")
        return self

    # deep tour: states further back than the history
    @property
    def deep(self) -> Path:
        return self._file("deep", ".json")

    def stage_summary(self, stage: str) -> Path:
        """The JSON summary of char, gate or ranked."""
        return {"char": self.summary, "gate": self.verdict,
                "ranked": self.ranking_summary}[stage]
