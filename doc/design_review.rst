.. ---------------------------------------------------------------------------------------------
.. design_review.rst    findings of the plan's reviews and where each stands
.. ---------------------------------------------------------------------------------------------

=============
Design review
=============

The plan of Orsac went through four reviews. This document gives one table a review, with a row
for each finding. A row names the failing case, its severity, the fix as Orsac holds it or the
reason there is none, and the test or run that covers it. A figure names the run that made it.

Severity is graded by what the failing case does. A high finding can make a written model or a
gate wrong, a medium one makes a figure wrong or keeps a stage from running within its budget,
and a low one touches text or cost alone. No finding is graded low.


1. First review
===============

The first review raised twelve findings, R1 to R12. They are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - Arc delays taken to the last changing output. When A rises on fa_1 with B=1 and
       CIN=0 at tt_025C_1v20, COUT and SUM both move, SUM a stage later. The A->COUT table
       then holds SUM's time.
     - high
     - ``measure_window`` in ``orsac/char.py`` times each output at its own last crossing. The
       switching delay runs to the last changing output.
     - ``tests/test_char.py::test_each_output_is_timed_at_its_own_crossing`` (fa_1-like window,
       A rising from B=1, COUT and SUM a stage apart).
       ``tests/test_sim.py::test_second_simulation_by_ngspice_meas`` (fa_1 at tt_025C_1v80,
       010 to 011, the COUT and SUM delays and slews and the switching delay against
       ngspice's own ``.meas`` on a separate deck, within 1 % or 1 ps).
   * - R2
     - Worst-over-histories values judged against one-history runs. When A falls on fa_1 to
       000, the charge of the PMOS stack nodes depends on the history. A spread past 5 % or
       2 ps fails signoff's arcs check and drops the cell.
     - high
     - ``history_spread`` in ``orsac/arcs.py`` gives, per timing table, the worst history against
       the settled start that signoff re-simulates, and the factor it needs on 5 % or 2 ps.
       Each configuration sets that factor as ``[models] wider`` with its measured reason
       (section 4). ``orsac wider`` fails when a fresh run's spread is not covered or a factor
       stands without a measured need.
     - ``tests/test_arcs.py::test_history_spread_against_the_settled_start``.
       ``tests/test_report.py::test_wider_just_past_each_limit``. ``orsac wider`` in
       tests/ci.sh on every CI configuration.
   * - R3
     - Every grid copy walking the MIS and report transitions. The CI sample runs far past
       its stage budget.
     - medium
     - Copies walk only the single-input (history, previous, current) tour and the settled
       starts. The ranked report runs on one copy at the reference slew and load, a deck of its
       own (``orsac/ranked.py``, ``transitions.full_tour``). MIS waits for
       ``part:mis_tables``.
     - ``tests/test_transitions.py`` (264 windows for 168 triples and 1,664 for 960, each
       triple once, the lower bound met, the full tour holding 36, 392 and 3,600 triples once
       each). ``tests/test_ranked.py``. In ``make library`` at b60baa8 the report decks took 110
       to 195 s of ngspice CPU a corner for all six cells and at most 50.5 s a cell-corner
       (o2bb2ai_1 at tt_025C_1v80), within 2 CPU-minutes a cell-corner (reports/hd_adders.md).
   * - R4
     - Cache key without the measuring code and the included files. A patch to
       ``measure.py`` hits the cache, clean numbers come back and the fault is not caught. A
       model file changed in place gives stale results.
     - high
     - ``cache_key`` in ``orsac/ngspice.py`` covers the deck text, every file reached through
       ``.lib`` and ``.include`` (section-aware), the ngspice version, the source of
       ``ngspice.py``, ``measure.py`` and ``char.py``, and the measuring context. The fault
       deck empties its build folder, cache included (``orsac/faultdeck.py``). A refactor
       that measures alike may list its source digest in ``orsac/measuring.toml`` (L7).
     - ``tests/test_ngspice.py::test_each_key_part_changes_the_key``.
       ``tests/test_ngspice.py::test_measuring_source_digest_covers_measure_py``.
   * - R5
     - The Fig. 1 pattern and Table 1 of "An Improved Input Test Pattern for Characterization
       of Full Adder Circuits" garbled in the copy at hand. The pattern gives 28
       output-changing transitions instead of 44, and a hand check of the estimators goes
       wrong.
     - medium
     - None yet. The finding waits for the estimators.
     - ``part:estimators`` in signoff/pending.
   * - R6
     - Signoff gives ERROR with no library. A first part that writes no Liberty makes
       ``signoff run`` fail, and nothing lands.
     - medium
     - The first slice writes real Liberty for the CI sample. ``make signoff`` runs only the
       configurations in signoff/active and fails unless the last line is SIGNOFF PASS or
       OPEN.
     - The signoff stage of ``make test`` (tests/ci.sh).
   * - R7
     - Leakage counted in the internal energy. The leakage grows with the window, and at
       ss_125C_1v14 it takes up nearly the whole 0.5 fJ bound of every entry.
     - high
     - ``measure_window`` takes out each state's DC leakage over its part of the window and
       the load's C*V^2 of each rising output.
     - ``tests/test_char.py::test_energy_account_by_hand``.
       ``tests/test_sim.py::test_energy_does_not_grow_with_the_window`` (fa_1, window doubled,
       every window's energy moving by less than 0.5 fJ).
   * - R8
     - Changing output timed at its first crossing. In a 3-bit RCA a SUM that goes 1-0-1-0
       before the carry settles has its delay understated.
     - high
     - ``output_edge`` in ``orsac/measure.py`` takes the last crossing. An odd count above one
       is a reported hazard and an even count an error. A crossing on a steady output is a
       reported glitch.
     - ``tests/test_measure.py`` (a hazard with 3 crossings timed at the last, an even count
       failing, a glitch, a negative delay, a missing crossing, an unsettled end, skewed
       inputs).
   * - R9
     - Fault stage unable to re-simulate a cell-corner. Three faults each rebuilding a
       cell-corner pass the fault stage's budget.
     - medium
     - ``orsac/faultdeck.py`` runs fa_1 at tt_025C_1v80 on one copy with the 264-window tour
       and 24 settled starts, from an empty cache.
     - Signoff's faults check on ``[[fault]] min_over_histories`` in signoff/ci_sample.toml,
       run in every CI.
   * - R10
     - Raw files past the worker's memory. The decks of o2bb2ai_1 at tt_025C_1v20 write more
       raw file than the worker holds.
     - medium
     - Batch ngspice writes binary raw, read through a numpy memmap and deleted after
       measurement. ``char.split_loads`` splits a slew row's loads into decks whose raw file
       stays under 256 MB for every analysis of the deck.
     - ``tests/test_char.py::test_rows_split_to_stay_under_the_raw_limit``. The raw-reader
       tests of ``tests/test_measure.py`` (cut and garbled files fail).
   * - R11
     - Library and ``make lib`` past any issue. As first planned, the 42 cell-corners take
       longer than any one issue allows.
     - medium
     - ``make lib CORNER=...`` builds one corner and ``make library`` all seven. Each
       cell-corner is one ngspice run at a time, and JOBS cell-corners run at once. The grid
       points gained are listed in the run summary, the Liberty comment and the report.
     - ``make library`` at b60baa8 took 9.56 CPU-hours of characterisation against 3, and 76
       to 112 CPU-minutes a corner with the gate and the report decks against about 25
       (``miss:budget_library_cpu`` in signoff/pending, reports/hd_adders.md).
   * - R12
     - 3-bit nightly past a working day.
     - medium
     - None yet. The finding waits for the chain builder.
     - ``part:exhaustive_3bit_nightly`` in signoff/pending.


2. Second review
================

The second review found four cases, S1 to S4, by reading the plan and the specification. Each
held for the plan's text and was taken up with the first slice of Orsac. They are given in the
table below, and section 5 adds what the table leaves out.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - S1
     - The arc tour leaves out the settled start. After a long idle the middle node of a
       series NMOS pair sits near VDD, and the output falls later than after any tour
       history.
     - high
     - Fixed at the cause. Every arc deck runs each single-input transition again from its
       own DC operating point after the tour (``settled`` in ``decks/arc.sp.j2``).
     - ``tests/test_transitions.py::test_triple_counts``.
       ``tests/test_char.py::test_analyses_run_every_tour_first_then_each_settled_start``.
       How often the settled start is the worst history, and by how much, is given in
       reports/ci_sample.md (section "Settled start").
   * - S2
     - Internal energy counted twice when both outputs switch. When A rises on fa_1 with
       B=1 and CIN=0, COUT and SUM each hold the full event energy, and OpenSTA adds both.
     - high
     - Fixed at the cause. The energy left after leakage and the rising loads' C*V^2 is split
       evenly among the outputs that switched. An OpenSTA power report of one such transition
       against the supply energy has not been made.
     - ``tests/test_char.py::test_energy_account_by_hand``. Signoff's energy item on fa_1.
   * - S3
     - The own accuracy gates may be widened to twice their limit. A timing table 9 % off at
       unseen points names its own error as the reason for a 10 % bound, and ships.
     - high
     - Orsac's own gates take no wider bound. ``orsac/gate.py`` judges every unseen point
       against 5 % or 2 ps, and a miss fails the run and leaves the cell out of the merged
       library.
     - ``tests/test_arcs.py::test_tolerance_just_past_each_limit``.
   * - S4
     - The MIS playback bound grows with the skew. When B rises 0.5 ns after A on fa_1,
       5 % of the skewed delay allows 33 ps on a 0.16 ns arc.
     - high
     - None yet. The MIS tables are not built, and the rule is written into
       ``part:mis_tables``.
     - ``miss:review2_mis_skew_bound`` in signoff/pending.


3. Third review
===============

The third review found five cases, T1 to T5, after the library had landed. They are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - T1
     - The CI split cannot be configured under the old lock. The locked limits name fa_1
       and o2bb2ai_1 at both corners, so a ci_sample.toml naming only fa_1 is refused.
     - medium
     - The lock holds the split. signoff/ci_sample.toml holds fa_1 (at tt_025C_1v20 alone
       since the lock of finding U1), and signoff/ci_sample_o2bb2ai_1.toml holds o2bb2ai_1 at
       tt_025C_1v20.
       Each has its own committed sample under samples/ with a ``[[rebuilt]]`` entry and its
       own wider factors, and both are listed in signoff/active.
     - The clean-clone CI at 0b15be4 (``taskset -c 0,1 bash .ci/run``) gave SIGNOFF PASS for
       both configurations, and ``orsac wider`` passed for each (reports/ci_sample.md).
   * - T2
     - The stage budget does not close once midpoints are kept as whole rows.
     - medium
     - Budgets are restated per grid point. ``make ci-sample`` runs the decks of its three
       cell-corners in one pool, one ngspice run a core, and tests/ci.sh prints each stage's
       time beside its budget. A one-neighbour interval is checked at two points and gains a
       row only where its midpoint misses the chord.
     - The same run took 26.6 minutes in the CI sample stage against 20, and 32.5 minutes in
       all (reports/ci_sample.md, section "CI stages").
   * - T3
     - One transition alone can never meet 1 fJ in OpenSTA, which charges each output toggle
       the mean of its rise and fall tables.
     - high
     - None yet. The finding waits for the power checks.
     - ``part:power_bounds`` in signoff/pending.
   * - T4
     - The hidden share is charged again on multi-input transitions that change an output.
       With no ``when`` OpenSTA charges the shares there too.
     - high
     - None yet. The finding waits for the hidden-power tables.
     - ``part:hidden_power`` in signoff/pending.
   * - T5
     - The one-neighbour rule applies to its own kept point. Keeping the midpoint of fa_1's
       first slew interval makes a new first interval with one neighbour, and the rule asks
       again until the grid rounds stop the cell-corner.
     - medium
     - Each interval with one neighbour of the shipped grid, and each interval past its last
       slew, is settled once by simulating its midpoint at the two ends of the other axis. A
       miss keeps the midpoint and settles each half the same way, and no other gained point
       starts a check (``gain_round`` and ``judge_checks`` in ``orsac/char.py``).
     - ``tests/test_char.py::test_a_miss_on_one_half_only_bisects_that_half``,
       ``::test_a_point_gained_by_the_parabola_starts_no_check``,
       ``::test_a_midpoint_just_past_the_bound_is_kept``,
       ``::test_intervals_that_hold_add_no_point``;
       ``tests/test_grid.py::test_a_midpoint_against_its_chord_by_hand``.


4. History spread and wider factors
===================================

The largest history spread of each configuration and the factor set on it are given below. The
spread is the worst history against the settled start, as a share of the 5 % or 2 ps bound. No
class passes signoff's limit of 2. ci_sample_ext needs no factor (delay 0.94, slew 0.89 in the
clean-clone CI at 6524d6b).

.. list-table::
   :header-rows: 1
   :widths: 22 10 30 14 24

   * - configuration
     - class
     - largest spread
     - wider factor
     - run
   * - ci_sample
     - delay
     - 1.12 (fa_1 at tt_025C_1v20)
     - 1.15
     - ``make ci-samples`` in the clean-clone CI at 6524d6b, reports/ci_sample.md
   * - ci_sample
     - slew
     - 1.43 (fa_1 at tt_025C_1v20)
     - 1.45
     - ``make ci-samples`` in the clean-clone CI at 6524d6b, reports/ci_sample.md
   * - ci_sample_o2bb2ai_1
     - slew
     - 1.30 (o2bb2ai_1 at tt_025C_1v20)
     - 1.30
     - ``make ci-samples`` in the clean-clone CI at 6524d6b, reports/ci_sample.md
   * - hd_adders
     - delay
     - 1.54 (fa_1 at tt_025C_1v00)
     - 1.55
     - ``make library`` at b60baa8, reports/hd_adders.md
   * - hd_adders
     - slew
     - 1.77 (fa_1 at ss_125C_1v14)
     - 1.80
     - ``make library`` at b60baa8, reports/hd_adders.md
   * - hd_adders_ext
     - delay
     - 1.96 (fa_1 at ss_n40C_1v14)
     - 2.00
     - ``make library-ext`` at 5dd21f2, reports/hd_adders_ext.md
   * - hd_adders_ext
     - slew
     - 1.68 (o2bb2ai_1 at tt_025C_1v00)
     - 1.70
     - ``make library-ext`` at 5dd21f2, reports/hd_adders_ext.md


5. Second review in detail
==========================

5.1 S1, the settled start
-------------------------

The tour's triples are (history, previous, current) with the history different from the
previous state. A transition out of a long-held state, the start that signoff and
write_path_spice use, was therefore never simulated. The settled starts add 24 triples to fa_1's
168 and 64 to o2bb2ai_1's 960, so a copy holds 192 and 1,024. The settled start takes part in
the worst value of every table entry and in the unseen-points gate, which uses the same decks.
It is also the history against which ``arcs.history_spread`` measures the spread (section 4).

5.2 S2, the energy of two switching outputs
-------------------------------------------

Taking the whole window's supply energy as each switching output's arc energy makes OpenSTA
count it twice. ``char.measure_window`` takes out each state's leakage over its part of the
window and the C*V^2 of every rising output's load, and splits the rest among the outputs that
switched. The tables of one event then add up to its energy once. For fa_1, signoff's energy
item reads the two outputs' shares against the supply energy of the event.

5.3 S3, the accuracy gates
--------------------------

The bound is ``arcs.TOL_PCT`` and ``arcs.TOL_NS``, and nothing in the project can set another
for Orsac's own gates. A wider factor exists only as signoff's ``[models] wider`` for its arcs
check, where the specification allows it (section 4).

5.4 S4, the MIS playback bound
------------------------------

The playback bound is 5 % of the single-input arc delay or 2 ps, without the skew. The departure
is measured against the output time STA predicts from the input arrival times plus their arcs.
The case stays on the pending list until ``part:mis_tables`` is built.


6. Probes of the run machinery
==============================

A first probe ran ha_2 at tt_025C_1v20 on one core as a new user would, and found five defects
of the run machinery, P1 to P5. A second probe, of main at ea888f1 with ha_2 at tt_025C_1v20
from the extracted netlist, tried about thirty new-user and bad-input cases and found ten more,
P6 to P15. P16 was found by the clean-clone CI of the fixes. Each has a test that failed before
its fix, except where the row says otherwise. They are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - P1
     - ``orsac char --jobs 2`` killed with SIGTERM after two decks. Its ngspice runs lived on
       and wrote into the run folder that a rerun used.
     - medium
     - SIGTERM and SIGHUP stop the command, kill the live ngspice runs and exit 143 or 129.
       ngspice runs under ``setpriv --pdeathsig KILL``, so SIGKILL of Orsac ends them too.
     - ``tests/test_stop.py`` (SIGTERM, SIGKILL, a rerun not refused, a run in the main
       thread, Ctrl-C). A real run killed after two decks and rerun took 3 decks from the
       cache, and its ha_2 Liberty was byte-identical to an uninterrupted run's.
   * - P2
     - A negative job count. ``orsac char --jobs -1`` and ``make library-char JOBS=-1`` ran
       on every core.
     - low
     - ``--jobs`` takes a whole number of 0 or more, and the Makefile stops on any other
       ``JOBS`` with exit 2.
     - ``tests/test_cli.py::test_a_job_count_that_is_not_whole_is_refused``,
       ``tests/test_makefile.py::test_bad_jobs_is_refused_before_any_run``.
   * - P3
     - A 0xff byte in the pending list or in a comment of the corners file gave a traceback
       and exit 1, the exit of a miss.
     - medium
     - Text inputs are read through ``orsac/textfile.py``, whose error names the file, the
       line and the byte, and exit 2.
     - ``tests/test_textfile.py``,
       ``tests/test_cli.py::test_a_non_utf8_byte_in_the_pending_list_names_its_line``,
       ``tests/test_cli.py::test_a_non_utf8_byte_in_a_corners_comment_names_its_line``.
   * - P4
     - ``--build`` naming a file gave a traceback.
     - low
     - ``build_folder`` in ``orsac/build.py`` refuses it, naming the path, with exit 2.
     - ``tests/test_cli.py::test_a_build_folder_that_is_a_file_is_refused``.
   * - P5
     - A number edited in a cell's Liberty after its gate was merged as passed.
     - high
     - ``orsac merge`` refuses a Liberty newer than its gate verdict, as ``orsac checklib``
       does.
     - ``tests/test_cli.py::test_merge_refuses_a_liberty_newer_than_its_gate`` (one second
       newer refused, equal and older merged).
   * - P6
     - An error that is not Orsac's own, such as a garbled JSON file, gave a traceback and
       exit 1, the exit of a judged miss.
     - high
     - ``main`` in ``orsac/cli.py`` prints the traceback of any such error and exits 2. Exit 1
       is kept for a judged miss of an own gate.
     - ``tests/test_exit_status.py::test_an_unforeseen_error_prints_its_traceback_and_exits_2``.
   * - P7
     - The run summary ``char_ext/tt_025C_1v20/ha_2.json`` cut to 700 bytes. ``orsac gate``
       exited 1, ``make gate-tt_025C_1v20-ha_2`` took that as a miss and exited 0, and
       ``orsac checklib`` merged ha_2 on its earlier verdict. A summary of ``[]`` gave an
       AttributeError and exit 1.
     - high
     - Every JSON, pickle and CSV file read back goes through ``orsac/readback.py``, whose
       error names the file, what it is and what is wrong with it (cut short, garbled, of the
       wrong type, a key missing), with exit 2. ``gate-%`` in the Makefile accepts exit 1
       only. ``gate.fresh_files`` refuses a verdict older than its run summary or its Liberty.
     - ``tests/test_exit_status.py::test_a_bad_run_summary_stops_the_gate_naming_it``,
       ``::test_checklib_refuses_a_verdict_older_than_the_summary_cut_after_it``,
       ``::test_a_bad_verdict_stops_merge_and_checklib_naming_it``;
       ``tests/test_makefile.py::test_a_run_summary_cut_short_stops_the_gate_target``,
       ``::test_the_gate_target_takes_a_miss_and_stops_at_an_error``;
       ``tests/test_library.py::test_a_verdict_older_than_its_summary_or_liberty_is_refused``;
       ``tests/test_readback.py``.
   * - P8
     - ``--build`` or ``--cache`` on a folder that cannot be written gave an OSError traceback
       and exit 1, after the auxiliary deck had run.
     - medium
     - ``build.writable`` writes a probe file in each folder a command will write (run folder,
       cache, results, merged library) before any extraction or deck, and names a folder that
       refuses it, with exit 2.
     - ``tests/test_exit_status.py::test_an_unwritable_folder_is_named_before_any_deck`` (char,
       gate, merge, point, ranked and the deep tour), ``::test_an_unwritable_fault_deck_folder_is_named``,
       ``::test_a_lock_that_cannot_be_written_is_named``. The tests run as root, where mode
       0o555 stops no write, so the build-folder cases put a file in the folder's place.
   * - P9
     - ``orsac point --slew -1``, ``--slew nan`` or ``--load inf`` gave a ValueError and exit
       1, or exit 2 only after ngspice had refused the deck.
     - low
     - ``--slew`` and ``--load`` take finite numbers above zero, checked by argparse with exit
       2 before anything runs.
     - ``tests/test_exit_status.py::test_a_point_off_the_numbers_is_refused_before_any_deck``.
   * - P10
     - ``orsac point`` simulated before it parsed the written Liberty, so a garbled Liberty
       was found only after the decks.
     - low
     - ``gate.written_grid`` reads the run summary and the cell's tables before the auxiliary
       deck runs, for the gate and for ``orsac point``.
     - ``tests/test_exit_status.py::test_the_liberty_is_read_before_any_deck_runs``,
       ``::test_a_run_summary_without_its_grid_stops_the_point``.
   * - P11
     - ``make lib`` ran ``signoff extract`` for all six cells on every call, outside the run
       lock, and before it checked ``CORNER``.
     - medium
     - ``orsac char`` extracts a cell's netlist itself (``orsac/extract.py``), only where it is
       missing or a stamp of its inputs (the kit's layout and SPICE, Magic's files, the
       configuration's settings, the tool versions, the netlist's own digest) differs, holding
       a lock on that netlist, after the corner and the cells have been checked.
     - ``tests/test_extract.py`` (a missing netlist one call, an equal stamp none, each changed
       input one, two threads of one cell one call, a bad corner none).
       ``tests/test_makefile.py::test_each_library_takes_its_own_netlist_and_configuration``.
   * - P12
     - ``make lib CELLS=fa_9`` said that the extracted netlist was missing and proposed an
       extract command.
     - low
     - Every cell and corner is looked up in the kit before anything runs, for both netlists,
       and a cell that is not there is named with the kit's adder cells.
     - ``tests/test_extract.py::test_a_cell_not_in_the_kit_is_named_before_anything_runs``.
   * - P13
     - ``orsac --netlist`` defaulted to plain, while make defaults to extracted and the README
       says to time with the extracted library.
     - low
     - Every command defaults to the extracted netlist. A configuration names its own, and
       ``checklib`` refuses a ``--netlist`` other than its configuration's.
     - ``tests/test_netlists.py`` (the default of each command).
   * - P14
     - Help texts gave only ``BUILD/lib`` paths, ``checklib --config`` took a name where every
       other ``--config`` takes a path, and ``make help`` left out targets.
     - low
     - The help of char and merge names both library folders. ``checklib --config`` takes the
       configuration's path and keys its pending rows by the file's stem. ``make help`` lists
       every public target.
     - ``tests/test_makefile.py::test_help_lists_every_public_target``;
       ``tests/test_netlists.py`` (the char and merge help, the checklib path).
   * - P15
     - Both outputs of a two-output cell took the first output's load grid and its limit. SUM
       of fa_1 at tt_025C_1v80 carried a max_capacitance of 0.156565 pF where the kit's SUM has
       0.15565, and SUM of fa_4 at the kit's ff_100C_1v95 0.764475 against 0.73884.
     - high
     - Each output carries the kit's own max_capacitance at the source corner, and the shared
       load axis ends at the largest of them (``grid.load_axis``). ha_2's axis moves out to its
       SUM limit (0.312205 pF at tt_025C_1v80 against 0.295725).
     - ``tests/test_max_capacitance.py`` (fa_4's COUT and SUM at ff_100C_1v95, fa_1's SUM,
       ha_2's axis, the axis just past its limit in both orders).
   * - P16
     - SIGTERM that came while the main thread started an ngspice run, before the run was
       registered, left the run alive. ``tests/test_stop.py`` failed so on the clean-clone CI
       at 18ae82e under ``taskset -c 0,1``.
     - medium
     - In the main thread a stop signal that comes while a run starts is held until the run is
       registered and waited for, and is then raised there, so that the run is killed and
       reaped with it (``_HeldStop`` in ``orsac/ngspice.py``).
     - ``tests/test_stop.py::test_a_stop_while_the_main_thread_starts_a_run_kills_and_reaps_it``
       (the signal sent from inside the start, before and after the run is registered).


7. Fourth review
================

The fourth review found five cases, U1 to U5, after the extracted library had landed. It read
the specification and the plan's changed parts (deep memory, the layout, exit codes and
provenance, the CI sample without plain fa_1 at tt_025C_1v80, the stage budget). The cases are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - U1
     - The stage budget does not close. With the figures of the clean-clone CI at ea888f1, the
       plain sample less its quarter (23.9 minutes) and the extracted sample (9.5) come to 33.4
       minutes against 30, the hidden power windows add about 1.4, the unit tests took 4.0
       minutes against 3, and the table sums to about 59 to 63 minutes.
     - medium
     - Plain fa_1 at tt_025C_1v80 left the CI sample with the lock. ``make ci-samples`` runs
       every CI configuration, plain and extracted, in one ``orsac char``, one ``orsac gate``
       and one ``orsac merge`` over one pool of cores and one cache. The budget is install 1,
       unit tests 3, CI samples 34, MIS 3, chains 4, estimators 4, power 3, sign-off 3 and
       report 1, 56 minutes in all (``report.STAGE_BUDGET_MIN``). The options reference of
       ``tests/test_sim.py`` runs on a deck of 80 windows (every step between two states once
       and every settled start) in place of the library's 288, and one auxiliary run a corner
       serves both references. The 60 minutes hold for the whole run only once MIS, chains,
       estimators and power have been timed in CI.
     - ``tests/test_report.py::test_stage_budgets_total_56_minutes``,
       ``::test_stage_budgets_of_each_stage``, ``::test_every_stage_of_ci_sh_has_a_budget``;
       ``tests/test_makefile.py::test_ci_samples_run_every_configuration_as_one_pool``;
       ``tests/test_sim.py::test_default_chgtol_misses_both_bounds`` (the smaller deck still
       refuses the default chgtol). The stage times of the clean-clone CI are in README
       section 1.1.
   * - U2
     - A deep-memory excess still ships the arc. Had the deep tour found fa_1 010 -> 011
       CIN -> SUM at 5.25 ns against a table entry of 4.97 ns (+5.6 %), the plan listed a miss
       row while fa_1 stayed in the library, and neither the unseen-points gate nor signoff's
       arcs check would see it.
     - high
     - ``orsac deep`` writes a deep verdict for each cell at the coldest corner. The merge and
       ``orsac checklib`` read it, leave out a cell whose deep tours' worst passes the tables'
       worst by more than 5 % or 2 ps, and fail unless signoff/pending names that cell as
       ``NAME:liberty:CELL/CORNER/present``. A verdict older than its run summary, or made
       from another netlist or at another reference point, is refused. ``make library`` and
       ``make library-ext`` run the deep tour at ss_n40C_1v14 before ``check-lib``.
     - ``tests/test_deep.py::test_excess_just_past_and_just_inside_the_bound``,
       ``::test_a_missed_deep_verdict_leaves_the_cell_out_of_merge_and_checklib``,
       ``::test_a_deep_verdict_older_than_the_run_summary_is_refused``. ``make deep-tour`` at
       0ab7df9 on the six extracted cells at ss_n40C_1v14 found no excess past the bound, the
       largest fa_1's +38.64 ps at 001 -> 011 SUM, 0.093 of it (reports/deep_tour.md).
   * - U3
     - A clean deep tour certifies nothing by itself. States three and four back still move
       fa_1 010 -> 011 SUM by 143 ps at ss_n40C_1v14, and nothing shows that the state five
       back moves it less.
     - high
     - The tour is run one step deeper once a cell at that corner (2^n n^5 windows, 1,944 for
       fa_1). The deep figure stands only where the added step moves every worst by less than
       0.1 of the bound. Otherwise the figure is a lower bound: ``orsac deep`` exits 1, the
       merge names it, and the report says so. Steps of two or more inputs stay outside the
       tours, and the report names them.
     - ``tests/test_deep.py::test_the_deeper_step_moves_the_worst_just_past_or_within_a_tenth_of_the_bound``,
       ``::test_a_lower_bound_keeps_the_cell_and_names_it``. In ``make deep-tour`` at 0ab7df9
       the figure stands for five cells. For o2bb2ai_1 the deeper step moved the worst delay
       of 1000 -> 1010 Y by 2.36 ps, 0.145 of the bound, and its figure is a lower bound
       (``miss:deep_lower_bound_o2bb2ai_1`` in signoff/pending).
   * - U4
     - The Yosys FA count fails on the o2bb2ai_1 library, which holds no full adder.
     - medium
     - None yet. The finding waits for the chain issue, which maps a design the library's
       cells cover onto a library without fa_1 or fa_4.
     - ``part:yosys_map`` in signoff/pending.
   * - U5
     - An own gate outside gate, point and checklib has no miss status. A MIS playback miss
       inside ``make library`` would exit 2, stop the other units, and a target that accepted
       2 would accept a traceback too.
     - high
     - Exit 1 is a judged miss of any own gate (gate, point, checklib, wider and the deep
       tour today; MIS, chains and power as they land), and exit 2 every error. An error that
       is not Orsac's own prints its traceback and exits 2. The make targets that take a miss
       (``gate-%``, ``deep-%``) accept exit 1 only.
     - ``tests/test_exit_status.py::test_an_unforeseen_error_prints_its_traceback_and_exits_2``;
       ``tests/test_makefile.py::test_the_gate_target_takes_a_miss_and_stops_at_an_error``;
       ``tests/test_deep.py::test_deep_exits_one_on_a_miss``.


8. The run layer
================

A reading of the package's imports and call paths at ea888f1 found the cases L1 to L6 in the
run machinery, before the later parts (MIS, chains, estimators, power) add decks of their own.
L7 was found while they were fixed. The cases are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - L1
     - One import circle, ``char.py`` to ``grid.py`` to ``gate.py`` to ``char.py``, hidden by
       imports made inside functions. ``grid.py`` took its chord rows from ``gate.compare``,
       in a module that also runs the gate and writes verdicts.
     - medium
     - ``orsac/compare.py`` holds ``GateRow``, ``compare``, the chord rows and ``side_of``,
       used by ``char.py``, ``gate.py`` and ``faultdeck.py``. ``same_netlist`` moved from
       ``gate.py`` to ``char.py``, so that ``ranked.py`` no longer imports a floor above.
     - ``tests/test_layers.py`` holds the floor table (README section 6). It failed on 11
       modules at ea888f1 and at 867ea10, the three upward imports among them (faultdeck,
       grid and ranked importing gate).
   * - L2
     - 61 imports of Orsac modules and 8 of other packages were made inside functions at
       867ea10, which hid each module's real dependencies.
     - low
     - Every import is at a module's top, matplotlib and the Liberty parser included.
       ``orsac --help`` takes 2.7 s at 867ea10 and after the move alike.
     - ``tests/test_layers.py::test_a_module_imports_only_below_its_floor_at_its_top_level``.
   * - L3
     - The sequence of cache look-up, ngspice run, measurement and cache store was written
       twice, in ``run_aux`` and ``run_arc_deck``, with the cores and the run-folder lock in
       ``char.py``.
     - medium
     - ``orsac/runs.py`` holds the pool of cores, the lock and ``run``, the one sequence. An
       arc deck holds its core from its cache look-up to its store, as before, and the
       auxiliary deck asks for a core only after its look-up misses.
     - ``tests/test_runs.py`` (a miss runs, measures, stores and drops the raw file; a failed
       measurement counts its run and stores nothing; a deck from the cache asks for no core;
       a stopped pool starts no deck).
   * - L4
     - ``netlist`` named the kind (plain or extracted) in ``char_cell``, ``setup_run`` and
       ``RunFiles``, and the file in ``make_setup`` and ``Setup``.
     - low
     - ``netlist`` is the file and ``netlist_kind`` the kind everywhere
       (``RunFiles.netlist_kind``, ``build.require_netlist_kind``,
       ``extract.config_netlist_kind``). The command line keeps ``--netlist plain|extracted``.
     - The existing tests, renamed with the code.
   * - L5
     - ``measure.Thresholds`` used names of its own and ``char.thresholds_from`` mapped the
       shipped header's names onto them in nine lines.
     - low
     - ``Thresholds`` carries Liberty's names and ``Thresholds.from_header`` reads them. The
       cache key spells them as before (``measure.KEY_NAMES``), so that a key made at 867ea10
       is made again.
     - ``tests/test_measure.py::test_trip_points_are_read_under_liberty_names``,
       ``tests/test_decks.py::test_the_measuring_contexts_key_as_recorded``.
   * - L6
     - ``measure_window`` took 13 parameters, two of them always equal to others.
     - low
     - Nine parameters, the window's states as one (hist, prev, cur).
     - ``tests/test_char.py`` (window delays and energy by hand).
   * - L7
     - The key holds the measuring modules' source, so the refactor of ``char.py`` and
       ``measure.py`` changed every key, and no build folder made before it was taken from
       the cache.
     - medium
     - ``orsac/measuring.toml`` lists a source digest with the digest it measures as and the
       run that showed equal measured rows. A source not listed keys by its own digest, so a
       change of ``measure.py`` made after a listed refactor misses the cache again (R4).
     - ``tests/test_ngspice.py::test_a_registered_tree_keys_as_the_tree_it_measures_as`` (a
       listed tree keys as its old digest, a further change of ``measure.py`` misses), and the
       garbled-list cases beside it. ``tests/test_decks.py`` holds the rendered decks to their
       digests at 867ea10. The run that lists the digest is named in the file.
