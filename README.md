# Orsac

Operating-point Ripple Stage Adder Characteriser. Orsac characterises the adder cells of
sky130_fd_sc_hd (fa_1, fa_4, ha_2, maj3_2, xor3_1, o2bb2ai_1) with its own ngspice runs at
supplies and temperatures for which the kit ships no Liberty corner, writes Liberty that
OpenSTA and Yosys read, and measures how far history-dependent delay departs from the
single-input arcs OpenSTA times.

The library holds the six cells at seven corners: tt_025C_1v80 (the shipped point, kept to
compare with the kit's tables), tt_025C_1v20, tt_025C_1v00, ss_n40C_1v14, ss_125C_1v14,
ff_n40C_1v26 and ff_125C_1v26. It is built twice, from the netlists extracted from the kit's
layouts and from the kit's plain netlists. Everything of the specification not built yet, and
every cell left out of a corner's library, stands in [signoff/pending](signoff/pending).

## 1. The two commands

    make lib      # the six cells at tt_025C_1v20 -> build/lib_ext/orsac_hd_ext__tt_025C_1v20.lib
    make test     # what CI runs: unit tests, the CI samples afresh, their sign-off

Both set up what they need on a fresh machine: a virtual environment in `.venv` with jinja2,
numpy, pandas, liberty-parser, matplotlib, pytest and pytest-xdist. The environment sees the
system Python's packages, and pip fetches from PyPI those that the system lacks or holds at too
old a version. `.ci/run` is CI.
It checks the tools, builds a fresh environment and calls `make test`.

The tools each command needs are listed below. The kit is read where it lies,
`$PDK_ROOT/sky130A` (default `/opt/pdk`).

| command | needs on PATH |
|---|---|
| `make lib` | `ngspice` (45), `python3` (3.11 or later, with venv) and `signoff` (`signoff extract`) |
| `make library-ext` | the same |
| `make library` | `ngspice` and `python3` |
| `make test` | `ngspice`, `python3`, `sta` (OpenSTA), `yosys` and `signoff` |
| `make signoff` | `signoff` |

`signoff` is the project's sign-off command, a tool the project needs. `make signoff` runs
`signoff run` on every configuration listed in [signoff/active](signoff/active), or on those
named by `CONFIGS`. Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
every failure is on the pending list, which is not a sign-off. CI builds and signs off the three
configurations of the CI sample only (section 1.1).

Time with the extracted library, `build/lib_ext/orsac_hd_ext__CORNER.lib`. Its cells are
characterised from the netlists that `signoff extract` writes from the kit's layouts by Magic,
with diffusion areas and wiring capacitance (no resistance), as `build/extracted/CELL.spice`.
Orsac includes that file as it is, so that the netlist signoff simulates is the one
characterised. The kit's plain netlists carry no diffusion areas and no wiring capacitance, and
the plain library's delays are optimistic against the layout. At tt_025C_1v80 the median
cell_rise of the extracted library is 15.8 to 54.1 % longer than the plain one's, cell by cell,
and the median cell_fall 13.7 to 48.7 %. Against the kit's own tables at tt_025C_1v80, the
median error of the six extracted cells is 4.84 % (bound 10 %), and that of the plain ones
19.34 % (bound 25 %). The figures are from `make library-ext` at 5dd21f2 and `make library` at
b60baa8, and are given cell by cell in [reports/hd_adders_ext.md](reports/hd_adders_ext.md).
The plain library stays, because the specification holds its kit median too.

Each library is built and signed off by three more targets.

    make library-ext                      # from the extracted netlists, into build/lib_ext
    make signoff CONFIGS=hd_adders_ext    # signoff/hd_adders_ext.toml on build/lib_ext
    make report-lib-ext                   # reports/hd_adders_ext.md and its error histograms

    make library                          # from the plain netlists, into build/lib
    make signoff CONFIGS=hd_adders        # signoff/hd_adders.toml on build/lib
    make report-lib                       # reports/hd_adders.md and its error histograms

Both targets characterise every cell at every corner, one ngspice run at a time for each
cell-corner and as many cell-corners at once as `JOBS`, so that each process stays small. Their
second step runs the deep tour of every cell at ss_n40C_1v14 (section 2). `make check-lib`, the
third, runs the unseen-points gate on every cell and corner, merges each corner's passing cells
into the corner's library, and fails unless each cell left out stands in signoff/pending under
its own key (`hd_adders_ext:liberty:CELL/CORNER/present` or
`hd_adders:liberty:CELL/CORNER/present`) with its measured error. A cell is left out where it
misses the unseen-points gate, or where its deep tour passes the tables' worst by more than the
bound. The last step runs the report decks of the ranked worst-transition reports.

`orsac char` writes the extracted netlist of a cell, `BUILD/extracted/CELL.spice`, with `signoff
extract` where it is missing or its inputs have changed, in about 4 s a cell. It holds a lock on
that netlist meanwhile, so that two corners of one cell extract it once. Beside the netlist it
keeps a stamp of what the extraction read: the kit's layout and SPICE, Magic's rc and tech
files, the configuration's settings, the versions of signoff and Magic, and the netlist's own
digest. A run with an equal stamp extracts nothing. The corner and every cell are looked up
before anything runs, and a cell that is not in the kit is named with the kit's adder cells.

`make lib` takes these variables.

| variable | default | meaning |
|---|---|---|
| `CORNER` | `tt_025C_1v20` | a corner of [corners.toml](corners.toml) |
| `CELLS` | the six cells | the cells, short names |
| `NETLIST` | `extracted` | `extracted` (`BUILD/extracted/CELL.spice`) or `plain` (the kit's SPICE) |
| `JOBS` | 0, every core the run may use | ngspice runs at once over all the cells, one thread each; a whole number, or make stops |
| `BUILD` | `build` | run folders, tables, Liberty and the result cache (`BUILD/cache`) |

The decks of every cell named in one `orsac char` share its cores. A core that comes free goes
to the largest deck waiting, whatever its cell or corner, and the auxiliary decks go first.
A deck holds its core from the start of its ngspice run to its last measured window.

`make test` always builds in `./build`, and the CI sample in `build/ci`, because the sign-off
configurations name `build/lib` and `build/lib_ext` (the libraries) and `build/ci/lib` and
`build/ci/lib_ext` (the CI sample). `make library` and `make library-ext` also merge the CI
sample's cells from their own runs into those folders, so that `make signoff` after both signs
off every configuration of signoff/active. The options of each step are shown by
`orsac char --help` (likewise `gate`, `merge`, `checklib`, `ranked`, `point`, `deep`). Each
takes `--netlist extracted`, the default, or `--netlist plain`, and a configuration given by
`--config` names its own netlist (`parasitics = "c"` in its limits file means the extracted
one). `orsac checklib --config` takes the configuration's file, as every other `--config` does.

`make library` was run at commit b60baa8 with `JOBS=6`, pinned to six cores of the shared
8-core machine with `taskset`, from an empty cache. It took 114 minutes of wall time in all.
Its characterisation took 34,407 s (9.56 CPU-hours) of ngspice CPU, 5,643 s of it in the
interval checks, and a corner took between 76 and 112 CPU-minutes with the gate and the
report decks, which is more than the budgets of 3 CPU-hours and about 25 CPU-minutes a corner
(see section 5). The CPU of every cell and corner is in
[reports/hd_adders.md](reports/hd_adders.md).

`make library-ext` was run at commit 5dd21f2 with `JOBS=6` from an empty cache, from a git
worktree of that commit with `BUILD` naming this checkout's build folder. While it ran, a second
make in the same worktree characterised ha_2 and maj3_2 (two at once) and then ran the gate and
the report decks of 35 finished cell-corners (three at once), and a last `make library-ext` took
every deck it had run from the cache. The first pass took 2 hours 2 minutes of wall time in all,
and its ngspice CPU was 36,372 s (10.10 CPU-hours) in characterisation, 2,482 s in the gate and
974 s in the report decks, 11.06 CPU-hours together, against 10.57 for the plain library. These
sums are taken from the runs' progress lines (`characterisation done`, `unseen-points gate`,
`ranked report done`, one a cell-corner). The run summaries in `build` count the decks of the
last pass as taken from the cache, and so does the CPU section of
[reports/hd_adders_ext.md](reports/hd_adders_ext.md).

Each run prints its progress on stderr. There is a line as each deck starts and ends, with
"k of N" for the cell and corner, and a line for the auxiliary deck, the gate and the merge.
Every error names the cell, the corner and the deck, and an input file's error names the file
and line. Every command exits 0 when it is done or passed, 1 for a judged miss of an own gate
(`gate`, `point`, `checklib`, `wider`, `deep`) and 2 for any error. An error that is not
Orsac's own prints its traceback and exits 2, never 1. A file read back from the build folder
(a run summary, a gate or deep verdict, measured rows) that is cut short, garbled, of the wrong
type or without a field is named with what is wrong, and a verdict older than the run summary
or the Liberty it judges is refused. A folder that a command must write is tried with a probe
file before any extraction or deck runs, and named where it refuses it. The make targets that
take a miss (`gate-%`, `deep-%`) accept exit 1 only.

A run stopped by SIGTERM, SIGHUP or Ctrl-C kills its ngspice runs, releases its cell-corners
and exits 128 plus the signal's number. ngspice is started through `setpriv --pdeathsig KILL`
(util-linux), so that a run killed outright takes its ngspice runs with it. A rerun takes the
decks that had ended from the cache.

### 1.1 The CI sample

CI characterises a fixed sample afresh from an empty cache and signs off each of its
configurations whole. The configurations are listed below.

| configuration | cells | corners | committed Liberty sample |
|---|---|---|---|
| `ci_sample` | fa_1 | tt_025C_1v20 | [samples/ci_sample/orsac_hd__tt_025C_1v20.lib](samples/ci_sample/orsac_hd__tt_025C_1v20.lib) |
| `ci_sample_o2bb2ai_1` | o2bb2ai_1 | tt_025C_1v20 | [samples/ci_sample_o2bb2ai_1/orsac_hd__tt_025C_1v20.lib](samples/ci_sample_o2bb2ai_1/orsac_hd__tt_025C_1v20.lib) |
| `ci_sample_ext` | fa_1, extracted netlist | tt_025C_1v80 | [samples/ci_sample_ext/orsac_hd_ext__tt_025C_1v80.lib](samples/ci_sample_ext/orsac_hd_ext__tt_025C_1v80.lib) |

The chains and estimators of CI are to run on fa_1 at tt_025C_1v20 and at the extracted
sample's tt_025C_1v80, and its MIS tables at tt_025C_1v20. o2bb2ai_1 keeps the four-input
tour, the inverting arcs and its `when` arcs in CI. The kit median is judged at tt_025C_1v80
only, where the kit ships tables, through the extracted fa_1 against the 10 % bound. The plain
netlists' 25 % kit median is held by the plain library's sign-off after `make library`, not in
CI. `make ci-samples` runs one `orsac char`, one `orsac gate` and one `orsac merge` over all
three configurations, so that the decks of the three cell-corners, plain and extracted, share
the cores as one pool with one cache. `orsac char` extracts fa_1's netlist afresh with the
configuration that names it, and the merge writes each corner's library where its
configuration names it.

tests/ci.sh prints each stage's wall time beside its budget. The budgets hold on two cores
(`taskset -c 0,1`) for a clean clone with an empty cache, and are kept in
`orsac/report.py` (`STAGE_BUDGET_MIN`). A stage past its budget is not a CI failure, but it
stands in signoff/pending as `miss:budget_STAGE` with its figure. The stages and their times
in the clean-clone CI at 7b848fd are given below. The run was
`env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on
two cores of the shared 8-core machine, while other runs used the other six in its first
minutes, and took 32 minutes 45 seconds. Its report is [reports/ci_sample.md](reports/ci_sample.md),
written from its build folder by `make report`. The column of the run at 6524d6b is kept for
comparison.

| stage | budget min | 6524d6b, min | 7b848fd, min |
|---|---|---|---|
| install | 1 | 0.5 | 1.0 |
| unit-tests | 3 | 2.1 | 2.4 |
| ci-samples (characterisation, unseen-points gate and merge of the three configurations) | 34 | 29.4 | 27.3 |
| mis | 3 | not built | not built |
| chains | 4 | not built | not built |
| estimators | 4 | not built | not built |
| power | 3 | not built | not built |
| signoff (`orsac wider` and `signoff run` of every CI configuration, faults included) | 3 | 1.6 | 1.8 |
| report | 1 | under 0.1 | under 0.1 |
| total | 56 | 33.6 | 32.5 |

At 7b848fd the ci-samples stage took 1,638 s. Its characterisation took 2,930 s of ngspice
CPU (fa_1 882 s, o2bb2ai_1 1,241 s, the extracted fa_1 807 s) and its gate 188 s, 52.0
CPU-minutes together, so that ngspice alone kept both cores busy for 95 % of the stage. Its
measured rows and Liberty equal those of the clean-clone CI at 867ea10 but for the lines that
name the commit, so that its CPU differs from earlier runs' by the machine's load, not by the
decks. The stages not yet built
have 14 minutes of budget, and the run's 32.5 minutes leave 27 minutes under the 60. The
60 minutes are claimed for the whole run only once MIS, chains, estimators and power have been
timed in CI. The plain fa_1 at tt_025C_1v80 left the CI sample with the specification's lock;
it had taken about a quarter of the former plain stage's ngspice CPU.

The unit tests took 125 s on two workers at 6524d6b and 144 s at 7b848fd. The four reference runs of `tests/test_sim.py` took
136 s of the two workers' time, against 236 s at b694e82. The options reference runs on a deck
of 80 windows, every step between two states once and every settled start, in place of the
library's 288, at the grid point where the step error was largest, and one auxiliary run a
corner serves both references. On that deck the simulator options Orsac uses come to 0.37 of
the delay bound at tt_025C_1v20, against 0.62 on the library's deck, and the default chgtol
still misses both bounds (`miss:sim_options_history`).

The install stage builds the virtual environment with the system Python's packages in sight
(section 1), so that pip fetches only what the system lacks. It took 31 s at 6524d6b, and 70 s
in the run at 18ae82e, which built the environment without them.

The CPU of reading and measuring the raw files in Python is counted in each run summary
(`measure_s`) beside ngspice's own CPU (`cpu_s`), and it must stay under a tenth of it. In
the run at 6524d6b it was 0.01 to 0.03 of ngspice's CPU for the three cell-corners (76 s
against 3,361 s in all). The measurement finds each output's crossings once for a whole
analysis (`measure.Trace`), and `tests/test_deck_measure.py` holds its figures on a synthetic
deck equal to those of the window-by-window code it replaced.

## 2. Corners

The operating points are the `[[corner]]` tables of [corners.toml](corners.toml). Each
corner's library holds the cells that passed the unseen-points gate. In `make library` at
commit b60baa8, from an empty cache, every cell passed at every corner, as listed below. A cell
that misses is left out of its corner's library and stands in signoff/pending with its error.

| corner | process | VDD V | temperature C | cells in the library | left out |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | 6 | none |
| tt_025C_1v20 | tt | 1.20 | 25 | 6 | none |
| tt_025C_1v00 | tt | 1.00 | 25 | 6 | none |
| ss_n40C_1v14 | ss | 1.14 | -40 | 6 | none |
| ss_125C_1v14 | ss | 1.14 | 125 | 6 | none |
| ff_n40C_1v26 | ff | 1.26 | -40 | 6 | none |
| ff_125C_1v26 | ff | 1.26 | 125 | 6 | none |

tt_025C_1v80 is the kit's own point, kept to compare with its tables. The run at 13cafdd had
left four cell-corners out (fa_1 and maj3_2 at ss_n40C_1v14, fa_4 at tt_025C_1v00 and xor3_1
at tt_025C_1v80), each at an unseen point in an interval whose between-point estimate rested on
one neighbour. Those intervals are now settled by simulation (section 5). A held-out point that
the earlier library missed, maj3_2 at tt_025C_1v00 with B rising to X rising at A=0 and C=1, at
5.217 ns and 0.5653 fF, now holds. Its rise_transition is 233.90 ps in the Liberty against
233.81 ps simulated afresh, worst over histories (`orsac point --corner tt_025C_1v00 --cell
maj3_2 --slew 5.217 --load 0.0005653 --netlist plain`), within 11.69 ps.

A corner is added as a table of four fields, and built with `make lib CORNER=ss_n40C_1v00`.

    [[corner]]
    name = "ss_n40C_1v00"     # the kit's spelling: process, temperature (n for minus), supply
    process = "ss"            # tt, ss or ff
    vdd = 1.00                # V
    temp = -40                # C, an integer

The supply must lie below the kit's lowest shipped supply (1.28 V), where the kit's own corners
do not serve. A shipped point is accepted only with `validation = true`, to compare with the
kit's tables. Each new corner takes its Liberty header and its index grids from the shipped corner of its
process nearest in temperature. A temperature outside the device models' -40..125 C is accepted
as an extrapolation. It is printed at the start of the run and stands in the run summary, the
report and the Liberty comment. A garbled file, an unknown process, a misspelt name or a
supply at or above 1.28 V stops the run with a message before anything is written.

Each output carries the max_capacitance of the kit's own pin at the shipped corner its grids
come from, and the load axis, which both outputs of a two-output cell share, ends at the largest
of these limits. Every entry of a two-output cell is measured with the same load on both
outputs. Liberty cannot carry the other output's load, which also moves a delay. With COUT at
its max_capacitance, fa_4's SUM rise from the extracted netlist at tt_025C_1v20 is faster than
its table by more than the 5 % or 2 ps bound. Where a second output's limit lies past the
shipped axis, as ha_2's SUM does (0.312205 pF against 0.295725 at tt_025C_1v80), the axis's last
load is moved out to it and the Liberty comment says so. A limit written is never looser than
the kit's.

### 2.1 States further back than the history

The tables cover one state back. Each entry is the worst over every history of every
single-input transition, the settled start (the transition out of its own DC operating point)
among them. The worst is the slowest, so a min-delay (hold) check with these tables is
optimistic by the history spread. Where an internal node floats, states further back still move
a delay. The deep tour measures how far, for every cell at the coldest and slowest corner,
ss_n40C_1v14, at the reference point of each cell's grid (`make deep-tour`, `orsac deep`). Its
figures are given in [reports/deep_tour.md](reports/deep_tour.md), from `make deep-tour` at
0ab7df9 on the extracted netlists. Four decks of one copy of the cell are run, as listed below.

| deck | walk | windows of fa_1 | what it varies |
|---|---|---|---|
| deep tour | an Euler circuit over every walk of four single-input steps | 648 | the states up to four back |
| deeper tour | the same over walks of five steps | 1,944 | the states up to five back |
| history tour | the characterisation's own tour with its settled starts | 288 | the history, as the tables hold it |
| two-back decks | every (second history, history, previous, current), each copy from the DC point at the second history | 648 | the state two back |

The excess of a transition and output is the worst delay or slew over both deep tours less the
tables' worst. An excess past 5 % or 2 ps leaves the cell out of that corner's library, and
checklib then wants its pending row. The figure stands only where the deeper tour moves every
worst by less than 0.1 of that bound, and is otherwise reported as a lower bound. No cell has an
excess past the bound, as the table below shows.

| cell | largest delay excess | of the bound | deeper step's largest move, of the bound | figure |
|---|---|---|---|---|
| fa_1 | +38.64 ps at 001 -> 011 SUM | 0.093 | 0.029 | stands |
| fa_4 | +40.65 ps at 001 -> 011 SUM | 0.071 | 0.024 | stands |
| maj3_2 | +9.43 ps at 101 -> 100 X | 0.024 | 0.011 | stands |
| xor3_1 | +4.62 ps at 111 -> 110 X | 0.016 | 0.015 | stands |
| ha_2 | +0.40 ps at 10 -> 11 SUM | 0.002 | 0.016 | stands |
| o2bb2ai_1 | +0.91 ps at 1110 -> 1010 Y | 0.011 | 0.145 | lower bound |

o2bb2ai_1's figure is a lower bound. The deeper step moved its worst delay of 1000 -> 1010 Y by
2.36 ps, 0.145 of the bound, and both worsts lie within 15 windows of a tour's DC start. It
stays in the library, since no excess past the bound was measured, and stands in
signoff/pending as `miss:deep_lower_bound_o2bb2ai_1`.

The state two back, measured from the DC point at the second history, moves one delay by up to
312.47 ps (fa_1, 111 -> 110 SUM after 101, 4.65 %, 0.93 of the bound). The states up to four
back move fa_1's 010 -> 011 SUM by up to 460.37 ps within one history (1.18 of the bound), but
the worst of them still lies within the bound of the tables' worst. `make deep-replay`
(scripts/deep_replay.py) repeats the largest figures in plain ngspice decks written apart from
Orsac's, with tolerances ten to a hundred times tighter. The deep tour's worst of fa_1 001 ->
011 SUM is 8,325.52 ps in Orsac and 8,323.88 ps in the replay, and the two-back spread 312.47
against 312.23 ps. The largest difference of one delay is 4.79 ps in 6.7 ns, within the 0.5 %
to which Orsac's deck tolerances were set.

Steps of two or more inputs are outside the deep tours and the two-back decks, so a history
reached through such a step is not measured. The figures hold at ss_n40C_1v14 and at the
reference point only. The same deep tour from the plain netlist of fa_1 gives a two-back spread
of 102.06 ps at 010 -> 011 SUM after 000, between second histories 100 and 010 (`orsac deep
--netlist plain --cell fa_1 --corner ss_n40C_1v14` at 0ab7df9), as a second simulation written
apart from Orsac had found (102.1 ps).

## 3. What a run does

For each cell and corner (see `orsac/char.py`, decks in `decks/`):

1. An auxiliary deck: a DC operating point per input state (leakage, each state's output
   levels), and two pilot copies walking every single-input transition: one at the largest slew
   and load, which sizes the windows; one at the reference slew and load, whose input sources
   give pin capacitance (charge over swing). The reference point is the middle entry of each
   axis of the shipped grid, and it does not move when points are gained.
2. One arc deck per slew row of the grid, holding one copy of the cell. Each load of the row is
   a transient analysis of its own, the load altered between analyses, so the models load once
   a deck. The inputs walk the shortest tour holding every (history, previous, current) triple
   of single-input transitions (fa_1: 168 triples in 264 windows; o2bb2ai_1: 960 in 1,664),
   then each single-input transition is run again from its own DC operating point (the settled
   start). ngspice runs in batch mode, one thread, one run folder a deck, as many decks at once
   as there are cores, the largest first; the raw file is read through numpy memmap and deleted.
3. Measurement (`orsac/measure.py`): each output's last 50 % crossing (arc delay), 20-80 % slew
   of its final edge, hazards, glitches, settling against each state's DC level, internal energy
   (supply energy less leakage and the load's C*V^2, split evenly among the outputs that switched).
4. Arc tables (`orsac/arcs.py`): each entry the worst over histories and, for the default arc, side
   states; a `when` arc (with `sdf_cond`) per side state wherever a side state departs from the
   default by more than 5 % or 2 ps; non-unate outputs split into positive and negative unate.
5. Liberty (`orsac/liberty.py`): one file per cell and corner, header matched from the nearest
   shipped corner at the corner's own voltage and temperature; `make` merges each corner's
   passing cells into `build/lib/orsac_hd__CORNER.lib`.
6. The unseen-points gate (`orsac/gate.py`): fresh simulations at fixed off-grid points against
   the written tables as OpenSTA interpolates them; worst error at most 5 % or 2 ps. A miss fails
   the run and the cell is left out of the merged library.
7. The report deck (`orsac/ranked.py`): one copy at the reference slew and load (the middle
   entry of each axis of the shipped grid) walks every transition, single- and multi-input, after
   every history (fa_1: 392 triples and 56 settled starts; o2bb2ai_1: 3,600 and 240). For each
   transition that changes an output, the worst history's switching delay (first input 50 % to
   the last output's last 50 %) is set against the delay STA predicts from the written Liberty
   (the switching inputs' arrival plus their default arc to that output), and the transitions
   are ranked by the departure.

## 4. Build folder and cache

A run writes these files under its build folder (`BUILD`, default `build`). Their paths are
given once, in `orsac/build.py`.

| path | content |
|---|---|
| `cache/KEY.pkl` | the measured result of one deck |
| `run/CORNER/CELL/DECK/` | the deck, its ngspice log (the raw file is deleted once read) |
| `run/CORNER/CELL.lock` | held by the run of that cell and corner |
| `char/CORNER/CELL.json` | the run summary: ngspice runs, CPU, decks from the cache, grid, temperature |
| `lib/CORNER/CELL.lib` | one cell's Liberty |
| `gate/CORNER/CELL.json` | the unseen-points gate's verdict (`.csv`: every compared entry) |
| `lib/orsac_hd__CORNER.lib` | the corner's merged library of passing cells, none newer than its gate verdict or run summary |
| `ranked/CORNER/CELL.csv` | the full ranked worst-transition report (`.json`: its run summary) |
| `deep/CORNER/CELL.json` | the deep verdict: excess over the tables' worst, the deeper step, the state two back |
| `deep_replay/CORNER-NETLIST.json` | the second simulation of the largest deep-tour figures (`make deep-replay`) |
| `extracted/CELL.spice` | a cell's netlist extracted by Magic from the kit's layout, capacitance only (`signoff extract`, run by `orsac char`) |
| `extracted/CELL.spice.stamp` | what that extraction read, with digests and versions (`.lock`: held while it extracts) |
| `STAGE_ext/` | each folder above (`run`, `char`, `lib`, `gate`, `ranked`, `deep`) for the runs from the extracted netlists |
| `lib_ext/orsac_hd_ext__CORNER.lib` | the corner's merged library from the extracted netlists |
| `ci/` | the CI sample's build folder, laid out the same way |

A run from the extracted netlist includes `extracted/CELL.spice` as it is. Every written file
names its netlist by its path under the build folder (`BUILD/extracted/CELL.spice`) or under
the kit's root (`$PDK_ROOT/sky130A/libs.ref/...`) and its SHA-256, never by a path of the
machine, so that a build folder copied elsewhere keeps its gate. The gate, the report decks and
the deep tour refuse a netlist whose name or digest differs from the one the tables were made
from.

Every written file also names the Orsac commit it was made at, marked "(work tree modified)"
where the work tree differed from it, and the ngspice version: the Liberty cell comment and
the merged library's header, the run summary, the gate and deep verdicts, the ranked summary
and the reports (`orsac/provenance.py`). A committed report is made by a make target at a
commit with a clean work tree.

A deck's result is cached under a key made from the rendered deck, the contents of every
included model file, the ngspice version, the source of the measuring modules (`ngspice.py`,
`measure.py` and `char.py`) and the measuring context. Every deck takes one sequence, cache
look-up, ngspice run, measurement and cache store (`orsac/runs.py`). Each entry holds a SHA-256
digest of its own content. An entry that is cut short, edited or unreadable is refused by name,
dropped, and its deck runs again. The run summary counts the ngspice runs and their CPU apart
from the decks taken from the cache. CI starts from an empty cache.

A change of the measuring modules' source changes every key. A refactor that leaves every
measured row unchanged may list its source digest in `orsac/measuring.toml` with the digest it
measures as and the run that showed it, so that build folders made before it are still taken
from the cache. A source that is not listed keys by its own digest. The rendered decks and the
measuring contexts are held to their digests at 867ea10 by `tests/test_decks.py`.

Only one run at a time may work on a cell and corner in one build folder. A second one stops
at once and names the process that holds the lock. Runs of other cells or corners, or in
another build folder, go side by side.

## 5. Where it stands

The extracted library's figures are in [reports/hd_adders_ext.md](reports/hd_adders_ext.md),
made by `make library-ext`, `make signoff CONFIGS=hd_adders_ext` and `make report-lib-ext`. The
runs were made at commit 5dd21f2 (section 1). The sign-off of those runs is **SIGNOFF PASS**,
with the six cells at all seven corners. All 42 cell-corners passed the unseen-points gate, the
worst at 0.89 of the 5 % or 2 ps bound (fa_1 fall_transition at ff_n40C_1v26, 4.45 %).
signoff's arcs check passed all 5,600 items, and the kit median at tt_025C_1v80 is 4.84 %
against the 10 % bound for extracted netlists, over the six cells. The history spread needs
signoff's `[models] wider` of 2.00 on delay and 1.70 on slew (fa_1 at ss_n40C_1v14, 1.96 of the
bound, and o2bb2ai_1 at tt_025C_1v00, 1.68 of it). The delay factor stands at signoff's largest,
so a larger spread in a later run would need Orsac's own gate to stand in. The report also sets
each timing table's median, cell by cell at tt_025C_1v80, against the plain library's.

The plain library's figures are in [reports/hd_adders.md](reports/hd_adders.md), made by
`make library`, `make signoff CONFIGS=hd_adders` and `make report-lib`. The runs were made at
commit b60baa8 from an empty cache. The sign-off of those runs is **SIGNOFF PASS**, with the
six cells at all seven corners. signoff's arcs check passed all 5,624 items, and the kit median
at tt_025C_1v80 is 19.34 % against the 25 % bound for plain netlists, over the six cells. The
history spread needs signoff's `[models] wider` of 1.55 on delay and 1.80 on slew (fa_1 at
tt_025C_1v00 and ss_125C_1v14). The report also holds, per cell and corner, the worst
unseen-point error, the spread, the `when` arcs, the points gained and the CPU. Per corner it
gives the error histograms of each timing table (text bins and a PNG in
[reports/hd_adders/](reports/hd_adders)) and the top of each ranked worst-transition report.

The interval checks settled 279 intervals with one neighbour over the 42 cell-corners, and
kept the midpoint of 18 of them as a grid point. They took 5,643 s of ngspice CPU, 16 % of the
characterisation, between 652 s (tt_025C_1v80) and 976 s (tt_025C_1v00) a corner for the six
cells (reports/hd_adders.md, section CPU).

The ranked reports of the report decks at b60baa8 show how far simultaneous inputs depart
from the arcs STA times, at the fixed reference point of each cell and corner. The largest
departure of a cell-corner is a two-, three- or four-input transition in every cell but
xor3_1, whose multi-input transitions never exceed its single-input arcs by more than 0.7 ps.
The largest are 295.7 ps (5.2 %, maj3_2 at ss_n40C_1v14, A and C changing together) and, in
share of the STA delay, 12.6 % (16.2 ps, o2bb2ai_1 at tt_025C_1v80, A1_N and A2_N changing
together). A single-input transition can also come out slower than its own arc, by up to
5.05 ps (fa_1 at ss_n40C_1v14, 4.05 ps in the run at 13cafdd). The report deck reaches each
history by other steps than the arc decks. The deep tour of section 2.1 bounds what the states
up to four back add over the tables' worst along single-input steps (fa_1 at ss_n40C_1v14:
+38.64 ps at most on the extracted netlist, 0.093 of the bound). The report deck also reaches
histories through steps of two or more inputs, which no tour walks, and that source is not
measured yet.

The figures of the last CI run are in [reports/ci_sample.md](reports/ci_sample.md), with
the command and commit that made them. The committed Liberty samples of section 1.1 were
written by `make ci-samples` at dca7338, the first commit at which each output carries the
kit's own max_capacitance. Their comments name that commit, the ngspice version and the
netlist under `BUILD` or `$PDK_ROOT` with its SHA-256. signoff's `rebuilt` check holds each
sample equal to the one CI builds, outside its comments and date.

The library figures above come from runs made before each output carried its own
max_capacitance (section 2). A run of `make library` or `make library-ext` at this commit
writes a smaller max_capacitance on the second output of fa_1 and fa_4, moves ha_2's load axis
out to its SUM limit, and moves the last load of o2bb2ai_1 (and of xor3_1 and fa_4 at one
source corner) by a rounding digit. It has not been run yet, so the sign-offs above stand for
the libraries of b60baa8 and 5dd21f2.

Not met, each with its row in [signoff/pending](signoff/pending):
- the CPU budgets. The plain library's characterisation took 9.56 CPU-hours against 3 and a
  corner 76-112 CPU-minutes against about 25, and the extracted library's 10.10 CPU-hours
  (section 1). fa_1 and o2bb2ai_1 took 13-21 and 16-27
  CPU-minutes a corner against 5 and 8 in that run. The CI sample stage and the whole `.ci/run`
  are given in section 1.1;
- every part of the specification not built yet: MIS, chains, SDF, Yosys mapping, estimators,
  the power bounds;
- the 10 % bound over timed paths, whose chains are not built (`part:chain_builder`). It already
  fails under OpenSTA at tt_025C_1v20 on paths from o2bb2ai_1's A1_N or A2_N to a rising Y that
  drives four cells. OpenSTA gives Y the slew of the slower B1 and B2 arcs, even where those
  inputs are held by case analysis.

`make cost` characterises the CI cells at tt_025C_1v20 three ways side by side, each from an
empty cache: commit c8ef75c as it was (every load of a slew row as a copy in one analysis),
and this commit in the copies and the alter layouts, from the plain netlists. `make report`
adds its table as the last section of [reports/ci_sample.md](reports/ci_sample.md), where make
cost has written it. The table there was written by `make cost` at 1b46cd3.

Choices a library engineer would ask about:
- ngspice runs in batch mode (`ngspice -b`). The deck's own control section runs the tour at
  each load and then each settled start at each load (`alter` of the load capacitors and the
  sources, a new DC operating point each) and writes one binary raw file. One copy an analysis
  costs less than seven copies in one analysis, whose edges all set one shared time step
  (`make cost` measures both layouts side by side).
- Models: the section of the kit's `libs.tech/combined/sky130.lib.spice` for the corner's
  process, with its parameters and continuous models but without its legacy discrete models
  (RF, vpp capacitors, SONOS, SRAM), which no logic cell uses. With the kit's whole section one
  operating point of fa_1 at tt took 8.2 s of ngspice CPU, and with Orsac's 0.38 s (`ngspice -b`
  on a deck of the models, the cell and the operating point, at commit d91ea7d).
  `tests/test_sim.py` runs one deck both ways and finds every delay, slew and energy identical.
- Simulator tolerances `reltol=1e-4 trtol=1 chgtol=1e-15` (see `orsac/decks.py`), chosen
  against a reference run at reltol 1e-6, trtol 1, chgtol 1e-16 and a ten times finer step:
  delay within 0.5 % or 0.5 ps and slew within 1 %, which `tests/test_sim.py` holds for fa_1
  at both CI corners. Output crossings are read from the cubic through the four samples
  around them; inputs, straight ramps, linearly.
- Grids: the nearest shipped corner's index grids, then up to five rounds of gained points and
  interval checks (`orsac/grid.py`, `gain_round` in `orsac/char.py`). Each added point is listed
  in the run summary, the Liberty comment and the report.
  - Slews past the last. The axis reaches the largest output slew the cell produces at its
    max_capacitance. The last point is that slew rounded up to the grid's digits (six
    significant digits on the kit's grids), and the points between it and the shipped last are
    spaced at no more than the grid's largest step ratio, at most four of them. A later round
    extends the axis again only where the output slew passes the last point by more than 5 %.
  - Intervals with one neighbour. The first and the last interval of each axis of the shipped
    grid, and every interval past its last slew, are settled once by simulation. The midpoint is
    run at the two ends of the other axis and compared with the chord, as OpenSTA reads the
    table there. Where every table holds within 5 % or 2 ps, no point is added. Where one misses,
    the midpoint joins the grid as a whole row or column, and each half is settled the same way
    in the next round. No other gained point starts a check. A check costs two grid points.
  - Other intervals. The midpoint is added where the bend estimated from the grid's own values
    (the parabola through the interval's ends and each outer neighbour) passes the 5 % or 2 ps
    bound.
- Internal energy: the window's supply energy less each state's leakage and the load's C*V^2 of
  rising outputs, split evenly among the outputs that switched (OpenSTA adds them up).

## 6. Layout

    orsac/        Python package in floors (below), the command layer (cli) on top
    scripts/      studies apart from the flow: plain against extracted netlists, and the
                  second simulation of the deep tour (deep_replay.py)
    decks/        jinja2 SPICE deck templates
    corners.toml  the operating points
    signoff/      sign-off configurations, locked limits copies, pending list, active list
    samples/      a committed Liberty sample of each CI configuration
    tests/        unit tests; cases/ inputs written here; faults/ deliberate test bugs
    reports/      short committed reports, each naming the command and commit that made it;
                  reports/hd_adders/ holds the library's error histograms
    doc/          the reviews of the plan and where each finding stands (doc/design_review.rst)

The modules of `orsac/` sit in the floors of the following table, the top floor first. A module
imports only modules on floors below its own, and only at its top, never inside a function
(`tests/test_layers.py`).

| floor | modules | what they hold |
|---|---|---|
| 17 | cli | the command layer: arguments, exit codes |
| 16 | report | summaries, ranked tables, histograms in reports |
| 15 | library | the merge of a corner, the pending check |
| 14 | gate | the unseen-points gate and its verdicts |
| 13 | ranked, deep, faultdeck | the report deck, the deep tour, the fault deck |
| 12 | char | the method: auxiliary deck, arc decks, grid rounds, the cell model |
| 11 | grid | grid points gained, intervals settled |
| 10 | runs | the pool of cores, the run-folder lock, one deck's run |
| 9 | compare | written tables against fresh rows |
| 8 | corners, cells, extract, provenance | corners file, kit subcircuits, extraction, commit |
| 7 | kit | the shipped headers and grids |
| 6 | ngspice, measure, decks | batch runs and cache; crossings and slews; templates |
| 5 | histogram | error bins and their PNG |
| 4 | arcs, liberty | worst over histories, when arcs; Liberty I/O |
| 3 | build | the build folder's layout |
| 2 | readback, transitions, model, boolexpr | checked readers, tours, data, functions |
| 1 | textfile | UTF-8 text and TOML, counts in words |

The later parts (mis, chain, estimate, power, sta) take char's floor. The plan's layout lists
kit, corners and cells on one floor, and so on; where two modules of one line import each
other, the table gives the imported one the floor below, and it places extract, provenance,
readback and deep, which the plan's listing lacks.

References (cited by title and section): "An Improved Input Test Pattern for Characterization of
Full Adder Circuits" (sect. II: the 64/44 transitions and the transition delay), "Estimating the
Maximum Propagation Delay of 4-bit Ripple Carry Adder", "Comparison of Various Ripple Carry
Adders: A Review", "Design of Ripple Carry Adders" (notes).
