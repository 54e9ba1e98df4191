Groundquiet feedback loops: the vcm regulator and the vaz and vrl drivers with the array's loads, and the preamp's tail
* regulation with its real load at both ends of the input range; the array's mismatch current on vcm
.option num_threads=1
* 1 Tohm from every node to ground: without it some runs stopped with timestep too small
.option rshunt=1e12

Vb vb 0 {vdd}
Vc vc 0 {vdd}
Vens ens 0 {vddd}
Ren ens en 100

* open loops: each buffer on a core and references of its own, opened at its sense input; 1 GH
* closes the loop at DC only, 1 F injects the test signal
.subckt cmopen ens vdd vss inj fb vo
Ren ens en 100
XC en vdd vss pb nb env enb vbr vcn vc2 bias_core
XR vdd vss pb vbr vcn sref saz vrlr bias_ref
XCM vdd vss nb vbr vcn env enb sref fb vo bias_cmbuf
Lbrk vo fb 1G
Cinj fb inj 1
* the array on the line: 1280 triode devices onto about 150 fF of preamp output each (preamp XM5, XM6), and wiring
XAO vo vss po vdd sg13_lv_pmos w=0.5u l=19.5u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cpo po vss 190p
Cwo vo vss 20p
.ends cmopen

* vaz driver; gsw low: the array's 1280 sampling capacitors through their az switches
.subckt azopen ens vdd vss gsw inj fb vo
Ren ens en 100
XC en vdd vss pb nb env enb vbr vcn vc2 bias_core
XR vdd vss pb vbr vcn sref saz vrlr bias_ref
XAZ vdd vss nb vbr env enb saz fb vo bias_azbuf
Lbrk vo fb 1G
Cinj fb inj 1
XSA vo gsw gates vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cgates gates vss 1.28n
Cw vo vss 20p
.ends azopen

* vrl driver; gsw low: the array's 1280 latch-side storage nodes through their azo switches
.subckt rlopen ens vdd vss gsw inj fb vo
Ren ens en 100
XC en vdd vss pb nb env enb vbr vcn vc2 bias_core
XR vdd vss pb vbr vcn sref saz vrlr bias_ref
XRL vdd vss nb env enb vrlr fb vo bias_rlbuf
Lbrk vo fb 1G
Cinj fb inj 1
XSR vo gsw lps vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1280 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Clps lps vss 80p
Cw vo vss 20p
.ends rlopen

Vinj inj 0 dc 0 ac 1
Xcm ens vb 0 inj fbcm vocm cmopen
Xazon ens vb 0 0 inj fbazon voazon azopen
Xazoff ens vb 0 vb inj fbazoff voazoff azopen
Xrlon ens vb 0 0 inj fbrlon vorlon rlopen
Xrloff ens vb 0 vb inj fbrloff vorloff rlopen

* closed loop: the whole bias with the same line, and the array's mismatch current stepped
X1 en vb 0 vaz vbp vcm vrl vbl bias
XAC vcm 0 pc vc sg13_lv_pmos w=0.5u l=19.5u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
let k = 0
foreach l cm azon azoff rlon rloff
  if k = 0
    set what = "vcm regulator, 1280 triode devices with 190 pF behind them and 20 pF wiring"
  end
  if k = 1
    set what = "vaz driver, az high: 1280 sampling capacitors, 1.28 nF, through their switches, and 20 pF wiring"
  end
  if k = 2
    set what = "vaz driver, az low: 20 pF wiring and the open switches"
  end
  if k = 3
    set what = "vrl driver, azo high: 1280 storage nodes, 80 pF, through their switches, and 20 pF wiring"
  end
  if k = 4
    set what = "vrl driver, azo low: 20 pF wiring and the open switches"
  end
  let lg = -v(vo$l)/v(fb$l)
  let mag = db(lg)
  let ph = 180/pi*cph(lg)
  let a0 = mag[0]
  * a failed meas keeps its old value and voids the run: measure only what is there
  let fu = 0
  let pm = -999
  if a0 > 0 and vecmin(mag) < 0
    meas ac fu when mag=0 fall=1
    meas ac phu find ph at=fu
    let pm = 180 + phu
  else
    echo "$what: no unity-gain crossing between 10 Hz and 1 GHz"
  end
  if vecmin(ph) < -180
    meas ac f180 when ph=-180 fall=1
    meas ac g180 find mag at=f180
    let gmar = -g180
    echo "$what: dc gain $&a0 dB, unity gain at $&fu Hz, gain margin $&gmar dB at $&f180 Hz"
  else
    echo "$what: dc gain $&a0 dB, unity gain at $&fu Hz, phase above -180 deg up to 1 GHz"
  end
  echo "phase_margin_deg = $&pm"
  let k = k + 1
end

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

tran 5n 30u 0 50n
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
