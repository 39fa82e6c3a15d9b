# ---------------------------------------------------------------------------------------------
# deep_replay.py    deep tour figures again, by a plain ngspice deck
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from orsac.provenance import commit_text
from orsac.transitions import deep_history_tour

# == Deck settings ============================================================================

# A reference setting apart from Orsac's decks: ngspice's tightest usual tolerances and a
# maximum step of a hundredth of the window, ten times finer than Orsac's.
OPTIONS       = "reltol=1e-6 abstol=1e-15 vntol=1e-7 chgtol=1e-16 trtol=1"
STEPS         = 100
THRESHOLD     = 0.5                  # input and output trip point, of VDD
POWER_PORTS   = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
# A delay of a nanosecond or more is held to 0.5 %, the step error Orsac's deck tolerances
# were set to; a shorter one to 1 ps.
BOUND_PS      = 1.0
BOUND_PCT     = 0.5
BOUND_FROM_PS = 1000.0
TIMEOUT_S     = 3600


class ReplayError(Exception):
    pass


def bound_ps(delay_ps: float) -> tuple[float, str]:
    if abs(delay_ps) >= BOUND_FROM_PS:
        return BOUND_PCT / 100 * abs(delay_ps), f"{BOUND_PCT:g} % of a delay of 1 ns or more"
    return BOUND_PS, f"{BOUND_PS:g} ps"


def netlist_file(name: str, build: Path, pdk_root: Path) -> Path:
    """The file a verdict names under BUILD or $PDK_ROOT, or by its own path."""
    for prefix, root in (("BUILD/", build), ("$PDK_ROOT/", pdk_root)):
        if name.startswith(prefix):
            return root / name[len(prefix):]
    return Path(name)


def bits(state: int, n: int) -> list[int]:
    return [(state >> i) & 1 for i in range(n)]


def text(state: int, n: int) -> str:
    return "".join(map(str, bits(state, n)))


# == Verdicts =================================================================================

def verdict_path(build: Path, corner: str, cell: str, netlist: str) -> Path:
    stage = "deep" if netlist == "plain" else "deep_ext"
    return build / stage / corner / f"{cell.split('__')[-1]}.json"


def read_verdict(path: Path) -> dict:
    try:
        verdict = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise ReplayError(f"{path}: no readable deep verdict ({e})") from None
    needed = ("cell", "corner", "inputs", "outputs", "process", "vdd", "temp", "netlist",
              "reference_load_pf", "ramp_s", "window_s", "depth", "deeper", "excess",
              "largest_two_back")
    gone = [k for k in needed if k not in verdict]
    if gone:
        raise ReplayError(f"{path}: the deep verdict has no {', '.join(gone)}")
    return verdict


def largest_excess(verdicts: list[dict]) -> tuple[dict, dict]:
    """(verdict, excess row) of the largest delay excess over every cell, as a share of its
    bound; ties go to the first cell given."""
    best = None
    for verdict in verdicts:
        for row in verdict["excess"]:
            if best is None or row["delay_share"] > best[1]["delay_share"]:
                best = (verdict, row)
    if best is None:
        raise ReplayError("no excess row in any deep verdict")
    return best


def largest_two_back(verdicts: list[dict]) -> tuple[dict, dict]:
    """(verdict, spread row) of the largest two-back delay spread as a share of its bound."""
    best = None
    for verdict in verdicts:
        row = verdict["largest_two_back"]["delay"]
        if best is None or row["delay_share"] > best[1]["delay_share"]:
            best = (verdict, row)
    return best


# == Deck =====================================================================================

def ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ReplayError(f"{netlist}: no .subckt {cell}")


def pwl(states: list[int], pin: int, n: int, vdd: float, window: float, ramp: float) -> str:
    """Straight ramps at the start of each window, from the first state on."""
    level = bits(states[0], n)[pin] * vdd
    points = [(0.0, level)]
    for k in range(1, len(states)):
        new = bits(states[k], n)[pin] * vdd
        if new != level:
            start = (k - 1) * window
            points += [(start, level), (start + ramp, new)]
            level = new
    points.append(((len(states) - 1) * window, level))
    unique = []
    for t, v in points:
        if not unique or t > unique[-1][0]:
            unique.append((t, v))
    return " ".join(f"{t:.12e} {v:.6g}" for t, v in unique)


