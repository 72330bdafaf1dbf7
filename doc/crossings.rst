Crossed corners
===============

The locked corners of the specification pair slow transistors with the low supply, cold and high-resistance passives (ss_cold), and fast transistors with the high supply, heat and low-resistance passives (ff_hot). The specification's range, 1.08 to 1.32 V and -20 to 85 C, also holds the crossings of these extremes, and the passives need not follow the transistors. The sign-off in ``signoff/eggdoc.toml`` runs none of them. ``make crossings`` runs the shortest bench of each block once at five such corners, and the whole stage at 0 dB with a full-scale tone at tt.

Corners
-------

The corners are defined in ``crossings/eggdoc_crossings.toml``. It includes ``signoff/eggdoc.toml``, and through it the locked limits, so every row is judged against the same bars as in the sign-off. It lies outside ``signoff/`` so that the sign-off of CI does not run it, and ``make test`` does not run it either. dvdd equals avdd at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - avdd, dvdd
     - Temperature
     - res, cap, hbt
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The first three keep the passives with their transistors, as the locked corners do. The last two are ss_cold and ff_hot with the passives at the opposite end.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Block
     - Bench
     - Reason
   * - eggdoc_bias
     - startup
     - The only bench aimed at the bias. It times the start-up of every bias current from a supply ramp and from a release of pd, in about 40 s a corner.
   * - eggdoc_core
     - offset
     - The opamp, CMFB and canceller on the core's extraction, at 18 dB. It shows the canceller removing ±20 mV of input offset in slow mode and the step between its modes, in one operating point and three short dc sweeps. The ac bench shows the canceller only through the lower cutoff.
   * - eggdoc_core
     - range
     - The same stage with the input offset swept to ±100 mV, for the canceller's range.
   * - eggdoc_gain_bank
     - ac
     - Gain error and cutoffs at each of the four gain codes, so every arm of the bank and the decoder. Four small-signal runs of about 8 s each.
   * - eggdoc_sequencer
     - sequence
     - ``benches/sequence.sp`` runs the gate netlist of the sequencer alone, from a supply ramp with pd high, with the clock and pd timed as in the wakeup bench and the wire loads of ``blocks/eggdoc.spice`` on its outputs. It takes about 4 minutes a corner, less than the tone and wake-up benches, which hold the whole stage and its sequencer.
   * - eggdoc
     - tone_0db
     - ``benches/tone_0db.sp`` is the tone bench at 0 dB. The stage loses 0.42 dB at 0 dB at tt (ac bench), so each input is driven with 315 mVpp for 0.6 Vpp of differential output. Run at tt alone.

The offset and ac benches hold the whole analog stage, so each of them runs all three analog blocks. Rows with mismatch samples are left out (``--samples 0``).

The sequencer has no row in the locked limits that ngspice runs, so the crossings configuration adds four. cancel_en must rise 21 to 23 clock periods after pd falls, which is 20 counts after the two synchroniser flip-flops and the clock gate's latch, with one period of play for a release of pd that meets a clock edge. cancel_fast must fall 70 ± 0.5 periods after cancel_en rises (T_SLOW less T_EN). Both outputs must end within 10% of dvdd of their final levels. The 0 dB tone is judged by the gain row's ±1 dB and the HD3 row's -50 dBc.

Running
-------

``make crossings`` builds the sequencer netlist and the layout first. ``scripts/crossings.py`` then runs one ``signoff sim`` for each bench and corner, six at a time on one thread each, into ``build/crossings/BENCH/CORNER``, with each run's output in ``build/crossings/BENCH/CORNER.log``. Each run is

``signoff sim crossings/eggdoc_crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings/BENCH/CORNER``

for the benches startup, offset, range, ac and sequence at the five corners above, and tone_0db at tt. The verdict of each row at each corner is the one that ``signoff sim`` writes in the run's ``spec/table.md``, with its worst figure and its limit. The script judges nothing itself. It names each row of that table from the configuration, prints the table, and writes it to ``build/crossings/results.csv``. Where a row holds several gains, the figure is the worst that signoff gives.

A missed row is printed and recorded, and does not fail the target. A row that gives no figure at a corner, a run that stops, or a missing or garbled table fails the target, after every other result has been printed.

Results
-------

