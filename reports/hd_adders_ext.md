# hd_adders_ext: characterisation and sign-off summary

Made by `make library-ext`, `make signoff CONFIGS=hd_adders_ext` and `make report-lib-ext`; the runs at commit 5dd21f2, this report by orsac/report.py at commit 550de03.

The cells are characterised from the extracted netlists, the Magic extraction of the kit's layouts, capacitance only.

Sign-off (`signoff run signoff/hd_adders_ext.toml`, signoff 1.6c): **PASS**.

- kit_median_error_tt_025C_1v80_extracted_pct = 4.84 % (bound 10 % for extracted netlists)

The corners of this run, from the run summaries:

| corner | temperature C | device models |
|---|---|---|
| tt_025C_1v80 | 25 | within their -40..125 C |
| tt_025C_1v20 | 25 | within their -40..125 C |
| tt_025C_1v00 | 25 | within their -40..125 C |
| ss_n40C_1v14 | -40 | within their -40..125 C |
| ss_125C_1v14 | 125 | within their -40..125 C |
| ff_n40C_1v26 | -40 | within their -40..125 C |
| ff_125C_1v26 | 125 | within their -40..125 C |

## Cells and corners

Each cell at each corner is given below with its sign-off items, the timing table nearest its bound at the unseen points (of the 5 % or 2 ps bound), the largest history spread of delay and slew (of the same bound), the `when` arcs, the grid points gained and the ngspice CPU of characterisation, gate and report deck.

