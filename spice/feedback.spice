* feedback
.subckt feedback in sum out clamp vdda vssa

* gain units, 2.5k each (2.43k body and two 35 ohm heads at tt)
xrin in sum vssa rppd w=1u l=9.46u
xrf1 sum f1 vssa rppd w=1u l=9.46u
xrf2 f1 f2 vssa rppd w=1u l=9.46u
xrf3 f2 f3 vssa rppd w=1u l=9.46u
xrf4 f3 out vssa rppd w=1u l=9.46u

* clamp gate across rf, 350 ohm at tt and 860 ohm at slow_cold, 8 ff on sum
xn out clamp sum vssa sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xp out clampb sum vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xip clampb clamp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin clampb clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends feedback
