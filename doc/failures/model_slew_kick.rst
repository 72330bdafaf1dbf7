Model bench read the release kick of Coc as its slew
=====================================================

The model bench on the schematic at ff_hot (`make results-schematic`, 2026-12-24) stopped with "the cancel slope 974990 V/s is above the linear loop's 809058 V/s". It took the canceller's slew as the steepest fall of the output over any 20 ns after cancel_en rises. When the hold switch releases Coc, the output kicks by 15 to 20 mV within about 20 ns, so the steepest fall was that kick and not the slew of the integrator. No one-pole loop with the measured fast cutoff can fall that fast, so the integrator's input range could not be solved.

Fix. The bench takes the slew as the mean fall rate from 80 % to 60 % of the held output, past the kick. With it, the model bench on the extracted core agreed with the transistors within 6.76 % at tt, 1.00 % at ss_cold and 7.66 % at ff_hot, and on the schematic within 7.58 % at ff_hot (`signoff sim signoff/eggdoc.toml model --corner C`, 2026-12-24).
