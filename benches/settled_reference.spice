* settled reference for the wakeup benches: eggdoc_analog on its own supply, canceller on in slow mode,
* its input offset swept in from zero by the deck. an operating point with the 20 mv already applied
* can land on an uncancelled solution of the integrator (132 mv at ss_cold on the extracted core), so
* each swept point starts from the last, and wakeup_error.py takes the middle three of the five points
* from 2 mv below to 2 mv beyond the offset. the including deck supplies vss, vcm, g0 and g1
vavdd2 avdd2 0 {vdd}
vpd2 pd2 0 0
ven2 en2 0 {vdd}
vfast2 fast2 0 0
vdiff2 diff2 0 0
bsp2 sp2 0 v=0.35+v(diff2)/2
bsn2 sn2 0 v=0.35-v(diff2)/2
xrsp2 sp2 inp2 vss rsil w=2u l=13u
xrsn2 sn2 inn2 vss rsil w=2u l=13u
xref avdd2 vss pd2 en2 fast2 inp2 inn2 outp2 outn2 vcm g0 g1 eggdoc_analog
xrload2 outp2 outn2 vss rppd w=2u l=30.6u
xclp2 outp2 vss cap_cmim w=18.3u l=18.3u
xcln2 outn2 vss cap_cmim w=18.3u l=18.3u
