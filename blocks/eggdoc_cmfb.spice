.subckt eggdoc_cmfb avdd vss pd outp outn vcm cmc ibp

* power-down inverter
XMPDINVP pdb pd avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; logic
XMPDINVN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; logic

* detector
XRDETP outp average vss rppd w=0.5u l=150u                                                                             ; light load on outputs
XRDETN outn average vss rppd w=0.5u l=150u                                                                             ; light load on outputs
XCDETP outp average cap_cmim w=12u l=12u                                                                               ; above pair gate c
XCDETN outn average cap_cmim w=12u l=12u                                                                               ; above pair gate c

* pair and tail
XMREF ibp ibp avdd avdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                               ; long for tail accuracy
XMTAIL tail ibp avdd avdd sg13_lv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u                             ; 5 references, 100 ua
XMSENSE trim average tail tail sg13_lv_pmos w=36u l=0.5u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u                  ; 6 of 12 units
XMREFIN cmc vcm tail tail sg13_lv_pmos w=36u l=0.5u ng=6 as=12.24p ad=12.24p ps=76.08u pd=76.08u                         ; 6 of 12 units

* trim mirror
* the sense half's current is taken back out of cmc, so the pair adds nothing at balance
XMTRIMD trim trim vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=3.42p ad=6.12p ps=18.76u pd=37.36u                        ; output sink finger, near the replica's density
XMTRIM cmc trim vss vss sg13_lv_nmos w=18u l=0.5u ng=2 as=3.42p ad=3.42p ps=18.76u pd=18.76u                          ; same as its diode

* power-down clamps
XMPDREF ibp pdb avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; switch
XMPDCMC cmc pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; switch
.ends eggdoc_cmfb
