* Groundquiet sampler: AC-coupling capacitors and auto-zero switches, one side a mirror of the other
.subckt sampler pix ramp inp inn az vaz vdd vddd vss

* az driver on vdd, so the switches are held off at vdd whatever vddd does
XMDP azb az vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN azb az vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Cs 3 pF each, bottom plate on the driven side
* Sized by what the gate nodes' leakage moves them over a whole line at ff_hot (about 15 pA between
* the two with the inputs 0.45 V apart: the cut-off pair device's drain overlap, the switches and
* the conducting pair device). Whole-length hold line at ff_hot, schematic: the gate-node shift
* went 197 to 132 uV referred to the pixel from 2 to 3 pF. Also keeps kT/C in budget.
XCP pix inp cap_cmim w=44.7u l=44.7u
XCN ramp inn cap_cmim w=44.7u l=44.7u

* auto-zero switches to vaz; narrow and 0.5 um long to cut leakage at 100 C and keep injection small
XSP inp azb vaz vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN inn azb vaz vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends sampler
