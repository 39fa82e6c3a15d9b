# ---------------------------------------------------------------------------------------------
# plain_vs_extracted.py    fa_1 delays, plain against extracted netlist
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import pandas as pd

from orsac import OrsacError, provenance
from orsac.arcs import single_input_rows, worst
from orsac.cells import _logical_lines, load_cell, read_subckt
from orsac.char import ArcDeck, claim, make_setup, run_arc_deck, run_aux, setup_run, window_for
from orsac.ngspice import Cache
from orsac.runs import Cores, Tally, together
from orsac.transitions import history_tour, single_input_transitions

ROOT = Path(__file__).resolve().parent.parent

# == The point ================================================================================

CELL        = "sky130_fd_sc_hd__fa_1"
CORNER      = "tt_025C_1v20"
PIN         = "A"
OUTPUTS     = ("COUT", "SUM")
EXTRACT_CFG = "signoff/ci_sample_ext.limits.toml"
WORK        = Path("/tmp/pvx")
REPORT      = ROOT / "reports" / "plain_vs_extracted.md"
COMMAND     = "PYTHONPATH=. taskset -c 0,1 .venv/bin/python scripts/plain_vs_extracted.py"


def extract_command(folder: Path) -> str:
    return f"signoff extract {EXTRACT_CFG} {CELL} --to {folder} --out {WORK / 'extract_out'}"


# == Netlists =================================================================================

_SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_VALUE_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)f?$", re.I)


def spice_value(text: str, what: str) -> float:
    """A SPICE number with its scale suffix and an optional unit F."""
    m = _VALUE_RE.match(text.strip())
    if not m or m.group(2).lower() == "meg":
        raise OrsacError(f"{what}: value {text!r} is not a capacitance")
    return float(m.group(1)) * _SUFFIX[m.group(2).lower()]


def subckt_body(path: Path, name: str) -> list[str]:
    """The element lines of one subckt, continuations joined."""
    body, inside = [], False
    for n, line in _logical_lines(str(path)):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and key == ".ends":
            return body
        if inside:
            body.append(line)
        elif key.startswith(".option"):
            raise OrsacError(f"netlist {path}: line {n} sets {line!r} for every deck that "
                             f"includes it")
    raise OrsacError(f"netlist {path}: no closed subckt {name}")


def netlist_summary(path: Path, name: str) -> dict:
    """Transistors, those with diffusion areas, and capacitors with their sum."""
    body = subckt_body(path, name)
    fets = [ln for ln in body if ln[0] in "Xx" and "fet_" in ln]
    caps = [ln for ln in body if ln[0] in "Cc"]
    other = [ln for ln in body if ln not in fets and ln not in caps]
    if other:
        raise OrsacError(f"netlist {path}, subckt {name}: element {other[0]!r} is neither a "
                         f"transistor nor a capacitor")
    if not fets:
        raise OrsacError(f"netlist {path}, subckt {name}: no transistor")
    with_area = [ln for ln in fets if re.search(r"\bad\s*=", ln, re.I)
                 and re.search(r"\bas\s*=", ln, re.I)]
    total = sum(spice_value(ln.split()[3], f"netlist {path}, {ln.split()[0]}") for ln in caps)
    return dict(fets=len(fets), with_area=len(with_area), caps=len(caps), cap_ff=total * 1e15)


def extracted_cell(kit, corner, plain_cell, path: Path):
    """The cell read from the extracted netlist. Its subckt must carry the kit's name and port
    order, so that both decks call the same cell on the same nodes."""
    if not path.is_file():
        raise OrsacError(f"extracted netlist {path} does not exist; write it with "
                         f"`{extract_command(path.parent)}`")
    sub = read_subckt(path, plain_cell.name)
    if sub.ports != plain_cell.ports:
        raise OrsacError(f"extracted netlist {path}: subckt {plain_cell.name} has ports "
                         f"{' '.join(sub.ports)}, the kit's netlist "
                         f"{' '.join(plain_cell.ports)}")
    return load_cell(kit, corner.source_corner, plain_cell.name, netlist=path)


# == Runs =====================================================================================

def run_point(setup, cores: Cores) -> tuple[pd.Series, Tally]:
    """The auxiliary deck and one arc deck at the reference point, worst A arcs."""
    slew, load = setup.reference
    with claim(setup):
        aux = run_aux(setup, cores)
        deck = ArcDeck("pvx", slew, [load], window_for(setup, slew, aux), history_tour(setup.n),
                       list(single_input_transitions(setup.n)), 1)
        with cores.queue(deck.copy_windows):
            rows, tally = run_arc_deck(setup, deck, aux)
    return worst_arcs(setup.cell, rows), tally + aux.tally


def worst_arcs(cell, rows: pd.DataFrame) -> pd.Series:
    """Worst delay (ns) over histories and side states of each A arc, by output and edge."""
    d = single_input_rows(rows, cell)
    d = d[(d["pin"] == PIN) & d["output"].isin(OUTPUTS)]
    found = worst(d, ["output", "out_rise"], "delay_ns")
    want = [(o, r) for o in OUTPUTS for r in (True, False)]
    missing = [f"{o} {'rise' if r else 'fall'}" for o, r in want if (o, r) not in found.index]
    if missing:
        raise OrsacError(f"{cell.name}: no window of {PIN} switched {', '.join(missing)}")
    return found


