* Groundquiet sampler: AC-coupling capacitors and auto-zero switches, one side a mirror of the other
.subckt sampler pix ramp inp inn az vaz vdd vddd vss

* az driver on vdd, so the switches are held off at vdd whatever vddd does
XMDP azb az vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN azb az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Cs 2 pF each, bottom plate on the driven side
* 2 pF halves what the gate nodes' leakage moves them over a whole line at ff_hot, and keeps kT/C
* and the ratio error in budget
XCP pix inp cap_cmim w=36.5u l=36.5u
XCN ramp inn cap_cmim w=36.5u l=36.5u

* auto-zero switches to vaz; narrow and 0.5 um long to cut leakage at 100 C and keep injection small
XSP inp azb vaz vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN inn azb vaz vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends sampler
