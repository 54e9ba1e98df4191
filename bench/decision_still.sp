Groundquiet decision bench without crossings: the pixel 20 mV up after auto-zero, so no window crosses
* The same deck as decision.sp with no decision that changes. The difference of the two runs'
* ramp-line disturbance is the part that follows the decisions (design review R28; make kick-pair).
.param dp=0.02
.include bench/decision.inc
.end
