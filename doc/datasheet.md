# Groundquiet column comparator: datasheet

Groundquiet compares an AC-coupled pixel level with a shared falling ramp and gives a corrected
10-bit code. The pixel and the ramp reach the preamp's gates through two 3 pF sampling capacitors.
The preamp (gain about 12) stores its own offset on two 900 fF capacitors at the latch inputs, and a
latch with a constant-current first stage decides once a clock. The counter measures what is left,
the latch offset plus the delay, in a 64-step reference conversion and subtracts it.

Every figure here comes from the clean-clone run of `.ci/run` named at the end (`signoff run
signoff/groundquiet.toml` and `signoff run signoff/core.toml`), unless another run is named. In
those runs the core (preamp, storage capacitors and latch) is the extraction of its drawn layout,
with its wiring capacitance; the sampler and the bias are schematics with estimated wire loads.
signoff's own tables label these rows "on the schematic", since part of each netlist is a schematic.
The noise estimate (design review R22) and the latch deck, which holds the latch's own netlist, run
wholly on the schematic.

Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case resistors and capacitors), ff_hot
(ff, 1.32 V, 100 C, best-case). Both supplies move together at the corners. The project's rows run
the decision deck with vdd at 1.32 V and vddd at 1.08 V at each corner, where the worst decision
delay is 275.5 ns (tt), 281.8 ns (ss_cold) and 263.0 ns (ff_hot), and on slow devices with
worst-case passives at 100 C, where it is 356.8 ns with both supplies at 1.08 V and 319.3 ns with vdd
at 1.32 V and vddd at 1.08 V. Those rows, the other rows with the supplies apart and the crossings
in doc/crossings.md cover the rest of the ranges.

## Ports

| port | direction | level | function |
|---|---|---|---|
| pix | in | about 0.9 V, falls by vin (0 to 500 mV) | pixel level, AC-coupled through Cs |
| ramp | in | 500 uV a clock, 2 kOhm onto 5 pF | shared ramp line |
| clk | in | vddd logic, 20 MHz | latch resets while high, decides when it falls |
| az | in | vddd logic | input auto-zero |
| azo | in | vddd logic, from the counter | storage auto-zero, az delayed 8 clocks |
| dec | out | vddd logic | 1 when the ramp has fallen further than the pixel since auto-zero |
| vaz, vcm, vrl, vbp, vbl | in | from the bias | auto-zero level, output common mode, latch reset level, currents |
| vdd, vddd, vss | supply | 1.08 to 1.32 V each | analog, latch stage 2 and logic, ground |

The bias (one per array) takes en at vddd level and level-shifts it to vdd itself; en low stops
every bias current. The counter (rtl/counter.sv) takes clk, rst_n, en, az, cal, conv and dec and
gives azo, dec_q, code[9:0], valid and range_err. code = k_sig - k_ref, clamped to 0..1023. valid
needs a complete reference conversion since reset, an az that fell at least 768 clocks after en
rose (or after reset was released with en high), and en high since. The reference conversion
corrects a residual offset above -32 LSB together with offset plus delay below +31 LSB: the ramp
stands at its start level through cal's first decision, so a delay of d clocks only shows decisions
on that level and the lower end belongs to the offset alone (tb/logic_tb.sv cases at both ends).
With a decision delay of up to 7 clocks (319.3 ns at ss_cold, 356.8 ns on slow devices at 100 C) the
offset may span -32 to about +24 LSB; the residual offsets of 30 seeds stay within -2.36 to 2.10 mV
(4.7 and 4.2 LSB) at every corner.

## Timing

One clock is 50 ns (20 MHz). The ramp steps at the rising clock edge; the latch resets while clk is
high and decides when it falls; the counter samples dec at each rising edge, and dec holds while clk
is high. The counter's input flop (sg13g2_dfrbp_1) needs at most 0.84 ns of setup, the largest entry
of the kit's slow Liberty table (1.08 V, 125 C). The line decks keep every rule below
(bench/line.inc).

