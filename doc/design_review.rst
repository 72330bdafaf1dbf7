Design review
=============

The plan was reviewed by hand before the first netlist was written. Each finding below is kept with the case that showed it, how much it mattered, the change made, and the row or run of ``signoff/eggdoc.toml`` that watches it now. Rows named in lower case with underscores are rows of that configuration; the figures they give are in the README's table of results.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot, leakage of the hold switch and gate tunnelling into a single-ended Coc had to be supplied by the integrator in slow mode, so the output moved by 20 to 50 mV and the mode step was far above 3 mV.
     - Blocker
     - Coc is differential (two antiparallel pMOS capacitors at zero bias) with its own common-mode loop, so leakage lands as common mode. The hold is a T-switch whose middle node sits at the Coc average, so it is off at zero drain-source voltage. Leaky nodes use long devices.
     - Row mode_step at every corner. Row wakeup at ff_hot is listed as pending, because its run stops in ngspice before 6 us.
   * - R2
     - Reset with cancel_fast low woke the canceller in slow mode, and a fast leg on the slow leg's gate charged its bias node at 10 nA, so nothing was cancelled when cancel_en rose.
     - Blocker
     - pd sets cancel_fast. Fast mode multiplies the reference current through the same integrator devices (1 unit slow, 100 units fast), so every canceller bias node charges at the fast current.
     - Row wakeup (met at tt and ss_cold, pending at ff_hot), the startup bench with the canceller's reference leg, and the wakeup bench's printed bias fractions at the rise of cancel_en. The sequencer's own test of cancel_fast from reset is not built yet and is listed as pending.
   * - R3
     - A separate fast leg gave the two modes different mismatch offsets, about 4.9 mV sigma of mode step.
     - Major
     - Both modes use the same devices in weak inversion.
     - Row mode_step_samples (50 mismatch samples at tt).
   * - R4
     - A single-ended Coc driving an avdd-referred injector turned supply ripple into a differential current, 13 to 22 dB of rejection.
     - Blocker
     - The injector is a pMOS differential pair on the two Coc voltages with its own 100 uA tail, steered to a dummy pair while cancel_en is low.
     - Row psrr over 30 mismatch samples, and row psrr_offset at every corner, with 7 mV in series with the core's vgp input (the input-referred equivalent of a 7 mV threshold shift of one input device) on the extracted core.
   * - R5
     - The first-stage common-mode loop averaged through large resistors into the load gates, which left 15 to 25 degrees of margin.
     - Major
     - A cap_cmim capacitor larger than the load gates bridges each averaging resistor.
     - Row cm_stability, which reports the worse of the output and first-stage loops.
   * - R6
     - The feedback pole at the virtual ground was left out of the phase-margin budget, and at ff_hot and 18 dB the margin fell to 54 degrees.
     - Major
     - The input pair is sized for gm1 of about 3 mS, which keeps that pole above 60 MHz at 18 dB.
     - Row stability at 0 and 18 dB at every corner on the schematic, and row vg_stability on the extracted core.
   * - R7
     - A loop probe in the feedback path sees the canceller's rising crossing at the high-pass corner, and a first-crossing search reports the wrong margin.
     - Minor
     - The probes sit at the opamp outputs, and the margin is taken at the highest falling crossing.
     - The loop bench, and the known-answer tests of its margin script.
   * - R8
     - A twin instance on a shared supply doubled power_mw, and the output stage was sized for five times an underestimated peak load at 0 dB.
     - Major
     - The twin has its own supply sources and power_mw counts only the stage under test. Each output stage carries 500 uA, three times the 160 uA peak at 0 dB.
     - Row power at tt, and the 0 dB tone at 0.6 Vpp of ``make crossings`` at tt: -77.0 dBc of HD3 and -0.45 dB of gain ("Crossed corners").
   * - R9
     - A running clock into 11 flip-flops held in reset costs about 4.4 uA at ff_hot against 2 uA in power-down.
     - Minor
     - The kit's sg13g2_lgcp_1 gates the sequencer clock while pd is high and after the counter saturates.
     - Stretch row pd_current at ff_hot, with avdd and dvdd printed apart.

Findings of the second review
-----------------------------

