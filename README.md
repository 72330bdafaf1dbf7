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

The analog stage is drawn in Magic as one macro, eggdoc_analog: the bias, the core (opamp, CMFB and canceller) and the gain bank inside one boundary, with its pins at the edge and a LEF abstract. The stage's rows are simulated on the macro's flat extraction. The sequencer is a gate netlist of kit cells, placed and routed by the stock OpenROAD flow in an area reserved beside the macro.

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
| eggdoc_opamp | `blocks/eggdoc_opamp.spice` | folded pMOS pair, cascoded first stage, Miller output stage, a replica of the output branch as the sinks' reference |
| eggdoc_cmfb | `blocks/eggdoc_cmfb.spice` | resistive detector, pMOS pair and trim mirror into the sinks' reference |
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

![eggdoc_analog outline](doc/eggdoc_analog_outline.png) ![eggdoc_core layout](doc/eggdoc_core_layout.png)

eggdoc_analog is 189.2 um by 471.0 um (89 109 um², the sign-off figure eggdoc_analog.area_um2 of the CI run named under Results). The gain bank sits at the bottom, the bias above it and the core on top, all centred on one vertical axis. avdd and vss run in 3 um Metal5 rings inside the edge, three times the 1 um that the kit's 2 mA/um for Metal5 asks for the stage's 2 mA, and feed each block's rails through via stacks on both sides. The bank's lines to the core's side pins (vgp, outp on the left, vgn, outn on the right) run in Metal5 gutters beside the bias. pd, cancel_en and cancel_fast leave on the left edge, which faces the sequencer's place (57 um by 57 um, outside the boundary, for the 3 205 um² die of the flow). The outline above is drawn by `scripts/outline_png.py` from the built GDS (`make outline`).

| Pin | Edge | Metal |
|---|---|---|
| pd, cancel_en, cancel_fast | left, facing the sequencer | Metal4 |
| outp | left | Metal4 |
| outn, vcm | right | Metal4 |
| inp, inn, avdd | bottom | Metal4 |
| vss | bottom | Metal5 |
| g0, g1 | bottom | Metal3 |

eggdoc_core is 167.4 um by 293.9 um. The CMFB is at the top, the opamp in the middle and the canceller at the bottom, each mirrored about the vertical axis, and Metal3 and Metal4 channels between them join the blocks and carry the supplies and bias lines to the edges. The input pair is a common centroid of four 60 um units a side (P N N P over N P P N) with dummies at the row ends, and the fold sinks, the first-stage loads, the injector pair and the two Coc capacitors are interdigitated or common-centroid. The bias (167.4 um by 47.9 um) has its nMOS and pMOS mirror units about their diodes' centroids and its five outputs on its top edge under the core's bias pins. The gain bank (96.4 um by 100.4 um) holds each half's 32 rppd units in one row, each feedback arm split evenly about its input unit, with a dummy at each end, and each feedback switch over its arm's end at the virtual ground.

Each cell is a Magic Tcl script in `layout/` that places the kit's device generators and draws its wiring, and `make layout` builds them into `build/layout/`, the macro from the blocks' GDS, so a change to any block's script reaches the macro's extraction. The core's picture is drawn by `scripts/layout_png.py` from the built GDS, also in `make outline`.

`signoff/eggdoc_analog.toml` signs off the macro: the kit's KLayout DRC, LVS by Magic and netgen, the capacitance extraction that every row of the stage simulates, its LEF abstract, and one row on the macro alone (analog_cutoff). `signoff/eggdoc_loops.toml` holds the rows that open a loop at the core's inputs vgp and vgn, which the macro's flat extraction does not keep: there the core is drawn and extracted and the bias and gain bank stay on the schematic with estimated wire loads (vg_stability, psrr_offset, and core_cutoff on the core alone).

The kit's KLayout deck misses shapes that two of its rules cover: its M1.e passes two Metal1 lines wider than 0.3 um that run side by side 0.20 um apart, because its separation check is shielded by the lines' own edges, and its LU.b passes an N+ diffusion of which only a part lies within 20 um of a substrate tie. `make layout-rules`, part of `make test`, runs `scripts/layout_rules.py`, which checks both rules as they read on the drawn macro and fails on any violation; on the macro as now drawn it reports none (`make layout-rules`, 2026-12-26). The nor1 strap of the gain bank's decoder keeps 0.25 um from the bank's 1.2 um avdd rail, and a substrate tie after the canceller's 20 um xncb keeps every part of that row's and the xd row's N+ diffusion within 20 um of a tie.

