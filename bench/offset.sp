Groundquiet offset bench: residual input offset after analog auto-zero, before digital correction
.option num_threads=1
* 1 Tohm from every node to ground: without it some runs stopped with timestep too small
.option rshunt=1e12
* truncation-error tolerance twice ngspice's default 7: with the 5 ns step below, 30 s of user time
* against 47 s a run, the residuals of mismatch samples 1 to 3 at tt within 5 uV of those with 1 ns
* and trtol 7 (scratch runs of this deck, extracted core; each crossing's clock quantization is
* 0.6 mV); reltol 1e-3 instead stopped sample 3 with timestep too small
.option trtol=14

* bias and column from their operating point; az for 1 us as in a line (1.5 us read the same
* within 4 uV in those scratch runs), azo 8 clocks later, then the ramp sweeps 8 mV either side of its auto-zero level at
* about the real slope (12 mV/us), down and back up. The decision delay puts the down and up
* crossings about 2.6 mV (tt) past the offset, so offsets up to about 5 mV either side are read;
* twice the slope moved sample 1's residual by 0.29 mV (scratch run), so the span and slope stay.
.param tclk=50n r0=0.6 p0=0.9 span=8m sweep=1.3u taz=1u
.csparam tclk={tclk} taz={taz} t1={taz+8*tclk+200n} sweep={sweep} span={span} vdigital={vddd}
.func slew(u,n) {min(1,max(0,u/n))}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vdd}
Ven en 0 {vddd}

* clock rising at k*50 ns; it starts high, so the operating point holds the latch in reset
Vclk clks 0 pulse({vddd} 0 25n 1n 1n 24n 50n)
Rclk clks clk 1k

* bias start-up: the core has a zero-current state as well, so the operating point is pointed at
* the state with en high (pb near vdd less a load's vsg, nb near an NMOS vgs)
.nodeset v(xbias.pb)={vdd-0.45} v(xbias.nb)=0.25
Baz azs 0 v={vddd*(1-slew(time-taz-25n,1n))}
Bazo azos 0 v={vddd*(1-slew(time-taz-8*tclk-25n,1n))}
Raz azs az 1k
Razo azos azo 1k

Bramp rgen 0 v={r0+span*(slew(time-taz-8*tclk-100n,100n)
+ -2*slew(time-taz-8*tclk-200n,sweep)+2*slew(time-taz-8*tclk-200n-sweep,sweep))}
Rramp rgen ramp 2k
Cramp ramp 0 5p
Vpix pgen 0 {p0}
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
let tstop = t1 + 2*sweep + 100n
* 5 ns largest step: every edge of the stimuli starts on a corner of the clock's PULSE; against
* 1 ns the residuals moved by 4 uV (mismatch samples 1 to 3 at tt)
tran 1n $&tstop 0 5n
meas tran rest find v(ramp) at=$&taz
* the crossings as the counter reads them: dec sampled at each rising clock edge, armed by a low
* sample as the counter is. Reading dec's own edges, a stage-2 flip that began late in a decision
* and that the reset's keepers turned back (dec high for 10 to 20 ns after the edge) was taken for
* the up-going crossing in 11 of 30 samples at ss_cold (doc/failures.md).
let half = vdigital/2
let tk = tclk*ceil(t1/tclk)
let armed = 0
let tdown = -1
let tup = -1
while tk < tstop - tclk
  meas tran dk find v(dec) at=$&tk
  if armed = 0
    if dk < half
      let armed = 1
    end
  else
    if tdown < 0
      if dk > half
        let tdown = tk
      end
    else
      if dk < half
        let tup = tk
        break
      end
    end
  end
  let tk = tk + tclk
end
* a sweep that never crossed leaves tdown or tup at -1: these measures then fail and void the run
meas tran vdown find v(ramp) at=$&tdown
meas tran vup find v(ramp) at=$&tup
let residual_mv = 1000*((vdown + vup)/2 - rest)
let hysteresis_mv = 1000*(vup - vdown)
echo "residual_mv = $&residual_mv"
echo "sweep_split_mv = $&hysteresis_mv"
.endc
.end
