eggdoc wake-up of the analog stage with its control pins at the sequencer's times
.include ../blocks/eggdoc_analog.spice

* pd falls at 1 us, cancel_en rises 1.10 us and cancel_fast falls 4.60 us after it
.param t_en=2.1u t_fast=5.6u

* input offset and gain code
.param offset=20m code=3
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.4u {vdd} 1u {vdd} 1.001u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
ven ensrc 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
xren ensrc cancel_en vss rsil w=2u l=13u
vfast fastsrc 0 pwl(0 0 0.4u {vdd} {t_fast} {vdd} {t_fast+1n} 0)
xrfast fastsrc cancel_fast vss rsil w=2u l=13u
xcwpd pd vss cparasitic c=100f
xcwen cancel_en vss cparasitic c=5f
xcwfast cancel_fast vss cparasitic c=5f
vvcm vcm 0 0.35
vg0 g0 0 {(code == 1 || code == 3) ? vdd : 0}
vg1 g1 0 {code >= 2 ? vdd : 0}

vsp sp 0 {0.35+offset/2}
vsn sn 0 {0.35-offset/2}
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
set wr_singlescale
set wr_vecnames
save outp outn pd cancel_en cancel_fast
tran 1n 7.02u 0 10n
wrdata wakeup_analog.txt v(outp)-v(outn) v(pd) v(cancel_en) v(cancel_fast)
.endc
.end