The table holds every result of the run of ``make crossings`` from 23:56 on 2026-12-23 to 00:14 on 2026-12-24, which simulated the core on its extraction and the bias and gain bank on their schematics. Its rows are taken from that run's ``build/crossings/results.csv``, and each names the day on which its ``signoff sim`` ended. Result, limit and verdict are those that ``signoff sim`` wrote in its table; where a row holds four gains, the result is the worst that it gives. The sequencer's levels are fractions of dvdd.

.. csv-table::
   :header: "Block", "Bench", "Corner", "Row", "Result", "Limit", "Verdict", "Run"
   :widths: 13 8 10 16 15 16 10 12

   "eggdoc", "tone_0db", "tt", "tone_0db_gain", "-0.4526 dB", "at least -1, at most 1 dB", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc", "tone_0db", "tt", "tone_0db_hd3", "-77.03 dBc", "at most -50 dBc", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence_enable", "22.02 cycles", "at least 21, at most 23 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence_slow", "70 cycles", "at least 69.5, at most 70.5 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence_enable_level", "1", "at least 0.9, at most 1.1", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence_fast_level", "8.304e-08", "at least -0.1, at most 0.1", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence_enable", "22.01 cycles", "at least 21, at most 23 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence_slow", "70 cycles", "at least 69.5, at most 70.5 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence_enable_level", "1", "at least 0.9, at most 1.1", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence_fast_level", "4.358e-06", "at least -0.1, at most 0.1", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence_enable", "none, stopped at 1.78 us", "at least 21, at most 23 cycles", "not measured", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence_slow", "none, stopped at 1.78 us", "at least 69.5, at most 70.5 cycles", "not measured", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence_enable_level", "none, stopped at 1.78 us", "at least 0.9, at most 1.1", "not measured", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence_fast_level", "none, stopped at 1.78 us", "at least -0.1, at most 0.1", "not measured", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence_enable", "22.02 cycles", "at least 21, at most 23 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence_slow", "70 cycles", "at least 69.5, at most 70.5 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence_enable_level", "1", "at least 0.9, at most 1.1", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence_fast_level", "1.347e-09", "at least -0.1, at most 0.1", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence_enable", "22.01 cycles", "at least 21, at most 23 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence_slow", "70 cycles", "at least 69.5, at most 70.5 cycles", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence_enable_level", "1", "at least 0.9, at most 1.1", "met", "make crossings, 2026-12-24"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence_fast_level", "3.448e-06", "at least -0.1, at most 0.1", "met", "make crossings, 2026-12-24"
   "eggdoc_bias", "startup", "ss_hot", "startup", "0.2746 us", "at most 2 us", "met on the schematic", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ff_hot_low", "startup", "0.2114 us", "at most 2 us", "met on the schematic", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ff_cold", "startup", "0.1674 us", "at most 2 us", "met on the schematic", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ss_cold_bcs", "startup", "0.332 us", "at most 2 us", "met on the schematic", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ff_hot_wcs", "startup", "0.2256 us", "at most 2 us", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ss_hot", "mode_step", "0.7266 mV", "at least -3, at most 3 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ss_hot", "cancel_positive", "1.36 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ss_hot", "cancel_negative", "-1.353 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_hot_low", "mode_step", "1.133 mV", "at least -3, at most 3 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_hot_low", "cancel_positive", "1.884 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_hot_low", "cancel_negative", "-1.884 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_cold", "mode_step", "0.6366 mV", "at least -3, at most 3 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_cold", "cancel_positive", "1.103 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_cold", "cancel_negative", "-1.103 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ss_cold_bcs", "mode_step", "0.52 mV", "at least -3, at most 3 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ss_cold_bcs", "cancel_positive", "1.023 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ss_cold_bcs", "cancel_negative", "-1.022 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_hot_wcs", "mode_step", "1.198 mV", "at least -3, at most 3 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_hot_wcs", "cancel_positive", "1.861 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "offset", "ff_hot_wcs", "cancel_negative", "-1.865 mV", "at least -10, at most 10 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "range", "ss_hot", "cancel_range", "59.28 mV", "at least 30 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "range", "ff_hot_low", "cancel_range", "62.2 mV", "at least 30 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "range", "ff_cold", "cancel_range", "51.57 mV", "at least 30 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "range", "ss_cold_bcs", "cancel_range", "44 mV", "at least 30 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_core", "range", "ff_hot_wcs", "cancel_range", "62.38 mV", "at least 30 mV", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ss_hot", "gain", "-0.5044 dB at 0 dB", "at least -1, at most 1 dB", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ss_hot", "upper_cutoff", "2.067e+07 Hz at 0 dB", "at least 1.2e+07 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ss_hot", "lower_cutoff", "7601 Hz at 18 dB", "at most 30000 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_hot_low", "gain", "-0.5034 dB at 0 dB", "at least -1, at most 1 dB", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_hot_low", "upper_cutoff", "3.12e+07 Hz at 0 dB", "at least 1.2e+07 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_hot_low", "lower_cutoff", "1.134e+04 Hz at 18 dB", "at most 30000 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_cold", "gain", "-0.3432 dB at 0 dB", "at least -1, at most 1 dB", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_cold", "upper_cutoff", "3.437e+07 Hz at 0 dB", "at least 1.2e+07 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_cold", "lower_cutoff", "1.43e+04 Hz at 18 dB", "at most 30000 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ss_cold_bcs", "gain", "-0.3668 dB at 0 dB", "at least -1, at most 1 dB", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ss_cold_bcs", "upper_cutoff", "2.942e+07 Hz at 0 dB", "at least 1.2e+07 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ss_cold_bcs", "lower_cutoff", "9165 Hz at 18 dB", "at most 30000 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_hot_wcs", "gain", "-0.4864 dB at 0 dB", "at least -1, at most 1 dB", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_hot_wcs", "upper_cutoff", "2.28e+07 Hz at 0 dB", "at least 1.2e+07 Hz", "met on the schematic", "make crossings, 2026-12-24"
   "eggdoc_gain_bank", "ac", "ff_hot_wcs", "lower_cutoff", "1.102e+04 Hz at 18 dB", "at most 30000 Hz", "met on the schematic", "make crossings, 2026-12-24"

