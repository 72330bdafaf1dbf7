Transient stops of the sequencer-included wake-up
=================================================

The wakeup bench runs the whole stage through a supply ramp with pd high, a release of pd at 1 us and 6 us of wake-up, with a 20 MHz clock. With the sequencer's kit cells in the transient, ngspice stops many of these runs with "timestep too small", as described in the failure note "Transients with the sequencer stall in ngspice". The wakeup and tone benches therefore run the sequencer's logic view, its gate netlist in Icarus through d_cosim, and the bench with the kit cells is kept as ``benches/wakeup_cells.sp`` for ``make stops`` alone. ``make stops`` counts how often a bench, and each bench-level remedy, leaves a stop, over ten clock phases at each corner.

The logic view
--------------

The wakeup bench with the logic view ran through in every run, at ten clock phases at each corner to the end of the bench (``make stops``, which runs ``python3 scripts/stops.py --remedies logic --until 7.02 --phases 10 --jobs 3``, 2026-12-24, on the extracted core). Each run also gives the wake-up error 6 us after pd falls, against the settled output of the wakeup bench's own reference sweep at that corner (1.173, 1.024 and 1.765 mV at tt, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Stops
     - Wake-up error, mV
     - Wake-up time, us
   * - tt
     - 0 of 10
     - 0.513 to 0.532
     - 1.757 to 1.802
   * - ss_cold
     - 0 of 10
     - 0.585 to 0.610
     - 2.275 to 2.276
   * - ff_hot
     - 0 of 10
     - 0.376 to 0.392
     - 1.560 to 1.606

Phase k puts the clock's rising edges at 500 + 5k ns plus whole periods, so phase 0 rises with pd's release at 1 us and phase 9 rises 5 ns before it. The wakeup bench runs at phase 9. There the clock gate's latch has just closed on pd, so the synchroniser's first edge comes 45 ns after the release, the latest sequence short of a race between the edge and pd, and the wake-up time is the longest of phases 1 to 9. Phase 0 is that race, and in the logic view, which has no setup or recovery time, its edge is missed, so it is 5 ns later still. The error at 6 us moves the other way, by under 0.03 mV: phase 1, whose edge comes 5 ns after the release, gives the largest error at every corner (0.532, 0.610 and 0.392 mV), and phase 9 the smallest but one (0.515, 0.588 and 0.378 mV). The spread is under 0.3 % of the 10 mV bound, so one phase in the bench serves. A run took 110 to 150 s on one thread.

The kit cells
-------------

Where the tt stop came from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This section and the next were written on the tree of 2026-12-23, when ``benches/wakeup.sp`` still held the kit cells; that deck is ``benches/wakeup_cells.sp`` now. With the drawn core's extraction, the tt run no longer stopped in the supply ramp. One ``signoff sim signoff/eggdoc.toml wakeup --corner tt`` run (2026-12-23) stopped at 1.65 us, at the 24th rising clock edge and 0.65 us after pd's release, with "trouble with node pd", while the layout and its extraction were being rebuilt by other runs on the machine. Two later runs at tt on the settled tree ran through: a clean copy's sign-off run (``signoff run signoff/eggdoc.toml --only faults``) and ``signoff sim signoff/eggdoc.toml wakeup --corner tt``, both with a wake-up error of 0.57 mV and 2.33 mW, the second in 26 minutes. In the clean copy's run ss_cold stopped at 0.199 us, in the supply ramp with pd high, and ff_hot at 3.48 us at a clock edge.

The ramp stop at 0.136 us belongs to the tree of that failure note's last paragraph, which simulated the schematic core. A deck composed from that tree in the way ``signoff sim`` composes its own stopped at 0.1364 us after 26 time points. With ``set ngdebug`` the first node that ngspice reported as NaN was ``inp2``, the input of the reference instance. Every node of the stage under test, the sequencer's included, comes before ``inp2`` in ngspice's node order and stayed finite. So the NaN was born in the reference instance, which sits on a steady 1.2 V supply in a state that did not move. Its Coc differential stayed at -69.057 mV, within a nanovolt, from the start to the stop. The ramp of the stage under test only set the time steps.

The following single runs point at the MOS devices whose drain and source are one net. In the schematic core these are the canceller's two pMOS capacitors ``xcf1`` and ``xcf2``, so their drain-source voltage is exactly zero, the case that the tool notes suspect in the gate-current block of PSP 103.6.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Tree
     - Change to a copy of the deck
     - Result
   * - schematic core
     - none
     - stops at 0.1364 us
   * - schematic core
     - reference instance left out
     - runs to 0.3 us
   * - schematic core
     - 1 Ω from source to drain of ``xcf1`` and ``xcf2``, in the reference instance only or in the stage only
     - runs to 0.3 us in both
   * - present, during a rebuild
     - none
     - stops at 1.65 us
   * - present
     - 1 Ω from source to drain of the 16 extracted devices with drain and source on one net (Coc and the opamp tail dummies)
     - runs to 2.5 us
   * - none
     - a lone pMOS capacitor of the same size, tied the same way, gate swept from -1.3 to 1.3 V
     - runs through