| rule | value | reason |
|---|---|---|
| az high, each line | at least 20 clocks (1 us) | the gate nodes settle to vaz |
| first az after en rises or reset is released | falls at least 768 clocks after it; the decks use 776 | with az closed the array's ramp line carries the other columns' Cs, 1.92 nF through 2 kOhm (3.8 us); at 264 clocks it was still 43 mV off (doc/failures.md) |
| ramp at its rest level before az rises | at least 10 clocks (500 ns), held until az falls | with az open the array's ramp line has a 36 ns time constant (17.8 pF on 2 kOhm): a full-scale return settles within 1 uV (design review R25) |
| pixel at the new reset level before az rises | at least 2 clocks (100 ns), held until az falls | the pixel line's 10.3 ns time constant: within 30 uV |
| azo | az delayed 8 clocks by the counter | the preamp settles before its outputs are stored |
| ramp 32 steps above its auto-zero level | at least 8 clocks before cal and before conv rise | no stale decision is counted (R2) |
| cal | 64 clocks | the reference conversion |
| conv | 1088 clocks for a full conversion | 1024 steps plus the correction range; the windowed decks run a window and count only its real steps |

The architecture's plan gives the enable guard as 256 clocks; the product's counter has 768
(rtl/counter.sv, parameter GUARD), since the array's ramp line was measured slower than the plan
assumed.

## Figures by corner

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| column code error, 450 / 50 mV lines (LSB) | within 1.5 | 0 / 0 | 0 / 0 | 0 / 0 |
| transfer error at 50 / 250 / 450 mV (LSB) | within 1.5 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| crossing shift between the conversions, 450 mV line (LSB) | within 0.5 (project) | -0.042 | -0.042 | -0.027 |
| transfer error / crossing shift at 450 mV, 3 mismatch seeds (LSB) | within 1.5 / 0.5 (project) | | | 0 / -0.171 (worst of 3) |
| transfer decks: dec before the sampling edge, worst of each run's two conversions (ns) | at least 0.84 (project) | 6.14 to 6.23 | 6.50 to 6.54 | 6.46 to 6.51 |
| transfer decks: clock-high phases in which dec moved | 0 (project) | 0 | 0 | 0 |
| model: worst corrected code error over 4095 inputs, quarter-LSB steps (LSB) | within 1.5 (project) | -0.75 | -1.00 | +0.75 |
| model: INL / DNL, endpoint fit (LSB) | reported | 0.14 / 0.25 | 0.61 / 1.00 | 0.17 / 0.25 |
| model: crossing shift of a whole-length 450 mV line, worst of 30 / 10 / 10 seeds (LSB) | within 0.5 (project) | 0.320 | 0.174 | 0.489 |
| model: fixed-pattern noise at 450 mV, sigma of 30 seeds (LSB) | aim 0.5 | 0.450 | | |
| model: mean decision delay against the transistors' (delay_misfit) | 1 | 0.5 | 0.5 | 0.5 |
| whole-length 450 mV line, hold: code error / crossing shift (LSB) | within 1.5 / 0.5 (project) | | | 0 / 0.315 |
| vaz and vrl error when the first az and azo fall (mV) | 1 (project) | 0.017 | 0.029 | 0.050 |
| preamp gain, top / bottom of the input range | 8 to 20 | 12.14 / 12.29 | 14.00 / 14.05 | 10.59 / 10.79 |
| preamp gain flatness over the range (%) | plan 1 | 1.22 | 0.41 | 1.92 |
| decision delay, worst / mean of 8 (ns) | 500 | 288.0 / 266.1 | 319.3 / 297.4 | 263.0 / 241.1 |
| the same, vdd 1.32 V and vddd 1.08 V (ns) | 500 (project) | 275.5 / 253.6 | 281.8 / 259.9 | 263.0 / 241.1 |
| decision deck: dec before the sampling edge, worst of 8 (ns) | at least 0.84 (project) | 2.27 | 1.99 | 0.91 |
| the same, vdd 1.32 V and vddd 1.08 V (ns) | at least 0.84 (project) | 2.78 | 3.56 | 0.42, missed |
| decision deck: clock-high phases in which dec moved, both supply cases | 0 (project) | 0 | 0 | 0 |
| residual offset before correction, mean -/+ 3 sigma of 30 seeds (mV) | within 5 | -2.18 / 1.97 | -1.69 / 1.92 | -2.36 / 2.10 |
| ramp-line disturbance (uV) | 100 | 12.65 | 12.47 | 12.89 |
| analog supply current variation across a decision (%) | aim 10 | 3.11 | 5.41 | 2.23 |
| column power, preamp and latch (uW) | 10 at tt | 8.823 | 6.522 | 12.353 |
| phase margin, worst of four loops at two loads each (deg) | 45 | 72.7 | 73.4 | 70.5 |
| bias settling after enable / after a supply ramp (us) | 10 | 8.51 / 9.04 | 9.65 / 9.10 | 9.05 / 9.80 |

