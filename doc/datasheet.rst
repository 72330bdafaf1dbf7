eggdoc baseband programmable-gain stage
=======================================

eggdoc is a hard-macro programmable-gain stage for the I or Q path of a zero-IF 802.11a/g receiver on IHP SG13G2. It amplifies a differential baseband signal by 0, 6, 12 or 18 dB with an upper cutoff of at least 12 MHz, and it removes the dc offset of the path with a canceller inside its opamp. After power-down is released, a small sequencer wakes the canceller in a fast mode and then drops it to its slow mode, so the output offset is cancelled 6 us later, inside the 8 us short preamble.

The stage is an inverting resistive amplifier around a fully differential two-stage Miller opamp with a pMOS input pair. The canceller is a subthreshold Gm-C integrator that senses the output and injects a correction current into the folding nodes of the opamp's first stage. Because that node lies inside the feedback loop, the integrator's noise and offset are divided by the transconductance of the input pair. The gain bank's shunt arms hold the feedback factor at 1/9 at every code, so the loop bandwidth and the canceller's cutoff do not change with gain.

Block diagram
-------------

::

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - Differential input, common mode 0.35 V
   * - outp, outn
     - out
     - Differential output, common mode 0.35 V, 0.6 Vpp differential full scale, for a load of 4 kOhm differential and 0.5 pF on each side
   * - vcm
     - in
     - Common-mode reference, 0.35 V, gate load only
   * - g1, g0
     - in
     - Static gain code
   * - pd
     - in
     - Power-down, active high, asynchronous
   * - clk
     - in
     - 20 MHz sequencer clock
   * - avdd, dvdd, vss
     - supply
     - Analog and sequencer supplies, 1.08 to 1.32 V, shared ground

.. list-table::
   :header-rows: 1

   * - g1
     - g0
     - Gain
   * - 0
     - 0
     - 0 dB
   * - 0
     - 1
     - 6 dB
   * - 1
     - 0
     - 12 dB
   * - 1
     - 1
     - 18 dB

Operation
---------

The times and figures of this section come from the runs named under Results, and the sequencer's cycle counts from its RTL.

**Power-up.** pd must be held high while avdd and dvdd ramp, and may fall only once both are in range. In power-down the whole stage draws less than 2 uA (1.7 uA at ff_hot), the sequencer's clock is gated off, and the canceller's capacitor Coc is held at its neutral point.

**Wake-up.** When pd falls, the bias starts within 0.5 us and the opamp and canceller bias settle at the fast current, with Coc still held. A two-flop synchroniser releases the sequencer's counter, and cancel_en rises after the synchroniser's two cycles and T_EN = 20 more, 1.05 to 1.10 us after pd falls at 20 MHz depending on the clock phase. The canceller then integrates in fast mode, with a lower cutoff between 300 kHz and 1 MHz, and the output offset falls from the gain times the input offset to a few millivolts. cancel_fast falls after T_SLOW = 90 cycles, 4.55 to 4.60 us after pd falls, which drops the canceller to its slow mode with a lower cutoff of 7 to 14 kHz and a step of at most 3 mV at the output. The sequencer then stops its own clock. With 20 mV of input offset at 18 dB, the output is within 10 mV of its settled value 1.57 to 2.33 us after pd falls, the longest at ss_cold (transistor wake-ups of the model bench, pd released 0.6 us after the supply ramp, cancel_en 1.075 us after pd).

**Gain codes.** g1 and g0 are static, and no bench changes them while the stage runs. A change of code moves the output offset by the change of gain times the input offset. The slow canceller removes that over tens of microseconds, the longest at ss_cold, and a new wake-up (pd raised and released) removes it in 6 us.

**Power-up without pd.** The sequencer has no reset but pd, so a supply ramp with pd low leaves its flip-flops in any state. Its counter saturates from any state and its clock runs until cancel_en is high and cancel_fast is low, so the stage ends up cancelling in slow mode, but the 6 us wake-up holds only after a release of pd.

Wake-up
-------

.. image:: wakeup.png

