* Groundquiet preamp: NMOS pair, PMOS current-source loads, triode common-mode devices
.subckt preamp inp inn outp outn vbn vbp vcm vdd vss

* tail, 1.5 uA; long so the current holds down to 0.12 V at the bottom of the input range
XMT tail vbn vss vss sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* input pair, weak inversion at 0.75 uA each; 16 um2 each keeps 3 sigma offset under 3 mV
XM1 outn inp tail vss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.52p ps=10.68u pd=8.38u
XM2 outp inn tail vss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.52p ps=10.68u pd=8.38u

* loads, 0.75 uA each from vbp; wide so they stay saturated with 0.18 V across them
XM3 outp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 outn vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* triode devices to vcm: they set the gain (gm over their conductance) and the output common mode
XM5 outp vss vcm vdd sg13_lv_pmos w=0.5u l=30u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 outn vss vcm vdd sg13_lv_pmos w=0.5u l=30u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends preamp
