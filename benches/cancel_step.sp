eggdoc canceller in fast mode: the input offset steps 5 mV at 18 dB, extracted core
.include ../blocks/eggdoc_analog.spice

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 {vdd}
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

vsp sp 0 pwl(0 0.35 1u 0.35 1.001u 0.3525)
vsn sn 0 pwl(0 0.35 1u 0.35 1.001u 0.3475)
xrsp sp inp vss rsil w=2u l=13u
xrsn sn inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
tran 1n 9u 0 5n
let error = 1000*(v(outp)-v(outn))
meas tran error_before find error at=1u
meas tran error_peak max error from=1u to=1.5u
meas tran error_least min error from=1u to=9u
meas tran error_end avg error from=8.5u to=9u
let cancel_jump_mv = error_peak - error_before
let cancel_residual_mv = error_end - error_before
let cancel_overshoot_pct = 100*(error_end - error_least)/(error_peak - error_end)
print cancel_jump_mv cancel_residual_mv cancel_overshoot_pct
.endc
.end
