# Design failures

Each entry says what was seen, why, what was changed and which run showed it. Runs named
`signoff sim signoff/groundquiet.toml BENCH --corner C` are schematic simulations.

## Preamp gain halves at the top of the input range
Seen: gain 6.49 with the inputs at vaz and 13.35 with them 0.53 V lower, output common mode 0.847 V
instead of about 1.02 V at the top (`signoff sim ... preamp --corner tt`).
Cause: the 6u/6u tail carries about 23% more current at 0.77 V than at 0.15 V (DIBL, seen in a scratch
DC sweep at tt: 1.44 to 1.84 uA from 0.12 to 0.8 V), and the fixed PMOS loads send the difference
through the triode devices, which pulls the outputs down and squeezes the pair's Vds; the pair's own
drain conductance at 0.28 V adds about 19% even with ideal sources. Stacking two or three tail
devices in series only brought the variation to 14% and 10%.
Fix: cascodes on the pair drains, with their gate one PMOS Vsg above the tail, so the pair's Vds no
longer follows the input level; and the tail's gate regulated by a 1/8 replica of pair and tail at the
tail's own voltage, whose current is held to a quarter of a load, so the pair carries the loads'
current at any input level. Gain now 12.98/12.98 (tt), 14.95/14.88 (ss_cold), 10.99/11.00 (ff_hot),
flat to 0.03%, 0.49% and 0.02% (`signoff sim ... preamp` at each corner).

## Preamp redesign: replica widths, replica drain and the tail loop's margin
Seen: with the first regulated tail the gain fell to 0.01; then the flatness was 13% at ss_cold; the
first cascodes left a flatness of 43% at tt; the tail loop had 50 deg of phase margin.
Cause: a 0.75 um replica tail needed a much higher gate voltage than the 6 um fingers of the real
tail; the replica pair's drain sat at 0.66 V against the pair's 0.26 V, so DIBL put the replica 8 mV
off at the bottom of the range, where the tail has 0.065 V; the follower's Vsg left the pair only
0.05 V at the top; poles near 3.7 MHz at the sense diode and the NMOS mirror.
Fix: equal finger widths in replica and tail, a replica cascode on the cascode gate and a vaz 40 mV
lower, a denser follower (1u/4u) and wider cascodes (about 0.14 V for the pair), smaller mirror
devices (1u/4u) and 0.3 pF at the tail gate (80 deg). Runs: scratch preamp and loop decks at tt,
ss_cold and ff_hot, then `signoff sim ... preamp` and `cmloop` at tt.

## ngspice `>` in a control block is a redirection
Seen: `let code = code + (v(c0)[...] > 0.6)` failed and left empty files named `0.6` and `0.6)` in the
project root. Cause: control lines treat `>` as output redirection. Fix: compare with `gt`.
Run: the first `ngspice -b tests/cases/cosim_counter.sp`.

## A missing .vvp hangs d_cosim
Seen: "Unable to open input file", then ngspice waits forever (8 of 9 runs). Cause: Icarus fails to
load the file and ngspice does not abort. Fix: the make rule depends on the .vvp and runs ngspice under
`timeout`; `make check` builds the .vvp before sign-off. Run: the demo deck pointed at a missing file.

## Counter bench missed a reset check, and two planted counter bugs passed it
Seen: "reset: azo got 0", and a counter that skipped a phase's first edge, or also counted the trip
edge, still passed. Cause: a variable initialised to 0 gave no falling edge at time 0, a check took an
`int` that turned X into 0, and both planted bugs shift the reference and signal counts alike.
Fix: reset asserted at 1 ns, 4-state compares, and the bench now checks the held reference count
(-38 for a trip at 37). Run: `make logic-bench` with each planted bug.

## Latch stage 2 stuck at mid-rail, then failed to complete a flip
Seen: the stage-2 high node sat near 0.56 V and vddd drew 3.8 uA; later, qb rose 20 ns after the
falling clock edge but q was still high when reset began, and the latch fell back.
Cause: the set devices sat under a shared diode-connected PMOS, so the latch node could not rise above
that diode; then slow stage-1 nodes and one shared 0.375 uA foot starved the falling side.
Fix: set devices straight to vddd, loads cut to 2u/0.5u, set devices 0.3u/0.6u, one 0.75 uA foot
per side. Run: `signoff sim ... latch --corner tt`, first three versions.

## Bias core current followed vdd, and its reference drops were 35% large
Seen: +3.7% core current per 100 mV of vdd; reference drops 35% too large; loads 2.8% high at ff_hot.
Cause: DIBL in L = 1 um devices at about 0.8 V drain against 0.26 V on their diode, and a sink cascode
in saturation while the reference's ran in triode. Fix: cascodes that give each mirror its diode's
drain level; now about 0.5% per 100 mV and -0.7% on the loads at ff_hot. Run: scratch DC sweeps,
tt and ff_hot.

## Bias start-up kicker stayed partly on
Seen: the start-up node sat at 0.19 V once the core ran in weak inversion. Cause: the sense device was
too weak against its pull-up. Fix: sense device sized as the core's NMOS unit (now 0.03 V). Run:
scratch core transient at tt.

## vaz settled in 6.3 us after enable, and the vcm loop had 51 deg
Seen: vaz settled in 6.3 us after en and 8.8 us after a supply ramp; the first vcm loop had 51 deg of
phase margin. Cause: the vaz driver crossed unity gain at 81 kHz with 1.3 nF on the line; the vcm
loop's compensation zero was too low. Fix: vaz first stage and output current doubled; a longer vcm
zero resistor with the 5.4 pF, now rppd w=0.5u l=60u, about 31 kOhm (120 squares of the kit's
260 Ohm; this note first said 15.6 kOhm, which the netlist never held). Now 3.2 and 3.4 us, and 79 to 91 deg. Runs: `startup` and
`cmloop` at every corner.

## Multi-line .func calling another .func failed
Seen: "no such function 'slew'" at the ramp source of the column deck. Cause: ngspice did not resolve a
.func used inside another multi-line .func. Fix: the ramp is written out as one expression of slew()
and stair() terms. Run: the first scratch column deck at tt.

## Transient runs stopped with 'timestep too small'
Seen: the decision deck at tt stopped at 18.85 us (node clk), one offset sample at ff_hot at 2.08 us
(node az), and the cmloop deck at ff_hot at 0.15 ns (node en), in the first whole sign-off run.
The cmloop log also showed a singular matrix at the vrl driver's compensation node during the
operating point. Cause: not traced to one device; the operating point was reached by gmin stepping
and the runs lost convergence at a clock or control edge. Fix: `.option rshunt=1e12` (1 Tohm from every
node to ground, far below any current that matters here) in the transient decks; both failing decks
then ran (`signoff sim ... decision --corner tt`, `cmloop --corner ff_hot`), and the whole sign-off run
had no such stop. The option first went into the configuration's spice options, where it also reached
the noise command and added the shunts' thermal noise on the floating gate nodes: input_uvrms read
1338 uV instead of 270.9 uV. It now stands only in the transient decks.

## A whole-length line at ff_hot lost 31 LSB to gate leakage
Seen: the hold bench (one 450 mV line whose signal ramp runs its whole length, about 50 us between
the reference and the signal crossings) gave code 869 instead of 900 at ff_hot
(`signoff sim ... hold --corner ff_hot`), while the windowed lines were within 1 LSB.
Cause: between the pixel transfer and the crossing the preamp input is far from balance; the preamp
output on the conducting side fell to the tail, so that pair device sat in triode at Vgs 0.58 V and
drew 1.1 nA of gate tunnelling current at 100 C (an operating point with the inputs 0.44 V apart:
1133 pA into the ramp-side gate node against -6 pA on the pixel side). On 1 pF that drifts the
stored level by tens of mV over a line, and the reference conversion cannot remove it. The windowed
decks hide it because the ramp jumps close to the crossing within about 1 us.
Fix: a PMOS clamp between the preamp outputs (one Vt either way), which keeps the conducting pair
device in saturation; the same operating point now draws 23 pA and -14 pA. Gain and flatness did
not move at tt (12.98, 0.03%). The remaining difference of about 37 pA is still far above the
plan's 1 pA hold budget: the hold bench at ff_hot now gives -6 LSB (code 894), unmet and listed in
signoff/pending.