On slow devices with worst-case passives at 100 C (rows decision_delay_slow_hot,
decision_setup_slow_hot and decision_dec_still_slow_hot) the decision deck reads:

| supplies | delay, worst / mean of 8 (ns) | dec before the sampling edge, worst of 8 (ns) | clock-high phases in which dec moved |
|---|---|---|---|
| vdd 1.08 V, vddd 1.08 V | 356.8 / 334.9 | 0.60, missed | 1, missed |
| vdd 1.32 V, vddd 1.08 V | 319.3 / 297.4 | 0.87 | 1, missed |

The latch's second stage follows its first some 8.5 to 12.1 ns after the first stage's nodes stand
0.2 V apart (scratch runs of the decision deck with those nodes saved). Of the deck's 8 crossings,
spread over one clock and so over eighths of a step at the latch input, the one nearest the latch
threshold leaves the first stage undecided until 13 to 16 ns into the 25 ns low phase there, so dec
settles less than the flop's setup before the edge (0.42 ns at ff_hot with the supplies apart, 0.60
ns on slow devices at 100 C) or just after it, in which case the next edge takes the decision. Those
three rows are listed in signoff/pending. Every other decision of the decks settles 0.87 ns or more
before its edge.

The column power at ss_cold and ff_hot comes from the same decision runs; the specification sets it at
tt only. Offsets are input-referred before the digital correction; code and transfer
errors are after it, quantization included. Inputs of whole LSBs hide a crossing shift of up to one
LSB in the code, so the transfer and hold decks also print the shift itself (design review R26). The
loops are the vcm regulator, the vaz driver and the vrl driver, each with the array's capacitors
switched on and off, and the preamp's tail loop at both ends of the input range (bench cmloop). With
vdd at 1.32 V and vddd at 1.08 V at ff_hot the preamp gain is 10.59 to 10.79 and the bias settles
within 9.80 us. The latch deck (schematic latch) makes no wrong decision, and dec does not move while
clk is high, with vdd at 1.32 V and vddd at 1.08 V at tt and ff_hot nor with vdd at 1.08 V and vddd at
1.32 V at ss_cold; the decision deck runs the extracted core with vdd at 1.32 V and vddd at 1.08 V.
Outside CI the latch deck ran over 30 mismatch seeds at each corner with each of the four
combinations of vdd and vddd at 1.08 and 1.32 V (360 runs, schematic latch, on this tree): dec never
moved while clk was high; the first stage's offset spread with a sigma of 5.7 to 5.8 mV at the latch
input (about 0.5 mV at the pixel), and the deck's wrong decisions came only in seeds whose offset
exceeds its 2.8 mV steps and 3 mV margin, more the larger the offset. The hysteresis stayed within
0.54 mV except at ss_cold with vdd at 1.08 V, where 11 and 8 seeds of 30 (vddd at 1.08 and 1.32 V)
read 0.87 to 2.88 mV at the latch input: the stage-1 nodes rest lowest there, and the reset device
equalises them least.

