latch: delay at +/-2 mV, threshold, kickback, supply currents
.option num_threads=1

* a: source step, 2 mV at lp - ln at tt after the storage divider
* The reset kick of the previous decision is still settling through the 100 kOhm sources at
* the next one (about 1 mV at ss_cold), so the inputs actually seen are printed with the delay.
.param vrl=0.58 vcs=0.6 a=2.8m r=16m

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}

* clock, 20 MHz, high for the first half
vck cks 0 pulse(0 {vddd} 0 1n 1n 24n 50n)
rck cks clk 1k

* bias stand-in
ibl 0 vbl 1.5u
xdb vbl vbl 0 0 sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* inputs: 100 kOhm sources, alternating steps, then a slow ramp up and down
vsp sp 0 pwl(0 {vcs} 250n {vcs} 251n {vcs-a/2} 300n {vcs-a/2} 301n {vcs+a/2} 350n {vcs+a/2}
+ 351n {vcs-a/2} 400n {vcs-a/2} 401n {vcs+a/2} 450n {vcs+a/2} 451n {vcs-a/2} 500n {vcs-a/2}
+ 501n {vcs+a/2} 550n {vcs+a/2} 551n {vcs-a/2} 600n {vcs-a/2} 601n {vcs+a/2} 650n {vcs+a/2}
+ 651n {vcs-r/2} 700n {vcs-r/2} 3700n {vcs+r/2} 6700n {vcs-r/2})
vsn sn 0 pwl(0 {vcs} 250n {vcs} 251n {vcs+a/2} 300n {vcs+a/2} 301n {vcs-a/2} 350n {vcs-a/2}
+ 351n {vcs+a/2} 400n {vcs+a/2} 401n {vcs-a/2} 450n {vcs-a/2} 451n {vcs+a/2} 500n {vcs+a/2}
+ 501n {vcs-a/2} 550n {vcs-a/2} 551n {vcs+a/2} 600n {vcs+a/2} 601n {vcs-a/2} 650n {vcs-a/2}
+ 651n {vcs+r/2} 700n {vcs+r/2} 3700n {vcs-r/2} 6700n {vcs+r/2})
rsp sp op 100k
rsn sn on 100k
xcp lp op cap_cmim w=24.5u l=24.5u
xcn ln on cap_cmim w=24.5u l=24.5u

* storage reset to vrl, released during the fifth clock-high phase
vrls vrls 0 {vrl}
vaz az 0 pwl(0 0 205n 0 206n {vdd})
xsp lp az vrls vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsn ln az vrls vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.include circuit/latch.spice
xdut lp ln clk dec vbl vrls vdd vddd 0 latch
xcl dec 0 cap_cmim w=2.6u l=2.6u

.tran 0.05n 6700n 0 0.05n
.save v(clk) v(dec) v(lp) v(ln) v(half) i(vdd) i(vddd)

.control
run
let vdiff = v(lp) - v(ln)
let vh = v(half)[0]

* delay: every clock of the alternating steps flips dec
let dmax = 0
let kickmax = 0
let vinmin = 1
let vinmax = 0
let errs = 0
let k = 6
while k le 12
  let tst = k*50n + 10n
  meas tran tf when v(clk)=$&vh fall=1 td=$&tst
  let tpre = tf - 0.3n
  meas tran vpre find vdiff at=$&tpre
  let tend = tf + 24n
  meas tran vhi max vdiff from=$&tf to=$&tend
  meas tran vlo min vdiff from=$&tf to=$&tend
  let tdec = 0
  meas tran tdec when v(dec)=$&vh cross=1 td=$&tf
  let dly = tdec - tf
  meas tran dq find v(dec) at=$&tend
  if (dq gt vh) ne (vpre gt 0)
    let errs = errs + 1
  end
  if dly lt 0
    let dly = 1
  end
  if dly gt dmax
    let dmax = dly
  end
  let kick = max(abs(vhi - vpre), abs(vlo - vpre))
  if kick gt kickmax
    let kickmax = kick
  end
  if abs(vpre) lt vinmin
    let vinmin = abs(vpre)
  end
  if abs(vpre) gt vinmax
    let vinmax = abs(vpre)
  end
  let k = k + 1
