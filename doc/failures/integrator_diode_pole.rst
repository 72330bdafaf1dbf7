Long integrator diodes cost the fast canceller loop its margin
==============================================================

The integrator's nMOS diodes and mirrors (xd1, xd2, xo1, xo2) were lengthened so that they keep their gate voltage in slow mode at ff_hot, where 2/8 um devices sat at 33 mV.

What was seen. With 0.5/16 um devices the mode step over 50 samples at tt spread to -2.44 to 3.45 mV, past the ±3 mV row, because the small diodes were in strong inversion in fast mode and their mismatch no longer matched between the modes. With 2/32 um devices the spread was -0.62 to 1.68 mV, but the canceller's phase margin in fast mode fell from 82 to 46 degrees: about 1.3 pF of diode and mirror gate on d1 and d2, at the diode's transconductance in fast mode, puts a pole near 1 MHz, next to the fast loop's crossover (`signoff sim` of offset and loop at tt, 2026-12-23).

What is done. 1/16 um devices: 75.1, 76.9 and 73.3 degrees of fast-mode margin at tt, ss_cold and ff_hot, and a mode-step spread of -1.68 to 1.62 mV over 50 samples at tt. The diodes still sit at about 60 mV against a saturation voltage of 130 mV at ff_hot in slow mode, which is listed as pending.

Fourth attempt, cascodes on the sinks
-------------------------------------

A low-voltage cascode on both sides of each mirror (1/2 um cascodes), with the diode taken from the cascode's drain, was tried first with an ideal gate source on the schematic at ff_hot. It holds nothing in slow mode. The diode's whole gate voltage is 68 mV there, so the diode-side cascode runs in triode with 1 to 7 mV across it, xd1's drain stays within a few mV of d1, and xo1/xd1 stayed between 0.59 and 0.63 for gate voltages from 0.15 to 0.4 V. A gate of 0.15 to 0.2 V, low enough for slow mode, starves fast mode, where d1 then rises to 1.1 to 1.24 V. In weak inversion such a mirror's ratio is 1/(1 - exp(-Vd1/UT)) for any cascode gate, so only a higher diode voltage would help, and that is what the three sizes above could not give.

What was tried next cascodes the sinks alone (xco1, xco2 and xccm, 0.3/2 um). Their gate vbnc came from a replica inside the canceller: iu/4 from vbp (xrp) into a cascode of the same size (xrc) over a 1/16 um diode at the diodes' current density (xrd). In slow mode the sinks' drains then stand at the diodes' drain voltage, so the mirrors keep their ratio with the diodes out of saturation. In fast mode the cascodes go into triode, and the sinks keep about the drain voltage they had before. d1's node and its capacitance are unchanged, and both modes use the same devices. It was drawn, and passed DRC and LVS.

The cascode's size trades the two modes. A 0.3/4 um cascode saturates better on its replica in slow mode (ratio 0.516 at ff_hot), but its drop in fast mode takes xo1 to the edge of saturation, and the fast residual at ff_hot rose to 2.76 mV with a mode step of -1.55 mV. A 1/13 um cascode loads vbnc so much that vbnc had not settled 1.4 us after the switch (mode kick -4.2 mV at tt), and a 1/2 um one left the mode kick at ff_hot at -1.03 mV. These runs were on the schematic. Their mismatch samples were first drawn with the new devices among the old ones, which changed every later device's draw and made the spread look three times wider, so the new devices were put last in the netlist, where each sample keeps the draws of the other devices.

The operating points at ff_hot with +20 mV of input offset (the offset_sweep deck's netlist with an op control block, 2026-12-24) give:

.. list-table::
   :header-rows: 1

   * - At ff_hot
     - Before
     - With the sink cascodes
   * - xd1 drain-source voltage, slow
     - 68.3 mV
     - 68.6 mV
   * - xo1 drain-source voltage, slow
     - 337 mV
     - 78.2 mV
   * - xo1/xd1, slow and fast
     - 0.635 and 0.496
     - 0.521 and 0.491
   * - xcmm/xcmd, slow and fast
     - 1.68 and 1.07
     - 1.10 and 1.00

The offset benches (`signoff sim signoff/eggdoc.toml offset_sweep --corner C -j 1`, 2026-12-24; the schematic with ``--schematic``, 50 samples at tt with ``--samples 50``) give, in mV:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic, 1/16 um diodes
     - Schematic with the cascodes
     - Extracted, 1/16 um diodes
     - Extracted with the cascodes
   * - mode_kick, tt, ss_cold, ff_hot
     - -0.07, 0.49, -0.96
     - 0.21, 0.73, -0.22
     - 0.52, 0.58, 0.38
     - -0.23, 0.47, -1.02
   * - mode_kick_samples, 50 at tt
     - -1.03 to 1.29
     - -0.68 to 1.63
     - -0.96 to 1.77
     - -1.78 to 1.74
   * - mode_step, tt, ss_cold, ff_hot
     - 0.69, 0.51, 1.09
     - -0.21, -0.35, -0.63
     - 0.65, 0.50, 0.93
     - -0.25, -0.36, -0.85
   * - mode_step_samples, 50 at tt
     - -1.67 to 1.62
     - -2.55 to 0.66
     - 2.32 (worst)
     - -3.14 to 2.00
   * - cancel_positive, tt, ss_cold, ff_hot
     - 1.20, 1.03, 1.93
     - 0.25, 0.11, 1.21
     - 1.17, 1.02, 1.77
     - 0.21, 0.10, 0.99

The extracted "before" column is the sign-off run of CI on a clean clone of 4f6d729, whose layout also coupled cancel_fast's inverter output into cocn (design review L1). That coupling gave a kick of its own, which happened to offset the schematic's at ff_hot.

The cascodes raise the integrator's output resistance, so the slow residual falls about fivefold at tt and tenfold at ss_cold, and by a third at ff_hot, and the mirror ratio holds in slow mode. On the schematic the mismatch spread of the kick and of the step did not change (sigma 0.52 against 0.55 mV and 0.73 against 0.74 mV over the 50 samples), but the step's mean moved by about -0.9 mV, since the step then follows the fast residual alone. On the extraction one sample at tt gave a mode step of -3.14 mV, past the ±3 mV of mode_step_samples, and the kick at ff_hot was no better than the schematic's before. The cascodes were therefore taken out again, and the canceller keeps its 1/16 um diodes and mirrors without them. The diodes sit at 68.3 mV in slow mode at ff_hot, against the 4 kT/q of 123 mV at 85 C, and that stays pending.
