* Groundquiet preamp: cascoded NMOS pair, PMOS current-source loads, triode common-mode devices
.subckt preamp inp inn outp outn vbp vcm vdd vss

* input pair, weak inversion at 0.86 uA each; 1 um fingers, as the replica pair
* Short: gate tunnelling goes with channel area at a fixed current, and at 2 um the conducting
* side drew 25 pA at ff_hot while the inputs sat 0.45 V apart. 4 um2 gives about 6 mV at 3 sigma,
* which output storage removes.
XM1 x1 inp tail vss sg13_lv_nmos w=8u l=0.5u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.7u
XM2 x2 inn tail vss sg13_lv_nmos w=8u l=0.5u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.7u

* cascodes: hide the pair's drain conductance, which moved the gain by 19% over the input range
* wide for a low vgs: the pair keeps 0.13 V at the top of the range at ss, -20 C, 1.08 V
XM1C outn cg x1 vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.7u
XM2C outp cg x2 vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.7u
* cascode gate one PMOS vsg above the tail, so the pair's drain follows the input level
* own well; dense, for a vsg that leaves the pair about 0.14 V
XMPF vss tail cg cg sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.11 uA
XMPB cg vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loads, 0.86 uA each from vbp; wide so they stay saturated with 0.18 V across them
XM3 outp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.7u
XM4 outn vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.7u

* triode devices to vcm: they set the gain (gm over their conductance) and the output common mode
* 19.5 um long: gain 12 at tt, which keeps 9 to 19 from ff, 100 C with wcs passives to ss, -20 C with bcs
XM5 outp vss vcm vdd sg13_lv_pmos w=0.5u l=19.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 outn vss vcm vdd sg13_lv_pmos w=0.5u l=19.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output clamp, one PMOS Vt either way
* Without it a large input (the 48 us between pixel transfer and crossing) pulls one output down to
* the tail; that pair device then sits in triode at Vgs near 0.6 V and draws 1.1 nA of gate current
* at ff_hot, which drifted its gate node by 15 mV over a line.
XMK1 outn outn outp vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2 outp outp outn vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* noise band: 150 fF on each output, with the wiring, sets the preamp pole near 110 ns at tt; it holds
* the per-decision noise and the noise left on the storage capacitors
XCOP outp vss cap_cmim w=10u l=10u
XCON outn vss cap_cmim w=10u l=10u

* tail, 1.7 uA; its gate is regulated, since DIBL alone moved its current 23% over the range
* 0.75 um fingers, as the replica tail
XMT tail vt vss vss sg13_lv_nmos w=6u l=6u ng=8 as=1.28p ad=1.02p ps=10.9u pd=8.72u

* tail regulation: a 1/8 replica of pair and tail at the tail's own voltage, its current held to 2 x 1/4 load
* replica tail, one finger of the tail
XMR rt vt vss vss sg13_lv_nmos w=0.75u l=6u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* replica pair, one finger from each side, at the pair's density: rt sits at the tail's level
XRA rd inp rt vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRB rd inn rt vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* replica cascode, at the cascodes' density: the replica pair's drain at the pair's
XRC d cg rd vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
* sense diode; wide so d stays above the replica cascode at ss
XMD d d vdd vdd sg13_lv_pmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.1u pd=21.4u
* 1:1 mirrors
XMP q d vdd vdd sg13_lv_pmos w=16u l=1u ng=16 as=3.06p ad=2.72p ps=24.1u pd=21.4u
XMQD q q vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ vt q vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reference, a quarter of a load: vt settles where the replica carries it, the tail 8 times it
XMB vt vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
* vt integrates the difference; 0.3 pF sets the loop's unity gain near 0.9 MHz, 80 deg
XCV vt vss cap_cmim w=14u l=14u

.ends preamp
