eggdoc power-down current with the clock running
.include ../blocks/eggdoc.spice
.include ../blocks/eggdoc_analog.spice

* the kit's cells can stop ngspice with "timestep too small" at a clock edge. breakpoints every
* 0.1 ns through each clock edge keep the steps there short. the pulses drive only their own resistors.
.option gmin=1e-11 cshunt=1e-15
vbreak0 break0 0 pulse(0 1 {10n-0.05n} 0.1n 0.1n 0.1n 25n)
rbreak0 break0 0 1k
vbreak1 break1 0 pulse(0 1 {10n+0.35n} 0.1n 0.1n 0.1n 25n)
rbreak1 break1 0 1k
vbreak2 break2 0 pulse(0 1 {10n+0.75n} 0.1n 0.1n 0.1n 25n)
rbreak2 break2 0 1k
vbreak3 break3 0 pulse(0 1 {10n+1.15n} 0.1n 0.1n 0.1n 25n)
rbreak3 break3 0 1k

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0
vpd pdsrc 0 {dvdd}
xrpd pdsrc pd vss rsil w=2u l=13u
xcwpd pd vss cparasitic c=100f
vclk clksrc 0 pulse(0 {dvdd} 10n 1n 1n 24n 50n)
xrclk clksrc clk vss rsil w=2u l=13u
xcwclk clk vss cparasitic c=100f
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

vsrc src 0 0.35
xrsp src inp vss rsil w=2u l=13u
xrsn src inn vss rsil w=2u l=13u

xdut avdd dvdd vss pd clk inp inn outp outn vcm g0 g1 eggdoc
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
save vavdd#branch vdvdd#branch vsrc#branch
tran 1n 2u 0 2n
let iavdd_ua = -1e6*vavdd#branch
let idvdd_ua = -1e6*vdvdd#branch
meas tran pd_avdd_ua avg iavdd_ua from=1u to=2u
meas tran pd_dvdd_ua avg idvdd_ua from=1u to=2u
let pd_current_ua = pd_avdd_ua + pd_dvdd_ua
print pd_current_ua

* the input source's current through the gain bank, which no supply counts
let isrc_ua = -1e6*vsrc#branch
meas tran pd_input_ua avg isrc_ua from=1u to=2u
.endc
.end
