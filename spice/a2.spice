* a2 output amplifier
.subckt a2 inp inn out en pbias vdda vssa

* enable
xinvp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbn pbias en pg vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsbp pbias enb pg vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoffp pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn o1 enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input stage
* 20 units, 96 ua at tt and 66 ua at slow_cold, where it is 49 mV above saturation (40 mV with
* vref at 0.36 V)
xm5 tail pg vdda vdda sg13_lv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=108u ps=118u
* gm/id 12.7 at slow_cold and 9.4 at tt, 48 ua at tt
xm1 d1 inn tail tail sg13_lv_pmos w=22.4u l=0.7u ng=4 ad=4.26p as=5.94p pd=23.9u ps=35.7u
xm2 o1 inp tail tail sg13_lv_pmos w=22.4u l=0.7u ng=4 ad=4.26p as=5.94p pd=23.9u ps=35.7u
xm3 d1 d1 vssa vssa sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xm4 o1 d1 vssa vssa sg13_lv_nmos w=6u l=0.3u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u

* output stage
* gm 6.2 mS at slow_cold and tt
xm6 out o1 vssa vssa sg13_lv_nmos w=60u l=0.3u ng=12 ad=11.4p as=12.9p pd=64.6u ps=75.2u
* 88 units, 446 ua at tt with the output at mid-swing (a2 draws 542 ua), saturation voltage
* 0.12 V at slow_cold. 94 units put the power 0.2 % over its 1.6 mW at fast_hot.
xm7 out pg vdda vdda sg13_lv_pmos w=440u l=0.5u ng=88 ad=83.6p as=85.1p pd=473.44u ps=484.04u

* compensation
* 1.4 kohm, left-half-plane zero near 400 MHz
xrz o1 cz vssa rppd w=1u l=5u
* 340 fF, gbw 122, 154 and 188 MHz at slow_cold, tt and fast_hot with the real load
xcc cz out cap_cmim w=15u l=15u

* wiring
xwt tail vssa cparasitic c=10f
xwd d1 vssa cparasitic c=5f
xwo o1 vssa cparasitic c=10f
.ends a2
