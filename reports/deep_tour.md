# Deep tour of the adder cells at ss_n40C_1v14

The figures of this report come from the deep verdicts BUILD/deep_ext/ss_n40C_1v14/CELL.json, which `make deep-tour` wrote at commit 0ab7df9 from the extracted netlists, and from the second simulation of scripts/deep_replay.py, which `make deep-replay` wrote at commit a390dd4. `make report-deep` wrote this report at commit a390dd4.

## 1. Measurement

The arc tables take the worst delay and slew over one state back, every single-input transition after every history with the settled start among them. Where an internal node floats, states further back still move a delay. Four decks of one copy of each cell measure how far, at the reference point of the shipped grid (the middle slew and load). The decks are listed in the following table.

| deck | walk | windows judged | what varies |
|---|---|---|---|
| deep tour | an Euler circuit over every walk of four single-input steps | 2^n n^4 | states up to four back |
| deeper tour | the same over walks of five steps | 2^n n^5 | states up to five back |
| history tour | the characterisation's tour, every single-input transition after every history and from its own DC operating point | n 2^n (2^n - 1) + n 2^n | the history |
| two-back decks | every (second history, history, previous, current) of single-input steps, each copy started from the DC operating point at the second history | 2^n n^3 | the state two back |

The excess of one single-input transition and output is the worst delay (or slew) over the deep and the deeper tour less the worst over the history tour, which the tables hold. It is judged against the arc tolerance, 5 % of the history-tour worst or 2 ps, the larger. The deep figure stands where the deeper tour moves the worst of every transition, output and quantity by less than 0.1 of the bound at the deep tour's worst. A cell passes where every excess lies within the bound and the figure stands. An excess past the bound is a miss: the cell is left out of this corner's library by the merge and must stand on signoff/pending as NAME:liberty:CELL/CORNER/present with its figure. A figure that does not stand is a lower bound. `orsac deep` exits 1 for it as for an excess, since the worst is not decided, but the cell stays in the library, since no excess past the bound was measured.

## 2. Conditions

The decks ran at the following points and cost the following ngspice CPU. The window counts are those of one copy, the tours' lead-in windows included.

| cell | inputs | slew ns | load pF | window ns | deep tour | deeper tour | history tour | two-back | ngspice runs | CPU s |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| o2bb2ai_1 | A1_N, A2_N, B1, B2 | 0.223607 | 0.00375758 | 150.2 | 4,099 | 16,388 | 1,728 | 3,072 | 6 | 310 |
| fa_4 | A, B, CIN | 0.223607 | 0.0114389 | 256.3 | 651 | 1,948 | 288 | 648 | 6 | 325 |
| fa_1 | A, B, CIN | 0.223607 | 0.00701531 | 271.2 | 651 | 1,948 | 288 | 648 | 6 | 212 |
| xor3_1 | A, B, C | 0.223607 | 0.00670958 | 192.5 | 651 | 1,948 | 288 | 648 | 6 | 162 |
| maj3_2 | A, B, C | 0.223607 | 0.00888646 | 159.9 | 651 | 1,948 | 288 | 648 | 6 | 67 |
| ha_2 | A, B | 0.223607 | 0.00880019 | 174.5 | 67 | 132 | 40 | 96 | 6 | 19 |

The decks took 1,096 s of ngspice CPU in all, the auxiliary decks included.

## 3. Results

States are written as the input values in pin order, the first pin first. The following table gives each cell's judgement, its largest excess of the delay and of the slew, and the largest move of a worst by the deeper step, each as a share of its bound.

| cell | judgement | delay excess ps | % | of the bound | at | slew excess, of the bound | deeper step moved a worst, of the bound | at |
|---|---|---:|---:|---:|---|---:|---:|---|
| o2bb2ai_1 | lower bound | +0.91 | +0.054 | 0.011 | 1110 -> 1010 Y | 0.016 | 0.145 | 1000 -> 1010 Y delay |
| fa_4 | pass | +40.65 | +0.354 | 0.071 | 001 -> 011 SUM | 0.030 | 0.024 | 110 -> 100 COUT delay |
| fa_1 | pass | +38.64 | +0.466 | 0.093 | 001 -> 011 SUM | 0.036 | 0.029 | 110 -> 100 COUT delay |
| xor3_1 | pass | +4.62 | +0.080 | 0.016 | 111 -> 110 X | 0.019 | 0.015 | 111 -> 110 X slew |
| maj3_2 | pass | +9.43 | +0.120 | 0.024 | 101 -> 100 X | 0.026 | 0.011 | 110 -> 010 X slew |
| ha_2 | pass | +0.40 | +0.012 | 0.002 | 10 -> 11 SUM | 0.021 | 0.016 | 11 -> 01 COUT slew |