The figure shows the output offset error of the stage on the extraction of the whole drawn macro at the three corners, with cancel_en and cancel_fast driven at the times that the sequencer's RTL gives, and the real-number model's wake-up with the same RTL dashed. The error is taken against the stage's settled output from a DC sweep of the same corner, and the gray band is the 10 mV of the wake-up row. The traces come from the model bench in the sign-off run of CI on a clean clone of fb6a9fa (2026-12-24).

The wake-up row itself runs the whole stage with the sequencer's gate netlist in Icarus through XSPICE d_cosim, with the kit's output-stage transistors on cancel_en and cancel_fast and the kit cells' pin loads on pd and clk. The cells' own delays, about 0.1 ns against the 50 ns clock, are not modelled there. The clock rises 5 ns before pd falls, the latest sequence short of a race between the edge and pd. Over ten clock phases the error at 6 us moves by less than 0.03 mV ("Transient stops of the sequencer-included wake-up"). The kit cells' transistor netlists stay in the power-down bench and in the crossings' sequence bench.

Frequency response and offset
-----------------------------

.. image:: gain_vs_frequency.png

Gain at each code with the canceller in slow mode, whole drawn macro at tt, from the model bench's ac run in the same sign-off run. The dashed lines are the model's response with the parameters that the bench extracted from these curves.

.. image:: offset_histogram.png

Output offset with the canceller settled at 18 dB over the 50 mismatch samples of row offset_sigma at tt on the whole drawn macro, from the same sign-off run.

Results
-------