## Results

<!-- results table: written by scripts/results_table.py, do not edit -->

Worst value at each corner, from make results-schematic on 4f6d729 for the schematic columns, which predate the output common-mode repair and the canceller's and macro's layout, and the sign-off run of CI on a clean clone of fb6a9fa on the whole drawn macro for the extracted columns (2026-12-24). A dash means the row gave no figure there, or is not judged there.

| Row | Limit | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| function_tt | 17.5 to 18.5 dB | 17.66 | - | - | 17.66 | - | - |
| gain | -1 to 1 dB | -0.4469 | -0.4053 | -0.5048 | -0.4604 | -0.4196 | -0.5219 |
| upper_cutoff | >= 1.2e+07 Hz | 2.573e+07 | 2.026e+07 | 3.116e+07 | 2.569e+07 | 2.003e+07 | 3.121e+07 |
| lower_cutoff | <= 30000 Hz | 1.08e+04 | 7681 | 1.393e+04 | 9675 | 6885 | 1.252e+04 |
| offset_sigma | <= 8 mV | 1.874 | - | - | 2.043 | - | - |
| wakeup | <= 10 mV | 0.07287 | 0.4912 | 0.9586 | 0.1993 | 0.6612 | 0.562 |
| psrr | >= 40 dB | 63.66 | - | - | 65.03 | - | - |
| hd3 | <= -50 dBc | -77.01 | - | - | -78.88 | - | - |
| power | <= 4.6 mW | 2.242 | - | - | 2.177 | - | - |
| stability | >= 55 deg | 65.11 | 69.1 | 62.8 | 65.21 | 69.26 | 62.82 |
| cm_stability | >= 45 deg | 87.3 | 88.47 | 86.26 | 81.16 | 83.92 | 79.07 |
| canceller_stability | >= 45 deg | 75.22 | 77.1 | 73.39 | 75.21 | 77.09 | 73.37 |
| startup | <= 2 us | 0.1982 | 0.347 | 0.1781 | 0.7387 | 1.086 | 0.5334 |
| model_agreement | <= 15 % | 2.72 | 2.908 | 4.068 | 1.899 | 1.51 | 3.199 |
| sequencer_failures | <= 0 | - | - | - | 0 | - | - |
| sequencer_reset | <= 0 | - | - | - | 0 | - | - |
| sequencer_setup_slack | >= 0 ns | - | - | - | 4.05 | - | - |
| sequencer_hold_slack | >= 0 ns | - | - | - | 0.1597 | - | - |
| sequencer_route_violations | <= 0 | - | - | - | 0 | - | - |
| pd_current | <= 2 uA | - | - | 1.561 | - | - | 1.562 |
| noise | <= 15 nV/rtHz | 12.75 | 12.47 | 13.37 | 12.76 | 12.49 | 13.38 |
| model_agreement_unfitted | <= 15 % | 5.119 | 0.01677 | 8.269 | 3.016 | 7.215 | 10.37 |
| lower_cutoff_fast | 300000 to 1e+06 Hz | 5.487e+05 | 4.389e+05 | 6.305e+05 | 4.935e+05 | 3.948e+05 | 5.691e+05 |
| mode_step | -3 to 3 mV | 0.6883 | 0.5059 | 1.093 | 0.6537 | 0.4922 | 0.9963 |
| mode_step_samples | -3 to 3 mV | -1.671 | - | - | 2.977 | - | - |
| mode_kick | -3 to 3 mV | -0.07367 | 0.4906 | -0.9588 | 0.2005 | 0.6713 | -0.5602 |
| mode_kick_samples | -3 to 3 mV | 1.294 | - | - | 1.83 | - | - |
| cancel_positive | -10 to 10 mV | 1.204 | 1.033 | 1.928 | 1.171 | 1.025 | 1.784 |
| cancel_negative | -10 to 10 mV | -1.204 | -1.032 | -1.927 | -1.171 | -1.025 | -1.784 |
| cancel_positive_samples | -25 to 25 mV | 3.815 | - | - | 6.182 | - | - |
| cancel_negative_samples | -25 to 25 mV | -5.895 | - | - | -6.095 | - | - |
| output_common_mode | -5 to 5 mV | - | - | - | -0.9236 | 2.166 | -3.529 |
| zero_db_recovery | -25 to 25 mV | -4.177 | 18.87 | -21.76 | 0.135 | -0.05539 | 0.1433 |
| cancel_range | >= 30 mV | 54.21 | 40.75 | 65.18 | 53.65 | 40.37 | 65.21 |
| wakeup_analog | <= 10 mV | 0.07342 | 0.49 | 0.9586 | 0.2007 | 0.6617 | 0.5602 |
| cm_step_overshoot | <= 23.3 % | 8.121 | 7.562 | 9.241 | 14.71 | 13.34 | 16.93 |
| cancel_step_overshoot | <= 23.3 % | 0.3113 | 0.3187 | 0.4746 | 0.3222 | 0.3282 | 0.4718 |
| vg_stability | >= 55 deg | 64.99 | 69.2 | 61.7 | 64.33 | 68.64 | 60.98 |
| psrr_offset | >= 40 dB | 84.21 | 70.17 | 84.71 | 87.48 | 87.33 | 84.31 |
| core_cutoff | >= 1.2e+07 Hz | - | - | - | 3.491e+07 | 3.571e+07 | 3.248e+07 |
| analog_cutoff | >= 1.2e+07 Hz | - | - | - | 3.138e+07 | 2.427e+07 | 3.781e+07 |

