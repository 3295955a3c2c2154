* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}

* vin from a 50 ohm source
rsource src vin 50

* device under test
xdut vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 vdda 0 vddd 0 schkomp

* next stage: closed sampling switch into 2 pF
xsample_n vout vdda sample 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsample_p vout 0 sample vdda sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsample_c sample 0 cap_cmim w=36.5u l=36.5u

* tap select, tied to vddd or vssd
vsel1 sel1 0 {code == 1 ? vddd : 0}
vsel2 sel2 0 {code == 2 ? vddd : 0}
vsel3 sel3 0 {code == 3 ? vddd : 0}
vsel4 sel4 0 {code == 4 ? vddd : 0}
vsel5 sel5 0 {code == 5 ? vddd : 0}
vsel6 sel6 0 {code == 6 ? vddd : 0}
vsel7 sel7 0 {code == 7 ? vddd : 0}
vsel8 sel8 0 {code == 8 ? vddd : 0}
vsel9 sel9 0 {code == 9 ? vddd : 0}
vsel10 sel10 0 {code == 10 ? vddd : 0}
vsel11 sel11 0 {code == 11 ? vddd : 0}

