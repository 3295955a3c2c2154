* schkomp stand-in with a known first-order response, for the wake measurement
.subckt schkomp vin vout vref en_bias en_amp clamp sel1 sel2 sel3 sel4 sel5 sel6
+ sel7 sel8 sel9 sel10 sel11 vdda vssa vddd vssd

* kit buffers, so the sequencer's lines carry their real load
xbuf_bias en_bias_b en_bias vddd vssd sg13g2_buf_2
xbuf_amp en_amp_b en_amp vddd vssd sg13g2_buf_2
xbuf_clamp clamp_b clamp vddd vssd sg13g2_buf_2

* clamped at vref, then a 0.5 V step with time constant tau_b before toff and tau_a after
btarget target 0 v = v(en_amp_b) > 0.6 && v(clamp_b) < 0.6 ? v(vref) + 4*(v(vref) - v(vin)) : v(vref)
bcharge 0 state i = 1p*(v(target) - v(state)) / (time < toff ? tau_b : tau_a)
cstate state 0 1p
bout vout 0 v = v(state)
.ends schkomp