<!-- end of results table -->

Rows not in the table, and what was not run:

- The tone bench's hd3 is taken at 0.574 Vpp of output (75.2 mVpp in at function_tt's 17.66 dB), 0.4 to 2.4 us after cancel_fast falls and before the slow integrator has settled, so it reads lower than settled operation at 0.6 Vpp.
- The wakeup and tone rows run the sequencer's logic view. Their wake-up figures at ten clock phases a corner, and the counts of ngspice's stops with the kit cells as transistors, are in "Transient stops of the sequencer-included wake-up" (`make stops`, 2026-12-24).
- The rows stability, cm_stability and canceller_stability come from the loop bench, which opens loops inside the core and so simulates the schematic core in both columns. The extracted core's own loop margin is the row vg_stability.
- The sequencer's and the flow's rows do not depend on the analog netlists, so they appear in the extracted column alone, from the sign-off run.
- The rows vg_stability, psrr_offset and core_cutoff come from `signoff/eggdoc_loops.toml` (the extracted core, with the bias and the gain bank on the schematic), and analog_cutoff from `signoff/eggdoc_analog.toml`, in the same CI run.
- `make crossings` was not rerun as a whole after the bias resistor, the logic view and the new rows. Its document gives the runs of 2026-12-23 and 2026-12-24, and the sequence bench with trtol=1 at the five crossed corners (2026-12-24).
- The datasheet (`doc/datasheet.rst`) holds the same table, reduced to the worst corner, next to the model's own figures. Its curves come from the same sign-off run.

