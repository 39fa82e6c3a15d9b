# hd_adders: characterisation and sign-off summary

Made by `make library`, `make signoff CONFIGS=hd_adders` and `make report-lib`; the runs at commit b60baa8, this report by orsac/report.py at commit 1c80218.

Sign-off (`signoff run signoff/hd_adders.toml`, signoff 1.6c): **PASS**.

- kit_median_error_tt_025C_1v80_plain_pct = 19.34 % (bound 25 % for plain netlists)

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
| fa_1 | tt_025C_1v80 | pass | fall_transition | -2.14 | -1.36 | 0.43 | 0.74 | 0.69 | 16 | 1 + 0 | 973 |
| fa_4 | tt_025C_1v80 | pass | fall_transition | +3.50 | +2.71 | 0.70 | 0.37 | 0.54 | 14 | 0 + 0 | 1102 |
| ha_2 | tt_025C_1v80 | pass | fall_transition | -1.05 | -0.54 | 0.21 | 0.05 | 0.06 | 0 | 1 + 0 | 87 |
| maj3_2 | tt_025C_1v80 | pass | fall_transition | -2.32 | -1.45 | 0.46 | 0.56 | 0.57 | 6 | 1 + 0 | 382 |
| xor3_1 | tt_025C_1v80 | pass | cell_fall | -1.81 | -6.71 | 0.36 | 0.01 | 0.03 | 12 | 1 + 0 | 756 |
| o2bb2ai_1 | tt_025C_1v80 | pass | cell_fall | -20.85 | -0.86 | 0.43 | 0.01 | 0.62 | 6 | 3 + 2 | 1737 |
| fa_1 | tt_025C_1v20 | pass | rise_transition | +2.78 | +3.17 | 0.56 | 1.12 | 1.43 | 16 | 3 + 0 | 1139 |
| fa_4 | tt_025C_1v20 | pass | fall_transition | +1.76 | +3.28 | 0.35 | 0.50 | 0.83 | 14 | 3 + 0 | 1520 |
| ha_2 | tt_025C_1v20 | pass | fall_transition | -1.41 | -1.21 | 0.28 | 0.11 | 0.17 | 0 | 3 + 0 | 97 |
| maj3_2 | tt_025C_1v20 | pass | fall_transition | +2.25 | +3.02 | 0.45 | 0.42 | 1.14 | 6 | 3 + 0 | 429 |
| xor3_1 | tt_025C_1v20 | pass | cell_rise | -1.43 | -19.11 | 0.29 | 0.02 | 0.05 | 10 | 3 + 0 | 861 |
| o2bb2ai_1 | tt_025C_1v20 | pass | cell_fall | -2.04 | -61.20 | 0.41 | 0.03 | 1.29 | 12 | 2 + 0 | 1087 |
| fa_1 | tt_025C_1v00 | pass | rise_transition | +1.96 | +8.13 | 0.39 | 1.54 | 1.47 | 16 | 5 + 0 | 1363 |
| fa_4 | tt_025C_1v00 | pass | fall_transition | +3.96 | +21.98 | 0.79 | 0.66 | 0.77 | 14 | 3 + 0 | 1521 |
| ha_2 | tt_025C_1v00 | pass | fall_transition | +2.26 | +7.54 | 0.45 | 0.21 | 0.18 | 0 | 4 + 1 | 134 |
| maj3_2 | tt_025C_1v00 | pass | fall_transition | +2.99 | +64.05 | 0.60 | 0.46 | 1.21 | 6 | 5 + 1 | 563 |
| xor3_1 | tt_025C_1v00 | pass | fall_transition | +2.76 | +7.10 | 0.55 | 0.02 | 0.08 | 10 | 4 + 0 | 976 |
| o2bb2ai_1 | tt_025C_1v00 | pass | cell_fall | -1.80 | -201.83 | 0.36 | 0.04 | 1.33 | 12 | 5 + 0 | 1338 |
| fa_1 | ss_n40C_1v14 | pass | rise_transition | +1.81 | +8.59 | 0.36 | 1.24 | 1.57 | 16 | 2 + 0 | 1098 |
| fa_4 | ss_n40C_1v14 | pass | fall_transition | -1.52 | -31.43 | 0.30 | 0.61 | 0.35 | 14 | 2 + 0 | 1491 |
| ha_2 | ss_n40C_1v14 | pass | fall_transition | +4.00 | +12.10 | 0.80 | 0.24 | 0.09 | 0 | 2 + 0 | 114 |
| maj3_2 | ss_n40C_1v14 | pass | rise_transition | +1.04 | +4.49 | 0.21 | 0.24 | 1.22 | 6 | 2 + 0 | 400 |
| xor3_1 | ss_n40C_1v14 | pass | fall_transition | +1.72 | +8.77 | 0.34 | 0.04 | 0.07 | 10 | 3 + 0 | 1044 |
| o2bb2ai_1 | ss_n40C_1v14 | pass | rise_transition | +3.20 | +40.66 | 0.64 | 0.06 | 0.99 | 12 | 5 + 0 | 1435 |
| fa_1 | ss_125C_1v14 | pass | rise_transition | -2.58 | -12.35 | 0.52 | 1.04 | 1.77 | 16 | 2 + 3 | 1378 |
| fa_4 | ss_125C_1v14 | pass | fall_transition | -2.76 | -8.41 | 0.55 | 0.40 | 0.87 | 16 | 4 + 1 | 2093 |
| ha_2 | ss_125C_1v14 | pass | cell_fall | -1.04 | -54.59 | 0.21 | 0.04 | 0.24 | 0 | 3 + 1 | 128 |
| maj3_2 | ss_125C_1v14 | pass | fall_transition | -1.92 | -5.07 | 0.38 | 0.58 | 1.21 | 6 | 2 + 2 | 459 |
| xor3_1 | ss_125C_1v14 | pass | cell_rise | -1.78 | -49.52 | 0.36 | 0.02 | 0.05 | 12 | 3 + 1 | 974 |
| o2bb2ai_1 | ss_125C_1v14 | pass | cell_fall | -2.31 | -53.23 | 0.46 | 0.03 | 0.94 | 9 | 4 + 2 | 1675 |
| fa_1 | ff_n40C_1v26 | pass | fall_transition | -1.44 | -1.54 | 0.29 | 0.89 | 1.06 | 16 | 2 + 0 | 1016 |
| fa_4 | ff_n40C_1v26 | pass | fall_transition | +3.89 | +5.30 | 0.78 | 0.43 | 0.65 | 16 | 2 + 0 | 1463 |
| ha_2 | ff_n40C_1v26 | pass | fall_transition | +1.46 | +7.90 | 0.29 | 0.10 | 0.12 | 0 | 3 + 0 | 113 |
| maj3_2 | ff_n40C_1v26 | pass | fall_transition | -1.78 | -5.50 | 0.36 | 0.33 | 0.91 | 6 | 2 + 0 | 385 |
| xor3_1 | ff_n40C_1v26 | pass | cell_rise | -0.93 | -8.40 | 0.19 | 0.02 | 0.06 | 10 | 4 + 0 | 1043 |
| o2bb2ai_1 | ff_n40C_1v26 | pass | cell_fall | -1.90 | -37.54 | 0.38 | 0.03 | 0.96 | 12 | 2 + 0 | 1119 |
| fa_1 | ff_125C_1v26 | pass | rise_transition | -2.77 | -3.34 | 0.55 | 0.58 | 1.09 | 16 | 1 + 0 | 858 |
| fa_4 | ff_125C_1v26 | pass | fall_transition | -1.59 | -2.13 | 0.32 | 0.39 | 0.69 | 16 | 2 + 0 | 1427 |
| ha_2 | ff_125C_1v26 | pass | cell_fall | -1.75 | -12.57 | 0.35 | 0.03 | 0.09 | 0 | 2 + 0 | 90 |
| maj3_2 | ff_125C_1v26 | pass | rise_transition | -1.93 | -2.16 | 0.39 | 0.60 | 1.05 | 6 | 1 + 0 | 337 |
| xor3_1 | ff_125C_1v26 | pass | rise_transition | -2.26 | -2.38 | 0.45 | 0.01 | 0.03 | 10 | 2 + 0 | 714 |
| o2bb2ai_1 | ff_125C_1v26 | pass | rise_transition | +2.68 | +60.14 | 0.54 | 0.03 | 0.54 | 6 | 1 + 0 | 1129 |

