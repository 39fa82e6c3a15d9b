# The state two windows back on single-input arcs of fa_1 at ss_n40C_1v14

The figures of this report come from /tmp/twoback/twoback/ss_n40C_1v14/fa_1.json (BUILD/twoback/CORNER/CELL.json), which `orsac twoback` wrote. The command was

    taskset -c 0,1 .venv/bin/python -m orsac.cli twoback --corner ss_n40C_1v14 --cell fa_1 --build /tmp/twoback

and it ran at commit b60baa8 with uncommitted changes in orsac/.

## 1. Measurement

The arc tables take the worst delay and slew over one window of history (history, previous, current). Two decks of one copy of sky130_fd_sc_hd__fa_1 measure how far the state two windows back moves a single-input arc, both at the reference point of the shipped grid. The deep tour deck walks an Euler circuit over the 4-tuples (second history, history, previous, current) of consecutive single-input steps, so that every one of the 8 x 3 x 3 x 3 = 216 such tuples occurs once. The history tour deck is the tour the characterisation runs, with every single-input transition after every other state and from its own DC operating point.

The second-history spread of one transition, output and history is the largest less the least delay (or slew) over its three second histories. The excess of one transition and output is the worst delay (or slew) over the deep tour less the worst over the history tour, which is the value the tables hold. Both are judged against the arc tolerance of 5 % or 2 ps, the larger. The spread takes 5 % of its least value and the excess 5 % of the history-tour worst.

## 2. Conditions

The decks ran at the following point and cost the following CPU.

| item | value |
|---|---|
| cell | sky130_fd_sc_hd__fa_1, inputs A, B, CIN, outputs COUT, SUM |
| corner | ss_n40C_1v14 |
| input slew | 0.223607 ns |
| output load | 0.00701531 pF |
| window | 219.6 ns |
| deep tour | 218 windows, 216 of them judged |
| history tour | 264 windows and 24 settled starts |
| ngspice runs | 4 (two auxiliary deck runs, the second with a longer pilot window, and the two decks) |
| ngspice CPU | 40.4 s (auxiliary deck 26.0 s, deep tour 6.2 s, history tour 8.2 s) |

## 3. Results

States are written as the values of A, B and CIN in that order. The following table holds the largest second-history spreads of the delay. The second history of the least and of the greatest delay is given in brackets.

| prev -> cur | input | output | history | least delay ps | greatest delay ps | spread ps | spread % | of the bound |
|---|---|---|---|---:|---:|---:|---:|---:|
| 010 -> 011 | CIN rise | SUM | 000 | 4761.4 (100) | 4971.8 (010) | 210.4 | 4.42 | 0.88 |
| 111 -> 110 | CIN fall | SUM | 101 | 4193.1 (001) | 4291.1 (100) | 98.0 | 2.34 | 0.47 |
| 111 -> 110 | CIN fall | SUM | 011 | 4193.8 (001) | 4289.7 (111) | 95.9 | 2.29 | 0.46 |
| 110 -> 100 | B fall | COUT | 111 | 5248.7 (011) | 5343.3 (101) | 94.6 | 1.80 | 0.36 |
| 100 -> 101 | CIN rise | SUM | 000 | 4672.0 (100) | 4743.7 (001) | 71.7 | 1.54 | 0.31 |

One of the 108 (transition, output, history) groups has a delay spread above half the bound, and none exceeds the bound. The largest slew spread is 5.65 ps (0.92 %, 0.18 of the bound) at 111 -> 110 SUM after 011. No window of either deck was flagged as a hazard or a glitch.

The following table holds the largest excesses of the deep tour's worst delay over the tables' worst. The deep tour's worst is given with its second history and history, and the tables' worst with its history.

| prev -> cur | input | output | deep tour worst ps | history tour worst ps | excess ps | excess % | of the bound |
|---|---|---|---:|---:|---:|---:|---:|
| 101 -> 100 | CIN fall | COUT | 5122.05 (101, 111) | 5121.61 (100) | 0.44 | 0.0085 | 0.0017 |
| 001 -> 011 | B rise | COUT | 1962.68 (010, 000) | 1962.57 (010) | 0.12 | 0.0060 | 0.0012 |
| 001 -> 011 | B rise | SUM | 5302.07 (001, 000) | 5301.85 (100) | 0.23 | 0.0043 | 0.0009 |
| 001 -> 000 | CIN fall | SUM | 7889.35 (001, 000) | 7889.33 (110) | 0.02 | 0.0003 | 0.0001 |

Five of the 36 (transition, output) pairs have a positive delay excess, and the least excess is -65.1 ps. The largest slew excess is 0.95 ps (0.022 of the bound) at 101 -> 001 COUT.

The largest effect of the second history on the tables, a 0.44 ps delay excess at 0.0017 of the bound, passes the 5 % / 2 ps bound.

## 4. Special cases

Windows 0 and 1 of the deep tour follow the DC operating point within two windows and are left out of both figures. The deep tour holds single-input steps only, so a second history or history reached through a step of two or more inputs is not in it. The figures hold at this one corner and at the reference point only.