| cell | corner | sign-off items | unseen points: worst table | error % | ps | of the bound | spread delay | spread slew | when arcs | slews + loads gained | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fa_1 | tt_025C_1v80 | pass | fall_transition | -1.46 | -1.21 | 0.29 | 0.94 | 0.89 | 16 | 1 + 0 | 0 |
| fa_4 | tt_025C_1v80 | pass | fall_transition | -1.31 | -2.77 | 0.26 | 0.53 | 0.57 | 14 | 1 + 0 | 0 |
| ha_2 | tt_025C_1v80 | pass | fall_transition | +1.18 | +5.22 | 0.24 | 0.07 | 0.12 | 0 | 1 + 0 | 0 |
| maj3_2 | tt_025C_1v80 | pass | fall_transition | -1.69 | -1.30 | 0.34 | 0.66 | 0.59 | 6 | 1 + 0 | 0 |
| xor3_1 | tt_025C_1v80 | pass | cell_fall | -1.68 | -6.80 | 0.34 | 0.02 | 0.03 | 12 | 2 + 0 | 57 |
| o2bb2ai_1 | tt_025C_1v80 | pass | cell_fall | -2.01 | -14.52 | 0.40 | 0.01 | 0.90 | 6 | 3 + 0 | 0 |
| fa_1 | tt_025C_1v20 | pass | fall_transition | +2.00 | +3.97 | 0.40 | 1.43 | 1.33 | 16 | 3 + 0 | 0 |
| fa_4 | tt_025C_1v20 | pass | fall_transition | -2.29 | -12.77 | 0.46 | 0.74 | 0.83 | 14 | 2 + 0 | 0 |
| ha_2 | tt_025C_1v20 | pass | fall_transition | -1.82 | -1.92 | 0.36 | 0.09 | 0.22 | 0 | 3 + 0 | 0 |
| maj3_2 | tt_025C_1v20 | pass | fall_transition | +1.36 | +14.53 | 0.27 | 0.45 | 1.01 | 6 | 3 + 0 | 0 |
| xor3_1 | tt_025C_1v20 | pass | fall_transition | +3.01 | +4.17 | 0.60 | 0.02 | 0.05 | 12 | 3 + 0 | 61 |
| o2bb2ai_1 | tt_025C_1v20 | pass | cell_fall | -1.97 | -60.42 | 0.39 | 0.03 | 1.63 | 12 | 3 + 0 | 0 |
| fa_1 | tt_025C_1v00 | pass | fall_transition | +4.40 | +20.46 | 0.88 | 1.92 | 1.54 | 16 | 4 + 0 | 46 |
| fa_4 | tt_025C_1v00 | pass | fall_transition | -2.30 | -32.94 | 0.46 | 0.99 | 0.90 | 14 | 3 + 0 | 76 |
| ha_2 | tt_025C_1v00 | pass | fall_transition | -2.12 | -5.71 | 0.42 | 0.13 | 0.26 | 0 | 4 + 0 | 9 |
| maj3_2 | tt_025C_1v00 | pass | fall_transition | +1.77 | +40.43 | 0.35 | 0.47 | 1.18 | 6 | 5 + 1 | 18 |
| xor3_1 | tt_025C_1v00 | pass | fall_transition | +1.14 | +25.40 | 0.23 | 0.02 | 0.08 | 12 | 4 + 0 | 95 |
| o2bb2ai_1 | tt_025C_1v00 | pass | cell_fall | -1.73 | -197.95 | 0.35 | 0.04 | 1.68 | 12 | 5 + 0 | 24 |
| fa_1 | ss_n40C_1v14 | pass | fall_transition | -1.91 | -35.33 | 0.38 | 1.96 | 0.62 | 16 | 2 + 0 | 51 |
| fa_4 | ss_n40C_1v14 | pass | fall_transition | -1.19 | -33.17 | 0.24 | 1.10 | 0.27 | 10 | 2 + 0 | 80 |
| ha_2 | ss_n40C_1v14 | pass | fall_transition | -1.44 | -12.16 | 0.29 | 0.45 | 0.10 | 0 | 2 + 0 | 12 |
| maj3_2 | ss_n40C_1v14 | pass | rise_transition | +1.15 | +6.01 | 0.23 | 0.28 | 0.70 | 6 | 2 + 0 | 18 |
| xor3_1 | ss_n40C_1v14 | pass | fall_transition | +1.75 | +14.21 | 0.35 | 0.03 | 0.06 | 12 | 2 + 0 | 112 |
| o2bb2ai_1 | ss_n40C_1v14 | pass | fall_transition | +2.29 | +5.54 | 0.46 | 0.04 | 1.27 | 12 | 4 + 0 | 24 |
| fa_1 | ss_125C_1v14 | pass | fall_transition | -2.39 | -9.98 | 0.48 | 1.26 | 1.53 | 16 | 4 + 1 | 52 |
| fa_4 | ss_125C_1v14 | pass | fall_transition | -1.98 | -7.82 | 0.40 | 0.59 | 0.94 | 14 | 3 + 1 | 97 |
| ha_2 | ss_125C_1v14 | pass | fall_transition | -0.98 | -1.48 | 0.20 | 0.05 | 0.28 | 0 | 2 + 1 | 12 |
| maj3_2 | ss_125C_1v14 | pass | fall_transition | -1.74 | -5.76 | 0.35 | 0.64 | 1.18 | 6 | 2 + 2 | 19 |
| xor3_1 | ss_125C_1v14 | pass | cell_rise | -1.45 | -52.74 | 0.29 | 0.02 | 0.06 | 12 | 2 + 0 | 104 |
| o2bb2ai_1 | ss_125C_1v14 | pass | rise_transition | +2.17 | +256.65 | 0.43 | 0.01 | 1.12 | 6 | 3 + 0 | 24 |
| fa_1 | ff_n40C_1v26 | pass | fall_transition | +4.45 | +6.01 | 0.89 | 1.17 | 1.08 | 16 | 2 + 0 | 0 |
| fa_4 | ff_n40C_1v26 | pass | fall_transition | -2.48 | -9.31 | 0.50 | 0.65 | 0.67 | 14 | 2 + 0 | 0 |
| ha_2 | ff_n40C_1v26 | pass | fall_transition | +1.57 | +8.71 | 0.31 | 0.09 | 0.17 | 0 | 2 + 0 | 0 |
| maj3_2 | ff_n40C_1v26 | pass | fall_transition | -2.09 | -7.44 | 0.42 | 0.37 | 0.94 | 6 | 2 + 0 | 0 |
| xor3_1 | ff_n40C_1v26 | pass | fall_transition | +2.20 | +2.41 | 0.44 | 0.01 | 0.03 | 12 | 2 + 0 | 59 |
| o2bb2ai_1 | ff_n40C_1v26 | pass | cell_fall | -1.84 | -36.92 | 0.37 | 0.02 | 1.20 | 12 | 2 + 0 | 0 |
| fa_1 | ff_125C_1v26 | pass | cell_rise | -2.09 | -13.90 | 0.42 | 0.66 | 1.13 | 16 | 2 + 0 | 0 |
| fa_4 | ff_125C_1v26 | pass | fall_transition | +1.96 | +3.10 | 0.39 | 0.51 | 0.80 | 14 | 2 + 0 | 0 |
| ha_2 | ff_125C_1v26 | pass | cell_fall | -1.71 | -15.35 | 0.34 | 0.04 | 0.14 | 0 | 1 + 0 | 0 |
| maj3_2 | ff_125C_1v26 | pass | cell_fall | -1.65 | -33.01 | 0.33 | 0.68 | 1.10 | 6 | 1 + 0 | 0 |
| xor3_1 | ff_125C_1v26 | pass | cell_rise | -1.74 | -10.34 | 0.35 | 0.01 | 0.04 | 12 | 1 + 0 | 53 |
| o2bb2ai_1 | ff_125C_1v26 | pass | rise_transition | +2.63 | +60.00 | 0.53 | 0.03 | 0.79 | 6 | 1 + 0 | 0 |