## The first noise estimate read 1566 uVrms
Seen: latch_uv = 1554.6 uV in the first run of the noise command (`signoff sim ... noise --corner tt`).
Cause: the latch term divided the stage-1 noise in reset by the stage-1 gain in reset, which the
equalising device makes nearly zero. Fix: the stage-1 noise frozen at the release is referred to the
latch input at unity (loads and input pair have similar gm) and doubled in power for regeneration;
the term is now 185 uV and is stated as an estimate in measure/noise.py.

## Leakage on the four hold nodes over a whole line at ff_hot
Seen: the hold bench read -6 LSB (code 894) at ff_hot after the output clamp
(`signoff sim ... hold --corner ff_hot`).
Cause: the DC current into each hold node, device by device, with the gate nodes 0.45 V apart
(inp at vaz - 0.44 V, inn at vaz + 0.01 V) and the storage nodes at vrl -/+ 0.1 V, averaged over
clock periods at ff_hot (scratch transient of sampler, preamp, azstore and latch with the real bias;
positive charges the node):

| node | device | first cut (pA) | now (pA) |
|---|---|---|---|
| inp | sampling switch XSP, drain junction and overlap | +7.5 | +4.4 |
| inp | pair XM1, cut off, gate-drain overlap | +6.7 | +7.3 |
| inp | replica XRA | +0.2 | +0.3 |
| inn | sampling switch XSN | +2.9 | +1.8 |
| inn | pair XM2, conducting, channel tunnelling | -26.0 | -2.9 |
| inn | replica XRB | -1.9 | -0.2 |
| lp | storage switch XSP, drain junction | +17.8 | +5.0 |
| lp | latch XM1 | +1.3 | +0.9 |
| ln | storage switch XSN | +15.5 | +4.3 |
| ln | latch XM2, on the low stage-1 node: drain at the tail, channel inverted | -10.7 | -5.9 |

Between the gate nodes that was 39 pA on 1 pF; between the storage nodes 14 pA on about 60 fF.
Fix, term by term: the pair shortened from 8u/2u to 8u/0.5u (the conducting side's tunnelling goes
with its channel area; 8u/0.5u rather than 4u/0.5u, which held its gain flat to 3.9% only at
ss_cold); the sampling switches 0.3 um wide with the least drain area; Cs from 1 to 2 pF; the storage
switches 0.3 um wide; Cst from 50 to 300 fF, so the latch input pair's tunnelling moves lp and ln
little; the latch input pair 1u/1u (0.5u/0.5u drifted least but put the residual offset at 5.4 mV at
tt). Now 13 pA on 2 pF and 7 pA on 310 fF. A keeper current on the cut-off pair device's drain, tried
against its overlap term, took the gain flatness to 6.4% at ff_hot and was dropped.
Runs (schematic, ff_hot): 8u/0.5u pair with Cs 1 pF and Cst 150 fF gave -1 LSB, with drift 353 uV on
the gate nodes and 204 uV on the storage nodes, referred to the pixel (printed by the hold bench's
measure.hold, then fitted across the pixel transfer); the sizes above gave 0 LSB with 179 and 139 uV.
The latch's later 3 uA tail undid part of this (next entries).

## Noise estimate over its limit, and counted for one decision
Seen: 268.4 uVrms at tt for one comparison, and about 317 uV for the code, which holds two decisions
(`signoff sim ... noise --corner tt`).
Cause: no capacitance set the preamp's noise band (its outputs saw about 60 fF during conversion),
the latch's stage-1 nodes had only their device capacitance (reset kT/C), and the estimate added the
per-decision terms once.
Fix: 150 fF cap_cmim on each preamp output, 20 fF on each stage-1 node; Cs 2 pF and Cst 300 fF (from
the hold fix) lowered the frozen terms. The command prints both totals under input_uvrms, the code's
noise (sqrt 2 times the per-decision terms) and one comparison's. Now 149.8 and 135.8 uV at tt.
The decision delay rose from 182 to 251 ns at tt (schematic).

## The residual-offset deck caught a stale fall
Seen: two of six seeds at tt gave an up-going crossing at 2.14 us, before the down-going one, and
residual_mv 4.48 and 3.29 (`signoff sim ... offset --corner tt --samples 6`).
Cause: the deck searched the up-going crossing from the start of the sweep, and dec could still be
high there from auto-zero, so its first fall was taken.
Fix: the up-going crossing is searched after the down-going one.

## The first shortened latch input pair put the offset out of its limit
Seen: with the latch pair at 0.5u/0.5u the residual offset read -3.2 to 5.4 mV (mean -/+ 3 sigma of 6
seeds at tt); 1u/0.5u gave -2.5 to 3.8 and 1.5u/1u -1.5 to 2.5 mV.
Cause: 7.8 mV of threshold sigma at the latch input, over a gain of about 13.
Fix: 1u/1u, with Cst 300 fF against its hold drift: -1.5 to 2.6 mV at tt.
Runs: `signoff sim ... offset --corner tt --samples 6` on scratch copies of each size.

## Bias PMOS gates on a vddd-level en
Seen: preamp gain 8.38 to 8.54 and flatness 1.86% at ff_hot with vdd 1.32 V and vddd 1.08 V, against
10.91 with equal supplies.
Cause: the en inverter and the pull-ups of pb, the buffers' gates and vbp took en at vddd level, so
they sat at Vsg = 0.24 V and conducted.
Fix: a level shifter (bias_enable) built from en and vdd alone: two stacked NMOS against a long weak
PMOS, then two inverters on vdd. Gain 10.914 and flatness 0.0045% at that crossing (before the pair
was shortened). Run: `signoff sim ... preamp --corner ff_hot --at vdd=1.32 --at vddd=1.08`.

## Start-up deck stopped after the vbn line was removed
Seen: "Timestep too small ... vmb2#branch" at 0.51 us in the supply-ramp case at tt.
Cause: not isolated; the deck had its own copy of the array's loads and no rshunt.
Fix: the deck rebuilt on bench/array_load.inc, with rshunt as in the other transient decks.
Run: `signoff sim ... startup --corner tt`.

## Level-shifter input device stopped the loop transient
Seen: with one 1u/0.13u input device the cmloop transient stopped near 50 ps with "Timestep too
small ... node en", depending on the en source resistor (100 Ohm failed, 1 kOhm ran).
Cause: not found; most likely that device in deep triode at Vds near 0. A 1u/0.5u device ran but
leaked 33 nA at ff_hot with en low.
Fix: two stacked 1u/0.13u devices; every corner runs and the leak is 10 nA.
Run: `signoff sim ... cmloop --corner tt`.

## A line converted across an enable drop read valid
Seen: with en low for a short time within a 450 mV conversion the code was about 16 LSB off while
valid was high (design review R15).
Cause: the counter did not see en.
Fix: the counter takes en through a synchroniser that en low clears at once; en low clears the held
reference and valid; a code is valid only if its az fell at least 256 clocks after en rose (or after
reset was released with en high) and en stayed high since. Run: `signoff sim ... column_enable
--corner tt`: the dropped line read valid 0, the next line error 0; also at ss_cold and ff_hot.

## A 25 ns maximum step stopped the stale-decision column
Seen: with the line decks' maximum step at 25 ns, column_stale stopped with "timestep too small" at
28.9003 us, just after the clock edge where the second line's ramp starts back up. At 1 and 5 ns it
ran with the same codes and every logic edge within 0.06 ns.
Cause: not found; the step before that edge was about 23 ns long.
Fix: 5 ns. Run: `signoff sim ... column_stale --corner tt`.

## A larger maximum step does not shorten the whole-column runs
Seen: a maximum step of 25 ns instead of 1 ns cut the column deck's points from 103,543 to 89,488, but
not its time (318 s against 321 s of CPU at tt).
Cause: about 125 points a clock sit in the 1 ns clock edges and the latch decision after them, where
the solver's accuracy control sets the step.
Fix: none; the decks keep 5 ns (line decks) and 1 ns (decision and offset decks, where 5 ns moved the
decision instants by 6 ns). Run: `signoff sim ... column --corner tt` and a scratch copy at 25 ns.

