* alpha_ladder
.subckt alpha_ladder top foot tap sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 vdda vssa

* eleven 2k units, each two 1k halves (930 ohm body and two 35 ohm heads at tt)
xr1a foot h1 vssa rppd w=1u l=3.62u
xr1b h1 t1 vssa rppd w=1u l=3.62u
xr2a t1 h2 vssa rppd w=1u l=3.62u
xr2b h2 t2 vssa rppd w=1u l=3.62u
xr3a t2 h3 vssa rppd w=1u l=3.62u
xr3b h3 t3 vssa rppd w=1u l=3.62u
xr4a t3 h4 vssa rppd w=1u l=3.62u
xr4b h4 t4 vssa rppd w=1u l=3.62u
xr5a t4 h5 vssa rppd w=1u l=3.62u
xr5b h5 t5 vssa rppd w=1u l=3.62u
xr6a t5 h6 vssa rppd w=1u l=3.62u
xr6b h6 t6 vssa rppd w=1u l=3.62u
xr7a t6 h7 vssa rppd w=1u l=3.62u
xr7b h7 t7 vssa rppd w=1u l=3.62u
xr8a t7 h8 vssa rppd w=1u l=3.62u
xr8b h8 t8 vssa rppd w=1u l=3.62u
xr9a t8 h9 vssa rppd w=1u l=3.62u
xr9b h9 t9 vssa rppd w=1u l=3.62u
xr10a t9 h10 vssa rppd w=1u l=3.62u
xr10b h10 t10 vssa rppd w=1u l=3.62u
xr11a t10 h11 vssa rppd w=1u l=3.62u
xr11b h11 top vssa rppd w=1u l=3.62u

* end dummies, one half each, tied to vssa
xd1 vssa vssa vssa rppd w=1u l=3.62u
xd2 vssa vssa vssa rppd w=1u l=3.62u

* tap gates
* the taps sit near 0.35 v, where the nmos conducts, so the pmos stays small to spare the tap node.
* nmos 2u puts the code 6 tap pole at 330 mhz at fast_hot against 50 ff on the tap. a2's pair
* device has about 113 ff of gate, so the pole in circuit sits lower.
xn1 t1 sel1 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp1 t1 selb1 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn2 t2 sel2 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp2 t2 selb2 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn3 t3 sel3 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp3 t3 selb3 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn4 t4 sel4 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp4 t4 selb4 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn5 t5 sel5 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp5 t5 selb5 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn6 t6 sel6 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp6 t6 selb6 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn7 t7 sel7 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp7 t7 selb7 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn8 t8 sel8 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp8 t8 selb8 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn9 t9 sel9 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp9 t9 selb9 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn10 t10 sel10 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp10 t10 selb10 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xn11 top sel11 tap vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xp11 top selb11 tap vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* select inverters
xip1 selb1 sel1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin1 selb1 sel1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip2 selb2 sel2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin2 selb2 sel2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip3 selb3 sel3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin3 selb3 sel3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip4 selb4 sel4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin4 selb4 sel4 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip5 selb5 sel5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin5 selb5 sel5 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip6 selb6 sel6 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin6 selb6 sel6 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip7 selb7 sel7 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin7 selb7 sel7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip8 selb8 sel8 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin8 selb8 sel8 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip9 selb9 sel9 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin9 selb9 sel9 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip10 selb10 sel10 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin10 selb10 sel10 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip11 selb11 sel11 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin11 selb11 sel11 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends alpha_ladder
