# eggdoc

eggdoc is a hard-macro baseband programmable-gain stage for the I or Q path of a zero-IF 802.11a/g receiver on IHP SG13G2. An inverting resistive amplifier around a fully differential two-stage Miller opamp gives 0 to 18 dB in 6 dB steps. Its dc-offset canceller works inside the opamp: a subthreshold Gm-C integrator senses the output and injects a correction current into the folding nodes of the first stage, so the integrator's noise and offset are divided by the gain of the input pair. A small sequencer on sg13g2_stdcell wakes the canceller in a fast mode and drops it to its slow mode, so the output offset is cancelled 6 us after power-down is released.

```
            gain[1:0]                    vcm
               |                          |
inp --Rin--+---+--Rfb bank--+      +------+------+
           |  vgp           |      |    cmfb     |<-- outp, outn
inn --Rin--+--vgn           |      +------+------+
           |                |             | cmc
           +--> opamp: pMOS pair --> fold nodes xp, xn --> cascodes --> Miller output stage --> outp, outn
                                        ^                                                    |
                                        +------ canceller (differential Gm-C, fast/slow) <----+
  bias (constant-gm, start-up, pd) --> every block         sequencer (clk, pd) --> cancel_en, cancel_fast
```

Every block is a transistor netlist on the schematic, with junction areas and estimated wire loads. The opamp, CMFB and canceller are drawn in Magic (`layout/`, built by `make layout` into `build/layout/`), and each passed the kit's KLayout DRC with no error and an LVS match in development runs on 2026-12-23. The core cell that joins them is not drawn yet, so sign-off still simulates the schematic.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input, common mode 0.35 V |
| outp, outn | out | Differential output, common mode 0.35 V, 0.6 Vpp differential full scale |
| vcm | in | Common-mode reference, 0.35 V, gate load only |
| g1, g0 | in | Static gain code, 0 to 3 for 0, 6, 12 and 18 dB |
| pd | in | Power-down, active high, asynchronous |
| clk | in | 20 MHz sequencer clock |
| avdd, dvdd, vss | supply | Analog and sequencer supplies, 1.08 to 1.32 V, shared ground |

pd must be held high while avdd and dvdd ramp, and may fall only once both are in range. The sequencer has no reset but pd, so a power-up with pd low leaves its flip-flops in any state. Its counter saturates from any state and the clock runs until cancel_en is high and cancel_fast is low, so the stage then ends up cancelling in slow mode, but the 6 us wake-up holds only after a release of pd.

## Blocks

| Cell | File | Contents |
|---|---|---|
| eggdoc | `blocks/eggdoc.spice` | eggdoc_analog and eggdoc_sequencer |
| eggdoc_analog | `blocks/eggdoc_analog.spice` | bias, core and gain bank, with cancel_en and cancel_fast as ports |
| eggdoc_core | `blocks/eggdoc_core.spice` | opamp, CMFB and canceller |
| eggdoc_bias | `blocks/eggdoc_bias.spice` | beta-multiplier reference with start-up and power-down clamps |
| eggdoc_opamp | `blocks/eggdoc_opamp.spice` | folded pMOS pair, cascoded first stage, Miller output stage |
| eggdoc_cmfb | `blocks/eggdoc_cmfb.spice` | resistive detector and pMOS pair into the output sinks |
| eggdoc_canceller | `blocks/eggdoc_canceller.spice` | Gm-C integrator on a differential MOS Coc, hold, injector pair |
| eggdoc_gain_bank | `blocks/eggdoc_gain_bank.spice` | rppd input, feedback and shunt arms, decoder |
| eggdoc_sequencer | `rtl/eggdoc_sequencer.sv` | synchroniser, saturating counter, two clock gates |

The sequencer is synthesised by Yosys onto sg13g2_stdcell, and `scripts/gate_spice.py` writes the gate netlist as a SPICE subcircuit of kit cells in the kit's own port order. The netlist is built, not committed. cancel_en rises 20 cycles and cancel_fast falls 90 cycles after the synchroniser releases the counter (parameters T_EN and T_SLOW).

