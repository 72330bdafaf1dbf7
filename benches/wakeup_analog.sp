eggdoc wake-up of the analog stage with its control pins at the sequencer's times
.include ../blocks/eggdoc_analog.spice
.include ../blocks/eggdoc_core.spice

* pd falls at 1 us, cancel_en rises 1.10 us and cancel_fast falls 4.60 us after it
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.4u {vdd} 1u {vdd} 1.001u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
ven ensrc 0 pwl(0 0 2.1u 0 2.101u {vdd})
xren ensrc cancel_en vss rsil w=2u l=13u
vfast fastsrc 0 pwl(0 0 0.4u {vdd} 5.6u {vdd} 5.601u 0)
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

* settled reference on its own supply, canceller on in slow mode
vavdd2 avdd2 0 {vdd}
vpd2 pd2 0 0
ven2 en2 0 {vdd}
vfast2 fast2 0 0
xrsp2 sp inp2 vss rsil w=2u l=13u
xrsn2 sn inn2 vss rsil w=2u l=13u
xref avdd2 vss pd2 en2 fast2 inp2 inn2 outp2 outn2 vcm g0 g1 eggdoc_analog
xrload2 outp2 outn2 vss rppd w=2u l=30.6u
xclp2 outp2 vss cap_cmim w=18.3u l=18.3u
xcln2 outn2 vss cap_cmim w=18.3u l=18.3u

.control
save outp outn outp2 outn2 pd xdut.xcore.xcanceller.hold xdut.xcore.xcanceller.cocp xdut.xcore.xcanceller.cocn
tran 1n 7u 0 10n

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

* hold middle node against the coc average once enabled
let coc_average = (v(xdut.xcore.xcanceller.cocp)+v(xdut.xcore.xcanceller.cocn))/2
let hold_offset = 1000*(v(xdut.xcore.xcanceller.hold)-coc_average)
meas tran hold_lowest_mv min hold_offset from=2.2u to=7u
meas tran hold_end_mv find hold_offset at=7u
.endc
.end
