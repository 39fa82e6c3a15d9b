# hd_adders: characterisation and sign-off summary

Made by `make library`, `make signoff CONFIGS=hd_adders` and `make report-lib`; the runs at commit 13cafdd (characterisation) and 693fd0c (gate and report decks, the same decks and measuring code), this report by orsac/report.py at commit e2d83b1.

Sign-off (`signoff run signoff/hd_adders.toml`, signoff 1.6c): **OPEN**.

- kit_median_error_tt_025C_1v80_plain_pct = 17.18 % (bound 25 % for plain netlists)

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

Each cell at each corner is given below with its sign-off items, the arc class nearest its bound at the unseen points (of the 5 % / 2 ps bound), the largest history spread of delay and slew (of the same bound), the `when` arcs, the grid points gained and the ngspice CPU of characterisation, gate and report deck.

| cell | corner | sign-off items | unseen points: worst class | error % | ps | of the bound | spread delay | spread slew | when arcs | slews + loads gained | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fa_1 | tt_025C_1v80 | pass | cell_rise | -2.45 | -2.57 | 0.49 | 0.74 | 0.69 | 16 | 3 + 1 | 686 |
| fa_4 | tt_025C_1v80 | pass | fall_transition | -1.52 | -1.13 | 0.30 | 0.37 | 0.54 | 14 | 1 + 0 | 814 |
| ha_2 | tt_025C_1v80 | pass | fall_transition | +1.85 | +8.21 | 0.37 | 0.05 | 0.06 | 0 | 3 + 1 | 74 |
| maj3_2 | tt_025C_1v80 | pass | fall_transition | -2.32 | -1.45 | 0.46 | 0.56 | 0.57 | 6 | 2 + 0 | 265 |
| xor3_1 | tt_025C_1v80 | left out | cell_rise | -7.14 | -2.08 | 1.04 | 0.02 | 0.04 | 12 | 3 + 3 | 713 |
| o2bb2ai_1 | tt_025C_1v80 | pass | cell_rise | -4.21 | -1.55 | 0.78 | 0.03 | 0.62 | 6 | 5 + 6 | 2123 |
| fa_1 | tt_025C_1v20 | pass | fall_transition | -1.64 | -2.69 | 0.33 | 1.12 | 1.43 | 16 | 3 + 0 | 563 |
| fa_4 | tt_025C_1v20 | pass | fall_transition | +1.32 | +13.01 | 0.26 | 0.50 | 0.83 | 16 | 3 + 1 | 1039 |
| ha_2 | tt_025C_1v20 | pass | cell_rise | -1.92 | -42.94 | 0.38 | 0.11 | 0.19 | 0 | 3 + 0 | 58 |
| maj3_2 | tt_025C_1v20 | pass | fall_transition | +1.28 | +12.99 | 0.26 | 0.42 | 1.14 | 6 | 4 + 0 | 258 |
| xor3_1 | tt_025C_1v20 | pass | cell_rise | -2.43 | -39.18 | 0.49 | 0.01 | 0.05 | 10 | 3 + 0 | 509 |
| o2bb2ai_1 | tt_025C_1v20 | pass | cell_fall | -2.87 | -38.34 | 0.57 | 0.03 | 1.28 | 12 | 3 + 0 | 905 |
| fa_1 | tt_025C_1v00 | pass | fall_transition | +2.84 | +68.43 | 0.57 | 1.54 | 1.61 | 16 | 6 + 0 | 706 |
| fa_4 | tt_025C_1v00 | left out | fall_transition | +8.04 | +44.81 | 1.61 | 0.66 | 0.80 | 14 | 4 + 0 | 970 |
| ha_2 | tt_025C_1v00 | pass | fall_transition | +1.62 | +30.65 | 0.32 | 0.21 | 0.23 | 0 | 6 + 1 | 97 |
| maj3_2 | tt_025C_1v00 | pass | fall_transition | +2.15 | +47.49 | 0.43 | 0.46 | 1.21 | 6 | 6 + 1 | 330 |
| xor3_1 | tt_025C_1v00 | pass | fall_transition | +3.26 | +72.51 | 0.65 | 0.02 | 0.12 | 10 | 5 + 0 | 526 |
| o2bb2ai_1 | tt_025C_1v00 | pass | fall_transition | +2.45 | +45.76 | 0.49 | 0.04 | 1.37 | 12 | 9 + 0 | 1315 |
| fa_1 | ss_n40C_1v14 | left out | fall_transition | +8.64 | +51.12 | 1.73 | 1.24 | 1.59 | 16 | 2 + 0 | 544 |
| fa_4 | ss_n40C_1v14 | pass | rise_transition | +2.89 | +17.31 | 0.58 | 0.61 | 0.86 | 14 | 2 + 0 | 879 |
| ha_2 | ss_n40C_1v14 | pass | fall_transition | -2.93 | -10.02 | 0.59 | 0.24 | 0.11 | 0 | 4 + 0 | 77 |
| maj3_2 | ss_n40C_1v14 | left out | fall_transition | +12.69 | +81.88 | 2.54 | 0.24 | 1.19 | 6 | 2 + 0 | 208 |
| xor3_1 | ss_n40C_1v14 | pass | fall_transition | +2.84 | +14.13 | 0.57 | 0.04 | 0.07 | 10 | 4 + 0 | 567 |
| o2bb2ai_1 | ss_n40C_1v14 | pass | fall_transition | +1.58 | +12.78 | 0.32 | 0.06 | 0.98 | 12 | 7 + 0 | 1252 |
| fa_1 | ss_125C_1v14 | pass | rise_transition | -2.62 | -20.02 | 0.52 | 1.04 | 1.77 | 16 | 5 + 5 | 1223 |
| fa_4 | ss_125C_1v14 | pass | fall_transition | -1.18 | -3.28 | 0.24 | 0.40 | 0.87 | 16 | 5 + 4 | 1699 |
| ha_2 | ss_125C_1v14 | pass | rise_transition | -0.91 | -5.91 | 0.18 | 0.04 | 0.23 | 0 | 5 + 5 | 132 |
| maj3_2 | ss_125C_1v14 | pass | fall_transition | +2.20 | +94.65 | 0.44 | 0.58 | 1.21 | 6 | 4 + 3 | 366 |
| xor3_1 | ss_125C_1v14 | pass | rise_transition | -1.61 | -7.45 | 0.32 | 0.02 | 0.09 | 12 | 5 + 2 | 707 |
| o2bb2ai_1 | ss_125C_1v14 | pass | cell_fall | -1.90 | -56.22 | 0.38 | 0.03 | 0.94 | 9 | 5 + 4 | 1629 |
| fa_1 | ff_n40C_1v26 | pass | cell_rise | -2.34 | -35.09 | 0.47 | 0.89 | 1.06 | 16 | 3 + 0 | 643 |
| fa_4 | ff_n40C_1v26 | pass | fall_transition | -2.22 | -7.39 | 0.44 | 0.43 | 0.65 | 16 | 3 + 0 | 951 |
| ha_2 | ff_n40C_1v26 | pass | fall_transition | +2.54 | +14.43 | 0.51 | 0.10 | 0.18 | 0 | 4 + 0 | 76 |
| maj3_2 | ff_n40C_1v26 | pass | cell_rise | -2.15 | -37.25 | 0.43 | 0.33 | 0.91 | 6 | 3 + 0 | 236 |
| xor3_1 | ff_n40C_1v26 | pass | cell_rise | -2.64 | -33.22 | 0.53 | 0.01 | 0.06 | 8 | 4 + 0 | 552 |
| o2bb2ai_1 | ff_n40C_1v26 | pass | cell_fall | -3.19 | -33.05 | 0.64 | 0.03 | 1.02 | 12 | 3 + 0 | 933 |
| fa_1 | ff_125C_1v26 | pass | rise_transition | -3.31 | -4.17 | 0.66 | 0.58 | 1.09 | 16 | 2 + 0 | 564 |
| fa_4 | ff_125C_1v26 | pass | cell_fall | -2.33 | -29.53 | 0.47 | 0.39 | 0.69 | 16 | 1 + 0 | 685 |
| ha_2 | ff_125C_1v26 | pass | cell_fall | -2.66 | -21.19 | 0.53 | 0.03 | 0.09 | 0 | 2 + 0 | 60 |
| maj3_2 | ff_125C_1v26 | pass | cell_rise | -2.43 | -16.02 | 0.49 | 0.60 | 1.05 | 6 | 2 + 0 | 232 |
| xor3_1 | ff_125C_1v26 | pass | rise_transition | -2.86 | -3.16 | 0.57 | 0.01 | 0.03 | 10 | 2 + 0 | 429 |
| o2bb2ai_1 | ff_125C_1v26 | pass | rise_transition | +3.24 | +73.57 | 0.65 | 0.03 | 0.54 | 6 | 1 + 0 | 740 |

