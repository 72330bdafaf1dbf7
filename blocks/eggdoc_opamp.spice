.subckt eggdoc_opamp avdd vss pd vgp vgn outp outn xp xn cmc ibp ibn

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
XRCMP stagep loadgate vss rppd w=0.5u l=290u                                                                           ; far above load ro
XRCMN stagen loadgate vss rppd w=0.5u l=290u                                                                           ; far above load ro
XCCMP stagep loadgate cap_cmim w=20u l=20u                                                                             ; above load gate c
XCCMN stagen loadgate cap_cmim w=20u l=20u                                                                             ; above load gate c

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
.ends eggdoc_opamp
