# ---------------------------------------------------------------------------------------------
# report.py    reports/NAME.md from a finished run
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np
import pandas as pd

from . import OrsacError, provenance
from .arcs import TOL_NS, TOL_PCT
from .build import RunFiles, cell_label, short_name, writable
from .cells import load_cell
from .corners import TEMP_MAX, TEMP_MIN
from .deep import render_deep_report
from .extract import config_netlist_kind
from .histogram import corner_rows, markdown_lines, write_png
from .kit import Kit
from .liberty import TIMING_TABLES
from .library import config_sample
from .ranked import liberty_tables, top_table
from .readback import read_json, read_pickle_rows
from .textfile import read_text
from .transitions import history_tour, single_input_transitions

# the unseen-points gate's bound, as text
BOUND = f"{TOL_PCT:g} % or {TOL_NS * 1000:g} ps"


def _load(path: Path, what: str) -> dict:
    return read_json(path, what)


def _cell_verdict(report: dict, cell: str, corner: str) -> str:
    """pass / FAIL over the sign-off items that name this cell at this corner."""
    statuses = []
    for check in report["checks"].values():
        for item in check.get("items", []):
            name = item.get("name", "")
            if name.startswith(f"{cell}/{corner}/"):
                statuses.append(item["status"])
    if not statuses:
        return "no items"
    bad = [s for s in statuses if s not in ("pass", "n/a")]
    return "pass" if not bad else f"{len(bad)} of {len(statuses)} items not passed"


def _field(summary: dict, key: str, where: str):
    if key not in summary:
        raise OrsacError(f"report: the run summary of {where} has no {key}; it was written by "
                         f"an older Orsac, run it again")
    return summary[key]


def corner_lines(build: Path, corners: list[str], cells: list[str],
                 netlist_kind: str = "plain") -> list[str]:
    """The corners of the run with their temperatures against the device models' range."""
    return CORNER_HEAD + [_corner_row(build, corner, [(cell, netlist_kind) for cell in cells])
                          for corner in corners]


CORNER_HEAD = ["The corners of this run, from the run summaries:", "",
               "| corner | temperature C | device models |", "|---|---|---|"]


def _corner_row(build: Path, corner: str, units: list[tuple[str, str]]) -> str:
    """units: (cell, netlist) of each run at the corner."""
    notes = set()
    temps = set()
    for cell, netlist_kind in units:
        where = f"{cell_label(cell, netlist_kind)} at {corner}"
        ch = _load(RunFiles.of(build, corner, cell, netlist_kind).summary, "the run summary")
        temps.add(_field(ch, "temp", where))
        notes.add(_field(ch, "temperature_note", where))
    if len(temps) != 1 or len(notes) != 1:
        raise OrsacError(f"report: the cells at {corner} were run at different temperatures "
                         f"({sorted(temps)})")
    note = notes.pop() or f"within their {TEMP_MIN}..{TEMP_MAX} C"
    return f"| {corner} | {temps.pop()} | {note} |"


NETLIST_TEXT = {"plain":     "the kit's SPICE",
                "extracted": "the Magic extraction of the kit's layouts, capacitance only"}


CI_MADE_BY = ("`make test` (tests/ci.sh: `make ci-samples`, `make signoff`, "
              "`orsac report`)")
MADE_BY = {"ci_sample":           CI_MADE_BY,
           "ci_sample_o2bb2ai_1": CI_MADE_BY,
           "ci_sample_ext":       CI_MADE_BY,
           "hd_adders":           "`make library`, `make signoff CONFIGS=hd_adders` and "
                                  "`make report-lib`",
           "hd_adders_ext":       "`make library-ext`, `make signoff CONFIGS=hd_adders_ext` and "
                                  "`make report-lib-ext`"}

# kit median error against the kit's own tables, as signoff's reference check bounds it
KIT_MEDIAN_BOUND_PLAIN_PCT     = 25
KIT_MEDIAN_BOUND_EXTRACTED_PCT = 10
KIT_MEDIAN_BOUND_PCT = {"plain":     KIT_MEDIAN_BOUND_PLAIN_PCT,
                        "extracted": KIT_MEDIAN_BOUND_EXTRACTED_PCT}
KIT_MEDIAN_PREFIX    = "kit_median_error_"

MEASURE_SHARE_MAX = 0.1              # Python's measuring time, of ngspice's CPU


# signoff writes its report here, whatever the build folder of the runs
SIGNOFF_OUT = Path("build/signoff")


# == Commits ==================================================================================

def run_records(build: Path, units, stages) -> list[tuple[dict, str]]:
    """(summary, where) of each stage (char, gate, ranked) of each (cell, corner, netlist)."""
    records = []
    for cell, corner, netlist_kind in units:
        files = RunFiles.of(build, corner, cell, netlist_kind)
        for stage in stages:
            records.append((_load(files.stage_summary(stage), f"the {stage} summary"),
                            f"{cell_label(cell, netlist_kind)} at {corner} ({stage})"))
    return records


