* wake body with the sequencer in d_cosim, shared by the decks at each alpha code
.include benches/wake_stimulus.inc

* sequencer
* rst_n is taken from vddd itself, so it acts as the power-on reset. One
* threshold for both levels keeps x off the clock, where 0-x-1 would clock twice.
ain [clk vddd en alpha3 alpha2 alpha1 alpha0] [d_clk d_rst_n d_en d_alpha3 d_alpha2 d_alpha1 d_alpha0] pins
.model pins adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p
aseq [d_clk d_rst_n d_en d_alpha3 d_alpha2 d_alpha1 d_alpha0]
+ [d_en_bias d_en_amp d_clamp d_ready d_alpha_err d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1]
+ wake_seq
.model wake_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq_cosim.vvp"] delay=0.2n
aout [d_en_bias d_en_amp d_clamp d_ready d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1]
+ [en_bias en_amp clamp ready sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1] levels
.model levels dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n

.include benches/wake_control.inc
