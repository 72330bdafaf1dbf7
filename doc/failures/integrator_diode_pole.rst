Long integrator diodes cost the fast canceller loop its margin
==============================================================

The integrator's nMOS diodes and mirrors (xd1, xd2, xo1, xo2) were lengthened so that they keep their gate voltage in slow mode at ff_hot, where 2/8 um devices sat at 33 mV.

What was seen. With 0.5/16 um devices the mode step over 50 samples at tt spread to -2.44 to 3.45 mV, past the ±3 mV row, because the small diodes were in strong inversion in fast mode and their mismatch no longer matched between the modes. With 2/32 um devices the spread was -0.62 to 1.68 mV, but the canceller's phase margin in fast mode fell from 82 to 46 degrees: about 1.3 pF of diode and mirror gate on d1 and d2, at the diode's transconductance in fast mode, puts a pole near 1 MHz, next to the fast loop's crossover (`signoff sim` of offset and loop at tt, 2026-12-23).

What is done. 1/16 um devices: 75.1, 76.9 and 73.3 degrees of fast-mode margin at tt, ss_cold and ff_hot, and a mode-step spread of -1.68 to 1.62 mV over 50 samples at tt. The diodes still sit at about 60 mV against a saturation voltage of 130 mV at ff_hot in slow mode, which is listed as pending.