def runs_text(records, built_at: str | None = None) -> str:
    """The commits and ngspice versions that the runs' summaries name, each once. built_at,
    where given, must be the commit of every run."""
    commits = list(dict.fromkeys(_field(r, "orsac_commit", where) for r, where in records))
    versions = list(dict.fromkeys(_field(r, "ngspice", where) for r, where in records))
    if not commits:
        raise OrsacError("report: no run summary names the commit of its run")
    text = (f"{'commit' if len(commits) == 1 else 'commits'} {' and '.join(commits)} with "
            f"{' and '.join(versions)}")
    hashes = {c.split(" ")[0] for c in commits}
    if built_at is not None and hashes != {built_at}:
        raise OrsacError(f"report: the runs were made at {text}, not at commit {built_at} "
                         f"(--built-at)")
    return text


def _made_by_line(names: list[str], built_at: str | None, records) -> str:
    for name in names:
        if name not in MADE_BY:
            raise OrsacError(f"report: no command is known to make configuration {name}")
    made_by = " and ".join(dict.fromkeys(MADE_BY[name] for name in names))
    return (f"Made by {made_by}. The runs were made at {runs_text(records, built_at)}, as "
            f"their summaries name them, and this report by orsac/report.py at commit "
            f"{provenance.commit_text()}.")


def _signoff(config: Path) -> tuple[str, dict, list[str], list[str], str]:
    """Name, sign-off report, cells, corners and netlist kind of one configuration."""
    cfg, cells, corners = config_sample(config)
    netlist_kind = config_netlist_kind(config)
    name = cfg.get("name", config.stem)
    so = _load(SIGNOFF_OUT / name / "report.json", f"the sign-off report of {name}")
    return name, so, cells, corners, netlist_kind


def past_mark(value: float, netlist_kind: str) -> str:
    """', past the bound' for a kit median past its netlist's bound, else nothing."""
    return ", past the bound" if value > KIT_MEDIAN_BOUND_PCT[netlist_kind] else ""


def signoff_lines(name: str, so: dict, netlist_kind: str) -> list[str]:
    """The sign-off verdict of one configuration and its kit median figures."""
    lines = [f"Sign-off (`signoff run signoff/{name}.toml`, signoff {so.get('version')}): "
             f"**{so['verdict']}**.", ""]
    bound = KIT_MEDIAN_BOUND_PCT[netlist_kind]
    for k, v in sorted(so.get("figures", {}).items()):
        if k.startswith(KIT_MEDIAN_PREFIX):
            lines.append(f"- {k} = {v:.2f} % (bound {bound} % for {netlist_kind} netlists)"
                         + past_mark(v, netlist_kind))
    return lines


def kit_medians(name: str, so: dict, corners: list[str]) -> dict[str, float]:
    """corner -> the kit median figure of a sign-off report, each figure's corner found by
    the longest corner name its key starts with."""
    found = {}
    for k, v in so.get("figures", {}).items():
        if not k.startswith(KIT_MEDIAN_PREFIX):
            continue
        rest = k[len(KIT_MEDIAN_PREFIX):]
        named = [c for c in corners if rest.startswith(c + "_")]
        if not named:
            raise OrsacError(f"report: the sign-off report of {name} gives {k}, which names no "
                             f"corner of {name}")
        corner = max(named, key=len)
        if corner in found:
            raise OrsacError(f"report: the sign-off report of {name} gives two kit medians at "
                             f"{corner}")
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise OrsacError(f"report: the sign-off report of {name} gives {k} = {v!r}, not a "
                             f"number")
        found[corner] = float(v)
    return found


def head_lines(config: Path, build: Path, built_at: str | None = None
               ) -> tuple[list[str], dict, str]:
    """Title, command and commit, netlist, sign-off verdict, kit medians and the corners
    table."""
    name, so, cells, corners, netlist_kind = _signoff(config)
    records = run_records(build, [(cell, corner, netlist_kind) for corner in corners
                                  for cell in cells],
                          ("char", "gate", "ranked"))
    lines = [f"# {name}: characterisation and sign-off summary", "",
             _made_by_line([name], built_at, records), "",
             f"The cells are characterised from the {netlist_kind} netlists, "
             f"{NETLIST_TEXT[netlist_kind]}.",
             ""] + signoff_lines(name, so, netlist_kind)
    lines += [""] + corner_lines(build, corners, cells, netlist_kind)
    return lines, so, netlist_kind


# == CI report ================================================================================

def measure_share(measure_s: float, cpu_s: float, where: str) -> str:
    """Measuring time over ngspice's CPU, two decimals, marked at or past the bound."""
    if not cpu_s > 0:
        raise OrsacError(f"report: {where} has no ngspice CPU to set its measuring time against")
    share = measure_s / cpu_s
    return f"{share:.2f}" + ("" if share < MEASURE_SHARE_MAX else ", past the bound")