## Plain against extracted netlists

The kit median error of each netlist at each corner where both sign-off reports give one is set below against the bound of that netlist. A figure past its bound is marked.

| corner | plain % | bound % | extracted % | bound % |
|---|---|---|---|---|
| tt_025C_1v80 | 19.34 | 25 | 4.84 | 10 |

The change of each timing table's median from the plain to the extracted netlist at tt_025C_1v80 is given below per cell, in % of the plain median. Each median is taken over the entries of the cell's written Liberty (build/lib/tt_025C_1v80/CELL.lib and build/lib_ext/tt_025C_1v80/CELL.lib) at the arcs that both libraries hold (the same pin, related_pin, timing_sense and when) and at the index points that both tables hold. The grids start from the same shipped grid and may have gained different points.

| cell | cell_rise % (entries) | cell_fall % (entries) | rise_transition % (entries) | fall_transition % (entries) | arcs in both | arcs in one only |
|---|---:|---:|---:|---:|---:|---:|
| fa_1 | +54.12 (1225) | +40.46 (1225) | +13.68 (1225) | +37.50 (1225) | 25 | 0 |
| fa_4 | +15.77 (1127) | +23.53 (1127) | +20.30 (1127) | +32.41 (1127) | 23 | 0 |
| ha_2 | +24.95 (294) | +17.15 (294) | +9.69 (294) | +16.06 (294) | 6 | 0 |
| maj3_2 | +19.71 (441) | +20.17 (441) | +12.72 (441) | +20.32 (441) | 9 | 0 |
| xor3_1 | +35.45 (882) | +48.69 (882) | +16.76 (882) | +41.26 (882) | 18 | 0 |
| o2bb2ai_1 | +23.55 (630) | +13.73 (630) | +21.08 (630) | +15.97 (630) | 10 | 0 |

## CPU

The ngspice CPU of each corner is counted from the run summaries, decks taken from the cache counting none. The interval checks (the midpoints of intervals with one neighbour) are part of characterisation and are also given apart. The budgets are about 25 CPU-minutes a corner and 3 CPU-hours for the library.

| corner | characterisation s | of which interval checks s | gate s | report decks s | total CPU-min | decks from the cache |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 0 | 42 | 15 | 1.0 | 139 |
| tt_025C_1v20 | 0 | 0 | 46 | 16 | 1.0 | 160 |
| tt_025C_1v00 | 69 | 0 | 116 | 84 | 4.5 | 181 |
| ss_n40C_1v14 | 78 | 0 | 127 | 92 | 4.9 | 149 |
| ss_125C_1v14 | 83 | 0 | 128 | 98 | 5.1 | 181 |
| ff_n40C_1v26 | 0 | 0 | 44 | 15 | 1.0 | 145 |
| ff_125C_1v26 | 0 | 0 | 41 | 12 | 0.9 | 139 |

The whole library took 0.31 CPU-hours of ngspice against 3.

## History spread of delay and slew

The history spread of delay and of slew at each corner is the largest over the cells of the worst history against the settled start that signoff re-simulates, as a share of the 5 % or 2 ps bound. A quantity past the bound needs signoff's `[models] wider`, and one past 2 of it a 'tool:' row with Orsac's own gate standing in.

