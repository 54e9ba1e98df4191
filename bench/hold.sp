Groundquiet hold bench: one 450 mV line whose signal ramp runs its whole length, so the stored nodes hold for the real 50 us
.option num_threads=1
* from the bias's operating point with en high (the start-up is judged by column and startup), and
* the counter built with a 16-clock guard (make rtl)
.param vin1=0.45 vin2=0.05 wait=0 lines=1 full=1 opstart=1
.model cnt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_cosim_short.vvp"]
.include bench/line.inc
.end
