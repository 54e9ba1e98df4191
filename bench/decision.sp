Groundquiet decision bench: 8 crossings spread over one clock period, at the real ramp slope
* the pixel stays: each window crosses once
.param dp=0
.include bench/decision.inc
.end
