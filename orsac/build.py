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


def corner_library(build: Path, corner: str) -> Path:
    """The merged library of one corner."""
    return Path(build) / "lib" / f"orsac_hd__{corner}.lib"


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
           "twoback":         ("two-back measurement", "twoback")}


@dataclass(frozen=True)
class RunFiles:
    """Every file and folder of one cell at one corner in a build folder."""
    build: Path
    corner: str
    cell: str                        # short name, fa_1

    @classmethod
    def of(cls, build, corner: str, cell: str) -> "RunFiles":
        return cls(Path(build), corner, short_name(cell))

    def _file(self, stage: str, suffix: str) -> Path:
        return self.build / stage / self.corner / f"{self.cell}{suffix}"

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
        return self.build / "run" / self.corner / self.cell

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
                raise OrsacError(f"{self.cell} at {self.corner}: no {what} {path}; run orsac "
                                 f"{command}")
        return self

    # state two windows back
    @property
    def twoback(self) -> Path:
        return self._file("twoback", ".json")

    def stage_summary(self, stage: str) -> Path:
        """The JSON summary of char, gate or ranked."""
        return {"char": self.summary, "gate": self.verdict,
                "ranked": self.ranking_summary}[stage]
