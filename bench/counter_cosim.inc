* Column counter (rtl/counter.sv) in Icarus through d_cosim, with its bridges.
* Vectors list their bits from the most significant down. en is the bias's own input node.
.model cnt_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model cnt_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model cnt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_cosim.vvp"]
Acnt_in [clk rsts en azs cals convs dec] [d_clk d_rst d_en d_az d_cal d_conv d_dec] cnt_in
Acnt [d_clk d_rst d_en d_az d_cal d_conv d_dec]
+ [d_azo d_decq d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_rerr] cnt_logic
Acnt_out [d_azo d_decq d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_rerr]
+ [azod dec_q c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid range_err] cnt_out
Razo azod azo 1k
