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

**Power-up.** pd must be held high while avdd and dvdd ramp, and may fall only once both are in range. In power-down the whole stage draws less than 2 uA (1.7 uA at ff_hot), the sequencer's clock is gated off, and the canceller's capacitor Coc is held at its neutral point.

**Wake-up.** When pd falls, the bias starts within 0.5 us and the opamp and canceller bias settle at the fast current, with Coc still held. A two-flop synchroniser releases the sequencer's counter, and cancel_en rises after the synchroniser's two cycles and T_EN = 20 more, 1.05 to 1.10 us after pd falls at 20 MHz depending on the clock phase. The canceller then integrates in fast mode, with a lower cutoff between 300 kHz and 1 MHz, and the output offset falls from the gain times the input offset to a few millivolts. cancel_fast falls after T_SLOW = 90 cycles, 4.55 to 4.60 us after pd falls, which drops the canceller to its slow mode with a lower cutoff of 7 to 14 kHz and a step of at most 3 mV at the output. The sequencer then stops its own clock. With 20 mV of input offset at 18 dB, the output is within 10 mV of its settled value 1.6 to 2.2 us after pd falls.

**Gain codes.** g1 and g0 are static, and no bench changes them while the stage runs. A change of code moves the output offset by the change of gain times the input offset. The slow canceller removes that with its time constant of about 15 us, and a new wake-up (pd raised and released) removes it in 6 us.

**Power-up without pd.** The sequencer has no reset but pd, so a supply ramp with pd low leaves its flip-flops in any state. Its counter saturates from any state and its clock runs until cancel_en is high and cancel_fast is low, so the stage ends up cancelling in slow mode, but the 6 us wake-up holds only after a release of pd.

Wake-up
-------

.. image:: wakeup.png

The figure shows the output offset error of the stage on its extracted core at the three corners, with cancel_en and cancel_fast driven at the times that the sequencer's RTL gives, and the real-number model's wake-up with the same RTL dashed. The gray band is the 10 mV of the wake-up row. The error before pd falls is the reference instance's own settling and carries no meaning. The traces come from the model bench (`signoff sim signoff/eggdoc.toml model --corner C`, runs of 2026-12-24).

The wake-up row itself runs the whole stage with the sequencer as kit transistor netlists. It gives a figure only at tt, because ngspice stops with "timestep too small" in that transient at ss_cold and ff_hot (see Limitations). The rows wakeup_analog and model_agreement hold the canceller and the model at every corner.

Frequency response and offset
-----------------------------

.. image:: gain_vs_frequency.png

Gain at each code with the canceller in slow mode, extracted core at tt, from the model bench's ac run (2026-12-24). The dashed lines are the model's response with the parameters that the bench extracted from these curves.

.. image:: offset_histogram.png

Output offset with the canceller settled at 18 dB over the 50 mismatch samples of the offset row at tt on the extracted core, from the sign-off run of CI on a clean clone of 1673f54 (2026-12-23 to 24).

Results
-------

Each row of the specification and of the project, with its worst value over the corners. The model column gives the real-number model's own figure where it has one. The schematic column comes from simulation of every bench on the schematic core, and the extracted column from the sign-off run on the extraction of the drawn core, with the bias, the gain bank and the sequencer on their schematics.

.. results table: written by scripts/results_table.py, do not edit
.. end of results table

Real-number model
-----------------

``rtl/eggdoc_model.sv`` models eggdoc_analog with the same ports, its analog pins real-valued. Its equations are:

- The stage's output is the gain of the code times the input, less the correction times the noise gain of 9, through a pole pair of the code (natural frequency and quality factor, or one real pole where one fits).
- The canceller's state is the opamp-input-referred correction. It is held at zero until cancel_en rises and while the bias starts, and then integrates the output's distance from its settled value through a tanh, so that beyond the integrator's input range the rate is limited as the pair's tail current limits Coc's slew. Its rate in each mode gives the lower cutoff of that mode, and its magnitude stops at the injector's current limit.
- The fall of cancel_fast leaves a charge on Coc that steps the output from the fast-mode to the slow-mode residual.
- The bias is ready a fixed delay after pd falls.

The model bench (``benches/model.py``, a command bench of ``signoff/eggdoc.toml``) extracts these parameters from the transistors at the corner of its run: the gain and upper response of each code and the lower cutoff in each mode from one ac run of eggdoc_analog, and the bias delay, the cancelling slew, the residuals and the current limit from one 8 us transient. It then runs the model with the sequencer's RTL in Icarus, simulates the transistors' wake-up with the control pins at the RTL's times, and compares the two wake-up times to 10 mV. The fast loop peaks by about 1.7 dB near 2 MHz, which a one-pole loop cannot show, so the model takes its fast cutoff against that peak. The wake-up times of the model and the transistors are compared by row model_agreement in the table of results, whose limit is 15 %.

.. model table: written by scripts/results_table.py, do not edit
.. end of model table

Longer records run on the model alone (``make model-records``), and ``doc/model_records.rst`` holds their results.

Sequencer
---------

The sequencer is synthesised by Yosys onto sg13g2_stdcell for the transistor benches, and taken through the PDK's stock OpenROAD flow by ``flow/run.sh`` for timing and area. The routed block is timed one corner at a time with OpenROAD's own extracted parasitics, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the library with a 5 % derate. The sign-off of the stage does not time the block with the extreme parasitic corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow corner, 50 ns clock
     - 4.05 ns
   * - Worst hold slack, fast corner
     - 0.160 ns
   * - Violations after detailed routing
     - 0
   * - Standard-cell area
     - 1 129 um²
   * - Core area of the routed block
     - 2 547 um²

From ``flow/run.sh`` (three runs of 2026-12-24 gave the same figures). The setup slack is set by the 5 ns bound on pd's asynchronous paths into the flip-flops; paths between flip-flops have about 48 ns.

Layout and area
---------------

.. image:: eggdoc_core_layout.png

The drawn core holds the opamp, the CMFB and the canceller, with the common-centroid input pair in the middle and the canceller's MOS capacitors at the bottom. Its area is from its layout. The other blocks are not drawn, and their areas are estimates.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - eggdoc_core
     - 49 207 um² (167.4 x 293.9 um)
     - Layout, figure eggdoc_core.area_um2 of the core's sign-off
   * - eggdoc_bias
     - about 1 100 um²
     - Estimate: 283 um² of drawn MOS and rppd area, times 4 for spacing, guard rings and wiring
   * - eggdoc_gain_bank
     - about 5 800 um²
     - Estimate: 1 922 um² of rppd and switch area, times 3 for heads, dummies and wiring
   * - eggdoc_sequencer
     - 2 547 um²
     - Core area of the block routed by the stock flow, 1 129 um² of cells
   * - Whole stage
     - about 58 700 um² (0.059 mm²)
     - Sum, before the top-level assembly and its supply rings

Limitations
-----------

- The wake-up row, with the sequencer as transistors, gives no figure at ss_cold and ff_hot, because ngspice stops with "timestep too small" in those transients. That row stays open in the sign-off.
- The loop bench opens loops inside the core, which an extracted netlist cannot, so the rows stability, cm_stability and canceller_stability come from the schematic core in both columns. The extracted core's own margin is row vg_stability.
- The noise figure is an estimate from .noise, because ngspice's devices are silent in transient.
- The sequencer's and the flow's rows do not depend on the analog netlists, and are given in the extracted column alone.
- The bias, the gain bank and the top level are not drawn, and their areas are estimates.
- Offset and range points sometimes fall back to ngspice's transient operating point (see the pending list of the sign-off).
