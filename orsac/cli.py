# ---------------------------------------------------------------------------------------------
# cli.py    the orsac command and its subcommands
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys
import traceback
from pathlib import Path

from . import OrsacError
from .build import NETLISTS, build_folder, cell_label, writable
from .char import char_cell, check_units
from .deep import deep_cells
from .extract import config_netlist_kind
from .faultdeck import fault_deck
from .gate import gate_cell, point_gate
from .histogram import write_histograms
from .library import check_library, config_merges, config_sample, merge_corner, pending_config
from .ngspice import StopSignal, runs_end_with_orsac
from .ranked import rank_cells
from .report import check_wider, cost_section, needed_wider, write_deep_report, write_report
from .runs import Cores, default_jobs, together

DEFAULT_NETLIST = "extracted"


# == Cell-corners of a command ================================================================

def units(args) -> list[tuple[str, str, str]]:
    """(corner, cell, netlist kind) of every cell-corner the command runs: each cell at each corner
    given, from the netlist given (extracted by default), or the cells and corners of each
    sign-off configuration given, from the netlist its limits name."""
    units = []
    if args.config:
        if args.corner or args.cell:
            raise OrsacError("give either --config or --corner and --cell, not both")
        for config in args.config:
            _, cells, corners = config_sample(Path(config))
            netlist_kind = config_netlist_kind(Path(config))
            if args.netlist_kind and args.netlist_kind != netlist_kind:
                raise OrsacError(f"{config} is characterised from the {netlist_kind} netlists, "
                                 f"not from the {args.netlist_kind} ones that --netlist gives")
            units += [(corner, cell, netlist_kind) for corner in corners for cell in cells]
    else:
        if not args.corner or not args.cell:
            raise OrsacError("give --corner and --cell, or --config")
        netlist_kind = args.netlist_kind or DEFAULT_NETLIST
        units = [(corner, cell, netlist_kind) for corner in args.corner for cell in args.cell]
    return list(dict.fromkeys(units))


def checked_units(args, writes=()) -> list[tuple[str, str, str]]:
    """The units of the command, each corner in the corners file and each cell in the kit, and
    the folders that every unit writes (RunFiles names), each tried before any unit runs."""
    todo = units(args)
    check_units(args.corners, todo, build_folder(args.build), args.cache, writes)
    return todo


def run_units(units, work, cores) -> list:
    """work(corner, cell, netlist kind) of every cell-corner at once, their decks sharing cores."""
    return together(units, lambda unit: work(*unit), cores, unit_name)


def unit_name(unit) -> str:
    corner, cell, netlist_kind = unit
    return f"{cell_label(cell, netlist_kind)} at {corner}"


def make_cores(jobs: int):
    return Cores(default_jobs() if jobs == 0 else jobs)


# == Commands =================================================================================

def cmd_char(args) -> int:
    build = build_folder(args.build)
    todo = checked_units(args, ("liberty", "rows", "summary"))
    cores = make_cores(args.jobs)
    run_units(todo,
              lambda corner, cell, kind: char_cell(args.corners, corner, cell, build,
                                                   args.cache, args.layout, cores, kind,
                                                   args.config),
              cores)
    return 0


