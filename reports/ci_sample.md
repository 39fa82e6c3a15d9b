# CI sample: characterisation and sign-off summary

Made by `make test` (tests/ci.sh: `make ci-samples`, `make signoff`, `orsac report`). The runs were made at commit 7b848fd with ngspice-45, as their summaries name them, and this report by orsac/report.py at commit 7b848fd.

Sign-off (`signoff run signoff/ci_sample.toml`, signoff 1.6c): **PASS**.

Sign-off (`signoff run signoff/ci_sample_o2bb2ai_1.toml`, signoff 1.6c): **PASS**.

Sign-off (`signoff run signoff/ci_sample_ext.toml`, signoff 1.6c): **PASS**.

- kit_median_error_tt_025C_1v80_extracted_pct = 8.61 % (bound 10 % for extracted netlists)

The corners of this run, from the run summaries:

| corner | temperature C | device models |
|---|---|---|
| tt_025C_1v20 | 25 | within their -40..125 C |
| tt_025C_1v80 | 25 | within their -40..125 C |

Each cell at each corner, with the ngspice runs and CPU that ran and the decks whose results came from the cache, counted apart. A cell characterised from its extracted netlist is marked so. The measuring time is the CPU that Python spent reading and measuring the raw files, and it is held under 0.1 of ngspice's CPU. A ratio at or past that bound is marked.

| cell | corner | sign-off items | when arcs | grid points added (slew ns; load pF) | ngspice runs (char + gate) | CPU s (char + gate) | measuring s (char + gate) | measuring / ngspice | decks from the cache | hazards | glitches |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fa_1 | tt_025C_1v20 | pass | 16 | 2.204, 2.909, 5.64; none | 21 + 4 | 882 + 51 | 15.7 + 1.1 | 0.02 | 0 + 1 | 0 | 183 |
| o2bb2ai_1 | tt_025C_1v20 | pass | 12 | 3.06, 6.244; none | 18 + 4 | 1241 + 74 | 43.0 + 3.3 | 0.04 | 0 + 1 | 0 | 134 |
| fa_1 (extracted) | tt_025C_1v80 | pass | 16 | 1.667; none | 16 + 4 | 807 + 63 | 13.2 + 1.1 | 0.02 | 0 + 1 | 0 | 531 |

Unseen-points gate (worst error per timing table, bound 5 % or 2 ps; Liberty as OpenSTA interpolates it against fresh ngspice, worst over histories):

| cell | corner | table | points | worst error % | ps | of the bound | at |
|---|---|---|---|---|---|---|---|
| fa_1 | tt_025C_1v20 | cell_rise | 125 | -1.34 | -22.94 | 0.27 | CIN->COUT positive_unate default (4.275 ns, 0.0009015 pF) |
| fa_1 | tt_025C_1v20 | cell_fall | 125 | -0.99 | -30.51 | 0.20 | CIN->COUT positive_unate A&!B (4.275 ns, 0.0009015 pF) |
| fa_1 | tt_025C_1v20 | rise_transition | 125 | +2.78 | +3.17 | 0.56 | B->COUT positive_unate default (4.275 ns, 0.0009015 pF) |
| fa_1 | tt_025C_1v20 | fall_transition | 125 | +2.54 | +3.74 | 0.51 | CIN->SUM positive_unate default (4.275 ns, 0.0009015 pF) |
| o2bb2ai_1 | tt_025C_1v20 | cell_rise | 80 | -1.70 | -23.79 | 0.34 | A2_N->Y positive_unate A1_N&B1&B2 (4.652 ns, 0.0008275 pF) |
| o2bb2ai_1 | tt_025C_1v20 | cell_fall | 80 | -2.04 | -61.34 | 0.41 | B2->Y negative_unate !A1_N&A2_N&!B1 (4.652 ns, 0.05445 pF) |
| o2bb2ai_1 | tt_025C_1v20 | rise_transition | 80 | +1.10 | +1.35 | 0.22 | A1_N->Y positive_unate default (4.652 ns, 0.0008275 pF) |
| o2bb2ai_1 | tt_025C_1v20 | fall_transition | 80 | +0.61 | +7.90 | 0.12 | B2->Y negative_unate !A1_N&!A2_N&!B1 (4.652 ns, 0.05445 pF) |
| fa_1 (extracted) | tt_025C_1v80 | cell_rise | 125 | -0.54 | -1.03 | 0.11 | B->COUT positive_unate default (0.03809 ns, 0.006122 pF) |
| fa_1 (extracted) | tt_025C_1v80 | cell_fall | 125 | -0.95 | -6.27 | 0.19 | B->COUT positive_unate A&!CIN (0.2024 ns, 0.04157 pF) |
| fa_1 (extracted) | tt_025C_1v80 | rise_transition | 125 | +0.36 | +0.33 | 0.07 | A->SUM negative_unate default (0.03809 ns, 0.006122 pF) |
| fa_1 (extracted) | tt_025C_1v80 | fall_transition | 125 | -1.46 | -1.21 | 0.29 | A->SUM negative_unate default (0.03809 ns, 0.006122 pF) |

History spread: worst history against the settled start that signoff re-simulates, per timing table; a factor above 1 would need signoff's `[models] wider`.