The whole-length line at ff_hot reads 0 LSB. Its bench prints what the held nodes did between the
two crossings, 49.9 us apart, referred to the pixel: 129.3 uV on the gate nodes, 45.5 uV on the
storage nodes and -17.1 uV else, 157.6 uV (0.315 LSB) in all. The windowed 450 mV lines, whose
crossings are a few us apart, read -20.9 uV (tt), almost all of it outside the held nodes.
When the first az falls, the array's ramp line stands within 0.08 mV (tt), 0.20 mV (ss_cold) and
0.15 mV (ff_hot) of its generator (column deck, array_ramp_settle_mv).

## Ramp disturbance in the array (estimate)

The row ramp_disturbance holds one column on the bench's 5 pF line (12.55 uV at tt, most of it the
column's linear loading of the deck's 12 mV jumps between windows). The part that follows the
decisions comes from the decision deck run with and without crossings (bench/decision_still.sp
steps the pixel 20 mV up after azo, so no window crosses; `make kick-pair`, tt, extracted core, run
on commit 503a09b): 0.823 uV peak within 5 clocks before to 10 clocks after each crossing. In the
array that part adds up over the columns that decide together. Scaled by 640 columns and by the
lines' capacitances (the bench's 5.02 pF against the array's 17.84 pF: 640 ramp-side Cs in series
with gate nodes of about 20.2 fF, and 5 pF of wiring) it gives 148.2 uV if every column decided in
the same clock.
That is an upper bound above the bench row's 100 uV: the columns' residual offsets (sigma about
0.64 mV at tt) spread their reference crossings over several clocks, and the kick drains through
the line's 2 kOhm between clocks; no run of a spread array was made.

## Noise estimate at tt

ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate adds
.noise runs of the blocks to the kT/C of every switch that opens (schematic, tt):

| term | kind | uVrms at the pixel |
|---|---|---|
| sampling capacitors' kT/C, both sides | frozen at az release | 52.8 |
| preamp noise held on the storage capacitors | frozen at azo release | 46.7 |
| storage switches' kT/C over the gain | frozen at azo release | 8.0 |
| preamp noise during conversion | each decision | 65.0 |
| latch first stage at the decision | each decision | 74.5 |
| corrected code: sqrt(2) times the per-decision terms | | 139.8 (limit 200) |
| one comparison: every term once | | 121.6 (limit 200) |

The frozen terms are common to the reference and the signal conversion and cancel in the code, while
the two decisions, about 50 us apart, are independent. The bench's own sources (pixel follower and
ramp line) add 70.5 uV, reported apart.

## Drawn core

![The drawn core](core_layout.png)

layout/core.tcl draws the core from the kit's device generators: the preamp pair common-centroid
(ABBA) with dummies, the loads and triode devices in matched pairs, the storage capacitors side by
side, and the latch placed and routed mirror-symmetrically about the core's axis, with its input pair
in mirrored halves with dummies; the latch's set-gate coupling capacitors sit in the capacitor row
beside the others. The reset gate rstb, which switches every clock on vdd, runs on the axis itself;
the other clock nets run as mirrored pairs of trunks. Every clock and reset net couples to both
stage-1 nodes and to both storage nodes within 0.02 fF. The pairs' own nets carry, in the
extraction, inp 9.145 and inn 9.154 fF, outp 72.095 and outn 72.119 fF, lp 14.197 and ln 14.196 fF,
the latch's stage-1 nodes 17.157 fF each and its set gates 11.733 and 11.627 fF; ck1 29.1 fF, ck2
7.5 fF and rstb 9.4 fF. The set gates see stage 2's own nodes up to 0.34 fF apart (q and qb, which
move only once a decision is taken) and vset 0.13 fF apart.
`signoff run signoff/core.toml` passes DRC and LVS, and catches the planted crossed pair half; its
row core_gain, the preamp gain through the extracted core, reads 12.14 to 12.29 at tt, 14.00 to
14.05 at ss_cold and 10.59 to 10.79 at ff_hot. The core's bounding box is 22,068 um2. The sampling
capacitors (2 x 3 pF, about 2000 um2 each) and the bias are not drawn.

