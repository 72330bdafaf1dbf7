eggdoc lower cutoff, fast canceller, 18 dB
.include ../blocks/eggdoc_analog.spice

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 0
vvcm vcm 0 0.35
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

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
* passband at 1 MHz with the canceller slow, the reference of lower_cutoff_hz in the ac bench
ac lin 1 1meg 1meg
let passband_db = db((v(outp)-v(outn))/(v(sp)-v(sn)))
print passband_db
set passband = "$&passband_db"

* the fast response peaks above the passband near 2 MHz and is flat nowhere below the upper
* cutoff, so its cutoff is taken against the slow passband and not against its own maximum
let fast_level = @vavdd[dc]
alter vfast dc = $&fast_level
ac dec 50 10 1g
let relative = db((v(outp)-v(outn))/(v(sp)-v(sn))) - $passband
meas ac fast_peaking_db max relative from=10 to=10meg
meas ac lower_cutoff_fast_hz when relative=-3 rise=last to=10meg
.endc
.end
