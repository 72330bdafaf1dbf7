Sequencer clocked in power-down
===============================

The powerdown bench at ff_hot (`signoff sim signoff/eggdoc.toml powerdown --corner ff_hot`, run on 2026-12-23) drew 2.53 uA from dvdd with the 20 MHz clock running, against 0.44 uA in a run of the same deck with the clock stopped.

Cause. The clock gate stopped only the counter and output flip-flops. The two synchroniser flip-flops took clk directly, so they and the clock gate's own input kept switching while pd held them in reset.

Fix. A second sg13g2_lgcp_1, enabled by the inverse of pd, feeds the synchroniser and the counter's clock gate. dvdd fell to 1.07 uA at ff_hot. The stretch row pd_current still misses (3.31 uA), and most of what is left is the opamp's power-down pull-ups on the first-stage outputs leaking through the cascodes and folding sinks at 85 C.