## Drawn core: wells, open columns and a missing device
Seen: the first extraction gave 67 nets against 37 and multi-finger devices that did not merge; then
one open source/drain column on every multi-finger device; then 23 NMOS against 24.
Cause: the n-well runs were merged in x order across rows, so wells of different rows interleaved
and were left untied; the kit's MOS generator labels only columns 0 to nf-1, so the last column was
never routed; the latch tail was defined but placed in no row.
Fix: runs sorted by row, then x; the script routes column nf one pitch further on; every defined
device must be placed exactly once or the script stops. Run: `signoff extract signoff/core.toml core`.

## Drawn core: first DRC errors
Seen: M1.d 28, M2.c1 86, V1.c1 and V1.c 57, LU.a 1.
Cause: Metal1 on the narrow devices' contacts under the minimum area; no end cap or enclosure on the
gate-riser and tie vias; a PMOS more than 20 um from a well tie.
Fix: Metal1 pads on narrow columns, longer risers and stubs, the loads split into ABBA halves with
ties between. Run: `signoff run signoff/core.toml --only drc`.

## Drawn core: one output coupled to vdd
Seen: outn had 17 fF to vdd against 1.7 fF on outp.
Cause: the outn track ran beside the vdd Metal3 track for 131 um at 0.36 um spacing.
Fix: track pitch from 0.6 to 0.8 um: 40.3 and 39.2 fF in all. Run: the extracted core, per net.

## The extracted core decided 300 ns late
Seen: the decision bench at tt gave 500.5 to 544.2 ns on the extracted core against 206.8 to 250.5 ns
on the schematic, and the lines needed about 40 mV more at the latch input than the schematic
(`signoff sim ... decision --corner tt`, with and without `--schematic`).
Cause: the first drawn latch was not mirror-symmetric: rstb, the tail, azo and azob coupled 0.6 to
1.2 fF more to one stage-1 node than to the other. Once that was mended, stage 1 decided on the right
clock, but its falling node, with 12 fF of wiring on top of its 20 fF capacitor, reached only about
0.7 V in half a clock, and stage 2 flipped about four clocks late.
Fix: mirror-symmetric latch placement and routing (every switching net now within 0.1 fF of both
nodes of each pair), with the 3 uA stage-1 tail below: 231.8 to 275.5 ns extracted against 194.2 to
238.0 ns on the schematic at tt. The schematic runs now carry the extraction's wiring on the core's
inner nets (circuit/core_wireload.spice).

## Latch stage 2 did not flip with the supplies apart
Seen: at ff, 100 C, vdd 1.32 V, vddd 1.08 V the latch bench found no decision at all, and the decision
bench none within its window; at ff, 100 C, wcs passives the latch bench made 7 wrong decisions
(`make crossings`, latch and decision benches).
Cause: stage 1 rests one load Vsg below vdd and stage 2's PMOS set devices sit on vddd, so with vdd
above vddd the falling stage-1 node must fall 0.24 V further before a set device turns on; with
1.5 uA and 20 fF it did not get there in half a clock.
Attempts, each on the latch bench at tt, ss_cold, both supply crossings, ff_hot with wcs and ss_cold
with bcs passives: stage-1 capacitors 10 fF (ff_hot_apart 20 errors); tail 3 uA (ss_cold: the last
decision stood, since the 0.5 um reset device could not equalise nodes resting near 0.6 V); tail
2.25 uA (ss_cold 21 errors); tail 3 uA with longer set devices (ss_cold none decided); vrl 0.70 V
(no change); tail 3 uA with a 2 um reset device: no error anywhere, 21.8 ns at ff_hot_apart and
28.9 ns at ss_cold_apart, where the decision is taken one clock later.
Fix: the last of these. Column power at tt rose from 4.95 to 7.81 uW (schematic decision bench).

## Preamp gain above 20 with ss devices and bcs passives
Seen: gain 20.70 to 20.92 at ss, -20 C, 1.08 V with bcs resistors and capacitors (`make crossings`).
Cause: the constant-gm bias raises the pair's gm as the kit resistor falls, while the triode loads
follow the PMOS threshold; the 8u/0.5u pair had raised the gain to 14.0 to 16.4 over the corners.
Fix: triode devices from 23 to 19.5 um: 8.92 at ff, 100 C, wcs and 18.08 at ss, -20 C, bcs; 10.6 to
14.1 at the locked corners (schematic preamp bench).

## The 3 uA latch tail tripled the storage nodes' drift
Seen: the hold line at ff_hot read -2 LSB, with 597 uV of drift on the storage nodes referred to the
pixel (198 uV on the gate nodes), after the latch tail went from 1.5 to 3 uA
(`signoff sim ... hold --corner ff_hot --schematic`).
Cause: the latch input device on the low stage-1 node carries no current but keeps its channel
inverted at the gate voltage that the conducting side needs for 3 uA, plus the stored difference;
its tunnelling into ln averaged 19 pA over a clock at ff_hot.
Fix: the latch input pair from 1u/1u to 2u/0.3u, the same area and so the same offset, with a quarter
of the tunnelling (4 pA; the current goes about as I * L^2), and Cst from 300 to 450 fF. The line then
read -1 LSB, with shifts of 197 uV on the gate nodes and 189 uV on the storage nodes (278 uV with Cst
at 300 fF). The gate-node figure reads 194 uV at tt too, where nothing leaks, so leakage on the gate
nodes is now a few uV and that 0.39 LSB is a systematic shift whose cause is not traced; the storage
nodes' 189 uV (0.38 LSB) is leakage. The half-LSB aim is not reached. Runs: scratch hold-node tables of each pair size at ff_hot,
then the hold bench on the schematic.

## The mismatch transfer row ran at tt only
Seen: the first clean-clone run simulated the 450 mV transfer over its 5 seeds at tt alone.
Cause: a row with samples runs at the typical corner unless it names its corners.
Fix: the row lists tt, ss_cold and ff_hot. Run: the clean-clone `.ci/run` (2434 s, exit 0).

## CI over its 30-minute aim
Seen: the clean-clone `.ci/run` took 2434 s on 8 cores; the whole-length hold line started at 20.5
minutes, once every locked run had started, and ran 20 minutes on its own.
Cause: every line deck now holds its first az for 264 clocks, which lengthened the hold line to about
70 us, and the line decks' time is set by the clock edges, not by their maximum step.
Fix: none yet; the hold row is the first of the project's rows, so it starts as early as the order of
the rows allows.

