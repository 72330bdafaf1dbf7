eggdoc wake-up of the analog stage with its control pins at the sequencer's times
.include ../blocks/eggdoc_analog.spice

* pd falls at 1 us, cancel_en rises 1.10 us and cancel_fast falls 4.60 us after it
.param t_en=2.1u t_fast=5.6u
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
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* 20 mv input offset
vsp sp 0 0.36
vsn sn 0 0.34
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

* reference on its own supply, cancelling from the start, whose output at 7 us is the settled residual.
* its operating point with the 20 mv offset already applied can land on an uncancelled solution of the
* integrator (132 mv at ss_cold on the extracted core), so the offset ramps in while it is in fast mode
vavdd2 avdd2 0 {vdd}
vpd2 pd2 0 0
ven2 en2 0 {vdd}
vfast2 fast2 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vsp2 sp2 0 pwl(0 0.35 0.5u 0.36)
vsn2 sn2 0 pwl(0 0.35 0.5u 0.34)
xrsp2 sp2 inp2 vss rsil w=2u l=13u
xrsn2 sn2 inn2 vss rsil w=2u l=13u
xref avdd2 vss pd2 en2 fast2 inp2 inn2 outp2 outn2 vcm g0 g1 eggdoc_analog
xrload2 outp2 outn2 vss rppd w=2u l=30.6u
xclp2 outp2 vss cap_cmim w=18.3u l=18.3u
xcln2 outn2 vss cap_cmim w=18.3u l=18.3u

.control
save outp outn outp2 outn2 pd cancel_en cancel_fast
tran 1n 7u 0 10n
wrdata wakeup_analog.txt v(outp)-v(outn) v(outp2)-v(outn2) v(pd) v(cancel_en) v(cancel_fast)

let error = 1000*(v(outp)-v(outn)-v(outp2)+v(outn2))
let size = abs(error)
meas tran t_pd when v(pd)=0.6 fall=1

* error 6 us after pd falls, and the last time it was 10 mV or more
meas tran error_end find error at=7u
let wakeup_error_mv = abs(error_end)
print wakeup_error_mv
if wakeup_error_mv < 10
  meas tran t_settle when size=10 cross=last
  let wakeup_us = 1e6*(t_settle - t_pd)
  print wakeup_us
end

.endc
.end
