Groundquiet common-mode loops: the vcm regulator with the array's load, and the preamp's tail regulation
* with its real load, at both ends of the input range; the array's mismatch current on vcm
.option num_threads=1
* 1 Tohm from every node to ground: without it some runs stopped with timestep too small
.option rshunt=1e12

Vb vb 0 {vdd}
Vc vc 0 {vdd}
Vens ens 0 {vddd}
Ren ens en 100

* open loop: core, references and vcm regulator of the bias, opened at the regulator's sense input
XC en vb 0 pb nb enb vbr vcn vc2 bias_core
XR vb 0 pb vbr vcn sref saz vrlr bias_ref
XCM vb 0 nb vbr vcn en enb sref fb vo bias_cmbuf
* 1 GH closes the loop at DC only; 1 F injects the test signal
Lbrk vo fb 1G
Cinj fb inj 1
Vinj inj 0 dc 0 ac 1
* the array on the line: 1280 triode devices onto about 150 fF of preamp output each (preamp XM5, XM6), and wiring
XAO vo 0 po vc sg13_lv_pmos w=0.5u l=23u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cpo po 0 190p
Cwo vo 0 20p

* closed loop: the whole bias with the same line, and the array's mismatch current stepped
X1 en vb 0 vaz vbp vcm vrl vbl bias
XAC vcm 0 pc vc sg13_lv_pmos w=0.5u l=23u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cpc pc 0 190p
Cwc vcm 0 20p
Cwa vaz 0 20p
Cwr vrl 0 20p
Cwp vbp 0 100p
Cwl vbl 0 100p
* preamp tail regulation: two cores on their own bias, one with the loop opened at q by 1 F, which
* keeps its operating point; 1 A into vt of each: loop gain = Z(open)/Z(closed) - 1
Vdl vdl 0 {vdd}
Vddd vddd 0 {vddd}
X2 ens vdl 0 vaz2 vbp2 vcm2 vrl2 vbl2 bias
.param dcm=0
Bcm cm 0 v={v(vaz2)-dcm}
Rip cm inp 10k
Rin cm inn 10k
Vclk clk 0 {vddd}
Vazo azo 0 {vddd}
.include circuit/core.spice
Xca inp inn clk azo deca vbp2 vcm2 vrl2 vbl2 vdl vddd 0 core
Xco inp inn clk azo deco vbp2 vcm2 vrl2 vbl2 vdl vddd 0 core
Cq xco.xpre.q 0 1
Ica 0 xca.xpre.vt dc 0 ac 1
Ico 0 xco.xpre.vt dc 0 ac 1

* +30 uA drawn from the line, then 30 uA pushed into it
Imm vcm 0 pwl(0 0 10u 0 10.1u 30u 20u 30u 20.1u -30u)

.control
ac dec 50 10 1g
let lg = -v(vo)/v(fb)
let mag = db(lg)
let ph = 180/pi*cph(lg)
meas ac fu when mag=0 fall=1
meas ac phu find ph at=fu
meas ac f180 when ph=-180 fall=1
let a0 = mag[0]
let pm = 180 + phu
echo "loop: dc gain $&a0 dB, unity gain at $&fu Hz"
echo "phase_margin_deg = $&pm"
meas ac g180 find mag at=f180
let gmar = -g180
echo "loop: gain margin $&gmar dB at $&f180 Hz"

foreach d 0 0.53
  alterparam dcm=$d
  reset
  ac dec 40 1k 1g
  let tl = v(xco.xpre.vt)/v(xca.xpre.vt) - 1
  let tmag = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac tfu when tmag=0 fall=1
  meas ac tphu find tph at=tfu
  let ta0 = tmag[0]
  let tpm = 180 + tphu
  echo "preamp tail loop, inputs $d V below vaz: dc gain $&ta0 dB, unity gain at $&tfu Hz"
  echo "phase_margin_deg = $&tpm"
end

tran 5n 30u 0 10n
meas tran v0 avg v(vcm) from=8u to=10u
meas tran vsink avg v(vcm) from=18u to=20u
meas tran vsrc avg v(vcm) from=28u to=30u
meas tran vmin min v(vcm) from=10u to=20u
meas tran vmax max v(vcm) from=20u to=30u
let hr = v(vb) - v(vcm)
meas tran hr0 avg hr from=8u to=10u
let dsink = (vsink - v0) * 1e3
let dsrc = (vsrc - v0) * 1e3
let dstep1 = (vmin - v0) * 1e3
let dstep2 = (vmax - vsink) * 1e3
echo "line: vdd - vcm $&hr0 V; 30 uA out of the line moves it $&dsink mV, 30 uA in $&dsrc mV"
echo "line: peak on the steps $&dstep1 mV and $&dstep2 mV"
.endc
.end
