Groundquiet droop bench: drift of the held nodes with the inputs apart, the ramp still
.option num_threads=1
* 1 Tohm from every node to ground, as in the other transient decks
.option rshunt=1e12

* Between the reference and the signal crossing of a whole-length line the gate nodes (inp, inn)
* and the storage nodes (lp, ln) hold their charge for about 50 us while the pixel has fallen and
* the ramp has not yet followed. Here the column is released as in a line (az, then azo 8 clocks
* later), the pixel falls by apart with the ramp at rest, and the drift of inp - inn and lp - ln
* is taken over hold: each level averaged over one clock at both ends, so the latch's clocked
* kicks cancel. Nothing moves the inputs in that time, so every drift is leakage.
.param tclk=50n r0=0.6 p0=0.9 apart=0.45 taz=1.5u settle=1u hold=5u held=49.9u
.param tx='taz+8*tclk+200n'
.csparam tclk={tclk} tx={tx} settle={settle} hold={hold} held={held} apart={apart}
.func slew(u,n) {min(1,max(0,u/n))}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vddb vddb 0 {vdd}
Ven en 0 {vddd}

Vclk clks 0 pulse(0 {vddd} 0 1n 1n 24n 50n)
Rclk clks clk 1k
Baz azs 0 v={vddd*(1-slew(time-taz-25n,1n))}
Bazo azos 0 v={vddd*(1-slew(time-taz-8*tclk-25n,1n))}
Raz azs az 1k
Razo azos azo 1k

* pixel transfer as in the line decks: a source follower stand-in, 10 kOhm on 1 pF
Vramp rgen 0 {r0}
Rramp rgen ramp 2k
Cramp ramp 0 5p
Bpix pgen 0 v={p0-apart*slew(time-tx,50n)}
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
let tstop = tx + settle + hold + tclk
tran 1n $&tstop 0 5n
let vg = v(xcol.inp) - v(xcol.inn)
let vs = v(xcol.xcore.lp) - v(xcol.xcore.ln)
* coupling of the pixel to its gate node, from the transfer itself
let tb0 = tx - 2*tclk
let tb1 = tx - tclk
meas tran g0 avg vg from=$&tb0 to=$&tb1
meas tran p0m avg v(pix) from=$&tb0 to=$&tb1
let t1 = tx + settle
let t2 = t1 + tclk
let t3 = t1 + hold
let t4 = t3 + tclk
meas tran g1 avg vg from=$&t1 to=$&t2
meas tran g2 avg vg from=$&t3 to=$&t4
meas tran s1 avg vs from=$&t1 to=$&t2
meas tran s2 avg vs from=$&t3 to=$&t4
meas tran p1m avg v(pix) from=$&t1 to=$&t2
let coupling = (g1 - g0) / (p1m - p0m)
let gate_rate = (g2 - g1) / hold
let storage_rate = (s2 - s1) / hold
* over a whole line's hold, the gate nodes' drift referred to the pixel; the storage nodes' at
* the latch input (referred to the pixel it is further divided by the preamp gain)
let gate_uv = gate_rate * held / coupling * 1e6
let storage_latch_uv = storage_rate * held * 1e6
let gate_uv_per_us = gate_rate
let storage_uv_per_us = storage_rate
echo "coupling = $&coupling"
echo "gate_uv_per_us = $&gate_uv_per_us"
echo "storage_uv_per_us = $&storage_uv_per_us"
echo "gate_drift_uv = $&gate_uv"
echo "storage_drift_latch_uv = $&storage_latch_uv"
.endc
.end
