# Reviews of the plan

## 1. First review

The design review of the plan raised twelve findings, R1 to R12. The table below gives one row
per finding. It names where the fix holds in Orsac as built and the test or run that shows it,
or the later part the finding waits for.

| id | finding | where the fix holds | shown by |
|---|---|---|---|
| R1 | arc delays taken to the last changing output | `orsac/char.py` `measure_window`: each output's own last crossing; the transition delay runs to the last changing output | `tests/test_char.py::test_each_output_is_timed_at_its_own_crossing` (fa_1-like window, A rising from B=1: COUT and SUM a stage apart); `tests/test_sim.py::test_second_simulation_by_ngspice_meas` (fa_1 at tt_025C_1v80, 010 -> 011: COUT and SUM delays, slews and the transition delay against ngspice's own `.meas` on a separate deck, within 1 % or 1 ps) |
| R2 | worst-over-histories values judged against one-history runs | `orsac/arcs.py` `history_spread`: per arc class, the worst history against the settled start (the history signoff re-simulates) and the factor it needs on 5 % / 2 ps | `tests/test_arcs.py::test_history_spread_against_the_settled_start`; the figures per cell, corner and arc class in `reports/ci_sample.md`: at tt_025C_1v20 fa_1's delay spread is 1.12 and its slew spread 1.43 of the bound, so `signoff/ci_sample.toml` sets `[models] wider` of 1.15 (delay) and 1.45 (slew) with those reasons; `orsac wider` (tests/ci.sh) fails when a fresh run's spread is not covered or a factor stands without a measured need (`tests/test_report.py::test_wider_just_past_each_limit`); over the library (`make library` at 13cafdd) the largest spread is 1.54 of the bound on delay (fa_1 at tt_025C_1v00) and 1.77 on slew (fa_1 at ss_125C_1v14), so `signoff/hd_adders.toml` sets 1.55 and 1.80, and no class passes signoff's 2 (reports/hd_adders.md, history spread per arc class) |
| R3 | every grid copy walking the MIS and report transitions | copies walk only the single-input (history, previous, current) tour plus the settled starts; the ranked report runs on one copy at the reference slew and load in its own process (`orsac/ranked.py`, `transitions.full_tour`) | `tests/test_transitions.py` (264 windows for 168 triples, 1,664 for 960, each triple once, the lower bound met; the full tour holds 36, 392 and 3,600 triples once each); `tests/test_ranked.py`; the report decks of the library took 89 to 102 s of ngspice CPU a corner for all six cells together and at most 43 s a cell-corner (o2bb2ai_1 at tt_025C_1v80), within the 2 CPU-minutes a cell-corner (reports/hd_adders.md); MIS waits for `part:mis_tables` |
| R4 | cache key without the measuring code and included files | `orsac/ngspice.py` `cache_key`: deck text, every file reached through `.lib`/`.include` (section-aware), ngspice version, source of `ngspice.py`, `measure.py`, `char.py`, and the measuring context | `tests/test_ngspice.py::test_each_key_part_changes_the_key`, `::test_measuring_source_digest_covers_measure_py`; the fault deck empties its build folder, cache included (`orsac/faultdeck.py`) |
| R5 | Fig. 1 pattern and Table 1 garbled | waits for the estimators | `part:estimators` in signoff/pending |
| R6 | signoff gives ERROR with no library | this slice writes real Liberty for the CI sample; `make signoff` runs only the configurations in `signoff/active` and fails unless the last line is SIGNOFF PASS or OPEN | the `signoff` stage of `make test` (tests/ci.sh) |
| R7 | leakage counted in internal energy | `measure_window`: each state's DC leakage over its part of the window is taken out, and the load's C*V^2 of each rising output | `tests/test_char.py::test_energy_account_by_hand`; `tests/test_sim.py::test_energy_does_not_grow_with_the_window` (fa_1, window doubled: every window's energy moves by less than 0.5 fJ) |
| R8 | changing output timed at its first crossing | `orsac/measure.py` `output_edge`: last crossing; an odd count above one is a reported hazard, an even count an error; a crossing on a steady output is a reported glitch | `tests/test_measure.py` (hazard with 3 crossings timed at the last, even count fails, glitch, negative delay, missing crossing, unsettled end, skewed inputs) |
| R9 | fault stage cannot re-simulate a cell-corner | `orsac/faultdeck.py`: fa_1 at tt_025C_1v80, one copy, the 264-window tour and 24 settled starts, empty cache | signoff's `faults` check on `[[fault]] min_over_histories` in `signoff/ci_sample.toml`, run in every CI |
| R10 | raw files past the worker's memory | batch ngspice writing binary raw, read through numpy memmap and deleted after measurement; `char.split_loads` splits a slew row's loads into decks whose raw file (every analysis of the deck) stays under 256 MB | `tests/test_char.py::test_rows_split_to_stay_under_the_raw_limit`; `tests/test_measure.py` raw-reader tests (cut and garbled files fail) |
| R11 | library and make lib past any issue | `make lib CORNER=...` builds one corner, `make library` all seven, one ngspice run a cell-corner at a time and as many cell-corners at once as JOBS; grid points gained are listed in the run summary, the Liberty comment and the report | `make library` at 13cafdd: 6.93 CPU-hours against 3, 40-90 CPU-minutes a corner against about 25, 31 of 42 cell-corners gaining more than two points on an axis (`miss:budget_library_cpu` in signoff/pending; reports/hd_adders.md) |
| R12 | 3-bit nightly past a working day | waits for the chain builder | `part:exhaustive_3bit_nightly` in signoff/pending |

## 2. Second review

The second review found four cases, S1 to S4, by reading the plan and the specification
(issue 5). Each was taken with the first slice of Orsac. This section records, for each case
that held for the plan, what was seen and where the rule now stands. The figures name the run
that made them.

The cases and where each stands are listed in the table below.

| id | case | held | where it stands |
|---|---|---|---|
| S1 | The arc tour leaves out the settled start | yes | fixed at the cause |
| S2 | Internal energy counted twice when both outputs switch | yes | fixed at the cause, OpenSTA power report not done |
| S3 | The own accuracy gates may be widened to twice their limit | for the plan's text | Orsac's gates have no wider bound |
| S4 | The MIS error bound grows with the skew | for the plan's text | on the pending list until the MIS tables are built |

### 2.1 S1, the arc tour leaves out the settled start

The case held. The tour's triples are (history, previous, current) with the history different
from the previous state. A transition out of a long-held state, the start that signoff and
write_path_spice use, was therefore never simulated. The tour held 168 triples for fa_1 and 960
for o2bb2ai_1.

The case was fixed at the cause. Every arc deck now runs each single-input transition again
from its own DC operating point after the tour (`settled` in `decks/arc.sp.j2`). There are 24
settled starts for fa_1 and 64 for o2bb2ai_1, so a copy holds 192 and 1,024 triples. The settled
start takes part in the worst value of every table entry and in the unseen-points gate, which
uses the same decks. It is also the history against which `arcs.history_spread` measures the
spread (R2). How often the settled start is the worst history, and by how much it exceeds the
worst tour history there, is given in `reports/ci_sample.md` (section "Settled start").

### 2.2 S2, internal energy counted twice when both outputs switch

The case held. Taking the whole window's supply energy as each switching output's arc energy
makes OpenSTA count it twice, because OpenSTA adds the internal energy of every switching
output.

The case was fixed at the cause. `char.measure_window` takes out each state's leakage over its
part of the window and the C*V^2 of every rising output's load. What remains is split evenly
among the outputs that switched, so the tables of one event add up to its energy once
(`tests/test_char.py::test_energy_account_by_hand`). For fa_1, signoff's energy item reads the two
outputs' shares against the supply energy of the event. An OpenSTA power report of one such
transition against the supply energy has not been done.

### 2.3 S3, the own accuracy gates may be widened to twice their limit

The case held for the plan's text. In Orsac the own gates have no wider bound. `orsac/gate.py`
judges every unseen point against 5 % or 2 ps (`arcs.TOL_PCT`, `arcs.TOL_NS`). A miss fails the
run and leaves the cell out of the merged library, and nothing in the project can set another
bound. A wider factor exists only as signoff's `[models] wider` for its arcs check, where the
specification allows it. The factors set for the CI sample and the spread they rest on are
given under R2 in section 1. `tests/test_arcs.py::test_tolerance_just_past_each_limit` holds the
bound.

### 2.4 S4, the MIS error bound grows with the skew

The case held for the plan's text. The MIS tables and their playback are not built yet. The rule
is in the description of `part:mis_tables` in `signoff/pending`. The playback bound is 5 % of the
single-input arc delay (or 2 ps), without the skew. The departure is measured against the output
time STA predicts from the input arrival times plus their arcs. The case stands on the pending
list as `miss:review2_mis_skew_bound` until the part is built.

## 3. Third review

The third review found five cases, T1 to T5, after the library had landed. The table below
gives where each stands and the run that covers it.

| id | case | where it stands | shown by |
|---|---|---|---|
| T1 | The CI split cannot be configured under the old lock | The lock holds the split. `signoff/ci_sample.toml` holds fa_1 at tt_025C_1v80 and tt_025C_1v20, and `signoff/ci_sample_o2bb2ai_1.toml` holds o2bb2ai_1 at tt_025C_1v20. Each has its own committed sample under `samples/` with a `[[rebuilt]]` entry and its own wider factors, and both are listed in `signoff/active`. | The clean-clone CI at 0b15be4 (`taskset -c 0,1 bash .ci/run`): SIGNOFF PASS for both configurations, `orsac wider` passed for each (reports/ci_sample.md) |
| T2 | The stage budget does not close once midpoints are kept as whole rows | Budgets are restated per grid point. `make ci-sample` runs the decks of its three cell-corners in one pool, one ngspice run a core. tests/ci.sh prints each stage's time beside its budget, and reports/ci_sample.md carries the table. The check of one-neighbour intervals, which replaces the kept rows, comes with the library issue. | The same run: the CI sample stage took 26.6 minutes against 20, and the whole run 32.5 minutes (reports/ci_sample.md, section CI stages) |
| T3 | One transition alone can never meet 1 fJ in OpenSTA | Waits for the power checks. | `part:power_bounds` in signoff/pending |
| T4 | The hidden share is charged again on multi-input transitions | Waits for the hidden-power tables. | `part:hidden_power` in signoff/pending |
| T5 | The one-neighbour rule applies to its own kept point | Waits for the one-neighbour intervals of the library issue. The grid of today gains midpoints by the between-point estimate alone. | not built |