## Results

The canceller, opamp and bias were changed after the table below was run (design review, findings V1 to V6): a 140 uA injector tail, long integrator diodes with their pairs' wells on avdd, a fold-node-tracking sink reference, and power-down footers. Their new figures, from `signoff sim` runs on 2026-12-23 on the schematic, are these. The sequencer-included wake-up at tt now stops in ngspice at a clock edge, so the wakeup and power rows have no new figure and are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Canceller range, input offset where the output leaves 10 mV (cancel_range) | ≥ 30 mV | 54.3 mV | 40.8 mV | 65.3 mV |
| Wake-up error 6 us after pd, control pins at the sequencer's times (wakeup_analog) | ≤ 10 mV | 0.04 mV | 0.55 mV | 0.93 mV |
| Mode step, 20 mV input offset | ±3 mV | 0.69 mV | 0.51 mV | 1.05 mV |
| Mode step, 50 samples | ±3 mV | -1.68 to 1.62 mV | | |
| Canceller phase margin, fast mode | ≥ 45° | 75.1° | 76.9° | 73.3° |
| Lower cutoff, slow canceller, 18 dB | ≤ 30 kHz | 9.9 kHz | 7.8 kHz | 14.2 kHz |
| Power-down current (stretch), avdd and dvdd | ≤ 2 uA | | | 1.73 uA |
| Input source current in power-down | | | | 0.02 uA |

The table below is from the sign-off run of CI on the earlier circuit.

Every figure is from the schematic, since no block is drawn yet. They come from the sign-off run of CI (`make test`, which runs `signoff run signoff/eggdoc.toml`) on a clean clone of the commit that holds this table, on 2026-12-23, and its report lists every corner and sample. The power-down current at tt and ss_cold, where its row is not judged, comes from `signoff sim signoff/eggdoc.toml powerdown --corner tt` and `--corner ss_cold` run the same day. Rows with one value are judged at tt alone or over mismatch samples at tt.