A second reading of the plan found three more cases. Each held for the plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 0 dB and ss_cold, outputs near avdd raise the virtual grounds until the input pair turns off. The loads then carry about three times their current, the output pMOS mirrors it up, and a CMFB that only doubles its sinks cannot pull the outputs back. Only 18 dB transients were planned, where the virtual grounds stay low.
     - Major
     - The CMFB steers 11 of 15 units of its tail, so fully steered the output sinks reach 3.75 times their quiescent current, more than the output pMOS gives with the pair off. A DC sweep at ss_cold, run once on 2026-12-23 outside the benches, with the output common mode forced from 0.36 to 1.08 V found the stage pulling down 2.0 to 3.5 mA over the whole range, so no high state is stable.
     - Row zero_db_recovery at every corner: outputs and pMOS bias lines start at avdd at 0 dB, and the common mode must be within 25 mV of vcm 3 us later.
   * - S2
     - With the supplies ramping while pd is low, the sequencer's flip-flops start in any state. A counter that starts saturated with cancel_en low stopped its own clock, so the offset was never cancelled, and a cancel_fast stuck high left the high-pass corner at 300 kHz or more.
     - Major
     - Ports require pd high while avdd and dvdd ramp. The counter saturates from any state, and the clock runs until cancel_en is high and cancel_fast is low, so a stray start still ends cancelling in slow mode.
     - The wakeup and tone benches ramp the supplies with pd high. The logic test from every start state is part of the sequencer bench, which is not built yet and is listed as pending.
   * - S3
     - No row required the 20 mV input offset to be cancelled. An injector short of current at ss_cold, or a 3-sigma opamp offset, would saturate the fast and slow modes and the reference instance alike, and every row would still pass.
     - Major
     - The rows below. The injector's ±50 uA range was kept, because the rows pass with it.
     - Rows cancel_positive and cancel_negative (settled output within 10 mV with ±20 mV input offset at every corner) and cancel_positive_samples and cancel_negative_samples (within 25 mV in each of 50 mismatch samples at tt).

Findings of the review of the landed stage
------------------------------------------

The landed stage was read device by device and simulated at every corner. The figures below are from ``signoff sim signoff/eggdoc.toml BENCH --corner CORNER`` runs of 2026-12-23 on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The injector tail follows the constant-gm bias and fell to 64.6 uA at ss_cold, where the residual reached 10 mV at 28.8 mV of input offset.
     - Major
     - The injector tail has 14 units in place of 10 (140 uA at tt, 90 uA at ss_cold), and the fold sinks grew from 34 to 36 fingers to carry it. The range is 54.3, 40.8 and 65.3 mV at tt, ss_cold and ff_hot. Noise at tt is 12.7 nV/rtHz.
     - Row cancel_range at every corner, from a swept operating point in the range bench.
   * - V2
     - Transients with the sequencer's kit cells stop at a clock edge with a NaN from the gate-tunnelling block of the kit's PSP model.
     - Blocker for row wakeup
     - Three remedies and the bench as it stands were counted by ``make stops`` over ten clock phases at each corner on the present netlist, in runs that end at 1.4 us, and the bench and the strongest remedy again at ff_hot in runs that end at 3.6 us ("Transient stops of the sequencer-included wake-up", section Counts). At ss_cold the bench stops in the supply ramp in 10 of 10 runs, and so it does with breakpoints through the clock edges and with the reference instance left out. With full supplies from the operating point, no reference instance and the breakpoints it stops in 3 of 10 at clock edges in power-down. At ff_hot the bench stops in 8 of 10 runs near 3.45 us and that remedy in none. No run at tt stopped. No remedy cures every corner, and the strongest takes away the reference that the error is measured against, so none is applied. On the extracted core the whole run goes through at tt.
     - Row wakeup_analog at every corner (control pins driven at 1.10 and 4.60 us after pd, no kit cells). Row wakeup stays pending at ss_cold and ff_hot.
   * - V3
     - In power-down the pd pull-ups on the first-stage outputs leaked through the cascodes into the fold sinks, the bias clamps into the off bias sinks, and the input source through the gain bank into the output sinks, 3.31 uA at ff_hot.
     - Minor
     - nMOS footers, off in power-down, under the fold sinks and their reference, under the output sinks, and under every nMOS of the bias. At ff_hot avdd now draws 0.62 uA, dvdd 1.11 uA and the input source 0.02 uA.
     - Stretch row pd_current (1.73 uA at ff_hot), and the powerdown bench's figure pd_input_ua.
   * - V4
     - The reference cascode ran in triode at ff_hot (29 mV across it), so the fold sinks ran 8% high. With the sinks in weak inversion their gate voltage is lower than the fold node at ff_hot, so no cascode reference gated from the sink's gate can stay saturated there.
     - Minor
     - The cascode bias stacks on a diode at the sinks' current density in place of the rppd shift, so the fold node sits at the sinks' own gate voltage, and the reference is a plain diode. The fold node is within 0 to 49 mV of the reference's drain at tt, ss_cold, ff_hot, ss 85 C and ff -20 C, and the sinks run 3% high at ff_hot.
     - Operating points of the opamp at those five corners, outside the benches. No row.
   * - V5
     - At ff_hot in slow mode the integrator diodes sat at 33 mV and the common-mode diode at 29 mV, so the mirror ratio became 0.92 in place of 0.5 and the mode step reached 2.50 mV.
     - Major
     - The input and common-mode pairs have their wells on avdd, which lifts their sources, and the diodes and mirrors are four times longer. The mode step is 0.69, 0.51 and 1.05 mV at tt, ss_cold and ff_hot, and -1.68 to 1.62 mV over 50 samples at tt. The diodes still sit at about 60 mV against 130 mV of saturation voltage at ff_hot, because longer diodes either raised the mode-step spread or put a pole near the fast loop's crossover (46 degrees of margin), so this stays listed as pending.
     - Rows mode_step and mode_step_samples. Pending row integrator_diode_region.
   * - V6
     - The middle node of the hold T-switch floats once the canceller is enabled.
     - Minor
     - Confirmed. It sits 129 to 382 mV below the Coc average at the three corners. Nothing but the two off switches and the node's own junction loads it, so once it has settled their channel currents cancel to within that junction leakage. The leakage does not reach the output: at ff_hot the wake-up error is 0.17889 mV as built and 0.17893 mV with a third switch that ties the middle node to vcm while the canceller is enabled (``signoff sim signoff/eggdoc.toml wakeup_analog --corner ff_hot --schematic``, the second on a copy of the tree with that switch added, 2026-12-23). So the switch is not changed. Mismatch between the two switches was not simulated at ff_hot, since the mismatch samples run at tt.
     - Row wakeup_analog. The node's offset was printed by that bench on the schematic core, and is not printed on the extracted core, whose block nets are renamed.

