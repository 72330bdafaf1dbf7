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

``make crossings`` builds the sequencer netlist and the layout first, then runs one ``signoff sim`` for each bench over its corners, two simulations at a time, into ``build/crossings/BENCH``. Each run's output goes to ``build/crossings/BENCH.log`` and is printed. ``scripts/crossings.py`` then judges every row of each bench at each corner from the run's ``values.csv``, prints the table, and writes it to ``build/crossings/results.csv``. Where a row holds several gains, the figure is the one nearest its limit or furthest past it.

A missed row is printed and recorded, and does not fail the target. A row that gives no figure at a corner, a run that stops, or a missing or garbled result fails the target, after every other result has been printed.

The runs that ``make crossings`` issues are these, each with ``--samples 0 -j 2``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
   * - startup
     - ``signoff sim crossings/eggdoc_crossings.toml startup --corner ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs``
   * - offset
     - ``signoff sim crossings/eggdoc_crossings.toml offset --corner ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs``
   * - range
     - ``signoff sim crossings/eggdoc_crossings.toml range --corner ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs``
   * - ac
     - ``signoff sim crossings/eggdoc_crossings.toml ac --corner ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs``
   * - sequence
     - ``signoff sim crossings/eggdoc_crossings.toml sequence --corner ss_hot,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs``
   * - tone_0db
     - ``signoff sim crossings/eggdoc_crossings.toml tone_0db --corner tt``

Results
-------

The table holds every result of the run of ``make crossings`` on 2026-12-23, which simulated the core on its extraction and the bias and gain bank on their schematics. Where a row holds four gains, the result shown is the one nearest its limit. The sequencer's levels are fractions of dvdd. In that run the offset bench still held the ±100 mV sweeps that the range bench holds now, unchanged, so the cancel_range results are listed under offset.