Each row of the specification and of the project, with its worst value over the corners. The model column gives the real-number model's own figure where it has one. The schematic column comes from simulation of every bench on the schematic, and the extracted column from the sign-off run on the flat extraction of the whole drawn macro, with the sequencer as its gate netlist. vg_stability, psrr_offset and core_cutoff run on the extracted core with the bias and the gain bank on the schematic. The tone bench's hd3 is taken at 0.574 Vpp of output (75.2 mVpp in at function_tt's 17.66 dB), 0.4 to 2.4 us after cancel_fast falls and before the slow integrator has settled, so it reads lower than settled operation at 0.6 Vpp.

.. results table: written by scripts/results_table.py, do not edit

Worst value over the corners tt, ss_cold and ff_hot, from make results-schematic on 4f6d729 for the schematic columns, which predate the output common-mode repair and the canceller's and macro's layout, and the sign-off run of CI on a clean clone of fb6a9fa on the whole drawn macro for the extracted columns (2026-12-24), and for the model the model bench in the same sign-off run. A dash means that the
source gives no figure for the row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Model
     - Schematic
     - Extracted
   * - function_tt
     - 17.5 to 18.5 dB
     - -
     - 17.66 (tt)
     - 17.66 (tt)
   * - gain
     - -1 to 1 dB
     - -0.5264 (ff_hot)
     - -0.5048 (ff_hot)
     - -0.5219 (ff_hot)
   * - upper_cutoff
     - >= 1.2e+07 Hz
     - 1.99e+07 (ss_cold)
     - 2.026e+07 (ss_cold)
     - 2.003e+07 (ss_cold)
   * - lower_cutoff
     - <= 30000 Hz
     - 1.276e+04 (ff_hot)
     - 1.393e+04 (ff_hot)
     - 1.252e+04 (ff_hot)
   * - offset_sigma
     - <= 8 mV
     - -
     - 1.874 (tt)
     - 2.043 (tt)
   * - wakeup
     - <= 10 mV
     - -
     - 0.9586 (ff_hot)
     - 0.6612 (ss_cold)
   * - psrr
     - >= 40 dB
     - -
     - 63.66 (tt)
     - 65.03 (tt)
   * - hd3
     - <= -50 dBc
     - -
     - -77.01 (tt)
     - -78.88 (tt)
   * - power
     - <= 4.6 mW
     - -
     - 2.242 (tt)
     - 2.177 (tt)
   * - stability
     - >= 55 deg
     - -
     - 62.8 (ff_hot)
     - 62.82 (ff_hot)
   * - cm_stability
     - >= 45 deg
     - -
     - 86.26 (ff_hot)
     - 79.07 (ff_hot)
   * - canceller_stability
     - >= 45 deg
     - -
     - 73.39 (ff_hot)
     - 73.37 (ff_hot)
   * - startup
     - <= 2 us
     - -
     - 0.347 (ss_cold)
     - 1.086 (ss_cold)
   * - model_agreement
     - <= 15 %
     - -
     - 4.068 (ff_hot)
     - 3.199 (ff_hot)
   * - sequencer_failures
     - <= 0
     - -
     - -
     - 0 (tt)
   * - sequencer_reset
     - <= 0
     - -
     - -
     - 0 (tt)
   * - sequencer_setup_slack
     - >= 0 ns
     - -
     - -
     - 4.05 (tt)
   * - sequencer_hold_slack
     - >= 0 ns
     - -
     - -
     - 0.1597 (tt)
   * - sequencer_route_violations
     - <= 0
     - -
     - -
     - 0 (tt)
   * - pd_current
     - <= 2 uA
     - -
     - 1.561 (ff_hot)
     - 1.562 (ff_hot)
   * - noise
     - <= 15 nV/rtHz
     - -
     - 13.37 (ff_hot)
     - 13.38 (ff_hot)
   * - model_agreement_unfitted
     - <= 15 %
     - -
     - 8.269 (ff_hot)
     - 10.37 (ff_hot)
   * - lower_cutoff_fast
     - 300000 to 1e+06 Hz
     - 3.894e+05 (ss_cold)
     - 4.389e+05 (ss_cold)
     - 3.948e+05 (ss_cold)
   * - mode_step
     - -3 to 3 mV
     - 0.9966 (ff_hot)
     - 1.093 (ff_hot)
     - 0.9963 (ff_hot)
   * - mode_step_samples
     - -3 to 3 mV
     - -
     - -1.671 (tt)
     - 2.977 (tt)
   * - mode_kick
     - -3 to 3 mV
     - -
     - -0.9588 (ff_hot)
     - 0.6713 (ss_cold)
   * - mode_kick_samples
     - -3 to 3 mV
     - -
     - 1.294 (tt)
     - 1.83 (tt)
   * - cancel_positive
     - -10 to 10 mV
     - 1.784 (ff_hot)
     - 1.928 (ff_hot)
     - 1.784 (ff_hot)
   * - cancel_negative
     - -10 to 10 mV
     - -1.784 (ff_hot)
     - -1.927 (ff_hot)
     - -1.784 (ff_hot)
   * - cancel_positive_samples
     - -25 to 25 mV
     - -
     - 3.815 (tt)
     - 6.182 (tt)
   * - cancel_negative_samples
     - -25 to 25 mV
     - -
     - -5.895 (tt)
     - -6.095 (tt)
   * - output_common_mode
     - -5 to 5 mV
     - -
     - -
     - -3.529 (ff_hot)
   * - zero_db_recovery
     - -25 to 25 mV
     - -
     - -21.76 (ff_hot)
     - 0.1433 (ff_hot)
   * - cancel_range
     - >= 30 mV
     - 40.35 (ss_cold)
     - 40.75 (ss_cold)
     - 40.37 (ss_cold)
   * - wakeup_analog
     - <= 10 mV
     - 0.6641 (ss_cold)
     - 0.9586 (ff_hot)
     - 0.6617 (ss_cold)
   * - cm_step_overshoot
     - <= 23.3 %
     - -
     - 9.241 (ff_hot)
     - 16.93 (ff_hot)
   * - cancel_step_overshoot
     - <= 23.3 %
     - -
     - 0.4746 (ff_hot)
     - 0.4718 (ff_hot)
   * - vg_stability
     - >= 55 deg
     - -
     - 61.7 (ff_hot)
     - 60.98 (ff_hot)
   * - psrr_offset
     - >= 40 dB
     - -
     - 70.17 (ss_cold)
     - 84.31 (ff_hot)
   * - core_cutoff
     - >= 1.2e+07 Hz
     - -
     - -
     - 3.248e+07 (ff_hot)
   * - analog_cutoff
     - >= 1.2e+07 Hz
     - -
     - -
     - 2.427e+07 (ss_cold)

.. end of results table

Real-number model
-----------------

``rtl/eggdoc_model.sv`` models eggdoc_analog with the same ports, its analog pins real-valued. Its equations are:

- The stage's output is the gain of the code times the input, less the correction times the noise gain of 9, through a pole pair of the code (natural frequency and quality factor, or one real pole where one fits).
- The canceller's integrator senses the output through a tanh, so that beyond its input range the rate is limited as the pair's tail current limits Coc's slew, and through the pole of its diode node. It senses the output as soon as the bias is up, while Coc, whose state is the opamp-input-referred correction, is held at zero until cancel_en rises. The integrator's unity-gain frequency and that pole are set in each mode, and the correction stops at the injector's current limit.
- Coc leaks, so the settled output in each mode is a fixed fraction of the output that the canceller removes, with the sign of the input offset.
- The release of the hold steps the output by a common step and a fraction of the held output. The fall of cancel_fast steps it by a kick, which the slow loop then removes.
- The bias is ready a fixed delay after pd falls.

The model bench (``benches/model.py``, a command bench of ``signoff/eggdoc.toml``) extracts these parameters from the transistors at the corner of its run. One ac run of eggdoc_analog gives the gain and upper response of each code and the lower cutoff in each mode. One 14.8 us transient gives the bias delay, the slew, the settled output in fast mode, the current limit, the step at two releases of the hold (with the output held at +20 mV and at -20 mV of input offset) and the kick of cancel_fast. The kick is the step that, removed by the slow loop, gives the transistors' mean output over the 6 us after the switch. The settled output in slow mode comes from the DC sweep of the settled reference at 18 dB and +20 mV, swept in from zero input offset. The pole inside the loop makes the response peak, by about 1.7 dB near 2 MHz in fast mode and 0.3 dB in slow mode, so the bench fits each mode's loop to its -3 dB point against the passband and to its peaking.

The bench then runs the model in Icarus. Steps of 1 mV at each code with the canceller held, and at 18 dB in each mode, give the model's own gain and cutoffs through the Fourier transform of the step response, and a ramp of the input offset gives its cancel range. Its wake-up with the sequencer's RTL runs at 18 dB with +20 mV and -20 mV and at 12 dB with -20 mV, for 150 us each, so that its own settled output can be read at the end. The transistors' wake-ups run with the control pins at the RTL's times, at 18 dB with +20 mV and at 12 dB with -20 mV, each against its own settled value from a DC sweep of the settled reference. Every wake-up time is taken to 10 mV of the settled value of the same side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Wake-up
     - Timed from
     - Row
   * - wakeup_error_pct
     - 18 dB, +20 mV
     - pd falling
     - model_agreement, at most 15 %
   * - wakeup_en_error_pct
     - 18 dB, +20 mV
     - cancel_en rising
     - none, printed
   * - unfitted_error_pct
     - 12 dB, -20 mV
     - cancel_en rising
     - model_agreement_unfitted, at most 15 %

Timed from pd, both sides share the RTL's 1.075 us to cancel_en, which dilutes the error of the analog part, so the analog part is also timed from cancel_en. The slow residual, the steps at the release and the kick are fitted at 18 dB, so the wake-up at 12 dB and -20 mV and the settled outputs at -20 mV are predictions of the model. The model column of the table of results gives the model's own outputs from these runs. Its cancel_positive figure is the point that the slow residual is fitted on, so it repeats the transistors' value.

.. model table: written by scripts/results_table.py, do not edit

From the model bench in the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Gain, code 0
     - dB
     - -0.4604
     - -0.4196
     - -0.5219
   * - Gain, code 3
     - dB
     - 17.68
     - 17.7
     - 17.63
   * - Upper pole pair, code 0
     - MHz
     - 83.25
     - 76.63
     - 93.67
   * - Quality factor, code 0
     - 
     - 0.2836
     - 0.2457
     - 0.3027
   * - Upper pole pair, code 3
     - MHz
     - 36.39
     - 31.93
     - 41.02
   * - Quality factor, code 3
     - 
     - 0.6198
     - 0.5623
     - 0.6537
   * - Canceller loop, slow
     - kHz
     - 10.18
     - 7.224
     - 13.1
   * - Pole inside the loop, slow
     - kHz
     - 197.1
     - 149.1
     - 284.6
   * - Canceller loop, fast
     - kHz
     - 663.9
     - 512.7
     - 792.2
   * - Pole inside the loop, fast
     - kHz
     - 1806
     - 1633
     - 1874
   * - Integrator input range
     - mV
     - 65.12
     - 53.91
     - 83.5
   * - Injector limit, input-referred
     - mV
     - 52.15
     - 39.07
     - 64.84
   * - Settled output, fast, of the output removed
     - %
     - 0.3379
     - 0.3471
     - 0.5171
   * - Settled output, slow, of the output removed
     - %
     - 0.7648
     - 0.6736
     - 1.171
   * - Step at the release of Coc, common
     - mV
     - -0.1847
     - -0.8845
     - 0.6192
   * - Step at the release of Coc, of the held output
     - %
     - -4.184
     - 23.11
     - -5.938
   * - Step at the fall of cancel_fast
     - mV
     - 0.7666
     - 1.167
     - 0.2377
   * - Bias start-up delay
     - ns
     - 127.9
     - 212.3
     - 85.03

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Gain, code 3, model
     - dB
     - 17.68
     - 17.69
     - 17.63
   * - Gain, code 3, transistors
     - dB
     - 17.68
     - 17.7
     - 17.63
   * - Upper cutoff, code 3, model
     - MHz
     - 31.21
     - 24.05
     - 37.46
   * - Upper cutoff, code 3, transistors
     - MHz
     - 31.36
     - 24.22
     - 37.69
   * - Lower cutoff, slow, model
     - kHz
     - 9.785
     - 6.934
     - 12.76
   * - Lower cutoff, slow, transistors
     - kHz
     - 9.682
     - 6.891
     - 12.52
   * - Lower cutoff, fast, model
     - kHz
     - 488.3
     - 389.4
     - 565.9
   * - Lower cutoff, fast, transistors
     - kHz
     - 493.5
     - 394.8
     - 569.1
   * - Settled output, 18 dB, +20 mV, model
     - mV
     - 1.171
     - 1.035
     - 1.784
   * - Settled output, 18 dB, +20 mV, transistors
     - mV
     - 1.171
     - 1.034
     - 1.784
   * - Settled output, 18 dB, -20 mV, model
     - mV
     - -1.171
     - -1.032
     - -1.784
   * - Settled output, 18 dB, -20 mV, transistors
     - mV
     - -1.177
     - -1.034
     - -1.784
   * - Settled output, 12 dB, -20 mV, model
     - mV
     - -0.5849
     - -0.5154
     - -0.891
   * - Settled output, 12 dB, -20 mV, transistors
     - mV
     - -0.5767
     - -0.5013
     - -0.8787
   * - cancel_en after pd falls (RTL)
     - us
     - 1.075
     - 1.075
     - 1.075
   * - cancel_fast falls after pd (RTL)
     - us
     - 4.575
     - 4.575
     - 4.575
   * - Wake-up from pd, 18 dB, +20 mV, model
     - us
     - 1.727
     - 2.295
     - 1.521
   * - Wake-up from pd, 18 dB, +20 mV, transistors
     - us
     - 1.76
     - 2.33
     - 1.572
   * - Model against transistors, from pd
     - %
     - 1.899
     - 1.51
     - 3.199
   * - Wake-up from cancel_en, 18 dB, +20 mV, model
     - us
     - 0.6517
     - 1.22
     - 0.4464
   * - Wake-up from cancel_en, 18 dB, +20 mV, transistors
     - us
     - 0.6851
     - 1.255
     - 0.4967
   * - Model against transistors, from cancel_en
     - %
     - 4.881
     - 2.805
     - 10.13
   * - Wake-up from cancel_en, 12 dB, -20 mV, model
     - us
     - 0.3812
     - 0.6924
     - 0.2716
   * - Wake-up from cancel_en, 12 dB, -20 mV, transistors
     - us
     - 0.3931
     - 0.7463
     - 0.303
   * - Model against transistors, 12 dB, -20 mV
     - %
     - 3.016
     - 7.215
     - 10.37

.. end of model table

Longer records run on the model alone (``make model-records``), and the document Model records holds their results.

Sequencer
---------

The sequencer is synthesised by Yosys onto sg13g2_stdcell for the benches, and taken through the PDK's stock OpenROAD flow by ``flow/run.sh`` for timing and area. The routed block is timed one corner at a time with OpenROAD's own extracted parasitics, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the library with a 5 % derate. The sign-off of the stage does not time the block with the extreme parasitic corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow corner, 50 ns clock
     - |sequencer_setup_slack|
   * - Worst hold slack, fast corner
     - |sequencer_hold_slack|
   * - Violations after detailed routing
     - |sequencer_route_violations|
   * - Standard-cell area
     - |sequencer_cell_area|
   * - Die of the routed block
     - |sequencer_die_area|

The figures are those that the flow prints, from |sequencer_flow_run|. The setup slack is set by the 5 ns bound on pd's asynchronous paths into the flip-flops; paths between flip-flops have about 48 ns. The die is the footprint that the block takes as a macro.

.. flow figures: written by scripts/results_table.py, do not edit

.. |sequencer_flow_run| replace:: make results-schematic on 4f6d729 for the schematic columns, which predate the output common-mode repair and the canceller's and macro's layout, and the sign-off run of CI on a clean clone of fb6a9fa on the whole drawn macro for the extracted columns (2026-12-24)
.. |sequencer_setup_slack| replace:: 4.05 ns
.. |sequencer_hold_slack| replace:: 0.160 ns
.. |sequencer_route_violations| replace:: 0
.. |sequencer_cell_area| replace:: 1 129 um²
.. |sequencer_die_area| replace:: 3 205 um²

.. end of flow figures

Layout and area
---------------

.. image:: eggdoc_analog_outline.png

The analog stage is one drawn macro, eggdoc_analog, with the gain bank at the bottom, the bias above it and the core on top, inside avdd and vss rings of 3 um Metal5. Its pins are on Metal3 to Metal5 at the edge, and pd, cancel_en and cancel_fast leave on the side that faces the sequencer's place. Its LEF abstract gives the boundary, the pins on their metal and obstructions over the rest.

.. image:: eggdoc_core_layout.png

The core holds the opamp, the CMFB and the canceller, with the common-centroid input pair in the middle and the canceller's MOS capacitors at the bottom.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - eggdoc_analog
     - 189.2 x 471.0 um
     - 89 109 um²
   * - eggdoc_core
     - 167.4 x 293.9 um
     - 49 207 um²
   * - eggdoc_bias
     - 167.4 x 47.9 um
     - 8 024 um²
   * - eggdoc_gain_bank
     - 96.4 x 100.4 um
     - 9 679 um²
   * - eggdoc_sequencer
     - about 57 x 57 um reserved
     - |sequencer_die_area| (die of the block routed by the stock flow, |sequencer_cell_area| of cells)

The macro's area is the figure eggdoc_analog.area_um2 of its sign-off (``signoff/eggdoc_analog.toml``) in the CI run named under Results. The blocks' sizes are those of their layouts as the macro places them. The whole stage takes the macro and the sequencer's die.

Limitations
-----------

- The wake-up and tone rows run the sequencer as logic in Icarus, without the cells' delays. With the kit cells as transistors ngspice stops in most of those transients, from the kit's gate-current model.
- The loop bench opens loops inside the core, which an extracted netlist cannot, so the rows stability, cm_stability and canceller_stability come from the schematic in both columns. The extracted core's own margin is row vg_stability, which with psrr_offset runs on the drawn core with the bias and the gain bank on the schematic, because the macro's flat extraction keeps no place to open the loop at vgp and vgn.
- The noise figure is an estimate from .noise, because ngspice's devices are silent in transient.
- The sequencer's and the flow's rows do not depend on the analog netlists, and are given in the extracted column alone.
- The top level that joins the macro and the routed sequencer is not drawn, so the stage's area is the sum of the two.
- Offset and range points sometimes fall back to ngspice's transient operating point (see the pending list of the sign-off).
