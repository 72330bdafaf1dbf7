.subckt eggdoc_bias avdd vss pd ibp_op ibn_op ibp_cm ibp_inj ibp_can

* power-down inverter
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic, long l for low leakage
xinvp pdb pd avdd avdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic, long l for low leakage

* beta multiplier core
xcore1 vn vn foot vss sg13_lv_nmos w=1u l=2u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; diode, 5 units near 1 ua each
xcore2 vp vn vs vss sg13_lv_nmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; k=4 against the diode
xrs vs foot vss rppd w=1u l=62u  ; 16 kohm, 4.6 ua core at tt
xcore3 vn vp avdd avdd sg13_lv_pmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror, long l for vds match
xcore4 vp vp avdd avdd sg13_lv_pmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; diode, same size as the mirror

* start-up
xsup x pd avdd avdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up, under 1 ua
xsense x vn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds x low once vn is up
xkick vp x vn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls vp toward vn, reverse biased when running
xsclr x pd vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears x in power-down

* power-down clamps
* the footer keeps the off sinks from leaking the clamped pmos gate lines to ground
xfoot foot pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=26u pd=22u  ; under 1 mv at 60 ua
xclp vp pdb avdd avdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pmos gates to avdd
xcln vn pd vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nmos gates to vss

* outputs
xop ibp_op vn foot vss sg13_lv_nmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 ua sink
xcm ibp_cm vn foot vss sg13_lv_nmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 20 ua sink
xinj ibp_inj vn foot vss sg13_lv_nmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 ua sink
xcan ibp_can vn foot vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 ua sink, one unit
xibn ibn_op vp avdd avdd sg13_lv_pmos w=2u l=2u m=9 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 ua source, one unit over for sink vds offset


.ends eggdoc_bias
