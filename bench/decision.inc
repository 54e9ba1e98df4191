* Groundquiet decision bench, shared by decision.sp and decision_still.sp: 8 windows spread over
* one clock period at the real ramp slope; the including deck sets dp
.option num_threads=1
* 1 Tohm from every node to ground: without it some runs stopped with timestep too small
.option rshunt=1e12

.param tclk=50n lsb=0.5m a=140 b='a+14' span=30
.csparam tclk={tclk} b={b} span={span} vsupply={vdd} vdigital={vddd}
.param r0=0.6 p0=0.9
.func slew(u,n) {min(1,max(0,u/n))}
.func stair(u) {u<0 ? 0 : floor(u)+min(1,(u-floor(u))/0.02)}
.func win(x,j) {slew(x-b-j*span,1)-slew(x-b-j*span-span,1)}
.func part(x,j) {win(x,j)*(12+j/8-min(24,stair(x-b-j*span-7)))}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vdd}

Vclk clks 0 pulse(0 {vddd} 0 1n 1n 24n 50n)
Rclk clks clk 1k
Ben ens 0 v={vddd*slew(time-100n,1n)}
Baz azs 0 v={vddd*(1-slew(time/tclk-a-0.5,0.02))}
Bazo azos 0 v={vddd*(1-slew(time/tclk-a-8.5,0.02))}
Ren ens en 1k
Raz azs az 1k
Razo azos azo 1k

* ramp generator on its 2 kOhm, 5 pF line, with an unloaded copy for the disturbance
* The copy carries no column, so the figure also holds the column's linear loading of each step,
* which makes it an upper bound on the kick.
Bramp rgen 0 v={r0+lsb*(part(time/tclk,0)+part(time/tclk,1)+part(time/tclk,2)+part(time/tclk,3)
+ +part(time/tclk,4)+part(time/tclk,5)+part(time/tclk,6)+part(time/tclk,7))}
Rramp rgen ramp 2k
Cramp ramp 0 5p
Rref rgen rref 2k
Cref rref 0 5p

* the including deck sets dp: the pixel's step, 2 clocks after azo falls and 3.5 before the first
* window, which the disturbance's window starts 2 clocks after
Bpix pgen 0 v={p0+dp*slew(time/tclk-a-10.5,0.02)}
Rpix pgen pix 10k
Cpix pix 0 1p

Xbias en vddb 0 vaz vbp vcm vrl vbl bias
.include circuit/core.spice
.include circuit/column.spice
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
.include bench/array_load.inc
Xarr az azo vaz vbp vcm vrl vbl rgen pgen vddb 0 array_load
Cdec dec 0 10f

.control
let tstop = (b + 8*span + 4)*tclk
* 1 ns steps: 5 ns moved the decision instants by 6 ns
tran 1n $&tstop 0 1n
let k = 0
while k < 8
  let tx = (b + k*span + 18 + k/8)*tclk
  let te = (b + k*span + span)*tclk
  echo "crossing at=$&tx end=$&te"
  let k = k + 1
end
let t1 = (b + 2)*tclk
let t2 = (b + 8*span)*tclk
echo "window start=$&t1 stop=$&t2"
echo "levels vdd=$&vsupply vddd=$&vdigital period=$&tclk"
let i_vdd = -i(Vdd)
let i_vddd = -i(Vddd)
set wr_singlescale
set wr_vecnames
wrdata decision.dat v(clk) v(dec) v(ramp) v(rref) i_vdd i_vddd
.endc
