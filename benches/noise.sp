eggdoc input noise at 18 dB
.include ../blocks/eggdoc_analog.spice

* klu returns no noise vectors, so the noise analysis is pinned to the sparse solver
.option sparse

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 0
vvcm vcm 0 0.35
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}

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
noise v(outp,outn) vsp lin 1 1meg 1meg
let input_noise_nv = 1e9*inoise_spectrum
if input_noise_nv > 0
  print input_noise_nv
end
.endc
.end
