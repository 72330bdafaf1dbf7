Mode step spread over mismatch samples
======================================

With the common-mode fix in place, one of the 50 mismatch samples of the offset bench at tt (`signoff sim signoff/eggdoc.toml offset --corner tt`, run on 2026-12-23) gave a mode step of 3.3 mV against the ±3 mV of the mode_step_samples row (sigma 1.1 mV).

Cause. The integrator's nMOS diodes and mirrors (xd1, xd2, xo1, xo2) were 1/8 um. At the fast current they ran in moderate inversion while the slow current keeps them in weak inversion, so their threshold mismatch set different offsets in the two modes. Making them 4/8 um cured the spread but starved them in slow mode at ff_hot, where their gate voltage fell to a few tens of mV and leakage took over (mode step 4.2 mV at ff_hot).

Fix. 2/8 um is between the two. The same offset runs then gave a mode step of 0.72 mV at tt, 0.43 mV at ss_cold and 2.50 mV at ff_hot, and -0.96 to 2.12 mV over the 50 samples at tt (sigma 0.69 mV).
