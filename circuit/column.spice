* Groundquiet column: sampler and core, as repeated in each column
.subckt column pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd vss
Xsam pix ramp inp inn az vaz vdd vddd vss sampler
Xcore inp inn clk azo dec vbp vcm vrl vbl vdd vddd vss core

* estimated wiring from the sampler to the drawn core, which is not drawn
Cwip inp vss 4f
Cwin inn vss 4f
.ends column
