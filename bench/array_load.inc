* The other 639 columns as a load on the bias lines: gate and wiring capacitance, the triode devices
* with their preamp outputs behind them on vcm, and the sampling and storage capacitors that az and
* azo switch onto vaz and vrl. Their drivers are the bench's.
.subckt array_load az azo vaz vbp vcm vrl vbl vdd vss
* switch gates on vdd, from the vddd-level az and azo; they follow vdd through a supply ramp
Baz azb vss v={v(vdd,vss)*(1-min(1,max(0,v(az,vss)/vddd)))}
Bazo azob vss v={v(vdd,vss)*(1-min(1,max(0,v(azo,vss)/vddd)))}

* latch tail and hold-foot gates
XML vss vbl vss vss sg13_lv_nmos w=12u l=6u ng=1 m=639 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMLF vss vbl vss vss sg13_lv_nmos w=3u l=6u ng=1 m=1278 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* load gates (two loads, the cascode-gate source and the tail reference: 19 um at l=4u a column),
* and the triode devices to the preamp outputs (150 fF each behind them)
XMP vdd vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1278 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPX vdd vbp vdd vdd sg13_lv_pmos w=3u l=4u ng=1 m=639 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMT outs vss vcm vdd sg13_lv_pmos w=0.5u l=19.5u ng=1 m=1278 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Couts outs vss 192p

* sampling capacitors of the other columns, switched onto vaz during az
XSA vaz azb gates vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1278 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cgates gates vss 1.278n

* latch-side storage nodes, switched onto vrl during azo
XSR vrl azob lps vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1278 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Clps lps vss 80p

* line wiring across the array, 20 pF each
Cwvaz vaz vss 20p
Cwvbp vbp vss 20p
Cwvcm vcm vss 20p
Cwvrl vrl vss 20p
Cwvbl vbl vss 20p
.ends array_load
