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
XMSENSE vss average tail tail sg13_lv_pmos w=66u l=0.5u ng=11 as=13.44p ad=13.44p ps=76.48u pd=76.48u                  ; 11 of 15 units, 3.75x steering range
XMREFIN cmc vcm tail tail sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u                         ; 4 of 15 units
XMDIODE cmc cmc vss vss sg13_lv_nmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u                                    ; one finger of the output sinks' 9 um, 1/20 of each

* power-down clamps
XMPDREF ibp pdb avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; switch
XMPDCMC cmc pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; switch
.ends eggdoc_cmfb
