# Groundquiet column comparator: datasheet

Groundquiet compares an AC-coupled pixel level with a shared falling ramp and gives a corrected
10-bit code. The pixel and the ramp reach the preamp's gates through two 2 pF sampling capacitors.
The preamp (gain about 12) stores its own offset on two 450 fF capacitors at the latch inputs, and a
latch with a constant-current first stage decides once a clock. The counter measures what is left,
the latch offset plus the delay, in a 64-step reference conversion and subtracts it.

Every figure here comes from the clean-clone run of `.ci/run` on the commit named at the end
(`signoff run signoff/groundquiet.toml` and `signoff run signoff/core.toml`), unless another run is
named. In those runs the core (preamp, storage capacitors and latch) is the extraction of its drawn
layout, with its wiring capacitance; the sampler and the bias are schematics with estimated wire
loads. signoff's own tables label these rows "on the schematic", since part of each netlist is a
schematic. The noise estimate alone runs wholly on the schematic (design review R22).

Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case resistors and capacitors), ff_hot
(ff, 1.32 V, 100 C, best-case). Both supplies move together at the corners; their crossings are in
doc/crossings.md.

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
needs a complete reference conversion since reset, an az that fell at least 256 clocks after en
rose, and en high since.

## Figures by corner

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| column code error, 450 / 50 mV lines (LSB) | within 1.5 | 0 / 0 | 0 / 0 | 0 / 0 |
| transfer error at 50 / 250 / 450 mV (LSB) | within 1.5 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| transfer error at 450 mV, 5 mismatch seeds (LSB) | within 1.5 | -1 to 0 | 0 (seeds 1 to 4; seed 5 stopped) | -1 to 0 |
| whole-length 450 mV line, hold (LSB) | within 1.5 (project) | | | -1 |
| preamp gain, top / bottom of the input range | 8 to 20 | 12.14 / 12.29 | 14.00 / 14.05 | 10.58 / 10.79 |
| preamp gain flatness over the range (%) | plan 1 | 1.22 | 0.39 | 2.00 |
| decision delay, worst / mean of 8 (ns) | 500 | 275.5 / 253.6 | 313.0 / 291.1 | 250.5 / 228.6 |
| residual offset before correction, mean -/+ 3 sigma of 30 seeds (mV) | within 5 | -1.98 / 2.10 | -1.69 / 2.00 | -2.00 / 2.21 |
| ramp-line disturbance (uV) | 100 | 19.9 | 19.5 | 20.2 |
| analog supply current variation across a decision (%) | aim 10 | 4.89 | 7.84 | 2.86 |
| column power, preamp and latch (uW) | 10 at tt | 8.08 | 5.92 | 11.31 |
| phase margin, worst of seven loops (deg) | 45 | 69.2 | 69.7 | 69.9 |
| bias settling after enable / after a supply ramp (us) | 10 | 5.97 / 6.17 | 6.65 / 6.14 | 6.21 / 6.85 |

The column power at ss_cold and ff_hot comes from the same decision runs; the specification sets it at
tt only. Offsets are input-referred before the digital correction; code and transfer errors are after
it, quantization included. The seven loops are the vcm regulator, the vaz driver with the array's
sampling capacitors switched on and off, the vrl driver with the storage nodes on and off, and the
preamp's tail loop at both ends of the input range (bench cmloop). With vdd at 1.32 V and vddd at
1.08 V at ff_hot the preamp gain is 10.58 to 10.79 and the bias settles within 6.85 us; the latch
makes no wrong decision there, nor with vdd at 1.08 V and vddd at 1.32 V at ss_cold.

The whole-length line at ff_hot reads -1 LSB (raw code 899). Its bench prints what the held nodes
did between the two crossings, referred to the pixel: 337 uV on the gate nodes and 150 uV on the
storage nodes. On the same line at tt, where nothing leaks, the gate-node figure is already about
190 uV (doc/crossings.md), so most of it is a systematic shift with the input common mode, whose
cause is not traced yet; the storage nodes' figure is their leakage through the latch input pair and
the storage switches.

## Noise estimate at tt

ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate adds
.noise runs of the blocks to the kT/C of every switch that opens (schematic, tt):

| term | kind | uVrms at the pixel |
|---|---|---|
| sampling capacitors' kT/C, both sides | frozen at az release | 64.7 |
| preamp noise held on the storage capacitors | frozen at azo release | 52.1 |
| storage switches' kT/C over the gain | frozen at azo release | 11.5 |
| preamp noise during conversion | each decision | 67.2 |
| latch first stage at the decision | each decision | 71.2 |
| corrected code: sqrt(2) times the per-decision terms | | 138.5 (limit 200) |
| one comparison: every term once | | 128.9 (limit 200) |

The frozen terms are common to the reference and the signal conversion and cancel in the code, while
the two decisions, about 50 us apart, are independent. The bench's own sources (pixel follower and
ramp line) add 70.5 uV, reported apart.

## Drawn core

![The drawn core](core_layout.png)

layout/core.tcl draws the core from the kit's device generators: the preamp pair common-centroid
(ABBA) with dummies, the loads and triode devices in matched pairs, the storage capacitors side by
side, and the latch placed and routed mirror-symmetrically about the core's axis, with its input pair
in mirrored halves with dummies. Every switching net couples to both nodes of each differential pair
within 0.1 fF. `signoff run signoff/core.toml` passes DRC and LVS; its row core_gain, the preamp gain
through the extracted core, reads 12.14 to 12.29 at tt, 14.00 to 14.05 at ss_cold and 10.58 to 10.79
at ff_hot. The core's bounding box is 19,375 um2. The sampling capacitors (2 x 2 pF, about 1330 um2
each) and the bias are not drawn.

## Plots

![A 450 mV line at tt](column_line.png)

The reference conversion trips near 16.4 us and the windowed signal conversion near 22.1 us; the
counter's raw result is 16 and the code 900 (doc/plots.py, from the column run at tt of the run named
below, extracted core).

![Decision delay over one clock period](decision_delay.png)

## Source of the figures

Two clean-clone runs of `.ci/run` on 8 cores gave these figures. The run of commit 061f57b took
about 50 minutes and ended SIGNOFF ERROR on one item only: seed 5 of row transfer_mismatch at ss_cold
stopped with "Timestep too small" before its line began, and that item is listed in signoff/pending
since. Every other figure of that run equals the run before it, of commit edaa405 (2434 s, exit 0,
SIGNOFF OPEN), in which the mismatch row ran at tt only. The hold, noise and mismatch figures above
are from 061f57b; the core's figures from `signoff run signoff/core.toml` in the same runs.