Findings of the review of the drawn-core plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Listing eggdoc_core as the drawn leaf breaks the configuration, the loop bench and the wakeup bench's device probes.
     - Blocker
     - ``blocks/eggdoc_core.spice`` includes the opamp, CMFB and canceller, and the stage's configuration lists eggdoc_core with its layout in their place. The benches no longer include the core, the loop bench reads the CMFB and canceller itself and keeps its probed copies on the schematic, and the startup and wakeup benches read node voltages of the core's top level in place of device currents inside it.
     - Configuration ``signoff/eggdoc_core.toml`` (drc, lvs, pex and row core_cutoff) until the whole macro was drawn. Its checks now run on the macro in ``signoff/eggdoc_analog.toml``, and core_cutoff in ``signoff/eggdoc_loops.toml`` (finding P1).
   * - D2
     - A fault planted in a drawn block's schematic alone never reaches the extraction.
     - Major
     - The planted Miller-capacitor and canceller faults change the layout script and the block's netlist together and are built with ``make layout``. The canceller fault leaves the canceller never fast, which no locked row sees, so the project's row lower_cutoff_fast holds the fast-mode cutoff inside 300 kHz to 1 MHz. The model bench prints the same cutoff among its parameters. The planted gain-bank fault touches a block that stays schematic, and the layout fault (one input-pair unit on the wrong side) touches the layout script alone.
     - Faults of ``signoff/eggdoc.toml`` (rows lower_cutoff_fast and gain), of ``signoff/eggdoc_loops.toml`` (row vg_stability) and of ``signoff/eggdoc_analog.toml`` (lvs). The gain-bank fault now changes the drawn bank's script and its schematic together. The model bench at tt on a copy with the canceller fault built in (``signoff sim signoff/eggdoc.toml model --corner tt``, 2026-12-24) printed a fast-mode cutoff of 10.33 kHz and a fast loop of 10.87 kHz, against 521.8 kHz and 701.9 kHz without it (the same run at tt on main), and then stopped, because the fast-mode output had not settled.
   * - D3
     - The model's own transistor wake-ups would break the 30-minute aim.
     - Major
     - The model bench's transistor reference is the deck of wakeup_analog, which has no kit cells, with cancel_en and cancel_fast at the times of the RTL run. It runs in about a minute a corner, and the whole model bench in about two.
     - Rows wakeup_analog and model_agreement.
   * - D4
     - The stability rows would be judged on a netlist with neither extraction nor wire loads.
     - Major
     - The loop bench opens loops inside the core, so it stays schematic and keeps the estimated wire loads, which the drawn blocks lost. On the extracted core the differential loop is opened at vgp and vgn with the canceller held, and two closed-loop steps bound the common-mode loop and the canceller's fast loop by the 23.3% overshoot of a two-pole loop with the locked 45 degrees.
     - Rows vg_stability (0 and 18 dB), cm_step_overshoot (0 and 18 dB) and cancel_step_overshoot, at every corner.
   * - D5
     - A simulator stop could be carried to a release as if out of reach.
     - Major
     - Row wakeup at ff_hot stays pending with no figure, and wakeup_analog judges the canceller at every corner.
     - Rows wakeup_analog and wakeup.

