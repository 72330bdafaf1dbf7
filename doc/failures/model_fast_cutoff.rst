Model wake-up too slow with the fast cutoff against the passband
================================================================

The model bench at tt and ff_hot (`signoff sim signoff/eggdoc.toml model --corner C`, run on 2026-12-24) took the canceller's fast-mode cutoff against the slow passband at 1 MHz, as row lower_cutoff_fast does (521.8 kHz at tt, 600.8 kHz at ff_hot). The model then woke up in 1.991 us against the transistors' 1.748 us at tt (13.9 %), and in 1.818 us against 1.562 us at ff_hot (16.3 %, against the 15 % of row model_agreement).

Cause. The fast canceller loop is not a one-pole loop. The integrator's diode node adds a pole inside it, and the fast response peaks by 1.5 to 1.9 dB between 1.6 and 2.0 MHz. The transistors therefore settle faster than a one-pole loop with the same -3 dB point, and the model's one-pole integrator was too slow in the tail of the wake-up.

Fix. The model bench takes the fast cutoff against the peak of the fast response (676.8 kHz at tt). In the runs of 2026-12-24 with that cutoff, the wake-up agreed within 5.98 % at tt, 1.07 % at ss_cold and 8.10 % at ff_hot. The model still has no peaking of its own. Row lower_cutoff_fast keeps the cutoff against the passband, which is the one the wake-up budget is written for.
