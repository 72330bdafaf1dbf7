A Metal1 space and two stretches of N+ out of a substrate tie's reach
=====================================================================

Two violations of the kit's rules were drawn in the macro, and signoff's drc did not report them. ``scripts/layout_rules.py`` on the macro built from the earlier scripts reports these three items (``make layout-rules``, 2026-12-26):

- M1.e: a space of 0.200 um over a run of 1.620 um at (106.400, 19.100) um, where the rule asks for 0.22 um.
- LU.b: 0.474 um² of N+ Activ at (71.595, 178.680) um, in the canceller's bottom row, that lies more than 20 um from a substrate tie.
- LU.b: 3.307 um² of N+ Activ at (71.625, 185.030) um, in the xd row above it, that also lies more than 20 um from a tie.

Cause
-----

The gain bank's decoder joins the drains of its two nor1 pMOS with a Metal1 strap. The strap is 1.6 um by 0.9 um, and it was drawn 0.20 um below the bank's avdd rail, which is 1.2 um wide. Both lines are wider than 0.3 um and they run side by side for more than 1.0 um, so M1.e asks for 0.22 um between them.

The canceller's bottom row had substrate ties at -44 um and -2 um about the axis. Between them stand xncb (one finger, 20 um long), xnt and xnb. The right end of xncb's diffusion was 20.06 um from the nearer tie. The xd row lies 5.2 um above it and has ties only at its two ends, 98.6 um apart. It took its ties from the bottom row as well, so a stretch of it above xncb's end was also out of reach.

signoff's drc runs the kit's KLayout deck, which misses both. Its M1.e check is a shielded separation between Metal1 and Metal1's wide part, so two wide lines shield each other with their own edges. It does catch a narrow line beside a wide one. Its LU.b keeps or drops whole N+ shapes, so the 98.6 um xd diffusion passes as soon as any part of it is near a tie. The kit's deck was run directly on both cases in ``tests/cases/layout_rules_cases.py`` (m1e_two_wide and lub_far, ``run_drc.py --table=metal1 --table=latchup``, 2026-12-26), and it reported no violation in either.

Fix
---

The strap's top edge is 0.05 um lower, so it keeps 0.25 um from the rail. A substrate tie now stands between xncb and xnt. The row is 1.3 um wider, and it still fits inside the risers. After the fix ``make layout-rules`` reports no violation. signoff's drc, lvs, pex and lef checks on the macro pass (``signoff run signoff/eggdoc_analog.toml --only drc,lvs,pex,lef``, 2026-12-26), and the macro's area is unchanged at 89 109 um².

``scripts/layout_rules.py`` checks both rules as they are written, and it runs in ``make test``. No other rule of the deck was checked in this way.