def cmd_gate(args) -> int:
    build = build_folder(args.build)
    todo = checked_units(args, ("verdict", "gate_rows"))
    cores = make_cores(args.jobs)
    passed = run_units(todo,
                       lambda corner, cell, kind: gate_cell(args.corners, corner, cell, build,
                                                            args.cache, cores, kind),
                       cores)
    failed = [unit_name(unit) for unit, ok in zip(todo, passed) if not ok]
    if failed:
        print(f"orsac gate: unseen points missed by {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def cmd_merge(args) -> int:
    build = build_folder(args.build)
    if args.config:
        if args.corner or args.cell or args.out or args.netlist_kind:
            raise OrsacError("give either --config or --corner, --cell, --netlist and --out, "
                             "not both")
        merges = config_merges(args.config, build)
    elif len(args.corner) == 1 and args.cell:
        merges = [(args.corner[0], args.cell, Path(args.out) if args.out else None,
                   args.netlist_kind or DEFAULT_NETLIST)]
    else:
        raise OrsacError("give one --corner and its --cell, or --config")
    for corner, cells, out, netlist_kind in merges:
        if merge_corner(build, args.corners, corner, cells, out, netlist_kind) is None:
            raise OrsacError(f"no cell passed the gate at {corner}: nothing to merge")
    return 0


def cmd_faultcheck(args) -> int:
    return fault_deck(build_folder(args.build))


def cmd_wider(args) -> int:
    build = build_folder(args.build)
    kind = config_netlist_kind(Path(args.config))
    print(f"orsac wider: {args.config}: the runs from the {kind} netlists in {build}",
          file=sys.stderr)
    need = needed_wider(Path(args.config), build)
    for kind, (factor, where) in need.items():
        print(f"orsac wider: {kind}: history spread {factor:.2f} of the bound ({where})",
              file=sys.stderr)
    problems = check_wider(Path(args.config), build, need)
    for problem in problems:
        print(f"orsac wider: {problem}", file=sys.stderr)
    return 1 if problems else 0


def cmd_cost(args) -> int:
    runs = []
    for spec in args.run:
        label, sep, folder = spec.partition("=")
        if not sep or not label or not folder:
            raise OrsacError(f"cost: --run takes LABEL=FOLDER, not {spec!r}")
        runs.append((label, build_folder(folder)))
    text = cost_section(runs, args.corner, args.cell, args.command, args.commit)
    out = Path(args.out)
    writable(out.parent, "the cost section's folder")
    out.write_text(text)
    print(text, file=sys.stderr)
    return 0


def cmd_checklib(args) -> int:
    name, netlist_kind = pending_config(Path(args.config), args.netlist_kind)
    lines, problems = check_library(build_folder(args.build), args.corners, args.corner,
                                    args.cell, args.pending, name, netlist_kind)
    for line in lines + problems:
        print(f"orsac checklib: {line}", file=sys.stderr)
    return 1 if problems else 0


def cmd_histogram(args) -> int:
    write_histograms(build_folder(args.build), args.corner, args.cell, Path(args.out_dir),
                     args.netlist_kind)
    return 0


def cmd_report(args) -> int:
    write_report(Path(args.out), args.config, build_folder(args.build), args.png_dir,
                 args.built_at, args.stages, args.durations, args.cost, args.against)
    return 0


def cmd_point(args) -> int:
    if len(args.corner) != 1 or len(args.cell) != 1:
        raise OrsacError("point: give one --corner and one --cell")
    rows = point_gate(args.corners, args.corner[0], args.cell[0], build_folder(args.build),
                      args.cache, args.slew, args.load, make_cores(args.jobs),
                      args.netlist_kind or DEFAULT_NETLIST)
    for r in sorted(rows, key=lambda r: -abs(r.error_ns) / r.allowed_ns):
        print(f"{r.related_pin}->{r.pin} {r.timing_sense} {r.when or 'default'} {r.table}: "
              f"Liberty {r.liberty_ns * 1000:.2f} ps, ngspice {r.ngspice_ns * 1000:.2f} ps, "
              f"{r.error_ns * 1000:+.2f} ps against {r.allowed_ns * 1000:.2f} ps allowed, "
              f"{'holds' if r.passes else 'MISS'}")
    return 0 if all(r.passes for r in rows) else 1


def cmd_ranked(args) -> int:
    build = build_folder(args.build)
    if len(args.corner) != 1:
        raise OrsacError("ranked: give one --corner")
    rank_cells(args.corners, args.corner[0], args.cell, build, args.cache,
               make_cores(args.jobs), args.netlist_kind or DEFAULT_NETLIST)
    return 0


def cmd_deep(args) -> int:
    if len(args.corner) != 1 or not args.cell:
        raise OrsacError("deep: give one --corner and its --cell")
    verdicts = deep_cells(args.corners, args.corner[0], args.cell, build_folder(args.build),
                          args.cache, make_cores(args.jobs),
                          args.netlist_kind or DEFAULT_NETLIST)
    missed = [f"{v['cell']} ({v['judgement']})" for v in verdicts if not v["passes"]]
    if missed:
        print(f"orsac deep: {', '.join(missed)} at {args.corner[0]}", file=sys.stderr)
        return 1
    return 0


def cmd_deepreport(args) -> int:
    if len(args.corner) != 1:
        raise OrsacError("deepreport: give one --corner")
    write_deep_report(Path(args.out), build_folder(args.build), args.corner[0], args.cell,
                      args.netlist_kind, Path(args.replay), args.command)
    return 0


# == Arguments ================================================================================

def whole_count(text: str) -> int:
    """A job count: a whole number, 0 for every core this process may use."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 0:
        raise argparse.ArgumentTypeError(f"{count} ngspice runs at once: give 1 or more, or 0 "
                                         f"for every core")
    return count


def positive_number(text: str) -> float:
    """A slew or load: a finite number above zero."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a finite number above zero")
    return value


