Model wake-up too slow with the fast cutoff against the passband
================================================================

The model bench at tt and ff_hot (`signoff sim signoff/eggdoc.toml model --corner C`, run on 2026-12-24) took the canceller's fast-mode cutoff against the slow passband at 1 MHz, as row lower_cutoff_fast does (521.8 kHz at tt, 600.8 kHz at ff_hot). The model then woke up in 1.991 us against the transistors' 1.748 us at tt (13.9 %), and in 1.818 us against 1.562 us at ff_hot (16.3 %, against the 15 % of row model_agreement).

Cause. The fast canceller loop is not a one-pole loop. The integrator's diode node adds a pole inside it, and the fast response peaks by 1.5 to 1.9 dB between 1.6 and 2.0 MHz. The transistors therefore settle faster than a one-pole loop with the same -3 dB point, and the model's one-pole integrator was too slow in the tail of the wake-up.

Fix. The model's canceller loop now carries that pole. In each mode the model bench fits the integrator's unity-gain frequency and the pole inside the loop to the -3 dB point against the passband and to the peaking of the response (701.9 kHz and 1.911 MHz fast, 10.87 and 207.4 kHz slow, at tt). With the pole, the model's wake-up agreed with the transistors within 3.14 % at tt, 1.42 % at ss_cold and 2.65 % at ff_hot on the extracted core, and within 1.92 % at ff_hot on the schematic (`signoff sim signoff/eggdoc.toml model --corner C`, 2026-12-24). An earlier stand-in, a one-pole loop whose cutoff was taken against the peak of the fast response (676.8 kHz at tt), agreed within 6.76, 1.00 and 7.66 %, but only because it fitted the settling, not the loop.