## Real-number model

model/comparator.sv models one column (sampler, preamp, output storage, latch) in Icarus, event by
event and exact between events; it drives rtl/counter.sv as the transistors do. model/params.py
takes every parameter from block runs of the netlists at the corner and seed that signoff gives
(the drawn core's extraction): AC for a_p and a_n; DC for A and vos_p at both ends of the input
range; a step for tau and the storage divider; latch runs for vos_l and t_l; two hold runs, the
pixel 0.45 V below its reset level, for the droop rates (droop_g the charge the gate nodes lose over
a line's 49.9 us hold while the ramp falls to meet the pixel, read as the change of inp - inn once
both inputs are back at their starting levels; droop_s the clock-averaged rate of lp - ln); and the
noise decks for the noise terms. Each command writes its parameter file into its own run folder. Figures from the
clean-clone run named below (model, extracted core):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a_p / a_n | 0.98557 / 0.98564 | 0.98708 / 0.98716 | 0.98350 / 0.98358 |
| preamp gain A, top / bottom of the input range | 12.14 / 12.29 | 13.99 / 14.05 | 10.60 / 10.80 |
| preamp tau, top / bottom (ns) | 156.0 / 158.0 | 190.4 / 192.1 | 130.4 / 132.3 |
| preamp vos_p, top / bottom (uV) | -0.5 / -0.6 | 0.0 / -0.1 | -0.9 / -1.0 |
| storage divider k_st | 0.9831 | 0.9833 | 0.9813 |
| latch vos_l (mV) / t_l (ns) | -0.43 / 12.5 | -0.34 / 13.4 | -0.40 / 12.1 |
| droop rates, gate / storage nodes (V/s) | 0.97 / 2.92 | 0.76 / -1.80 | 2.56 / 12.06 |
| noise q_az / q_azo / n_k, rms (uV at the gate nodes / mV at the latch input) | 52.4 / 0.56 / 1.17 | 48.1 / 0.60 / 2.69 | 58.4 / 0.58 / 1.17 |

The model command runs the decision deck's 8 crossings, spread over one clock period, on the
model and on the transistors (bench/decision.sp inside the command), at each corner:

| crossing | tt: model / transistors (ns) | ss_cold: model / transistors (ns) | ff_hot: model / transistors (ns) |
|---|---|---|---|
| 0 | 250.50 / 250.50 | 250.50 / 300.50 | 200.50 / 250.50 |
| 1 | 244.25 / 244.20 | 294.25 / 294.20 | 194.25 / 244.20 |
| 2 | 238.00 / 288.00 | 288.00 / 288.00 | 238.00 / 238.00 |
| 3 | 231.75 / 281.80 | 281.75 / 281.80 | 231.75 / 231.80 |
| 4 | 225.50 / 275.50 | 275.50 / 275.50 | 225.50 / 225.50 |
| 5 | 219.25 / 269.30 | 269.25 / 319.30 | 219.25 / 219.30 |
| 6 | 263.00 / 263.00 | 263.00 / 313.00 | 213.00 / 263.00 |
| 7 | 256.75 / 256.80 | 256.75 / 306.80 | 206.75 / 256.80 |
| mean | 241.12 / 266.14 | 272.37 / 297.39 | 216.12 / 241.14 |
| delay_misfit (limit 1) | 0.5 | 0.5 | 0.5 |

Per crossing the model follows the transistors to within a clock, and where they part the model
decides one clock early, on four crossings of eight at every corner. Those crossings settle dec
5.8 to 7.9 ns before their edges on the transistors, so the second stage's
lag does not explain them; the cause was not traced for this latch. With the latch before it the
model's threshold came from a slow staircase while the transistors' latch showed a dead zone and
hysteresis that depend on how the input moves (doc/failures.md). The droop rates do not move
the 8 delays: a scratch run of the model bench with the earlier, larger rates and with both set to
zero gave the same 8 delays at every corner, the drift from az to those crossings staying under a
step.

## Linearity and fixed-pattern noise on the model

The linearity command runs 4095 whole lines on the model at each corner, 0 to 511.75 mV in
quarter-LSB steps, each line with its own 64-step reference conversion and a full 1088-clock signal
conversion, noise off, at the model's own reference phase. INL and DNL come from the code
transition levels with an endpoint fit; the transitions are located to a quarter LSB, so INL and DNL
read in quarter-LSB steps. The corrected code error is code - vin/LSB; at quarter-LSB inputs the two
quantizations leave 0 to 0.75 LSB even with no shift.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst corrected code error over the sweep (LSB; row model_transfer, within 1.5) | -0.75 | -1.00 | +0.75 |
| INL, endpoint fit (LSB) | 0.14 | 0.61 | 0.17 |
| DNL (LSB) | 0.25 | 1.00 | 0.25 |
| missing codes | 0 | 1 (code 283) | 0 |
| crossing shift of the 450 mV line (LSB) | 0.154 | 0.101 | 0.409 |

At tt and ff_hot every whole-LSB input reads its own code and INL and DNL stay within a quarter-LSB
step. At ss_cold the transition levels take one step near 141.6 mV: 141.5 mV reads 282 (code error
-1) and 141.625 mV reads 284, so code 283 is missing and the endpoint fit leaves 0.61 LSB of INL.
The model's crossing shift grows with the input (the gate nodes' droop acts for longer before a
later signal crossing) and passes the reference conversion's quantization boundary there, at the
model's own nominal phase; the latch before this one showed the same step at tt near 91 mV, one code
0.75 LSB narrow (doc/failures.md). At another reference phase the step moves or vanishes; each
seed's own phase is what the fpn rows draw.

