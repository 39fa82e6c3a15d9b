# Orsac

Operating-point Ripple Stage Adder Characteriser. Orsac characterises the adder cells of
sky130_fd_sc_hd (fa_1, fa_4, ha_2, maj3_2, xor3_1, o2bb2ai_1) with its own ngspice runs at
supplies and temperatures for which the kit ships no Liberty corner, writes Liberty that
OpenSTA and Yosys read, and measures how far history-dependent delay departs from the
single-input arcs OpenSTA times.

Brought up so far: **fa_1** and **o2bb2ai_1**, at tt_025C_1v80 (the shipped point, kept to
compare with the kit's tables) and tt_025C_1v20. Everything of the specification not built yet
stands in [signoff/pending](signoff/pending).

## 1. The two commands

    make lib      # every cell brought up so far at tt_025C_1v20 -> build/lib/orsac_hd__tt_025C_1v20.lib
    make test     # what CI runs: unit tests, the CI sample afresh, its sign-off

Both set up what they need on a fresh machine: a virtual environment in `.venv` with jinja2,
numpy, pandas, liberty-parser and pytest from PyPI. `.ci/run` is CI. It checks the tools,
builds a fresh environment and calls `make test`.

The tools each command needs are listed below. The kit is read where it lies,
`$PDK_ROOT/sky130A` (default `/opt/pdk`).

| command | needs on PATH |
|---|---|
| `make lib` | `ngspice` (45) and `python3` (3.11 or later, with venv) |
| `make test` | the same, and `sta` (OpenSTA), `yosys` and `signoff` |

`signoff` is the project's sign-off command, a tool the project needs. `make signoff` runs
`signoff run` on every configuration listed in [signoff/active](signoff/active). Only a last
line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on the pending
list, which is not a sign-off.

`make lib` takes these variables.

| variable | default | meaning |
|---|---|---|
| `CORNER` | `tt_025C_1v20` | a corner of [corners.toml](corners.toml) |
| `CELLS` | `fa_1 o2bb2ai_1` | the cells, short names |
| `JOBS` | every core the run may use | ngspice runs at once, one thread each |
| `BUILD` | `build` | run folders, tables, Liberty and the result cache (`BUILD/cache`) |

`make test` always builds in `./build`, because the sign-off configurations name
`build/lib`. The options of each step are shown by `orsac char --help` (likewise `gate`,
`merge`).

`make lib` was timed from a fresh clone, its environment included, pinned to a number of cores
of the 8-core machine with `taskset`. Both runs start from an empty cache. The machine was
shared, so the same decks took different CPU in the two runs. Both wrote byte-identical
merged Liberty.

| run | cores | wall time | CPU time | ngspice CPU (characterisation + gate) |
|---|---|---|---|---|
| `make lib` at commit a54d297 | 4 | 6 min 36 s | 1,016 s | 775 s + 72 s |
| `make lib` at commit 57b615d | 2 | 14 min 27 s | 1,396 s | 1,052 s + 124 s |

Each run prints its progress on stderr. There is a line as each deck starts and ends, with
"k of N" for the cell and corner, and a line for the auxiliary deck, the gate and the merge.
Every error names the cell, the corner and the deck.

## 2. Corners

The operating points are the `[[corner]]` tables of [corners.toml](corners.toml). The
corners built so far are listed below.

| corner | process | VDD V | temperature C | built |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | fa_1, o2bb2ai_1 (the kit's own point, to compare with its tables) |
| tt_025C_1v20 | tt | 1.20 | 25 | fa_1, o2bb2ai_1 |
| tt_025C_1v00 | tt | 1.00 | 25 | not yet |
| ss_n40C_1v14 | ss | 1.14 | -40 | not yet |
| ss_125C_1v14 | ss | 1.14 | 125 | not yet |
| ff_n40C_1v26 | ff | 1.26 | -40 | not yet |
| ff_125C_1v26 | ff | 1.26 | 125 | not yet |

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

## 3. What a run does

For each cell and corner (see `orsac/char.py`, decks in `decks/`):

1. An auxiliary deck: a DC operating point per input state (leakage, each state's output
   levels), and two pilot copies walking every single-input transition: one at the largest slew
   and load, which sizes the windows; one at the reference slew and load, whose input sources
   give pin capacitance (charge over swing).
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

## 4. Build folder and cache

A run writes these files under its build folder (`BUILD`, default `build`).

| path | content |
|---|---|
| `cache/KEY.pkl` | the measured result of one deck |
| `run/CORNER/CELL/DECK/` | the deck, its ngspice log (the raw file is deleted once read) |
| `run/CORNER/CELL.lock` | held by the run of that cell and corner |
| `char/CORNER/CELL.json` | the run summary: ngspice runs, CPU, decks from the cache, grid, temperature |
| `lib/CORNER/CELL.lib` | one cell's Liberty |
| `gate/CORNER/CELL.json` | the unseen-points gate's verdict |
| `lib/orsac_hd__CORNER.lib` | the corner's merged library of passing cells |

A deck's result is cached under a key made from the rendered deck, the contents of every
included model file, the ngspice version and the measuring modules' source. Each entry holds a
SHA-256 digest of its own content. An entry that is cut short, edited or unreadable is refused
by name, dropped, and its deck runs again. The run summary counts the ngspice runs and their
CPU apart from the decks taken from the cache. CI starts from an empty cache.

Only one run at a time may work on a cell and corner in one build folder. A second one stops
at once and names the process that holds the lock. Runs of other cells or corners, or in
another build folder, go side by side.

## 5. Where it stands

The figures of the last CI sample run are in [reports/ci_sample.md](reports/ci_sample.md), with
the command and commit that made them: the sign-off verdict, the kit median at tt_025C_1v80,
the worst unseen-point error and the history spread per arc class, the `when` arcs, grid points
gained, ngspice runs, CPU time and decks from the cache per cell and corner, and the
temperature of each corner against the device models' range. A committed sample of the written
Liberty is [samples/orsac_hd__tt_025C_1v20.lib](samples/orsac_hd__tt_025C_1v20.lib); signoff's
`rebuilt` check holds it equal to the one CI builds.

The sample was rebuilt by `make ci-sample` at commit 1b46cd3, after the simulator tolerances
changed. Against the sample of commit c8ef75c its delays moved by at most 0.44 % (7.7 ps), its
slews by at most 1.76 % (o2bb2ai_1 fall_transition), its internal energies by at most 4.3 %
and its pin capacitances by at most 0.115 fF (4.0 %). The old pin capacitances were 0.117 fF
off a reference run of the auxiliary deck, and the new ones are within 0.003 fF of it.

Not met, and listed in [signoff/pending](signoff/pending) with the measured figures: the plan's
CPU budgets (fa_1 and o2bb2ai_1 took 6.5-8.5 and 11-17 CPU-minutes of ngspice a corner in
the clean-clone CI runs at 1d54fe5 and ffa832a, against 5 and 8, at the simulator tolerances that keep the delays within 0.5 % or 0.5 ps of a
reference run), and every part of the specification not built yet (the other four cells, the
other five corners, extracted netlists, ranked reports, histograms, MIS, chains, SDF, Yosys
mapping, estimators).

`make cost` characterises the CI cells at tt_025C_1v20 three ways side by side, each from an
empty cache: commit c8ef75c as it was (every load of a slew row as a copy in one analysis),
and this commit in the copies and the alter layouts. Its table is the last section of
[reports/ci_sample.md](reports/ci_sample.md).

Choices a library engineer would ask about:
- ngspice runs in batch mode (`ngspice -b`). The deck's own control section runs the tour at
  each load and then each settled start at each load (`alter` of the load capacitors and the
  sources, a new DC operating point each) and writes one binary raw file. One copy an analysis
  costs less than seven copies in one analysis, whose edges all set one shared time step
  (`make cost` measures both layouts side by side).
- Models: the section of the kit's `libs.tech/combined/sky130.lib.spice` for the corner's
  process, with its parameters and continuous models but without its legacy discrete models
  (RF, vpp capacitors, SONOS, SRAM), which no logic cell uses and which take about 6.5 s of
  every process's 7 s model load. `tests/test_sim.py` runs one deck both ways and finds every
  delay, slew and energy identical.
- Simulator tolerances `reltol=1e-4 trtol=1 chgtol=1e-15` (see `orsac/decks.py`), chosen
  against a reference run at reltol 1e-6, trtol 1, chgtol 1e-16 and a ten times finer step:
  delay within 0.5 % or 0.5 ps and slew within 1 %, which `tests/test_sim.py` holds for fa_1
  at both CI corners. Output crossings are read from the cubic through the four samples
  around them; inputs, straight ramps, linearly.
- Grids: the nearest shipped corner's index grids, plus the midpoint of any interval where the
  tables bend past the between-point bound (`orsac/grid.py`); each added point is listed in the
  run summary, the Liberty comment and the report.
- Internal energy: the window's supply energy less each state's leakage and the load's C*V^2 of
  rising outputs, split evenly among the outputs that switched (OpenSTA adds them up).

## 6. Layout

    orsac/        Python package, one module a stage (kit, corners, cells, transitions, decks,
                  ngspice, measure, arcs, liberty, char, gate, faultdeck, report, cli)
    decks/        jinja2 SPICE deck templates
    corners.toml  the operating points
    signoff/      sign-off configurations, locked limits copies, pending list, active list
    tests/        unit tests; cases/ inputs written here; faults/ deliberate test bugs
    reports/      short committed reports, each naming the command and commit that made it
    docs/         the reviews of the plan and where each finding stands (docs/review.md)

References (cited by title and section): "An Improved Input Test Pattern for Characterization of
Full Adder Circuits" (sect. II: the 64/44 transitions and the transition delay), "Estimating the
Maximum Propagation Delay of 4-bit Ripple Carry Adder", "Comparison of Various Ripple Carry
Adders: A Review", "Design of Ripple Carry Adders" (notes).