## CPU

The ngspice CPU of each corner is counted from the run summaries, decks taken from the cache counting none. The interval checks (the midpoints of intervals with one neighbour) are part of characterisation and are also given apart. The budgets are about 25 CPU-minutes a corner and 3 CPU-hours for the library.

| corner | characterisation s | of which interval checks s | gate s | report decks s | total CPU-min | decks from the cache |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4559 | 652 | 357 | 122 | 84.0 | 12 |
| tt_025C_1v20 | 4681 | 833 | 336 | 116 | 85.6 | 12 |
| tt_025C_1v00 | 5313 | 976 | 404 | 178 | 98.2 | 12 |
| ss_n40C_1v14 | 4965 | 856 | 429 | 188 | 93.0 | 12 |
| ss_125C_1v14 | 6087 | 826 | 426 | 195 | 111.8 | 12 |
| ff_n40C_1v26 | 4689 | 803 | 338 | 110 | 85.6 | 12 |
| ff_125C_1v26 | 4112 | 697 | 330 | 113 | 75.9 | 12 |

The whole library took 10.57 CPU-hours of ngspice against 3.

## History spread of delay and slew

The history spread of delay and of slew at each corner is the largest over the cells of the worst history against the settled start that signoff re-simulates, as a share of the 5 % or 2 ps bound. A quantity past the bound needs signoff's `[models] wider`, and one past 2 of it a 'tool:' row with Orsac's own gate standing in.

