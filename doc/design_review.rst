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
     - Rows wakeup at ff_hot, mode_step at every corner.
   * - R2
     - Reset with cancel_fast low woke the canceller in slow mode, and a fast leg on the slow leg's gate charged its bias node at 10 nA, so nothing was cancelled when cancel_en rose.
     - Blocker
     - pd sets cancel_fast. Fast mode multiplies the reference current through the same integrator devices (1 unit slow, 100 units fast), so every canceller bias node charges at the fast current.
     - Row wakeup at every corner, the startup bench with the canceller's reference leg, and the wakeup bench's printed bias fractions at the rise of cancel_en. The sequencer's own test of cancel_fast from reset is not built yet and is listed as pending.
   * - R3
     - A separate fast leg gave the two modes different mismatch offsets, about 4.9 mV sigma of mode step.
     - Major
     - Both modes use the same devices in weak inversion.
     - Row mode_step_samples (50 mismatch samples at tt).
   * - R4
     - A single-ended Coc driving an avdd-referred injector turned supply ripple into a differential current, 13 to 22 dB of rejection.
     - Blocker
     - The injector is a pMOS differential pair on the two Coc voltages with its own 100 uA tail, steered to a dummy pair while cancel_en is low.
     - Row psrr over 30 mismatch samples. The run with a 7 mV offset forced on one input device is not built yet and is listed as pending.
   * - R5
     - The first-stage common-mode loop averaged through large resistors into the load gates, which left 15 to 25 degrees of margin.
     - Major
     - A cap_cmim capacitor larger than the load gates bridges each averaging resistor.
     - Row cm_stability, which reports the worse of the output and first-stage loops.
   * - R6
     - The feedback pole at the virtual ground was left out of the phase-margin budget, and at ff_hot and 18 dB the margin fell to 54 degrees.
     - Major
     - The input pair is sized for gm1 of about 3 mS, which keeps that pole above 60 MHz at 18 dB.
     - Row stability at 0 and 18 dB at every corner. The run on the extracted core waits for the drawn core.
   * - R7
     - A loop probe in the feedback path sees the canceller's rising crossing at the high-pass corner, and a first-crossing search reports the wrong margin.
     - Minor
     - The probes sit at the opamp outputs, and the margin is taken at the highest falling crossing.
     - The loop bench, and the known-answer tests of its margin script.
   * - R8
     - A twin instance on a shared supply doubled power_mw, and the output stage was sized for five times an underestimated peak load at 0 dB.
     - Major
     - The twin has its own supply sources and power_mw counts only the stage under test. Each output stage carries 500 uA, three times the 160 uA peak at 0 dB.
     - Row power at tt. The 0 dB tone at 0.6 Vpp of ``make crossings`` is not built yet and is listed as pending.
   * - R9
     - A running clock into 11 flip-flops held in reset costs about 4.4 uA at ff_hot against 2 uA in power-down.
     - Minor
     - The kit's sg13g2_lgcp_1 gates the sequencer clock while pd is high and after the counter saturates.
     - Stretch row pd_current at ff_hot, with avdd and dvdd printed apart.
