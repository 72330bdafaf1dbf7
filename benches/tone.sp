eggdoc 2 MHz tone after wake-up at 18 dB, sequencer as logic
.include eggdoc_mixed.spice
.include ../build/seq/eggdoc_sequencer_logic.spice
.include ../blocks/eggdoc_analog.spice

* 75 mvpp differential for 0.6 vpp out at 18 dB
.param amplitude=18.8m

* supplies ramp with pd high, pd falls at 0.5 us
vavdd avdd 0 pwl(0 0 0.3u {vdd})
vdvdd dvdd 0 pwl(0 0 0.3u {dvdd})
vvss vss 0 0
vpd pdsrc 0 pwl(0 0 0.3u {dvdd} 0.5u {dvdd} 0.501u 0)
xrpd pdsrc pd vss rsil w=2u l=13u
xcwpd pd vss cparasitic c=100f

* the clock rises 5 ns before pd falls, as in the wakeup bench
vclk clksrc 0 pulse(0 {dvdd} 0.395u 1n 1n 24n 50n)
xrclk clksrc clk vss rsil w=2u l=13u
xcwclk clk vss cparasitic c=100f
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

vsp sp 0 dc 0.35 sin(0.35 {amplitude} 2meg 0.5u)
vsn sn 0 dc 0.35 sin(0.35 {-amplitude} 2meg 0.5u)
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd dvdd vss pd clk inp inn outp outn vcm g0 g1 eggdoc_mixed
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
save outp outn sp sn xdut.cancel_fast
tran 1n 7.5u 0 5n
linearize v(outp) v(outn) v(sp) v(sn) v(xdut.cancel_fast)
wrdata tone.txt v(outp)-v(outn) v(sp)-v(sn) v(xdut.cancel_fast)
.endc
.end
