Output common mode off by 23 mV on the extraction
=================================================

The first extraction of the drawn core put the output common mode 23 mV below vcm at tt, against 7 mV on the schematic, and the 0 dB recovery row fell to -21.2 mV against its ±25 mV limit (`signoff sim signoff/eggdoc.toml recovery --corner tt`, 2026-12-23).

Cause
-----

The schematic had the output sinks as 40 fingers of 4.5 um and the CMFB diode as one finger of 4.5 um, a ratio of 40. The opamp layout draws each sink as 20 fingers of 9 um, which LVS accepts because it merges parallel devices and compares total width. In the kit's PSP model a 9 um finger carries 17% more current than two fingers of 4.5 um at the same bias, so the drawn mirror ran about 47:1, and the CMFB pair had to unbalance to pull the sinks back. The tail reference XMREFP differed in the same way (four 9 um fingers drawn, three of 12 um in the schematic), with a 1% effect.

Fix
---

The schematic now describes what is drawn. The sinks are 20 fingers of 9 um, and the CMFB diode is one 9 um finger, so the mirror is 20:1 with equal fingers. To keep 533 uA in each sink, the CMFB tail doubles to 100 uA through a 20 uA ibp_cm from the bias (xcm, 20 units), and the 11:4 split of the sense pair is unchanged, so the CMFB can still steer 3.75 times the nominal sink current. The CMFB cell grew 5.35 um in height for the taller diode. XMREFP is four 9 um fingers in both views.

After the fix the output common mode sits 5.5 mV below vcm on the extraction at tt, the recovery row reads -3.5 mV, and the common-mode step overshoots 7.4% at 18 dB (`signoff sim` of cm_step and recovery at tt, 2026-12-23).

Finger widths of every other device in the drawn core were compared between the extraction and the schematic and agree.