def replay_deck(verdict: dict, states: list[int], pin: int, output: str, rising: bool,
                pdk: Path) -> str:
    """A deck that walks states from the DC point at the first and measures the last step."""
    cell, n = verdict["cell"], len(verdict["inputs"])
    vdd, window, ramp = verdict["vdd"], verdict["window_s"], verdict["ramp_s"]
    netlist = Path(verdict["netlist"])
    nodes = []
    for port in ports(netlist, cell):
        if port in verdict["inputs"]:
            nodes.append(f"in_{port}")
        elif port in verdict["outputs"]:
            nodes.append(f"out_{port}")
        elif port in POWER_PORTS:
            nodes.append(POWER_PORTS[port])
        else:
            raise ReplayError(f"{netlist}: port {port} of {cell} is neither a pin nor a supply")
    load = verdict["reference_load_pf"] * 1e-12
    last = (len(states) - 2) * window
    tstop = (len(states) - 1) * window
    lines = [f"* deep tour replay: {cell} at {verdict['corner']}, "
             f"{' '.join(text(s, n) for s in states[-6:])}",
             f'.lib "{pdk / "libs.tech/combined/sky130.lib.spice"}" {verdict["process"]}',
             f'.include "{netlist}"',
             f".temp {verdict['temp']}",
             f".options {OPTIONS}",
             f"Vdd vdd 0 {vdd}"]
    for i, name in enumerate(verdict["inputs"]):
        lines.append(f"V{name} in_{name} 0 pwl({pwl(states, i, n, vdd, window, ramp)})")
    lines.append(f"X1 {' '.join(nodes)} {cell}")
    lines += [f"C{name} out_{name} 0 {load:.9e}" for name in verdict["outputs"]]
    edge = "RISE" if rising else "FALL"
    trip = THRESHOLD * vdd
    lines += [f".tran {window / STEPS:.6e} {tstop:.12e} 0 {window / STEPS:.6e}",
              f".meas tran replay_delay TRIG v(in_{verdict['inputs'][pin]}) VAL={trip:.6g} "
              f"TD={last:.12e} {edge}=1 TARG v(out_{output}) VAL={trip:.6g} CROSS=LAST",
              ".end", ""]
    return "\n".join(lines)


_MEAS_RE = re.compile(r"^\s*replay_delay\s*=\s*([-+0-9.eE]+)", re.M)


