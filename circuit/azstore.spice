* Groundquiet output-storage auto-zero: series storage capacitors and latch-side reset switches
.subckt azstore outp outn lp ln azo vrl vdd vddd vss

* azo driver on vdd
XMDP azob azo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN azob azo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Cst about 450 fF each, bottom plate on the preamp side
* Large against the latch gate, so the latch input pair's gate current over a whole line moves lp
* and ln little, and the divider to the latch stays near 1
XCP lp outp cap_cmim w=17.3u l=17.3u
XCN ln outn cap_cmim w=17.3u l=17.3u

* reset switches to vrl; PMOS, off at vdd so the stored offset does not leak away hot
* narrow: their drain junctions to the well leak 15 pA each at ff_hot as 1 um wide devices
XSP lp azob vrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSN ln azob vrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends azstore