## CPU

The ngspice CPU of each corner is counted from the run summaries, decks taken from the cache counting none. The budgets are about 25 CPU-minutes a corner and 3 CPU-hours for the library.

| corner | characterisation s | gate s | report decks s | total CPU-min | decks from the cache |
|---|---|---|---|---|---|
| tt_025C_1v80 | 4314 | 258 | 102 | 77.9 | 12 |
| tt_025C_1v20 | 2999 | 241 | 93 | 55.5 | 12 |
| tt_025C_1v00 | 3630 | 225 | 89 | 65.8 | 12 |
| ss_n40C_1v14 | 3172 | 256 | 98 | 58.8 | 12 |
| ss_125C_1v14 | 5418 | 244 | 95 | 96.0 | 12 |
| ff_n40C_1v26 | 3045 | 248 | 95 | 56.5 | 12 |
| ff_125C_1v26 | 2383 | 235 | 91 | 45.2 | 12 |

The whole library took 7.59 CPU-hours of ngspice against 3.

## History spread per arc class

The history spread per arc class and corner is the largest over the cells of the worst history against the settled start that signoff re-simulates, as a share of the 5 % / 2 ps bound. A class past the bound needs signoff's `[models] wider`, and one past 2 of it a 'tool:' row with Orsac's own gate standing in.

