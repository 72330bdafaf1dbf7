Transients with the sequencer stall in ngspice
==============================================

Runs that simulate the sequencer's kit cells (wakeup, tone, powerdown) can stop with "timestep too small", always during a clock edge. The node that ngspice names (mostly pd, sometimes clk or an internal node) moves with unrelated changes, and so does the edge at which a run stops, so a change anywhere in the netlist can turn a passing run into a failing one.

What was seen. In plain ngspice decks run on 2026-12-23 outside the benches (not kept), a single sg13g2_lgcp_1 whose gate input is low, clocked at 20 MHz with 1 ns edges, stopped in 10 of 15 runs that differed only in the clock's edge and high times. A divide-by-two of sg13g2_dfrbpq_1 stopped in 1 or 2 of 30. The 63-cell sequencer alone stopped in most 7 us runs. The step falls to the floor of 1e-11 times the largest step, so Newton fails at any step size, which points at the device equations rather than the step control. More iterations (itl4 100), looser or tighter reltol, vntol and abstol, chgtol, trtol, second-order or trapezoidal integration, KLU, rshunt, a plain 50 Ω driver in place of rsil, a kit buffer driving pd and a 1 pF load on pd all left runs that stopped.

What is done. The three decks put 100 fF of pin and wiring capacitance (the kit's cparasitic) on pd and clk, add 1 fF from every node to ground (cshunt) and raise gmin to 1e-11 S. 1 fF on the latch nodes of the clock gate removed every stop of the single clock gate, and the wakeup bench at tt and ss_cold and the tone bench at tt then ran through (`signoff sim` of each, 2026-12-23). The wake-up at ff_hot still stops at 3.48 us and is listed as pending. The cause inside the model or the simulator is not found yet.

After the canceller, opamp and bias changes of the second review, the wakeup bench at tt stops at 0.14 us, during the supply ramp with pd high and before the clock starts (CI on a clean clone, 2026-12-23). So the stop does not need a clock edge. Breakpoints every 0.1 ns through each clock edge, which the powerdown deck now carries and which ran through there at every corner, left this stop in place. The wakeup and power rows are listed as pending, and the row wakeup_analog, with no kit cells, judges the canceller's wake-up at every corner. The cause is still not found.

The wakeup and tone benches now run the sequencer's logic view, its gate netlist in Icarus through XSPICE d_cosim, and no run of it has stopped: ten clock phases at each corner ran through to the end of the wake-up ("Transient stops of the sequencer-included wake-up", 2026-12-24). The kit cells stay in the powerdown bench and the crossings' sequence bench. ``.option trtol=1``, which ngspice sets by itself in any deck with XSPICE devices, let the sequence bench run through at ff_cold at ten phases, and is in that bench. On the kit-cell wake-up it left 1 stop in 10 runs at ff_hot, so it is no cure, and the cause inside the model is still not found.
