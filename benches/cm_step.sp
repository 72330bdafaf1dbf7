eggdoc output common-mode step: vcm steps 10 mV, extracted core
.include ../blocks/eggdoc_analog.spice

.param gain_db=18

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 0
vvcm vcm 0 pwl(0 0.35 0.5u 0.35 0.501u 0.36)
vg0 g0 0 {(gain_db==6 || gain_db==18) ? vdd : 0}
vg1 g1 0 {gain_db>=12 ? vdd : 0}

vsrc src 0 0.35
xrsp src inp vss rsil w=2u l=13u
xrsn src inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
tran 0.1n 2.5u 0 1n
let cm = (v(outp)+v(outn))/2
meas tran cm_before find cm at=0.5u
meas tran cm_peak max cm from=0.5u to=2.5u
meas tran cm_end avg cm from=2u to=2.5u
let cm_step_mv = 1000*(cm_end - cm_before)
let cm_overshoot_pct = 100*(cm_peak - cm_end)/(cm_end - cm_before)
print cm_step_mv cm_overshoot_pct
.endc
.end
