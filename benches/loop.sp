eggdoc loop gains of the differential, common-mode and canceller loops
* loops inside the core cannot be opened in its extracted netlist, so this bench stays schematic:
* its probed copies of the core and the opamp, and the bias, gain bank, CMFB and canceller read here by name
.include ../blocks/eggdoc_bias.spice
.include ../blocks/eggdoc_gain_bank.spice
.include ../blocks/eggdoc_cmfb.spice
.include ../blocks/eggdoc_canceller.spice

.param gain_db=18 cancel_fast=0

* probe drives, each set to 1 for one ac run
* e is the series voltage and j the shunt current of a middlebrook double injection
.param ediff=0 jdiff=0 ecm=0 jcm=0 estage=0 jstage=0 ecan=0 jcan=0

* core with probes at the opamp outputs and at the canceller inputs, otherwise as eggdoc_core
.subckt loop_core avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can
xopamp avdd vss pd vgp vgn ampp ampn xp xn cmc ibp_op ibn_op loop_opamp
* one unit of differential voltage or current is split over the two sides, as is one unit of common-mode current
vprobep ampp outp dc 0 ac {ediff/2+ecm}
vproben ampn outn dc 0 ac {-ediff/2+ecm}
iprobep 0 outp dc 0 ac {jdiff/2+jcm/2}
iproben 0 outn dc 0 ac {-jdiff/2+jcm/2}
xcmfb avdd vss pd outp outn vcm cmc ibp_cm eggdoc_cmfb
vcanp outp sensep dc 0 ac {ecan/2}
vcann outn sensen dc 0 ac {-ecan/2}
icanp 0 sensep dc 0 ac {jcan/2}
icann 0 sensen dc 0 ac {-jcan/2}
xcanceller avdd vss pd cancel_en cancel_fast sensep sensen xp xn vcm ibp_inj ibp_can eggdoc_canceller

* estimated wire loads
xcwxp xp vss cparasitic c=10f
xcwxn xn vss cparasitic c=10f
xcwcmc cmc vss cparasitic c=10f
.ends loop_core

* analog level around the probed core, otherwise as eggdoc_analog
.subckt loop_analog avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1
xbias avdd vss pd ibp_op ibn_op ibp_cm ibp_inj ibp_can eggdoc_bias
xcore avdd vss pd cancel_en cancel_fast vgp vgn outp outn vcm ibp_op ibn_op ibp_cm ibp_inj ibp_can loop_core
xbank avdd vss inp inn vgp vgn outp outn g0 g1 eggdoc_gain_bank

* estimated wire loads
xcwibpop ibp_op vss cparasitic c=20f
xcwibnop ibn_op vss cparasitic c=20f
xcwibpcm ibp_cm vss cparasitic c=20f
xcwibpinj ibp_inj vss cparasitic c=20f
xcwibpcan ibp_can vss cparasitic c=20f
xcwvgp vgp vss cparasitic c=10f
xcwvgn vgn vss cparasitic c=10f
.ends loop_analog

* opamp with its first-stage common-mode loop opened between the averaging network and the load gates
* that loop never leaves eggdoc_opamp, so it is opened in this copy, whose probe is a short with no drive.
* the copies must follow every change to the opamp and the levels (a test compares them), and they have
* no layout parasitics.
.subckt loop_opamp avdd vss pd vgp vgn outp outn xp xn cmc ibp ibn

* power-down inverter
XMPDINVP pdb pd avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; logic
XMPDINVN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; logic

* bias references
XMREFP ibp ibp avdd avdd sg13_lv_pmos w=36u l=0.8u ng=4 as=9.72p ad=6.48p ps=56.16u pd=37.44u                          ; tail reference, 20 ua, 9 um fingers to fit the top row
XMCASCFEED cascode ibp avdd avdd sg13_lv_pmos w=12u l=0.8u as=4.08p ad=4.08p ps=24.68u pd=24.68u                       ; third of reference, 6.7 ua
XMCASCBIAS cascode cascode shift vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u                       ; cascode density
XMSHIFT shift shift foot vss sg13_lv_nmos w=7u l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u                              ; sink density, fold node at the sink vgs
* the fold node sits at the sinks' own vgs, so the diode reference sees the fold-node voltage at every corner
XMREFN ibn ibn foot vss sg13_lv_nmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u                               ; sink reference, 20 ua

