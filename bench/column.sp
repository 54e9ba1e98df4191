Groundquiet column bench: whole column with bias and counter, from enable, lines of 450 mV then 50 mV
.option num_threads=1
.param vin1=0.45 vin2=0.05 wait=0 lines=2 full=0 opstart=0
* the counter as built for the product, with its 768-clock enable guard
.model cnt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_cosim.vvp"]
.include bench/line.inc
.end
