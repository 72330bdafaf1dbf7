eggdoc supply rejection at 18 dB with 7 mV of input offset on the vgp side
* 7 mv in series with the core's vgp input stands for a 7 mv threshold shift of one input device,
* which the canceller then cancels with an unbalanced injector


* eggdoc_analog with the offset source between the gain bank and vgp
.param voff=7m ediff=0 jdiff=0
.include vg_probed_analog.spice

vavdd avdd 0 dc {vdd} ac 0
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 0
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

vsp sp 0 dc 0.35 ac 0.5
vsn sn 0 dc 0.35 ac 0.5 180
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 vg_probed_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
op
let offset_out_mv = 1000*(v(outp)-v(outn))
print offset_out_mv

ac lin 1 1meg 1meg
let signal = mag((v(outp)-v(outn))/(v(sp)-v(sn)))
set signal = "$&signal"

* supply to output, inputs quiet
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vavdd[acmag] = 1
ac lin 1 1meg 1meg
let supply = mag((v(outp)-v(outn))/v(avdd))
let psrr_offset_db = db($signal/supply)
print psrr_offset_db
.endc
.end