![Model at tt: code error over the sweep, INL and DNL](linearity.png)

The fpn command runs, for each mismatch seed, the block runs at that seed and one 450 mV line
whose signal ramp runs its whole length, noise off. Each sample gets its own reference-crossing
phase, drawn uniform in [0, 1) LSB from its seed (numpy default_rng(seed)): with one nominal phase
every seed would round alike (design review R38), and the residual offset's sigma of about 1.4 LSB
spreads the real phases over the whole step. The phase is applied as the ramp standing that fraction
of a step below its staircase in both conversions.

| figure | tt (30 seeds) | ss_cold (10) | ff_hot (10) |
|---|---|---|---|
| crossing shift, least / greatest (LSB; rows fpn_shift and fpn_shift_corners, within 0.5) | -0.110 / 0.320 | 0.023 / 0.174 | -0.192 / 0.489 |
| seeds outside 0.5 LSB | none | none | none |
| code error: seeds at -1 / 0 / +1 / +2 LSB | 8 / 22 / 0 / 0 | 1 / 9 / 0 / 0 | 2 / 8 / 0 / 0 |
| code error sigma (LSB; fixed_pattern_noise at tt, aim 0.5) | 0.450 | 0.316 | 0.422 |

The transistors check the model's worst corner: rows transfer_mismatch and transfer_mismatch_shift
run the transfer deck (a windowed 450 mV line) on 3 seeds at ff_hot: code error 0 LSB on all 3
seeds, crossing shift 0.009, 0.003 and -0.171 LSB. The transfer deck draws its mismatch in its own
order of instances, so its seed 1 is not the fpn command's seed 1; the two are checked as
distributions, not seed by seed.

