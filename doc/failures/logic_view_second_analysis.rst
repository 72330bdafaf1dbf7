A second analysis with the sequencer's logic view finds no ports
================================================================

The first wakeup deck with the sequencer's logic view ran the reference's DC sweep and then the transient in one ngspice process. The transient printed "mismatched XSPICE/co-simulator input counts: 2/0" and the same for the outputs, cancel_en never rose, and signoff gave the rows wakeup and power no value (`signoff sim signoff/eggdoc.toml wakeup --corner tt`, 2026-12-24). A small deck of the logic view alone showed the same with an operating point ahead of the transient, and with one after it: the first analysis that meets the d_cosim instance runs, and every later one gets an Icarus simulation with no ports. Icarus starts once in a process, and d_cosim starts it again at each analysis.

Fix. The wakeup bench is a command bench (`benches/wakeup.py`) that runs the reference's DC sweep and the stage's transient as two ngspice processes, on the run's header and netlist. The transient deck holds only the stage under test, so it no longer carries the reference instance, and the whole bench took 2 min 21 s to 2 min 58 s at the three corners (`signoff sim signoff/eggdoc.toml wakeup --corner C`, 2026-12-24). The tone benches hold one transient each and stay plain decks. `scripts/stops.py` and `benches/decks.py` fail a run whose log shows the mismatch.
