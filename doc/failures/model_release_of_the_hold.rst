Model woke too slowly at 12 dB after the release of the hold
============================================================

The model bench with the agreement at 12 dB and -20 mV of input offset (`signoff sim signoff/eggdoc.toml model --corner tt`, 2026-12-24) timed the model's wake-up from cancel_en's rise at 0.481 us against the transistors' 0.330 us, 45.6 % apart, while the same run gave 7.36 % at 18 dB and +20 mV. Nothing of the model was fitted at 12 dB, so the fitted wake-up had hidden two errors.

Cause. The model held the integrator's diode node at zero together with Coc, so after the release its correction built up only with the pole of that node (85 ns at tt). The transistors' integrator senses the output through the whole hold and slews at once. The release also steps the output, by a common step from the control lines' coupling into Coc and a part against the held output: 4.0 mV with +153 mV held and 16.6 mV with -153 mV held at tt, and about 16 mV at 12 dB with -76 mV held. The model had neither.

A third error showed at ss_cold once these were in. 1.5 us after pd falls the transistors slew at once after the release, but 1.075 us after pd falls, where the sequencer releases the hold, the canceller is still settling and its slew starts about 60 ns late. With the release taken 1.5 us after pd, the model woke 13.6 % earlier than the transistors from cancel_en at 18 dB, and 14.9 % at 12 dB (`signoff sim signoff/eggdoc.toml model --corner ss_cold`, 2026-12-24).

Fix. The model's integrator senses the output from the bias start-up, and the release steps the output by a common step and a fraction of the held output. The model bench's transient releases the hold at the sequencer's time after each of two falls of pd, with +20 mV and then -20 mV of input offset at 18 dB, and takes each step from the line of the slew (through 80 and 60 % of the held output) back to the release, so a late start counts as a larger step. With this, the model agreed with the transistors from cancel_en within 3.63, 3.12 and 7.66 % at 18 dB and within 2.16, 1.77 and 2.96 % at 12 dB and -20 mV, at tt, ss_cold and ff_hot on the extracted core (`signoff sim signoff/eggdoc.toml model --corner C`, 2026-12-24).