The fast hot corner comes closest to the fpn rows' half LSB (seed 8, 0.489 LSB); the model's nominal
whole-length line there reads 0.409 LSB against the transistors' 0.315 (row hold_shift_ff_hot), so
part of that may be the model's. The crossing is read over the 8 clocks before the decision and the
4 after it, since some seeds' latch offsets (13 to 16 mV at samples 8 and 21) trip the latch some
clocks before lp - ln passes zero (doc/failures.md).

## Counter

flow/run.sh takes rtl/counter.sv through the stock OpenROAD flow on sg13g2_stdcell with a 50 ns
clock (slow and fast Liberty corners, 5% derate), then times the routed block in one OpenSTA
session for each corner and reports its power at the typical corner, with switching activity from
the logic bench (tb/logic_tb.sv, the counter around the real-number model) run at 20 MHz on the
routed gates. The counter's clears from its own enable synchroniser are timed as recovery and
removal. Figures from the clean-clone run named below:

| figure | limit | value |
|---|---|---|
| route violations after detailed routing | 0 | 0 |
| worst setup or hold slack, slow / fast corner (ns) | at least 0 | 0.271 / 0.115 |
| standard-cell area (um2) | reported | 4447 |
| power at 20 MHz, typical, the logic bench's activity (uW) | reported | 68.4 |

The counter's power is not part of the column power row (the specification excludes it) and is
about seven times the column's analog power. rst_n clears most flops directly, with no
synchroniser, so its release must come from the clock, as in the benches.

tb/logic_tb.sv checks the counter around the model, each case with the model's offset, delay and
noise as its stimulus (tb/logic_params.txt): codes 0, 1, 511, 512 and 1023 and inputs over the
range; both ends of the correction range and one step beyond each; stale high decisions at cal and
at conv, a reference conversion that never trips and single high decisions inside each phase; a
reset within a line, en low in each phase, az falling 767 and 768 clocks after en and after reset;
and 32 lines with the model's noise on (0.2 LSB per decision), whose codes stay within 2 LSB of vin.
It printed failures = 0 (row logic_bench), and the planted guard one clock short reads valid on
the 767-clock cases (fault guard_short).

## Areas

| part | area (um2) | source |
|---|---|---|
| core (preamp, storage capacitors, latch), bounding box of the drawn layout | 22,068 | signoff/core.toml |
| sampling capacitors, two cap_cmim plates of 44.7 x 44.7 um | 3,996 | circuit/sampler.spice (not drawn) |
| counter, standard cells | 4,447 | the flow |
| column, the sum of the three (the sampler's switches, the wiring between the parts and the column's share of the bias not included) | 30,511 | |

## Plots

![A 450 mV line at tt](column_line.png)

The first az after enable lasts 776 clocks, so azo falls near 39.6 us; the reference conversion trips
near 42.0 us and the windowed signal conversion near 47.7 us; the counter's raw result is 16 and the
code 900 (doc/plots.py, from the column run at tt of the run named below, extracted core).

![Decision delay over one clock period](decision_delay.png)

doc/plots.py makes all three plots (`make plots`) from the tt runs of the run named below.

## Source of the figures

The clean-clone run of `.ci/run` on commit 91d8f08 on 8 cores (3533 s, 368.8 core-minutes, of which its last
11 minutes shared the machine with a scratch run of the latch deck; SIGNOFF PASS on signoff/core.toml and SIGNOFF OPEN on signoff/groundquiet.toml, its open rows those in
signoff/pending) gave every figure in this datasheet unless another run is named: the model's, the
linearity and fpn commands', the logic bench's, the flow's, the transfer over seeds at ff_hot, the
planted faults (all four caught) and the transistor benches'. The run of commit 73b407b before it
(3067 s, 317.6 core-minutes) gave the same figures in every transistor row; its fpn command could
not read four samples (doc/failures.md), which commit 503a09b mended. The core's figures come from
`signoff run signoff/core.toml` in the same run. The plots come from that run's tt folders
(doc/plots.py, run on the run's build folder); doc/core_layout.png from `make layout-png`. The
core-minutes are over the project's 200 (signoff/pending, doc/failures.md).