| corner | quantity | largest spread, of the bound | % | ps | at | wider needed |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | delay | 0.74 | 3.69 | 5.87 | fa_1 cell_rise | none |
| tt_025C_1v80 | slew | 0.69 | 3.43 | 4.59 | fa_1 fall_transition | none |
| tt_025C_1v20 | delay | 1.12 | 5.59 | 13.74 | fa_1 cell_rise | 1.15 |
| tt_025C_1v20 | slew | 1.43 | 7.16 | 10.44 | fa_1 rise_transition | 1.45 |
| tt_025C_1v00 | delay | 1.54 | 7.70 | 39.79 | fa_1 cell_rise | 1.55 |
| tt_025C_1v00 | slew | 1.47 | 7.35 | 41.63 | fa_1 rise_transition | 1.50 |
| ss_n40C_1v14 | delay | 1.24 | 6.22 | 40.79 | fa_1 cell_rise | 1.25 |
| ss_n40C_1v14 | slew | 1.57 | 7.85 | 62.60 | fa_1 rise_transition | 1.60 |
| ss_125C_1v14 | delay | 1.04 | 5.22 | 31.18 | fa_1 cell_rise | 1.05 |
| ss_125C_1v14 | slew | 1.77 | 8.83 | 33.66 | fa_1 rise_transition | 1.80 |
| ff_n40C_1v26 | delay | 0.89 | 4.45 | 6.83 | fa_1 cell_rise | none |
| ff_n40C_1v26 | slew | 1.06 | 5.31 | 7.13 | fa_1 rise_transition | 1.10 |
| ff_125C_1v26 | delay | 0.60 | 3.00 | 20.65 | maj3_2 cell_fall | none |
| ff_125C_1v26 | slew | 1.09 | 5.46 | 8.58 | fa_1 fall_transition | 1.10 |

## Unseen-point errors per timing table

The histograms hold every gated cell, those left out of a library included.

### tt_025C_1v80

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v80 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 1 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 16 | 1 | 0 | 6 |
| [-2, -1) | 16 | 80 | 18 | 37 |
| [-1, -0.5) | 82 | 143 | 50 | 90 |
| [-0.5, 0.5] | 340 | 230 | 348 | 198 |
| (0.5, 1] | 1 | 0 | 37 | 106 |
| (1, 2] | 0 | 0 | 2 | 16 |
| (2, 5] | 0 | 0 | 0 | 2 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 455 | 455 | 455 | 455 |
| median % | -0.17 | -0.49 | +0.02 | +0.10 |
| worst % | -2.71 (-8.6 ps) | -20.85 (-0.9 ps) | -1.82 (-0.9 ps) | +3.50 (+2.7 ps) |
| worst at | fa_4 CIN->SUM positive_unate !A&!B (1.075 ns, 0.001049 pF) | o2bb2ai_1 B2->Y negative_unate default (1.565 ns, 0.0008275 pF) | fa_4 B->COUT positive_unate default (1.075 ns, 0.001049 pF) | fa_4 CIN->SUM positive_unate default (1.075 ns, 0.001049 pF) |
| past 5 %, within 2 ps | 0 | 1 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at tt_025C_1v80](hd_adders/errors_tt_025C_1v80.png)

