* alpha_ladder
.subckt alpha_ladder top foot tap sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 vdda vssa

* eleven 750 ohm units, each two 375 ohm halves (340 ohm body and two 17.6 ohm heads at tt).
* The unit sets the tap pole at code 6, drawn: 284 mhz or 11.7 omegat at slow_cold and 484 mhz or
* 12.9 omegat at fast_hot (1k units gave 10.7 omegat at fast_hot on the schematic). The drawn
* return between the halves adds about 26 ohm to every unit alike.
xr1a foot h1 vssa rppd w=2u l=2.63u
xr1b h1 t1 vssa rppd w=2u l=2.63u
xr2a t1 h2 vssa rppd w=2u l=2.63u
xr2b h2 t2 vssa rppd w=2u l=2.63u
xr3a t2 h3 vssa rppd w=2u l=2.63u
xr3b h3 t3 vssa rppd w=2u l=2.63u
xr4a t3 h4 vssa rppd w=2u l=2.63u
xr4b h4 t4 vssa rppd w=2u l=2.63u
xr5a t4 h5 vssa rppd w=2u l=2.63u
xr5b h5 t5 vssa rppd w=2u l=2.63u
xr6a t5 h6 vssa rppd w=2u l=2.63u
xr6b h6 t6 vssa rppd w=2u l=2.63u
xr7a t6 h7 vssa rppd w=2u l=2.63u
xr7b h7 t7 vssa rppd w=2u l=2.63u
xr8a t7 h8 vssa rppd w=2u l=2.63u
xr8b h8 t8 vssa rppd w=2u l=2.63u
xr9a t8 h9 vssa rppd w=2u l=2.63u
xr9b h9 t9 vssa rppd w=2u l=2.63u
xr10a t9 h10 vssa rppd w=2u l=2.63u
xr10b h10 t10 vssa rppd w=2u l=2.63u
xr11a t10 h11 vssa rppd w=2u l=2.63u
xr11b h11 top vssa rppd w=2u l=2.63u

* end dummies, one half each, tied to vssa
xd1 vssa vssa vssa rppd w=2u l=2.63u
xd2 vssa vssa vssa rppd w=2u l=2.63u

* tap gates
* The taps sit near 0.35 v, where the nmos conducts, so the pmos stays small. At 1.5u the nmos
* drops the code 6 pole to 281 mhz at slow_cold, and wider ones lower it at fast_hot.
xn1 t1 sel1 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1 t1 selb1 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 t2 sel2 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 t2 selb2 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn3 t3 sel3 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp3 t3 selb3 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn4 t4 sel4 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4 t4 selb4 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn5 t5 sel5 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp5 t5 selb5 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn6 t6 sel6 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp6 t6 selb6 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn7 t7 sel7 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp7 t7 selb7 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn8 t8 sel8 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp8 t8 selb8 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn9 t9 sel9 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp9 t9 selb9 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn10 t10 sel10 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp10 t10 selb10 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn11 top sel11 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp11 top selb11 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* select inverters
xip1 selb1 sel1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin1 selb1 sel1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip2 selb2 sel2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin2 selb2 sel2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip3 selb3 sel3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin3 selb3 sel3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip4 selb4 sel4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin4 selb4 sel4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip5 selb5 sel5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin5 selb5 sel5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip6 selb6 sel6 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin6 selb6 sel6 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip7 selb7 sel7 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin7 selb7 sel7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip8 selb8 sel8 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin8 selb8 sel8 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip9 selb9 sel9 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin9 selb9 sel9 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip10 selb10 sel10 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin10 selb10 sel10 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip11 selb11 sel11 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin11 selb11 sel11 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends alpha_ladder
