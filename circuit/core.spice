* Groundquiet core: preamp, output storage and latch (the drawn cell)
.subckt core inp inn clk azo dec vbp vcm vrl vbl vdd vddd vss
Xpre inp inn outp outn vbp vcm vdd vss preamp
Xaz outp outn lp ln azo vrl vdd vddd vss azstore
Xlat lp ln clk dec vbl vrl vdd vddd vss latch
.ends core