Any change to the netlist moves a stop, so one run that passes is no proof. The splitting resistor changes the product circuit and is a diagnosis, not a remedy for the benches.

Counting the stops
~~~~~~~~~~~~~~~~~~

``make stops`` counts the runs that stop, over ten clock phases at each corner, for the kit-cell bench as it stands, for each remedy of it, and for the logic view (``STOP_REMEDIES``, by default ``logic``). ``scripts/stops.py`` composes each deck as ``signoff sim`` does, with the corner's model sections, the configuration's options, the sequencer's gate netlist, the extracted core and the schematic bias and gain bank, which it copies once at the start of a count. It moves the clock's delay to 500 + 5k ns for k = 0 to 9, so that the clock's phase against pd's release steps through one period. It applies the remedy to its copy of the bench, replaces the bench's measurements with a print of the last time point, and runs its decks on one thread each, three at a time unless ``STOP_JOBS`` says otherwise. ``STOP_FIRST`` starts a count at a later phase, so that an ended count can go on where it stopped. A run either passes, stops ("timestep too small") or fails. A failure is a crash, a time-out after 30 minutes, an error in the log or a run that ends before its end time, and it makes the target fail.

A whole run of the kit-cell bench takes about 20 minutes at tt, and 120 of them would take over 13 hours on three threads. Its counts therefore end at 1.4 us (``STOP_UNTIL``). That window holds the supply ramp, ten clock periods in power-down, pd's release, both synchroniser edges and the first counter edges, which is 18 of the bench's 130 clock periods. A stop after 1.4 us, like the one at 1.65 us above, is not counted there. Since the whole bench stops at ff_hot at 3.48 us, outside that window, the bench as it stands and the strongest remedy were counted again at ff_hot in runs that end at 3.6 us. ``STOP_UNTIL=7.02`` runs the whole bench, which the count of the logic view does.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Remedy
     - Change to the copy of the bench
   * - none
     - the bench as it stands
   * - edges
     - four 0.1 ns pulse sources into 1 kΩ each, as in ``benches/powerdown.sp``, so that ngspice takes steps of 0.1 ns from 0.05 ns before to 1.55 ns after each clock edge
   * - alone
     - the reference instance and its sources and loads left out
   * - combined
     - the reference instance left out, avdd, dvdd and pd at full value from the operating point on, and the breakpoints of edges
   * - trtol
     - ``.option trtol=1``, the value to which ngspice lowers trtol by itself in any deck that holds XSPICE devices, as the logic view's decks do
   * - logic
     - the wakeup bench itself, with the logic view in place of the kit cells and no reference instance (its reference is a separate sweep)

Counts
~~~~~~

The counts below are the runs that stopped over the runs that finished. No run failed. The first two tables are on the tree of 2026-12-23, the last two on the tree of 2026-12-24, after the bias resistor was returned to the bias footer, which moved every stop.

Runs that end at 1.4 us, ten phases at each corner (``python3 scripts/stops.py --until 1.4 --remedies "none edges alone combined" --phases 10 --jobs 5 --out build/stops3``, 2026-12-23, 20:53 to 22:14):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Remedy
     - tt
     - ss_cold
     - ff_hot
   * - none
     - 0 of 10
     - 10 of 10
     - 0 of 10
   * - edges
     - 0 of 10
     - 10 of 10
     - 0 of 10
   * - alone
     - 0 of 10
     - 10 of 10
     - 0 of 10
   * - combined
     - 0 of 10
     - 3 of 10
     - 0 of 10

At ss_cold every run of the bench as it stands, with breakpoints and with the reference instance left out stopped at 0.1985 or 0.1986 us, in the supply ramp with pd high and before the clock starts, so the clock's phase does not enter. With the reference left out the stage under test alone makes this stop. With full supplies from the operating point (combined) the ramp is gone, and three of ten runs stopped later, at 0.596, 0.941 and 0.954 us, each within 4 ns after a clock edge in power-down. A run took 13 to 21 s with the reference left out at ss_cold (it stops early), 93 to 121 s at the other corners, 167 to 207 s as the bench stands, 242 to 303 s with breakpoints and 143 to 234 s combined, except combined at ss_cold with 217 to 816 s.

Runs at ff_hot that end at 3.6 us, ten phases (``python3 scripts/stops.py --until 3.6 --remedies "none combined" --corners ff_hot --phases 10 --jobs 2 --out build/stops4`` from 21:05 for phases 0 to 5, ended by its own pid once they were done, and the same command with ``--first 6 --jobs 5`` from 22:10 for phases 6 to 9, 2026-12-23):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Remedy
     - ff_hot
   * - none
     - 8 of 10
   * - combined
     - 0 of 10

As it stands the bench stopped at ff_hot in 8 of 10 runs, between 3.435 and 3.475 us, each 0.3 ns after a clock edge and about 2.45 us after pd's release; the runs with the clock at 505 and 515 ns passed. Each stop came 117 half periods after the clock's first edge, except with the clock at 500 ns, 119. Combined, every run reached 3.6 us. A run took 671 to 757 s as it stands and 561 to 642 s combined.