| corner | arc class | largest spread, of the bound | % | ps | at | wider needed |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | delay | 0.74 | 3.69 | 5.87 | fa_1 cell_rise | none |
| tt_025C_1v80 | slew | 0.69 | 3.43 | 5.29 | fa_1 fall_transition | none |
| tt_025C_1v20 | delay | 1.12 | 5.59 | 13.74 | fa_1 cell_rise | 1.15 |
| tt_025C_1v20 | slew | 1.43 | 7.16 | 14.45 | fa_1 rise_transition | 1.45 |
| tt_025C_1v00 | delay | 1.54 | 7.70 | 40.54 | fa_1 cell_rise | 1.55 |
| tt_025C_1v00 | slew | 1.61 | 8.06 | 81.54 | fa_1 rise_transition | 1.65 |
| ss_n40C_1v14 | delay | 1.24 | 6.22 | 47.36 | fa_1 cell_rise | 1.25 |
| ss_n40C_1v14 | slew | 1.59 | 7.94 | 62.60 | fa_1 rise_transition | 1.60 |
| ss_125C_1v14 | delay | 1.04 | 5.22 | 31.22 | fa_1 cell_rise | 1.05 |
| ss_125C_1v14 | slew | 1.77 | 8.83 | 52.00 | fa_1 rise_transition | 1.80 |
| ff_n40C_1v26 | delay | 0.89 | 4.45 | 6.83 | fa_1 cell_rise | none |
| ff_n40C_1v26 | slew | 1.06 | 5.31 | 12.18 | fa_1 rise_transition | 1.10 |
| ff_125C_1v26 | delay | 0.60 | 3.00 | 21.57 | maj3_2 cell_fall | none |
| ff_125C_1v26 | slew | 1.09 | 5.46 | 8.62 | fa_1 fall_transition | 1.10 |

## Unseen-point errors per arc class

The histograms hold every gated cell, those left out of a library included.

### tt_025C_1v80

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v80 are counted below by arc class, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 1 | 0 | 0 |
| [-10, -5) | 1 | 0 | 0 | 0 |
| [-5, -2) | 11 | 1 | 0 | 6 |
| [-2, -1) | 42 | 35 | 27 | 36 |
| [-1, -0.5) | 75 | 147 | 46 | 86 |
| [-0.5, 0.5] | 325 | 271 | 345 | 208 |
| (0.5, 1] | 1 | 0 | 35 | 93 |
| (1, 2] | 0 | 0 | 1 | 26 |
| (2, 5] | 0 | 0 | 1 | 0 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 455 | 455 | 455 | 455 |
| median % | -0.20 | -0.39 | +0.01 | -0.04 |
| worst % | -7.14 (-2.1 ps) | -15.87 (-1.5 ps) | +2.03 (+2.6 ps) | -2.32 (-1.5 ps) |
| worst at | xor3_1 C->X positive_unate A&B (2.968 ns, 0.0008976 pF) | o2bb2ai_1 B1->Y negative_unate default (2.968 ns, 0.0008275 pF) | o2bb2ai_1 B2->Y negative_unate default (0.2024 ns, 0.003979 pF) | maj3_2 C->X positive_unate default (0.03809 ns, 0.008293 pF) |
| past 5 %, within 2 ps | 0 | 1 | 0 | 0 |
| misses | 1 | 0 | 0 | 0 |

