Groundquiet drawn core bench: preamp DC differential gain through the core at both ends of the input common-mode range
.option num_threads=1

* core supply apart from the bias's, so its current is read from its own source
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vdd}
Ven en 0 {vddd}
.include circuit/bias.spice
Xbias en vddb 0 vaz vbp vcm vrl vbl bias

* inputs from 10 kOhm; the common mode sits at vaz minus dcm (0 at the top of the range, 0.53 V at the bottom)
.param dcm=0
Bcm cm 0 v={v(vaz)-dcm}
Vdp ip cm 0
Vdn cm in 0
Rip ip inp 10k
Rin in inn 10k

* storage switches closed, latch clocked
Vazo azo 0 {vddd}
Vclk clk 0 {vddd}
Xcore inp inn clk azo dec vbp vcm vrl vbl vdd vddd 0 core

.control
foreach d 0 0.53
  alterparam dcm=$d
  reset
  save v(xcore.outp) v(xcore.outn) i(vdd) v(vaz)
  dc Vdp -2m 2m 2m
  let vo = v(xcore.outp)-v(xcore.outn)
  let gv = (vo[2]-vo[0])/4m
  let ocm = (v(xcore.outp)[1]+v(xcore.outn)[1])/2
  let icore = -1e6*i(vdd)[1]
  echo "cm_drop = $d"
  echo "gain = $&gv"
  echo "out_cm = $&ocm"
  echo "core_vdd_ua = $&icore"
end
.endc
.end
