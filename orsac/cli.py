# ---------------------------------------------------------------------------------------------
# cli.py    the orsac command and its subcommands
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import OrsacError


def _setup(args, corner_name, cell_name, layout=None):
    from .cells import load_cell
    from .char import LAYOUT, make_setup
    from .corners import get_corner, load_corners
    from .kit import Kit
    from .ngspice import Cache
    kit = Kit()
    corner = get_corner(load_corners(args.corners, kit), corner_name)
    cell = load_cell(kit, corner.source_corner, cell_name)
    s = make_setup(kit, corner, cell, Path(args.build), Cache(cache_folder(args)),
                   layout=layout or LAYOUT)
    return kit, corner, s


def units(args) -> list[tuple[str, str]]:
    """(corner, cell) of every cell-corner the command runs: each cell at each corner given,
    or the cells and corners of each sign-off configuration given."""
    from .report import config_sample
    pairs = []
    if args.config:
        if args.corner or args.cell:
            raise OrsacError("give either --config or --corner and --cell, not both")
        for config in args.config:
            _, cells, corners = config_sample(Path(config))
            pairs += [(corner, cell) for corner in corners for cell in cells]
    else:
        if not args.corner or not args.cell:
            raise OrsacError("give --corner and --cell, or --config")
        pairs = [(corner, cell) for corner in args.corner for cell in args.cell]
    return list(dict.fromkeys(pairs))


def run_units(pairs, work, cores) -> list:
    """work(corner, cell) of every cell-corner at once, their decks sharing cores."""
    from .char import together
    return together(pairs, lambda pair: work(*pair), cores,
                    lambda pair: f"{pair[1]} at {pair[0]}")


def make_cores(args):
    from .char import Cores, default_jobs
    return Cores(default_jobs() if args.jobs == 0 else args.jobs)


def cache_folder(args) -> Path:
    """--cache, or the cache inside the build folder."""
    return Path(args.cache) if args.cache else Path(args.build) / "cache"


def _paths(build: Path, corner: str, short: str) -> dict:
    return dict(lib=build / "lib" / corner / f"{short}.lib",
                rows=build / "char" / corner / f"{short}.pkl",
                summary=build / "char" / corner / f"{short}.json",
                gate=build / "gate" / corner / f"{short}.json",
                gate_rows=build / "gate" / corner / f"{short}.csv",
                merged=build / "lib" / f"orsac_hd__{corner}.lib")


def write_char(kit, corner, s, r, build: Path, wall_s: float) -> None:
    """The cell's Liberty, its measured rows and its run summary."""
    from .liberty import write_cell_library
    p = _paths(build, corner.name, s.cell.short)
    header = kit.library_header(corner.name, corner.process, corner.vdd, corner.temp,
                                corner.source_corner, corner.comment_lines())
    p["lib"].parent.mkdir(parents=True, exist_ok=True)
    write_cell_library(header, [r.model], p["lib"])
    p["rows"].parent.mkdir(parents=True, exist_ok=True)
    r.rows.to_pickle(p["rows"])
    summary = dict(cell=s.cell.name, corner=corner.name, cpu_s=round(r.tally.cpu_s, 1),
                   measure_s=round(r.tally.measure_s, 1), processes=r.tally.runs, cached_decks=r.tally.cached, wall_s=round(wall_s, 1),
                   when_arcs=r.when_arcs, hazards=int(r.rows["hazard"].sum()),
                   glitches=int(r.rows["glitch"].sum()), slews=s.slews, loads=s.loads,
                   slowest_ns=r.aux.pilot["slowest"] * 1e9,
                   spread=r.spread.to_dict("records"), netlist=s.netlist,
                   added_slews=r.added_slews, added_loads=r.added_loads,
                   source_corner=corner.source_corner, layout=s.layout, options=s.options,
                   temp=corner.temp, temperature_note="; ".join(corner.comment_lines()))
    p["summary"].write_text(json.dumps(summary, indent=1))
    s.say(f"characterisation done: {r.tally.text()}, {r.when_arcs} when arcs, "
          f"{wall_s:.0f} s -> {p['lib']}")


def cmd_char(args) -> int:
    from .char import characterise, claim
    build = Path(args.build)
    cores = make_cores(args)

    def one(corner_name, cell_name):
        t0 = time.monotonic()
        kit, corner, s = _setup(args, corner_name, cell_name, args.layout)
        with claim(s):
            s.say(f"characterisation started: {cores.count} decks at once over every "
                  f"cell-corner of the run, build folder {build}, cache {s.cache.folder}")
            r = characterise(s, cores)
            write_char(kit, corner, s, r, build, time.monotonic() - t0)

    run_units(units(args), one, cores)
    return 0


