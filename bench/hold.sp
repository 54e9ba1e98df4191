Groundquiet hold bench: one 450 mV line whose signal ramp runs its whole length, so the stored nodes hold for the real 50 us
.option num_threads=1
.param vin1=0.45 vin2=0.05 wait=0 lines=1 full=1
.include bench/line.inc
.end