CI (`.ci/run` with an empty HOME on a clean clone of 5dd3880, 2026-12-26) took 35 min 42 s on 8 cores, over the 30 minutes that the project allows, and `signoff/pending` lists that as ci_time. It built the layout, checked M1.e and LU.b on the macro and ran the three configurations side by side, and all three ended SIGNOFF PASS: the stage with 35 of 35 spec items and its three planted faults caught, the macro with drc, lvs, pex, lef, its row and its layout fault, and the loops with their three rows and their fault. The stage's spec check took 29 min 59 s before the faults' 5 min 16 s, and its 194 run folders took 227 core-minutes by their files' times. The longest single run was the model bench at ss_cold, 9 min 6 s on one thread, then the tone bench at tt, 8 min 24 s, and the powerdown bench at ff_hot, 7 min 55 s. On a clean clone of 0f4f05d (2026-12-26), with the range bench still at itl2=500, CI took 35 min 41 s, and the range bench at tt was the longest run at 10 min 2 s, in a transient operating point (failure note "A swept offset point taken from a transient operating point"). On a clean clone of 16fd2da (2026-12-25) CI took 30 min 14 s, with the model bench at ss_cold the longest run at 9 min 36 s. The CI on a clean clone of fb6a9fa (2026-12-24) took 36 min 45 s, with the model bench at ss_cold at 12 min 4 s. A run on a clean clone of ac19ea8, with the offset sweeps' and wake-up references' itl2 still at 500 and other simulations sharing the machine, took 56 min 15 s, with single offset_sweep samples of up to 15 minutes (failure note "A swept offset point taken from a transient operating point").

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, with ngspice 45 (OSDI), Yosys with read_slang, Magic, Icarus Verilog, OpenROAD-flow-scripts under `/opt/orfs` with OpenROAD and KLayout, a Python with the klayout module (`$PYTHON_EXE`), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff/eggdoc.toml` includes the locked limits of the specification (`signoff/eggdoc.limits.toml`, a copy that is never edited), lists the leaf cell, eggdoc_analog with its layout, and names every bench. `signoff/eggdoc_analog.toml` signs off the drawn macro and `signoff/eggdoc_loops.toml` the rows that open loops inside it (see Layout). Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also names every part not built yet.

On a fresh machine two commands do all the set-up:

```
make wakeup    # builds the sequencer netlist and runs the wake-up of the whole stage at tt
make test      # unit tests, make layout, M1.e and LU.b on the macro, signoff run on every configuration in signoff/, then prints signoff/pending
```

`make test` is the test command that CI (`.ci/run`) calls. Its time is given under Results. `make results-schematic` reruns every bench on the schematic, `make results` then writes the tables of this README and of the datasheet from that run and a sign-off run, and `make plots` draws the datasheet's curves from the same sign-off run (in a separate virtual environment with matplotlib). `make model-records` runs the model's long records, and `make flow` the sequencer through the stock OpenROAD flow.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| ac | eggdoc_analog, canceller slow | gain_error_db, upper_cutoff_hz, lower_cutoff_hz |
| ac_fast | eggdoc_analog at 18 dB, canceller fast, cutoff against the slow passband at 1 MHz | passband_db, fast_peaking_db, lower_cutoff_fast_hz |
| loop | probed copies of the levels, schematic bias, core and gain bank with estimated wire loads | phase_margin_deg, cm_phase_margin_deg, canceller_phase_margin_deg |
| loop_vg | `signoff/eggdoc_loops.toml`: the extracted core opened between the schematic gain bank and the core's inputs (`benches/vg_probed_analog.spice`), canceller held | vg_phase_margin_deg |
| cm_step | eggdoc_analog, vcm steps 10 mV | cm_step_mv, cm_overshoot_pct |
| cancel_step | eggdoc_analog at 18 dB, canceller fast, input offset steps 5 mV | cancel_jump_mv, cancel_residual_mv, cancel_overshoot_pct |
| psrr_offset | `signoff/eggdoc_loops.toml`: the same copy as loop_vg at 18 dB, 7 mV in series with the core's vgp input | offset_out_mv, psrr_offset_db |
| core_ac | `signoff/eggdoc_loops.toml`: eggdoc_core alone at 18 dB, ideal feedback resistors and bias currents | core_cutoff_hz |
| startup | eggdoc_analog, supply ramp then a pd pulse; the gate-source voltage of each of the five bias lines, settled within 1 mV, which holds its mirror's current within 5% since gm/Id cannot exceed q/kT | startup_us |
| offset | eggdoc_analog at 18 dB, operating point with the canceller slow | vos_mv |
| offset_sweep | eggdoc_analog at 18 dB, slow canceller, input offset swept from 0 to ±22 mV along one path; then a transient that settles fast mode at +20 mV and drops cancel_fast through rsil | residual_pos_mv, residual_neg_mv, mode_step_mv (slow settled against the transient's fast value), mode_kick_mv (1.4 us after the switch, against the slow settled value) |
| range | eggdoc_analog at 18 dB, input offset swept from 0 to ±100 mV | cancel_range_mv |
| psrr | eggdoc_analog at 18 dB | psrr_db |
| wakeup | command (`benches/wakeup.py`): the settled output from a DC sweep of eggdoc_analog with the offset swept in from zero, then eggdoc_mixed (sequencer as logic) from a supply ramp, in a second ngspice process | settled_mv, wakeup_error_mv, wakeup_us, cancel_en_us, cancel_fast_us, power_mw, reference_gate_mv and injector_gate_mv (the canceller's bias lines 20 ns before cancel_en rises, against their settled gate-source voltages) |
| wakeup_analog | command (`benches/wakeup.py wakeup_analog`): the same settled output, then eggdoc_analog with cancel_en and cancel_fast through rsil at 1.10 and 4.60 us after pd | settled_mv, wakeup_error_mv, wakeup_us |
| tone | eggdoc_mixed (sequencer as logic) at 18 dB | gain_db, hd3_dbc |
| noise | eggdoc_analog at 18 dB | input_noise_nv |
| powerdown | eggdoc, pd high, clock running | pd_current_ua, pd_avdd_ua, pd_dvdd_ua, pd_input_ua |
| output_cm | eggdoc_analog: operating points at 18 and 0 dB, then a transient at 0 dB with the outputs starting at avdd | settled_mv (against vcm, at each gain), recovery_mv (3 us after the start, against the settled 0 dB value) |
| model | command (`benches/model.py`): the model's parameters from an ac run, a transient and DC sweeps of eggdoc_analog, the model's own response and its wake-up with the sequencer's RTL in Icarus, and the transistors' wake-ups at the RTL's times, at 18 dB with +20 mV and at 12 dB with -20 mV | wakeup_error_pct (from pd), wakeup_en_error_pct (from cancel_en), unfitted_error_pct (12 dB, from cancel_en), the model's parameters and outputs |
| sequencer | command, no corners: self-checking testbench around the sequencer's RTL and the model, and a reset test, in Icarus (`benches/sequencer.py`) | failures, unknown_outputs |
| flow | command, no corners: the sequencer through the stock OpenROAD flow, timed at the slow and fast corners with a 5% derate (`flow/run.sh`) | setup_slack_ns, hold_slack_ns, route_violations, sequencer_area_um2 |

Every deck reads `{vdd}`, drives its inputs through 50 Ω rsil and loads the outputs with 4 kΩ rppd between them and 0.5 pF cap_cmim on each. pd and clk of the whole stage are driven through 50 Ω rsil with 1 ns edges and 100 fF of pin and wiring capacitance.

The project adds its own rows to the specification's: lower_cutoff_fast (ac_fast.lower_cutoff_fast_hz from 300 kHz to 1 MHz, the fast-mode band that the wake-up needs, every corner), mode_step (offset_sweep.mode_step_mv within ±3 mV at every corner and in 50 mismatch samples at tt), mode_kick (offset_sweep.mode_kick_mv, the output 1.4 us after the switch to slow mode against the settled slow value, within the same ±3 mV at every corner and in the same 50 samples), the settled output with +20 and -20 mV input offset (within 10 mV at every corner and 25 mV in every mismatch sample at tt), output_common_mode (the settled output common mode within 5 mV of vcm at 0 and 18 dB, every corner), zero_db_recovery (the output common mode 3 us after the outputs start at avdd at 0 dB, within 25 mV of its settled value, every corner), cancel_range (at least 30 mV of input offset before the settled output leaves 10 mV, every corner), wakeup_analog (the wakeup row's 10 mV limit with the control pins driven at the sequencer's times and no kit cells, every corner), cm_step_overshoot and cancel_step_overshoot on the extraction at every corner (at most 23.3%, the overshoot of a two-pole loop with the locked 45 degrees of margin), vg_stability and psrr_offset on the extracted core in `signoff/eggdoc_loops.toml` at every corner (at least 55 degrees at 0 and 18 dB, the locked margin of the differential loop, and at least 40 dB, the locked supply rejection), analog_cutoff on the macro alone in `signoff/eggdoc_analog.toml` (at least 12 MHz at 18 dB, every corner), and model_agreement_unfitted (model.unfitted_error_pct, the model's wake-up at 12 dB with -20 mV of input offset against the transistors', timed from cancel_en's rise, within the locked 15 %, every corner). The loop bench opens loops inside the core, which an extracted netlist cannot, so it stays on the schematic core.

## Documents

`doc/datasheet.rst` is the stage's datasheet, with its curves, its results against the model, the schematic and the extraction, and its area. `doc/design_review.rst` holds the design review and its cases. `doc/model_records.rst` holds the long records of the real-number model (`make model-records`). `doc/crossings.rst` records the stage at the corners of the range that the lock does not hold (`make crossings`), and `doc/transient_stops.rst` the counts of ngspice's stops in the sequencer-included wake-up (`make stops`). The notes in `doc/failures/` record each design failure met so far, with its cause and fix.
