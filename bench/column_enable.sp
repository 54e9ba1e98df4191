Groundquiet column enable bench: en low for 1.5 us within the 450 mV line's signal conversion; that line must read not valid, the 50 mV line after the guard must read right
.option num_threads=1
* from the bias's operating point with en high, and the counter built with a 16-clock guard (make
* rtl); the second line still waits the product's 768 clocks after en returns, below
.param vin1=0.45 vin2=0.05 wait=0 lines=2 full=0 opstart=1
.model cnt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/counter_cosim_short.vvp"]
.include bench/line.inc
* after the include, so that these values win
* en low from clock 10 to 40 of the first signal conversion (s1+10.5 to s1+40.5)
.param drop=1 d0=10 dn=30 ok1=0 ok2=1
* second az 722 clocks: it falls 776 clocks after en returns (nw+4+tsr+az2-40), as the first az
* after enable does in the function decks: past the product's 768-clock guard, so the line is one
* that the product's counter would give a valid code for
.param az2=722
.end