* input pair
* the pair wells are tied to the tail to remove the body effect, which would cost 40 mV of
* source-gate headroom at ss_cold
XMTAIL tail ibp avdd avdd sg13_lv_pmos w=720u l=0.8u ng=60 as=140.4p ad=136.8p ps=767.4u pd=742.8u                     ; 20 references, 400 ua
XMPAIRP xp vgp tail tail sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u                        ; gm/id 16 for gm1 3 ms
XMPAIRN xn vgn tail tail sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u                        ; gm/id 16 for gm1 3 ms

* folding sinks and cascodes
XMSINKP xp ibn foot vss sg13_lv_nmos w=324u l=1u ng=36 as=64.44p ad=61.56p ps=357.3u pd=337.7u                          ; 375 ua, vdsat 0.12 v
XMSINKN xn ibn foot vss sg13_lv_nmos w=324u l=1u ng=36 as=64.44p ad=61.56p ps=357.3u pd=337.7u                          ; 375 ua, vdsat 0.12 v
XMCASCP stagep cascode xp vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u                         ; 100 ua, low fold-node c
XMCASCN stagen cascode xn vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u                         ; 100 ua, low fold-node c

* first-stage loads and common-mode average
XMLOADP stagep loadgate avdd avdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                  ; 100 ua, gm/id 10
XMLOADN stagen loadgate avdd avdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                  ; 100 ua, gm/id 10
XRCMP stagep midpoint vss rppd w=0.5u l=290u                                                                           ; far above load ro
XRCMN stagen midpoint vss rppd w=0.5u l=290u                                                                           ; far above load ro
XCCMP stagep midpoint cap_cmim w=20u l=20u                                                                             ; above load gate c
XCCMN stagen midpoint cap_cmim w=20u l=20u                                                                             ; above load gate c
vprobe midpoint loadgate dc 0 ac {estage}
iprobe 0 loadgate dc 0 ac {jstage}

* output stage
XMOUTP outp stagep avdd avdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u                        ; 5 loads, 500 ua
XMOUTN outn stagen avdd avdd sg13_lv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u                        ; 5 loads, 500 ua
XMOSINKP outp cmc outfoot vss sg13_lv_nmos w=180u l=0.5u ng=20 as=37.62p ad=34.2p ps=206.36u pd=187.6u                     ; 20 cmfb diodes of the same 9 um finger, 500 ua
XMOSINKN outn cmc outfoot vss sg13_lv_nmos w=180u l=0.5u ng=20 as=37.62p ad=34.2p ps=206.36u pd=187.6u                     ; 20 cmfb diodes of the same 9 um finger, 500 ua

* output-branch replica
* the sinks mirror a finger that carries the output pmos current itself, from the sinks' own footer,
* so the cmfb trims only the difference
* its gate sees the load gate through a low-pass, since at the cmfb's crossover the miller capacitors
* move the load gate with the output common mode and the replica would cancel that feedback
XMREPLICA cmc replicagate avdd avdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u                     ; one output finger, 1/20 of each output pmos
XRREPLICA loadgate replicagate vss rppd w=0.5u l=272u                                                                 ; 140 kohm, 10 ns with the replica gate
XMREPDIODE cmc cmc outfoot vss sg13_lv_nmos w=9u l=0.5u as=1.71p ad=3.06p ps=9.38u pd=18.68u                          ; one sink finger at the end of the lower n row

* miller compensation
XRZP stagep zerop vss rppd w=2u l=3u                                                                                   ; zero near second pole
XRZN stagen zeron vss rppd w=2u l=3u                                                                                   ; zero near second pole
XCCP zerop outp cap_cmim w=30u l=30u                                                                                   ; gbw 200 mhz
XCCN zeron outn cap_cmim w=30u l=30u                                                                                   ; gbw 200 mhz