![errors at tt_025C_1v80](hd_adders/errors_tt_025C_1v80.png)

### tt_025C_1v20

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v20 are counted below by arc class, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 14 | 16 | 0 | 0 |
| [-2, -1) | 32 | 64 | 2 | 14 |
| [-1, -0.5) | 41 | 81 | 11 | 95 |
| [-0.5, 0.5] | 398 | 324 | 456 | 234 |
| (0.5, 1] | 0 | 0 | 10 | 115 |
| (1, 2] | 0 | 0 | 6 | 27 |
| (2, 5] | 0 | 0 | 0 | 0 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 485 | 485 | 485 | 485 |
| median % | -0.14 | -0.39 | +0.02 | +0.03 |
| worst % | -2.43 (-39.2 ps) | -2.87 (-38.3 ps) | +1.70 (+76.8 ps) | -1.64 (-2.7 ps) |
| worst at | xor3_1 C->X positive_unate A&B (5.714 ns, 0.0008976 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (5.714 ns, 0.0008275 pF) | o2bb2ai_1 B2->Y negative_unate default (5.714 ns, 0.05445 pF) | fa_1 CIN->SUM positive_unate A&B (0.03809 ns, 0.006122 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at tt_025C_1v20](hd_adders/errors_tt_025C_1v20.png)

### tt_025C_1v00

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at tt_025C_1v00 are counted below by arc class, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 3 | 0 | 0 | 0 |
| [-2, -1) | 34 | 47 | 0 | 14 |
| [-1, -0.5) | 27 | 113 | 4 | 70 |
| [-0.5, 0.5] | 404 | 315 | 441 | 201 |
| (0.5, 1] | 7 | 0 | 7 | 97 |
| (1, 2] | 0 | 0 | 16 | 69 |
| (2, 5] | 0 | 0 | 7 | 18 |
| (5, 10] | 0 | 0 | 0 | 6 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 475 | 475 | 475 | 475 |
| median % | -0.09 | -0.38 | +0.01 | +0.05 |
| worst % | -2.18 (-208.8 ps) | -1.72 (-286.8 ps) | +2.39 (+391.0 ps) | +8.04 (+44.8 ps) |
| worst at | xor3_1 C->X positive_unate A&B (30.36 ns, 0.0008976 pF) | xor3_1 C->X positive_unate !A&!B (30.36 ns, 0.0008976 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (36.35 ns, 0.05445 pF) | fa_4 CIN->COUT positive_unate default (13.17 ns, 0.001049 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 6 |

![errors at tt_025C_1v00](hd_adders/errors_tt_025C_1v00.png)

### ss_n40C_1v14

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ss_n40C_1v14 are counted below by arc class, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 0 | 2 |
| [-2, -1) | 40 | 31 | 0 | 25 |
| [-1, -0.5) | 38 | 97 | 1 | 136 |
| [-0.5, 0.5] | 388 | 347 | 417 | 221 |
| (0.5, 1] | 9 | 0 | 24 | 37 |
| (1, 2] | 0 | 0 | 11 | 36 |
| (2, 5] | 0 | 0 | 22 | 10 |
| (5, 10] | 0 | 0 | 0 | 6 |
| above 10 | 0 | 0 | 0 | 2 |
| points | 475 | 475 | 475 | 475 |
| median % | -0.07 | -0.32 | +0.01 | -0.20 |
| worst % | -1.79 (-234.2 ps) | -1.31 (-221.8 ps) | +3.55 (+19.2 ps) | +12.69 (+81.9 ps) |
| worst at | fa_1 CIN->SUM positive_unate default (26.89 ns, 0.000853 pF) | fa_1 B->SUM negative_unate A&!CIN (26.89 ns, 0.06962 pF) | fa_1 B->COUT positive_unate A&!CIN (26.89 ns, 0.000853 pF) | maj3_2 B->X positive_unate default (26.89 ns, 0.0009024 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 8 |

![errors at ss_n40C_1v14](hd_adders/errors_ss_n40C_1v14.png)

### ss_125C_1v14

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ss_125C_1v14 are counted below by arc class, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 0 | 0 | 2 | 0 |
| [-2, -1) | 15 | 9 | 25 | 10 |
| [-1, -0.5) | 92 | 111 | 42 | 95 |
| [-0.5, 0.5] | 373 | 360 | 406 | 353 |
| (0.5, 1] | 0 | 0 | 1 | 15 |
| (1, 2] | 0 | 0 | 4 | 5 |
| (2, 5] | 0 | 0 | 0 | 2 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 480 | 480 | 480 | 480 |
| median % | -0.23 | -0.34 | +0.00 | -0.05 |
| worst % | -1.28 (-46.5 ps) | -1.90 (-56.2 ps) | -2.62 (-20.0 ps) | +2.20 (+94.6 ps) |
| worst at | xor3_1 C->X positive_unate A&B (26.22 ns, 0.001038 pF) | o2bb2ai_1 B2->Y negative_unate !A1_N&!A2_N&!B1 (26.22 ns, 0.0009369 pF) | fa_1 CIN->COUT positive_unate default (26.22 ns, 0.001044 pF) | maj3_2 B->X positive_unate default (26.22 ns, 0.6066 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ss_125C_1v14](hd_adders/errors_ss_125C_1v14.png)

### ff_n40C_1v26

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ff_n40C_1v26 are counted below by arc class, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 42 | 16 | 0 | 2 |
| [-2, -1) | 36 | 120 | 8 | 46 |
| [-1, -0.5) | 70 | 99 | 24 | 98 |
| [-0.5, 0.5] | 318 | 240 | 425 | 206 |
| (0.5, 1] | 9 | 0 | 7 | 95 |
| (1, 2] | 0 | 0 | 7 | 18 |
| (2, 5] | 0 | 0 | 4 | 10 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 475 | 475 | 475 | 475 |
| median % | -0.16 | -0.50 | +0.02 | -0.05 |
| worst % | -2.64 (-33.2 ps) | -3.19 (-33.0 ps) | +2.98 (+98.7 ps) | +2.71 (+11.8 ps) |
| worst at | xor3_1 C->X positive_unate A&B (5.714 ns, 0.0008845 pF) | o2bb2ai_1 B2->Y negative_unate A1_N&!A2_N&!B1 (5.714 ns, 0.0008114 pF) | o2bb2ai_1 B2->Y negative_unate A1_N&!A2_N&!B1 (5.714 ns, 0.04632 pF) | o2bb2ai_1 A2_N->Y positive_unate A1_N&B1&B2 (5.714 ns, 0.04632 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ff_n40C_1v26](hd_adders/errors_ff_n40C_1v26.png)

### ff_125C_1v26

The unseen-point errors of fa_1, fa_4, ha_2, maj3_2, o2bb2ai_1, xor3_1 at ff_125C_1v26 are counted below by arc class, as Liberty less ngspice in % of ngspice against the bound of 5 % or 2 ps.

| error % | delay rise (cell_rise) | delay fall (cell_fall) | slew rise (rise_transition) | slew fall (fall_transition) |
|---|---:|---:|---:|---:|
| below -10 | 0 | 0 | 0 | 0 |
| [-10, -5) | 0 | 0 | 0 | 0 |
| [-5, -2) | 75 | 53 | 36 | 16 |
| [-2, -1) | 26 | 133 | 34 | 100 |
| [-1, -0.5) | 124 | 152 | 27 | 38 |
| [-0.5, 0.5] | 230 | 117 | 318 | 178 |
| (0.5, 1] | 0 | 0 | 33 | 108 |
| (1, 2] | 0 | 0 | 5 | 15 |
| (2, 5] | 0 | 0 | 2 | 0 |
| (5, 10] | 0 | 0 | 0 | 0 |
| above 10 | 0 | 0 | 0 | 0 |
| points | 455 | 455 | 455 | 455 |
| median % | -0.49 | -0.85 | +0.02 | +0.17 |
| worst % | -3.10 (-16.1 ps) | -2.82 (-9.9 ps) | -3.31 (-4.2 ps) | -2.80 (-3.7 ps) |
| worst at | fa_1 CIN->SUM positive_unate !A&!B (2.479 ns, 0.0009181 pF) | o2bb2ai_1 B2->Y negative_unate default (2.479 ns, 0.0008458 pF) | fa_1 CIN->COUT positive_unate default (2.479 ns, 0.0009181 pF) | fa_1 CIN->COUT positive_unate default (2.479 ns, 0.0009181 pF) |
| past 5 %, within 2 ps | 0 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |

![errors at ff_125C_1v26](hd_adders/errors_ff_125C_1v26.png)

## Ranked worst transitions

The 2 transitions of each cell and corner whose worst-history transition delay departs most from the delay STA predicts, at the reference slew and load. The full rankings are in build/ranked/CORNER/CELL.csv.

### tt_025C_1v80

fa_1:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 244.6 | CIN -> COUT rise | 222.3 | 22.3 | 10.0 | glitch |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 246.9 | B -> COUT rise | 227.5 | 19.5 | 8.6 | glitch |

fa_4:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 240.6 | CIN -> COUT rise | 231.0 | 9.7 | 4.2 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 244.3 | B -> COUT rise | 237.1 | 7.2 | 3.0 | - |

ha_2:

| rank | prev -> cur (A B) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 237.2 | B -> COUT rise | 215.9 | 21.3 | 9.9 | glitch |
| 2 | 10 -> 11 | B | 00 (tour) | SUM fall | 282.0 | B -> SUM fall | 282.0 | 0.0 | 0.0 | - |

maj3_2:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 400.8 | C -> X fall | 367.5 | 33.3 | 9.1 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 275.8 | B -> X rise | 249.8 | 26.0 | 10.4 | - |

xor3_1:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 000 | A | 110 (tour) | X fall | 333.5 | A -> X fall | 333.5 | 0.0 | 0.0 | - |
| 2 | 101 -> 001 | A | 110 (tour) | X rise | 333.9 | A -> X rise | 333.9 | 0.0 | 0.0 | - |

o2bb2ai_1:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 0011 -> 0000 | B1 B2 | 0110 (tour) | Y rise | 384.6 | B2 -> Y rise | 331.8 | 52.8 | 15.9 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0110 (tour) | Y rise | 384.6 | B2 -> Y rise | 331.8 | 52.8 | 15.9 | - |

### tt_025C_1v20

fa_1:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 586.6 | A -> COUT rise | 574.0 | 12.6 | 2.2 | - |
| 2 | 000 -> 011 | B CIN | 010 (tour) | COUT rise | 592.7 | B -> COUT rise | 585.2 | 7.5 | 1.3 | - |

fa_4:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 694.8 | B -> COUT rise | 675.0 | 19.8 | 2.9 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 687.2 | A -> COUT rise | 670.5 | 16.7 | 2.5 | - |

ha_2:

| rank | prev -> cur (A B) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 581.5 | A -> COUT rise | 568.1 | 13.4 | 2.4 | - |
| 2 | 11 -> 10 | B | 00 (tour) | SUM rise | 934.5 | B -> SUM rise | 934.2 | 0.3 | 0.0 | - |

maj3_2:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 1337.5 | A -> X fall | 1274.4 | 63.2 | 5.0 | - |
| 2 | 000 -> 101 | A C | 001 (tour) | X rise | 828.0 | C -> X rise | 773.6 | 54.4 | 7.0 | - |

xor3_1:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 000 | A | 111 (tour) | X fall | 1036.8 | A -> X fall | 1036.8 | 0.0 | 0.0 | - |
| 2 | 101 -> 100 | C | 011 (tour) | X rise | 692.4 | C -> X rise | 692.3 | 0.0 | 0.0 | - |

o2bb2ai_1:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 1010 (tour) | Y rise | 782.9 | B1 -> Y rise | 755.8 | 27.1 | 3.6 | - |
| 2 | 0010 -> 1110 | A1_N A2_N | 0100 (tour) | Y rise | 460.8 | A1_N -> Y rise | 435.4 | 25.4 | 5.8 | - |

### tt_025C_1v00

fa_1:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 2189.4 | A -> COUT rise | 2127.2 | 62.2 | 2.9 | - |
| 2 | 000 -> 011 | B CIN | 010 (tour) | COUT rise | 2206.0 | B -> COUT rise | 2153.3 | 52.7 | 2.4 | - |

fa_4:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 4524.1 | A -> COUT fall | 4489.8 | 34.2 | 0.8 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1729.8 | A -> COUT rise | 1704.7 | 25.1 | 1.5 | - |

ha_2:

| rank | prev -> cur (A B) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 1926.0 | A -> COUT rise | 1865.2 | 60.8 | 3.3 | - |
| 2 | 01 -> 00 | B | 11 (tour) | SUM fall | 3009.8 | B -> SUM fall | 3009.5 | 0.3 | 0.0 | - |

maj3_2:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 3775.7 | A -> X fall | 3630.2 | 145.5 | 4.0 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 2177.8 | A -> X rise | 2075.0 | 102.8 | 5.0 | - |

xor3_1:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 100 -> 110 | B | 001 (tour) | X fall | 2807.0 | B -> X fall | 2806.7 | 0.2 | 0.0 | - |
| 2 | 000 -> 100 | A | 110 (tour) | X rise | 1822.7 | A -> X rise | 1822.7 | 0.0 | 0.0 | - |

o2bb2ai_1:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 2812.5 | B1 -> Y rise | 2724.9 | 87.6 | 3.2 | - |
| 2 | 0111 -> 1000 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 2805.4 | B1 -> Y rise | 2724.9 | 80.5 | 3.0 | - |

### ss_n40C_1v14

fa_1:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 6377.4 | B -> COUT fall | 6319.9 | 57.6 | 0.9 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 2201.4 | A -> COUT rise | 2181.9 | 19.5 | 0.9 | - |

fa_4:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | COUT fall | 9062.6 | B -> COUT fall | 8953.8 | 108.8 | 1.2 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1935.7 | A -> COUT rise | 1913.0 | 22.7 | 1.2 | - |

ha_2:

| rank | prev -> cur (A B) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 2642.9 | A -> COUT rise | 2572.2 | 70.7 | 2.7 | - |
| 2 | 01 -> 00 | B | 00 (tour) | SUM fall | 5635.6 | B -> SUM fall | 5634.7 | 1.0 | 0.0 | - |

maj3_2:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 6251.2 | C -> X fall | 5943.7 | 307.5 | 5.2 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 1949.7 | B -> X rise | 1902.2 | 47.5 | 2.5 | - |

xor3_1:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 101 -> 001 | A | 111 (tour) | X rise | 4599.1 | A -> X rise | 4599.0 | 0.0 | 0.0 | - |
| 2 | 000 -> 100 | A | 101 (tour) | X rise | 2899.5 | A -> X rise | 2899.5 | 0.0 | 0.0 | - |

o2bb2ai_1:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0010 (tour) | Y rise | 4072.2 | B1 -> Y rise | 3902.2 | 170.0 | 4.4 | - |
| 2 | 0111 -> 1000 | A1_N A2_N B1 B2 | 1010 (tour) | Y rise | 4047.7 | B1 -> Y rise | 3902.2 | 145.4 | 3.7 | - |

### ss_125C_1v14

fa_1:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 1933.2 | A -> COUT rise | 1785.3 | 147.8 | 8.3 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 1940.7 | B -> COUT rise | 1793.5 | 147.2 | 8.2 | - |

fa_4:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 2460.9 | A -> COUT rise | 2311.8 | 149.1 | 6.5 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 2473.5 | B -> COUT rise | 2332.6 | 140.9 | 6.0 | - |

ha_2:

| rank | prev -> cur (A B) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 1645.2 | A -> COUT rise | 1536.9 | 108.3 | 7.0 | - |
| 2 | 10 -> 11 | B | 00 (tour) | SUM fall | 1666.4 | B -> SUM fall | 1666.3 | 0.1 | 0.0 | - |

maj3_2:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 2297.3 | A -> X fall | 2103.3 | 194.0 | 9.2 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 1920.6 | B -> X rise | 1734.9 | 185.7 | 10.7 | - |

xor3_1:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 101 | B | 110 (tour) | X fall | 1849.7 | B -> X fall | 1849.6 | 0.1 | 0.0 | - |
| 2 | 100 -> 110 | B | 000 (tour) | X fall | 1612.4 | B -> X fall | 1612.4 | 0.0 | 0.0 | - |

o2bb2ai_1:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 0010 -> 1110 | A1_N A2_N | 0100 (tour) | Y rise | 1259.6 | A1_N -> Y rise | 1163.6 | 96.0 | 8.2 | - |
| 2 | 0001 -> 1101 | A1_N A2_N | 0100 (tour) | Y rise | 1258.5 | A1_N -> Y rise | 1163.6 | 94.9 | 8.2 | - |

### ff_n40C_1v26

fa_1:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 446.3 | A -> COUT rise | 428.9 | 17.3 | 4.0 | - |
| 2 | 000 -> 011 | B CIN | 010 (tour) | COUT rise | 450.1 | B -> COUT rise | 435.1 | 14.9 | 3.4 | - |

fa_4:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 492.4 | B -> COUT rise | 473.1 | 19.2 | 4.1 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 488.1 | A -> COUT rise | 469.6 | 18.5 | 3.9 | - |

ha_2:

| rank | prev -> cur (A B) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 630.4 | A -> COUT rise | 579.5 | 51.0 | 8.8 | - |
| 2 | 11 -> 01 | A | 10 (tour) | SUM rise | 931.9 | A -> SUM rise | 931.9 | 0.0 | 0.0 | - |

maj3_2:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 010 | A C | 110 (tour) | X fall | 835.6 | A -> X fall | 798.4 | 37.2 | 4.7 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | X rise | 454.1 | B -> X rise | 427.4 | 26.8 | 6.3 | - |

xor3_1:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 101 -> 100 | C | 000 (tour) | X rise | 757.5 | C -> X rise | 757.5 | 0.0 | 0.0 | - |
| 2 | 101 -> 001 | A | 110 (tour) | X rise | 914.1 | A -> X rise | 914.1 | 0.0 | 0.0 | - |

o2bb2ai_1:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 0010 -> 1110 | A1_N A2_N | 0111 (tour) | Y rise | 359.2 | A1_N -> Y rise | 332.8 | 26.5 | 8.0 | - |
| 2 | 0001 -> 1101 | A1_N A2_N | 0100 (tour) | Y rise | 359.1 | A1_N -> Y rise | 332.8 | 26.3 | 7.9 | - |

### ff_125C_1v26

fa_1:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 368.3 | A -> COUT rise | 345.1 | 23.3 | 6.7 | - |
| 2 | 000 -> 110 | A B | 010 (tour) | COUT rise | 371.8 | B -> COUT rise | 351.7 | 20.1 | 5.7 | - |

fa_4:

| rank | prev -> cur (A B CIN) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 000 -> 110 | A B | 010 (tour) | COUT rise | 371.8 | B -> COUT rise | 361.4 | 10.3 | 2.9 | - |
| 2 | 000 -> 101 | A CIN | 001 (tour) | COUT rise | 364.4 | A -> COUT rise | 354.3 | 10.1 | 2.8 | - |

ha_2:

| rank | prev -> cur (A B) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 00 -> 11 | A B | 01 (tour) | COUT rise | 370.6 | B -> COUT rise | 348.2 | 22.3 | 6.4 | - |
| 2 | 10 -> 11 | B | 00 (tour) | SUM fall | 438.4 | B -> SUM fall | 438.4 | 0.0 | 0.0 | - |

maj3_2:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 001 | A B | 101 (tour) | X fall | 559.5 | A -> X fall | 515.7 | 43.7 | 8.5 | - |
| 2 | 111 -> 010 | A C | 110 (tour) | X fall | 559.2 | A -> X fall | 515.7 | 43.5 | 8.4 | - |

xor3_1:

| rank | prev -> cur (A B C) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 111 -> 101 | B | 100 (tour) | X fall | 476.8 | B -> X fall | 476.8 | 0.0 | 0.0 | - |
| 2 | 100 -> 000 | A | 000 (tour) | X fall | 520.1 | A -> X fall | 520.1 | 0.0 | 0.0 | - |

o2bb2ai_1:

| rank | prev -> cur (A1_N A2_N B1 B2) | inputs | worst history | last output | transition delay (ps) | STA arc | STA delay (ps) | departure (ps) | departure (%) | flags |
|---:|---|---|---|---|---:|---|---:|---:|---:|---|
| 1 | 1011 -> 0100 | A1_N A2_N B1 B2 | 0110 (tour) | Y rise | 311.6 | B1 -> Y rise | 295.1 | 16.5 | 5.6 | - |
| 2 | 0011 -> 0100 | A2_N B1 B2 | 0010 (tour) | Y rise | 311.4 | B1 -> Y rise | 295.1 | 16.3 | 5.5 | - |
