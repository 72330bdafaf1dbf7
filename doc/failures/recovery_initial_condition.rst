Forced operating point of the recovery bench was dropped
========================================================

The first version of the recovery bench started the outputs at avdd with .ic. In its runs on 2026-12-23 the outputs started at 0.358 V, so the bench tested nothing.

Cause. The operating point with the forced nodes did not converge, and ngspice then fell back to a transient operating point that ignores .ic without an error.

Fix. The bench holds the outputs and the four pMOS bias lines at avdd through switches for the first 10 ns, and prints no figure unless the outputs really started near avdd.
