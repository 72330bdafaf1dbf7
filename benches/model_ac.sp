eggdoc model parameters from the small-signal response: gain and upper cutoff of each code, lower cutoff in each mode
.include ../blocks/eggdoc_analog.spice

.param code=3 fast=0

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 {fast*vdd}
vvcm vcm 0 0.35
vg1 g1 0 {code >= 2 ? vdd : 0}
vg0 g0 0 {(code == 1 || code == 3) ? vdd : 0}

* differential source
vsp sp 0 dc 0.35 ac 0.5
vsn sn 0 dc 0.35 ac 0.5 180
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog

* next stage
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
* codes 0 to 3 in slow mode, then 18 dB in fast mode
alterparam code=0
reset
ac dec 20 100 1g
let magnitude = db((v(outp)-v(outn))/(v(sp)-v(sn)))
wrdata model_ac_code0.txt magnitude

alterparam code=1
reset
ac dec 20 100 1g
let magnitude = db((v(outp)-v(outn))/(v(sp)-v(sn)))
wrdata model_ac_code1.txt magnitude

alterparam code=2
reset
ac dec 20 100 1g
let magnitude = db((v(outp)-v(outn))/(v(sp)-v(sn)))
wrdata model_ac_code2.txt magnitude

alterparam code=3
reset
ac dec 20 100 1g
let magnitude = db((v(outp)-v(outn))/(v(sp)-v(sn)))
wrdata model_ac_code3.txt magnitude

alterparam fast=1
reset
ac dec 20 100 1g
let magnitude = db((v(outp)-v(outn))/(v(sp)-v(sn)))
wrdata model_ac_fast.txt magnitude
.endc
.end
