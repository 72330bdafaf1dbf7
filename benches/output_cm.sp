eggdoc settled output common mode at 0 and 18 dB, and its recovery at 0 dB from outputs at avdd
.include ../blocks/eggdoc_analog.spice

.param gain_db=18 hold=0

vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 0
vvcm vcm 0 0.35
vg1 g1 0 {gain_db >= 12 ? vdd : 0}
vg0 g0 0 {(gain_db == 6 || gain_db == 18) ? vdd : 0}

vsrc src 0 0.35
xrsp src inp vss rsil w=2u l=13u
xrsn src inn vss rsil w=2u l=13u

xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 eggdoc_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u

* outputs and pmos bias lines held at avdd for 10 ns, as when the pmos lines lag the nmos line at wake-up
* switches rather than .ic, because the forced operating point does not converge and ngspice then
* falls back to a transient operating point that drops the .ic without an error
vhold hold 0 pwl(0 {hold*vdd} 10n {hold*vdd} 11n 0)
sholdp outp avdd hold 0 holdswitch
sholdn outn avdd hold 0 holdswitch
sholdop xdut.ibp_op avdd hold 0 holdswitch
sholdcm xdut.ibp_cm avdd hold 0 holdswitch
sholdinj xdut.ibp_inj avdd hold 0 holdswitch
sholdcan xdut.ibp_can avdd hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=10 roff=1e12

.control
* settled common mode against vcm, 18 dB then 0 dB
op
let settled_mv = 1000*((v(outp)+v(outn))/2 - 0.35)
print settled_mv
alterparam gain_db=0
reset
op
let settled_mv = 1000*((v(outp)+v(outn))/2 - 0.35)
print settled_mv
set settled = "$&settled_mv"

* recovery at 0 dB, against the settled common mode
alterparam hold=1
reset
save avdd outp outn xdut.ibp_op xdut.ibn_op
tran 1n 3u 0 5n
let cm_mv = 1000*((v(outp)+v(outn))/2 - 0.35)
let start_mv = cm_mv[0]
let last = length(time) - 1
echo "output common mode starts $&start_mv mv above vcm"

* the hold must have reached the outputs, or the bench tests nothing
if start_mv gt 800*(v(avdd)[0] - 0.35)
  let recovery_mv = cm_mv[last] - $settled
  print recovery_mv
else
  echo "outputs did not start at avdd"
end
wrdata recovery.txt cm_mv v(xdut.ibp_op) v(xdut.ibn_op)
.endc
.end
