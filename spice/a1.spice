* a1 integrating amplifier
.subckt a1 inp inn out en pbias vdda vssa

* enable
xinvp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbn pbias en pg vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsbp pbias enb pg vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoffp pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn o1 enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input stage, a2's tail source and pair
* 69 mv above saturation at slow_cold
xm5 tail pg vdda vdda sg13_lv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
xm1 d1 inn tail tail sg13_lv_pmos w=22.4u l=0.7u ng=4 ad=4.256p as=5.936p pd=23.92u ps=35.72u
xm2 o1 inp tail tail sg13_lv_pmos w=22.4u l=0.7u ng=4 ad=4.256p as=5.936p pd=23.92u ps=35.72u

* mirror
* 0.4u long, because at 0.5u the second pole fell to 30 times the gain-bandwidth at fast_hot.
* 24u wide for an offset sigma of 1.37 mv at tt (1.47 mv at 19.2u).
xm3 d1 d1 s3 vssa sg13_lv_nmos w=24u l=0.4u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xm4 o1 d1 s4 vssa sg13_lv_nmos w=24u l=0.4u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* 1.6k drops 75 mv at tt and 108 mv at fast_hot
xr3 s3 vssa vssa rppd w=2u l=11.92u
xr4 s4 vssa vssa rppd w=2u l=11.92u

* output stage
* xm6 with xr6a and xr6b is xm4 at twice its width and current, so o1 follows d1 over the
* corners. Its drain sits 84 mv above saturation at fast_hot.
xm6 out o1 s6 vssa sg13_lv_nmos w=48u l=0.4u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xr6a s6 vssa vssa rppd w=2u l=11.92u
xr6b s6 vssa vssa rppd w=2u l=11.92u
xm7 n7 pg vdda vdda sg13_lv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
* The cascode runs at the pair's current density with its gate on inp, so xm7 sees xm5's
* drain voltage. Without it xm7 carried 5 to 15 % more than xm5 over the corners.
xm8 out inp n7 n7 sg13_lv_pmos w=44.8u l=0.7u ng=8 ad=8.512p as=10.192p pd=47.84u ps=59.64u

* compensation
* 2.0k puts a left-half-plane zero near 50 mhz, which holds the second pole at 34 times the
* gain-bandwidth at fast_hot (31.6 times at 1.8k).
xrz o1 cz vssa rppd w=2u l=15.5u
* 4.6 pf gives w1/w2 of 0.0755 to 0.0803 over the corners. When the bias or a2 moves w2,
* this is the one value to scale.
xcc cz out cap_cmim w=55.4u l=55.4u

* wiring
xwt tail vssa cparasitic c=10f
xwd d1 vssa cparasitic c=5f
xwo o1 vssa cparasitic c=10f
xwn n7 vssa cparasitic c=5f
.ends a1
