Transient stops of the sequencer-included wake-up
=================================================

The wakeup bench (``benches/wakeup.sp``) runs the whole stage, the analog part and the sequencer's kit cells, through a supply ramp with pd high, a release of pd at 1 us and 6 us of wake-up. The 20 MHz clock starts at 0.5 us. A second instance of eggdoc_analog, ``xref``, sits settled on its own supply as the reference for the output error. ngspice stops some of these runs with "timestep too small", as described in the failure note "Transients with the sequencer stall in ngspice". ``make stops`` counts how often the bench, and each bench-level remedy, leaves a stop.

Where the tt stop comes from
----------------------------

On the present tree, with the drawn core's extraction, the tt run no longer stops in the supply ramp. One ``signoff sim signoff/eggdoc.toml wakeup --corner tt`` run (2026-12-23) stopped at 1.65 us, at the 24th rising clock edge and 0.65 us after pd's release, with "trouble with node pd", while the layout and its extraction were being rebuilt by other runs on the machine. Two later runs at tt on the settled tree ran through: a clean copy's sign-off run (``signoff run signoff/eggdoc.toml --only faults``) and ``signoff sim signoff/eggdoc.toml wakeup --corner tt``, both with a wake-up error of 0.57 mV and 2.33 mW, the second in 26 minutes. In the clean copy's run ss_cold stopped at 0.199 us, in the supply ramp with pd high, and ff_hot at 3.48 us at a clock edge.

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
------------------

``make stops`` counts the runs that stop, over ten clock phases at each corner, for the bench as it stands and for each remedy. ``scripts/stops.py`` composes each deck as ``signoff sim`` does, with the corner's model sections, the configuration's options, the sequencer's gate netlist, the extracted core and the schematic bias and gain bank. It moves the clock's delay to 500 + 5k ns for k = 0 to 9, so that the clock's phase against pd's release steps through one period. It applies the remedy to its copy of the bench, replaces the bench's measurements with a print of the last time point, and runs three decks at a time on one thread each. A run either passes, stops ("timestep too small") or fails. A failure is a crash, a time-out after 30 minutes, an error in the log or a run that ends before its end time, and it makes the target fail.

A run to 2.5 us took 7 minutes at tt here, so a whole run takes about 20, and 120 of them would take over 13 hours on three threads. The runs recorded here therefore end at 1.4 us (``STOP_UNTIL``). That window holds the supply ramp, ten clock periods in power-down, pd's release, both synchroniser edges and the first counter edges, which is 18 of the bench's 130 clock periods. A stop after 1.4 us, like the one at 1.65 us above, is not counted. ``make stops STOP_UNTIL=7`` runs the whole bench.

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

Counts
------

The counts below are the runs that stopped over the runs that finished, all ending at 1.4 us, from ``python3 scripts/stops.py --until 1.4 --remedies "none edges alone combined"`` on 2026-12-23. The phases run were k = 0 to 6 (clock at 500 to 530 ns), and k = 0 to 5 at ff_hot and for combined at ss_cold. Phases 7 to 9 were not run, so the ten phases of the target are not reached yet. The three runs that were still going when the count was ended are not counted. These runs, from 16:17 to 18:00, read the extracted core from ``build/extracted`` as it stood when each started. Other runs on the machine rebuilt the layout and its extraction during that time, at times with a planted fault in place for a few minutes, so some of the counted runs may have simulated another netlist than the present one. The script now copies the netlists once at the start of a count.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Remedy
     - tt
     - ss_cold
     - ff_hot
   * - none
     - 0 of 7
     - 0 of 7
     - 0 of 6
   * - edges
     - 0 of 7
     - 0 of 7
     - 0 of 6
   * - alone
     - 1 of 7
     - 0 of 7
     - 0 of 6
   * - combined
     - 0 of 7
     - 0 of 6
     - 0 of 6

The one stop, with the reference instance left out at tt and the clock at 515 ns, came at 1.315 us, on the 17th rising clock edge and 0.315 us after pd's release. A run took 80 to 160 s with the reference left out, 140 to 260 s as the bench stands, 210 to 360 s with breakpoints and 140 to 210 s combined, except combined at ss_cold with 590 to 970 s. Other simulations of the project shared the machine during the count.

Count on the present netlist
----------------------------

A second count was run on the present tree with the netlists copied once at its start (``python3 scripts/stops.py --until 1.4 --remedies "none edges alone combined" --phases 10 --jobs 7 --out build/stops2``, 2026-12-23, 19:22 to 20:03). It was ended before it was complete: phases k = 0 to 7 ran at tt and ss_cold, 0 to 6 at ff_hot, and 0 to 4 for combined at ss_cold. Runs still going at the end are not counted.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Remedy
     - tt
     - ss_cold
     - ff_hot
   * - none
     - 0 of 8
     - 8 of 8
     - 0 of 7
   * - edges
     - 0 of 8
     - 8 of 8
     - 0 of 7
   * - alone
     - 0 of 8
     - 8 of 8
     - 0 of 7
   * - combined
     - 0 of 8
     - 3 of 5
     - 0 of 7

At ss_cold every run of the bench as it stands, with breakpoints and with the reference instance left out stopped at 0.1985 us, in the supply ramp with pd high and before the clock starts, so the clock's phase does not enter. With the reference left out the stage under test alone makes this stop. With full supplies from the operating point (combined) the ramp is gone, and three of five runs stopped later, at 0.60, 0.94 and 0.95 us, at clock edges in power-down. No run at tt or ff_hot stopped inside the window, and the ff_hot stop of the whole bench at 3.48 us lies outside it. No remedy removes the stops at ss_cold.

Failures
--------

No run of the count failed.

One run of the bench at tt (``signoff sim signoff/eggdoc.toml wakeup --corner tt``, 2026-12-23) stopped with "Timestep too small; time = 1.65e-06" and gave no figure for the rows wakeup and power. It did not recur on the settled tree, as the first section says.

The diagnosis decks of the first section were run with ``ngspice -b run.sp`` in copies of that run's folder under ``build/`` (2026-12-23) and are not kept. Of them, the schematic-core deck stopped at 0.1364 us and the present deck at 1.65 us, as the table there shows. A first launch of the count with runs ending at 1.5 us was ended after one minute in favour of the shorter window, and gave no result.

Recommendation
--------------

No remedy is shown to remove every stop at every corner. In the 1.4 us window the bench as it stands did not stop either, in 20 runs, so this count cannot tell the remedies apart. Leaving out the reference instance did not cure the stop, because that run stopped at a clock edge with the reference gone. So the reference instance is one source of NaN but not the only one.

No change to ``benches/wakeup.sp``, ``benches/tone.sp`` or ``benches/powerdown.sp`` is recommended from these counts. Two counts would settle the matter. One is ``make stops STOP_REMEDIES="none combined" STOP_UNTIL=7``, the whole bench for the baseline and the strongest remedy over ten phases, about 7 hours on three threads. The other is the same count with the tied MOS devices of the canceller's Coc and the opamp's tail dummies given separate drain and source nets. That change belongs to the product circuit and its layout, not to the benches, but single runs with it passed where the bench stops.
