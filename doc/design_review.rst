Second review of the plan
=========================

Cases found by reading the plan and the specification (issue 5). Each was taken with the first
slice of Orsac; this page records, for each case that held for the plan, what was seen and
where the rule now stands. The figures name the run that made them.

1. The arc tour leaves out the settled start
--------------------------------------------

Held. The tour's triples are (history, previous, current) with the history different from the
previous state, so a transition out of a long-held state (the start that signoff and
write_path_spice use) was never simulated: 168 triples for fa_1, 960 for o2bb2ai_1.

Fixed at the cause. Every arc deck now runs each single-input transition again from its own DC
operating point after the tour (``settled`` in ``decks/arc.sp.j2``: 24 for fa_1, 64 for
o2bb2ai_1, so 192 and 1,024 triples a copy). The settled start takes part in the worst value of
every table entry and in the unseen-points gate, which uses the same decks, and it is the
history against which ``arcs.history_spread`` measures the spread (R2). How often the settled
start is the worst history, and by how much it exceeds the worst tour history there, is in
``reports/ci_sample.md`` (section "Settled start").

2. Internal energy counted twice when both outputs switch
---------------------------------------------------------

Held: taking the whole window's supply energy as each switching output's arc energy makes
OpenSTA, which adds the internal energy of every switching output, count it twice.

Fixed at the cause. ``char.measure_window`` takes out each state's leakage over its part of the
window and the C*V^2 of every rising output's load, and splits what remains evenly among the
outputs that switched, so the tables of one event add up to its energy once
(``tests/test_char.py::test_energy_account_by_hand``). signoff's energy item for fa_1 reads the
two outputs' shares against the supply energy of the event. Not done: an OpenSTA power report
of one such transition against the supply energy.

3. The own accuracy gates may be widened to twice their limit
-------------------------------------------------------------

Held for the plan's text. In Orsac the own gates have no wider bound: ``orsac/gate.py`` judges
every unseen point against 5 % or 2 ps (``arcs.TOL_PCT``, ``arcs.TOL_NS``), a miss fails the
run and leaves the cell out of the merged library, and nothing in the project can set another
bound. A wider factor exists only as signoff's ``[models] wider`` for its arcs check, where the
specification allows it (none is set). ``tests/test_arcs.py::test_tolerance_just_past_each_limit``
holds the bound.

4. The MIS error bound grows with the skew
------------------------------------------

Held for the plan's text; the MIS tables and their playback are not built yet. The rule is in
the description of ``part:mis_tables`` in ``signoff/pending``: the playback bound is 5 % of the
single-input arc delay (or 2 ps), without the skew, and the departure is measured against the
output time STA predicts from the input arrival times plus their arcs. The case stands on the
pending list as ``miss:review2_mis_skew_bound`` until the part is built.