### tt_025C_1v20

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v20 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 4 | 0 | 0 |
| [-2, -1) | 52 | 30 | 0 | 18 |
| [-1, -0.5) | 47 | 205 | 10 | 101 |
| [-0.5, 0.5] | 369 | 236 | 433 | 210 |
| (0.5, 1] | 7 | 0 | 24 | 114 |
| (1, 2] | 0 | 0 | 7 | 29 |
| (2, 5] | 0 | 0 | 1 | 3 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 475 | 475 | 475 | 475 |
| median % | -0.13 | -0.50 | +0.03 | +0.06 |
| worst % | -1.70 (-23.7 ps) | -2.04 (-61.2 ps) | +2.78 (+3.2 ps) | +2.54 (+3.7 ps) |
| worst at | o2bb2ai_1 A2_N->Y positive_unate A1_N&!B1&B2 (4.652 ns, 0.0008275 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&A2_N&!B1 (4.652 ns, 0.05445 pF) | fa_1 B->COUT positive_unate default (4.275 ns, 0.0009015 pF) | fa_1 CIN->SUM positive_unate default (4.275 ns, 0.0009015 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at tt_025C_1v20](hd_adders/errors_tt_025C_1v20.png)

### tt_025C_1v00

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v00 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 0 |
| [-2, -1) | 35 | 30 | 0 | 12 |
| [-1, -0.5) | 56 | 165 | 3 | 69 |
| [-0.5, 0.5] | 377 | 280 | 429 | 205 |
| (0.5, 1] | 7 | 0 | 12 | 112 |
| (1, 2] | 0 | 0 | 31 | 63 |
| (2, 5] | 0 | 0 | 0 | 14 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 475 | 475 | 475 | 475 |
| median % | -0.08 | -0.44 | +0.02 | +0.05 |
| worst % | -1.49 (-99.9 ps) | -1.80 (-201.8 ps) | +1.96 (+8.1 ps) | +3.96 (+22.0 ps) |
| worst at | ha_2 B->COUT positive_unate default (12.95 ns, 0.0009743 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (16.72 ns, 0.05445 pF) | fa_1 CIN->SUM positive_unate default (16.83 ns, 0.0009015 pF) | fa_4 CIN->COUT positive_unate default (11.85 ns, 0.001049 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at tt_025C_1v00](hd_adders/errors_tt_025C_1v00.png)

### ss_n40C_1v14

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ss_n40C_1v14 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 2 |
| [-2, -1) | 4 | 12 | 0 | 27 |
| [-1, -0.5) | 36 | 115 | 0 | 136 |
| [-0.5, 0.5] | 426 | 348 | 439 | 241 |
| (0.5, 1] | 9 | 0 | 17 | 34 |
| (1, 2] | 0 | 0 | 11 | 29 |
| (2, 5] | 0 | 0 | 8 | 6 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 475 | 475 | 475 | 475 |
| median % | -0.06 | -0.33 | +0.00 | -0.21 |
| worst % | -1.05 (-98.4 ps) | -1.32 (-97.0 ps) | +3.20 (+40.7 ps) | +4.00 (+12.1 ps) |
| worst at | fa_1 CIN->SUM positive_unate default (17.87 ns, 0.000853 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (13.55 ns, 0.02133 pF) | o2bb2ai_1 B1->Y negative_unate !A1_N&!A2_N&!B2 (13.55 ns, 0.0007397 pF) | ha_2 B->COUT positive_unate default (14.64 ns, 0.0009003 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ss_n40C_1v14](hd_adders/errors_ss_n40C_1v14.png)

### ss_125C_1v14

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ss_125C_1v14 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 6 | 2 | 9 |
| [-2, -1) | 70 | 70 | 33 | 56 |
| [-1, -0.5) | 39 | 137 | 26 | 45 |
| [-0.5, 0.5] | 371 | 267 | 398 | 308 |
| (0.5, 1] | 0 | 0 | 16 | 41 |
| (1, 2] | 0 | 0 | 1 | 16 |
| (2, 5] | 0 | 0 | 4 | 5 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 480 | 480 | 480 | 480 |
| median % | -0.24 | -0.43 | +0.01 | +0.02 |
| worst % | -1.78 (-49.5 ps) | -2.31 (-53.2 ps) | -2.58 (-12.4 ps) | -2.76 (-8.4 ps) |
| worst at | xor3_1 C->X positive_unate A&B (13.87 ns, 0.001038 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (13.55 ns, 0.0009369 pF) | fa_1 CIN->COUT positive_unate default (14.26 ns, 0.001044 pF) | fa_4 A->SUM negative_unate default (0.06581 ns, 0.01822 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ss_125C_1v14](hd_adders/errors_ss_125C_1v14.png)

### ff_n40C_1v26

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ff_n40C_1v26 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 2 |
| [-2, -1) | 4 | 20 | 0 | 20 |
| [-1, -0.5) | 72 | 161 | 1 | 114 |
| [-0.5, 0.5] | 400 | 304 | 474 | 215 |
| (0.5, 1] | 9 | 0 | 10 | 105 |
| (1, 2] | 0 | 0 | 0 | 22 |
| (2, 5] | 0 | 0 | 0 | 7 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 485 | 485 | 485 | 485 |
| median % | -0.14 | -0.45 | +0.02 | -0.06 |
| worst % | -1.06 (-9.9 ps) | -1.90 (-37.5 ps) | +0.86 (+0.8 ps) | +3.89 (+5.3 ps) |
| worst at | o2bb2ai_1 A2_N->Y positive_unate A1_N&!B1&B2 (3.516 ns, 0.0008114 pF) | o2bb2ai_1 B2->Y negative_unate A1_N&!A2_N&!B1 (3.516 ns, 0.04632 pF) | fa_1 CIN->SUM positive_unate !A&!B (3.323 ns, 0.0008888 pF) | fa_4 CIN->COUT positive_unate !A&B (2.869 ns, 0.00103 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ff_n40C_1v26](hd_adders/errors_ff_n40C_1v26.png)

### ff_125C_1v26

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ff_125C_1v26 are counted below by timing table, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 15 | 5 | 12 | 2 |
| [-2, -1) | 69 | 130 | 42 | 97 |
| [-1, -0.5) | 93 | 203 | 34 | 50 |
| [-0.5, 0.5] | 278 | 117 | 327 | 185 |
| (0.5, 1] | 0 | 0 | 33 | 101 |
| (1, 2] | 0 | 0 | 6 | 20 |
| (2, 5] | 0 | 0 | 1 | 0 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 455 | 455 | 455 | 455 |
| median % | -0.38 | -0.71 | +0.02 | +0.11 |
| worst % | -2.31 (-11.6 ps) | -2.26 (-7.7 ps) | -2.77 (-3.3 ps) | -2.17 (-2.7 ps) |
| worst at | fa_1 CIN->SUM positive_unate !A&!B (2.275 ns, 0.0009181 pF) | o2bb2ai_1 B2->Y negative_unate default (2.272 ns, 0.0008458 pF) | fa_1 CIN->COUT positive_unate default (2.275 ns, 0.0009181 pF) | fa_1 CIN->COUT positive_unate default (2.275 ns, 0.0009181 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ff_125C_1v26](hd_adders/errors_ff_125C_1v26.png)

## Ranked worst transitions

The 2 transitions of each cell and corner whose worst-history transition delay departs most from the delay STA predicts, at the reference slew and load. The full rankings are in build/ranked/CORNER/CELL.csv.

### tt_025C_1v80

fa_1 at the reference point 0.122474 ns, 0.00884774 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 191.5 | CIN -> COUT rise | 183.9 | 7.6 | 4.2 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 193.4 | B -> COUT rise | 187.3 | 6.0 | 3.2 | - |

fa_4 at the reference point 0.122474 ns, 0.0163225 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 240.6 | CIN -> COUT rise | 231.0 | 9.7 | 4.2 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 244.3 | B -> COUT rise | 237.1 | 7.2 | 3.0 | - |

ha_2 at the reference point 0.122474 ns, 0.0121599 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 193.9 | B -> COUT rise | 186.2 | 7.7 | 4.1 | - |
| 2 | 00 -> 10 | A | 00 (settled) | SUM rise | 178.3 | A -> SUM rise | 178.2 | 0.0 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0123467 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 323.9 | A -> X fall | 304.2 | 19.7 | 6.5 | - |
| 2 | 000 -> 101 | A C | 001 (tour) | X rise | 215.5 | C -> X rise | 202.9 | 12.6 | 6.2 | - |

xor3_1 at the reference point 0.122474 ns, 0.00869114 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 000 | A | 101 (tour) | X fall | 276.4 | A -> X fall | 276.4 | 0.0 | 0.0 | - |
| 2 | 100 -> 110 | B | 111 (tour) | X fall | 225.7 | B -> X fall | 225.7 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00616436 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 0010 -> 1110 | A1_N A2_N | 0111 (tour) | Y rise | 144.2 | A1_N -> Y rise | 128.0 | 16.2 | 12.6 | - |
| 2 | 0001 -> 1101 | A1_N A2_N | 0100 (tour) | Y rise | 143.8 | A1_N -> Y rise | 128.0 | 15.8 | 12.3 | - |

### tt_025C_1v20

fa_1 at the reference point 0.122474 ns, 0.00884774 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 496.2 | A -> COUT rise | 493.3 | 3.0 | 0.6 | - |
| 2 | 001 -> 011 | B | 010 (tour) | SUM fall | 1069.2 | B -> SUM fall | 1068.0 | 1.2 | 0.1 | - |

fa_4 at the reference point 0.122474 ns, 0.0163225 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 603.9 | B -> COUT rise | 593.6 | 10.3 | 1.7 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | COUT fall | 1437.3 | B -> COUT fall | 1430.2 | 7.1 | 0.5 | - |

ha_2 at the reference point 0.122474 ns, 0.0121599 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 491.2 | A -> COUT rise | 487.7 | 3.4 | 0.7 | - |
| 2 | 11 -> 01 | A | 01 (tour) | SUM rise | 846.1 | A -> SUM rise | 846.0 | 0.1 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0123467 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 1024.5 | A -> X fall | 969.1 | 55.4 | 5.7 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 531.6 | B -> X rise | 509.9 | 21.8 | 4.3 | - |

xor3_1 at the reference point 0.122474 ns, 0.00869114 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 101 | B | 101 (tour) | X fall | 879.5 | B -> X fall | 879.4 | 0.1 | 0.0 | - |
| 2 | 100 -> 101 | C | 101 (tour) | X fall | 698.8 | C -> X fall | 698.8 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00616436 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 1010 (tour) | Y rise | 685.8 | B1 -> Y rise | 658.0 | 27.8 | 4.2 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 1010 (tour) | Y rise | 683.6 | B1 -> Y rise | 658.0 | 25.5 | 3.9 | - |

### tt_025C_1v00

fa_1 at the reference point 0.122474 ns, 0.00884774 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 3233.6 | B -> COUT fall | 3217.1 | 16.4 | 0.5 | - |
| 2 | 001 -> 011 | B | 010 (tour) | SUM fall | 2902.1 | B -> SUM fall | 2897.8 | 4.4 | 0.2 | - |

fa_4 at the reference point 0.122474 ns, 0.0163225 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 4225.1 | B -> COUT fall | 4173.0 | 52.1 | 1.2 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1388.3 | A -> COUT rise | 1381.4 | 6.9 | 0.5 | - |

ha_2 at the reference point 0.122474 ns, 0.0121599 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 1216.2 | A -> COUT rise | 1215.8 | 0.4 | 0.0 | - |
| 2 | 10 -> 11 | B | 01 (tour) | SUM fall | 1512.9 | B -> SUM fall | 1512.8 | 0.0 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0123467 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 2921.0 | C -> X fall | 2749.7 | 171.3 | 6.2 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | X fall | 2841.9 | A -> X fall | 2724.4 | 117.6 | 4.3 | - |

xor3_1 at the reference point 0.122474 ns, 0.00869114 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 101 | C | 000 (tour) | X fall | 2096.0 | C -> X fall | 2095.7 | 0.4 | 0.0 | - |
| 2 | 000 -> 100 | A | 001 (tour) | X rise | 1501.8 | A -> X rise | 1501.8 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00616436 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 2189.6 | B1 -> Y rise | 2084.0 | 105.6 | 5.1 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0010 (tour) | Y rise | 2187.1 | B1 -> Y rise | 2084.0 | 103.1 | 4.9 | - |

### ss_n40C_1v14

fa_1 at the reference point 0.223607 ns, 0.00701531 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 6195.2 | B -> COUT fall | 6147.3 | 47.9 | 0.8 | - |
| 2 | 001 -> 011 | B | 010 (tour) | SUM fall | 5306.9 | B -> SUM fall | 5301.9 | 5.1 | 0.1 | - |

fa_4 at the reference point 0.223607 ns, 0.0114389 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 8846.7 | B -> COUT fall | 8736.3 | 110.4 | 1.3 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1664.3 | A -> COUT rise | 1657.5 | 6.8 | 0.4 | - |

ha_2 at the reference point 0.223607 ns, 0.00880019 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 1613.8 | A -> COUT rise | 1612.0 | 1.8 | 0.1 | - |
| 2 | 01 -> 00 | B | 11 (tour) | SUM fall | 4623.7 | B -> SUM fall | 4623.4 | 0.2 | 0.0 | - |

maj3_2 at the reference point 0.223607 ns, 0.00888646 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 6029.3 | C -> X fall | 5733.6 | 295.7 | 5.2 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | X fall | 5717.2 | A -> X fall | 5636.5 | 80.7 | 1.4 | - |

xor3_1 at the reference point 0.223607 ns, 0.00670958 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 101 -> 100 | C | 111 (tour) | X rise | 2677.5 | C -> X rise | 2676.8 | 0.7 | 0.0 | - |
| 2 | 011 -> 001 | B | 110 (tour) | X rise | 2889.2 | B -> X rise | 2888.6 | 0.6 | 0.0 | - |

o2bb2ai_1 at the reference point 0.223607 ns, 0.00375758 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0010 (tour) | Y rise | 3403.0 | B1 -> Y rise | 3207.3 | 195.7 | 6.1 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0010 (tour) | Y rise | 3389.6 | B1 -> Y rise | 3207.3 | 182.2 | 5.7 | - |

### ss_125C_1v14

fa_1 at the reference point 0.316228 ns, 0.016011 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 949.2 | A -> COUT rise | 940.5 | 8.7 | 0.9 | - |
| 2 | 111 -> 001 | A B | 101 (tour) | COUT fall | 1715.4 | B -> COUT fall | 1712.3 | 3.1 | 0.2 | - |

fa_4 at the reference point 0.316228 ns, 0.0289564 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 1143.0 | B -> COUT rise | 1115.4 | 27.7 | 2.5 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1126.7 | A -> COUT rise | 1110.3 | 16.4 | 1.5 | - |

ha_2 at the reference point 0.316228 ns, 0.02152 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 927.9 | A -> COUT rise | 919.7 | 8.1 | 0.9 | - |
| 2 | 11 -> 10 | B | 00 (tour) | SUM rise | 1295.2 | B -> SUM rise | 1295.0 | 0.1 | 0.0 | - |

maj3_2 at the reference point 0.316228 ns, 0.0217316 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | X fall | 1345.9 | A -> X fall | 1284.1 | 61.8 | 4.8 | - |
| 2 | 111 -> 010 | A C | 110 (tour) | X fall | 1341.6 | A -> X fall | 1284.1 | 57.5 | 4.5 | - |

xor3_1 at the reference point 0.316228 ns, 0.0156739 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 101 -> 001 | A | 100 (tour) | X rise | 1312.1 | A -> X rise | 1312.0 | 0.1 | 0.0 | - |
| 2 | 100 -> 110 | B | 011 (tour) | X fall | 1145.7 | B -> X fall | 1145.7 | 0.1 | 0.0 | - |

o2bb2ai_1 at the reference point 0.316228 ns, 0.0103721 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 1010 (tour) | Y rise | 1057.9 | B1 -> Y rise | 1026.5 | 31.4 | 3.1 | - |
| 2 | 0111 -> 1000 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 1056.5 | B1 -> Y rise | 1026.5 | 30.0 | 2.9 | - |

### ff_n40C_1v26

fa_1 at the reference point 0.122474 ns, 0.00834177 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 358.1 | A -> COUT rise | 352.9 | 5.2 | 1.5 | - |
| 2 | 000 -> 011 | B CIN | 010 (tour) | COUT rise | 362.0 | B -> COUT rise | 359.7 | 2.3 | 0.6 | - |

fa_4 at the reference point 0.122474 ns, 0.0151894 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 403.6 | B -> COUT rise | 395.3 | 8.3 | 2.1 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 399.0 | A -> COUT rise | 391.6 | 7.3 | 1.9 | - |

ha_2 at the reference point 0.122474 ns, 0.011362 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 343.4 | A -> COUT rise | 338.3 | 5.1 | 1.5 | - |
| 2 | 01 -> 00 | B | 00 (tour) | SUM fall | 585.7 | B -> SUM fall | 585.6 | 0.1 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.011522 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 740.9 | A -> X fall | 704.1 | 36.8 | 5.2 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 366.3 | B -> X rise | 349.7 | 16.6 | 4.7 | - |

xor3_1 at the reference point 0.122474 ns, 0.00817548 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 101 | B | 110 (tour) | X fall | 652.3 | B -> X fall | 652.3 | 0.0 | 0.0 | - |
| 2 | 101 -> 100 | C | 001 (tour) | X rise | 435.7 | C -> X rise | 435.7 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00566113 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 540.3 | B1 -> Y rise | 517.7 | 22.6 | 4.4 | - |
| 2 | 0111 -> 1000 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 537.9 | B1 -> Y rise | 517.7 | 20.3 | 3.9 | - |

### ff_125C_1v26

fa_1 at the reference point 0.122474 ns, 0.00954463 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 295.6 | B -> COUT rise | 288.0 | 7.6 | 2.7 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 291.8 | A -> COUT rise | 285.5 | 6.3 | 2.2 | - |

fa_4 at the reference point 0.122474 ns, 0.0176821 pF:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 371.8 | B -> COUT rise | 361.4 | 10.3 | 2.9 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 364.4 | A -> COUT rise | 354.3 | 10.1 | 2.8 | - |

ha_2 at the reference point 0.122474 ns, 0.0131892 pF:

| rank | prev -> cur (A B) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 292.7 | A -> COUT rise | 286.5 | 6.2 | 2.2 | - |
| 2 | 11 -> 10 | B | 01 (tour) | SUM rise | 443.4 | B -> SUM rise | 443.4 | 0.0 | 0.0 | - |

maj3_2 at the reference point 0.122474 ns, 0.0133787 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | X fall | 487.5 | A -> X fall | 458.7 | 28.9 | 6.3 | - |
| 2 | 111 -> 010 | A C | 110 (tour) | X fall | 486.7 | C -> X fall | 459.5 | 27.2 | 5.9 | - |

xor3_1 at the reference point 0.122474 ns, 0.00942396 pF:

| rank | prev -> cur (A B C) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 010 -> 110 | A | 011 (tour) | X fall | 482.4 | A -> X fall | 482.4 | 0.0 | 0.0 | - |
| 2 | 100 -> 110 | B | 011 (tour) | X fall | 400.5 | B -> X fall | 400.5 | 0.0 | 0.0 | - |

o2bb2ai_1 at the reference point 0.122474 ns, 0.00676619 pF:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 311.6 | B1 -> Y rise | 295.1 | 16.5 | 5.6 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0010 (tour) | Y rise | 311.4 | B1 -> Y rise | 295.1 | 16.3 | 5.5 | - |