def gate_cell(args, corner_name: str, name: str, build: Path, cores) -> bool:
    """The unseen-points gate of one cell at one corner; its rows and verdict are written."""
    import pandas as pd
    from .char import claim, run_aux
    from .gate import run_gate
    kit, corner, s = _setup(args, corner_name, name)
    p = _paths(build, corner.name, s.cell.short)
    with claim(s):
        if not p["lib"].is_file():
            raise OrsacError(f"{s.cell.name} at {corner.name}: no written library {p['lib']}")
        if not p["summary"].is_file():
            raise OrsacError(f"{s.cell.name} at {corner.name}: no run summary {p['summary']}")
        done = json.loads(p["summary"].read_text())
        aux = run_aux(s, cores)     # on the kit's grid, as the characterisation ran it
        s.slews, s.loads = done["slews"], done["loads"]  # the grid the tables were made on
        grows, summ, tally = run_gate(s, aux, p["lib"], cores)
        tally = tally + aux.tally
        ok = bool(summ["passes"].all())
        p["gate"].parent.mkdir(parents=True, exist_ok=True)
        pd.DataFrame([r.__dict__ | dict(error_ns=r.error_ns, allowed_ns=r.allowed_ns,
                                        passes=r.passes) for r in grows]).to_csv(
            p["gate_rows"], index=False)
        p["gate"].write_text(json.dumps(dict(cell=s.cell.name, corner=corner.name,
                                             passes=ok, cpu_s=round(tally.cpu_s, 1),
                                             measure_s=round(tally.measure_s, 1),
                                             processes=tally.runs,
                                             cached_decks=tally.cached,
                                             classes=summ.to_dict("records")), indent=1))
    s.say(f"unseen-points gate {'PASS' if ok else 'MISS'}: {tally.text()}")
    print(summ.to_string(index=False), file=sys.stderr)
    return ok


def cmd_gate(args) -> int:
    build = Path(args.build)
    cores = make_cores(args)
    pairs = units(args)
    passed = run_units(pairs, lambda corner, cell: gate_cell(args, corner, cell, build, cores),
                       cores)
    failed = [f"{cell} at {corner}" for (corner, cell), ok in zip(pairs, passed) if not ok]
    if failed:
        print(f"orsac gate: unseen points missed by {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def gate_verdicts(build: Path, corner: str, cells) -> tuple[list, list]:
    """(passed, missed) as (short name, paths, verdict) from the written gate verdicts."""
    keep, left = [], []
    for name in cells:
        short = name.split("__")[-1]
        p = _paths(build, corner, short)
        if not p["gate"].is_file():
            raise OrsacError(f"{short} at {corner}: no gate verdict {p['gate']}; run orsac gate")
        verdict = json.loads(p["gate"].read_text())
        (keep if verdict["passes"] else left).append((short, p, verdict))
    return keep, left


def worst_class(verdict: dict) -> dict:
    """The arc class of a gate verdict that comes nearest its bound, or passes it furthest."""
    return max(verdict["classes"], key=lambda c: c["ratio"])


def merge_corner(build: Path, corners_file: str, corner_name: str, cells,
                 out: Path | None = None) -> Path | None:
    """Merge the cells that passed the gate at one corner into out (default the corner's
    library in build); None when none passed."""
    from .char import counted
    from .corners import get_corner, load_corners
    from .kit import Kit
    from .liberty import merge_libraries
    kit = Kit()
    corner = get_corner(load_corners(corners_file, kit), corner_name)
    header = kit.library_header(corner.name, corner.process, corner.vdd, corner.temp,
                                corner.source_corner, corner.comment_lines())
    print(f"orsac merge: {corner.name}: the gate verdicts of {counted(len(cells), 'cell')}",
          file=sys.stderr)
    keep, left = gate_verdicts(build, corner.name, cells)
    for short, p, v in left:
        worst = worst_class(v)
        print(f"orsac merge: {short} left out of {corner.name}: unseen-point error "
              f"{worst['worst_error_pct']:.1f} % ({worst['worst_error_ps']:.1f} ps) in "
              f"{worst['table']}", file=sys.stderr)
    out = out or _paths(build, corner.name, "x")["merged"]
    if not keep:
        out.unlink(missing_ok=True)
        return None
    merge_libraries(header, [p["lib"] for _, p, _ in keep], out)
    print(f"orsac merge: {counted(len(keep), 'cell')} -> {out}", file=sys.stderr)
    return out


def config_libraries(config: Path, cfg: dict) -> dict[str, Path]:
    """corner -> the one library file a sign-off configuration (cfg, as read) names for it."""
    out = {}
    for entry in cfg.get("corner", []):
        libs = entry.get("lib", [])
        if len(libs) != 1 or any(ch in libs[0] for ch in "*?["):
            raise OrsacError(f"{config}: corner {entry.get('name')} must name one library file "
                             f"to merge into, not {libs}")
        out[entry["name"]] = Path(libs[0])
    return out


def cmd_merge(args) -> int:
    from .report import config_sample
    if args.config:
        if args.corner or args.cell or args.out:
            raise OrsacError("give either --config or --corner, --cell and --out, not both")
        merges = []
        for config in args.config:
            cfg, cells, corners = config_sample(Path(config))
            libs = config_libraries(Path(config), cfg)
            for corner in corners:
                if corner not in libs:
                    raise OrsacError(f"{config} names no library for corner {corner}")
                merges.append((corner, cells, libs[corner]))
    elif len(args.corner or []) == 1 and args.cell:
        merges = [(args.corner[0], args.cell, Path(args.out) if args.out else None)]
    else:
        raise OrsacError("give one --corner and its --cell, or --config")
    build = Path(args.build).resolve()
    for corner, cells, out in merges:
        if out is not None and args.config and not out.resolve().is_relative_to(build):
            raise OrsacError(f"the configuration's library {out} for {corner} lies outside the "
                             f"build folder {args.build}")
        if merge_corner(Path(args.build), args.corners, corner, cells, out) is None:
            raise OrsacError(f"no cell passed the gate at {corner}: nothing to merge")
    return 0


def cmd_faultcheck(args) -> int:
    from .faultdeck import main as fault_main
    return fault_main(args)


def cmd_wider(args) -> int:
    from .report import check_wider, needed_wider
    need = needed_wider(Path(args.config), Path(args.build))
    for kind, (f, where) in need.items():
        print(f"orsac wider: {kind}: history spread {f:.2f} of the bound ({where})",
              file=sys.stderr)
    problems = check_wider(Path(args.config), Path(args.build), need)
    for p in problems:
        print(f"orsac wider: {p}", file=sys.stderr)
    return 1 if problems else 0


def cmd_cost(args) -> int:
    from .report import cost_section
    runs = []
    for spec in args.run:
        label, sep, folder = spec.partition("=")
        if not sep or not label or not folder:
            raise OrsacError(f"cost: --run takes LABEL=FOLDER, not {spec!r}")
        runs.append((label, Path(folder)))
    text = cost_section(runs, args.corner, args.cell, args.command, args.commit)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, file=sys.stderr)
    return 0


