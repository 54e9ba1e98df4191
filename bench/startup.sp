Groundquiet bias start-up with the array's loads: after en, and after a supply ramp
.option num_threads=1
* 1 Tohm from every node to ground, as in the other transient decks
.option rshunt=1e12

* case 1 (suffix 1): supplies up, en rises at 1 us; az and azo high throughout, so the array's
* capacitors sit on the parked lines until en
* case 2 (suffix 2): both supplies ramp in 1 us, en, az and azo tied to vddd
.param ten=1u tr=1n
Vb1 vb1 0 {vdd}
Vc1 vc1 0 {vdd}
Vd1 vd1 0 {vddd}
Ven1 en1s 0 pwl(0 0 {ten} 0 {ten+tr} {vddd})
Ren1 en1s en1 100
Raz1 vd1 az1 1k
Razo1 vd1 azo1 1k
Vb2 vb2 0 pwl(0 0 1u {vdd})
Vc2 vc2 0 pwl(0 0 1u {vdd})
Vd2 vd2 0 pwl(0 0 1u {vddd})
Ren2 vd2 en2 100
Raz2 vd2 az2 1k
Razo2 vd2 azo2 1k

X1 en1 vb1 0 vaz1 vbp1 vcm1 vrl1 vbl1 bias
X2 en2 vb2 0 vaz2 vbp2 vcm2 vrl2 vbl2 bias

.include bench/array_load.inc
* ramp and pixel generators at their rest levels (0.6 and 0.9 V as in the line decks), behind the
* array's ramp and pixel lines; in case 2 they rise with the supplies
Vr1 rg1 0 0.6
Vp1 pg1 0 0.9
Vr2 rg2 0 pwl(0 0 1u 0.6)
Vp2 pg2 0 pwl(0 0 1u 0.9)
Xa1 az1 azo1 vaz1 vbp1 vcm1 vrl1 vbl1 rg1 pg1 vc1 0 array_load
Xa2 az2 azo2 vaz2 vbp2 vcm2 vrl2 vbl2 rg2 pg2 vc2 0 array_load

* the 640th column's devices as current probes: a load (drain at vcm), a latch tail (drain at 0.3 V)
Vml1 ml1 vcm1 0
XML1 ml1 vbp1 vc1 vc1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vmb1 mb1 0 0.3
XMB1 mb1 vbl1 0 0 sg13_lv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Vml2 ml2 vcm2 0
XML2 ml2 vbp2 vc2 vc2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vmb2 mb2 0 0.3
XMB2 mb2 vbl2 0 0 sg13_lv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

.save v(vaz1) v(vcm1) v(vrl1) v(vbp1) v(vbl1) i(Vml1) i(Vmb1) i(Vb1)
.save v(vaz2) v(vcm2) v(vrl2) v(vbp2) v(vbl2) i(Vml2) i(Vmb2) i(Vb2)

.control
set t0 = 1e-6
tran 5n 31u 0 100n
let n = length(time) - 1
let idx = vector(length(time))
let after = time ge $t0
* dev: distance outside the band (currents 5%, levels 5 mV); the last entry into it is
* interpolated between steps
foreach c 1 2
  let tl = $t0
  foreach s ml mb
    let x = abs(i(V$s$c))
    let fin = x[n]
    let dev = abs(x / fin - 1) - 0.05
    let k = vecmax(idx * (dev gt 0) * after)
    let tx = $t0
    if k > 0
      let tx = time[n]
    end
    if k > 0 and k < n
      let tx = time[k] + (time[k+1] - time[k]) * dev[k] / (dev[k] - dev[k+1])
    end
    if tx > tl
      let tl = tx
    end
    echo "case $c current $s final $&fin A, in band from $&tx s"
  end
  foreach s vaz vcm vrl
    let x = v($s$c)
    let fin = x[n]
    let dev = abs(x - fin) - 5e-3
    let k = vecmax(idx * (dev gt 0) * after)
    let tx = $t0
    if k > 0
      let tx = time[n]
    end
    if k > 0 and k < n
      let tx = time[k] + (time[k+1] - time[k]) * dev[k] / (dev[k] - dev[k+1])
    end
    if tx > tl
      let tl = tx
    end
    echo "case $c level $s final $&fin V, in band from $&tx s"
  end
  let settle = (tl - $t0) * 1e6
  let idd = -i(Vb$c)
  let fin = idd[n]
  echo "case $c bias supply current $&fin A"
  echo "settle_us = $&settle"
end
* en low (case 1 before en): no current, lines parked
let ib1 = -i(Vb1)
meas tran ioff find ib1 at=0.9u
meas tran vbpoff find v(vbp1) at=0.9u
meas tran vbloff find v(vbl1) at=0.9u
meas tran vcmoff find v(vcm1) at=0.9u
meas tran vazoff find v(vaz1) at=0.9u
meas tran vrloff find v(vrl1) at=0.9u
echo "case 1 en low: bias supply $&ioff A, vbp $&vbpoff V, vbl $&vbloff V, vcm $&vcmoff V, vaz $&vazoff V, vrl $&vrloff V"
.endc
.end
