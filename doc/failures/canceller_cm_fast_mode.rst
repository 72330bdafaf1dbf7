Coc common mode collapsed in fast mode
======================================

The offset bench at ff_hot (`signoff sim signoff/eggdoc.toml offset --corner ff_hot --samples 0`, run on 2026-12-23) gave a mode step of -7.2 mV against the ±3 mV of the mode_step row (offset bench, 20 mV input offset, 18 dB). The output residual was 3.2 mV in slow mode and 10.3 mV in fast mode.

Cause. The Coc common-mode loop mirrors its sense current through the nMOS pair xcmd and xcmm, which were 0.3/20 um to keep them dense against hot leakage. In fast mode they carry 100 times the current and ran in strong inversion, so cmd rose until the sense pair had no drain voltage left. The common mode of Coc fell from 0.28 V to 0.14 V, the integrator sinks went into triode, and the integrator lost most of its DC gain.

Fix. xcmd and xcmm are 1/4 um, weak enough at the fast current to leave the sense pair its drain voltage. In the same bench at ff_hot, with the fix in place, the fast-mode residual fell to 1.0 mV.
