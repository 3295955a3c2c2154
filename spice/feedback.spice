* feedback
.subckt feedback in sum out clamp vdda vssa

* gain units, 2.5k each as two 1.25k halves (1.23k body and two 11.7 ohm heads at tt)
* The halves are sized for the gain's matching, since rppd mismatch falls with the square root of
* the area. At 3u by 14.21u (42.6 um2) a half spreads by about 0.25 %, rin by 0.17 % and rf by
* 0.09 %, so the gain by 0.19 % (sigma). The network then puts 17 ff on sum at fast_hot (3 ff with
* the former 1u units), and wider halves would cost the summing-node pole more. Each half is its
* own instance, so that each draws its own mismatch.
xrin1 in i1 vssa rppd w=3u l=14.21u
xrin2 i1 sum vssa rppd w=3u l=14.21u
xrf1 sum f1 vssa rppd w=3u l=14.21u
xrf2 f1 f2 vssa rppd w=3u l=14.21u
xrf3 f2 f3 vssa rppd w=3u l=14.21u
xrf4 f3 f4 vssa rppd w=3u l=14.21u
xrf5 f4 f5 vssa rppd w=3u l=14.21u
xrf6 f5 f6 vssa rppd w=3u l=14.21u
xrf7 f6 f7 vssa rppd w=3u l=14.21u
xrf8 f7 out vssa rppd w=3u l=14.21u

* clamp gate across rf, 350 ohm at tt and 860 ohm at slow_cold, 8 ff on sum
xn out clamp sum vssa sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xp out clampb sum vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xip clampb clamp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin clampb clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends feedback
