eggdoc model parameters from a transient: bias start-up, canceller slew, residuals and current limit
.include ../blocks/eggdoc_analog.spice

* pd falls at 1 us with the canceller held; cancel_en rises at 2.5 us in fast mode, cancel_fast
* falls at 5 us and rises again at 6 us, when the input offset ramps from 20 to 100 mV
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.4u {vdd} 1u {vdd} 1.001u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
ven ensrc 0 pwl(0 0 2.5u 0 2.501u {vdd})
xren ensrc cancel_en vss rsil w=2u l=13u
vfast fastsrc 0 pwl(0 0 0.4u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
xrfast fastsrc cancel_fast vss rsil w=2u l=13u
xcwpd pd vss cparasitic c=100f
xcwen cancel_en vss cparasitic c=5f
xcwfast cancel_fast vss cparasitic c=5f
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* input offset
vdiff diff 0 pwl(0 20m 6u 20m 6.2u 100m)
bsp sp 0 v=0.35+v(diff)/2
bsn sn 0 v=0.35-v(diff)/2
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
save outp outn pd diff
tran 1n 8u 0 10n
wrdata model_params.txt v(outp)-v(outn) v(pd) v(diff)
.endc
.end
