* Groundquiet output-storage auto-zero: series storage capacitors and latch-side reset switches
.subckt azstore outp outn lp ln azo vrl vdd vddd vss

* azo driver on vdd
XMDP azob azo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN azob azo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Cst about 900 fF each, bottom plate on the preamp side
* Large against the latch gate, so the leakage into lp and ln over a whole line moves them little,
* and the divider to the latch stays near 1. Whole-length hold line at ff_hot, schematic: the
* storage-node shift went 125 to 64 uV referred to the pixel from 450 to 900 fF.
XCP lp outp cap_cmim w=24.5u l=24.5u
XCN ln outn cap_cmim w=24.5u l=24.5u

* reset switches to vrl; PMOS, off at vdd so the stored offset does not leak away hot
* narrow: their drain junctions to the well leak 15 pA each at ff_hot as 1 um wide devices
XSP lp azob vrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN ln azob vrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends azstore