Findings of the review of the extracted stage
---------------------------------------------

The stage with its core drawn and extracted was read and simulated at every corner. The figures in the last column are from ``signoff sim signoff/eggdoc.toml BENCH --corner CORNER`` runs of 2026-12-24 on the extracted core, unless another run is named, and from the sign-off run given in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The wakeup bench with the sequencer's kit cells stopped in ngspice at ss_cold (0.1985 us, in the supply ramp) and ff_hot (about 3.45 us, at a clock edge), and took 28 minutes at tt. A clean-clone CI with three other runs on the machine timed out the tone and wakeup at tt and ended SIGNOFF FAIL.
     - Blocker
     - The wakeup and tone benches run the sequencer's logic view: the same Yosys gate netlist, compiled by Icarus with the kit's Verilog cell models and run through XSPICE d_cosim, with the kit cells' pin loads on its inputs and the kit's output-stage transistors on its outputs. The reference's DC sweep runs in a process of its own, because Icarus starts once in a process (failure note "A second analysis with the sequencer's logic view finds no ports"). The kit cells stay in the powerdown bench and the crossings' sequence bench, whose stop at ff_cold trtol=1 removed.
     - Row wakeup at every corner: 0.515, 0.588 and 0.378 mV at tt, ss_cold and ff_hot in the sign-off run of CI on a clean clone of 4f6d729, the longest run 4 min 3 s. ``make stops``: no stop in ten clock phases at each corner, and the error over the phases ("Transient stops of the sequencer-included wake-up", section The logic view). trtol=1 counted as a fourth remedy on the kit-cell bench (same document, section Counts).
   * - B1
     - wakeup_analog's reference instance had 1 us of fast mode and then slow mode, and at ss_cold it read 2.963 mV at 7 us, still falling, against a settled 1.032 mV, so the row read 1.416 mV for a true error of about 0.5 mV. The wakeup bench's reference was an operating point that could land on an uncancelled solution, with no check.
     - Major
     - Both benches take the settled output from a DC sweep of the reference stage in slow mode, the offset swept in from zero in 1 mV steps, as the mean of the middle three of the five points from 18 to 22 mV (``benches/wakeup_error.py``). The five points are printed, and a spread over 2 mV, which a spurious point gives, fails the run.
     - Rows wakeup and wakeup_analog at every corner. wakeup_analog reads 0.512, 0.584 and 0.378 mV at tt, ss_cold and ff_hot in the same CI run. Known-answer and spurious-point tests of ``benches/wakeup_error.py``.
   * - B2
     - The mode step was the difference of two operating points, 0.509 mV at ss_cold, while the output at the switch from fast to slow mode still moved 1.4 us later.
     - Major
     - offset_sweep runs a transient in the same run: fast mode settles at +20 mV, cancel_fast falls through its rsil source, and the output 1.4 us later is read against the settled slow value of the same run's sweep. Both signs now share one slow operating point, and the transient's settled fast value gives the mode step, so a run takes about 19 % less CPU than before.
     - Rows mode_kick (0.517, 0.583 and 0.377 mV at tt, ss_cold and ff_hot) and mode_kick_samples (-0.959 to 1.769 mV over 50 samples at tt), within ±3 mV, in the same CI run.
   * - B3
     - The output common mode stands about 20 mV off vcm at ss_cold and ff_hot at 0 dB (zero_db_recovery 20.15 and -20.45 mV against ±25 mV before the bias resistor was mended, 17.83 and -22.45 mV after it), a static error of the CMFB.
     - Major
     - The output sinks mirror a replica of the output branch, one output finger at the load gate, behind a 140 kOhm low-pass, into one sink finger on outfoot. The CMFB pair is split 6:6 with a mirror that takes the sense half's current out of cmc, so it only trims. zero_db_recovery reads the common mode at 3 us against the settled value (failure note "Output common mode held off vcm by the CMFB's own error").
     - Rows output_common_mode (within ±5 mV at 0 and 18 dB, every corner: -0.92, 2.17 and -3.53 mV at tt, ss_cold and ff_hot, worst gain) and zero_db_recovery (0.135, -0.055 and 0.143 mV), on the extraction of the whole drawn macro in the sign-off run of CI on a clean clone of fb6a9fa (2026-12-24). Rows cm_stability and cm_step_overshoot.
   * - B4
     - The integrator diodes leave weak-inversion saturation in slow mode at ff_hot.
     - Major
     - Not fixed yet, and pending after four recorded attempts (integrator_diode_region). A low-voltage cascode on both sides of the mirrors held nothing, since the diode has only 68 mV, and cascoded sinks biased from a replica of the diodes kept the ratio (0.521 against 0.635 at ff_hot) but moved the mode step's mean by -0.9 mV, and one extracted sample at tt gave -3.14 mV (failure note "Long integrator diodes cost the fast canceller loop its margin").
     - Rows mode_step, mode_kick and their samples rows.
   * - B5
     - The bias resistor was drawn as ``xrs vs vss foot rppd``, with the kit's rppd pins (1, 2, body), so it returned to vss past the power-down footer.
     - Minor
     - ``xrs vs foot vss rppd``.
     - Every row, since the bias feeds the whole stage. Stretch row pd_current at ff_hot.
   * - M1
     - The datasheet's model column held the parameters measured on the transistors, equal to the extracted column by construction.
     - Major
     - The model bench runs the model's own gain and cutoff sweep and its settled outputs in Icarus (``benches/model_response_tb.sv``) and prints them apart from the parameters, and the datasheet's model column comes from those outputs.
     - The model bench at every corner, and the datasheet's tables from the sign-off run.
   * - M2
     - The model's slow residual was a constant of fixed sign, read before the slow loop had settled, so with -20 mV it settled at +1.41 mV against -1.165 mV and the model records could not fail.
     - Major
     - A leak of Coc fitted to the transistors' settled DC sweep makes the residual signed and proportional to the output the canceller removes. The release of the hold and the fall of cancel_fast step the output by amounts measured on the transistors, which the loop then removes (failure note "Model woke too slowly at 12 dB after the release of the hold").
     - ``make model-records``: each record is held to the transistors' settled output at its own offset and gain, and records at -20 mV and at 12 dB hold the model to values nothing was fitted on ("Model records").
   * - M3
     - The integrator's range was fitted on the same wake-up that the agreement compared, and the clock count common to both diluted the agreement.
     - Minor
     - The model bench prints the agreement from pd and from cancel_en's rise, and compares a second wake-up at 12 dB with -20 mV, timed from cancel_en, on which nothing was fitted.
     - Rows model_agreement (1.43, 1.68 and 2.44 %) and model_agreement_unfitted (2.16, 1.79 and 2.96 %) at tt, ss_cold and ff_hot in the same CI run. From cancel_en at 18 dB the agreement was 3.63, 3.12 and 7.66 % in ``signoff sim`` runs of the model bench (2026-12-24).
   * - M4
     - The datasheet's sequencer area was typed by hand and was not the die of the flow.
     - Minor
     - The flow bench prints the die's area, and the datasheet takes it from the sign-off run.
     - The flow bench, and its figure tests.
   * - L1 to L4
     - The core's layout couples unevenly: Coc's two sides see the control lines, the output spines and the wells differently, and the canceller's mirrors are not common-centroid. Extracted psrr_offset was 64.2 dB against 84.9 dB on the schematic at tt, and 64.0 dB extracted in the CI run of 4f6d729.
     - Major (L1), minor (L2 to L4)
     - L1, L3 and L4 in the canceller: the hold switch sits between taps at the middle of its row with the inverters past a tap at the end, every channel with a Coc track guards it with vss tracks, a vss riser stands beside each Coc riser, Coc's four wells are alike, and each integrator sink stands beside its diode. Coc's coupling to any control line or output is now under 1 fF a side (cocn to enb 0.91 fF, against 18.1 fF). L2 in the opamp: the cmc spine has its twin beside outn, and ibp_op leaves the opamp over the output pMOS in Metal4, with a vss row between it and outn in channel 1, so cmc couples 20.0 fF to outp and 18.8 fF to outn, against 19.2 and 7.3 fF, and ibp_op 0.9 fF to outn, against 8.2 fF. The xd row has no end dummies and its mirrors are beside their diodes rather than about a common centroid, for want of width, so L4 stays listed in ``signoff/pending`` as core_layout_coupling.
     - Rows psrr and psrr_offset on the extracted core. At tt on the core with L1, L3 and L4, extracted psrr_offset read 86.3 dB against 84.2 dB on the schematic, and psrr 67.3 dB, the worst of 30 samples, against 63.7 dB on the schematic (``signoff sim``, 2026-12-24); with all four, in the sign-off run of CI on a clean clone of fb6a9fa on the whole drawn macro, psrr_offset reads 87.48, 87.33 and 84.31 dB at tt, ss_cold and ff_hot, and psrr 65.03 dB, the worst of 30 samples at tt.

