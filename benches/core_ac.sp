eggdoc_core alone: closed-loop cutoff at 18 dB with an ideal feedback network and ideal bias currents

.param rin=2k rfb={2k*pwr(10, 18/20)}

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 0
vvcm vcm 0 0.35

* the bias block's nominal outputs: sinks on the pmos reference lines, a source into ibn_op
iop ibp_op vss dc 20u
icm ibp_cm vss dc 10u
iinj ibp_inj vss dc 10u
ican ibp_can vss dc 1u
ibn avdd ibn_op dc 20u

* differential source at the stage's input common mode; feedback as the gain bank's at 18 dB
vsp sp 0 dc 0.35 ac 0.5
vsn sn 0 dc 0.35 ac 0.5 180
rinp sp vgp {rin}
rinn sn vgn {rin}
rfbp outn vgp {rfb}
rfbn outp vgn {rfb}

xdut avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_core

* next stage
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

.control
ac lin 1 1meg 1meg
let midband = db((v(outp)-v(outn))/(v(sp)-v(sn)))
set midband = "$&midband"
ac dec 50 100k 1g
let relative = db((v(outp)-v(outn))/(v(sp)-v(sn))) - $midband
meas ac core_cutoff_hz when relative=-3 fall=1 from=1meg
print core_cutoff_hz
.endc
.end
