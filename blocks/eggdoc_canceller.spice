.subckt eggdoc_canceller avdd vss pd cancel_en cancel_fast outp outn xp xn vcm ibp_inj ibp_can

* control inverters
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; logic
xpdp pdb pd avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; logic
xenn enb cancel_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; logic
xenp enb cancel_en avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; logic
xfan fastb cancel_fast vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; logic
xfap fastb cancel_fast avdd avdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; logic

* integrator reference, 1/100 of ibp_can in slow mode and all of it in fast mode
xref ibp_can ibp_can avdd avdd sg13_lv_pmos w=1u l=2u m=100 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 100 units, 1 ua
xslow vbn ibp_can avdd avdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one unit, slow leg
xfast fastd ibp_can avdd avdd sg13_lv_pmos w=1u l=2u m=99 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 99 units, fast leg
xfsw vbn fastb fastd avdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; series switch, long for hot leakage
xnb vbn vbn vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reference diode, iu, dense against hot leakage
xnt vbp vbn vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; iu into the p diode
xpb vbp vbp avdd avdd sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; tail diode, iu
xncb vbpc vbn vss vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; iu/4 for the cascode bias
xpcb vbpc vbpc avdd avdd sg13_lv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 1/64 of the cascode density

* integrator input pair and diodes
xtail ti vbp avdd avdd sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; iu
xinp d1 outp ti avdd sg13_lv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; weak inversion at the fast current, well on avdd so that its leakage stays off the 10 na tail
xinn d2 outn ti avdd sg13_lv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; weak inversion at the fast current, well on avdd so that its leakage stays off the 10 na tail
xd1 d1 d1 vss vss sg13_lv_nmos w=1u l=16u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; iu/2, long for vgs when slow and hot, small enough to keep the d1 pole above the fast loop
xd2 d2 d2 vss vss sg13_lv_nmos w=1u l=16u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; iu/2, long for vgs when slow and hot, small enough to keep the d1 pole above the fast loop

* integrator outputs onto coc, sinks mirror half the pair current
xo1 cocn d1 vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of the diode, iu/4
xo2 cocp d2 vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of the diode, iu/4
xlp lp vcmfb avdd avdd sg13_lv_pmos w=1u l=2u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1:1 with the cm diode, iu/4
xln ln vcmfb avdd avdd sg13_lv_pmos w=1u l=2u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1:1 with the cm diode, iu/4
xlcp cocp vbpc lp avdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cascode, 0.1 v or more across the load
xlcn cocn vbpc ln avdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cascode, 0.1 v or more across the load

* coc common mode, about 80 mv below vcm with the sense side taking a quarter of each tail
xcta ta vbp avdd avdd sg13_lv_pmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; iu/2
xctb tb vbp avdd avdd sg13_lv_pmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; iu/2
xsa cmd cocp ta avdd sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; sense, 1/28 of the reference side, well on avdd
xsb cmd cocn tb avdd sg13_lv_pmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; sense, 1/28 of the reference side, well on avdd
xra vss vcm ta avdd sg13_lv_pmos w=5.6u l=1u m=6 as=1.904p ad=1.904p ps=11.88u pd=11.88u  ; reference side, 28 x sense, well on avdd
xrb vss vcm tb avdd sg13_lv_pmos w=5.6u l=1u m=6 as=1.904p ad=1.904p ps=11.88u pd=11.88u  ; reference side, 28 x sense, well on avdd
xcmd cmd cmd vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; iu/4 at balance, long for vgs when slow and hot, short enough to leave the sense pair its drain voltage when fast
xcmm vcmfb cmd vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1:1
xcmp vcmfb vcmfb avdd avdd sg13_lv_pmos w=1u l=2u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; load diode, iu/4

* coc, antiparallel pmos capacitors at zero gate bias plus mim to ground for the common-mode loop
xcf1 cocn cocp cocn cocn sg13_lv_pmos w=10u l=10u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; depletion, flat within 0.1 v of zero
xcf2 cocp cocn cocp cocp sg13_lv_pmos w=10u l=10u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; depletion, flat within 0.1 v of zero
xcgp cocp vss cap_cmim w=15u l=15u  ; common-mode pole below the cm amp poles
xcgn cocn vss cap_cmim w=15u l=15u  ; common-mode pole below the cm amp poles

* hold, a t-switch whose floating middle sits at the coc average
xh1 cocp enb hold vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold, gate about 0.3 v below source when off
xh2 hold enb cocn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; hold, gate about 0.3 v below source when off

* injector, 140 ua tail steered to the pair on coc or to the dummy pair
xid ibp_inj ibp_inj avdd avdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; reference diode, 10 ua
xit it ibp_inj avdd avdd sg13_lv_pmos w=10u l=0.5u m=14 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 140 ua, 90 ua at ss_cold for a 30 mv range
xse si enb it avdd sg13_lv_pmos w=10u l=0.13u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; steering, 20 mv at 100 ua
xsd sd cancel_en it avdd sg13_lv_pmos w=10u l=0.13u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; steering, 20 mv at 100 ua
xjp xp cocp si si sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 85 mv of coc for 26 ua a side
xjn xn cocn si si sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 85 mv of coc for 26 ua a side
xdp xp vss sd sd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; dummy, no differential drive
xdn xn vss sd sd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; dummy, no differential drive

* power-down clamps, nmos diode nodes discharge through their own diodes
xpcan ibp_can pdb avdd avdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp, long for hot leakage
xpinj ibp_inj pdb avdd avdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
xpvbp vbp pdb avdd avdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp, long for hot leakage
xpvbpc vbpc pdb avdd avdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp, long for hot leakage
xpcmfb vcmfb pdb avdd avdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp, long for hot leakage
.ends eggdoc_canceller