end
let delay_ns = dmax*1e9
let vin_min_mv = vinmin*1e3
let vin_max_mv = vinmax*1e3
let kick_mv = kickmax*1e3
echo "delay_ns = $&delay_ns"
echo "vin_min_mv = $&vin_min_mv"
echo "vin_max_mv = $&vin_max_mv"
echo "kick_mv = $&kick_mv"

* threshold: last input decided low and first decided high, ramp up then down
let vup = 1
let vdn = 1
let prev = 0
let last = 0
let k = 14
while k le 133
  let tst = k*50n + 10n
  meas tran tf when v(clk)=$&vh fall=1 td=$&tst
  let tpre = tf - 0.3n
  meas tran vpre find vdiff at=$&tpre
  let tend = tf + 24n
  meas tran dq find v(dec) at=$&tend
  let now = dq gt vh
  if abs(vpre) gt 3m
    if now ne (vpre gt 0)
      let errs = errs + 1
    end
  end
  if k gt 14
    if now ne last
      if now
        let vup = (prev + vpre)/2
      else
        let vdn = (prev + vpre)/2
      end
    end
  end
  let prev = vpre
  let last = now
  let k = k + 1
end
let offset_mv = (vup + vdn)/2*1e3
let hysteresis_mv = (vup - vdn)*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_errors = $&errs"

* stage 2 through reset: clock-high phases in which dec crosses half of vddd (design review R27),
* from the clock's crossings of half rail; every phase from the one after the first stepped input's
* decision (the phases before follow decisions of equal inputs). dec_swing_mv is the largest
* excursion of dec from its level at the rising edge within a clock-high phase.
let moves = 0
let swing = 0
let k = 6
while k le 133
  let tst = k*50n - 5n
  meas tran tr when v(clk)=$&vh rise=1 td=$&tst
  meas tran tf when v(clk)=$&vh fall=1 td=$&tr
  meas tran d0 find v(dec) at=$&tr
  meas tran dhi max v(dec) from=$&tr to=$&tf
  meas tran dlo min v(dec) from=$&tr to=$&tf
  if (dhi gt vh) and (dlo lt vh)
    let moves = moves + 1
  end
  let sw = max(dhi - d0, d0 - dlo)
  if sw gt swing
    let swing = sw
  end
  let k = k + 1
end
let dec_swing_mv = swing*1e3
echo "dec_moves = $&moves"
echo "dec_swing_mv = $&dec_swing_mv"

* supplies over the ramps: one decision change each way
meas tran iavg avg i(vdd) from=700n to=6700n
meas tran idavg avg i(vddd) from=700n to=6700n
meas tran idtog avg i(vddd) from=300n to=650n
let vdd_ua = -iavg*1e6
let vddd_uw = -idavg*vh*2e6
let vddd_toggle_uw = -idtog*vh*2e6
echo "vdd_ua = $&vdd_ua"
echo "vddd_uw = $&vddd_uw"
echo "vddd_toggle_uw = $&vddd_toggle_uw"

* vdd current averaged over each clock period, over both ramp decisions
* The raw current also carries the reset driver's and the stage-1 nodes' charge every clock,
* whatever the decision; that part is printed apart as avdd_raw_pp_pct.
let cmax = -1
let cmin = 1
let k = 14
while k le 133
  let t0 = k*50n
  let t1 = t0 + 50n
  meas tran ic avg i(vdd) from=$&t0 to=$&t1
  if -ic gt cmax
    let cmax = -ic
  end
  if -ic lt cmin
    let cmin = -ic
  end
  let k = k + 1
end
let avdd_variation_pct = (cmax - cmin)/(-iavg)*100
echo "avdd_variation_pct = $&avdd_variation_pct"
meas tran ipk max i(vdd) from=700n to=6700n
meas tran ipl min i(vdd) from=700n to=6700n
let avdd_raw_pp_pct = (ipk - ipl)/(-iavg)*100
echo "avdd_raw_pp_pct = $&avdd_raw_pp_pct"
.endc
.end
