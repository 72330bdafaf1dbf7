.subckt eggdoc_gain_bank avdd vss inp inn vgp vgn outp outn g0 g1

* gain decoder
xnorp1 nor1 g1 avdd avdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic, l 0.2u for low leakage
xnorp2 t1 g0 nor1 avdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic, l 0.2u for low leakage
xnorn1 t1 g1 vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic, l 0.2u for low leakage
xnorn2 t1 g0 vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic, l 0.2u for low leakage
xinvp t2 g1 avdd avdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic, l 0.2u for low leakage
xinvn t2 g1 vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic, l 0.2u for low leakage
xnandp1 t3 g1 avdd avdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic, l 0.2u for low leakage
xnandp2 t3 g0 avdd avdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic, l 0.2u for low leakage
xnandn1 t3 g1 nand1 vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic, l 0.2u for low leakage
xnandn2 nand1 g0 vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic, l 0.2u for low leakage

* vgp input and feedback
xrinp inp vgp vss rppd w=2u l=15.2u  ; rin, one 2 kohm unit
xrfpa1 outn fpa1 vss rppd w=2u l=15.2u  ; permanent 8r, 8 units in series
xrfpa2 fpa1 fpa2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpa3 fpa2 fpa3 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpa4 fpa3 fpa4 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpa5 fpa4 fpa5 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpa6 fpa5 fpa6 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpa7 fpa6 fpa7 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpa8 fpa7 vgp vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpb1 outn fpb1 vss rppd w=2u l=15.2u  ; switched 8r
xrfpb2 fpb1 fpb2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpb3 fpb2 fpb3 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpb4 fpb3 fpb4 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpb5 fpb4 fpb5 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpb6 fpb5 fpb6 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpb7 fpb6 fpb7 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpb8 fpb7 sp8 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpc1 outn fpc1 vss rppd w=2u l=15.2u  ; switched 4r
xrfpc2 fpc1 fpc2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpc3 fpc2 fpc3 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpc4 fpc3 sp4 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfpd1 outn fpd1 vss rppd w=2u l=15.2u  ; switched 2r
xrfpd2 fpd1 sp2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xswp8 vgp t3 sp8 vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; 69 ohm at ss_cold, 0.43% of 8r
xswp4 vgp t2 sp4 vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 35 ohm at ss_cold, 0.43% of 4r
xswp2 vgp t1 sp2 vss sg13_lv_nmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; 17 ohm at ss_cold, 0.43% of 2r

* vgn input and feedback
xrinn inn vgn vss rppd w=2u l=15.2u  ; rin, one 2 kohm unit
xrfna1 outp fna1 vss rppd w=2u l=15.2u  ; permanent 8r, 8 units in series
xrfna2 fna1 fna2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfna3 fna2 fna3 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfna4 fna3 fna4 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfna5 fna4 fna5 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfna6 fna5 fna6 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfna7 fna6 fna7 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfna8 fna7 vgn vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnb1 outp fnb1 vss rppd w=2u l=15.2u  ; switched 8r
xrfnb2 fnb1 fnb2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnb3 fnb2 fnb3 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnb4 fnb3 fnb4 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnb5 fnb4 fnb5 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnb6 fnb5 fnb6 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnb7 fnb6 fnb7 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnb8 fnb7 sn8 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnc1 outp fnc1 vss rppd w=2u l=15.2u  ; switched 4r
xrfnc2 fnc1 fnc2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnc3 fnc2 fnc3 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnc4 fnc3 sn4 vss rppd w=2u l=15.2u  ; 2 kohm unit
xrfnd1 outp fnd1 vss rppd w=2u l=15.2u  ; switched 2r
xrfnd2 fnd1 sn2 vss rppd w=2u l=15.2u  ; 2 kohm unit
xswn8 vgn t3 sn8 vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; 69 ohm at ss_cold, 0.43% of 8r
xswn4 vgn t2 sn4 vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 35 ohm at ss_cold, 0.43% of 4r
xswn2 vgn t1 sn2 vss sg13_lv_nmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u  ; 17 ohm at ss_cold, 0.43% of 2r

* differential shunt arms
xrsh2p vgp m2p vss rppd w=2u l=15.2u  ; 2r arm, one unit a side
xrsh2n vgn m2n vss rppd w=2u l=15.2u  ; 2r arm, one unit a side
xsh2 m2p t3 m2n vss sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; 111 ohm at ss_cold, 2.8% of 2r
xrsh1p vgp m1p vss rppd w=2u l=15.2u m=2  ; r arm, two units a side
xrsh1n vgn m1n vss rppd w=2u l=15.2u m=2  ; r arm, two units a side
xsh1 m1p t2 m1n vss sg13_lv_nmos w=48u l=0.13u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u  ; 56 ohm at ss_cold, 2.8% of r
xrsh0p vgp m0p vss rppd w=2u l=15.2u m=4  ; r/2 arm, four units a side
xrsh0n vgn m0n vss rppd w=2u l=15.2u m=4  ; r/2 arm, four units a side
xsh0 m0p t1 m0n vss sg13_lv_nmos w=96u l=0.13u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u  ; 28 ohm at ss_cold, 2.8% of r/2


.ends eggdoc_gain_bank
