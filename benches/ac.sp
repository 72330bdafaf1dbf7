eggdoc differential gain and cutoffs, slow canceller
.include ../blocks/eggdoc_analog.spice

.param gain_db=18

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 0
vvcm vcm 0 0.35

* gain code
vg1 g1 0 {gain_db >= 12 ? vdd : 0}
vg0 g0 0 {(gain_db == 6 || gain_db == 18) ? vdd : 0}
vnominal nominal 0 {gain_db}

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
ac lin 1 1meg 1meg
let midband = db((v(outp)-v(outn))/(v(sp)-v(sn)))
set midband = "$&midband"
let gain_error_db = midband - @vnominal[dc]
print gain_error_db

ac dec 50 10 1g
let relative = db((v(outp)-v(outn))/(v(sp)-v(sn))) - $midband
meas ac upper_cutoff_hz when relative=-3 fall=1 from=1meg
meas ac lower_cutoff_hz when relative=-3 rise=last to=1meg
.endc
.end