| cell | corner | table | spread % | spread ps | factor on 5 % or 2 ps |
|---|---|---|---|---|---|
| fa_1 | tt_025C_1v20 | cell_rise | 5.59 | 13.74 | 1.12 |
| fa_1 | tt_025C_1v20 | cell_fall | 3.43 | 39.30 | 0.69 |
| fa_1 | tt_025C_1v20 | rise_transition | 7.16 | 10.44 | 1.43 |
| fa_1 | tt_025C_1v20 | fall_transition | 5.09 | 13.68 | 1.02 |
| o2bb2ai_1 | tt_025C_1v20 | cell_rise | 0.15 | 1.08 | 0.03 |
| o2bb2ai_1 | tt_025C_1v20 | cell_fall | 0.08 | 1.48 | 0.02 |
| o2bb2ai_1 | tt_025C_1v20 | rise_transition | 2.70 | 15.15 | 0.54 |
| o2bb2ai_1 | tt_025C_1v20 | fall_transition | 6.49 | 31.92 | 1.30 |
| fa_1 (extracted) | tt_025C_1v80 | cell_rise | 4.69 | 8.85 | 0.94 |
| fa_1 (extracted) | tt_025C_1v80 | cell_fall | 3.21 | 14.01 | 0.64 |
| fa_1 (extracted) | tt_025C_1v80 | rise_transition | 5.05 | 3.40 | 0.89 |
| fa_1 (extracted) | tt_025C_1v80 | fall_transition | 3.48 | 5.37 | 0.70 |

## Settled start

Table entries (delay, per side state and grid point) whose worst history is the settled start (run from its own DC operating point), and the most by which the settled start exceeds the worst tour history there.

| cell | corner | entries | settled start worst | largest excess ps | % |
|---|---|---|---|---|---|
| fa_1 | tt_025C_1v20 | 2520 | 1349 | 28.52 | 0.72 |
| o2bb2ai_1 | tt_025C_1v20 | 1512 | 877 | 25.53 | 1.95 |
| fa_1 (extracted) | tt_025C_1v80 | 2016 | 1108 | 7.78 | 0.99 |

## CI stages

The stages of tests/ci.sh that finished before this report are given below with their wall time against the budget of the specification, 56 minutes for the whole run. A stage past its budget shows by how much, rounded up to the tenth of a minute.

| stage | wall time min | budget min | within budget |
|---|---|---|---|
| install | 1.0 | 1 | yes |
| unit-tests | 2.4 | 3 | yes |
| ci-samples | 27.3 | 34 | yes |
| signoff | 1.8 | 3 | yes |
| report | 0.1 | 1 | yes |
| total | 32.5 | 42 | yes |

## Slowest unit tests

The 15 slowest unit tests of the unit-tests stage, as pytest gives them with `--durations=15`:

```
47.46s call     tests/test_sim.py::test_options_against_the_reference[tt_025C_1v80]
40.67s call     tests/test_sim.py::test_options_against_the_reference[tt_025C_1v20]
39.09s call     tests/test_sim.py::test_pin_capacitance_against_the_reference[tt_025C_1v80]
33.46s call     tests/test_sim.py::test_pin_capacitance_against_the_reference[tt_025C_1v20]
15.98s setup    tests/test_sim.py::test_errors_catch_a_swapped_edge_and_a_doubled_slew
11.20s call     tests/test_sim.py::test_second_simulation_by_ngspice_meas
9.15s call     tests/test_sim.py::test_model_section_equals_the_kit_library
7.34s call     tests/test_kit.py::test_cell_every_adder_cell_at_every_corner[fa_1]
7.00s call     tests/test_stop.py::test_a_rerun_after_sigterm_is_not_refused
4.71s call     tests/test_histogram.py::test_command_writes_both_files_for_each_corner
3.67s call     tests/test_cli.py::test_the_cache_lives_in_the_named_build_folder
3.67s call     tests/test_makefile.py::test_a_run_summary_cut_short_stops_the_gate_target
3.56s call     tests/test_stop.py::test_sigterm_ends_the_runs_and_exits_143
3.49s call     tests/test_stop.py::test_sigkill_ends_the_runs_through_the_parent_death_signal
2.94s call     tests/test_sim.py::test_altered_loads_equal_copies_in_one_analysis
```

## Deck layout cost

The runs below characterised each cell at tt_025C_1v20 side by side on one machine, each from an empty cache, by `make cost` at commit 1b46cd3. CPU is ngspice's own, auxiliary deck included; the ratio is to the first run of the same cell.

| cell | run | layout | options | processes | CPU s | copy-windows | ms a copy-window | ratio |
|---|---|---|---|---|---|---|---|---|
| fa_1 | c8ef75c as it was | not recorded | not recorded | 8 | 700 | 14112 | 49.6 | 1.00 |
| fa_1 | copies layout | copies | reltol=1e-4 trtol=1 chgtol=1e-15 | 8 | 630 | 14112 | 44.7 | 0.90 |
| fa_1 | alter layout | alter | reltol=1e-4 trtol=1 chgtol=1e-15 | 8 | 379 | 14112 | 26.8 | 0.54 |
| o2bb2ai_1 | c8ef75c as it was | not recorded | not recorded | 9 | 832 | 96768 | 8.6 | 1.00 |
| o2bb2ai_1 | copies layout | copies | reltol=1e-4 trtol=1 chgtol=1e-15 | 9 | 844 | 96768 | 8.7 | 1.01 |
| o2bb2ai_1 | alter layout | alter | reltol=1e-4 trtol=1 chgtol=1e-15 | 9 | 667 | 96768 | 6.9 | 0.80 |