Every row that gave a figure is met at every crossed corner, as in the first run of ``make crossings`` on 2026-12-23, whose script judged the rows itself. Of the 58 results with a figure, 57 agree with that run's within 0.6%. The offset residual at -20 mV at ss_cold_bcs read -1.01 mV then and -1.02 mV now; the offset bench has changed between the runs, its ±100 mV sweeps moved to the range bench and its figures became the mean of the middle three of five points. The lowest margins are the canceller range at ss_cold_bcs (44.0 mV against 30 mV, against 40.8 mV at ss_cold in the README, section Results) and the upper cutoff at ss_hot (20.7 MHz against 12 MHz). The mode step is largest at ff_hot_wcs (1.20 mV), a little above the 1.05 mV at ff_hot in the same section. At 0 dB and 0.6 Vpp out (0.598 Vpp measured), the whole stage from power-down has -77.0 dBc of HD3 and -0.45 dB of gain.

The sequencer stops in ngspice at ff_cold. The run ends with "timestep too small" at 1.78 us, at a falling clock edge, with ngspice naming node pd, so that corner has no figure and ``make crossings`` fails, in both runs. It is the same kind of stop as the sequencer-included wake-up runs that ``signoff/pending`` lists under eggdoc:spec:wakeup. At the other four corners cancel_en rises 22.0 periods after pd falls and cancel_fast falls 70.0 periods later, as at tt (22.01 and 70.00 periods in a ``signoff sim`` run of the same bench on the same day). With ``.option trtol=1``, which ``benches/sequence.sp`` now carries, the bench ran through at all five crossed corners, with 22.01 to 22.02 periods to cancel_en and 70.00 to cancel_fast (``signoff sim crossings/eggdoc_crossings.toml sequence --corner C``, 2026-12-24), and at ff_cold at ten clock phases ("Transient stops of the sequencer-included wake-up", section Counts). ``make crossings`` as a whole was not rerun with it, so the table above keeps the stop.

Not run
-------

The loop, psrr, noise, powerdown, recovery, wakeup and wakeup_analog benches were not run at the crossed corners, nor were mismatch samples. The 0 dB tone was run at tt alone. The sequence bench loads the sequencer with wire capacitance only, not with the gates of the canceller's switches.
