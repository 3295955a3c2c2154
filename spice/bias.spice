* bias
.subckt bias en pbias1 pbias2 vdda vssa

* core pair, ratio 4
* unit at a2's pair current density (4.8 ua in 2.24 um against 48 ua in 22.4 um at tt), l as the pair
* The core is four units wide, because at one unit its noise reached a1 through pbias1 as 15.5 of
* the 25.4 nV/rtHz at slow_cold (7.7 of 21.5 at four units, for 29 ua more at tt).
xp1 pg pg vdda vdda sg13_lv_pmos w=8.96u l=0.7u ng=4 ad=1.702p as=2.374p pd=10.48u ps=15.56u
xp2 nb pg ps ps sg13_lv_pmos w=35.84u l=0.7u ng=16 ad=6.81p as=7.482p pd=41.92u ps=47u
* 23.5 kohm units at tt, unit current 3.2, 4.8 and 6.8 ua at slow_cold, tt and fast_hot.
* Four separate units, since one 4u wide body left the tails 2 % short.
xr1 vdda ps vssa rppd w=1u l=90u
xr2 vdda ps vssa rppd w=1u l=90u
xr3 vdda ps vssa rppd w=1u l=90u
xr4 vdda ps vssa rppd w=1u l=90u

* core mirror
* Wide-swing cascode, because a diode-stacked cascode left xc2 11 mV above saturation at slow_cold.
* It holds the unit current's rise from 1.08 to 1.32 V to 3 % (14 % with no cascode).
xn1 d1 nb vssa vssa sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xn2 d2 nb vssa vssa sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* xc1 sits inside the diode loop and may enter triode at fast_hot, which only moves d1
xc1 nb nc d1 vssa sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xc2 pg nc d2 vssa sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* cascode gate
* a narrow diode puts d1 0.16 V above ground at slow_cold, 26 mV above saturation
xpc nc pg vdda vdda sg13_lv_pmos w=2.24u l=0.7u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xcb nc nc vssa vssa sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* line reference gate
* vr is 0.37, 0.28 and 0.21 V at slow_cold, tt and fast_hot. At slow_cold, where the tails are
* shortest of headroom, it sits within 20 mV of the inputs' 0.35 V, so each line replica sees its
* tail's drain voltage and both leave vdda together. The 1.4u diode put vr at 0.44 V there and
* left xp3 and xp4 in triode: pbias moved 1.21 times vdda and the output 18 dB below it at 1 MHz.
xpr vr pg vdda vdda sg13_lv_pmos w=2.24u l=0.7u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xnr vr vr vssa vssa sg13_lv_nmos w=8.4u l=0.5u ng=6 ad=1.596p as=2.016p pd=10.68u ps=14.08u

* pbias1 line, 3 units
xn3 n3 nb vssa vssa sg13_lv_nmos w=6u l=2u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
xc3 pbias1 nc n3 vssa sg13_lv_nmos w=12u l=0.5u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
xq3 pbias1 vr r3 r3 sg13_lv_pmos w=6.72u l=0.7u ng=3 ad=1.613p as=1.613p pd=10.4u ps=10.4u
xp3 r3 pbias1 vdda vdda sg13_lv_pmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u

* pbias2 line, 6 units
xn4 n4 nb vssa vssa sg13_lv_nmos w=12u l=2u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
xc4 pbias2 nc n4 vssa sg13_lv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
* A pair-density device with its gate at vr holds each line diode's drain near the drains of the
* tail sources that it feeds, so the tails get their share of the line current at slow_cold
* (66 ua in a2) and the line follows them when vdda moves. At tt and fast_hot vr is below the
* inputs, and the tails, well clear of triode, get within 2 % of their share.
xq4 pbias2 vr r4 r4 sg13_lv_pmos w=13.44u l=0.7u ng=6 ad=2.554p as=3.226p pd=15.72u ps=20.8u
xp4 r4 pbias2 vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u

* power-down
xpi enb en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xni enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd1 pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpd2 pbias1 en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpd3 pbias2 en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnd1 nb enb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnd2 nc enb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnd3 vr enb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up
* xsw holds dead high until the core passes about a quarter of its current, then draws
* 0.23 to 0.36 ua through xsa while the bias runs, so the start-up stays armed
xsw dead vssa vdda vdda sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* rearms dead while en is low, for a restart after a short power-down
xsr dead en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsa dead nb vssa vssa sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip alive dead vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xin alive dead vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkp1 kx enb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkp2 kick alive kx vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkn1 kick alive vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkn2 kick enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pulls pg down until xsa trips
xs pg kick vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends bias
