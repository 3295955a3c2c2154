* a1 integrating amplifier
.subckt a1 inp inn out en pbias vdda vssa

* enable
xinvp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbn pbias en pg vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsbp pbias enb pg vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoffp pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn o1 enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input stage, half of a2's
xm5 tail pg vdda vdda sg13_lv_pmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
* same fingers as a2's pair
xm1 d1 inn tail tail sg13_lv_pmos w=11.2u l=0.7u ng=2 ad=2.13p as=3.81p pd=12u ps=23.8u
xm2 o1 inp tail tail sg13_lv_pmos w=11.2u l=0.7u ng=2 ad=2.13p as=3.81p pd=12u ps=23.8u

* mirror
* The 3.2 kohm source resistors halve the mirror's share of the offset. They drop 75 mV at tt and
* 110 mV at fast_hot, and no more can be taken, because o1 sits at about 0.35 V and xm4 is then
* only 45 mV above saturation.
xm3 d1 d1 s3 vssa sg13_lv_nmos w=12u l=2.5u ng=2 ad=2.28p as=4.08p pd=12.8u ps=25.4u
xm4 o1 d1 s4 vssa sg13_lv_nmos w=12u l=2.5u ng=2 ad=2.28p as=4.08p pd=12.8u ps=25.4u
xr3 s3 vssa vssa rppd w=1u l=12u
xr4 s4 vssa vssa rppd w=1u l=12u

* output stage
* gm 390 uS at tt, second pole above 30 x gbw
xm6 out o1 vssa vssa sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm7 out pg vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u

* compensation
* The Miller cap is seven times a2's, so the right-half-plane zero gm6/cc would sit at about twice
* a1's own gbw.
* rz is kept 1.06 to 1.25 times 1/gm6 over the corners, which leaves a left-half-plane zero
* above 100 MHz instead.
xrz o1 cz vssa rppd w=1u l=11.5u
* 2.5 pF, sets w1/w2 = 0.0788 against a2
xcc cz out cap_cmim w=40.6u l=40.6u

* wiring
xwt tail vssa cparasitic c=5f
xwd d1 vssa cparasitic c=5f
xwo o1 vssa cparasitic c=5f
.ends a1
