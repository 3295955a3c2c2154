* bias
.subckt bias en pbias1 pbias2 vdda vssa

* core mirror, l=2u for supply drift, no longer so that pg stays light for start-up
xp1 nc pg vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3p as=3p pd=20.6u ps=20.6u
xp2 pg pg vdda vdda sg13_lv_pmos w=10u l=2u ng=1 ad=3p as=3p pd=20.6u ps=20.6u

* core pair, ratio 4, gm/id 15 at slow_cold and 10 at tt
xn1 ng ng vssa vssa sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn2a nd ng nr vssa sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn2b nd ng nr vssa sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn2c nd ng nr vssa sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xn2d nd ng nr vssa sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* 18.3k sets iu to 5 ua at tt
xr nr vssa vssa rppd w=1u l=70.5u

* cascodes
* these hold every ng-gated drain near ng, which cuts the core's drift over 1.08 to 1.32 v from 10 % to 2 %
xc1 nc nc ng vssa sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xc2 pg nc nd vssa sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* pbias1 line, 2 units
xn3 n3 ng vssa vssa sg13_lv_nmos w=4u l=2u ng=2 ad=1.2p as=1.2p pd=9.2u ps=9.2u
xc3 pbias1 nc n3 vssa sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=17.2u ps=17.2u
xp3 pbias1 pbias1 vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 ad=3p as=3p pd=21.2u ps=21.2u

* pbias2 line, 6 units to slew the gates of a2 current sources (about 1.8 pf) at start-up
xn4 n4 ng vssa vssa sg13_lv_nmos w=12u l=2u ng=6 ad=3.6p as=3.6p pd=27.6u ps=27.6u
xc4 pbias2 nc n4 vssa sg13_lv_nmos w=24u l=0.5u ng=6 ad=7.2p as=7.2p pd=51.6u ps=51.6u
xp4 pbias2 pbias2 vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6 ad=9p as=9p pd=63.6u ps=63.6u

* power-down
xpi enb en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xni enb en vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xpd1 pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xpd2 pbias1 en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xpd3 pbias2 en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xnd1 ng enb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xnd2 nc enb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* start-up
* xsw holds dead high until the core reaches about a quarter of its current, and then draws 0.2 to 0.5 ua
* through xsa while the bias runs, so the start-up stays armed should the core ever collapse
xsw dead vssa vdda vdda sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xsa dead ng vssa vssa sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xip alive dead vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin alive dead vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xkp1 kx enb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xkp2 kick alive kx vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xkn1 kick alive vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xkn2 kick enb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* pulls pg down until xsa trips
xs pg kick vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
.ends bias
