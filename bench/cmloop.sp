Groundquiet feedback loops: the vcm regulator and the vaz and vrl drivers with the array's loads, and the preamp's tail
* regulation with its real load at both ends of the input range (the array's mismatch current on vcm: bench/vcmstep.sp)
.option num_threads=1
* 1 Tohm from every node to ground: without it some runs stopped with timestep too small
.option rshunt=1e12

Vb vb 0 {vdd}
Vc vc 0 {vdd}
Vens ens 0 {vddd}
Ren ens en 100

* open loops: each buffer on a core and references of its own, opened at its sense input; 1 GH
* closes the loop at DC only, 1 F injects the test signal. Its line carries the array as built
* (bench/array_load.inc), whose other lines come from a whole bias of the subcircuit's own; gaz and
* gazo (vddd levels) switch the array's sampling and storage capacitors onto vaz and vrl.
* rgen and pgen: the ramp and pixel generators at rest, behind the array's ramp and pixel lines.
.subckt cmopen ens vdd vss gaz gazo rgen pgen inj fb vo
Ren ens en 100
XC en vdd vss pb nb env enb vbr vcn vc2 bias_core
XR vdd vss pb vbr vcn sref saz vrlr bias_ref
XCM vdd vss nb vbr vcn env enb sref fb vo bias_cmbuf
Lbrk vo fb 1G
Cinj fb inj 1
Xb en vdd vss vaz vbp vcmb vrl vbl bias
Xarr gaz gazo vaz vbp vo vrl vbl rgen pgen vdd vss array_load
.ends cmopen

.subckt azopen ens vdd vss gaz gazo rgen pgen inj fb vo
Ren ens en 100
XC en vdd vss pb nb env enb vbr vcn vc2 bias_core
XR vdd vss pb vbr vcn sref saz vrlr bias_ref
XAZ vdd vss nb vbr env enb saz fb vo bias_azbuf
Lbrk vo fb 1G
Cinj fb inj 1
Xb en vdd vss vazb vbp vcm vrl vbl bias
Xarr gaz gazo vo vbp vcm vrl vbl rgen pgen vdd vss array_load
.ends azopen

.subckt rlopen ens vdd vss gaz gazo rgen pgen inj fb vo
Ren ens en 100
XC en vdd vss pb nb env enb vbr vcn vc2 bias_core
XR vdd vss pb vbr vcn sref saz vrlr bias_ref
XRL vdd vss nb env enb vrlr fb vo bias_rlbuf
Lbrk vo fb 1G
Cinj fb inj 1
Xb en vdd vss vaz vbp vcm vrlb vbl bias
Xarr gaz gazo vaz vbp vcm vo vbl rgen pgen vdd vss array_load
.ends rlopen

.include bench/array_load.inc
Vrg rg 0 0.6
Vpg pg 0 0.9
Vinj inj 0 dc 0 ac 1
Vvh vh 0 {vddd}
Xcmon ens vb 0 vh vh rg pg inj fbcmon vocmon cmopen
Xcmoff ens vb 0 0 0 rg pg inj fbcmoff vocmoff cmopen
Xazon ens vb 0 vh 0 rg pg inj fbazon voazon azopen
Xazoff ens vb 0 0 0 rg pg inj fbazoff voazoff azopen
Xrlon ens vb 0 0 vh rg pg inj fbrlon vorlon rlopen
Xrloff ens vb 0 0 0 rg pg inj fbrloff vorloff rlopen

* preamp tail regulation: two cores on their own bias, one with the loop opened at q by 1 F, which
* keeps its operating point; 1 A into vt of each: loop gain = Z(open)/Z(closed) - 1
Vdl vdl 0 {vdd}
Vddd vddd 0 {vddd}
X2 ens vdl 0 vaz2 vbp2 vcm2 vrl2 vbl2 bias
* the array on this bias too, its storage capacitors on vrl2 as the two cores' (azo high)
Xa2 0 vh vaz2 vbp2 vcm2 vrl2 vbl2 rg pg vdl 0 array_load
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


.control
ac dec 50 10 1g
let k = 0
foreach l cmon cmoff azon azoff rlon rloff
  if k = 0
    set what = "vcm regulator, azo high: 1278 triode devices onto the preamp outputs, their Cst on vrl"
  end
  if k = 1
    set what = "vcm regulator, azo low: 1278 triode devices onto the preamp outputs, Cst floating"
  end
  if k = 2
    set what = "vaz driver, az high: 1278 Cs, 3.83 nF, half to the array's ramp line, half to its pixel lines"
  end
  if k = 3
    set what = "vaz driver, az low: wiring and the open switches"
  end
  if k = 4
    set what = "vrl driver, azo high: 1278 storage nodes, Cst 1.15 nF onto the preamp outputs"
  end
  if k = 5
    set what = "vrl driver, azo low: wiring and the open switches"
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

.endc
.end
