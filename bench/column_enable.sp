Groundquiet column enable bench: en low for 1.5 us within the 450 mV line's signal conversion; that line must read not valid, the 50 mV line after the guard must read right
.option num_threads=1
.param vin1=0.45 vin2=0.05 wait=0 lines=2 full=0
.include bench/line.inc
* after the include, so that these values win
* en low from clock 10 to 40 of the first signal conversion (s1+10.5 to s1+40.5)
.param drop=1 d0=10 dn=30 ok1=0 ok2=1
* second az 240 clocks: it falls 274 clocks after en returns (counter guard 256)
.param az2=240
.end
