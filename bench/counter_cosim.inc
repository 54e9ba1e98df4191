* Column counter (rtl/counter.sv) in Icarus through d_cosim, with its bridges.
* Vectors list their bits from the most significant down. en is the bias's own input node.
* The including deck gives the counter's build as the model cnt_logic:
*   .model cnt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_cosim.vvp"]
* (the product's 768-clock enable guard), or counter_cosim_short.vvp (make rtl: a 16-clock guard,
* for decks that start the bias from its operating point).
.model cnt_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model cnt_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
Acnt_in [clk rsts en azs cals convs dec] [d_clk d_rst d_en d_az d_cal d_conv d_dec] cnt_in
Acnt [d_clk d_rst d_en d_az d_cal d_conv d_dec]
+ [d_azo d_decq d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_rerr] cnt_logic
Acnt_out [d_azo d_decq d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_rerr]
+ [azod dec_q c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid range_err] cnt_out
* d_cosim's outputs are 0 at the operating point, while the counter's reset fills the az delay line
* with ones (azo high: storage switches closed). From the operating point (opstart=1) the bench
* holds azo high until 75 ns; the counter's own azo is high from its first rising clock edge
* (50 ns) on, so the storage nodes start at vrl instead of floating open.
Bazo azoh 0 v={v(azod)+(vddd-v(azod))*opstart*(1-min(1,max(0,(time-75n)/1n)))}
Razo azoh azo 1k
