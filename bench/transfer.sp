Groundquiet transfer bench: one windowed line after the reference conversion, at input vin
.option num_threads=1
.param vin1={vin} vin2=0.05 wait=0 lines=1 full=0
.include bench/line.inc
.end