def run(deck: str, folder: Path, name: str) -> tuple[float, float]:
    """(delay s, CPU s) of one deck in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    # The folder's .spiceinit, which ngspice reads at start, holds it to one thread. Without
    # it a long run takes two.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    start = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ReplayError(f"{folder / name}.sp: ngspice did not finish: {e}") from None
    end = os.times()
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    found = _MEAS_RE.findall(done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise ReplayError(f"{folder / name}.sp: ngspice exit {done.returncode}, "
                          f"{len(found)} replay_delay lines; see {folder / name}.log")
    return float(found[0]), (end.children_user + end.children_system
                             - start.children_user - start.children_system)


def rising_input(prev: int, cur: int) -> tuple[int, bool]:
    diff = prev ^ cur
    if diff == 0 or diff & (diff - 1):
        raise ReplayError(f"{prev} -> {cur} is not a single-input step")
    pin = diff.bit_length() - 1
    return pin, bool((cur >> pin) & 1)


# == Checks ===================================================================================

def check(name: str, orsac_ps: float, replay_ps: float, cpu_s: float, deck: str) -> dict:
    bound, why = bound_ps(orsac_ps)
    return dict(figure=name, orsac_ps=orsac_ps, replay_ps=replay_ps,
                difference_ps=replay_ps - orsac_ps, bound_ps=bound, bound=why,
                agrees=abs(replay_ps - orsac_ps) <= bound, cpu_s=round(cpu_s, 1), deck=deck)


def excess_check(verdict: dict, row: dict, pdk: Path, work: Path) -> dict:
    """The worst delay of the largest excess, replayed along its own tour to its window."""
    n = len(verdict["inputs"])
    tour_name = row["delay_worst_tour"]
    depth = verdict["depth"] if tour_name == "deep" else verdict["deeper"]
    window = row[f"delay_{tour_name}_window"]
    want = row[f"delay_{tour_name}_states"]
    tour = deep_history_tour(n, depth)
    states = tour[:window + 2]
    if states[-len(want):] != want:
        raise ReplayError(f"{verdict['cell']}: window {window} of the {depth}-step tour ends "
                          f"{states[-len(want):]}, the verdict says {want}")
    pin, rising = rising_input(row["prev"], row["cur"])
    deck = replay_deck(verdict, states, pin, row["output"], rising, pdk)
    name = f"excess_{verdict['cell'].split('__')[-1]}"
    delay, cpu = run(deck, work, name)
    figure = (f"{verdict['cell'].split('__')[-1]} {text(row['prev'], n)}->{text(row['cur'], n)} "
              f"{row['output']}, deep tour worst ({depth}-step tour, window {window} of "
              f"{len(tour) - 1}, states {'/'.join(text(s, n) for s in want)})")
    return check(figure, row["delay_worst_ps"], delay * 1e12, cpu, str(work / f"{name}.sp"))


def two_back_checks(verdict: dict, row: dict, pdk: Path, work: Path) -> list[dict]:
    """Both ends of the largest two-back spread, each copy from the DC point at its second
    history, and the spread they give."""
    n = len(verdict["inputs"])
    pin, rising = rising_input(row["prev"], row["cur"])
    found, checks = {}, []
    for end in ("min", "max"):
        second = row[f"delay_{end}_second"]
        states = [second, row["hist"], row["prev"], row["cur"]]
        deck = replay_deck(verdict, states, pin, row["output"], rising, pdk)
        name = f"twoback_{end}_{verdict['cell'].split('__')[-1]}"
        delay, cpu = run(deck, work, name)
        found[end] = delay * 1e12
        figure = (f"{verdict['cell'].split('__')[-1]} {text(row['prev'], n)}->"
                  f"{text(row['cur'], n)} {row['output']} after {text(row['hist'], n)}, from "
                  f"the DC point at second history {text(second, n)}")
        checks.append(check(figure, row[f"delay_{end}_ps"], found[end], cpu,
                            str(work / f"{name}.sp")))
    spread = dict(figure="the two-back spread of those two", orsac_ps=row["delay_spread_ps"],
                  replay_ps=found["max"] - found["min"])
    spread["difference_ps"] = spread["replay_ps"] - spread["orsac_ps"]
    return checks + [spread]


# == Command ==================================================================================

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Replay the largest deep-tour excess and the "
                                     "largest two-back spread by plain ngspice decks with .meas, "
                                     "and compare them with the deep verdicts.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--netlist", choices=("plain", "extracted"), default="extracted")
    parser.add_argument("--out", required=True, help="the result, JSON")
    args = parser.parse_args(argv)
    try:
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
        build = Path(args.build)
        verdicts = [read_verdict(verdict_path(build, args.corner, cell, args.netlist))
                    for cell in args.cell]
        for verdict in verdicts:
            verdict["netlist"] = str(netlist_file(verdict["netlist"], build, pdk.parent))
        work = build / "deep_replay" / args.corner
        t0 = time.monotonic()
        checks = [excess_check(*largest_excess(verdicts), pdk, work)]
        checks += two_back_checks(*largest_two_back(verdicts), pdk, work)
        agrees = all(c.get("agrees", True) for c in checks)
        result = dict(corner=args.corner, netlist=args.netlist, commit=commit_text(),
                      command="make deep-replay", options=OPTIONS,
                      steps_per_window=STEPS, checks=checks, agrees=agrees,
                      wall_s=round(time.monotonic() - t0, 1))
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(json.dumps(result, indent=1))
    except ReplayError as e:
        print(f"deep_replay: error: {e}", file=sys.stderr)
        return 2
    for c in checks:
        bound = f", bound {c['bound_ps']:.2f} ps ({c['bound']})" if "bound_ps" in c else ""
        print(f"deep_replay: {c['figure']}: Orsac {c['orsac_ps']:.2f} ps, replay "
              f"{c['replay_ps']:.2f} ps, {c['difference_ps']:+.2f} ps{bound}", file=sys.stderr)
    print(f"deep_replay: {'AGREES' if agrees else 'DISAGREES'} -> {args.out}", file=sys.stderr)
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