def add_run_arguments(parser, several=True) -> None:
    """--corners, the cell-corners, --build, --cache and --jobs of a command that runs decks."""
    parser.add_argument("--corners", default="corners.toml",
                        help="the operating points file (default corners.toml)")
    parser.add_argument("--corner", action="append", default=[],
                        help="a corner's name in that file; give it once a corner")
    parser.add_argument("--cell", action="append", default=[],
                        help="a cell, short (fa_1) or whole (sky130_fd_sc_hd__fa_1); each runs "
                             "at each corner given; give it once a cell")
    if several:
        parser.add_argument("--config", action="append", default=[],
                            help="a sign-off configuration: its cells at its corners, in place "
                                 "of --corner and --cell; give it once a configuration")
    parser.add_argument("--build", default="build",
                        help="the folder for run folders, tables, Liberty and the cache "
                             "(default build)")
    parser.add_argument("--cache", default=None, help="the result cache (default BUILD/cache)")
    parser.add_argument("--jobs", type=whole_count, default=0,
                        help="ngspice runs at once over every cell-corner of the command, one "
                             "thread each (default 0, every core this process may use)")
    add_netlist_argument(parser, None)


def add_netlist_argument(parser, default=DEFAULT_NETLIST,
                         by_default=f"{DEFAULT_NETLIST}, unless a configuration names its own"
                         ) -> None:
    parser.add_argument("--netlist", dest="netlist_kind", choices=NETLISTS, default=default,
                        help="the runs from BUILD/extracted/CELL.spice, the capacitance-only "
                             "extraction of the kit's layout that orsac char has `signoff "
                             "extract` write where it is missing or its inputs changed "
                             "(extracted), or from the kit's SPICE (plain); by default "
                             f"{by_default}")


def add_finished_arguments(parser, netlist_kind=DEFAULT_NETLIST,
                           by_default=DEFAULT_NETLIST) -> None:
    """The cell-corners and build folder of a command that reads finished runs."""
    parser.add_argument("--corner", action="append", required=True, help="a corner, once each")
    parser.add_argument("--cell", action="append", required=True, help="a cell, once each")
    parser.add_argument("--build", default="build", help="the build folder (default build)")
    add_netlist_argument(parser, netlist_kind, by_default)