def cmd_checklib(args) -> int:
    from .library import main as library_main
    return library_main(args)


def cmd_histogram(args) -> int:
    from .histogram import main as histogram_main
    return histogram_main(args)


def cmd_report(args) -> int:
    from .report import main as report_main
    return report_main(args)


def cmd_ranked(args) -> int:
    from .ranked import main as ranked_main
    return ranked_main(args)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="orsac")
    sub = ap.add_subparsers(dest="cmd", required=True)

    def common(p, cells=True, units=False):
        p.add_argument("--corners", default="corners.toml",
                       help="the operating points file (default corners.toml)")
        if units:
            p.add_argument("--corner", action="append", default=[],
                           help="a corner's name in that file; give it once a corner")
            p.add_argument("--cell", action="append", default=[],
                           help="a cell, short (fa_1) or whole (sky130_fd_sc_hd__fa_1); each "
                                "runs at each corner given; give it once a cell")
            p.add_argument("--config", action="append", default=[],
                           help="a sign-off configuration: its cells at its corners, in place "
                                "of --corner and --cell; give it once a configuration")
        else:
            p.add_argument("--corner", required=True, help="a corner's name in that file")
        if cells and not units:
            p.add_argument("--cell", action="append", required=True,
                           help="a cell, short (fa_1) or whole (sky130_fd_sc_hd__fa_1); "
                                "give it once a cell")
        p.add_argument("--build", default="build",
                       help="the folder for run folders, tables, Liberty and the cache "
                            "(default build)")
        p.add_argument("--cache", default=None,
                       help="the result cache (default BUILD/cache)")
        p.add_argument("--jobs", type=int, default=0,
                       help="ngspice runs at once over every cell-corner of the command, one "
                            "thread each (default: every core this process may use)")

    cp = sub.add_parser("char", help="characterise cells at corners",
                        description="Characterise each cell at each corner: the auxiliary "
                                    "deck, the arc decks, any grid points gained, then one "
                                    "Liberty file a cell (BUILD/lib/CORNER/CELL.lib) and a run "
                                    "summary (BUILD/char/CORNER/CELL.json). The decks of every "
                                    "cell-corner share the cores, the largest first. Progress "
                                    "goes to stderr.")
    common(cp, units=True)
    cp.add_argument("--layout", choices=("alter", "copies"), default=None,
                    help="cell copies a transient analysis: one, its load altered (alter, the "
                         "default), or every load of a slew row (copies)")
    common(sub.add_parser("gate", help="the unseen-points gate",
                          description="Simulate fixed off-grid points afresh and compare them "
                                      "with the written Liberty as OpenSTA interpolates it; "
                                      "a miss exits 1."), units=True)
    mp = sub.add_parser("merge", help="merge a corner's passing cells into one library",
                        description="Merge the cells that passed the gate at one corner into "
                                    "BUILD/lib/orsac_hd__CORNER.lib, or into --out; or those of "
                                    "each corner of a configuration into the library it names.")
    common(mp, units=True)
    mp.add_argument("--out", default=None, help="the merged library (default "
                                                "BUILD/lib/orsac_hd__CORNER.lib)")
    fp = sub.add_parser("faultcheck", help="the small fixed fault deck (fa_1 at tt_025C_1v80)")
    fp.add_argument("--build", default="build/faultdeck", help="emptied first, always")
    wp = sub.add_parser("wider", help="the history spread against the configuration's wider factors")
    wp.add_argument("--config", required=True, help="a sign-off configuration")
    wp.add_argument("--build", default="build")
    rp = sub.add_parser("report", help="write reports/NAME.md from a finished run",
                        description="Without --png-dir, the CI report over every "
                                    "configuration given. With --png-dir, the library report "
                                    "of one configuration.")
    rp.add_argument("--config", action="append", required=True,
                    help="a sign-off configuration, once each (the library report takes one)")
    rp.add_argument("--build", default="build")
    rp.add_argument("--out", required=True, help="the report file to write")
    rp.add_argument("--cost", help="a deck layout cost section written by orsac cost")
    rp.add_argument("--png-dir", default=None,
                    help="the library report: CPU, spread per corner, error histograms (PNG "
                         "files written here) and the ranked worst transitions")
    rp.add_argument("--built-at", default=None,
                    help="the commit whose runs the build folder holds, where it is not HEAD")
    rp.add_argument("--stages", default=None,
                    help="the CI report: NAME<TAB>SECONDS<TAB>BUDGET_MINUTES a finished stage "
                         "(BUILD/stages.tsv)")
    rp.add_argument("--durations", default=None,
                    help="the CI report: pytest's slowest 15 durations section "
                         "(BUILD/unit-durations.txt)")
    lp = sub.add_parser("checklib", help="judge the gate verdicts of every cell and corner",
                        description="Read the gate verdicts of every cell at every corner "
                                    "given (each no older than its Liberty), merge each "
                                    "corner's passing cells, and fail unless each cell left "
                                    "out stands on the pending list by its own key.")
    lp.add_argument("--corners", default="corners.toml",
                    help="the operating points file (default corners.toml)")
    lp.add_argument("--corner", action="append", required=True, help="a corner, once each")
    lp.add_argument("--cell", action="append", required=True, help="a cell, once each")
    lp.add_argument("--build", default="build", help="the build folder (default build)")
    lp.add_argument("--pending", required=True, help="the pending list (signoff/pending)")
    lp.add_argument("--config", required=True,
                    help="the configuration's name in the pending keys (hd_adders)")
    kp = sub.add_parser("cost", help="CPU of characterisation runs side by side, as ratios")
    kp.add_argument("--corner", required=True)
    kp.add_argument("--cell", action="append", required=True)
    kp.add_argument("--run", action="append", required=True, help="LABEL=BUILD_FOLDER, first is the base")
    kp.add_argument("--command", required=True, help="the command that made the runs")
    kp.add_argument("--commit", required=True, help="the commit the runs were made from")
    kp.add_argument("--out", required=True)
    hp = sub.add_parser("histogram", help="unseen-point error histograms per arc class",
                        description="Count the gate's errors (BUILD/gate/CORNER/CELL.csv) in "
                                    "bins per arc class and write DIR/errors_CORNER.md and "
                                    "DIR/errors_CORNER.png for each corner.")
    hp.add_argument("--corner", action="append", required=True, help="a corner, once each")
    hp.add_argument("--cell", action="append", required=True, help="a cell, once each")
    hp.add_argument("--build", default="build", help="the build folder (default build)")
    hp.add_argument("--out-dir", required=True, help="the folder for the tables and figures")
    common(sub.add_parser("ranked", help="ranked worst-transition report decks",
                          description="Walk every transition after every history at the "
                                      "reference slew and load of the written tables, and rank "
                                      "the transitions by how far their worst delay departs "
                                      "from the delay STA predicts (BUILD/ranked/CORNER/CELL.csv "
                                      "and .json). Progress goes to stderr."))
    args = ap.parse_args(argv)
    try:
        return {"char": cmd_char, "gate": cmd_gate, "merge": cmd_merge,
                "faultcheck": cmd_faultcheck, "wider": cmd_wider, "report": cmd_report,
                "cost": cmd_cost, "checklib": cmd_checklib,
                "histogram": cmd_histogram, "ranked": cmd_ranked}[args.cmd](args)
    except OrsacError as e:
        print(f"orsac: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
