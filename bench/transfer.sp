Groundquiet transfer bench: one windowed line after the reference conversion, at input vin
.option num_threads=1
* from the bias's operating point with en high (the start-up is judged by column and startup), and
* the counter built with a 16-clock guard (make rtl)
.param vin1={vin} vin2=0.05 wait=0 lines=1 full=0 opstart=1
.model cnt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_cosim_short.vvp"]
.include bench/line.inc
.end
