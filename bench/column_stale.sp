Groundquiet column bench, stale decision: the latch still says high when each reference conversion starts
.option num_threads=1
.param vin1=0.45 vin2=0.05 wait=1 lines=2 full=0
.include bench/line.inc
.end
