eggdoc wake-up from power-down with 20 mV input offset at 18 dB, sequencer as kit transistor cells
.include ../blocks/eggdoc.spice
.include ../blocks/eggdoc_analog.spice

* the kit's cells can stall gear with "timestep too small" at a clock edge, which 1 ff on every
* node and a gmin of 1e-11 make rarer
.option gmin=1e-11 cshunt=1e-15

* supplies ramp with pd high, pd falls at 1 us
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vdvdd dvdd 0 pwl(0 0 0.4u {dvdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.4u {dvdd} 1u {dvdd} 1.001u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
* 100 ff of pin and wiring on pd and clk, which also keeps gear from stalling on their fast edges
xcwpd pd vss cparasitic c=100f
vclk clksrc 0 pulse(0 {dvdd} 0.5u 1n 1n 24n 50n)
xrclk clksrc clk vss rsil w=2u l=13u
xcwclk clk vss cparasitic c=100f
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

* 20 mv input offset
vsp sp 0 0.36
vsn sn 0 0.34
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd dvdd vss pd clk inp inn outp outn vcm g0 g1 eggdoc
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
save outp outn outp2 outn2 pd avdd dvdd xdut.cancel_en xdut.cancel_fast vavdd#branch vdvdd#branch
save xdut.xanalog.ibp_can xdut.xanalog.ibp_inj
tran 1n 7u 0 10n

let error = 1000*(v(outp)-v(outn)-v(outp2)+v(outn2))
let size = abs(error)
let power = -v(avdd)*vavdd#branch - v(dvdd)*vdvdd#branch

* timing of the sequence
meas tran t_pd when v(pd)=0.6 fall=1
meas tran t_en when v(xdut.cancel_en)=0.6 rise=1
meas tran t_fast when v(xdut.cancel_fast)=0.6 fall=1
let cancel_en_us = 1e6*(t_en - t_pd)
let cancel_fast_us = 1e6*(t_fast - t_pd)
print cancel_en_us cancel_fast_us

* canceller bias lines 20 ns before cancel_en rises against their settled values, as gate-source
* voltages: the analog macro is drawn and flat, so its bias currents cannot be probed, and the edge
* itself couples into the lines
let reference = v(avdd) - v(xdut.xanalog.ibp_can)
let injector = v(avdd) - v(xdut.xanalog.ibp_inj)
meas tran enable_time when v(xdut.cancel_en)=0.6 rise=1
let before_enable = enable_time - 20e-9
meas tran reference_en find reference at=$&before_enable
meas tran injector_en find injector at=$&before_enable
meas tran reference_end find reference at=7u
meas tran injector_end find injector at=7u
let reference_gate_mv = 1000*(reference_en - reference_end)
let injector_gate_mv = 1000*(injector_en - injector_end)
print reference_gate_mv injector_gate_mv

* error 6 us after pd falls, and the last time it was 10 mV or more
meas tran error_end find error at=7u
let wakeup_error_mv = abs(error_end)
print wakeup_error_mv
if wakeup_error_mv < 10
  meas tran t_settle when size=10 cross=last
  let wakeup_us = 1e6*(t_settle - t_pd)
  print wakeup_us
end

meas tran power_avg avg power from=6.5u to=7u
let power_mw = 1000*power_avg
print power_mw
.endc
.end
