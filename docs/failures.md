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
loop's compensation zero was too low. Fix: vaz first stage and output current doubled; vcm zero
resistor 2.6 to 15.6 kOhm with 5.4 pF. Now 3.2 and 3.4 us, and 79 to 91 deg. Runs: `startup` and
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
