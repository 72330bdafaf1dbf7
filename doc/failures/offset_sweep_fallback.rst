A swept offset point taken from a transient operating point
===========================================================

The offset bench sweeps a differential source from 0 to ±100 mV, so that each operating point starts from the last one. At ss_cold one point of the negative sweep read -154 mV at -22 mV of input offset, between points at -1.04 and -1.27 mV. ngspice had failed to converge there from the previous point, fallen back to a transient operating point, and stopped it before the slow integrator had settled (`signoff sim signoff/eggdoc.toml offset --corner ss_cold`, 2026-12-23). The range figure then read 21.5 mV in place of 40.8 mV.

More Newton iterations on each point (`itl2=500`) left the fallback in place. Steps of 0.1 mV in place of 0.5 mV made it more frequent (5 runs of 51 at tt against 1).

The range is now taken at the last crossing of ±10 mV, which equals the first on a monotonic curve and passes over such a lone point. The fallback itself is listed as pending.

Steps of 1 mV from 0 to ±22 mV, with the figures taken as the mean of the middle three points from 18 to 22 mV, made the fallback less frequent. Over the typical corner and 12 mismatch samples on the extracted core (`signoff sim signoff/eggdoc.toml offset --corner tt --samples 12 -j 2`, 2026-12-24), ngspice reported source stepping or a transient operating point in 4 runs of 13 with 1 mV steps against 6 with 0.5 mV steps, and the 13 runs took 9 min 39 s of CPU against 14 min 24 s. Each figure moved by 0.025 mV at most. The offset bench now uses 1 mV steps. The fallback remains, and stays pending.

When the offset bench was split into its operating point (offset) and its sweeps (offset_sweep), the operating point lost the `itl2=500` option, which ngspice's gmin and source stepping take as their iteration limit. In the sign-off run of CI on a clean clone of e5d6bf0 (2026-12-24), mismatch sample 39 at tt then fell back to a transient operating point and read -17.70 mV in place of -2.46 mV, and offset_sigma rose from 1.82 to 3.13 mV. The option is back ahead of the operating point, and the 50 samples at tt (`signoff sim signoff/eggdoc.toml offset --corner tt --samples 50`, 2026-12-24) give 1.82 mV again.

On the flat extraction of the whole drawn macro, the same limit made a few runs very slow. ngspice also takes `itl2` as the iteration limit of each step of its gmin stepping, and on the first swept point of some mismatch samples the dynamic and then the true gmin stepping failed step by step before source stepping converged. Sample 48 at tt took 16 minutes in its DC sweep with `itl2=500` and 15 s with `itl2=150`, and the offset_sweep runs of CI on a clean clone of ac19ea8 took up to 15 minutes each. With `itl2=150` the 53 runs of offset_sweep (`signoff sim signoff/eggdoc.toml offset_sweep -j 5`, 2026-12-24) give the same figures to four digits (mode_step_samples 2.9766 mV worst, cancel_positive_samples 6.1817 mV) in 54 core-minutes, the longest run 403 s. Setting `gminsteps=0` to go straight to source stepping cured sample 48 as well, but left the ss_cold run in source stepping for over 20 minutes. The wake-up references' DC sweep (`benches/wakeup_reference.sp`) takes the same limit.

The range bench kept `itl2=500`. After a substrate tie was added to the canceller's bottom row, the extraction changed, and the range bench at tt went the same way. On the negative sweep's first point, the dynamic gmin, true gmin and source stepping each failed in turn before a transient operating point took over. The run took 10 min 2 s in the CI on a clean clone of 0f4f05d and 10 min 21 s in the CI on a clean clone of 88943ea (2026-12-26). With `itl2=150` the range bench gives the same figures to four digits (`signoff sim signoff/eggdoc.toml range -j 3`, 2026-12-26). At tt it gives 53.648 mV in 175 s with no fallback, against 53.648 mV in 621 s. At ss_cold it gives 40.365 mV in 323 s, where CI took 290 s, and at ff_hot 65.196 mV in 79 s, where CI took 344 s. At ss_cold the run still falls back to a transient operating point on some points, so the fallback stays pending.