def render_ci(configs: list[Path], build: Path, built_at: str | None = None,
              stages: Path | None = None, durations: Path | None = None) -> str:
    """The CI report over every configuration given, in their order."""
    runs = [_signoff(config) for config in configs]
    pairs = [(so, cell, corner, netlist_kind) for _, so, cells, corners, netlist_kind in runs
             for corner in corners for cell in cells]
    units_at = {}
    for _, cell, corner, netlist_kind in pairs:
        units_at.setdefault(corner, []).append((cell, netlist_kind))

    # title, verdicts and corners
    records = run_records(build, [(cell, corner, netlist_kind)
                                  for _, cell, corner, netlist_kind in pairs],
                          ("char", "gate"))
    lines = ["# CI sample: characterisation and sign-off summary", "",
             _made_by_line([name for name, *_ in runs], built_at, records), ""]
    for name, so, _, _, netlist_kind in runs:
        block = signoff_lines(name, so, netlist_kind)
        lines += block if block[-1] == "" else block + [""]
    lines += CORNER_HEAD + [_corner_row(build, corner, units)
                            for corner, units in units_at.items()]

    # cell-corners
    lines += ["", "Each cell at each corner, with the ngspice runs and CPU that ran and the decks "
              "whose results came from the cache, counted apart. A cell characterised from "
              "its extracted netlist is marked so. The measuring time is the CPU "
              "that Python spent reading and measuring the raw files, and it is held under "
              f"{MEASURE_SHARE_MAX:g} of ngspice's CPU. A ratio at or past that bound is "
              "marked.", "",
              "| cell | corner | sign-off items | when arcs | grid points added (slew ns; "
              "load pF) | ngspice runs (char + gate) | CPU s (char + gate) | measuring s "
              "(char + gate) | measuring / ngspice | decks from the cache | hazards | glitches |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    gates, spreads = [], []
    for so, cell, corner, netlist_kind in pairs:
        label = cell_label(cell, netlist_kind)
        files = RunFiles.of(build, corner, cell, netlist_kind)
        ch = _load(files.summary, "the run summary")
        gt = _load(files.verdict, "the gate verdict")
        added = (", ".join(f"{x:.4g}" for x in ch["added_slews"]) or "none") + "; " + (
            ", ".join(f"{x:.4g}" for x in ch["added_loads"]) or "none")
        ch_m = _field(ch, "measure_s", f"{label} at {corner}")
        gt_m = _field(gt, "measure_s", f"{label} at {corner} (gate)")
        share = measure_share(ch_m + gt_m, ch["cpu_s"] + gt["cpu_s"], f"{label} at {corner}")
        lines.append(f"| {label} | {corner} | {_cell_verdict(so, cell, corner)} | "
                     f"{ch['when_arcs']} | {added} | {ch['processes']} + {gt['processes']} | "
                     f"{ch['cpu_s']:.0f} + {gt['cpu_s']:.0f} | {ch_m:.1f} + {gt_m:.1f} | "
                     f"{share} | "
                     f"{_field(ch, 'cached_decks', label)} + {_field(gt, 'cached_decks', label)} | "
                     f"{ch['hazards']} | "
                     f"{ch['glitches']} |")
        for c in _field(gt, "tables", f"{label} at {corner} (gate)"):
            gates.append((label, corner, c))
        for sp in ch["spread"]:
            spreads.append((label, corner, sp))

    # gate and history spread
    lines += ["", f"Unseen-points gate (worst error per timing table, bound {BOUND}; "
              "Liberty as OpenSTA interpolates it against fresh ngspice, worst over histories):",
              "", "| cell | corner | table | points | worst error % | ps | of the bound | at |",
              "|---|---|---|---|---|---|---|---|"]
    for short, corner, c in gates:
        lines.append(f"| {short} | {corner} | {c['table']} | {c['points']} | "
                     f"{c['worst_error_pct']:+.2f} | {c['worst_error_ps']:+.2f} | "
                     f"{c['ratio']:.2f} | {c['at']} |")
    lines += ["", "History spread: worst history against the settled start "
              "that signoff re-simulates, per timing table; a factor above 1 would need signoff's "
              "`[models] wider`.", "", "| cell | corner | table | spread % | spread ps | "
              f"factor on {BOUND} |", "|---|---|---|---|---|---|"]
    for short, corner, sp in spreads:
        lines.append(f"| {short} | {corner} | {sp['table']} | {sp['spread_pct']:.2f} | "
                     f"{sp['spread_ps']:.2f} | {sp['factor']:.2f} |")

    # settled start
    lines += ["", "## Settled start", "",
              "Table entries (delay, per side state and grid point) whose "
              "worst history is the settled start (run from its own DC operating point), and the "
              "most by which the settled start exceeds the worst tour history there.", "",
              "| cell | corner | entries | settled start worst | largest excess ps | % |",
              "|---|---|---|---|---|---|"]
    for _, cell, corner, netlist_kind in pairs:
        n, k, ps, pct = settled_share(RunFiles.of(build, corner, cell, netlist_kind).rows, cell)
        lines.append(f"| {cell_label(cell, netlist_kind)} | {corner} | {n} | {k} | {ps:.2f} | "
                     f"{pct:.2f} |")

    # CI stages and unit tests
    if stages is not None:
        lines += ["", "## CI stages", ""] + stage_lines(stages)
    if durations is not None:
        lines += ["", "## Slowest unit tests", ""] + duration_lines(durations)
    return "\n".join(lines) + "\n"


# == CI stages ================================================================================

# minutes a stage of tests/ci.sh may take; tests/ci.sh takes each budget from here
STAGE_BUDGET_MIN = {"install":    1,
                    "unit-tests": 3,
                    "ci-samples": 34,
                    "mis":        3,
                    "chains":     4,
                    "estimators": 4,
                    "power":      3,
                    "signoff":    3,
                    "report":     1}


def read_stages(path: Path) -> list[tuple[str, float, int]]:
    """(stage, wall seconds, budget minutes) a finished stage, each budget as specified."""
    if not path.is_file():
        raise OrsacError(f"report: the stage times {path} are missing")
    rows = []
    for n, line in enumerate(read_text(path, "the stage times").splitlines(), 1):
        try:
            name, seconds, budget = line.split("\t")
            seconds, budget = float(seconds), int(budget)
        except ValueError:
            raise OrsacError(f"report: {path} line {n} is not NAME<TAB>SECONDS<TAB>"
                             f"BUDGET_MINUTES: {line!r}") from None
        if not (math.isfinite(seconds) and seconds >= 0):
            raise OrsacError(f"report: {path} line {n} has no wall time: {line!r}")
        if name not in STAGE_BUDGET_MIN:
            raise OrsacError(f"report: {path} line {n} names stage {name!r}, which has no "
                             f"budget in report.STAGE_BUDGET_MIN")
        if budget != STAGE_BUDGET_MIN[name]:
            raise OrsacError(f"report: {path} gives stage {name} a budget of {budget} min, the "
                             f"specification {STAGE_BUDGET_MIN[name]} min")
        if name in (r[0] for r in rows):
            raise OrsacError(f"report: {path} lists stage {name} twice")
        rows.append((name, seconds, budget))
    if not rows:
        raise OrsacError(f"report: the stage times {path} are empty")
    return rows


def _within(seconds: float, budget_min: int) -> str:
    over = seconds - 60 * budget_min
    return "yes" if over <= 0 else f"past by {math.ceil(over / 6) / 10:.1f} min"


def stage_lines(path: Path) -> list[str]:
    """Wall time a finished CI stage against its budget, and their total."""
    rows = read_stages(path)
    lines = ["The stages of tests/ci.sh that finished before this report are given below with "
             "their wall time against the budget of the specification, "
             f"{sum(STAGE_BUDGET_MIN.values())} minutes for the whole run. A stage past its "
             "budget shows by how much, rounded up to the tenth of a minute.", "",
             "| stage | wall time min | budget min | within budget |", "|---|---|---|---|"]
    for name, seconds, budget in rows:
        lines.append(f"| {name} | {seconds / 60:.1f} | {budget} | {_within(seconds, budget)} |")
    seconds = sum(r[1] for r in rows)
    budget = sum(r[2] for r in rows)
    lines.append(f"| total | {seconds / 60:.1f} | {budget} | {_within(seconds, budget)} |")
    return lines


# == Slowest unit tests =======================================================================

DURATION_HEAD = re.compile(r"^=+ slowest 15 durations =+$")
DURATION_LINE = re.compile(r"^\d+\.\d+s +(setup|call|teardown) +\S.*$")
DURATION_HIDDEN = re.compile(r"^\(\d+ durations < [\d.]+s hidden\..*\)$")
DURATION_END = re.compile(r"^(=|\d+ passed\b)")


def duration_lines(path: Path) -> list[str]:
    """pytest's slowest 15 durations of the unit tests, as a fenced block."""
    if not path.is_file():
        raise OrsacError(f"report: the unit-test durations {path} are missing")
    text = read_text(path, "the unit-test durations").splitlines()
    start = next((i for i, line in enumerate(text) if DURATION_HEAD.match(line)), None)
    if start is None:
        raise OrsacError(f"report: {path} has no 'slowest 15 durations' heading")
    found = []
    for line in text[start + 1:]:
        if DURATION_END.match(line):
            break
        if DURATION_LINE.match(line):
            found.append(line)
        elif line.strip() and not DURATION_HIDDEN.match(line):
            raise OrsacError(f"report: {path} holds a line that is not a duration: {line!r}")
    if not 1 <= len(found) <= 15:
        raise OrsacError(f"report: {path} holds {len(found)} durations, not 1 to 15")
    return [f"The {len(found)} slowest unit tests of the unit-tests stage, as pytest gives "
            "them with `--durations=15`:", "", "```"] + found + ["```"]


# == Library sections =========================================================================

LIBRARY_CPU_BUDGET_S = 3 * 3600      # the whole library, ngspice CPU
CORNER_CPU_BUDGET_S = 25 * 60        # one corner, about


def largest_spread(build: Path, corners: list[str], cells: list[str],
                   netlist_kind: str = "plain") -> dict:
    """quantity (delay or slew) -> (cell, corner, spread record) of the largest history-spread
    factor."""
    best = {}
    for corner in corners:
        for cell in cells:
            short = short_name(cell)
            ch = _load(RunFiles.of(build, corner, short, netlist_kind).summary, "the run summary")
            for sp in ch["spread"]:
                k = sp["quantity"]
                if k not in best or sp["factor"] > best[k][2]["factor"]:
                    best[k] = (short, corner, sp)
    return best


def wider_factor(spread_factor: float) -> float | None:
    """signoff's `wider` factor a quantity needs: the spread's factor rounded up to WIDER_STEP,
    None within the bound."""
    if spread_factor <= 1.0:
        return None
    return round(math.ceil(round(spread_factor / WIDER_STEP, 9)) * WIDER_STEP, 2)


def spread_lines(build: Path, corners: list[str], cells: list[str],
                 netlist_kind: str = "plain") -> list[str]:
    """Per corner and quantity (delay or slew), the largest history spread over the cells and
    the wider factor it needs."""
    lines = ["The history spread of delay and of slew at each corner is the largest over the "
             "cells of the worst history against the settled start that signoff re-simulates, as a share of "
             f"the {BOUND} bound. A quantity past the bound needs signoff's `[models] wider`, "
             f"and one past {SIGNOFF_WIDER_MAX:g} of it a 'tool:' row with Orsac's own gate "
             "standing in.", "",
             "| corner | quantity | largest spread, of the bound | % | ps | at | wider needed |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        best = largest_spread(build, [corner], cells, netlist_kind)
        for k in ("delay", "slew"):
            if k not in best:
                raise OrsacError(f"report: no {k} spread at {corner}")
            short, _, sp = best[k]
            need = wider_factor(sp["factor"])
            need_text = ("none" if need is None else
                         f"{need:.2f}" if need <= SIGNOFF_WIDER_MAX else f"tool: {need:.2f}")
            lines.append(f"| {corner} | {k} | {sp['factor']:.2f} | {sp['spread_pct']:.2f} | "
                         f"{sp['spread_ps']:.2f} | {short} {sp['table']} | {need_text} |")
    return lines


def cpu_lines(build: Path, corners: list[str], cells: list[str],
              netlist_kind: str = "plain") -> list[str]:
    """ngspice CPU per corner and for the whole library against the budgets, the interval
    checks of characterisation apart."""
    lines = ["The ngspice CPU of each corner is counted from the run summaries, decks taken "
             "from the cache counting none. The interval checks (the midpoints of intervals "
             "with one neighbour) are part of characterisation and are also given apart. The "
             f"budgets are about {CORNER_CPU_BUDGET_S // 60} CPU-minutes a corner and "
             f"{LIBRARY_CPU_BUDGET_S // 3600} CPU-hours for the library.", "",
             "| corner | characterisation s | of which interval checks s | gate s | "
             "report decks s | total CPU-min | decks from the cache |",
             "|---|---|---|---|---|---|---|"]
    whole = 0.0
    for corner in corners:
        cpu = {"char": 0.0, "gate": 0.0, "ranked": 0.0}
        checks, cached = 0.0, 0
        for cell in cells:
            short = short_name(cell)
            files = RunFiles.of(build, corner, short, netlist_kind)
            for stage in cpu:
                where = f"{short} at {corner} ({stage})"
                summary = _load(files.stage_summary(stage), f"the {stage} summary")
                cpu[stage] += _field(summary, "cpu_s", where)
                cached += _field(summary, "cached_decks", where)
                if stage == "char":
                    checks += _field(summary, "check_cpu_s", where)
        total = sum(cpu.values())
        whole += total
        lines.append(f"| {corner} | {cpu['char']:.0f} | {checks:.0f} | {cpu['gate']:.0f} | "
                     f"{cpu['ranked']:.0f} | {total / 60:.1f} | {cached} |")
    lines += ["", f"The whole library took {whole / 3600:.2f} CPU-hours of ngspice against "
                  f"{LIBRARY_CPU_BUDGET_S // 3600}."]
    return lines


def histogram_lines(build: Path, corners: list[str], cells: list[str], png_dir: Path,
                    link_dir: Path, netlist_kind: str = "plain") -> list[str]:
    """Unseen-point error bins per timing table and corner, each corner's PNG written to png_dir
    and linked relative to link_dir (the report's folder)."""
    png_dir.mkdir(parents=True, exist_ok=True)
    lines = []
    for corner in corners:
        rows = corner_rows(build, corner, cells, netlist_kind)
        png = png_dir / f"errors_{corner}.png"
        write_png(corner, rows, png)
        lines += [f"### {corner}", ""] + markdown_lines(corner, rows)
        lines += ["", f"![errors at {corner}]({os.path.relpath(png, link_dir)})", ""]
    return lines


def cell_lines(build: Path, so: dict, corners: list[str], cells: list[str],
               netlist_kind: str = "plain") -> list[str]:
    """One row a cell and corner: verdict, worst unseen-point error, spread, grid, CPU."""
    lines = ["Each cell at each corner is given below with its sign-off items, the timing table "
             f"nearest its bound at the unseen points (of the {BOUND} bound), the largest "
             "history spread of delay and slew (of the same bound), the `when` arcs, the grid "
             "points gained and the ngspice CPU of characterisation, gate and report deck.", "",
             "| cell | corner | sign-off items | unseen points: worst table | error % | ps | "
             "of the bound | spread delay | spread slew | when arcs | slews + loads gained | "
             "CPU s |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell in cells:
            short = short_name(cell)
            files = RunFiles.of(build, corner, short, netlist_kind)
            ch = _load(files.summary, "the run summary")
            gt = _load(files.verdict, "the gate verdict")
            rk = _load(files.ranking_summary, "the ranked summary")
            worst = max(_field(gt, "tables", f"{short} at {corner} (gate)"),
                        key=lambda c: c["ratio"])
            spread = {k: max((sp["factor"] for sp in ch["spread"] if sp["quantity"] == k),
                             default=None) for k in ("delay", "slew")}
            if None in spread.values():
                raise OrsacError(f"report: {short} at {corner} has no spread of each class")
            verdict = _cell_verdict(so, cell, corner) if gt["passes"] else "left out"
            cpu = ch["cpu_s"] + gt["cpu_s"] + _field(rk, "cpu_s", f"{short} at {corner}")
            lines.append(f"| {short} | {corner} | {verdict} | {worst['table']} | "
                         f"{worst['worst_error_pct']:+.2f} | {worst['worst_error_ps']:+.2f} | "
                         f"{worst['ratio']:.2f} | {spread['delay']:.2f} | "
                         f"{spread['slew']:.2f} | {ch['when_arcs']} | "
                         f"{len(ch['added_slews'])} + {len(ch['added_loads'])} | {cpu:.0f} |")
    return lines


def render_library(config: Path, build: Path, png_dir: Path, link_dir: Path,
                   built_at: str | None = None, top: int = 2, against: Path | None = None) -> str:
    """The library report: per cell and corner in one table, the plain netlists against the
    extracted ones where against names the other configuration, then CPU, history spread per
    corner, error histograms and the top of each ranked worst-transition report."""
    _, cells, corners = config_sample(config)
    if against is not None and config_netlist_kind(against) == config_netlist_kind(config):
        raise OrsacError(f"report: {config} and {against} are both characterised from the "
                         f"{config_netlist_kind(config)} netlists; --against takes the "
                         f"configuration of the other netlist")
    lines, so, netlist_kind = head_lines(config, build, built_at)
    lines += ["", "## Cells and corners", ""] + cell_lines(build, so, corners, cells, netlist_kind)
    if against is not None:
        lines += ["", "## Plain against extracted netlists", ""] + netlist_lines(
            config, against, build)
    lines += ["", "## CPU", ""] + cpu_lines(build, corners, cells, netlist_kind)
    lines += ["", "## History spread of delay and slew", ""] + spread_lines(build, corners, cells,
                                                                            netlist_kind)
    lines += ["", "## Unseen-point errors per timing table", "",
              "The histograms hold every gated cell, those left out of a library included.", ""]
    lines += histogram_lines(build, corners, cells, png_dir, link_dir, netlist_kind)
    rankings = RunFiles.of(build, "CORNER", "CELL", netlist_kind).ranking.as_posix()
    lines += ["## Ranked worst transitions", "",
              f"The {top} transitions of each cell and corner whose worst-history transition "
              "delay departs most from the delay STA predicts, at the reference slew and load. "
              f"The full rankings are in {rankings}.", ""]
    for corner in corners:
        lines += [f"### {corner}", ""]
        for cell in cells:
            short = short_name(cell)
            files = RunFiles.of(build, corner, short, netlist_kind)
            ranked = _load(files.ranking_summary, "the ranked summary")
            point = (f"{_field(ranked, 'reference_slew_ns', short):.6g} ns, "
                     f"{_field(ranked, 'reference_load_pf', short):.6g} pF")
            lines += [f"{short} at the reference point {point}:", ""] + top_table(
                files.ranking, top) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


# == Plain against extracted netlists =========================================================

# the library's corner that the kit also ships
SHIPPED_CORNER = "tt_025C_1v80"


def kit_median_lines(plain: tuple[str, dict, list[str]],
                     extracted: tuple[str, dict, list[str]]) -> list[str]:
    """The kit median of each netlist at each corner where both sign-off reports give one.
    plain, extracted: (name, sign-off report, corners) of each configuration."""
    medians = {netlist_kind: kit_medians(*run) for netlist_kind, run in (("plain", plain),
                                                                ("extracted", extracted))}
    corners = [c for c in extracted[2] if c in medians["plain"] and c in medians["extracted"]]
    if not corners:
        raise OrsacError(f"report: the sign-off reports of {plain[0]} and {extracted[0]} give a "
                         f"kit median at no common corner")
    lines = ["The kit median error of each netlist at each corner where both sign-off reports "
             "give one is set below against the bound of that netlist. A figure past its bound "
             "is marked.", "",
             "| corner | plain % | bound % | extracted % | bound % |", "|---|---|---|---|---|"]
    for corner in corners:
        p, e = medians["plain"][corner], medians["extracted"][corner]
        lines.append(f"| {corner} | {p:.2f}{past_mark(p, 'plain')} | "
                     f"{KIT_MEDIAN_BOUND_PLAIN_PCT} | {e:.2f}{past_mark(e, 'extracted')} | "
                     f"{KIT_MEDIAN_BOUND_EXTRACTED_PCT} |")
    return lines


def median_change(plain_lib: Path, extracted_lib: Path, cell: str) -> dict:
    """table kind -> (change of its median in %, entries) from the plain to the extracted
    netlist, over the arcs and index points both libraries hold, and the counts of arcs
    'in both' and 'in one only'."""

    tables = {"plain":     liberty_tables(plain_lib, cell),
              "extracted": liberty_tables(extracted_lib, cell)}
    arcs = {n: {k[1:5] for k in t if k[0] == cell and k[5] in TIMING_TABLES}
            for n, t in tables.items()}
    both = sorted(arcs["plain"] & arcs["extracted"])
    out = {"in both": len(both), "in one only": len(arcs["plain"] ^ arcs["extracted"])}

    for kind in TIMING_TABLES:
        values = {n: [] for n in tables}
        for arc in both:
            key = (cell,) + arc
            if not all(key + (kind,) in t for t in tables.values()):
                continue
            index = {}
            for n, t in tables.items():
                for k in ("index_1", "index_2"):
                    if key + (f"{kind}.{k}",) not in t:
                        raise OrsacError(f"report: the {n} {kind} of {cell} {arc[1]}->{arc[0]} "
                                         f"has no {k}")
                index[n] = [t[key + (f"{kind}.{k}",)].tolist() for k in ("index_1", "index_2")]
            common = [sorted(set(p) & set(e)) for p, e in zip(index["plain"], index["extracted"])]
            for n, t in tables.items():
                rows, cols = ([axis.index(x) for x in points]
                              for axis, points in zip(index[n], common))
                values[n] += t[key + (kind,)][np.ix_(rows, cols)].ravel().tolist()
        if not values["plain"]:
            raise OrsacError(f"report: {cell} has no {kind} entry that its plain and extracted "
                             f"libraries both hold")
        plain, extracted = (float(np.median(values[n])) for n in ("plain", "extracted"))
        if plain == 0:
            raise OrsacError(f"report: the plain median of {cell} {kind} is zero, no change "
                             f"in % of it")
        out[kind] = (100 * (extracted - plain) / plain, len(values["plain"]))
    return out


def netlist_lines(config: Path, against: Path, build: Path) -> list[str]:
    """The kit medians of both netlists, and per cell at the shipped corner the change of each
    timing table kind's median from the plain to the extracted netlist."""
    runs = {}
    for path in (config, against):
        name, so, cells, corners, netlist_kind = _signoff(path)
        runs[netlist_kind] = (name, so, cells, corners)
    for netlist_kind, (name, _, _, corners) in runs.items():
        if SHIPPED_CORNER not in corners:
            raise OrsacError(f"report: {name} has no corner {SHIPPED_CORNER}, where the plain "
                             f"and extracted tables are compared")
    lines = kit_median_lines(*((runs[n][0], runs[n][1], runs[n][3])
                               for n in ("plain", "extracted")))
    cells = list(dict.fromkeys(runs["extracted"][2] + runs["plain"][2]))
    libs = {n: RunFiles.of(build, SHIPPED_CORNER, "CELL", n).liberty.as_posix() for n in runs}
    lines += ["", f"The change of each timing table's median from the plain to the extracted "
              f"netlist at {SHIPPED_CORNER} is given below per cell, in % of the plain median. "
              f"Each median is taken over the entries of the cell's written Liberty "
              f"({libs['plain']} and {libs['extracted']}) at the arcs that both libraries hold "
              f"(the same pin, related_pin, timing_sense and when) and at the index points that "
              f"both tables hold. The grids start from the same shipped grid and may have gained "
              f"different points.", "",
              "| cell | " + " | ".join(f"{k} % (entries)" for k in TIMING_TABLES)
              + " | arcs in both | arcs in one only |",
              "|---|" + "---:|" * (len(TIMING_TABLES) + 2)]
    for cell in cells:
        short = short_name(cell)
        change = median_change(*(RunFiles.of(build, SHIPPED_CORNER, short, n).require(
            "liberty").liberty for n in ("plain", "extracted")), cell)
        lines.append(f"| {short} | " + " | ".join(f"{change[k][0]:+.2f} ({change[k][1]})"
                                                 for k in TIMING_TABLES)
                     + f" | {change['in both']} | {change['in one only']} |")
    return lines


# columns of the measured rows that settled_share reads
ROW_COLUMNS = ("pin", "output", "changes", "in_rise", "out_rise", "prev", "cur", "hist", "slew",
               "load", "delay")


def settled_share(rows_path: Path, cell_name: str):
    """(entries, entries whose worst is the settled start, largest excess ps, %)."""
    d = read_pickle_rows(rows_path, "the measured rows", ROW_COLUMNS)
    d = d[(d["pin"] != "") & d["changes"]].copy()
    d["settled"] = d["hist"] == d["prev"]
    keys = ["pin", "output", "in_rise", "out_rise", "cur", "slew", "load"]
    s = d[d["settled"]].groupby(keys)["delay"].max()
    t = d[~d["settled"]].groupby(keys)["delay"].max()
    both = pd.concat({"s": s, "t": t}, axis=1).dropna()
    if both.empty:
        raise OrsacError(f"report: {rows_path} holds no settled start beside a tour history")
    excess = both["s"] - both["t"]
    k = int((excess > 0).sum())
    i = excess.idxmax()
    return len(both), k, float(max(excess.max(), 0) * 1e12), float(
        max(excess[i] / both.loc[i, "t"], 0) * 100)


def write_report(out: Path, configs, build: Path, png_dir=None, built_at=None, stages=None,
                 durations=None, cost=None, against=None) -> None:
    """The library report of one configuration (with png_dir), set against the configuration
    of the other netlist where against names it, or the CI report of each."""
    out = Path(out)
    configs = [Path(c) for c in configs]
    build = Path(build)
    writable(out.parent, "the report's folder")
    if png_dir:
        writable(png_dir, "the figures' folder")
        if len(configs) != 1:
            raise OrsacError("report: the library report (--png-dir) takes one --config")
        if stages is not None or durations is not None:
            raise OrsacError("report: --stages and --durations belong to the CI report, not "
                             "the library report (--png-dir)")
        text = render_library(configs[0], build, Path(png_dir), out.parent, built_at,
                              against=None if against is None else Path(against))
    elif against is not None:
        raise OrsacError("report: --against belongs to the library report (--png-dir), not "
                         "the CI report")
    else:
        stages, durations = (None if f is None else Path(f) for f in (stages, durations))
        text = render_ci(configs, build, built_at, stages, durations)
    if cost:
        cost = Path(cost)
        if not cost.is_file():
            raise OrsacError(f"report: the layout cost section {cost} is missing; run make cost")
        text += "\n" + read_text(cost, "the layout cost section")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


# == Wider factors ============================================================================

# how far signoff's `[models] wider` factor rounds the measured spread up
WIDER_STEP = 0.05
SIGNOFF_WIDER_MAX = 2.0


def needed_wider(config: Path, build: Path) -> dict:
    """The factor delay and slew each need: the largest history-spread factor
    over the configuration's cells and corners, as measured in this build from the
    configuration's netlist."""
    _, cells, corners = config_sample(config)
    best = largest_spread(build, corners, cells, config_netlist_kind(config))
    missing = [k for k in ("delay", "slew") if k not in best]
    if missing:
        raise OrsacError(f"{config}: no {' or '.join(missing)} history spread in the run "
                         f"summaries of {build}; run orsac char again")
    return {k: (best[k][2]["factor"], f"{best[k][0]} {best[k][1]} {best[k][2]['table']}")
            for k in ("delay", "slew")}


def check_wider(config: Path, build: Path, need: dict | None = None) -> list[str]:
    """Each class whose spread passes the bound has a wider factor covering it, each wider
    factor stands on a measured spread above the bound, and none passes signoff's 2.
    need: what needed_wider gave, where the caller has it already."""
    cfg, _, _ = config_sample(config)
    wider = cfg.get("models", {}).get("wider", {})
    problems = []
    for kind, (factor, where) in (need or needed_wider(config, build)).items():
        have = wider.get(kind, {}).get("factor")
        if factor > SIGNOFF_WIDER_MAX:
            problems.append(f"{kind}: the history spread needs {factor:.2f} of the bound ({where}), "
                            f"past signoff's {SIGNOFF_WIDER_MAX}: a 'tool:' row and the own gate")
        elif factor > 1.0 and (have is None or have < factor):
            problems.append(f"{kind}: the history spread needs a wider factor of {factor:.2f} "
                            f"({where}); {config} sets {have}")
        elif factor <= 1.0 and have is not None:
            problems.append(f"{kind}: {config} sets wider {have} but the measured spread needs "
                            f"only {factor:.2f}")
        elif have is not None and have > factor + WIDER_STEP + 1e-9:
            problems.append(f"{kind}: {config} sets wider {have}, more than the measured "
                            f"{factor:.2f} rounded up")
    return problems


# == Deck layout cost =========================================================================

def windows_a_load(kit, cell: str, source_corner: str) -> int:
    """The whole history tour and every settled start: the windows each grid point runs."""
    n = len(load_cell(kit, source_corner, cell).inputs)
    return len(history_tour(n)) - 1 + len(list(single_input_transitions(n)))


def cost_section(runs: list[tuple[str, Path]], corner: str, cells: list[str], command: str,
                 commit: str) -> str:
    """ngspice CPU a cell-corner and a copy-window of each run, as a ratio to the first."""
    if len(runs) < 2:
        raise OrsacError("cost: at least two runs are needed for a ratio")
    kit = Kit()
    lines = ["## Deck layout cost", "",
             f"The runs below characterised each cell at {corner} side by side on one machine, "
             f"each from an empty cache, by `{command}` at commit {commit}. "
             "CPU is ngspice's own, auxiliary deck included; the ratio is to the first run "
             "of the same cell.", "",
             "| cell | run | layout | options | processes | CPU s | copy-windows | "
             "ms a copy-window | ratio |", "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        short = short_name(cell)
        first, windows = None, None
        for label, folder in runs:
            ch = _load(RunFiles.of(folder, corner, short).summary, f"the {label} run summary")
            if first is None:
                first = ch["cpu_s"]
                windows = windows_a_load(kit, short, ch["source_corner"])
            cw = len(ch["slews"]) * len(ch["loads"]) * windows
            lines.append(f"| {short} | {label} | {ch.get('layout', 'not recorded')} | "
                         f"{ch.get('options', 'not recorded')} | {ch['processes']} | "
                         f"{ch['cpu_s']:.0f} | {cw} | {1000 * ch['cpu_s'] / cw:.1f} | "
                         f"{ch['cpu_s'] / first:.2f} |")
    return "\n".join(lines) + "\n"


# == Deep tour ================================================================================

def write_deep_report(out: Path, build: Path, corner: str, cells, netlist_kind: str, replay: Path,
                      command: str) -> None:
    """reports/deep_tour.md from the deep verdicts and the second simulation's result."""
    result = read_json(replay, "the replay result", again="; run make deep-replay again")
    text = render_deep_report(build, corner, cells, netlist_kind, result, command,
                              provenance.commit_text())
    writable(out.parent, "the report's folder")
    out.write_text(text)