Earlier counts, over seven to eight phases, are left out here: the first read an extraction that other runs rebuilt while it went on, and the second was ended before its tenth phase. The second gave the same picture, 8 of 8 stops in the ramp at ss_cold and none inside the window at tt and ff_hot. The first, on a netlist that may have changed under it, gave no stop at ss_cold and one at tt, with the reference left out, at a clock edge at 1.315 us.

On the tree of 2026-12-24, runs that end at 1.4 us, ten phases at each corner (``python3 scripts/stops.py --remedies trtol --until 1.4 --phases 10 --jobs 3 --out build/stops_trtol14`` and ``--remedies none --corners "ss_cold tt" --jobs 2 --out build/stops_none14``, 2026-12-24):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Remedy
     - tt
     - ss_cold
     - ff_hot
   * - none
     - 1 of 10
     - 1 of 10
     - not run
   * - trtol
     - 0 of 10
     - 0 of 10
     - 0 of 10

On this tree the bench as it stands no longer stops in the ramp at ss_cold. It stopped once at each of tt and ss_cold, at 1.335 and 1.315 us, at clock edges after pd's release. With trtol=1 every run reached 1.4 us. A run took 151 to 175 s at tt and 232 to 285 s at ss_cold as it stands, and 265 to 482 s with trtol=1.

Runs at ff_hot that end at 3.6 us on the same tree, ten phases (``python3 scripts/stops.py --remedies "none trtol" --corners ff_hot --until 3.6 --phases 10 --jobs 5 --out build/stops_ff36``, 2026-12-24):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Remedy
     - ff_hot
   * - none
     - 9 of 10
   * - trtol
     - 1 of 10

As it stands the bench stopped in 9 of 10 runs, eight of them between 3.440 and 3.475 us, 5 ns apart from phase to phase and so at the same clock edge, and one at 3.030 us. With trtol=1 one run stopped, the one with the clock at 545 ns, at 1.745 us, outside the 1.4 us window of the table above. A run took 541 to 690 s as it stands and 1069 to 1149 s with trtol=1.

The sequence bench of ``make crossings``, the sequencer alone on its kit cells, stopped at ff_cold (ff, 1.32 V, -20 C) at 1.78 us in both runs of ``make crossings``. With trtol=1 it ran through at all ten phases there, each with 21.1 to 21.9 clock periods to cancel_en and 70.0 to cancel_fast (``signoff sim crossings/eggdoc_crossings.toml sequence --corner ff_cold``, 2026-12-24, at the deck's own phase, and ``ngspice -b`` on copies of its composed deck with the clock at 505 to 545 ns, the same day). A run took 490 to 560 s. The same bench with trtol=1 also ran through at the other four crossed corners, at the deck's own phase (``signoff sim crossings/eggdoc_crossings.toml sequence --corner C``, 2026-12-24).

tone and powerdown, the other benches with the sequencer's kit cells, are run only at the corners where their rows are judged, tone at tt and powerdown at ff_hot. Both ran through there in the sign-off run of CI on a clean clone of e772670 (2026-12-23), so no remedy was counted for them, and they were not run at the other corners.

Failures
--------

No run of the counts failed.

One run of the bench at tt (``signoff sim signoff/eggdoc.toml wakeup --corner tt``, 2026-12-23) stopped with "Timestep too small; time = 1.65e-06" and gave no figure for the rows wakeup and power. It did not recur on the settled tree, as the first section says.

The diagnosis decks of the first section were run with ``ngspice -b run.sp`` in copies of that run's folder under ``build/`` (2026-12-23) and are not kept. Of them, the schematic-core deck stopped at 0.1364 us and the present deck at 1.65 us, as the table there shows.

Recommendation
--------------

The wakeup and tone benches run the logic view, which has not stopped in 30 whole wake-ups, and the row wakeup has a figure at every corner. The kit cells stay where their own behaviour is judged: the powerdown bench, for their leakage, and the crossings' sequence bench, for their timing and levels at the crossed corners.

With trtol=1 no run of the kit-cell bench stopped inside 1.4 us at the three corners, where the bench as it stands stopped once at tt and once at ss_cold, 1 of 10 stopped at ff_hot to 3.6 us against 9 of 10 as it stands, and the sequence bench ran through at ff_cold at every phase. It is no cure, since one run at ff_hot still stopped, and it nearly doubles a run's time. It is applied to ``benches/sequence.sp``, whose stop it removed wherever it was counted. ``benches/powerdown.sp`` keeps its options, because it has not stopped at ff_hot, the one corner where its row is judged, and its clock is gated while pd is high.

The stops come from the kit's PSP model in ngspice, as the failure note says, and are not cured at their source. The count with the tied MOS devices of the canceller's Coc and the opamp's tail dummies given separate drain and source nets was not run. That change belongs to the product circuit and its layout.