* power-down clamps
* the footer cuts the path from the pulled-up first-stage outputs through the cascodes and sinks
XMFOOT foot pdb vss vss sg13_lv_nmos w=80u l=0.13u ng=16 as=17p ad=14p ps=104u pd=88u                                ; 6 mv at 0.8 ma
* the output sinks would otherwise leak the input source's current through the gain bank
XMOUTFOOT outfoot pdb vss vss sg13_lv_nmos w=100u l=0.13u ng=20 as=21p ad=17p ps=130u pd=110u                         ; 6 mv at 1 ma
XMPDREFP ibp pdb avdd avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                               ; switch
XMPDCASC cascode pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                              ; switch
XMPDREFN ibn pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                                  ; switch
XMPDLOAD loadgate pdb avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; switch
XMPDSTAGEP stagep pdb avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; switch
XMPDSTAGEN stagen pdb avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                          ; switch
XMPDCMC cmc pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; switch

* estimated wire loads
XCWTAIL tail vss cparasitic c=5f
XCWXP xp vss cparasitic c=5f
XCWXN xn vss cparasitic c=5f
XCWSTAGEP stagep vss cparasitic c=5f
XCWSTAGEN stagen vss cparasitic c=5f
XCWLOADGATE loadgate vss cparasitic c=5f
XCWIBP ibp vss cparasitic c=5f
XCWIBN ibn vss cparasitic c=5f
XCWCASCODE cascode vss cparasitic c=5f
XCWOUTP outp vss cparasitic c=10f
XCWOUTN outn vss cparasitic c=10f
.ends loop_opamp


vavdd avdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0
ven cancel_en 0 {vdd}
vfast cancel_fast 0 {cancel_fast*vdd}
vvcm vcm 0 0.35
vg0 g0 0 {(gain_db==6 || gain_db==18) ? vdd : 0}
vg1 g1 0 {gain_db>=12 ? vdd : 0}

* quiet source at the common mode
vsrc src 0 0.35
xrsp src inp vss rsil w=2u l=13u
xrsn src inn vss rsil w=2u l=13u

* probed stage and its load
xdut avdd vss pd cancel_en cancel_fast inp inn outp outn vcm g0 g1 loop_analog
xrload outp outn vss rppd w=2u l=30.6u
xclp outp vss cap_cmim w=18.3u l=18.3u
xcln outn vss cap_cmim w=18.3u l=18.3u


.control
* differential loop at the opamp outputs
alterparam ediff=1
reset
ac dec 50 0.1 10g
let vloop = v(outp)-v(outn)
wrdata loop_diff_v.txt vloop
alterparam ediff=0
alterparam jdiff=1
reset
ac dec 50 0.1 10g
let iloop = v.xdut.xcore.vprobep#branch-v.xdut.xcore.vproben#branch
wrdata loop_diff_i.txt iloop
alterparam jdiff=0

* output common-mode loop at the opamp outputs
alterparam ecm=1
reset
ac dec 50 0.1 10g
let vloop = (v(outp)+v(outn))/2
wrdata loop_outcm_v.txt vloop
alterparam ecm=0
alterparam jcm=1
reset
ac dec 50 0.1 10g
let iloop = v.xdut.xcore.vprobep#branch+v.xdut.xcore.vproben#branch
wrdata loop_outcm_i.txt iloop
alterparam jcm=0

* first-stage common-mode loop at the load gates
alterparam estage=1
reset
ac dec 50 0.1 10g
let vloop = v(xdut.xcore.xopamp.loadgate)
wrdata loop_stagecm_v.txt vloop
alterparam estage=0
alterparam jstage=1
reset
ac dec 50 0.1 10g
let iloop = v.xdut.xcore.xopamp.vprobe#branch
wrdata loop_stagecm_i.txt iloop
alterparam jstage=0

* canceller loop at its sense inputs
alterparam ecan=1
reset
ac dec 50 0.1 10g
let vloop = v(xdut.xcore.sensep)-v(xdut.xcore.sensen)
wrdata loop_canceller_v.txt vloop
alterparam ecan=0
alterparam jcan=1
reset
ac dec 50 0.1 10g
let iloop = v.xdut.xcore.vcanp#branch-v.xdut.xcore.vcann#branch
wrdata loop_canceller_i.txt iloop
.endc
.end
