eggdoc wake-up from power-down with 20 mV input offset at 18 dB, sequencer as logic
.include eggdoc_mixed.spice
.include ../build/seq/eggdoc_sequencer_logic.spice
.include ../blocks/eggdoc_analog.spice

* supplies ramp with pd high, pd falls at 1 us
vavdd avdd 0 pwl(0 0 0.4u {vdd})
vdvdd dvdd 0 pwl(0 0 0.4u {dvdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.4u {dvdd} 1u {dvdd} 1.001u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
xcwpd pd vss cparasitic c=100f

* the clock rises 5 ns before pd falls, just after the clock gate's latch has closed on pd, so the
* synchroniser sees its first edge 45 ns later: the latest phase short of a race with the latch
vclk clksrc 0 pulse(0 {dvdd} 0.495u 1n 1n 24n 50n)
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

xdut avdd dvdd vss pd clk inp inn outp outn vcm g0 g1 eggdoc_mixed
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
set wr_singlescale
set wr_vecnames
save outp outn pd avdd dvdd xdut.cancel_en xdut.cancel_fast vavdd#branch vdvdd#branch
save xdut.xanalog.ibp_can xdut.xanalog.ibp_inj
tran 1n 7.02u 0 10n
wrdata wakeup.txt v(outp)-v(outn) v(pd) v(xdut.cancel_en) v(xdut.cancel_fast)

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

* stage and sequencer
let power = -v(avdd)*vavdd#branch - v(dvdd)*vdvdd#branch
meas tran power_avg avg power from=6.5u to=7u
let power_mw = 1000*power_avg
print power_mw
.endc
.end
