# The project's review table

One row per finding of the design review of the plan (R1-R12), naming the test or run that
shows its fix holds in Orsac as built, or the later part it waits for. The cases of the second
review of the plan are in [doc/design_review.rst](../doc/design_review.rst).

| id | finding | where the fix holds | shown by |
|---|---|---|---|
| R1 | arc delays taken to the last changing output | `orsac/char.py` `measure_window`: each output's own last crossing; the transition delay runs to the last changing output | `tests/test_char.py::test_each_output_is_timed_at_its_own_crossing` (fa_1-like window, A rising from B=1: COUT and SUM a stage apart); `tests/test_sim.py::test_second_simulation_by_ngspice_meas` (fa_1 at tt_025C_1v80, 010 -> 011: COUT and SUM delays, slews and the transition delay against ngspice's own `.meas` on a separate deck, within 1 % or 1 ps) |
| R2 | worst-over-histories values judged against one-history runs | `orsac/arcs.py` `history_spread`: per arc class, the worst history against the settled start (the history signoff re-simulates) and the factor it needs on 5 % / 2 ps | `tests/test_arcs.py::test_history_spread_against_the_settled_start`; the figures per cell, corner and arc class in `reports/ci_sample.md`: at tt_025C_1v20 fa_1's delay spread is 1.13 and its slew spread 1.47 of the bound, so `signoff/ci_sample.toml` sets `[models] wider` of 1.15 (delay) and 1.5 (slew) with those reasons; `orsac wider` (tests/ci.sh) fails when a fresh run's spread is not covered or a factor stands without a measured need (`tests/test_report.py::test_wider_just_past_each_limit`) |
| R3 | every grid copy walking the MIS and report transitions | copies walk only the single-input (history, previous, current) tour plus the settled starts | `tests/test_transitions.py` (264 windows for 168 triples, 1,664 for 960, each triple once, the lower bound met); MIS and ranked reports wait for `part:mis_tables` and `part:ranked_reports` |
| R4 | cache key without the measuring code and included files | `orsac/ngspice.py` `cache_key`: deck text, every file reached through `.lib`/`.include` (section-aware), ngspice version, source of `ngspice.py`, `measure.py`, `char.py`, and the measuring context | `tests/test_ngspice.py::test_each_key_part_changes_the_key`, `::test_measuring_source_digest_covers_measure_py`; the fault deck empties its build folder, cache included (`orsac/faultdeck.py`) |
| R5 | Fig. 1 pattern and Table 1 garbled | waits for the estimators | `part:estimators` in signoff/pending |
| R6 | signoff gives ERROR with no library | this slice writes real Liberty for the CI sample; `make signoff` runs only the configurations in `signoff/active` and fails unless the last line is SIGNOFF PASS or OPEN | the `signoff` stage of `make test` (tests/ci.sh) |
| R7 | leakage counted in internal energy | `measure_window`: each state's DC leakage over its part of the window is taken out, and the load's C*V^2 of each rising output | `tests/test_char.py::test_energy_account_by_hand`; `tests/test_sim.py::test_energy_does_not_grow_with_the_window` (fa_1, window doubled: every window's energy moves by less than 0.5 fJ) |
| R8 | changing output timed at its first crossing | `orsac/measure.py` `output_edge`: last crossing; an odd count above one is a reported hazard, an even count an error; a crossing on a steady output is a reported glitch | `tests/test_measure.py` (hazard with 3 crossings timed at the last, even count fails, glitch, negative delay, missing crossing, unsettled end, skewed inputs) |
| R9 | fault stage cannot re-simulate a cell-corner | `orsac/faultdeck.py`: fa_1 at tt_025C_1v80, one copy, the 264-window tour and 24 settled starts, empty cache | signoff's `faults` check on `[[fault]] min_over_histories` in `signoff/ci_sample.toml`, run in every CI |
| R10 | raw files past the worker's memory | batch ngspice writing binary raw, read through numpy memmap and deleted after measurement; `char.split_loads` splits a row's copies to keep a raw file under 256 MB | `tests/test_char.py::test_rows_split_to_stay_under_the_raw_limit`; `tests/test_measure.py` raw-reader tests (cut and garbled files fail) |
| R11 | library and make lib past any issue | `make lib CORNER=...` builds one corner; grid points gained are listed | the whole library waits for the next issue (hd_adders rows in signoff/pending) |
| R12 | 3-bit nightly past a working day | waits for the chain builder | `part:exhaustive_3bit_nightly` in signoff/pending |
