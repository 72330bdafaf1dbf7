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

The opamp, CMFB and canceller are drawn in Magic and joined in one cell, eggdoc_core, and the stage's rows are simulated on its extraction. The bias, the gain bank and the sequencer stay transistor netlists on the schematic, with junction areas and estimated wire loads.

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
| eggdoc_mixed | `benches/eggdoc_mixed.spice` | eggdoc_analog and the sequencer's logic view, for the stage's long transients |

The sequencer is synthesised by Yosys onto sg13g2_stdcell. cancel_en rises 20 cycles and cancel_fast falls 90 cycles after the synchroniser releases the counter (parameters T_EN and T_SLOW). `scripts/gate_spice.py` writes the gate netlist in two views, both built and not committed:

| View | Cell | Contents | Benches |
|---|---|---|---|
| transistor | eggdoc_sequencer | the kit cells' transistor netlists, in the kit's port order | powerdown, the crossings' sequence bench, `make stops` |
| logic | eggdoc_sequencer_logic | the gate netlist compiled by Icarus with the kit's Verilog cell models and run through XSPICE d_cosim, inputs through adc_bridge at half of dvdd, each output through the two transistors of the kit cell's output stage at dvdd, each input loaded by the Liberty pin capacitance of the cells on it | wakeup, tone, the crossings' 0 dB tone |

The logic view leaves out the cells' own delays, about 0.1 ns against the 50 ns clock, and their leakage, so the power-down current and the crossings' check of the cells' timing and levels at the corners keep the transistor view. The transistor view stops ngspice with a NaN from the kit's gate-current model in most long transients, as "Transient stops of the sequencer-included wake-up" counts, and the logic view has run through every transient tried.

## Layout

![eggdoc_core layout](doc/eggdoc_core_layout.png)

eggdoc_core is 167.4 um by 293.9 um (49 207 um², the sign-off figure eggdoc_core.area_um2 of the CI run named under Results). The CMFB is at the top, the opamp in the middle and the canceller at the bottom, each mirrored about the vertical axis, and Metal3 and Metal4 channels between them join the blocks and carry the supplies and bias lines to the edges. Each block is a Magic Tcl script in `layout/` that places the kit's device generators and draws its wiring, and `make layout` builds them into `build/layout/`. The input pair is a common centroid of four 60 um units a side (P N N P over N P P N) with dummies at the row ends, and the fold sinks, the first-stage loads, the injector pair and the two Coc capacitors are interdigitated or common-centroid. The picture is drawn by `scripts/layout_png.py` from the built GDS.

`signoff/eggdoc_core.toml` signs off the core alone: the kit's KLayout DRC, LVS by Magic and netgen, the capacitance extraction that every row of the stage simulates, and one row on the core with ideal bias currents and feedback resistors (core_cutoff).

## Results

<!-- results table: written by scripts/results_table.py, do not edit -->

Worst value at each corner, from make results-schematic (2026-12-24, on bb72a5b) and the sign-off run of CI on a clean clone of 7c6bd51 (2026-12-24). A dash means the row gave no figure there, or is not judged there.