# == Report ===================================================================================

def table(plain: pd.Series, extracted: pd.Series) -> tuple[list[str], list[float]]:
    lines = ["| arc | output edge | plain ps | extracted ps | difference ps | "
             "difference % of extracted |",
             "|---|---|---|---|---|---|"]
    shares = []
    for out in OUTPUTS:
        for rising in (False, True):
            p, e = plain[(out, rising)] * 1e3, extracted[(out, rising)] * 1e3
            shares.append((e - p) / e * 100)
            lines.append(f"| {PIN}->{out} | {'rise' if rising else 'fall'} | {p:.1f} | "
                         f"{e:.1f} | {e - p:.1f} | {shares[-1]:.1f} |")
    return lines, shares


def closing(shares: list[float]) -> str:
    low, high = min(shares), max(shares)
    if low > 0:
        return (f"At this point the plain netlist gives delays {low:.1f} to {high:.1f} % "
                f"shorter than the extracted one, so tables characterised from it are "
                f"optimistic against the layout.")
    if high < 0:
        return (f"At this point the plain netlist gives delays {-high:.1f} to {-low:.1f} % "
                f"longer than the extracted one.")
    return (f"At this point the plain netlist gives delays between {-low:.1f} % longer and "
            f"{high:.1f} % shorter than the extracted one.")


def cpu_text(tally: Tally) -> str:
    text = f"{tally.runs} ngspice runs and {tally.cpu_s:.0f} s of their CPU"
    return text + (f", with {tally.cached} decks from the cache" if tally.cached else "")


def report(plain_setup, results, nets, extracted_path: Path) -> str:
    (plain, plain_tally), (ext, ext_tally) = results
    slew, load = plain_setup.reference
    corner, th = plain_setup.corner, plain_setup.th
    levels = {th.input_threshold_pct_rise, th.input_threshold_pct_fall,
              th.output_threshold_pct_rise, th.output_threshold_pct_fall}
    if len(levels) != 1:
        raise OrsacError(f"the shipped header's delay thresholds differ: {sorted(levels)} %")
    rows, shares = table(plain, ext)
    pn, en = nets
    out = ["# fa_1 delays from the plain and the extracted netlist",
           "",
           f"Generated by scripts/plain_vs_extracted.py (`{COMMAND}`) at commit "
           f"{provenance.commit_text()} with {provenance.ngspice_text()}.",
           "",
           "## 1. Netlists",
           "",
           "The two netlists of sky130_fd_sc_hd__fa_1 are the kit's plain SPICE and the "
           "Magic extraction of the kit's layout (capacitance only) that "
           f"`{extract_command(extracted_path.parent)}` writes. Both give the subcircuit "
           "under the same name and in the same port order. The plain netlist carries no "
           "diffusion areas and no wiring capacitance, as the table shows.",
           "",
           "| netlist | transistors | with diffusion areas | capacitors | their sum fF |",
           "|---|---|---|---|---|",
           f"| plain | {pn['fets']} | {pn['with_area']} | {pn['caps']} | {pn['cap_ff']:.2f} |",
           f"| extracted | {en['fets']} | {en['with_area']} | {en['caps']} | "
           f"{en['cap_ff']:.2f} |",
           "",
           "## 2. Delays",
           "",
           f"Each netlist was simulated with Orsac's auxiliary deck and one arc deck (the "
           f"history tour and every settled start) at {corner.name} ({corner.vdd:.2f} V, "
           f"{corner.temp} C), at the reference point of the shipped grid, input slew "
           f"{slew:.6g} ns and load {load:.6g} pF. Each delay is taken from input A to the "
           f"output, both at {levels.pop():g} % of the supply, and is the worst over histories "
           f"and side states, for SUM over both of its senses.",
           "",
           *rows,
           "",
           f"The plain netlist took {cpu_text(plain_tally)}, the extracted one "
           f"{cpu_text(ext_tally)}.",
           "",
           closing(shares),
           ""]
    return "\n".join(out)


# == Main =====================================================================================

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="fa_1 delays, plain against extracted netlist")
    ap.add_argument("--extracted", type=Path, default=WORK / "extracted" / f"{CELL}.spice")
    ap.add_argument("--build", type=Path, default=WORK / "build")
    ap.add_argument("--out", type=Path, default=REPORT)
    args = ap.parse_args(argv)

    # setups, a build folder and cache each
    plain_setup = setup_run(ROOT / "corners.toml", CORNER, CELL, args.build / "plain")
    kit, corner = plain_setup.kit, plain_setup.corner
    ext_cell = extracted_cell(kit, corner, plain_setup.cell, args.extracted)
    ext_build = args.build / "extracted"
    ext_setup = make_setup(kit, corner, ext_cell, ext_build, Cache(ext_build / "cache"),
                           netlist=args.extracted)
    nets = (netlist_summary(Path(plain_setup.netlist), CELL),
            netlist_summary(args.extracted, CELL))

    # both netlists at once
    cores = Cores(2)
    results = together([plain_setup, ext_setup], lambda s: run_point(s, cores), cores,
                       lambda s: f"{s.cell.short} from {s.netlist}")
    args.out.write_text(report(plain_setup, results, nets, args.extracted))
    print(f"plain_vs_extracted: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OrsacError as e:
        print(f"plain_vs_extracted: {e}", file=sys.stderr)
        sys.exit(1)
