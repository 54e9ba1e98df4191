Groundquiet preamp bench: DC differential gain at both ends of the conversion's input common-mode range
.option num_threads=1

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vdd}
Ven en 0 {vddd}
Xbias en vddb 0 vaz vbp vcm vrl vbl bias

* inputs from 10 kOhm; the common mode sits at vaz minus dcm (0 at the top of the range, 0.53 V at the bottom)
.param dcm=0 vd=0
Bcm cm 0 v={v(vaz)-dcm}
Vdp ip cm {vd/2}
Vdn cm in {vd/2}
Rip ip inp 10k
Rin in inn 10k

* sampler with its switches open, core with its storage switches closed and the latch clocked
Vpix pix 0 0.9
Vramp ramp 0 0.6
Vaz az 0 0
Vazo azo 0 {vddd}
Vclk clk 0 {vddd}
Xsam pix ramp inp inn az vaz vdd vddd 0 sampler
.include circuit/core.spice
Xcore inp inn clk azo dec vbp vcm vrl vbl vdd vddd 0 core

.control
let g = vector(2)
let k = 0
foreach d 0 0.53
  alterparam dcm=$d
  reset
  save all @n.xcore.xpre.xm3.nsg13_lv_pmos[ids] @n.xcore.xpre.xm4.nsg13_lv_pmos[ids] @n.xcore.xpre.xmpb.nsg13_lv_pmos[ids] @n.xcore.xpre.xmd.nsg13_lv_pmos[ids] @n.xcore.xpre.xmp.nsg13_lv_pmos[ids] @n.xcore.xpre.xmb.nsg13_lv_pmos[ids]
  dc Vdp -2m 2m 2m
  let vo = v(xcore.outp)-v(xcore.outn)
  let gv = (vo[2]-vo[0])/4m
  let g[k] = gv
  let ocm = (v(xcore.outp)[1]+v(xcore.outn)[1])/2
  let vt = v(xcore.xpre.tail)[1]
  echo "cm_drop = $d"
  echo "gain = $&gv"
  echo "out_cm = $&ocm"
  echo "tail_v = $&vt"
  let ipre = 0
  let ipre = ipre + 1e6*@n.xcore.xpre.xm3.nsg13_lv_pmos[ids][1]
  let ipre = ipre + 1e6*@n.xcore.xpre.xm4.nsg13_lv_pmos[ids][1]
  let ipre = ipre + 1e6*@n.xcore.xpre.xmpb.nsg13_lv_pmos[ids][1]
  let ipre = ipre + 1e6*@n.xcore.xpre.xmd.nsg13_lv_pmos[ids][1]
  let ipre = ipre + 1e6*@n.xcore.xpre.xmp.nsg13_lv_pmos[ids][1]
  let ipre = ipre + 1e6*@n.xcore.xpre.xmb.nsg13_lv_pmos[ids][1]
  echo "supply_ua = $&ipre"
  let k = k + 1
end
let flat = 100*abs(g[1]-g[0])/g[0]
echo "gain_flatness_pct = $&flat"
.endc
.end