Findings of the review of the plan for the logic view and the drawn macro
-------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Drawing eggdoc_analog as the leaf breaks the benches that reach inside it.
     - Blocker
     - The startup bench reads the gate-source voltage of each bias line, settled within 1 mV, in place of currents inside the bias, and the wakeup bench reads the canceller's bias lines as node voltages of the macro. loop.sp includes the bias and the gain bank itself. loop_vg, psrr_offset and core_cutoff move to ``signoff/eggdoc_loops.toml``, which lists eggdoc_core as the drawn leaf with the bias and bank on the schematic. The command benches leave out their own copy of a block that the run's netlist holds (``benches/decks.py``). The model, wakeup and wakeup_analog benches name eggdoc_analog as their cell, eggdoc_analog's file includes its blocks and has no estimated wire loads, and ``make layout`` builds the macro's GDS from the blocks'.
     - Configurations ``signoff/eggdoc_analog.toml`` (drc, lvs, pex, lef, row analog_cutoff and the core's layout fault) and ``signoff/eggdoc_loops.toml``, every row of the stage on the macro's extraction, and the tests of ``benches/settle.py`` and ``benches/decks.py``.
   * - P2
     - The crossings' sequence bench on the logic view could not fail, because Icarus fixes the clock counts and the levels by construction.
     - Major
     - The crossings' sequence bench keeps the kit cells, with trtol=1.
     - ``make crossings``, and the sequence bench at the five crossed corners ("Crossed corners").
   * - P3
     - Failing the wakeup row on every transient fallback of the reference sweep would fail it at random.
     - Major
     - The settled value is the mean of the middle three of five points, and only a spread that a spurious point gives fails the run.
     - Rows wakeup and wakeup_analog, and the tests of ``benches/wakeup_error.py``.
   * - P4
     - A new sample run for the kick would overflow the CI budget.
     - Major
     - The kick runs inside offset_sweep's existing sample runs, which now take less time than before.
     - Row mode_kick_samples, and the CI time in the README.
   * - P5
     - An unfitted agreement timed from pd at 12 dB would be diluted further by the common clock count.
     - Major
     - The unfitted agreement is timed from cancel_en's rise on both sides.
     - Row model_agreement_unfitted.

Findings of the review of the datasheet
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS1
     - The datasheet misstated the wake-up time to 10 mV, hd3's output level and window, and the recovery after a gain change.
     - Minor
     - Each now quotes the project's runs with their conditions, or is narrowed.
     - Model table (sign-off run of fb6a9fa).

Findings of the kit's rules on the drawn macro
----------------------------------------------

Two violations of the kit's rules on the drawn macro that signoff's drc, which runs the kit's KLayout deck, does not report (failure note "A Metal1 space and two stretches of N+ out of a substrate tie's reach").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - eggdoc_analog:drc:eggdoc_analog/M1.e
     - The gain bank decoder's nor1 strap, 0.20 um below the bank's 1.2 um avdd rail over a 1.62 um run, at (106.4, 19.1) um of the macro, against 0.22 um.
     - Major
     - The strap keeps 0.25 um from the rail.
     - ``make layout-rules`` in ``make test`` (``scripts/layout_rules.py`` and its tests), which reports no violation on the macro.
   * - eggdoc_analog:drc:eggdoc_analog/LU.b
     - Parts of the N+ diffusion of the canceller's bottom row and of its xd row more than 20 um from a substrate tie, at (71.595, 178.68) and (71.625, 185.03) um of the macro.
     - Major
     - A substrate tie between xncb and xnt in the bottom row.
     - ``make layout-rules`` in ``make test``, which reports no violation on the macro.
