Groundquiet preamp bench: DC differential gain at both ends of the conversion's input common-mode range
.option num_threads=1

* supplies: the core's own vdd, the sampler's and the bias's apart
Vdc vdc 0 {vdd}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vdd}
Vens ens 0 {vddd}
Ren ens en 100
Xbias en vddb 0 vaz vbp vcm vrl vbl bias

* inputs from 10 kOhm; the common mode sits at vaz minus dcm (0 at the top of the range, 0.53 V at the bottom)
.param dcm=0 vd=0
Bcm cm 0 v={v(vaz)-dcm}
Vdp ip cm {vd/2}
Vdn cm in {vd/2}
Rip ip inp 10k
Rin in inn 10k

* sampler with its switches open, core with its storage switches closed and the latch held in reset
Vpix pixs 0 0.9
Rpix pixs pix 10k
Vramp ramps 0 0.6
Rramp ramps ramp 2k
Vaz azs 0 0
Raz azs az 1k
Vazo azos 0 {vddd}
Razo azos azo 1k
Vclk clks 0 {vddd}
Rclk clks clk 1k
Xsam pix ramp inp inn az vaz vdd vddd 0 sampler
.include circuit/core.spice
Xcore inp inn clk azo dec vbp vcm vrl vbl vdc vddd 0 core
Cdec dec 0 10f

.control
let g = vector(2)
let k = 0
foreach d 0 0.53
  alterparam dcm=$d
  reset
  dc Vdp -2m 2m 2m
  let vo = v(xcore.outp)-v(xcore.outn)
  let gv = (vo[2]-vo[0])/4m
  let g[k] = gv
  let ocm = (v(xcore.outp)[1]+v(xcore.outn)[1])/2
  let scm = (v(xcore.lp)[1]+v(xcore.ln)[1])/2
  let icore = -1e6*i(Vdc)[1]
  let ibias = -1e6*i(Vddb)[1]
  echo "cm_drop = $d"
  echo "gain = $&gv"
  echo "out_cm = $&ocm"
  echo "store_cm = $&scm"
  echo "core vdd: preamp and latch stage 1 (tail at vbl, held in reset), switch drivers idle"
  echo "core_vdd_ua = $&icore"
  echo "bias_vdd_ua = $&ibias"
  let k = k + 1
end
let flat = 100*abs(g[1]-g[0])/g[0]
echo "gain_flatness_pct = $&flat"
.endc
.end
