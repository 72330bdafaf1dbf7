eggdoc power-down current with the clock running
.include ../blocks/eggdoc.spice
.include ../blocks/eggdoc_analog.spice
.include ../blocks/eggdoc_core.spice

* the kit's cells can stall gear with "timestep too small" at a clock edge, which 1 ff on every
* node and a gmin of 1e-11 make rarer
.option gmin=1e-11 cshunt=1e-15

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
save vavdd#branch vdvdd#branch
tran 1n 2u 0 2n
let iavdd_ua = -1e6*vavdd#branch
let idvdd_ua = -1e6*vdvdd#branch
meas tran pd_avdd_ua avg iavdd_ua from=1u to=2u
meas tran pd_dvdd_ua avg idvdd_ua from=1u to=2u
let pd_current_ua = pd_avdd_ua + pd_dvdd_ua
print pd_current_ua
.endc
.end