| Row | Limit | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| function_tt | 17.5 to 18.5 dB | 17.67 | - | - | 17.7 | - | - |
| gain | -1 to 1 dB | -0.442 | -0.4008 | -0.4981 | -0.4171 | -0.3703 | -0.4807 |
| upper_cutoff | >= 1.2e+07 Hz | 2.635e+07 | 2.074e+07 | 3.209e+07 | 2.668e+07 | 2.091e+07 | 3.253e+07 |
| lower_cutoff | <= 30000 Hz | 1.107e+04 | 7884 | 1.431e+04 | 1.033e+04 | 7353 | 1.338e+04 |
| offset_sigma | <= 8 mV | 1.872 | - | - | 1.821 | - | - |
| psrr | >= 40 dB | 63.62 | - | - | 59.88 | - | - |
| hd3 | <= -50 dBc | -77.46 | - | - | -80.28 | - | - |
| power | <= 4.6 mW | 2.324 | - | - | 2.325 | - | - |
| stability | >= 55 deg | 64.79 | 68.81 | 62.38 | 64.79 | 68.81 | 62.38 |
| cm_stability | >= 45 deg | 87.4 | 88.54 | 86.4 | 87.4 | 88.54 | 86.4 |
| canceller_stability | >= 45 deg | 75.11 | 76.99 | 73.28 | 75.11 | 76.99 | 73.28 |
| startup | <= 2 us | 0.1981 | 0.3381 | 0.1782 | 0.2128 | 0.4081 | 0.1888 |
| model_agreement | <= 15 % | 2.941 | 4.699 | 1.919 | 3.139 | 1.422 | 2.645 |
| sequencer_failures | <= 0 | - | - | - | 0 | - | - |
| sequencer_reset | <= 0 | - | - | - | 0 | - | - |
| sequencer_setup_slack | >= 0 ns | - | - | - | 4.05 | - | - |
| sequencer_hold_slack | >= 0 ns | - | - | - | 0.1597 | - | - |
| sequencer_route_violations | <= 0 | - | - | - | 0 | - | - |
| pd_current | <= 2 uA | - | - | 1.717 | - | - | 1.715 |
| noise | <= 15 nV/rtHz | 12.73 | 12.45 | 13.35 | 12.72 | 12.44 | 13.34 |
| lower_cutoff_fast | 300000 to 1e+06 Hz | 5.607e+05 | 4.491e+05 | 6.449e+05 | 5.215e+05 | 4.177e+05 | 6.005e+05 |
| mode_step | -3 to 3 mV | 0.6886 | 0.5091 | 1.029 | 0.6507 | 0.5 | 0.8771 |
| mode_step_samples | -3 to 3 mV | -1.68 | - | - | 2.326 | - | - |
| cancel_positive | -10 to 10 mV | 1.203 | 1.032 | 1.909 | 1.165 | 1.023 | 1.754 |
| cancel_negative | -10 to 10 mV | -1.201 | -1.031 | -1.908 | -1.165 | -1.023 | -1.754 |
| cancel_positive_samples | -25 to 25 mV | 3.81 | - | - | 4.361 | - | - |
| cancel_negative_samples | -25 to 25 mV | -5.888 | - | - | -6.332 | - | - |
| zero_db_recovery | -25 to 25 mV | -2.769 | 20.15 | -19.75 | -3.514 | 19.08 | -20.45 |
| cancel_range | >= 30 mV | 54.69 | 41.1 | 65.78 | 54.69 | 41.1 | 66.47 |
| wakeup_analog | <= 10 mV | 0.04907 | 1.416 | 0.1789 | 0.07549 | 1.856 | 0.2024 |
| vg_stability | >= 55 deg | 64.67 | 68.91 | 61.28 | 63.93 | 68.21 | 60.59 |
| cm_step_overshoot | <= 23.3 % | 8.15 | 7.62 | 9.265 | 10.82 | 9.795 | 12.8 |
| cancel_step_overshoot | <= 23.3 % | 0.3093 | 0.3167 | 0.4983 | 0.3073 | 0.3148 | 0.4934 |
| psrr_offset | >= 40 dB | 84.87 | 82.95 | 85.64 | 64.17 | 63.71 | 64.87 |

<!-- end of results table -->

Rows not in the table, and what was not run:

- The wakeup row gives a figure only at tt, because the sequencer-included transient stops in ngspice at the other corners (`signoff/pending`, and "Transient stops of the sequencer-included wake-up", which counts the stops of each remedy over ten clock phases a corner). At tt the wake-up error is 0.058 mV on the schematic and 0.57 mV on the extracted core, 1.71 and 1.78 us after pd falls, from the same two runs. Both runs stopped at ff_hot at 3.48 us, and at ss_cold at 2.10 us on the schematic and 0.199 us on the extracted core. So the sign-off of the stage ends OPEN, and no release can be cut while this row has no figure.
- The rows stability, cm_stability and canceller_stability come from the loop bench, which opens loops inside the core and so simulates the schematic core in both columns. The extracted core's own loop margin is the row vg_stability.
- The sequencer's and the flow's rows do not depend on the analog netlists, so they appear in the extracted column alone, from the sign-off run.
- The core alone (`signoff/eggdoc_core.toml`, row core_cutoff, at least 12 MHz) reaches 35.1, 35.9 and 32.6 MHz at tt, ss_cold and ff_hot on its extraction, from the same CI run.
- `make crossings` and `make stops` were not rerun after the model, the new rows and the split of the offset bench. Their documents give the runs of 2026-12-23.
- The datasheet (`doc/datasheet.rst`) holds the same table, reduced to the worst corner, next to the model's own figures. Its curves come from the same sign-off run.

