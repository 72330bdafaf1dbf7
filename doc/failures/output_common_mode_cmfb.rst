Output common mode held off vcm by the CMFB's own error
=======================================================

The 0 dB recovery row read 17.83 mV at ss_cold and -22.45 mV at ff_hot against its ±25 mV limit in the sign-off run of CI on a clean clone of 4f6d729 (2026-12-24), on the extracted core. The traces showed the output common mode flat from 0.5 to 3 us, so the row was reading a standing error of the CMFB and not a slow recovery.

Cause
-----

The output pMOS carries five times the first-stage load current, which is the fold sink current less the pair current and the injector current, set by mirrors of ibn_op, ibp_op and ibp_inj. The output sinks were mirrored from the CMFB's diode, fed by the reference half of an 11:4 pair on a tail from ibp_cm. Over the corners the output pMOS current ran from 3.9 to 5.7 times that tail, so the pair had to unbalance to make up the difference, and with about 7 of common-mode loop gain at 0 dB that left 20 mV. The diode also sat on vss while the sinks sit on outfoot, 5 to 8 mV higher, which cost the sinks about 10% of their current at ss_cold.

Fix
---

The sinks' reference is now a replica of the output branch. One output finger (10/0.5 um) at the load gate feeds one sink finger (9/0.5 um), drawn at the inner end of the lower n sink row on outfoot, so the sinks carry the output pMOS current by construction. The CMFB pair is split 6:6, and a 1:1 mirror of sink fingers takes the sense half's current back out of cmc, so the pair adds nothing at balance and only trims. The common-mode loop gain at DC rose from 16.7 to 24.4 dB at 0 dB at tt.

A replica gate tied straight to the load gate raised the common-mode step's overshoot at 18 dB from 4.6 to 16.2% at tt on the schematic. Near the loop's crossover the Miller capacitors move the load gate with the output common mode, and the replica then cancels the output stage's own common-mode feedback. The replica's gate therefore sees the load gate through 140 kOhm of rppd, drawn under the n half's averaging capacitor, which brings the overshoot back to 8.6%.

What is left is set by the sinks' drain voltage, vcm, against the replica diode's, cmc, which is 0.28 V at ff_hot and 0.39 V at ss_cold. That is within about ±3.3 mV and nearly the same at both gains.

Figures
-------

Settled output common mode against vcm, from the operating points of the output_cm bench (`signoff sim signoff/eggdoc.toml output_cm --corner CORNER`, 2026-12-24). The operating point reads no capacitance, so the schematic and the extraction give the same values to 0.1 mV. The figures before the fix are operating points of the same circuit on the schematic blocks of 4f6d729.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 0 dB
     - Before, 18 dB
     - After, 0 dB
     - After, 18 dB
   * - tt
     - -6.63 mV
     - -6.83 mV
     - -0.74 mV
     - -0.75 mV
   * - ss_cold
     - 18.87 mV
     - 19.38 mV
     - 2.28 mV
     - 2.32 mV
   * - ff_hot
     - -24.22 mV
     - -24.99 mV
     - -3.24 mV
     - -3.30 mV

zero_db_recovery now reads the common mode 3 us after the outputs start at avdd against the settled 0 dB value. On the extraction it reads 0.12, -0.08 and 0.13 mV at tt, ss_cold and ff_hot (same runs). Measured against vcm as before, it would read the settled values above.

The common-mode loop of the loop bench (`signoff sim signoff/eggdoc.toml loop --corner CORNER`, schematic core, 2026-12-24) crossed over at 34 MHz with 100.6 degrees before the fix at tt and 0 dB, and crosses over at 92 MHz with 84.6 degrees after it. On the extraction the common-mode step overshoots 14.5%, 13.4% and 16.7% at tt, ss_cold and ff_hot, at 0 dB (`signoff sim signoff/eggdoc.toml cm_step`, 2026-12-24), against 10.8%, 8.0% and 12.5% in the sign-off run of CI on 4f6d729 and the 23.3% limit.