The following table gives, for each cell, the largest delay spread over the second history with each copy started from the DC operating point there (the state two back), and the largest delay spread over the states up to four back in the deep tour. Each is taken at one (history, previous, current, output) and given in ps, in % of the least delay and as a share of the bound there. The slowest second history, and the slowest states before the history (the earliest first), are named in brackets.

| cell | two-back spread ps | % | of the bound | at, after history (slowest) | spread over states up to four back ps | % | of the bound | at, after history (slowest) |
|---|---:|---:|---:|---|---:|---:|---:|---|
| o2bb2ai_1 | 5.22 | 1.65 | 0.330 | 0100 -> 0101 Y, 1100 (1000) | 4.44 | 1.38 | 0.277 | 1000 -> 1010 Y, 0000 (0000/1000) |
| fa_4 | 350.00 | 3.60 | 0.719 | 111 -> 110 SUM, 101 (100) | 344.42 | 3.54 | 0.708 | 111 -> 110 SUM, 101 (101/100) |
| fa_1 | 312.47 | 4.65 | 0.929 | 111 -> 110 SUM, 101 (100) | 460.37 | 5.92 | 1.183 | 010 -> 011 SUM, 000 (110/010) |
| xor3_1 | 6.08 | 0.09 | 0.018 | 100 -> 101 X, 000 (010) | 6.32 | 0.11 | 0.022 | 111 -> 110 X, 101 (110/100) |
| maj3_2 | 231.55 | 3.14 | 0.627 | 110 -> 100 X, 111 (101) | 237.12 | 3.21 | 0.642 | 110 -> 100 X, 111 (111/101) |
| ha_2 | 2.84 | 0.08 | 0.016 | 11 -> 01 COUT, 01 (11) | 3.37 | 0.05 | 0.011 | 01 -> 00 SUM, 00 (00/10) |

The decks flagged 0 hazard and 2 glitch windows in all. No cell is left out of the ss_n40C_1v14 library. The deep figure of o2bb2ai_1 is a lower bound.

## 4. Second simulation

scripts/deep_replay.py writes plain ngspice decks apart from Orsac's templates and measurement, with its own sources, tolerances (reltol=1e-6 abstol=1e-15 vntol=1e-7 chgtol=1e-16 trtol=1) and a maximum step of 1/100 of the window, and measures each delay by .meas, from the input's 50 % crossing to the output's last 50 % crossing. It replays the largest delay excess along the deep tour's own input sequence up to its window, and both ends of the largest two-back spread, each from the DC operating point at its second history. The results are given in the following table.

| figure | Orsac ps | replay ps | difference ps | bound ps |
|---|---:|---:|---:|---:|
| fa_1 001->011 SUM, deep tour worst (5-step tour, window 783 of 1948, states 100/110/010/000/001/011) | 8325.52 | 8323.88 | -1.63 | 41.63 |
| fa_1 111->110 SUM after 101, from the DC point at second history 001 | 6725.50 | 6730.29 | +4.79 | 33.63 |
| fa_1 111->110 SUM after 101, from the DC point at second history 100 | 7037.97 | 7042.52 | +4.55 | 35.19 |
| the two-back spread of those two | 312.47 | 312.23 | -0.24 | (the two above) |

The two simulations agree within their bounds. The largest difference of one delay is 4.79 ps, and the bound is 0.5 % of a delay of 1 ns or more. Orsac's deck tolerances were set to a step error within 0.5 % or 0.5 ps of the delay against a reference at reltol 1e-6, so a delay of several ns may differ from this reference by several ps. The bound still catches a factor of 2 or a swapped edge, either of which moves these delays by nanoseconds.

## 5. Special cases

Every step of both deep tours and of the two-back decks changes one input. A history or an earlier state reached through a step of two or more inputs is outside them and is not measured here. The first three windows of the deep tour and the first four of the deeper tour follow the DC operating point too closely to hold a whole walk, and are left out. The figures hold at the reference point and at ss_n40C_1v14 only, and the deeper tour is run once a cell at this corner.
