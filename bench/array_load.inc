* The other 639 columns of the array as a load on the bias lines, each capacitor between the nodes
* it joins, from the blocks' own sizes (tests/test_array_load.py holds them to the netlists).
* Per-column values carry m=639 (one a column) or m=1278 (one a side); the two sides of a column
* move together on every line, so each pair of sides is one node here.
* Capacitors: the kit's cmim_core, the capacitor inside cap_cmim, with the blocks' w and l in um
* (as cap_cmim passes them): its corners and temperature, without cap_cmim's 55 mOhm, which
* divided by m stopped the operating point of the cmloop deck.
* rgen, pgen: the bench's ramp and pixel generators. The column under test keeps its own 2 kOhm,
* 5 pF ramp line; the other columns' ramp-side Cs hang on a copy of it, fed by the same generator.
.subckt array_load az azo vaz vbp vcm vrl vbl rgen pgen vdd vss
* switch gates: the sampler's and azstore's drivers are inverters on vdd from the vddd-level az, azo
* Linear in az and azo, which every bench keeps within 0 to vddd: a min/max clamp here rested on its
* corner at the operating point (azo 0 V from d_cosim) and stopped a mismatch run at its first clock
* edge (transfer at ss_cold, sample 5)
Baz azb vss v={v(vdd,vss)*(1-v(az,vss)/vddd)}
Bazo azob vss v={v(vdd,vss)*(1-v(azo,vss)/vddd)}

* ---- vaz: sampler (circuit/sampler.spice) ----
* az switches XSP, XSN to vaz
XSAP gp azb vaz vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=639 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSAN gn azb vaz vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=639 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* gate nodes: 9.1 fF wiring of inp in the drawn core's extraction (signoff run signoff/core.toml:
* the sum of the net's C lines, inp 9.145 and inn 9.154 fF) and 4 fF from the sampler to the core
* (circuit/column.spice); 7 fF of the pair's and replica's gates for a common-mode move, whose
* sources follow (.ac of the schematic core at tt, inp and inn tied: 13.4 fF for both)
Cgwp gp vss 13.1f m=639
Cgwn gn vss 13.1f m=639
Cgdp gp vss 7f m=639
Cgdn gn vss 7f m=639
* Cs, 3 pF a side (XCP, XCN), driven side first as in the sampler
CCSP pcopy gp cmim_core w=44.7 l=44.7 scale=1 m=639
CCSN rcopy gn cmim_core w=44.7 l=44.7 scale=1 m=639
* pixel side: each column's own pixel line, a 10 kOhm source on 1 pF as in the benches, from pgen
Rpc pgen pcopy 10k m=639
Cpc pcopy vss 1p m=639
* ramp side: a copy of the bench's ramp line, 2 kOhm onto 5 pF, from the same generator
Rrc rgen rcopy 2k
Crc rcopy vss 5p

* ---- vrl: azstore (circuit/azstore.spice) and the preamp outputs (circuit/preamp.spice) ----
* storage switches XSP, XSN to vrl
XSR lps azob vrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1278 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* latch-side nodes: 14 fF wiring of lp (circuit/core_wireload.spice, from the extraction); 2 fF of
* the latch input gate for a common-mode move (.ac of the schematic latch at tt)
Clpw lps vss 14f m=1278
Clpd lps vss 2f m=1278
* Cst, 900 fF a side (XCP, XCN), latch side first as in azstore
CCST lps outs cmim_core w=24.5 l=24.5 scale=1 m=1278
* preamp outputs: held at vcm by the triode devices (XM5, XM6), with the 150 fF noise capacitors
* (XCOP, XCON), 72 fF of wiring (circuit/core_wireload.spice) and 72 fF of the output devices'
* junctions and overlaps (.ac of the schematic preamp at tt: 223 fF and 1.91 uS a side, the
* noise capacitor's 152 fF included)
XMT outs vss vcm vdd sg13_lv_pmos w=0.5u l=19.5u ng=1 m=1278 as=0.17p ad=0.17p ps=1.68u pd=1.68u
CCO outs vss cmim_core w=10 l=10 scale=1 m=1278
Cow outs vss 72f m=1278
Cod outs vss 72f m=1278

* ---- vbp: preamp gates, drain and source on vdd (the .ac gives them about a third more than
* in the column, where the loads sit in saturation) ----
* loads XM3, XM4, at their gate area; as ng=8 the supply-ramp case of the startup deck stopped
* within 3 ns (timestep too small), as ng=1 it ran
XMP vdd vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1278 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascode-gate source XMPB and tail-loop reference XMB
XMPB vdd vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=639 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR vdd vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=639 as=0.68p ad=0.34p ps=5.36u pd=2.68u
* vbp wiring in the drawn core's extraction (the sum of the net's C lines, 58.3 fF)
Cwbp vbp vss 58f m=639

* ---- vbl: latch gates (circuit/latch.spice), drain and source on vss ----
* stage-1 tail XMT
XML vss vbl vss vss sg13_lv_nmos w=12u l=6u ng=1 m=639 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* stage-2 feet XMFQ, XMFQB
XMLF vss vbl vss vss sg13_lv_nmos w=6u l=6u ng=1 m=1278 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* set-gate replica's sink XMRS
XMLR vss vbl vss vss sg13_lv_nmos w=0.8u l=6u ng=1 m=639 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* vbl wiring in the drawn core's extraction (40.7 fF)
Cwbl vbl vss 41f m=639

* ---- vrl: the latch's tail catch XMC, its channel on for a common-mode move ----
XMLC vss vrl vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=639 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- in-core wiring of vcm and vrl (extraction: 1.4 and 18.8 fF a column; vrl reaches the tail
* catch across the latch) ----
Cwcmc vcm vss 1.4f m=639
Cwrlc vrl vss 18.8f m=639

* ---- line wiring across the array, 20 pF each: an estimate, the array is not drawn (the drawn
* core is 123.7 um wide, so 640 columns span 79 mm; 20 pF is 0.25 fF/um) ----
Cwvaz vaz vss 20p
Cwvbp vbp vss 20p
Cwvcm vcm vss 20p
Cwvrl vrl vss 20p
Cwvbl vbl vss 20p
.ends array_load
