Groundquiet column bench, stale decision: the latch still says high when each reference conversion starts
.option num_threads=1
* from the bias's operating point with en high (the start-up is judged by column and startup), and
* the counter built with a 16-clock guard (make rtl)
.param vin1=0.45 vin2=0.05 wait=1 lines=2 full=0 opstart=1
.model cnt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_cosim_short.vvp"]
.include bench/line.inc
.end
