* schkomp analog macro

* aout is a2's output, tied to vout in schkomp; a loop bench breaks it there
.subckt schkomp_core vin vout aout vref en_bias_b en_amp_b clamp_b sel1_b sel2_b sel3_b
+ sel4_b sel5_b sel6_b sel7_b sel8_b sel9_b sel10_b sel11_b vdda vssa

xbias en_bias_b pbias1 pbias2 vdda vssa bias
xa1 vref sum v1 en_amp_b pbias1 vdda vssa a1
xladder v1 vref tap sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b sel7_b sel8_b sel9_b
+ sel10_b sel11_b vdda vssa alpha_ladder
xa2 tap sum aout en_amp_b pbias2 vdda vssa a2
xfeedback vin sum vout clamp_b vdda vssa feedback

* wire loads between the blocks, estimated; the drawn cells carry their own wiring
xw_sum sum vssa cparasitic c=15f
xw_v1 v1 vssa cparasitic c=20f
xw_tap tap vssa cparasitic c=10f
xw_vout vout vssa cparasitic c=30f
xw_pbias1 pbias1 vssa cparasitic c=20f
xw_pbias2 pbias2 vssa cparasitic c=20f
xw_en_bias en_bias_b vssa cparasitic c=10f
xw_en_amp en_amp_b vssa cparasitic c=25f
xw_clamp clamp_b vssa cparasitic c=15f
xw_vref vref vssa cparasitic c=15f
xw_sel1 sel1_b vssa cparasitic c=5f
xw_sel2 sel2_b vssa cparasitic c=5f
xw_sel3 sel3_b vssa cparasitic c=5f
xw_sel4 sel4_b vssa cparasitic c=5f
xw_sel5 sel5_b vssa cparasitic c=5f
xw_sel6 sel6_b vssa cparasitic c=5f
xw_sel7 sel7_b vssa cparasitic c=5f
xw_sel8 sel8_b vssa cparasitic c=5f
xw_sel9 sel9_b vssa cparasitic c=5f
xw_sel10 sel10_b vssa cparasitic c=5f
xw_sel11 sel11_b vssa cparasitic c=5f

.ends schkomp_core

.subckt schkomp vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 sel8 sel9 sel10 sel11 vdda vssa vddd vssd

* control buffers
xbuf_bias en_bias_b en_bias vddd vssd sg13g2_buf_2
xbuf_amp en_amp_b en_amp vddd vssd sg13g2_buf_2
xbuf_clamp clamp_b clamp vddd vssd sg13g2_buf_2
xbuf_sel1 sel1_b sel1 vddd vssd sg13g2_buf_1
xbuf_sel2 sel2_b sel2 vddd vssd sg13g2_buf_1
xbuf_sel3 sel3_b sel3 vddd vssd sg13g2_buf_1
xbuf_sel4 sel4_b sel4 vddd vssd sg13g2_buf_1
xbuf_sel5 sel5_b sel5 vddd vssd sg13g2_buf_1
xbuf_sel6 sel6_b sel6 vddd vssd sg13g2_buf_1
xbuf_sel7 sel7_b sel7 vddd vssd sg13g2_buf_1
xbuf_sel8 sel8_b sel8 vddd vssd sg13g2_buf_1
xbuf_sel9 sel9_b sel9 vddd vssd sg13g2_buf_1
xbuf_sel10 sel10_b sel10 vddd vssd sg13g2_buf_1
xbuf_sel11 sel11_b sel11 vddd vssd sg13g2_buf_1

* core
xcore vin vout vout vref en_bias_b en_amp_b clamp_b sel1_b sel2_b sel3_b sel4_b sel5_b
+ sel6_b sel7_b sel8_b sel9_b sel10_b sel11_b vdda vssa schkomp_core

.ends schkomp
