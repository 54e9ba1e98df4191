* Windowed lines through the whole column: bias from enable or from its operating point, array
* loads, counter in d_cosim
* 1 Tohm from every node to ground: without it some runs stopped with timestep too small
.option rshunt=1e12

* schedule, in clocks of 50 ns; the including deck sets vin1, vin2, wait, lines, full and opstart
* (full=1: the first line's signal ramp runs its whole length from +32 steps, not a window)
.param tclk=50n lsb=0.5m
.param w1='(1-full)*(vin1/lsb-16)' w2='vin2/lsb-16'
* opstart=0: en rises at 100 ns from the bias's zero-current state, and the deck's counter has the
* product's 768-clock guard (the function rows). opstart=1: en high from the start and the bias at
* its operating point, for decks that judge no start-up; their counter has a 16-clock guard.
* first az: reset released at clock 6.5; az falls at a1+0.5, 776 clocks later from enable (guard
* 768; the array's ramp line settles, rtl/counter.sv), 24 clocks later from the operating point (guard 16)
.param a1='opstart > 0 ? 30 : 782' c1='a1+20' s1='c1+98' nw='vin1/lsb+64-w1'
* Timing rule before each later az (rises at l2+0.5): the ramp back at its rest level tsr clocks,
* and the pixel at its next reset level tsp clocks, before az rises; both stay until az falls.
* With az closed the array's ramp-side Cs (1.92 nF) hang on the ramp line through 2 kOhm (3.8 us),
* so the ramp must not move under az. With az open the array's ramp line carries each Cs in series
* with its gate node (about 20 fF: 9.1 fF of the core's wiring, 4 fF of the column's, 7 fF of the
* pair's gates), 12.8 pF, and with its 5 pF wiring 36 ns on 2 kOhm: tsr = 10 clocks (500 ns) is 14
* of them, so a full-scale 0.47 V return settles within 1 uV. The pixel line
* (10 kOhm on 1 pF and its Cs's series share, 10.3 ns): tsp = 2 clocks is 9.7 of them, 30 uV.
* The ramp returns over 2 clocks from s1+nw+2.5, after its last step; the pixel over 1 clock.
.param tsr=10 tsp=2
.param l2='s1+nw+4+tsr' a2='l2+az2' c2='a2+20' s2='c2+98' tend='(lines > 1 ? s2 : s1)*tclk+(nw+8)*tclk'
.param r0=0.6 p0=0.9
* Defaults; a deck overrides them after its .include (ngspice takes a parameter's last value):
* az2 clocks of the second az; drop=1 takes en low for dn clocks from clock d0 of the first
* signal conversion; ok1, ok2 say whether each line is expected valid.
.param az2=20 drop=0 d0=10 dn=30 ok1=1 ok2=1
* largest time step: B-source edges are no breakpoints, but each edge below starts on a corner of
* the clock's PULSE (all but the stale ramp's 20 ns rise also end on one). Against 1n, 25n gave the
* same codes and logic edges within 0.1 ns, yet stopped column_stale (timestep too small)
.param tmax=5n
.csparam tclk={tclk} lsb={lsb} vin1={vin1} vin2={vin2} w1={w1} w2={w2} s1={s1} s2={s2} nw={nw} tend={tend} vdigital={vddd} lines={lines}
.csparam ok1={ok1} ok2={ok2} tmax={tmax} c1={c1} c2={c2}

* ramp and pixel shapes: stair() steps once per clock with 1 ns edges, slew() is a linear move
.func slew(u,n) {min(1,max(0,u/n))}
.func stair(u) {u<0 ? 0 : floor(u)+min(1,(u-floor(u))/0.02)}

* supplies: column, bias and counter each on their own sources
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vdd}

* clock: 20 MHz from 1 kOhm with 1 ns edges, rising at k*50 ns; it starts high, so the operating
* point holds the latch in reset rather than deciding (a run whose first rising edge started at
* t = 0 stopped there, transfer_mismatch at ss_cold, sample 5)
Vclk clks 0 pulse({vddd} 0 25n 1n 1n 24n 50n)
Rclk clks clk 1k

* bias start-up: the core has a zero-current state as well, so the operating point is pointed at
* the state that en sets (pb near vdd less a load's vsg, nb near an NMOS vgs; off: vdd and 0)
.nodeset v(xbias.pb)={opstart > 0 ? vdd-0.45 : vdd} v(xbias.nb)={opstart > 0 ? 0.25 : 0}

* controls at vddd levels; az, cal, conv, rst and the en drop move at falling clock edges
Ben ens 0 v={vddd*(max(opstart,slew(time-100n,1n))-drop*(slew(time/tclk-s1-d0-0.5,0.02)-slew(time/tclk-s1-d0-dn-0.5,0.02)))}
Brst rsts 0 v={vddd*slew(time-325n,1n)}
Baz azs 0 v={vddd*(1-slew(time/tclk-a1-0.5,0.02)+slew(time/tclk-l2-0.5,0.02)-slew(time/tclk-a2-0.5,0.02))}
Bcal cals 0 v={vddd*(slew(time/tclk-c1-0.5,0.02)-slew(time/tclk-c1-64.5,0.02)+slew(time/tclk-c2-0.5,0.02)-slew(time/tclk-c2-64.5,0.02))}
Bconv convs 0 v={vddd*(slew(time/tclk-s1-0.5,0.02)-slew(time/tclk-s1-nw-0.5,0.02)+slew(time/tclk-s2-0.5,0.02)-slew(time/tclk-s2-nw-0.5,0.02))}
Ren ens en 1k
Raz azs az 1k

* ramp generator: 2 kOhm onto the 5 pF line, in LSB above the auto-zero level; with stale=1 the
* ramp waits 8 steps below until cal starts, so the latch still says high when cal rises
Bramp rgen 0 v={r0+lsb*(
+ 32*(1-wait)*(slew(time/tclk-a1-10,2)+slew(time/tclk-a2-10,2))
+ + (32+8*wait)*wait*(slew(time/tclk-c1-0.5,0.4)+slew(time/tclk-c2-0.5,0.4))
+ - 8*wait*(slew(time/tclk-a1-10,2)+slew(time/tclk-a2-10,2))
+ - min(64,stair(time/tclk-c1-1)) + 64*slew(time/tclk-c1-66,2) - w1*slew(time/tclk-c1-70,20)
+ - min(nw,stair(time/tclk-s1-1)) + (w1+nw-32)*slew(time/tclk-l2+tsr+1.5,2)
+ - min(64,stair(time/tclk-c2-1)) + 64*slew(time/tclk-c2-66,2) - w2*slew(time/tclk-c2-70,20)
+ - min(nw,stair(time/tclk-s2-1)))}
Rramp rgen ramp 2k
Cramp ramp 0 5p

* pixel: source follower stand-in, 10 kOhm on 1 pF
Bpix pgen 0 v={p0-vin1*slew(time/tclk-c1-67,1)+vin1*slew(time/tclk-l2+tsp+0.5,1)-vin2*slew(time/tclk-c2-67,1)}
Rpix pgen pix 10k
Cpix pix 0 1p

* device under test
Xbias en vddb 0 vaz vbp vcm vrl vbl bias
.include circuit/core.spice
.include circuit/column.spice
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
.include bench/array_load.inc
Xarr az azo vaz vbp vcm vrl vbl rgen pgen vddb 0 array_load

* counter in Icarus through d_cosim
.include bench/counter_cosim.inc

.control
tran 1n $&tend 0 $&tmax
echo "levels vddd=$&vdigital period=$&tclk"
let read1 = (s1 + nw + 3)*tclk
let read2 = (s2 + nw + 3)*tclk
echo "line vin=$&vin1 skipped=$&w1 read=$&read1 lsb=$&lsb expect_valid=$&ok1"
if lines > 1
  echo "line vin=$&vin2 skipped=$&w2 read=$&read2 lsb=$&lsb expect_valid=$&ok2"
end
* the spans in which the counter samples dec: cal (reference) and conv (signal) high
let cs1 = (c1 + 0.5)*tclk
let ce1 = (c1 + 64.5)*tclk
let ss1 = (s1 + 0.5)*tclk
let se1 = (s1 + nw + 0.5)*tclk
echo "conversion line=1 signal=0 start=$&cs1 stop=$&ce1"
echo "conversion line=1 signal=1 start=$&ss1 stop=$&se1"
if lines > 1
  let cs2 = (c2 + 0.5)*tclk
  let ce2 = (c2 + 64.5)*tclk
  let ss2 = (s2 + 0.5)*tclk
  let se2 = (s2 + nw + 0.5)*tclk
  echo "conversion line=2 signal=0 start=$&cs2 stop=$&ce2"
  echo "conversion line=2 signal=1 start=$&ss2 stop=$&se2"
end
set wr_singlescale
set wr_vecnames
wrdata column.dat v(clk) v(valid) v(range_err) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(dec) v(dec_q) v(azo) v(ramp) v(pix) v(xcol.xcore.outp) v(xcol.xcore.outn) v(vaz) v(vcm) v(xcol.inp) v(xcol.inn) v(xcol.xcore.lp) v(xcol.xcore.ln)
* Bias settling at each storage release (measure/column.py prints the worst as bias_settle_mv):
* vaz 2 ns before az falls and vrl 2 ns before azo falls (half-level crossings; the switches' own
* injection is left out), each against its mean over the run's last 1 us, where az and azo have
* long been open and the drivers carry only their lines' wiring. ramp_mv: the array's ramp line
* less its generator when az falls, what the other columns store of the ramp's recovery.
* A failed meas keeps its old value: each result starts at 1 kV, so a failed one prints 1e6 mV.
let half = vdigital/2
let tfin = tend - 1u
let vazfin = 1e3
let vrlfin = 1e3
let taz1 = 1
let taz2 = 1
let tazo1 = 1
let tazo2 = 1
let vaz1 = 1e3
let vaz2 = 1e3
let vrl1 = 1e3
let vrl2 = 1e3
let rc1 = 1e3
let rc2 = 1e3
let rcd = v(xarr.rcopy) - v(rgen)
meas tran vazfin avg v(vaz) from=$&tfin to=$&tend
meas tran vrlfin avg v(vrl) from=$&tfin to=$&tend
meas tran taz1 when v(az)=$&half fall=1
meas tran tazo1 when v(azo)=$&half fall=1 from=$&taz1
let ta = taz1 - 2n
let tb = tazo1 - 2n
meas tran vaz1 find v(vaz) at=$&ta
meas tran vrl1 find v(vrl) at=$&tb
meas tran rc1 find rcd at=$&ta
let eaz = (vaz1 - vazfin)*1e3
let erl = (vrl1 - vrlfin)*1e3
let erc = rc1*1e3
echo "settle line=1 vaz_mv=$&eaz vrl_mv=$&erl ramp_mv=$&erc"
if lines > 1
  meas tran taz2 when v(az)=$&half fall=2
  meas tran tazo2 when v(azo)=$&half fall=1 from=$&taz2
  let ta = taz2 - 2n
  let tb = tazo2 - 2n
  meas tran vaz2 find v(vaz) at=$&ta
  meas tran vrl2 find v(vrl) at=$&tb
  meas tran rc2 find rcd at=$&ta
  let eaz = (vaz2 - vazfin)*1e3
  let erl = (vrl2 - vrlfin)*1e3
  let erc = rc2*1e3
  echo "settle line=2 vaz_mv=$&eaz vrl_mv=$&erl ramp_mv=$&erc"
end
.endc
