* a1 integrating amplifier
.subckt a1 inp inn out en pbias vdda vssa

* enable
xinvp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvn enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbn pbias en pg vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* At slow_cold both switch halves are barely on with pbias mid-rail, and 2u left pg lagging pbias
* enough to cost 8 dB of supply rejection at 1 MHz.
xsbp pbias enb pg vdda sg13_lv_pmos w=10u l=0.13u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xoffp pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffn o1 enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input stage, a2's tail source and pair
* 49 mv above saturation at slow_cold (40 mv with vref at 0.36 v), drawn as two 50u ng=10 halves
* on either side of xm7
xm5a tail pg vdda vdda sg13_lv_pmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
xm5b tail pg vdda vdda sg13_lv_pmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
* each pair device is two ng=2 halves in common centroid (22.4u ng=4 in all)
xm1a d1 inn tail tail sg13_lv_pmos w=11.2u l=0.7u ng=2 ad=2.128p as=3.808p pd=11.96u ps=23.76u
xm1b d1 inn tail tail sg13_lv_pmos w=11.2u l=0.7u ng=2 ad=2.128p as=3.808p pd=11.96u ps=23.76u
xm2a o1 inp tail tail sg13_lv_pmos w=11.2u l=0.7u ng=2 ad=2.128p as=3.808p pd=11.96u ps=23.76u
xm2b o1 inp tail tail sg13_lv_pmos w=11.2u l=0.7u ng=2 ad=2.128p as=3.808p pd=11.96u ps=23.76u

* mirror
* 0.4u long, because at 0.5u the second pole fell to 30 times the gain-bandwidth at fast_hot.
* 24u wide for an offset sigma of 1.37 mv at tt on the schematic (1.47 mv at 19.2u, 30 samples),
* drawn as 12u ng=2 halves interdigitated with xm6
xm3a d1 d1 s3 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm3b d1 d1 s3 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm4a o1 d1 s4 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm4b o1 d1 s4 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
* 1.6k drops 75 mv at tt and 108 mv at fast_hot
xr3 s3 vssa vssa rppd w=2u l=11.92u
xr4 s4 vssa vssa rppd w=2u l=11.92u

* output stage
* xm6 with xr6a and xr6b is xm4 at twice its width and current, so o1 follows d1 over the
* corners. Its drain sits 97 mv above saturation at fast_hot.
xm6a out o1 s6 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm6b out o1 s6 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm6c out o1 s6 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xm6d out o1 s6 vssa sg13_lv_nmos w=12u l=0.4u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xr6a s6 vssa vssa rppd w=2u l=11.92u
xr6b s6 vssa vssa rppd w=2u l=11.92u
* a copy of xm5 between its halves, so the two carry equal currents
xm7a n7 pg vdda vdda sg13_lv_pmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
xm7b n7 pg vdda vdda sg13_lv_pmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u
* The cascode runs at the pair's current density with its gate on inp, so xm7 sees xm5's
* drain voltage. Without it xm7 carried 5 to 15 % more than xm5 over the corners.
xm8 out inp n7 n7 sg13_lv_pmos w=44.8u l=0.7u ng=8 ad=8.512p as=10.192p pd=47.84u ps=59.64u

* compensation
* 2.0k puts a left-half-plane zero near 50 mhz, which holds the second pole at 32 times the
* gain-bandwidth at fast_hot when extracted (31.6 times at 1.8k on the schematic).
xrz o1 cz vssa rppd w=2u l=15.5u
* 4.6 pf gives w1/w2 of 0.0751 to 0.0808 over the corners. When the bias or a2 moves w2,
* this is the one value to scale.
xcc cz out cap_cmim w=55.4u l=55.4u
.ends a1