.. csv-table::
   :header: "Block", "Bench", "Corner", "Figure", "Result", "Limit", "Verdict", "Run"
   :widths: 13 8 10 20 15 14 8 12

   "eggdoc_bias", "startup", "ss_hot", "startup.startup_us", "0.275 us", "at most 2 us", "met", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ff_hot_low", "startup.startup_us", "0.211 us", "at most 2 us", "met", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ff_cold", "startup.startup_us", "0.167 us", "at most 2 us", "met", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ss_cold_bcs", "startup.startup_us", "0.332 us", "at most 2 us", "met", "make crossings, 2026-12-23"
   "eggdoc_bias", "startup", "ff_hot_wcs", "startup.startup_us", "0.226 us", "at most 2 us", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_hot", "offset.mode_step_mv", "0.727 mV", "-3 to 3 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_low", "offset.mode_step_mv", "1.13 mV", "-3 to 3 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_cold", "offset.mode_step_mv", "0.636 mV", "-3 to 3 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_cold_bcs", "offset.mode_step_mv", "0.52 mV", "-3 to 3 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_wcs", "offset.mode_step_mv", "1.2 mV", "-3 to 3 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_hot", "offset.residual_pos_mv", "1.36 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_low", "offset.residual_pos_mv", "1.88 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_cold", "offset.residual_pos_mv", "1.1 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_cold_bcs", "offset.residual_pos_mv", "1.02 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_wcs", "offset.residual_pos_mv", "1.86 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_hot", "offset.residual_neg_mv", "-1.35 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_low", "offset.residual_neg_mv", "-1.88 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_cold", "offset.residual_neg_mv", "-1.1 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_cold_bcs", "offset.residual_neg_mv", "-1.01 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_wcs", "offset.residual_neg_mv", "-1.87 mV", "-10 to 10 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_hot", "offset.cancel_range_mv", "59.3 mV", "at least 30 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_low", "offset.cancel_range_mv", "62.2 mV", "at least 30 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_cold", "offset.cancel_range_mv", "51.6 mV", "at least 30 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ss_cold_bcs", "offset.cancel_range_mv", "44 mV", "at least 30 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_core", "offset", "ff_hot_wcs", "offset.cancel_range_mv", "62.4 mV", "at least 30 mV", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ss_hot", "ac.gain_error_db", "-0.504 dB at 0 dB", "-1 to 1 dB", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_hot_low", "ac.gain_error_db", "-0.503 dB at 0 dB", "-1 to 1 dB", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_cold", "ac.gain_error_db", "-0.343 dB at 0 dB", "-1 to 1 dB", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ss_cold_bcs", "ac.gain_error_db", "-0.367 dB at 0 dB", "-1 to 1 dB", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_hot_wcs", "ac.gain_error_db", "-0.486 dB at 0 dB", "-1 to 1 dB", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ss_hot", "ac.upper_cutoff_hz", "20.7 MHz at 0 dB", "at least 12 MHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_hot_low", "ac.upper_cutoff_hz", "31.2 MHz at 0 dB", "at least 12 MHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_cold", "ac.upper_cutoff_hz", "34.4 MHz at 0 dB", "at least 12 MHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ss_cold_bcs", "ac.upper_cutoff_hz", "29.4 MHz at 0 dB", "at least 12 MHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_hot_wcs", "ac.upper_cutoff_hz", "22.8 MHz at 0 dB", "at least 12 MHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ss_hot", "ac.lower_cutoff_hz", "7.6 kHz at 18 dB", "at most 30 kHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_hot_low", "ac.lower_cutoff_hz", "11.3 kHz at 18 dB", "at most 30 kHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_cold", "ac.lower_cutoff_hz", "14.3 kHz at 18 dB", "at most 30 kHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ss_cold_bcs", "ac.lower_cutoff_hz", "9.2 kHz at 18 dB", "at most 30 kHz", "met", "make crossings, 2026-12-23"
   "eggdoc_gain_bank", "ac", "ff_hot_wcs", "ac.lower_cutoff_hz", "11.0 kHz at 18 dB", "at most 30 kHz", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence.enable_cycles", "22.02 cycles", "21 to 23 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence.enable_cycles", "22.01 cycles", "21 to 23 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence.enable_cycles", "none, stopped at 1.78 us", "21 to 23 cycles", "no figure", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence.enable_cycles", "22.02 cycles", "21 to 23 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence.enable_cycles", "22.01 cycles", "21 to 23 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence.slow_cycles", "70.00 cycles", "69.5 to 70.5 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence.slow_cycles", "70.00 cycles", "69.5 to 70.5 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence.slow_cycles", "none, stopped at 1.78 us", "69.5 to 70.5 cycles", "no figure", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence.slow_cycles", "70.00 cycles", "69.5 to 70.5 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence.slow_cycles", "70.00 cycles", "69.5 to 70.5 cycles", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence.enable_level", "1.000", "0.9 to 1.1", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence.enable_level", "1.000", "0.9 to 1.1", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence.enable_level", "none, stopped at 1.78 us", "0.9 to 1.1", "no figure", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence.enable_level", "1.000", "0.9 to 1.1", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence.enable_level", "1.000", "0.9 to 1.1", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_hot", "sequence.fast_level", "0.000", "-0.1 to 0.1", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_low", "sequence.fast_level", "0.000", "-0.1 to 0.1", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_cold", "sequence.fast_level", "none, stopped at 1.78 us", "-0.1 to 0.1", "no figure", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ss_cold_bcs", "sequence.fast_level", "0.000", "-0.1 to 0.1", "met", "make crossings, 2026-12-23"
   "eggdoc_sequencer", "sequence", "ff_hot_wcs", "sequence.fast_level", "0.000", "-0.1 to 0.1", "met", "make crossings, 2026-12-23"
   "eggdoc", "tone_0db", "tt", "tone_0db.gain_db", "-0.453 dB", "-1 to 1 dB", "met", "make crossings, 2026-12-23"
   "eggdoc", "tone_0db", "tt", "tone_0db.hd3_dbc", "-77 dBc", "at most -50 dBc", "met", "make crossings, 2026-12-23"

Every row that gave a figure is met at every crossed corner. The lowest margins are the canceller range at ss_cold_bcs (44.0 mV against 30 mV, against 40.8 mV at ss_cold in the README, section Results) and the upper cutoff at ss_hot (20.7 MHz against 12 MHz). The mode step is largest at ff_hot_wcs (1.20 mV), a little above the 1.05 mV at ff_hot in the same section. At 0 dB and 0.6 Vpp out (0.598 Vpp measured), the whole stage from power-down has -77.0 dBc of HD3 and -0.45 dB of gain.

The sequencer stops in ngspice at ff_cold. The run ends with "timestep too small" at 1.78 us, at a falling clock edge, with ngspice naming node pd, so that corner has no figure and ``make crossings`` fails. It is the same kind of stop as the sequencer-included wake-up runs that ``signoff/pending`` lists under eggdoc:spec:wakeup. At the other four corners cancel_en rises 22.0 periods after pd falls and cancel_fast falls 70.0 periods later, as at tt (22.01 and 70.00 periods in a ``signoff sim`` run of the same bench on the same day).

Not run
-------

The loop, psrr, noise, powerdown, recovery, wakeup and wakeup_analog benches were not run at the crossed corners, nor were mismatch samples. The 0 dB tone was run at tt alone. The sequence bench loads the sequencer with wire capacitance only, not with the gates of the canceller's switches.
