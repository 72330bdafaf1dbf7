eggdoc model parameters from a transient: bias start-up, release and slew of the canceller, fast residual, mode switch and current limit
.include ../blocks/eggdoc_analog.spice

* pd falls at 1 us with the canceller held, cancel_en rises at t_en in fast mode and cancel_fast
* falls at t_fast, at the sequencer's times, with 20 mV of input offset. cancel_fast rises again 6 us
* later, when the input offset ramps to 100 mV. pd rises at 13.6 us, and the stage wakes again with
* -20 mV from pd's fall at 15.6 us up to the release of the hold
.param t_en=2.075u t_fast=5.575u
.csparam stop={t_en+15.4u}
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.4u {vdd} 1u {vdd} 1.001u 0 13.6u 0 13.601u {vdd} 15.6u {vdd} 15.601u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
ven ensrc 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} 13.6u {vdd} 13.601u 0 {t_en+14.6u} 0 {t_en+14.601u} {vdd})
xren ensrc cancel_en vss rsil w=2u l=13u
vfast fastsrc 0 pwl(0 0 0.4u {vdd} {t_fast} {vdd} {t_fast+1n} 0 {t_fast+6u} 0 {t_fast+6.001u} {vdd})
xrfast fastsrc cancel_fast vss rsil w=2u l=13u
xcwpd pd vss cparasitic c=100f
xcwen cancel_en vss cparasitic c=5f
xcwfast cancel_fast vss cparasitic c=5f
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* input offset
vdiff diff 0 pwl(0 20m {t_fast+6u} 20m {t_fast+6.2u} 100m 13.6u 100m 13.8u -20m)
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
tran 1n $&stop 0 10n
wrdata model_params.txt v(outp)-v(outn) v(pd) v(diff)
.endc
.end
