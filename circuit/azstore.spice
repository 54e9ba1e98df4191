* Groundquiet output-storage auto-zero: series storage capacitors and latch-side reset switches
.subckt azstore outp outn lp ln azo vrl vdd vddd vss

* azo driver on vdd
XMDP azob azo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN azob azo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Cst about 50 fF each, bottom plate on the preamp side
XCP lp outp cap_cmim w=5.8u l=5.8u
XCN ln outn cap_cmim w=5.8u l=5.8u

* reset switches to vrl; PMOS, off at vdd so the stored offset does not leak away hot
XSP lp azob vrl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN ln azob vrl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends azstore