| corner | quantity | largest spread, of the bound | % | ps | at | wider needed |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | delay | 0.94 | 4.69 | 8.85 | fa_1 cell_rise | none |
| tt_025C_1v80 | slew | 0.90 | 4.49 | 5.75 | o2bb2ai_1 fall_transition | none |
| tt_025C_1v20 | delay | 1.43 | 7.13 | 22.33 | fa_1 cell_rise | 1.45 |
| tt_025C_1v20 | slew | 1.63 | 8.17 | 41.53 | o2bb2ai_1 fall_transition | 1.65 |
| tt_025C_1v00 | delay | 1.92 | 9.59 | 72.11 | fa_1 cell_rise | 1.95 |
| tt_025C_1v00 | slew | 1.68 | 8.40 | 143.54 | o2bb2ai_1 fall_transition | 1.70 |
| ss_n40C_1v14 | delay | 1.96 | 9.79 | 97.53 | fa_1 cell_rise | 2.00 |
| ss_n40C_1v14 | slew | 1.27 | 6.35 | 74.48 | o2bb2ai_1 fall_transition | 1.30 |
| ss_125C_1v14 | delay | 1.26 | 6.31 | 56.62 | fa_1 cell_rise | 1.30 |
| ss_125C_1v14 | slew | 1.53 | 7.64 | 35.04 | fa_1 rise_transition | 1.55 |
| ff_n40C_1v26 | delay | 1.17 | 5.86 | 11.42 | fa_1 cell_rise | 1.20 |
| ff_n40C_1v26 | slew | 1.20 | 5.99 | 21.21 | o2bb2ai_1 fall_transition | 1.20 |
| ff_125C_1v26 | delay | 0.68 | 3.38 | 26.93 | maj3_2 cell_fall | none |
| ff_125C_1v26 | slew | 1.13 | 5.66 | 11.61 | fa_1 fall_transition | 1.15 |

## Unseen-point errors per timing table

The histograms hold every gated cell, those left out of a library included.

### tt_025C_1v80

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v80 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 1 | 0 | 0 |
| [-2, -1) | 0 | 37 | 0 | 40 |
| [-1, -0.5) | 55 | 145 | 20 | 62 |
| [-0.5, 0.5] | 400 | 272 | 410 | 230 |
| (0.5, 1] | 0 | 0 | 24 | 119 |
| (1, 2] | 0 | 0 | 1 | 4 |
| (2, 5] | 0 | 0 | 0 | 0 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 455 | 455 | 455 | 455 |
| median % | -0.10 | -0.44 | +0.02 | -0.01 |
| worst % | -0.81 (-2.4 ps) | -2.01 (-14.5 ps) | +1.39 (+17.3 ps) | -1.69 (-1.3 ps) |
| worst at | o2bb2ai_1 A2_N->Y positive_unate default (0.2024 ns, 0.02357 pF) | o2bb2ai_1 B2->Y negative_unate default (1.578 ns, 0.05445 pF) | o2bb2ai_1 B2->Y negative_unate default (1.578 ns, 0.05445 pF) | maj3_2 C->X positive_unate default (0.03809 ns, 0.008293 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at tt_025C_1v80](hd_adders_ext/errors_tt_025C_1v80.png)