In the wake-up at tt, cancel_en rises 1.10 us and cancel_fast falls 4.60 us after pd. When cancel_en rises, the canceller's reference current, injector current and integrator tail current stand at 1.002, 1.006 and 1.002 times their settled values (the integrator's in fast mode).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Tone gain at 18 dB, whole stage from power-down (function_tt) | 17.5 to 18.5 dB | 17.68 dB | | |
| Gain error at 1 MHz, worst of 0, 6, 12, 18 dB | ±1 dB | -0.43 dB | -0.39 dB | -0.58 dB |
| Upper cutoff, lowest of the four gains (0 dB) | ≥ 12 MHz | 26.7 MHz | 20.5 MHz | 30.1 MHz |
| Lower cutoff, slow canceller, 18 dB | ≤ 30 kHz | 8.9 kHz | 6.4 kHz | 11.1 kHz |
| Output offset sigma, 50 samples | ≤ 8 mV | 2.30 mV | | |
| Wake-up error 6 us after pd falls | ≤ 10 mV | 0.39 mV | 0.21 mV | not measured, pending |
| Supply rejection at 1 MHz, worst of 30 samples | ≥ 40 dB | 64.3 dB | | |
| HD3, 2 MHz at 0.6 Vpp | ≤ -50 dBc | -78.1 dBc | | |
| Supply power after wake-up | ≤ 4.6 mW | 2.20 mW | | |
| Wake-up time to within 10 mV, after pd falls (no limit) | | 2.02 us | | |
| Phase margin, differential loop, worse of 0 and 18 dB | ≥ 55° | 64.6° | 69.1° | 65.2° |
| Phase margin, common-mode loops | ≥ 45° | 76.8° | 79.3° | 74.5° |
| Phase margin, canceller loop, worse of slow and fast | ≥ 45° | 83.9° | 84.7° | 83.1° |
| Bias start-up | ≤ 2 us | 0.50 us | 0.76 us | 0.35 us |
| Mode step, 20 mV input offset | ±3 mV | 0.72 mV | 0.43 mV | 2.50 mV |
| Mode step, 50 samples | ±3 mV | -0.96 to 2.12 mV | | |
| Settled output, ±20 mV input offset | ±10 mV | ±1.97 mV | ±1.73 mV | ±3.75 mV |
| Settled output, ±20 mV input offset, 50 samples | ±25 mV | -7.85 to 6.63 mV | | |
| Output common mode 3 us after starting at avdd, 0 dB | ±25 mV | -9.7 mV | 8.6 mV | -9.4 mV |
| Power-down current (stretch) | ≤ 2 uA | 0.39 uA | 0.24 uA | 3.31 uA, missed |
| Input noise at 1 MHz, 18 dB, from .noise (stretch) | ≤ 15 nV/rtHz | 12.5 | 12.3 | 13.7 |

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, with ngspice 45 (OSDI), Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff/eggdoc.toml` includes the locked limits of the specification (`signoff/eggdoc.limits.toml`, a copy that is never edited), lists the leaf cells and names every bench. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also names every part not built yet.

On a fresh machine two commands do all the set-up:

```
make wakeup    # builds the sequencer netlist and runs the wake-up of the whole stage at tt
make test      # unit tests, then signoff run signoff/eggdoc.toml, then prints signoff/pending
```

`make test` is the test command that CI (`.ci/run`) calls. A whole run took about 10 minutes on 8 cores on 2026-12-23. The longest single simulations are the wake-up at each corner and the tone at tt, 5 to 7 minutes each, because the sequencer is simulated with the kit's transistor netlists.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| ac | eggdoc_analog, canceller slow | gain_error_db, upper_cutoff_hz, lower_cutoff_hz |
| loop | probed copies of the levels | phase_margin_deg, cm_phase_margin_deg, canceller_phase_margin_deg |
| startup | eggdoc_analog | startup_us |
| offset | eggdoc_analog at 18 dB, input offset swept from 0 to ±100 mV | vos_mv, mode_step_mv, residual_pos_mv, residual_neg_mv, cancel_range_mv |
| psrr | eggdoc_analog at 18 dB | psrr_db |
| wakeup | eggdoc and a settled eggdoc_analog on its own supplies | wakeup_error_mv, wakeup_us, power_mw, canceller bias fractions |
| wakeup_analog | eggdoc_analog with cancel_en and cancel_fast through rsil at 1.10 and 4.60 us after pd, and a settled twin | wakeup_error_mv, wakeup_us, offset of the hold switch's middle node |
| tone | eggdoc at 18 dB | gain_db, hd3_dbc |
| noise | eggdoc_analog at 18 dB | input_noise_nv |
| powerdown | eggdoc, pd high, clock running | pd_current_ua, pd_avdd_ua, pd_dvdd_ua, pd_input_ua |
| recovery | eggdoc_analog at 0 dB, outputs starting at avdd | output_cm_mv |

Every deck reads `{vdd}`, drives its inputs through 50 Ω rsil and loads the outputs with 4 kΩ rppd between them and 0.5 pF cap_cmim on each. pd and clk of the whole stage are driven through 50 Ω rsil with 1 ns edges and 100 fF of pin and wiring capacitance.

The project adds its own rows to the specification's: mode_step (offset.mode_step_mv within ±3 mV at every corner and in 50 mismatch samples at tt), the settled output with +20 and -20 mV input offset (within 10 mV at every corner and 25 mV in every mismatch sample at tt), zero_db_recovery (output common mode within 25 mV of vcm 3 us after the outputs start at avdd at 0 dB, every corner), cancel_range (at least 30 mV of input offset before the settled output leaves 10 mV, every corner) and wakeup_analog (the wakeup row's 10 mV limit with the control pins driven at the sequencer's times and no kit cells, every corner).

## Documents

`doc/design_review.rst` holds the design review and its cases. The notes in `doc/` record each design failure met so far, with its cause and fix.
