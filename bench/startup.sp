Groundquiet bias start-up with the array's loads: after en, and after a supply ramp
.option num_threads=1

* case 1 (suffix 1): supplies up, en rises at 1 us
* case 2 (suffix 2): supplies ramp in 1 us, en tied high
.param ten=1u tr=1n
Vb1 vb1 0 {vdd}
Vc1 vc1 0 {vdd}
Ven1 en1s 0 pwl(0 0 {ten} 0 {ten+tr} {vddd})
Ren1 en1s en1 100
Vb2 vb2 0 pwl(0 0 1u {vdd})
Vc2 vc2 0 pwl(0 0 1u {vdd})
Ren2 vb2 en2 100

X1 en1 vb1 0 vaz1 vbp1 vcm1 vrl1 vbl1 bias
X2 en2 vb2 0 vaz2 vbp2 vcm2 vrl2 vbl2 bias

* ---- array loads, 640 columns, case 1 ----
* latch tails and the latch's two hold feet, drains near their operating levels
Vtd1 td1 0 0.3
XAB1 td1 vbl1 0 0 sg13_lv_nmos w=6u l=6u ng=1 m=640 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XAF1 td1 vbl1 0 0 sg13_lv_nmos w=3u l=6u ng=1 m=1280 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* preamp loads, two a column, drains at vdd - 0.18 V
Vpo1 vc1 po1 0.18
XAL1 po1 vbp1 vc1 vc1 sg13_lv_pmos w=8u l=4u ng=1 m=1280 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cwl1 vbl1 0 10p
Cwp1 vbp1 0 10p
* vcm: 1280 triode devices (preamp XM5, XM6), each onto about 150 fF of preamp output
XAC1 vcm1 0 pc1 vc1 sg13_lv_pmos w=0.5u l=23u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cpc1 pc1 0 190p
Cwc1 vcm1 0 20p
* vaz: 1280 sampling capacitors through the az switches, closed from en
Vaz1 azb1s 0 pwl(0 {vdd} {ten} {vdd} {ten+tr} 0)
Raz1 azb1s azb1 100
XAZ1 vaz1 azb1 sa1 vc1 sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Csa1 sa1 0 1.28n
Rsa1 sa1 pre1 1G
Vpre1 pre1 0 0.6
Cwa1 vaz1 0 20p
* vrl: 1280 latch-side storage nodes through the azo switches, closed from en
XAR1 vrl1 azb1 sr1 vc1 sg13_lv_pmos w=1u l=0.13u ng=1 m=1280 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Csr1 sr1 0 76.8p
Rsr1 sr1 0 1G
Cwr1 vrl1 0 20p
* column-device copies: load (drain at vcm), latch tail (drain 0.3 V)
Vml1 ml1 vcm1 0
XML1 ml1 vbp1 vc1 vc1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vmb1 mb1 0 0.3
XMB1 mb1 vbl1 0 0 sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ---- the same, case 2 ----
Vtd2 td2 0 0.3
XAB2 td2 vbl2 0 0 sg13_lv_nmos w=6u l=6u ng=1 m=640 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XAF2 td2 vbl2 0 0 sg13_lv_nmos w=3u l=6u ng=1 m=1280 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Vpo2 vc2 po2 0.18
XAL2 po2 vbp2 vc2 vc2 sg13_lv_pmos w=8u l=4u ng=1 m=1280 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cwl2 vbl2 0 10p
Cwp2 vbp2 0 10p
XAC2 vcm2 0 pc2 vc2 sg13_lv_pmos w=0.5u l=23u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cpc2 pc2 0 190p
Cwc2 vcm2 0 20p
* switches closed from the start; the array nodes start discharged
XAZ2 vaz2 0 sa2 vc2 sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1280 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Csa2 sa2 0 1.28n
Rsa2 sa2 0 1G
Cwa2 vaz2 0 20p
XAR2 vrl2 0 sr2 vc2 sg13_lv_pmos w=1u l=0.13u ng=1 m=1280 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Csr2 sr2 0 76.8p
Rsr2 sr2 0 1G
Cwr2 vrl2 0 20p
Vml2 ml2 vcm2 0
XML2 ml2 vbp2 vc2 vc2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vmb2 mb2 0 0.3
XMB2 mb2 vbl2 0 0 sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.save v(vaz1) v(vcm1) v(vrl1) v(vbp1) v(vbl1) i(Vml1) i(Vmb1) i(Vb1)
.save v(vaz2) v(vcm2) v(vrl2) v(vbp2) v(vbl2) i(Vml2) i(Vmb2) i(Vb2)

.control
set t0 = 1e-6
tran 5n 31u 0 10n
foreach c 1 2
  let n = length(time) - 1
  let after = time ge $t0
  let tl = $t0
  * last instant each figure is out of its band: currents 5%, levels 5 mV
  foreach s ml mb
    let x = abs(i(V$s$c))
    let fin = x[n]
    let e = abs(x / fin - 1) gt 0.05
    let tx = vecmax(time * e * after)
    if tx > tl
      let tl = tx
    end
    echo "case $c current $s final $&fin last out $&tx"
  end
  foreach s vaz vcm vrl
    let x = v($s$c)
    let fin = x[n]
    let e = abs(x - fin) gt 5e-3
    let tx = vecmax(time * e * after)
    if tx > tl
      let tl = tx
    end
    echo "case $c level $s final $&fin last out $&tx"
  end
  let settle = (tl - $t0) * 1e6
  let idd = -i(Vb$c)
  let fin = idd[n]
  let il = i(Vml$c)
  let ilf = il[n]
  echo "case $c bias supply current $&fin A; load copy $&ilf A"
  echo "settle_us = $&settle"
end
* en low (case 1 before en): no current, lines parked
let ib1 = -i(Vb1)
meas tran ioff find ib1 at=0.9u
meas tran vbpoff find v(vbp1) at=0.9u
meas tran vcmoff find v(vcm1) at=0.9u
meas tran vazoff find v(vaz1) at=0.9u
echo "case 1 en low: bias supply $&ioff A, vbp $&vbpoff V, vcm $&vcmoff V, vaz $&vazoff V"
.endc
.end