def make_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="orsac")
    commands = parser.add_subparsers(dest="cmd", required=True)

    # characterisation, gate and merge
    char_parser = commands.add_parser(
        "char", help="characterise cells at corners",
        description="Characterise each cell at each corner: the auxiliary deck, the arc decks, "
                    "any grid points gained, then one Liberty file a cell "
                    "(BUILD/lib_ext/CORNER/CELL.lib from the extracted netlist, BUILD/lib/CORNER/"
                    "CELL.lib from the plain one) and a run summary (BUILD/char_ext/CORNER/"
                    "CELL.json or BUILD/char/CORNER/CELL.json). The decks of every cell-corner "
                    "share the cores, the largest first. Progress goes to stderr.")
    add_run_arguments(char_parser)
    char_parser.add_argument("--layout", choices=("alter", "copies"), default=None,
                             help="cell copies a transient analysis: one, its load altered "
                                  "(alter, the default), or every load of a slew row (copies)")
    gate_parser = commands.add_parser(
        "gate", help="the unseen-points gate",
        description="Simulate fixed off-grid points afresh and compare them with the written "
                    "Liberty as OpenSTA interpolates it. A miss exits 1.")
    add_run_arguments(gate_parser)
    merge_parser = commands.add_parser(
        "merge", help="merge a corner's passing cells into one library",
        description="Merge the cells that passed the gate at one corner into "
                    "BUILD/lib_ext/orsac_hd_ext__CORNER.lib (extracted netlists) or "
                    "BUILD/lib/orsac_hd__CORNER.lib (plain), or into --out, or those of each "
                    "corner of a configuration into the library it names. A Liberty or run "
                    "summary newer than its gate verdict is refused.")
    add_run_arguments(merge_parser)
    merge_parser.add_argument("--out", default=None,
                              help="the merged library (default BUILD/lib_ext/orsac_hd_ext__"
                                   "CORNER.lib, or BUILD/lib/orsac_hd__CORNER.lib from the plain "
                                   "netlists)")
    ranked_parser = commands.add_parser(
        "ranked", help="ranked worst-transition report decks",
        description="Walk every input change after every history at the reference slew and "
                    "load of the written tables, and rank the changes by how far their worst "
                    "delay departs from the delay STA predicts (BUILD/ranked_ext/CORNER/"
                    "CELL.csv and .json, or BUILD/ranked/ from the plain netlists). Progress "
                    "goes to stderr.")
    add_run_arguments(ranked_parser, several=False)
    point_parser = commands.add_parser(
        "point", help="one off-grid point against the written Liberty",
        description="Read the cell's written Liberty, then simulate one (slew, load) point "
                    "afresh, worst over histories, and compare every timing table there. A miss "
                    "exits 1.")
    add_run_arguments(point_parser, several=False)
    point_parser.add_argument("--slew", type=positive_number, required=True,
                              help="input slew, ns")
    point_parser.add_argument("--load", type=positive_number, required=True,
                              help="output load, pF")
    deep_parser = commands.add_parser(
        "deep", help="the deep tour: states up to four back against the tables",
        description="At the reference slew and load, walk every four single-input steps (the "
                    "deep tour) and every five (one step deeper), the history tour the tables "
                    "take their worst over, and every three single-input steps from the DC "
                    "point at the second history (the state two back). Write the deep verdict "
                    "(BUILD/deep_ext/CORNER/CELL.json, or BUILD/deep/ from the plain netlists), "
                    "which the merge and checklib read: an "
                    "excess of the deep tours' worst over the tables' worst past 5 %% or 2 ps "
                    "leaves the cell out. Such an excess, or a worst that the deeper step moves "
                    "by 0.1 of that bound or more (a lower bound), exits 1. Progress goes to "
                    "stderr.")
    add_run_arguments(deep_parser, several=False)
    deepreport_parser = commands.add_parser(
        "deepreport", help="write the deep tour report from the deep verdicts",
        description="Write reports/deep_tour.md from the deep verdicts of the cells at one "
                    "corner and the second simulation of scripts/deep_replay.py.")
    deepreport_parser.add_argument("--corner", action="append", required=True,
                                   help="the deep corner")
    deepreport_parser.add_argument("--cell", action="append", required=True,
                                   help="a cell, once each")
    deepreport_parser.add_argument("--build", default="build", help="the build folder")
    add_netlist_argument(deepreport_parser)
    deepreport_parser.add_argument("--replay", required=True,
                                   help="the result of scripts/deep_replay.py (JSON)")
    deepreport_parser.add_argument("--command", required=True,
                                   help="the command that made the verdicts")
    deepreport_parser.add_argument("--out", required=True, help="the report file to write")

    # library checks
    checklib_parser = commands.add_parser(
        "checklib", help="judge the gate verdicts of every cell and corner",
        description="Read the gate verdicts of every cell at every corner given (each no older "
                    "than its Liberty and run summary), merge each corner's passing cells, and "
                    "fail unless each cell left out stands on the pending list by its own key.")
    checklib_parser.add_argument("--corners", default="corners.toml",
                                 help="the operating points file (default corners.toml)")
    add_finished_arguments(checklib_parser, None, "the one the configuration's limits name")
    checklib_parser.add_argument("--pending", required=True,
                                 help="the pending list (signoff/pending)")
    checklib_parser.add_argument("--config", required=True,
                                 help="the sign-off configuration (signoff/hd_adders.toml): its "
                                      "file's name keys the pending rows, and its limits name "
                                      "the netlist")
    fault_parser = commands.add_parser("faultcheck",
                                       help="the small fixed fault deck (fa_1 at tt_025C_1v80)")
    fault_parser.add_argument("--build", default="build/faultdeck", help="emptied first, always")
    wider_parser = commands.add_parser(
        "wider", help="the history spread against the configuration's wider factors",
        description="Read the history spread of the configuration's runs, from the netlist its "
                    "limits name, and fail unless its wider factors cover it.")
    wider_parser.add_argument("--config", required=True, help="a sign-off configuration")
    wider_parser.add_argument("--build", default="build")

    # reports
    report_parser = commands.add_parser(
        "report", help="write reports/NAME.md from a finished run",
        description="Without --png-dir, the CI report over every configuration given. With "
                    "--png-dir, the library report of one configuration, each from the netlist "
                    "its limits name.")
    report_parser.add_argument("--config", action="append", required=True,
                               help="a sign-off configuration, once each (the library report "
                                    "takes one)")
    report_parser.add_argument("--build", default="build")
    report_parser.add_argument("--out", required=True, help="the report file to write")
    report_parser.add_argument("--cost", help="a deck layout cost section written by orsac cost")
    report_parser.add_argument("--png-dir", default=None,
                               help="the library report: CPU, spread per corner, error "
                                    "histograms (PNG files written here) and the ranked worst "
                                    "transitions")
    report_parser.add_argument("--against", default=None,
                               help="the library report: the configuration of the other "
                                    "netlist (signoff/hd_adders.toml against "
                                    "signoff/hd_adders_ext.toml), whose kit medians and "
                                    "tables at the shipped corner are set against this one's")
    report_parser.add_argument("--built-at", default=None,
                               help="the commit whose runs the build folder holds, where it is "
                                    "not HEAD")
    report_parser.add_argument("--stages", default=None,
                               help="the CI report: NAME<TAB>SECONDS<TAB>BUDGET_MINUTES a "
                                    "finished stage (BUILD/stages.tsv)")
    report_parser.add_argument("--durations", default=None,
                               help="the CI report: pytest's slowest 15 durations section "
                                    "(BUILD/unit-durations.txt)")
    cost_parser = commands.add_parser("cost",
                                      help="CPU of characterisation runs side by side, as ratios")
    cost_parser.add_argument("--corner", required=True)
    cost_parser.add_argument("--cell", action="append", required=True)
    cost_parser.add_argument("--run", action="append", required=True,
                             help="LABEL=BUILD_FOLDER, first is the base")
    cost_parser.add_argument("--command", required=True, help="the command that made the runs")
    cost_parser.add_argument("--commit", required=True, help="the commit the runs were made from")
    cost_parser.add_argument("--out", required=True)
    histogram_parser = commands.add_parser(
        "histogram", help="unseen-point error histograms per timing table",
        description="Count the gate's errors (BUILD/gate_ext/CORNER/CELL.csv, or BUILD/gate/ "
                    "from the plain netlists) in bins per timing table and write "
                    "DIR/errors_CORNER.md and DIR/errors_CORNER.png for each corner.")
    add_finished_arguments(histogram_parser)
    histogram_parser.add_argument("--out-dir", required=True,
                                  help="the folder for the tables and figures")
    return parser


COMMANDS = {"char": cmd_char, "gate": cmd_gate, "merge": cmd_merge, "ranked": cmd_ranked,
            "point": cmd_point, "deep": cmd_deep, "checklib": cmd_checklib,
            "faultcheck": cmd_faultcheck, "wider": cmd_wider, "report": cmd_report,
            "deepreport": cmd_deepreport, "cost": cmd_cost, "histogram": cmd_histogram}


# == Main =====================================================================================

def main(argv=None) -> int:
    args = make_parser().parse_args(argv)
    try:
        with runs_end_with_orsac():
            return COMMANDS[args.cmd](args)
    except OrsacError as e:
        print(f"orsac: error: {e}", file=sys.stderr)
        return 2
    except StopSignal as e:
        print(f"orsac: {e}", file=sys.stderr)
        return 128 + e.signum

    # An error Orsac did not foresee is never taken for a judged miss, which exits 1.
    except Exception as e:
        traceback.print_exc()
        print(f"orsac: error: {args.cmd}: unexpected {type(e).__name__}: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