### tt_025C_1v20

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v20 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 2 |
| [-2, -1) | 19 | 33 | 0 | 18 |
| [-1, -0.5) | 48 | 150 | 4 | 82 |
| [-0.5, 0.5] | 411 | 302 | 458 | 250 |
| (0.5, 1] | 7 | 0 | 16 | 105 |
| (1, 2] | 0 | 0 | 7 | 27 |
| (2, 5] | 0 | 0 | 0 | 1 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 485 | 485 | 485 | 485 |
| median % | -0.10 | -0.42 | +0.04 | +0.01 |
| worst % | -1.50 (-25.2 ps) | -1.97 (-60.4 ps) | +1.77 (+2.8 ps) | +3.01 (+4.2 ps) |
| worst at | o2bb2ai_1 A2_N->Y positive_unate A1_N&!B1&B2 (4.712 ns, 0.0008275 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (4.712 ns, 0.05445 pF) | fa_4 B->COUT positive_unate default (3.787 ns, 0.001049 pF) | xor3_1 B->X positive_unate !A&!C (4.176 ns, 0.0008976 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at tt_025C_1v20](hd_adders_ext/errors_tt_025C_1v20.png)

### tt_025C_1v00

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v00 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 6 |
| [-2, -1) | 21 | 21 | 0 | 9 |
| [-1, -0.5) | 64 | 151 | 0 | 58 |
| [-0.5, 0.5] | 393 | 313 | 447 | 292 |
| (0.5, 1] | 7 | 0 | 15 | 60 |
| (1, 2] | 0 | 0 | 23 | 58 |
| (2, 5] | 0 | 0 | 0 | 2 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 485 | 485 | 485 | 485 |
| median % | -0.07 | -0.40 | +0.02 | +0.07 |
| worst % | -1.18 (-93.8 ps) | -1.73 (-198.0 ps) | +1.56 (+8.1 ps) | +4.40 (+20.5 ps) |
| worst at | fa_4 B->COUT positive_unate A&!CIN (11.93 ns, 0.001049 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (16.96 ns, 0.05445 pF) | o2bb2ai_1 A2_N->Y positive_unate default (16.96 ns, 0.0008275 pF) | fa_1 CIN->SUM positive_unate A&B (14.69 ns, 0.0009015 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at tt_025C_1v00](hd_adders_ext/errors_tt_025C_1v00.png)

### ss_n40C_1v14

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ss_n40C_1v14 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 0 |
| [-2, -1) | 0 | 0 | 0 | 17 |
| [-1, -0.5) | 42 | 107 | 0 | 102 |
| [-0.5, 0.5] | 418 | 358 | 445 | 308 |
| (0.5, 1] | 5 | 0 | 13 | 17 |
| (1, 2] | 0 | 0 | 7 | 17 |
| (2, 5] | 0 | 0 | 0 | 4 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 465 | 465 | 465 | 465 |
| median % | -0.05 | -0.27 | +0.01 | -0.25 |
| worst % | -0.99 (-76.0 ps) | -0.96 (-40.5 ps) | +1.66 (+11.1 ps) | +2.29 (+5.5 ps) |
| worst at | xor3_1 C->X positive_unate A&B (16.73 ns, 0.0008441 pF) | ha_2 B->COUT positive_unate default (0.01909 ns, 0.1072 pF) | xor3_1 C->X positive_unate default (16.73 ns, 0.0008441 pF) | o2bb2ai_1 A1_N->Y positive_unate A2_N&B1&!B2 (16.19 ns, 0.0007397 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ss_n40C_1v14](hd_adders_ext/errors_ss_n40C_1v14.png)

### ss_125C_1v14

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ss_125C_1v14 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 7 |
| [-2, -1) | 40 | 22 | 0 | 40 |
| [-1, -0.5) | 57 | 204 | 29 | 51 |
| [-0.5, 0.5] | 358 | 229 | 406 | 250 |
| (0.5, 1] | 0 | 0 | 18 | 78 |
| (1, 2] | 0 | 0 | 1 | 28 |
| (2, 5] | 0 | 0 | 1 | 1 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 455 | 455 | 455 | 455 |
| median % | -0.24 | -0.50 | +0.02 | +0.05 |
| worst % | -1.45 (-52.7 ps) | -1.97 (-193.6 ps) | +2.17 (+256.7 ps) | -2.39 (-10.0 ps) |
| worst at | xor3_1 C->X positive_unate A&B (13.91 ns, 0.001038 pF) | o2bb2ai_1 B2->Y negative_unate default (13.6 ns, 0.1467 pF) | o2bb2ai_1 B2->Y negative_unate default (13.6 ns, 0.1467 pF) | fa_1 A->SUM negative_unate default (0.06581 ns, 0.01053 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ss_125C_1v14](hd_adders_ext/errors_ss_125C_1v14.png)

### ff_n40C_1v26

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ff_n40C_1v26 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 10 |
| [-2, -1) | 0 | 25 | 0 | 16 |
| [-1, -0.5) | 49 | 155 | 0 | 106 |
| [-0.5, 0.5] | 429 | 305 | 465 | 254 |
| (0.5, 1] | 7 | 0 | 18 | 67 |
| (1, 2] | 0 | 0 | 2 | 22 |
| (2, 5] | 0 | 0 | 0 | 10 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 485 | 485 | 485 | 485 |
| median % | -0.12 | -0.43 | +0.03 | -0.14 |
| worst % | -0.93 (-10.5 ps) | -1.84 (-36.9 ps) | +1.85 (+2.0 ps) | +4.45 (+6.0 ps) |
| worst at | o2bb2ai_1 A2_N->Y positive_unate A1_N&!B1&B2 (3.565 ns, 0.0008114 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (3.565 ns, 0.04632 pF) | maj3_2 C->X positive_unate default (3.209 ns, 0.0009614 pF) | fa_1 B->COUT positive_unate !A&CIN (3.342 ns, 0.0008888 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ff_n40C_1v26](hd_adders_ext/errors_ff_n40C_1v26.png)

### ff_125C_1v26

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ff_125C_1v26 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 2 | 5 | 0 | 0 |
| [-2, -1) | 73 | 150 | 26 | 44 |
| [-1, -0.5) | 117 | 170 | 45 | 96 |
| [-0.5, 0.5] | 263 | 130 | 344 | 174 |
| (0.5, 1] | 0 | 0 | 31 | 112 |
| (1, 2] | 0 | 0 | 8 | 29 |
| (2, 5] | 0 | 0 | 1 | 0 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 455 | 455 | 455 | 455 |
| median % | -0.40 | -0.74 | +0.04 | +0.02 |
| worst % | -2.09 (-13.9 ps) | -2.25 (-9.8 ps) | +2.63 (+60.0 ps) | +1.96 (+3.1 ps) |
| worst at | fa_1 CIN->SUM positive_unate !A&!B (2.284 ns, 0.0009181 pF) | o2bb2ai_1 B2->Y negative_unate default (2.292 ns, 0.0008458 pF) | o2bb2ai_1 B2->Y negative_unate default (2.292 ns, 0.06499 pF) | fa_4 B->COUT positive_unate default (2.075 ns, 0.001071 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ff_125C_1v26](hd_adders_ext/errors_ff_125C_1v26.png)

## Ranked worst transitions

The 2 transitions of each cell and corner whose worst-history transition delay departs most from the delay STA predicts, at the reference slew and load. The full rankings are in build/ranked_ext/CORNER/CELL.csv.

### tt_025C_1v80

fa_1 at the reference point 0.122474 ns, 0.00884774 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 257.6 | A -> COUT rise | 246.6 | 10.9 | 4.4 | glitch |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 255.3 | A -> COUT rise | 246.6 | 8.7 | 3.5 | glitch |

fa_4 at the reference point 0.122474 ns, 0.0163225 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 314.3 | A -> COUT rise | 298.4 | 15.8 | 5.3 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 309.5 | A -> COUT rise | 298.4 | 11.1 | 3.7 | - |

ha_2 at the reference point 0.122474 ns, 0.0121599 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 233.0 | B -> COUT rise | 224.6 | 8.4 | 3.7 | - |
| 2 | 11 -> 01 | A | 00 (tour) | SUM rise | 374.8 | A -> SUM rise | 374.7 | 0.0 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0123467 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 413.3 | C -> X fall | 390.1 | 23.3 | 6.0 | - |
| 2 | 000 -> 101 | A C | 001 (tour) | X rise | 263.0 | C -> X rise | 248.3 | 14.7 | 5.9 | - |

xor3_1 at the reference point 0.122474 ns, 0.00869114 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 110 | B | 010 (tour) | X fall | 340.8 | B -> X fall | 340.8 | 0.0 | 0.0 | - |
| 2 | 101 -> 001 | A | 000 (tour) | X rise | 441.6 | A -> X rise | 441.6 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00616436 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 0010 -> 1110 | A1_N A2_N | 0111 (tour) | Y rise | 170.7 | A2_N -> Y rise | 154.1 | 16.6 | 10.8 | - |
| 2 | 0001 -> 1101 | A1_N A2_N | 0100 (tour) | Y rise | 170.3 | A2_N -> Y rise | 154.1 | 16.2 | 10.5 | - |

### tt_025C_1v20

fa_1 at the reference point 0.122474 ns, 0.00884774 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 1933.2 | A -> COUT fall | 1922.4 | 10.8 | 0.6 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 682.9 | A -> COUT rise | 675.9 | 7.0 | 1.0 | - |

fa_4 at the reference point 0.122474 ns, 0.0163225 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 2084.1 | A -> COUT fall | 2066.7 | 17.4 | 0.8 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 810.8 | A -> COUT rise | 794.0 | 16.8 | 2.1 | - |

ha_2 at the reference point 0.122474 ns, 0.0121599 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 611.9 | A -> COUT rise | 604.3 | 7.6 | 1.3 | - |
| 2 | 01 -> 00 | B | 00 (tour) | SUM fall | 1033.4 | B -> SUM fall | 1033.4 | 0.1 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0123467 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 1441.4 | C -> X fall | 1368.6 | 72.9 | 5.3 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 660.7 | B -> X rise | 633.1 | 27.7 | 4.4 | - |

xor3_1 at the reference point 0.122474 ns, 0.00869114 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 110 | C | 101 (tour) | X fall | 888.7 | C -> X fall | 888.6 | 0.1 | 0.0 | - |
| 2 | 000 -> 100 | A | 101 (tour) | X rise | 832.1 | A -> X rise | 832.1 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00616436 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 802.8 | B1 -> Y rise | 759.5 | 43.3 | 5.7 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0110 (tour) | Y rise | 801.5 | B1 -> Y rise | 759.5 | 42.0 | 5.5 | - |

### tt_025C_1v00

fa_1 at the reference point 0.122474 ns, 0.00884774 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 6063.7 | A -> COUT fall | 5924.4 | 139.3 | 2.4 | glitch |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 1758.5 | A -> COUT rise | 1745.2 | 13.3 | 0.8 | - |

fa_4 at the reference point 0.122474 ns, 0.0163225 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 6369.0 | A -> COUT fall | 6251.0 | 118.0 | 1.9 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 1909.7 | A -> COUT rise | 1880.0 | 29.7 | 1.6 | - |

ha_2 at the reference point 0.122474 ns, 0.0121599 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 1518.2 | A -> COUT rise | 1506.3 | 11.9 | 0.8 | - |
| 2 | 11 -> 10 | B | 00 (tour) | SUM rise | 3014.8 | B -> SUM rise | 3014.7 | 0.1 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0123467 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 4315.6 | C -> X fall | 4076.6 | 239.0 | 5.9 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | X fall | 4075.5 | A -> X fall | 3949.3 | 126.2 | 3.2 | - |

xor3_1 at the reference point 0.122474 ns, 0.00869114 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 000 | A | 101 (tour) | X fall | 5832.7 | A -> X fall | 5832.7 | 0.0 | 0.0 | - |
| 2 | 111 -> 110 | C | 110 (tour) | X fall | 2899.3 | C -> X fall | 2899.3 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00616436 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0010 (tour) | Y rise | 2604.2 | B1 -> Y rise | 2434.7 | 169.6 | 7.0 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0010 (tour) | Y rise | 2603.2 | B1 -> Y rise | 2434.7 | 168.6 | 6.9 | - |

### ss_n40C_1v14

fa_1 at the reference point 0.223607 ns, 0.00701531 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 12103.8 | A -> COUT fall | 11766.3 | 337.5 | 2.9 | glitch |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 2468.5 | A -> COUT rise | 2457.4 | 11.1 | 0.5 | - |

fa_4 at the reference point 0.223607 ns, 0.0114389 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 13745.3 | A -> COUT fall | 13434.0 | 311.4 | 2.3 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 2224.2 | A -> COUT rise | 2203.7 | 20.6 | 0.9 | - |

ha_2 at the reference point 0.223607 ns, 0.00880019 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 1963.6 | A -> COUT rise | 1951.0 | 12.6 | 0.6 | - |
| 2 | 01 -> 00 | B | 11 (tour) | SUM fall | 6293.3 | B -> SUM fall | 6293.2 | 0.1 | 0.0 | - |

maj3_2 at the reference point 0.223607 ns, 0.00888646 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 9170.9 | C -> X fall | 8721.8 | 449.1 | 5.1 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | X fall | 8497.3 | A -> X fall | 8369.9 | 127.4 | 1.5 | - |

xor3_1 at the reference point 0.223607 ns, 0.00670958 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 101 | C | 110 (tour) | X fall | 6735.8 | C -> X fall | 6735.3 | 0.5 | 0.0 | - |
| 2 | 100 -> 110 | B | 011 (tour) | X fall | 9621.6 | B -> X fall | 9621.3 | 0.3 | 0.0 | - |

o2bb2ai_1 at the reference point 0.223607 ns, 0.00375758 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 1010 (tour) | Y rise | 4277.0 | B1 -> Y rise | 3962.9 | 314.1 | 7.9 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0110 (tour) | Y rise | 4269.6 | B1 -> Y rise | 3962.9 | 306.7 | 7.7 | - |

### ss_125C_1v14

fa_1 at the reference point 0.316228 ns, 0.016011 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 1275.6 | A -> COUT rise | 1260.1 | 15.4 | 1.2 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1267.5 | A -> COUT rise | 1260.1 | 7.3 | 0.6 | - |

fa_4 at the reference point 0.316228 ns, 0.0289564 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 1511.7 | A -> COUT rise | 1476.5 | 35.1 | 2.4 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1491.6 | A -> COUT rise | 1476.5 | 15.1 | 1.0 | - |

ha_2 at the reference point 0.316228 ns, 0.02152 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 1139.5 | A -> COUT rise | 1125.7 | 13.8 | 1.2 | - |
| 2 | 10 -> 11 | B | 00 (tour) | SUM fall | 1353.9 | B -> SUM fall | 1353.8 | 0.2 | 0.0 | - |

maj3_2 at the reference point 0.316228 ns, 0.0217316 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 1826.3 | C -> X fall | 1735.8 | 90.4 | 5.2 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | X fall | 1782.4 | A -> X fall | 1717.1 | 65.3 | 3.8 | - |

xor3_1 at the reference point 0.316228 ns, 0.0156739 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 101 -> 001 | A | 110 (tour) | X rise | 2055.7 | A -> X rise | 2055.6 | 0.1 | 0.0 | - |
| 2 | 101 -> 100 | C | 110 (tour) | X rise | 1248.9 | C -> X rise | 1248.8 | 0.1 | 0.0 | - |

o2bb2ai_1 at the reference point 0.316228 ns, 0.0103721 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0010 (tour) | Y rise | 1184.7 | B1 -> Y rise | 1138.5 | 46.3 | 4.1 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0010 (tour) | Y rise | 1183.5 | B1 -> Y rise | 1138.5 | 45.1 | 4.0 | - |

### ff_n40C_1v26

fa_1 at the reference point 0.122474 ns, 0.00834177 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 469.9 | A -> COUT rise | 462.3 | 7.7 | 1.7 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 467.2 | A -> COUT rise | 462.3 | 4.9 | 1.1 | - |

fa_4 at the reference point 0.122474 ns, 0.0151894 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 525.8 | A -> COUT rise | 513.0 | 12.8 | 2.5 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 521.0 | A -> COUT rise | 513.0 | 8.0 | 1.6 | - |

ha_2 at the reference point 0.122474 ns, 0.011362 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 414.9 | A -> COUT rise | 407.6 | 7.4 | 1.8 | - |
| 2 | 11 -> 01 | A | 00 (tour) | SUM rise | 778.7 | A -> SUM rise | 778.7 | 0.0 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.011522 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 1022.8 | C -> X fall | 972.4 | 50.4 | 5.2 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 441.3 | B -> X rise | 421.6 | 19.7 | 4.7 | - |

xor3_1 at the reference point 0.122474 ns, 0.00817548 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 101 | C | 010 (tour) | X fall | 739.1 | C -> X fall | 739.0 | 0.1 | 0.0 | - |
| 2 | 101 -> 001 | A | 010 (tour) | X rise | 924.5 | A -> X rise | 924.5 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00566113 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 1010 (tour) | Y rise | 626.7 | B1 -> Y rise | 592.5 | 34.2 | 5.8 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0010 (tour) | Y rise | 625.0 | B1 -> Y rise | 592.5 | 32.5 | 5.5 | - |

### ff_125C_1v26

fa_1 at the reference point 0.122474 ns, 0.00954463 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 396.4 | A -> COUT rise | 386.7 | 9.7 | 2.5 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 391.3 | A -> COUT rise | 386.7 | 4.6 | 1.2 | - |

fa_4 at the reference point 0.122474 ns, 0.0176821 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 481.3 | A -> COUT rise | 463.8 | 17.5 | 3.8 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 472.0 | A -> COUT rise | 463.8 | 8.2 | 1.8 | - |

ha_2 at the reference point 0.122474 ns, 0.0131892 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 354.6 | A -> COUT rise | 347.2 | 7.3 | 2.1 | - |
| 2 | 01 -> 00 | B | 11 (tour) | SUM fall | 472.3 | B -> SUM fall | 472.2 | 0.0 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0133787 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 635.4 | C -> X fall | 601.0 | 34.4 | 5.7 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | X fall | 622.1 | A -> X fall | 592.7 | 29.4 | 5.0 | - |

xor3_1 at the reference point 0.122474 ns, 0.00942396 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 101 | B | 011 (tour) | X fall | 685.0 | B -> X fall | 684.9 | 0.0 | 0.0 | - |
| 2 | 001 -> 101 | A | 010 (tour) | X fall | 795.5 | A -> X fall | 795.5 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00676619 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 355.2 | B1 -> Y rise | 333.6 | 21.6 | 6.5 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0110 (tour) | Y rise | 354.9 | B1 -> Y rise | 333.6 | 21.3 | 6.4 | - |