## Start-up bench stops at the start of its supply ramp with ff devices and wcs passives
Seen: "Timestep too small" at 0.26 ns (node vml2#branch) in the supply-ramp case, ff devices with
wcs resistors and capacitors at 27 C and 1.2 V (`make crossings`; `signoff sim build/crossings.toml
startup --corner ff_wcs`).
Cause: not found. The run stops as the supplies leave 0 V, at a different probe source each time.
Attempts: the supply ramp delayed by 10 ns (stopped at 10.06 ns, vmb2#branch); 1 kOhm in series with
the two probe sources (stopped at 3.2 ns, vb2#branch); a 20 ns largest step (stopped at 0.26 ns).
Fix: none yet; listed in signoff/pending. The locked corners and ff_hot with the supplies apart run.

## One mismatch seed of the transfer row stops at ss_cold
Seen: in the clean-clone run of commit 061f57b, seed 5 of row transfer_mismatch at ss_cold stopped
with "Timestep too small" at 1 ns (node vddb#branch, the bias's own supply source), before the line
began; the other 14 runs of the row were within 1.5 LSB.
Cause: not traced; the same deck runs at the nominal seed and at seeds 1 to 4 of that corner.
Fix: none yet; listed in signoff/pending with the figures of the other runs.

## The gate nodes shifted the crossing by 0.23 LSB where nothing leaks
Seen: the 450 mV transfer at tt on the extracted core shifted its crossing by 116.7 uV (0.23 LSB)
between the reference and the signal conversion, 131.5 uV of it on the gate nodes (measure.hold's
direct crossing measure, `signoff sim signoff/groundquiet.toml transfer --corner tt --at vin=0.45`);
the whole-length line had shown about 194 uV at tt on an earlier core (make crossings). No leakage
acts at tt, and the code still read 0 LSB, since 450 mV is a whole number of LSBs.
Cause: the two gate nodes' own capacitance. The pixel reaches inp through a_p = Cs / (Cs + Cg_p) and
the ramp reaches inn through a_n = Cs / (Cs + Cg_n); between the two crossings the pixel falls by
0.45 V, so the crossing moves by 0.45 V * (1 - a_p / a_n) = 0.45 V * (Cg_p - Cg_n) / (Cs + Cg). In the
extraction of the first drawn core inp carried 0.540 fF more to vss than inn and 0.06 fF more to the
replica's mirror node q than inn did to rd; every other coupling of the pair was equal within
0.01 fF, or was to a net that stands at the same level at both crossings (x1 and x2, tail, cg). With
Cs + Cg = 2046 fF (the fitted coupling a = 0.9773) that gives 0.45 V * 0.60 fF / 2046 fF = 132 uV,
the measured 131.5 uV. A Cs mismatch enters only through Cg / (Cs + Cg), about 2% of it (R32).
Fix: the layout script draws inp and inn with equal capacitance within 0.05 fF, and the transfer
and hold decks print shift_lsb, which rows judge (transfer_shift at every corner, hold_shift_ff_hot).

## The whole-length line at ff_hot shifted its crossing by 0.92 LSB
Seen: the hold line at ff_hot on the first drawn core read -1 LSB with a crossing shift of 0.9245 LSB
(462 uV referred to the pixel: 336.5 uV on the gate nodes, 150 uV on the storage nodes, -24 uV
other), against the half LSB that inputs between whole LSBs need (R26)
(`signoff sim signoff/groundquiet.toml hold --corner ff_hot`, measure.hold's direct crossing
measure). About 130 uV of the gate-node part was the layout's gate-node imbalance (previous entry);
on the schematic, which has no wiring, the same line shifted 0.725 LSB (197 and 192 uV).
Cause, from DC operating points of the schematic at ff_hot with the hold nodes at their levels in
the droop bench (bench/droop.sp; inputs 0.45 V apart, inp 0.593 V, inn 1.038 V, lp 0.325 V,
ln 0.696 V), current into each node in pA, clock high / clock low where the latch matters:

| node | device | pA |
|---|---|---|
| inp | sampling switch XSP: junction, and its channel with 0.44 V across it | +3.8 |
| inp | pair XM1, cut off: drain overlap, its drain x1 floating up to 1.24 V | +6.3 |
| inp | replica XRA | -0.9 |
| inn | sampling switch XSN | +0.7 |
| inn | pair XM2, carrying the whole tail: channel tunnelling | -4.7 |
| inn | replica XRB | -2.3 |
| lp | storage switch XSP, drain junction | +5.8 |
| lp | latch XM1 | +1.0 / +6.2 |
| ln | storage switch XSN | +3.0 |
| ln | latch XM2 | -1.9 / -41.3 |

Between the gate nodes 15 pA, between the storage nodes 28 pA (mostly latch XM2 while stage 1
stands decided: the device on the lower storage node then carries the tail, the tail falls, and
XM2, with no drain current, sits at Vgs near 0.65 V, its channel inverted). Averaging these
currents over a clock in a transient gave no usable figure: the capacitive kicks through Cst and the
pair dominated the integral and did not sum to the nodes' drift.
Attempts (whole-length line at ff_hot, schematic, `signoff sim signoff/groundquiet.toml hold
--corner ff_hot --schematic` on scratch copies of the committed tree):
1. A catch device on the latch tail, gate at vrl, a quarter of a pair device: storage-node shift
   192 to 125 uV, total 0.597 LSB. The latch bench at ss_cold with the supplies apart made no wrong
   decision; delay 21.7 ns against 20.3 ns.
2. And Cst 450 to 900 fF: storage-node shift 64 uV, total 0.483 LSB.
3. And Cs 2 to 3 pF: gate-node shift 132 uV, total 0.362 LSB (181 uV), code 900, 0 LSB.
Fix: all three (circuit/latch.spice XMC, circuit/azstore.spice, circuit/sampler.spice); the array
load, the bias drivers and the drawn core follow. The row hold_shift_ff_hot judges the shift on the
extracted core.

## One mismatch seed of the transfer row stopped at ss_cold: traced
Seen: transfer_mismatch at ss_cold, sample 5, stopped at 1 ns with "Timestep too small" at
vddb#branch (clean-clone run of commit 061f57b; entry above).
Cause: the array load's switch-gate sources, B-sources clamped with min and max on the az and azo
levels (Bazo azob vss v={v(vdd,vss)*(1-min(1,max(0,v(azo,vss)/vddd)))}), rested on the corner of
their clamp at the operating point, where d_cosim's outputs hold azo at exactly 0 V. The clock's first
edge fed through onto azo and moved it back and forth across the corner; the source's derivative
on the 1278 switch gates, fed from vddb, jumped each time and Newton failed. Scratch runs of the
seed-5 deck, each a few seconds: Bazo without the clamp ran through; Baz without it still stopped;
clock edges of 2 ns ran; reltol 1e-3 ran; the clock delayed by 50 ns with a 0.1 ns step still
stopped, at 0.57 ps.
Fix: the clock starts high, so the operating point holds the latch in reset; decks started from
the operating point hold azo high until the counter's own azo is up at 52 ns; the clamps are gone
from bench/array_load.inc (az and azo lie within 0 to vddd in every bench). Run: the seed-5 deck at
ss_cold then read 0 LSB, shift 0.18 LSB, with no fallback note, in 1.8 minutes.

## Decks started with en high fell back to a transient operating point
Seen: the transfer deck with en high at its operating point needed ngspice's transient fallback
(scratch operating point at tt); and with the storage switches open at the operating point (azo 0
from d_cosim) lp and ln floated, lp at 0.13 V and the array's storage nodes at 1.0 V against vrl
0.59 V.
Cause: the bias core's zero-current state, which the operating point can reach as well as the one
that en sets; and d_cosim's outputs, which are 0 at DC.
Fix: nodesets on the bias core's pb and nb pointing at the state that en sets, and the bench holding
azo high until the counter's azo is up. Run: `signoff sim signoff/groundquiet.toml transfer --corner
tt --at vin=0.45 --samples 0`, no fallback note.

## CI levers: operating-point starts, the short guard, the time-step control
Seen: the clean-clone run took 282 core-minutes (R30); the line decks took about 170 steps a clock,
median step 0.05 ns, 79% of them within 5 ns of a clock edge.
Levers, each on the transfer deck at tt, 450 mV, extracted core, unless named:
- `set xtrtol=7` (ngspice forces trtol to 1 when XSPICE devices are in a deck): 191 to 104 s of user
  time, 93 steps a clock, shift 0.2332 to 0.2330 LSB, code unchanged. Kept, for every deck
  (signoff/groundquiet.toml [spice] init).
- xtrtol=14: 81 s, shift 0.2307 LSB. Not kept: the default 7 is the smaller move.
- reltol 1e-3, alone or with xtrtol: 89 and 49 s, shift moved by up to 0.008 LSB, but on the offset
  deck it stopped sample 3 with "timestep too small". Not kept.
- The operating-point start with a counter built with a 16-clock guard (GUARD in rtl/counter.sv, 256
  in the product and in the function rows, the startup deck and the counter's benches): transfer 6
  to about 1.8 minutes a run, column_stale 9 to 3.5, column_enable 9 to 4.9, hold 20 to 8.6.
- Offset deck (mismatch samples 1 to 3 at tt): a 5 ns largest step with a 1 us az, 47 to 40 s,
  residuals within 5 uV; trtol=14 on top, 30 s, within 5 uV (kept); az 0.5 us, within 2 uV, not
  kept (1 us, as in a line); twice the slope with a 13.5 mV span moved sample 1 by 0.29 mV,
  rejected. A shorter span cannot keep the reach: the decision delay puts each crossing about
  2.6 mV beyond the offset at tt, so the 8 mV span at this slope reads offsets up to about 5 mV
  (about 4.2 mV at ss_cold, by its 313 ns delay).

## Latch stage 2 lost its state in every reset with vddd above vdd
Seen: dec crossed half rail in 133 clock-high phases of the latch bench at ss_cold with vdd 1.08 V
and vddd 1.32 V (bench/latch.sp's dec_moves, schematic latch), while decision_errors read 0, since
the rows read dec 24 ns after the falling edge (design review R27).
Cause: in reset stage 1 rests one |Vgs| below vdd, so the stage-2 set devices on vddd saw |Vgs| near
0.75 V and overpowered both 0.75 uA feet.
Attempts: (1) a clocked PMOS cut on the vddd side of each set device: the stage-1 node's step at
reset kicked the floating high node, q reached 1.56 V on a 1.32 V supply and the hysteresis 3.4 mV
(ss_cold, 1.08/1.32); (2) the cut at the latch node instead: a decision still flipping stage 2 at
the rising edge was left with q at 0.49 V, dec_moves 1 (ff_hot, 1.32/1.08).
Fix: the cut devices XM12 and XM13 at the latch nodes on ck2, high while clk is high, and keepers
XMKC, XMKQ and XMKQB on ck1, on only in reset, so that stage 2 is a whole latch while stage 1
resets. dec_moves 0 and decision_errors 0 at tt, ss_cold and ff_hot with equal supplies, at ss_cold
1.08/1.32, ff_hot 1.32/1.08 and ff_hot 1.08/1.32 (latch bench, schematic); vddd 0.273 uA at ss_cold
1.08/1.32 against 1.39 uA before. Rows latch_hold_supplies_apart and latch_hold_supplies_apart_low.
With vddd above vdd both set devices conduct at the start of evaluation, so dec can glitch while
clk is low, which the counter never samples; the latch bench's delay then reads its first crossing,
3 to 4 ns.

## The drawn core's differential pairs carried unequal capacitance
Seen: inp 21.64 fF against inn 21.15 fF, outp 59.08 against outn 58.70 (signoff extract of the first
drawn core).
Cause, net by net: the replica pair RA and RB sat side by side on one side of the axis, which stacked
inp and inn on two levels with long tracks; tracks of stacked pairs spanned the channel unevenly, so
single trunks crossed only one of them; the tail loop's capacitor sat 4.6 um beside one noise
capacitor (0.3 fF more on outp to p.vt); the p.tail and p.vt trunks ran over the outer load devices.
Fix in layout/core.tcl: RA and RB mirrored about the axis; stacked pairs' tracks span the whole
channel, every stub runs to the farther level, and channels beside a signal pair count as even; the
loop capacitor on the axis between the storage pair; trunks kept off devices in ABBA rows. Now inp
9.145 / inn 9.154 fF, outp 70.314 / outn 70.334 (with the 900 fF storage capacitors), lp 14.414 /
ln 14.413, xn 17.223 / xp 17.225; the worst switching-net coupling difference to any pair 0.047 fF.
`signoff run signoff/core.toml` passes (DRC, LVS, core_gain, the LVS fault), area 20,785 um2.

## The array as built: vrl took 21 us and vaz 12 us to settle after enable
Seen: with bench/array_load.inc rebuilt from the blocks' sizes, the startup deck at tt put vrl in band
21.4 us and vaz 11.8 us after en (limit 10 us).
Cause: at enable the preamp outputs rise about 1 V under the storage capacitors, and the vrl driver's
12 uA class-A sink returned that charge slowly; the ramp side's Cs recover through the ramp line's
2 kOhm, and the vaz driver's transconductance (about 5.6 mS) left an error on that current.
Fix: the vrl driver's class-A sink at 24 uA and a dead-zone sink helper that acts only beyond about
50 mV above its reference (up to 240 uA); the vaz driver with a 24 uA first stage, a 48 uA output
and a 312 kOhm gate shunt. With Cs 3 pF and Cst 900 fF the startup deck reads 8.45 (tt), 9.68
(ss_cold) and 7.79 us (ff_hot), 8.71 us at tt with vdd 1.32 V and vddd 1.08 V. Bias current at tt
240 to 313 uA, about 0.5 uA a column.
Also met on the way: cap_cmim's 55 mOhm series resistor divided by m=1278 stopped the cmloop operating
point (the array load uses the kit's cmim_core); the array's load devices drawn with ng=8 stopped
the startup deck's supply ramp at 2 ns (ng=1 now); the helper's threshold at 0.6 of its tail left
its mirror sinking about 1 uA at rest and moved vrl 2.9 mV (0.8 now).

## The loop deck's step transient stopped at every corner
Seen: cmloop, with the open loops, the closed-loop bias and the tail-loop cores all carrying the
array load, stopped its vcm step transient at 12 fs ("timestep too small", vddd#branch), so the row
cm_loop_stability read "not measured" though every margin had printed.
Cause: not traced; the transient ran with either the open loops or the tail-loop cores removed.
Fix: the step transient in a deck of its own (bench/vcmstep.sp, no row). cmloop at ss_cold: eight
margins from 73.2 to 110.9 deg.

## The first az after enable is short for the array's ramp line
Seen: the column deck at tt from enable put vaz 1.676 mV from its final value when the first az fell
(row bias_settle, limit 1 mV); vrl was within 0.24 mV.
Cause: with az closed the array's ramp line carries the other columns' ramp-side Cs, 1.92 nF through
2 kOhm, 3.8 us; vaz rising 1 V at enable kicks that line through Cs, and its recovery current through
vaz's driver is the error. When the first az fell (264 clocks after enable) the array's ramp line was
still 43 mV above its generator, which the other columns would store.
Fix: the counter's enable guard at 768 clocks (rtl/counter.sv, GUARD), so the first az after enable
lasts 776 clocks from the release of reset (about 39 us), about ten of the array line's time constants.
The column deck's runs at the three corners are in the README's table (row bias_settle).

## The residual-offset deck read a turned-back stage-2 flip as a crossing
Seen: row residual_offset at ss_cold, -6.38 mV (mean less 3 sigma of 30 samples; the clean-clone CI
run of the commit with the stage-2 cut devices). In 11 of the 30 samples the up-going crossing was
read 5 to 19 ns after the down-going one, with a negative sweep split (-0.06 to -0.22 mV), and these
samples read -2.4 to -4.3 mV; the other 19 read -1.12 to 0.72 mV (signoff sim offset --corner
ss_cold --samples 30, extracted core).
Cause: the deck took dec's own edges. Near the crossing, stage 2 of those samples was still flipping
when clk rose; the reset cut its set branch, its keepers regenerated the stage back, and dec was high
for 10 to 20 ns after the edge. The counter samples dec at the rising edge and read low there; the
deck read the pulse as both crossings.
Fix: the deck reads dec as the counter does, sampled at each rising clock edge and armed by a low
sample. ss_cold, 30 samples: residual -0.92 to 0.92 mV, mean -/+ 3 sigma -1.33 to 1.85 mV.

## Column power over its limit with stage 2 held through reset
Seen: the decision deck at tt read column_uw = 10.143 (limit 10) on the extracted core with the
stage-2 cut devices and keepers; vddd carried 2.33 uA, all of it switching.
Cause: the clock buffers' outputs ran as mirrored pairs of trunks far from the axis: the slots near
it hold the latch's pairs. The extraction gave ck1 31.8 fF, ck2 30.5 fF and the reset gate rstb
27.8 fF; rstb is charged from vdd every clock.
Fix (first attempt): rstb takes the axis, a slot no other trunk uses, as a single trunk that is its
own mirror image; its pins lie near the axis in both rows that it reaches. rstb 8.9 fF, the pairs'
balance unchanged (lp/ln 14.306/14.306 fF, xn/xp 17.235/17.237 fF). Decision deck at tt on the
redrawn core: column_uw = 9.397, avdd variation 5.98 %, worst delay 300.5 ns.
Side effects, seen in the clean-clone run of the redrawn core against runs of the core before it
(signoff sim hold --corner ff_hot on commit 1b87dfe): the whole-length hold line at ff_hot moved its
storage-node figure from 18.6 to 42.9 uV (gate nodes 129.1 and 129.2 uV), so hold_shift_ff_hot went
from 0.261 to 0.312 LSB, still within 0.5. The extraction shows no new asymmetry on lp and ln (their
coupling to rstb fell from 0.042 to 0.001 fF each, equal on both); the cause is not traced. The
stretch row supply_current_variation at ss_cold went from 9.36 to 10.58 %, over its 10 % aim: the
swing of the clock-averaged vdd current at a decision stayed near 0.48 uA while its mean fell by
the rstb charge (see the next entry).

## Analog supply current variation over its aim at ss_cold
Seen: supply_current_variation (stretch, aim 10 %) 10.58 % at ss_cold, 5.98 % at tt, 3.16 % at
ff_hot (clean-clone run of commit 60c2024, the core with rstb on the axis). In the ss_cold decision run the vdd
current averaged over one clock swings from 4.32 to 4.80 uA within about 110 ns before the worst
decision; the peak comes about 10 ns before dec rises, at the decision itself (eight decisions, 5.7
to 10.6 %).
Cause: not traced. A likely cause, not checked by a run: a decision near the crossing resolves
slowly, so both stage-1 nodes fall further before they split, and the next reset recharges more
from vdd.
Fix: none yet; listed in signoff/pending with its figure.

## bias_settle read as a figure without its unit's prefix
Seen: the clean-clone run of commit d68365b failed row bias_settle at ss_cold with 0.0315 mV: signoff
judged a figure about 30 times under its limit as one printed without its prefix. The run before
(60c2024) had 0.0326 mV there and passed.
Cause: the figure is right and in mV; the bias lines settle to some tens of uV.
Fix: the column bench lists bias_settle_mv under as_printed.

## The enable-recovery line broke the product's guard
Seen: reading the column_enable deck after the guard went to 768 clocks: its second line's az fell
274 clocks after en returned. The deck's counter has the 16-clock guard, so it read valid, while the
product's counter would not give that line a valid code.
Fix: the second az lasts 722 clocks, so it falls 776 clocks after en returns. signoff sim
column_enable --corner tt (extracted core): the dropped line not valid, the next line 0 LSB.

## The counter reached 62 of the 64 correction values (design review R35)
Seen: tb/counter_tb.sv with cases at the range's ends: a reference crossing at step 63 (+31 LSB) read
range_err, and one at step 0 (-32 LSB) never armed (29 failed checks on the earlier RTL).
Cause: the trip for step 63 falls on the edge where cal has ended, where the phase-end branch took
priority; the start edge cleared armed, so nothing before the first in-phase sample could arm.
Fix: the end edge takes the trip shown by the last sample; the start edge arms on the sample before
the phase, which decides on the ramp's start level (it stands there 8 clocks, R2). make logic-bench:
failures = 0 of 180 checks.
Also found: rtl/counter_cosim.sv set GUARD to 256 by default, so the product build that the column
deck loads (counter_cosim.vvp) kept a 256-clock guard after the counter went to 768; its default is
768 now. The column deck's first az falls 776 clocks after reset release, so its lines read valid
with either build.

## The flow's activity dump started the bench's own
Seen: "VCD Error: tb/counter_tb.sv:143: Unable to open build/rtl/counter_tb.vcd for output" when the
counter bench ran from build/flow with +vcd=FILE (first activity step of flow/run.sh).
Cause: $test$plusargs("vcd") in the bench matches any plusarg that starts with vcd.
Fix: the flow's top takes +activity=FILE.

## Counter power from a VCD of the RTL annotated only the ports
Seen: report_power at typical with a VCD of the RTL: 21 pins annotated, 1019 not, 69.20 uW from
propagated default activities.
Cause: OpenSTA's read_vcd matches VCD names to pins only, and the RTL's registers are nets in the
routed netlist.
Fix: the counter bench runs on the routed gates and dumps the cells' pins: 1040 annotated, none
left, 68.92 uW (flow/run.sh, flow/sta_corner.tcl).

## The model's latch delay read at a marginal decision
Seen: the first scratch run of model/params.py at tt: the latch decision at z = 3.81 mV put dec at only
0.47 V 24 ns after the edge; dec rose during the following reset, so the next decision already saw
dec high and t_l read 0.04 ns.
Cause: near its threshold the latch regenerates slowly.
Fix: vos_l is taken at the counter's sampling instant, and t_l from a separate jump well above the
threshold.

## The model's latch jump too small at ss_cold
Seen: the first model run at ss_cold stopped with "the latch run's jump leaves z below the threshold":
5.7 mV against 7.2 mV, although dec rose.
Cause: the latch's threshold depends on how fast z moves (the staircase that gives vos_l moves
0.04 mV a clock at the ramp, the jump at once); the model does not carry that.
Fix: the jump is 24 mV, and the check is that dec rises within one clock of the jump's decision.
What is left: the model decides one clock early at crossing 0 at tt, crossing 7 at ss_cold and
crossings 0, 6 and 7 at ff_hot (scratch runs of the model command); the other crossings agree within
0.05 ns.

## CI over its core-minute budget with the model and flow benches
Seen: the clean-clone run of commit 5b135db took 246.8 core-minutes and 2411 s on 8 cores, against
the project's 200 (175.5 core-minutes and 1825 s for commit 04e3d58 before it).
Cause: partly the new benches (the model command, about 6.5 core-minutes a corner, reruns the
decision deck; the flow about 2.5); the rest not traced: every deck of that run took 20 to 50 %
longer than in the run before (column at tt 916 s against 614 s), with the same figures.
Fix: none yet; listed in signoff/pending (ci_core_minutes).
Attempts, each timed on this run's host with `signoff sim ... --corner tt` or a direct ngspice run:
(1) transfer_mismatch moved onto the model's fpn rows: 3 seeds at ff_hot on the transistors instead
of 5 at each corner, 12 runs of the transfer deck fewer (about 2.2 core-minutes each: three 450 mV
runs at tt took 397 s of user time). (2) The model's block runs shortened, since the fpn rows run
them once for each of 50 samples (model/params.py): the step run 26 to 4 s and the latch run 48 to
22 s of CPU at tt, while the two droop runs added about 24 s; from_signoff(noise=False) took 54 s at
tt against 79 s before, and fpn about 80 s a seed in the clean-clone run (latch retries on some
seeds). (3) The offset deck, the largest share (90 locked runs, 51 s each here against the 30 s
noted above; 6309 accepted time points in 4.3 us, 92% of the time in device loads, `rusage all`
on sample 1 at tt), was profiled only: no new cut was tried, and the earlier attempts above (az
0.5 us, twice the slope, reltol) stand rejected. Result: 277.0 core-minutes, 2738 s on 8 cores, in
the clean-clone run of commit a0c4079, still over the 200. The decision deck's rows with the
supplies apart and on slow devices at 100 C added five runs of about 5 core-minutes each: 317.6
core-minutes (3067 s) for commit 73b407b and 368.8 (3533 s, its last 11 minutes beside a scratch
run of the latch deck) for commit 91d8f08. The figure of the final clean-clone run is in the
datasheet and in signoff/pending.

## The correction range's lower end belongs to the offset alone
Seen: tb/logic_tb.sv with the model's offset and delay as stimulus (make logic-model, cases under
"ends of the correction range"): -31.9 LSB of offset with no whole clock of delay counts k_ref = 2
and reads valid, -32.1 LSB never arms (range_err); with 3 clocks of delay, -34.9 LSB of offset (offset
plus delay -31.9 LSB) reads range_err. At the top, offset plus delay up to +30.9 LSB reads valid.
Cause: the ramp stands at its start level from at least 8 clocks before cal until cal's first
rising edge, so cal's first decision is taken on the same level as the sample before the phase that
arms the counter, and a delay of d clocks only shows older decisions on that level.
Fix: none in the RTL: with the worst decision delay of 7 clocks (356.8 ns at ss_cold) the offset may
span -32 to about +24 LSB, which holds the residual offsets of every seed (within 5 mV, 10 LSB). The
datasheet and design review R35 state the range so.

## dec moved in one reset phase at tt with vdd above vddd
Seen: the latch deck at tt with vdd 1.32 V and vddd 1.08 V (`signoff sim ... latch --corner tt`,
schematic latch): dec_moves = 1 (dec crossed half of vddd within one clock-high phase, a swing of
994 mV), while row latch_hold_supplies_apart was judged at ff_hot alone, where it reads 0. With vdd
1.08 V and vddd 1.32 V at tt it reads 0, and no decision is wrong.
Cause: not traced; a late stage-2 flip that the reset keepers did not hold (R27), at a corner that
the row's reason took to be milder than ff_hot.
Fix: none yet. The row now holds tt as well, so its miss is printed; listed in signoff/pending.

## bench/droop.sp's 5 us window does not give a line's drift
Seen: with bench/droop.sp's stimulus but no array load and the clock running for 20 us after the
pixel's fall (scratch ngspice runs of model/params.py's droop set-up on the model bench's netlist),
inp - inn drifts at a falling rate: 36, 9.4 and 3.7 V/s over the microsecond from 0.8, 4.3 and 18 us
after the fall at tt. droop.sp's own figure (levels 1 and 6 us after the fall) reads 14.9 / 12.8 /
18.3 V/s at tt / ss_cold / ff_hot, while the mean over a 49.9 us hold is 4.6 / 4.0 / 7.2 V/s; over a
line the difference is about 0.5 mV, 1 LSB. In the same window lp - ln is still settling into the
preamp's output clamp (-66 / -155 / -3.7 V/s, against a steady 1.5 / 1.5 / 8.5 V/s from 3 us on).
Cause: the cut-off side of the pair settles for tens of microseconds after the 0.45 V step, on top
of a steady leak on inn of about 3.7 V/s at tt; the clamp's approach takes about 2.3 us.
Fix: model/params.py takes droop_g as the mean over a whole 49.9 us hold (clock held high, which
moves the gate nodes by under 0.2 uV over 18 us) and droop_s from a clocked window from 2.3 us after
the fall. bench/droop.sp itself is unchanged; its figure is the early rate, and no row reads it.

## Mismatch samples put the latch threshold outside the model's latch staircase
Seen: the latch run of model/params.py alone on four mismatch samples at tt: with a 32-step
staircase (lp - ln from about -5 to +10 mV) sample 1 stood all high and sample 4 all low; the
earlier run (-12.7 to +9.5 mV) would have missed sample 4 as well.
Cause: the latch's threshold spread over mismatch, with its hysteresis on sample 1.
Fix: the latch run retries with a 64-step staircase moved the way the decisions point: sample 1
reads vos_l -0.33 mV and sample 4 -19.15 mV (73 and 82 s of CPU instead of 22 s).

## The latch has a dead zone and hysteresis that the model does not
Seen (latch runs of model/params.py at tt): lp - ln's kick from stage 1 changes sign near -1 mV
(stage 1's own balance), but dec first goes high only at +3.85 mV; in between, decisions set stage 2
at the clock's rising edge or glitch dec up for about a nanosecond. On mismatch sample 1 a latch that
stood high went low only at -11 mV and rose again at +0.3 mV.
Cause: stage 2 flips only when stage 1 disagrees with it strongly enough within the low phase.
Fix: none; the model takes vos_l at the counter's sampling instant on a slow upward staircase, as
the line's crossings approach it. It is why the model decides one clock early at some crossings
(datasheet, real-number model).

## fixed_pattern_noise has few nonzero codes to take a sigma of
Seen: the fpn command at tt over mismatch samples 1 to 3 (`signoff sim ... fpn --corner tt
--samples 3`): code_error_lsb 0 in all three, shift_lsb 0.028 to 0.134 LSB, phase_lsb 0.086 to
0.512; the locked row read "not measured" over those three.
Cause: at 450 mV (whole LSBs, noise off) a sample's code error is -1 only where its drawn phase falls
below its shift, about one sample in ten at these shifts (design review R26).
Fix: none needed in the design; the row is a stretch row, and fpn_shift holds the shift itself on
every sample.

## The model's gate droop from a run that held the inputs apart overstated a line's drift
Seen: the clean-clone run of commit c7f7da0 (stopped once its fpn runs had ended): the fpn command's
whole-length 450 mV lines read crossing shifts of 0.33 to 0.68 LSB on 26 of the 30 seeds at tt
(seed 26 read -1.53, and three stopped in the latch run, entry below) and 0.38 to 0.55 at ss_cold; the model's nominal line at tt read 0.50 LSB (linearity command,
shift_lsb), while the transistors' whole-length line at ff_hot, where leakage is largest, shows
129 uV (0.26 LSB) on the gate nodes (row hold_shift_ff_hot, 0.312 LSB in all).
Cause: droop_g was the mean rate of inp - inn over 49.9 us with the pixel 0.45 V down and the ramp
at rest, so one side of the pair stood cut off for the whole hold; in a line the ramp falls to meet
the pixel, and the settling of the cut-off side is not charge that the crossing loses.
Fix: droop_g from a run that follows a line (the ramp falls 0.45 V over the 49.9 us hold) and
returns both inputs to their starting levels: the change of inp - inn at the same bias is the
charge that moved (model/params.py). The nominal line then reads 0.131 LSB at tt, 0.123 at ss_cold
and 0.377 at ff_hot (linearity command, scratch run of this tree), against the transistors' 0.312
at ff_hot.

## The model's latch run failed on three mismatch samples
Seen: the same clean-clone run: fpn stopped at tt samples 16, 20 and 22 with "the latch decisions
do not rise once" (10000...0111, 11000...0111), and at ss_cold sample 3 with "dec is high before
the latch run's jump decision".
Cause: a latch that stood high before the staircase goes low only well below its threshold
(hysteresis, entry above), so the first decisions follow its earlier state, and the jump's wait
level was not low enough to bring it down.
Fix: the decisions before the first low one are not counted, and a latch that stands high before
the jump runs once more with the wait level LATCH_BACK steps deeper and the jump as much longer
(model/params.py). Samples 16 and 3 then read shift 0.194 and 0.017 LSB (scratch runs on their
headers and netlists).

## One mismatch seed moves the model's crossing by 2 LSB: the preamp gain across the range
Seen: fpn at tt, sample 26: code 902 for 900, shift -2.03 LSB, the other 29 seeds within -0.058 to
0.312 LSB (`signoff sim signoff/groundquiet.toml fpn linearity -j 8`, scratch run of this tree).
Its gain runs read 15.58 at the top of the input range and 20.11 at the bottom (nominal 12.14 and
12.29) with an offset of -3.64 and -3.52 mV: the output offset stored at az is -56.7 mV and the one at
the signal crossing -70.8 mV, 14 mV apart, 1.4 LSB at the pixel once divided by the gain; the other
seeds' gains move by 0 to 3% across the range.
Cause: not traced; the second plan review's C1 (the preamp offset against the gain change across the
input range), at a seed whose devices take the preamp near the edge of a region at the bottom of the
range. The transistors' transfer deck runs other draws for the same seed numbers (its instances come
in another order), so this seed has not run on a transistor line.
Fix: none made to the preamp. With the latch of commit 73b407b, whose added devices change every
sample's draws, no sample of the 30 reads a shift outside 0.5 LSB (the last entry of this file).

## The model's fast hot crossings sit just over half an LSB on three seeds
Seen: the same scratch run at ff_hot: shifts 0.5655, 0.5430 and 0.5426 LSB at samples 1, 2 and 7,
the others 0.233 to 0.491 (row fpn_shift_corners); ss_cold 0.017 to 0.211.
Cause: leakage on the held nodes over a whole line at 100 C; the model's nominal line reads 0.377
LSB against the transistors' 0.312, so part of the margin may be the model's.
Fix: none made to the hold nodes. With the latch of commit 73b407b the ten samples at ff_hot read
-0.192 to 0.489 LSB (the last entry of this file), within the row but with little margin.

## One input of the model's sweep reads a code below the one before it
Seen: the linearity command at tt in the clean-clone run of commit 45d485d: 256.000 mV reads code 511
(error -1) while 255.625 to 255.875 mV read 512 and 256.125 mV 513; every other input is monotonic.
256.000 mV is the first line of the second of the command's two Icarus processes (lines 2048 on),
the one line of that process that follows enable and the counter's guard.
Cause: not traced. It is the first line of any run of model/line_tb.sv: a scratch run from 255.5 mV
read 510 for its first line and exact codes after it, and one from 256.0 mV read 511 then 513 at
256.125 mV. The first line of the first process (0 mV) cannot show it, since its code clamps at 0.
Whether the model's start (its state before the first az) or the counter's first line after reset
causes it was not run apart.
Fix: none yet. The point is inside row model_transfer's limit (-1 LSB) and adds 0.25 LSB to the DNL
at codes 511 and 512; the INL and DNL at tt were set by the step near 91 mV instead (the latch of
that run).

## The guard fault read as a bench that could not run
Seen: the clean-clone run of commit 45d485d: "fail guard_short: no item of spec:logic_bench went from
pass to fail (error logic_bench: 1 of 1 runs gave no value ... the command of bench logic exited
with 2)"; SIGNOFF FAIL on the faults check alone.
Cause: tb/logic_tb.sv ended with a nonzero status whenever a check failed, so signoff took the run
for one that could not run and read no figure, rather than failures = 2.
Fix: the bench ends with status 0 after printing failures = N, and nonzero only when it cannot run
(a missing or garbled parameter file, the watchdog); row logic_bench's command is `make -s
logic-run`, while `make logic-model` still fails on N > 0. On a patched copy: logic-run status 0
with failures = 2, logic-model status 2, and a garbled parameter file status 2.

## Latch stage 2 late with the supplies apart and on slow devices when hot
Seen: the decision deck (extracted core, bias block, array load) read no decision in any of its 8
windows at tt with vdd 1.32 V and vddd 1.08 V (delay_ns 556.3 to 600, the windows' lengths). With
equal supplies at tt dec settled only 0.07 to 3.47 ns before the sampling edge and crossed half of
vddd in 2 clock-high phases after its decisions (dec_setup_ns and dec_moved_high of
measure/decision.py, run on that latch). On the scratch latch deck below, ss devices at 100 C with
the same supplies left stage 2 behind stage 1 in 70 of 160 evaluations, and 3 with both supplies at
1.08 V. No row held these cases: the corners move both supplies together, the latch deck drives lp
and ln from ideal sources, and its supplies-apart rows ran at ff_hot alone.
Cause: stage 2's PMOS set devices had their gates on stage 1's nodes, which rest one |Vgs| below
vdd, while their sources sit on vddd. With vdd above vddd the falling node had to fall 0.4 to 0.5 V
before a set device beat its 0.75 uA foot. After stage 1 decides, that node slews at about half of
the 3 uA tail over some 60 fF, 12 to 20 mV/ns, and did not get there within the 25 ns low phase
(scratch decision deck with the latch's inner nodes saved: lp - ln climbed to +30 mV over 7 clocks
while dec stayed low).
Attempts, each first on a scratch latch deck (the schematic latch with the extraction's wire loads,
vbl and vrl at the bias's levels for each case, slow input ramps through zero), then on scratch runs
of the decision deck on the extracted core with the latch's inner nodes saved:
1. Set gates coupled from stage 1 through 15 fF and reset while clk is high to vset, the gate of a
   replica of a set device at 0.1 uA, so that every evaluation starts each set device at the same
   current whatever the supplies; set devices 2u/0.13u (weak inversion at the foot current), the
   clocked cuts removed, stage-1 capacitors 10 fF. Every window decided (tt 244.2 to 288.0 ns),
   but dec fell after falling decisions within the next clock-high phase (7 phases at tt): the
   0.75 uA foot alone pulls the falling stage-2 node down past about 20 fF, 13 fF of it wiring.
2. Feet 1.5 uA, replica 0.2 uA, coupling capacitors 25 fF and the stage-1 capacitors removed (at
   10 fF decisions of a few mV were still late at ss, 100 C; the noise estimate rose from 131.3 to
   145.6 uVrms in a scratch run): every window decided, worst of 8 within 263.0 to 356.8 ns. One case then failed:
   a late decision at ss_cold (vdd 1.32 V, vddd 1.08 V) was undone within the clock-high phase,
   since the set-gate switch pulled the rising node's gate to vset before stage 1 reset and
   stage 1's return then pushed it 0.1 V below vset. Weak switches (0.3u/1u) mend it: each gate
   returns by its own charge. Stage-1 loads of 1u/0.5u, tried for speed, left 40 and 42 wrong
   decisions at ss_cold with vdd 1.08 V (latch deck; the reset device could not equalise the lower
   nodes).
3. Dummies on ck2 on each set gate, to take back the 50 to 110 mV that the switch and stage 1's
   reset gate put on the set gates as evaluation starts (scratch latch deck): stage 2 followed
   stage 1 in 2.6 to 8.2 ns in place of 7.2 to 10.6 ns there, but the column power at tt rose to
   10.536 uW (0.6u/0.5u dummies) and 10.656 uW (1.2u/0.5u), over the specification's 10 uW, so the
   dummies were taken out again.
Fix: attempt 2 with the weak switches. Decision delay, worst of 8 crossings, 263.0 to 356.8 ns over
the eight cases (figures in doc/datasheet.md). What is left: stage 2 follows stage 1 8.5 to 12.1 ns
after its nodes stand 0.2 V apart, so a crossing whose latch input lies within a fraction of a
millivolt of the threshold, which stage 1 decides only 13 to 16 ns into the low phase, reaches dec
within the setup time of the next edge or just after it. Of the 8 crossings, which are spread over
one clock and so over 1/8-LSB steps of the latch input, one does so at ff_hot with vdd 1.32 V and
vddd 1.08 V (0.42 ns) and one on slow devices at 100 C in each supply case (0.60 ns, and a crossing
0.5 to 0.6 ns after an edge); rows decision_setup_apart, decision_setup_slow_hot and
decision_dec_still_slow_hot are listed in signoff/pending.

## The model's crossing went unread on mismatch samples with a large latch offset
Seen: the clean-clone run of commit 73b407b: the fpn command stopped on samples 8 and 21 at tt and
sample 8 at ss_cold and ff_hot with "z does not rise through zero around the trip", so rows
fpn_shift and fpn_shift_corners read no value there and fixed_pattern_noise was not measured. Those
samples' latch offsets (vos_l) read 13.1 to 16.4 mV.
Cause: the latch's nominal offset is now -0.43 mV at tt, where the latch before it read -4.2 mV and
pulled such samples back. With 13 mV of latch offset the latch trips some 2.5 clocks before z = lp -
ln passes zero, while the crossing was read over the 8 clocks before the decision and the 2 after it.
Fix: 4 clocks after the decision, recorded by model/line_tb.sv and read by measure/linearity.py and,
for the transistor decks, by measure/hold.py. On the run's own transfer and hold folders measure/hold
then prints the same shifts to the printed digits. The fpn command over all 50 samples (scratch run
of this tree) then read every sample: fpn_shift -0.110 to 0.320 LSB, fpn_shift_corners 0.023 to 0.174
LSB at ss_cold and -0.192 to 0.489 LSB at ff_hot, fixed_pattern_noise 0.450 LSB.

## The model's sweep misses code 283 at ss_cold
Seen: the linearity command at ss_cold on this tree (scratch run with the crossing read over 4
clocks after the decision): 141.5 mV reads 282 and 141.625 mV reads 284, so code 283 is missing
(DNL -1, INL 0.61 LSB, worst code error -1 LSB, within row model_transfer); tt and ff_hot have no
missing code.
Cause: as the step near 91 mV at tt with the latch before: the model's crossing shift grows with
the input and passes the reference conversion's quantization boundary at the model's nominal
phase; with this latch's parameters at ss_cold the step is a whole code wide. Not run apart further.
Fix: none; reported in doc/datasheet.md.