CI (`.ci/run` with an empty HOME on a clean clone of 7c6bd51, 2026-12-24) took 32 min 37 s on 8 cores, over the 30-minute aim. It built the layout and ran both configurations. The stage ended SIGNOFF OPEN with 32 of 33 spec items met, the open one being the wakeup row above, which is on the pending list, and all four planted faults were caught. The core ended SIGNOFF PASS. The longest single simulation was the sequencer-included wake-up at tt on the extracted core, 28 min on one thread, and the next was the tone at tt, 18.5 min. The same wake-up took 23 and 25 min in the two CI runs before it (clean clones of e5d6bf0 and 8549e2f, 26 min 22 s and 29 min 15 s in all), with the same deck, so the wall time follows that one run and varies by about 6 minutes from run to run on this machine.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, with ngspice 45 (OSDI), Yosys with read_slang, Magic, Icarus Verilog, OpenROAD-flow-scripts under `/opt/orfs` with OpenROAD and KLayout, a Python with the klayout module (`$PYTHON_EXE`), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff/eggdoc.toml` includes the locked limits of the specification (`signoff/eggdoc.limits.toml`, a copy that is never edited), lists the leaf cells, eggdoc_core with its layout, and names every bench. `signoff/eggdoc_core.toml` signs off the drawn core alone. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also names every part not built yet.

On a fresh machine two commands do all the set-up:

```
make wakeup    # builds the sequencer netlist and runs the wake-up of the whole stage at tt
make test      # unit tests, make layout, signoff run on every configuration in signoff/, then prints signoff/pending
```

`make test` is the test command that CI (`.ci/run`) calls. Its time is given under Results. `make results-schematic` reruns every bench on the schematic, `make results` then writes the tables of this README and of the datasheet from that run and a sign-off run, and `make plots` draws the datasheet's curves from the same sign-off run (in a separate virtual environment with matplotlib). `make model-records` runs the model's long records, and `make flow` the sequencer through the stock OpenROAD flow.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| ac | eggdoc_analog, canceller slow | gain_error_db, upper_cutoff_hz, lower_cutoff_hz |
| ac_fast | eggdoc_analog at 18 dB, canceller fast, cutoff against the slow passband at 1 MHz | passband_db, fast_peaking_db, lower_cutoff_fast_hz |
| loop | probed copies of the levels, schematic core with its estimated wire loads | phase_margin_deg, cm_phase_margin_deg, canceller_phase_margin_deg |
| loop_vg | eggdoc_analog opened between the gain bank and the core's inputs (`benches/vg_probed_analog.spice`), canceller held | vg_phase_margin_deg |
| cm_step | eggdoc_analog, vcm steps 10 mV | cm_step_mv, cm_overshoot_pct |
| cancel_step | eggdoc_analog at 18 dB, canceller fast, input offset steps 5 mV | cancel_jump_mv, cancel_residual_mv, cancel_overshoot_pct |
| psrr_offset | eggdoc_analog at 18 dB, 7 mV in series with the core's vgp input (the same copy as loop_vg) | offset_out_mv, psrr_offset_db |
| core_ac | eggdoc_core alone at 18 dB, ideal feedback resistors and bias currents | core_cutoff_hz |
| startup | eggdoc_analog | startup_us |
| offset | eggdoc_analog at 18 dB, operating point with the canceller slow | vos_mv |
| offset_sweep | eggdoc_analog at 18 dB, slow canceller, input offset swept from 0 to ±22 mV along one path; then a transient that settles fast mode at +20 mV and drops cancel_fast through rsil | residual_pos_mv, residual_neg_mv, mode_step_mv (slow settled against the transient's fast value), mode_kick_mv (1.4 us after the switch, against the slow settled value) |
| range | eggdoc_analog at 18 dB, input offset swept from 0 to ±100 mV | cancel_range_mv |
| psrr | eggdoc_analog at 18 dB | psrr_db |
| wakeup | command (`benches/wakeup.py`): the settled output from a DC sweep of eggdoc_analog with the offset swept in from zero, then eggdoc_mixed (sequencer as logic) from a supply ramp, in a second ngspice process | settled_mv, wakeup_error_mv, wakeup_us, cancel_en_us, cancel_fast_us, power_mw, canceller bias fractions |
| wakeup_analog | command (`benches/wakeup.py wakeup_analog`): the same settled output, then eggdoc_analog with cancel_en and cancel_fast through rsil at 1.10 and 4.60 us after pd | settled_mv, wakeup_error_mv, wakeup_us |
| tone | eggdoc_mixed (sequencer as logic) at 18 dB | gain_db, hd3_dbc |
| noise | eggdoc_analog at 18 dB | input_noise_nv |
| powerdown | eggdoc, pd high, clock running | pd_current_ua, pd_avdd_ua, pd_dvdd_ua, pd_input_ua |
| recovery | eggdoc_analog at 0 dB, outputs starting at avdd | output_cm_mv |
| model | command (`benches/model.py`): the model's parameters from an ac run, a transient and DC sweeps of eggdoc_analog, the model's own response and its wake-up with the sequencer's RTL in Icarus, and the transistors' wake-ups at the RTL's times, at 18 dB with +20 mV and at 12 dB with -20 mV | wakeup_error_pct (from pd), wakeup_en_error_pct (from cancel_en), unfitted_error_pct (12 dB, from cancel_en), the model's parameters and outputs |
| sequencer | command, no corners: self-checking testbench around the sequencer's RTL and the model, and a reset test, in Icarus (`benches/sequencer.py`) | failures, unknown_outputs |
| flow | command, no corners: the sequencer through the stock OpenROAD flow, timed at the slow and fast corners with a 5% derate (`flow/run.sh`) | setup_slack_ns, hold_slack_ns, route_violations, sequencer_area_um2 |

Every deck reads `{vdd}`, drives its inputs through 50 Ω rsil and loads the outputs with 4 kΩ rppd between them and 0.5 pF cap_cmim on each. pd and clk of the whole stage are driven through 50 Ω rsil with 1 ns edges and 100 fF of pin and wiring capacitance.

The project adds its own rows to the specification's: lower_cutoff_fast (ac_fast.lower_cutoff_fast_hz from 300 kHz to 1 MHz, the fast-mode band that the wake-up needs, every corner), mode_step (offset_sweep.mode_step_mv within ±3 mV at every corner and in 50 mismatch samples at tt), mode_kick (offset_sweep.mode_kick_mv, the output 1.4 us after the switch to slow mode against the settled slow value, within the same ±3 mV at every corner and in the same 50 samples), the settled output with +20 and -20 mV input offset (within 10 mV at every corner and 25 mV in every mismatch sample at tt), zero_db_recovery (output common mode within 25 mV of vcm 3 us after the outputs start at avdd at 0 dB, every corner), cancel_range (at least 30 mV of input offset before the settled output leaves 10 mV, every corner), wakeup_analog (the wakeup row's 10 mV limit with the control pins driven at the sequencer's times and no kit cells, every corner), and four rows on the extracted core at every corner: vg_stability (at least 55 degrees at 0 and 18 dB, the locked margin of the differential loop), cm_step_overshoot and cancel_step_overshoot (at most 23.3%, the overshoot of a two-pole loop with the locked 45 degrees of margin) and psrr_offset (at least 40 dB, the locked supply rejection), and model_agreement_unfitted (model.unfitted_error_pct, the model's wake-up at 12 dB with -20 mV of input offset against the transistors', timed from cancel_en's rise, within the locked 15 %, every corner). The loop bench opens loops inside the core, which an extracted netlist cannot, so it stays on the schematic core.

## Documents

`doc/datasheet.rst` is the stage's datasheet, with its curves, its results against the model, the schematic and the extraction, and its area. `doc/design_review.rst` holds the design review and its cases. `doc/model_records.rst` holds the long records of the real-number model (`make model-records`). `doc/crossings.rst` records the stage at the corners of the range that the lock does not hold (`make crossings`), and `doc/transient_stops.rst` the counts of ngspice's stops in the sequencer-included wake-up (`make stops`). The notes in `doc/failures/` record each design failure met so far, with its cause and fix.
