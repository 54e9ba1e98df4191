"""Parameters of the column's real-number model (model/comparator.sv), from block runs at the corner
and mismatch sample that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR).

Each figure comes from a small ngspice deck of its own, on the netlist signoff gives:
- coupling: .ac of the column (sampler and core) at the auto-zero level, pixel then ramp driven:
  a_p and a_n, the differential gate-node response to each.
- gain: .dc of the preamp, inputs from 10 kOhm at both ends of the input range, storage switches
  closed: A and vos_p (the input that gives y = 0, with the sign y = A (x + vos_p)).
- step: .tran of the column with the gate nodes held at the common mode by 100 Mohm, the storage
  switches released, then a 1 mV step on the ramp generator: tau (first-order fit of outp - outn)
  at both ends of the range, and k_st, the step at lp - ln over the step at outp - outn.
- latch: .tran of the same set-up with the clock running and the ramp generator falling a small
  step a clock: vos_l from the storage-node difference at the falling edges either side of the
  first high decision, t_l from a later jump's falling edge to dec.
- droop: two .tran runs of the column released as in a line (az, then azo 8 clocks later), the pixel
  then falling 0.45 V from its reset level (bench/droop.sp's set-up, without the array load):
  droop_g, the charge the gate nodes lose over a line, as the change of inp - inn from before the
  fall to after pixel and ramp return, the ramp having fallen 0.45 V over a line's hold as in a
  signal conversion; and droop_s, the rate of lp - ln with the ramp at rest and the clock running;
  each level averaged over a clock, as bench/droop.sp does.
- noise: the noise command's own .noise decks (measure.noise), on the netlist without its core, since
  those decks include the schematic core with its estimated wire loads (the noise row is judged on
  the schematic): q_az = the sampling capacitors' kT/C at the gate nodes; q_azo = the noise frozen
  on the storage capacitors and their kT/C, at the latch input; n_k = the preamp's and the latch's
  per-decision noise, at the latch input (each term referred to the pixel times its gain there).
The model's bench for the delay agreement runs noiseless (noise_on 0), as the transistors' transient.
"""
import math
import os
import re
import resource
import subprocess

import numpy as np
from scipy.optimize import curve_fit

from measure import noise
from measure.waves import MeasureError, read_wrdata

# input range of a conversion: the gate nodes' common mode from vaz down to vaz - 0.53 V
CM_DROP_BOT = 0.53
STEP = 1e-3          # ramp step of the tau run, V
TCLK = 50e-9

NAMES = ("a_p", "a_n", "cm_drop_bot", "gain_top", "gain_bot", "tau_top", "tau_bot", "vos_top",
         "vos_bot", "k_st", "vos_l", "t_l", "droop_g", "droop_s", "q_az_rms", "q_azo_rms",
         "n_k_rms", "noise_on", "seed")


class ParamError(Exception):
    pass


class JumpError(ParamError):
    """The latch stood high before the latch run's jump: the wait level was not below its threshold."""


COMMON = """{title}
.include {header}
.include {netlist}
.include {root}/circuit/column.spice
.option num_threads=1
.option rshunt=1e12
Vdd vdd 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Ven en 0 {{vddd}}
Xbias en vdd 0 vaz vbp vcm vrl vbl bias
"""

COUPLING = COMMON + """* column at rest after auto-zero: az open, gate nodes held at vaz by 100 Mohm (a 0.3 ms time
* constant on Cs, far below 10 kHz)
Vpix pgen 0 dc 0.9 ac 1
Rpix pgen pix 10k
Cpix pix 0 1p
Vramp rgen 0 dc 0.6 ac 0
Rramp rgen ramp 2k
Cramp ramp 0 5p
Rhp xcol.inp vaz 100meg
Rhn xcol.inn vaz 100meg
Vaz az 0 0
Vazo azo 0 0
Vclk clk 0 {{vddd}}
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
.control
ac lin 1 10k 10k
let ap = real(v(xcol.inp)-v(xcol.inn))
echo "result a_p=$&ap"
alter @vpix[acmag]=0
alter @vramp[acmag]=1
ac lin 1 10k 10k
let an = -real(v(xcol.inp)-v(xcol.inn))
echo "result a_n=$&an"
.endc
.end
"""

GAIN = COMMON + """* preamp with its storage switches closed and the latch in reset, inputs from 10 kOhm at vaz - dcm
.param dcm=0
Bcm cm 0 v={{v(vaz)-dcm}}
Vdp ip cm 0
Vdn cm in 0
Rip ip xcol.inp 10k
Rin in xcol.inn 10k
Vpix pix 0 0.9
Vramp ramp 0 0.6
Vaz az 0 0
Vazo azo 0 {{vddd}}
Vclk clk 0 {{vddd}}
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
.control
foreach d 0 {drop}
  alterparam dcm=$d
  reset
  dc Vdp -1m 1m 1m
  let vo = v(xcol.xcore.outp)-v(xcol.xcore.outn)
  let g = (vo[2]-vo[0])/2m
  let vos = vo[1]/g
  echo "result drop=$d gain=$&g vos=$&vos"
end
.endc
.end
"""

# The step run ends 1.2 us (about 8 tau) after the step, at a 5 ns largest step; it ran 2 us after
# the step at 0.5 ns. The first-order fit's tau grows as its window shortens (the hold's 0.3 ms
# decay and a slower second pole): at tt tau_top 154.33 -> 155.13 ns and tau_bot 156.35 -> 157.17 ns
# (+0.5%), k_st 0.982949 -> 0.982954; the 5 ns step alone moved tau by 0.04%; the deck's CPU time
# went from 26 s to 4 s (the deck at tt on the model bench's netlist, both ways).
STEP_T0 = 400.5e-9   # the step's midpoint, where the fit starts
STEPRUN = COMMON + """* gate nodes held at vaz - dcm by 100 Mohm; storage switches released at 100 ns; ramp generator
* steps down by {step} V at 400 ns (x rises by a_n times the step); 1.2 us after it
.param dcm=0
Bcm cm 0 v={{v(vaz)-dcm}}
Rhp xcol.inp cm 100meg
Rhn xcol.inn cm 100meg
Vpix pix 0 0.9
Vramp ramp 0 pwl(0 0.6 400n 0.6 401n {low})
Vaz az 0 0
Vazo azo 0 pwl(0 {{vddd}} 100n {{vddd}} 101n 0)
Vclk clk 0 {{vddd}}
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1600n 0 5n
let y = v(xcol.xcore.outp)-v(xcol.xcore.outn)
let z = v(xcol.xcore.lp)-v(xcol.xcore.ln)
wrdata step_top.dat y z
alterparam dcm={drop}
reset
tran 0.5n 1600n 0 5n
let y = v(xcol.xcore.outp)-v(xcol.xcore.outn)
let z = v(xcol.xcore.lp)-v(xcol.xcore.ln)
wrdata step_bot.dat y z
echo "result done=1"
.endc
.end
"""

# Latch run. The clock (the decision deck's 50 ns clock through 1 kOhm: falls at k*50n + 25n, rises
# at (k+1)*50n, each edge in 1 ns) runs only where decisions count: from just before the storage
# release through the staircase, and for three clocks before the jump; in between it stands high
# (reset), and the operating point has it high, a defined reset. It runs on from the release into
# the staircase: stopping it there for 1 us moved the storage nodes' level at the decisions by
# 0.7 mV. The ramp generator rises LATCH_RISE steps just after the release and falls one step a
# clock from the next rising edge, on the same levels (0.6 V plus whole steps) as the run it
# replaces, which rose 20 steps at 200 ns, waited 1 us with the clock running, fell 40 steps, and
# waited 800 ns with the clock running before the jump (4.25 us at 1 ns steps). At tt that run read
# vos_l -4.175 mV and t_l 16.38 ns in 48 s of CPU; this one reads -4.205 mV and 16.47 ns in 22 s,
# with lp - ln at the decisions either side of the first high one at 3.85/4.56 mV against
# 3.81/4.54 mV, and 23.5 mV against 24.4 mV at the jump's decision (the deck alone, then the model
# bench at tt). The decisions sit 0.5 mV apart at lp - ln, so vos_l holds up to 0.36 mV of
# quantization in both. The first high decision comes at the staircase's 18th step at ff_hot
# and 5 steps before its last at ss_cold. The first four decisions after the rise are not
# counted: at ff_hot the first still showed the operating point's stage 2, and after a deeper rise
# the latch may need some clocks to come back low.
LATCH_STEP = 40e-6   # ramp step a clock of the latch run, V (0.47 mV at lp - ln at tt)
LATCH_RISE = 12      # steps the ramp generator rises just after the storage release
LATCH_STEPS = 32
LATCH_BACK = 26      # steps above balance where the ramp generator waits for the jump
JUMP_STEP = 24e-3    # the jump, V: lp - ln 13 mV below balance before it, 24 mV above at its decision
LATCH_RELEASE = 100e-9
K_LATCH_CLOCK = 2    # first clock period run
K_RISE = 3           # rising edge at which the ramp generator rises
K_COUNT = K_RISE + 4   # decisions counted from this rising edge on
RECOVER = 12         # clocks held high between the staircase and the jump (5 tau of the preamp)
PRE_JUMP = 3         # clocks run again before the jump
# A mismatch sample's latch threshold can lie outside the staircase, which covers lp - ln from about
# -5 to +10 mV at tt: of four samples at tt one stood all high, one all low (vos_l -19 mV, found on
# the next staircase). The run then goes again with a staircase of LATCH_WIDE steps (about 30 mV),
# moved LATCH_SHIFT steps the way its decisions point, so that it starts well beyond the first
# one and also covers it: a latch that has stood high comes back low only some mV below its rising
# threshold (one sample's latch, high from its operating point, stood high down to -9 mV at
# lp - ln and rose again at +0.3 mV).
LATCH_SHIFT = 24
LATCH_WIDE = 64
LATCH_TRIES = 3

LATCH = COMMON + """* as the step run at the top of the range, with the clock running where decisions count (see
* model/params.py, latch_stimulus): the ramp generator rises {rise} steps of {step} V after the storage
* release, falls one step a clock, returns, and then jumps down by {jump} V
Rhp xcol.inp vaz 100meg
Rhn xcol.inn vaz 100meg
Vpix pix 0 0.9
Vramp ramp 0 pwl({ramp})
Vaz az 0 0
Vazo azo 0 pwl(0 {{vddd}} {release} {{vddd}} {released} 0)
Vclk clks 0 pwl({clock})
Rclk clks clk 1k
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
Cdec dec 0 10f
.control
tran 1n {stop} 0 1n
let z = v(xcol.xcore.lp)-v(xcol.xcore.ln)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(clk) v(dec) z
echo "result vddd=$&vdigital"
.endc
.csparam vdigital={{vddd}}
.end
"""

# Droop runs: the column and the bias without the array load, released as in a line: az falls at
# 100 ns, azo 8 clocks later, then the pixel falls 0.45 V in 50 ns (as bench/droop.sp) with the ramp
# at rest, through the pixel's and the ramp's line impedances.
#
# droop_g. What a line's crossing sees is the charge that the gate nodes lose between its two
# crossings, while the pixel stands 0.45 V down and the ramp falls to meet it. A run that holds the
# gate nodes 0.45 V apart for the whole hold overstates it: the cut-off side of the pair settles for
# tens of microseconds after the 0.45 V step (about 150 uV in the first microsecond, then 36, 9.4 and
# 3.7 V/s over the microsecond from 0.8, 4.3 and 18 us after the fall at tt), and its mean rate over
# 49.9 us, 4.63 / 4.01 / 7.17 V/s at tt / ss_cold / ff_hot, put the crossing shift of the model's
# 450 mV whole-length line at 0.33 to 0.68 LSB on most seeds at tt (fpn in the clean-clone run of
# commit c7f7da0), against 129 uV (0.26 LSB) of gate drift in the transistors' whole-length line at
# ff_hot (row hold_shift_ff_hot). So the run follows a
# line: the pixel falls 0.45 V, the ramp falls 0.45 V linearly over a line's hold, 49.9 us (998
# clocks, design review R13), then both return to their starting levels together, and droop_g is the
# change of inp - inn from before the fall to 1 us after the return, each level averaged over a
# clock, over the time the inputs were apart. Back at the same bias the gate nodes hold the same
# capacitances, so what is left is the charge that moved: leakage, not coupling. The run holds the
# clock high (reset), so ngspice takes 100 ns steps (a few s of CPU): the clock does not move the
# gate nodes (over 18 us a run with the clock running and one with it held high drifted 131.9 and
# 131.8 uV at tt, 108.3 and 108.1 uV at ss_cold); 0.05 LSB over a line (25 uV at the pixel) is
# 0.5 V/s.
#
# droop_s. lp - ln settles into the preamp's output clamp for about 2.3 us after the fall, then
# drifts at a steady rate, which the clock sets: 1.54, 1.53, 8.52 V/s at tt, ss_cold, ff_hot over 3
# (ss_cold 4) to 20 us of the runs with the clock running; with the clock held high 2.2, 2.0,
# 6.4 V/s; held low 6.3 and 22.3 V/s at tt and ff_hot. So the clock runs for this one, at 5 ns
# steps, from 1.3 us after the fall only, since each clock costs about 0.5 s of CPU: starting it
# moves lp - ln by about 0.15 mV, which settles over about 20 clocks, so the rate is fitted over
# the 20 clock-averaged levels from 1 us after the start (from 2.3 us after the fall). That read
# 0.05, 1.17, 8.69 V/s at tt, ss_cold, ff_hot (within 1.5 V/s of the long runs) in 20 s of CPU at
# tt; 0.05 LSB over a line is 6 V/s at lp - ln (25 uV at the pixel times the gain to the latch,
# about 12).
PIX_FALL = (600e-9, 650e-9)
GATE_FROM = PIX_FALL[1] + 1e-6      # the ramp starts to fall, as conv starts after the pixel's move
LINE_HOLD = 49.9e-6                 # a 450 mV line's reference crossing to its signal crossing
GATE_RETURN = GATE_FROM + LINE_HOLD + 2 * TCLK   # pixel and ramp back, over 50 ns
GATE_BEFORE = PIX_FALL[0] - TCLK - 10e-9         # the clock-long window before the fall
GATE_AFTER = GATE_RETURN + 50e-9 + 1e-6          # and 1 us after the return
GATE_STOP = GATE_AFTER + 2 * TCLK
K_STORE_CLOCK = 39                  # first clock period run in the storage run (falls at 1.975 us)
STORE_FIT = 20                      # clock periods fitted
STORE_FROM = (K_STORE_CLOCK + 20) * TCLK   # the first fitted period's rising edge, 20 clocks on
STORE_TO = STORE_FROM + STORE_FIT * TCLK
K_STORE_END = int(round(STORE_TO / TCLK))  # the clock's last rising edge
STORE_STOP = STORE_TO + 10e-9

DROOP = COMMON + """* released as in a line; the pixel falls 0.45 V (bench/droop.sp without the array load), the
* ramp generator and the pixel as model/params.py gives them; clock: {clocking}
Vclk clks 0 pwl({clock})
Rclk clks clk 1k
Vaz azs 0 pwl(0 {{vddd}} 100n {{vddd}} 101n 0)
Vazo azos 0 pwl(0 {{vddd}} 500n {{vddd}} 501n 0)
Raz azs az 1k
Razo azos azo 1k
Vramp rgen 0 pwl({ramp})
Rramp rgen ramp 2k
Cramp ramp 0 5p
Vpix pgen 0 pwl({pix})
Rpix pgen pix 10k
Cpix pix 0 1p
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
Cdec dec 0 10f
.control
tran 1n {stop} 0 {tmax}
let g = v(xcol.inp)-v(xcol.inn)
let s = v(xcol.xcore.lp)-v(xcol.xcore.ln)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(clk) {wave}
echo "result vddd=$&vdigital"
.endc
.csparam vdigital={{vddd}}
.end
"""


def write_spiceinit(folder):
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(pdk, model)}\n")


def run_deck(folder, name, text, timeout=900):
    """Run a deck in the folder; the 'result' lines of its log, as a list of dicts."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ParamError(f"{name}: ngspice timed out") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        # the deck's CPU time, for the parameter runs' budget
        handle.write(log + f"\nparam run {name}: {cpu:.2f} s of CPU\n")
    if done.returncode != 0 or re.search(r"^Error|fatal|doAnalyses|aborted", log, re.M):
        raise ParamError(f"ngspice failed on {name}, see {name}.log")
    return parse_results(log, name)


def parse_results(log, name):
    records = []
    for line in log.splitlines():
        if not line.startswith("result "):
            continue
        record = {}
        for item in line.split()[1:]:
            key, sep, value = item.partition("=")
            try:
                record[key] = float(value)
            except ValueError as error:
                raise ParamError(f"{name}: cannot read '{item}'") from error
            if not sep or not math.isfinite(record[key]):
                raise ParamError(f"{name}: cannot read '{item}'")
        records.append(record)
    if not records:
        raise ParamError(f"{name}: no result in the log")
    return records


def read_columns(path):
    """Columns of a wrdata file by name, as measure.waves reads them, with this module's error."""
    try:
        return read_wrdata(path)
    except MeasureError as error:
        raise ParamError(str(error)) from error


def first_order_fit(time, value, t0):
    """tau of y = y1 + (y0 - y1) exp(-(t - t0) / tau) fitted after t0, with y0 the level at t0."""
    before = value[time <= t0]
    after = time > t0
    if len(before) < 2 or np.count_nonzero(after) < 20:
        raise ParamError("the step run holds too few samples")
    y0 = before[-1]
    t, y = time[after] - t0, value[after]
    y1_guess = y[-1]
    if abs(y1_guess - y0) <= 0:
        raise ParamError("the step run shows no step")
    # first guess: time to 63% of the step
    reached = np.nonzero(np.abs(y - y0) >= 0.632 * abs(y1_guess - y0))[0]
    if len(reached) == 0:
        raise ParamError("the step never reaches 63% of its final value")
    tau_guess = max(t[reached[0]], 1e-9)

    def model(u, y1, tau):
        return y1 + (y0 - y1) * np.exp(-u / tau)

    try:
        (y1, tau), _ = curve_fit(model, t, y, p0=(y1_guess, tau_guess))
    except RuntimeError as error:
        raise ParamError(f"first-order fit failed: {error}") from error
    if not tau > 0:
        raise ParamError(f"fitted tau {tau:g} is not positive")
    return y1 - y0, tau, y0


def step_figures(path, t0):
    """tau of outp - outn and k_st, the divider from it to lp - ln, of one step run."""
    waves = read_columns(path)
    for name in ("time", "y", "z"):
        if name not in waves:
            raise ParamError(f"{path} lacks {name}")
    time, y, z = waves["time"], waves["y"], waves["z"]
    dy, tau, _ = first_order_fit(time, y, t0)
    before = np.interp(t0, time, z)
    dz = z[-1] - before
    dy_end = y[-1] - np.interp(t0, time, y)
    if dy_end == 0:
        raise ParamError(f"{path}: no step at the preamp output")
    return tau, dz / dy_end


def falling_edges(time, clock, threshold):
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def latch_decisions(time, clock, dec, z, threshold, start, stop):
    """The latch run's decisions between start and stop (True for high: dec 24 ns after each
    falling edge) and z 0.3 ns before each edge."""
    edges = falling_edges(time, clock, threshold)
    ramp = edges[(edges > start) & (edges + 24e-9 < stop)]
    if len(ramp) < 3:
        raise ParamError("the latch run holds too few decisions")
    return np.interp(ramp + 24e-9, time, dec) > threshold, np.interp(ramp - 0.3e-9, time, z)


def first_low(high):
    """Index of the first low decision: the decisions before it follow stage 2's state from before
    the staircase (a latch that stood high goes low only well below its threshold, doc/failures.md),
    not the staircase; len(high) if there is none."""
    low = np.nonzero(~np.asarray(high))[0]
    return int(low[0]) if len(low) else len(high)


def latch_figures(time, clock, dec, z, threshold, start, stop, jump):
    """vos_l and t_l of the latch run.

    Between start and stop z rises through the latch threshold one small step a clock. Each
    decision is dec 24 ns after its falling edge (the counter samples it at the next rising edge,
    25 ns after), z its value 0.3 ns before the edge. Those decisions must go low to high once:
    vos_l = -(z at the last low decision + z at the first high one) / 2. At jump z moves from well
    below to well above the threshold within one clock-high phase: t_l is the time from the next
    falling edge to dec crossing threshold, within one clock.
    """
    edges = falling_edges(time, clock, threshold)
    high, level = latch_decisions(time, clock, dec, z, threshold, start, stop)
    word = "".join("1" if h else "0" for h in high)
    first = first_low(high)
    high, level = high[first:], level[first:]
    flips = np.nonzero(high[1:] != high[:-1])[0]
    if len(high) < 2 or len(flips) != 1 or high[0] or not high[-1]:
        raise ParamError(f"the latch decisions do not rise once: {word}")
    k = flips[0]
    vos_l = -(level[k] + level[k + 1]) / 2
    after = edges[edges > jump]
    if len(after) == 0:
        raise ParamError("no falling edge after the latch run's jump")
    edge = after[0]
    if np.interp(edge, time, dec) > threshold:
        raise JumpError("dec is high before the latch run's jump decision")
    rising = np.nonzero((time > edge) & (time < edge + TCLK) & (dec > threshold))[0]
    if len(rising) == 0:
        raise ParamError("dec does not rise within a clock of the latch run's jump decision")
    i = rising[0]
    t_cross = time[i - 1] + (threshold - dec[i - 1]) / (dec[i] - dec[i - 1]) * (time[i] - time[i - 1])
    return vos_l, t_cross - edge


def clock_pwl(periods, stop):
    """The decision deck's clock as PWL points (each corner a breakpoint), high (reset) except in the
    given clock periods k, which fall at k*TCLK + 25 ns and rise again at (k+1)*TCLK, each in 1 ns."""
    points = [(0.0, "{vddd}")]
    for k in sorted(periods):
        t = k * TCLK
        points += [(t + 25e-9, "{vddd}"), (t + 26e-9, "0"), (t + TCLK, "0"),
                   (t + TCLK + 1e-9, "{vddd}")]
    if points[-1][0] >= stop:
        raise ParamError("the clock runs past the end of its run")
    points.append((stop, "{vddd}"))
    return " ".join(f"{t:.12g} {v}" for t, v in points)


def latch_stimulus(shift=0, steps=LATCH_STEPS, deeper=0):
    """The latch run's ramp generator and clock: the ramp rises LATCH_RISE + shift steps at rising
    edge K_RISE, falls one step a clock from the next rising edge for `steps` clocks, returns to
    LATCH_BACK + shift steps above 0.6 V after the last step's decisions, and jumps down JUMP_STEP
    at a rising edge RECOVER clocks later. Returns the two PWL texts, the end of the run, the span
    whose decisions count and the jump's time."""
    level = 0.6 + (LATCH_RISE + shift) * LATCH_STEP
    points = [(0.0, 0.6), (K_RISE * TCLK, 0.6), (K_RISE * TCLK + 1e-9, level)]
    for n in range(steps):
        t = (K_RISE + 1 + n) * TCLK
        points.append((t, level))
        level -= LATCH_STEP
        points.append((t + 1e-9, level))
    k_end = K_RISE + 1 + steps            # its falling edge decides the last step a second time
    end = (k_end + 1) * TCLK
    back = 0.6 + (LATCH_BACK + deeper + shift) * LATCH_STEP
    k_jump = k_end + 1 + RECOVER
    jump = k_jump * TCLK
    points += [(end, level), (end + 1e-9, back), (jump, back),
               (jump + 1e-9, back - JUMP_STEP - deeper * LATCH_STEP)]
    stop = jump + 80e-9
    periods = list(range(K_LATCH_CLOCK, k_end + 1)) + list(range(k_jump - PRE_JUMP, k_jump + 1))
    ramp = " ".join(f"{t:.12g} {v:.12g}" for t, v in points)
    return ramp, clock_pwl(periods, stop), stop, (K_COUNT * TCLK, end), jump


def latch_run(folder, common):
    """vos_l and t_l: the latch run; while its decisions stand all high (the threshold lies below
    the staircase, or the latch never went low) or all low (above it), run again with a staircase
    LATCH_WIDE steps long, moved the way the decisions point, at most LATCH_TRIES runs; and once more
    with a deeper jump if the latch still stood high before the jump (JumpError)."""
    shift, steps, direction, deeper = 0, LATCH_STEPS, 0, 0
    for run in range(LATCH_TRIES + 1):
        ramp, clock, stop, counted, jump = latch_stimulus(shift, steps, deeper)
        name = "latch" if run == 0 else f"latch_{run + 1}"
        latch = run_deck(folder, "param_" + name, LATCH.format(
            title="model parameters: latch", ramp=ramp, clock=clock, stop=f"{stop:.6g}", name=name,
            rise=LATCH_RISE + shift, step=LATCH_STEP, jump=JUMP_STEP, release=f"{LATCH_RELEASE:.6g}",
            released=f"{LATCH_RELEASE + 1e-9:.6g}", **common))[0]
        waves = read_columns(os.path.join(folder, name + ".dat"))
        for column in ("time", "clk", "dec", "z"):
            if column not in waves:
                raise ParamError(f"{name}.dat lacks {column}")
        args = (waves["time"], waves["clk"], waves["dec"], waves["z"], latch["vddd"] / 2)
        high, _ = latch_decisions(*args, *counted)
        high = high[first_low(high):]
        if np.any(high) and not np.all(high):
            try:
                return latch_figures(*args, *counted, jump)
            except JumpError:
                # a latch that stood high holds it well below its threshold: once more, the jump
                # from LATCH_BACK steps further down and as many steps longer (one run at most)
                if deeper:
                    raise
                deeper = LATCH_BACK
                continue
        if len(high) == 0:
            high = np.ones(1, dtype=bool)    # never low: all high
        way = 1 if np.all(high) else -1
        if direction == -way:
            raise ParamError("the latch decisions stand all high on one staircase, all low on the next")
        shift += way * (LATCH_SHIFT if steps == LATCH_STEPS else LATCH_WIDE - LATCH_SHIFT)
        steps, direction = LATCH_WIDE, way
    raise ParamError(f"the latch threshold lies outside {LATCH_TRIES} staircases")


def held_levels(time, value, starts, width):
    """value averaged over [s, s + width] for each start s: the integral of the piecewise-linear
    wave, its ends interpolated."""
    levels = []
    for start in starts:
        stop = start + width
        if start < time[0] or stop > time[-1]:
            raise ParamError(f"the window {start:g} to {stop:g} s lies outside the wave")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.concatenate(([np.interp(start, time, value)], value[inside],
                            [np.interp(stop, time, value)]))
        levels.append(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2) / width)
    return np.array(levels)


def rising_edges(time, clock, threshold):
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clocked_rate(time, value, clock, threshold, start, stop, periods):
    """Rate of value over [start, stop]: its level averaged over each clock period (rising edge to
    rising edge) there, which takes out the clock's feedthrough, and the slope fitted to those
    levels against the periods' midpoints. Exactly `periods` periods must lie in the window."""
    edges = rising_edges(time, clock, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) != periods + 1:
        raise ParamError(f"{len(edges) - 1} clock periods in the droop window, not {periods}")
    widths = np.diff(edges)
    if np.any(np.abs(widths - TCLK) > 0.05 * TCLK):
        raise ParamError("the droop window's clock periods are not the clock's")
    levels = np.array([held_levels(time, value, [a], b - a)[0]
                       for a, b in zip(edges[:-1], edges[1:])])
    middles = (edges[:-1] + edges[1:]) / 2
    return float(np.polyfit(middles, levels, 1)[0])


def droop_figures(gate_path, storage_path):
    """droop_g and droop_s, V/s, from the two droop runs' waves."""
    gate = read_columns(gate_path)
    storage = read_columns(storage_path)
    for path, waves, names in ((gate_path, gate, ("time", "g")),
                               (storage_path, storage, ("time", "clk", "s"))):
        for name in names:
            if name not in waves:
                raise ParamError(f"{path} lacks {name}")
    first, last = held_levels(gate["time"], gate["g"], [GATE_BEFORE, GATE_AFTER], TCLK)
    droop_g = (last - first) / (GATE_RETURN - PIX_FALL[1])
    clock = storage["clk"]
    if np.ptp(clock) <= 0:
        raise ParamError(f"{storage_path}: the clock does not run")
    threshold = (np.max(clock) + np.min(clock)) / 2
    droop_s = clocked_rate(storage["time"], storage["s"], clock, threshold, STORE_FROM - 5e-9,
                           STORE_TO + 5e-9, STORE_FIT)
    return droop_g, droop_s


def droop_decks(common):
    """The two droop runs' decks: (name, text)."""
    fall0, fall1 = (f"{t:.9g}" for t in PIX_FALL)
    back0, back1 = f"{GATE_RETURN:.9g}", f"{GATE_RETURN + 50e-9:.9g}"
    held = {"pix": f"0 0.9 {fall0} 0.9 {fall1} 0.45", "ramp": "0 0.6"}
    line = {"pix": f"0 0.9 {fall0} 0.9 {fall1} 0.45 {back0} 0.45 {back1} 0.9",
            "ramp": f"0 0.6 {GATE_FROM:.9g} 0.6 {GATE_FROM + LINE_HOLD:.9g} 0.15 {back0} 0.15 {back1} 0.6"}
    gate = DROOP.format(title="model parameters: gate-node droop", name="droop_gate", wave="g",
                        clocking="held high (reset) throughout", clock=clock_pwl([], GATE_STOP),
                        stop=f"{GATE_STOP:.6g}", tmax="100n", **line, **common)
    storage = DROOP.format(title="model parameters: storage-node droop", name="droop_storage",
                           wave="s", clocking="held high, then running from 1.975 us",
                           clock=clock_pwl(range(K_STORE_CLOCK, K_STORE_END), STORE_STOP),
                           stop=f"{STORE_STOP:.6g}", tmax="5n", **held, **common)
    return [("param_droop_gate", gate), ("param_droop_storage", storage)]


def simulate(folder, header, netlist, root, kelvin, noise_runs=True):
    """Every parameter at the corner of the header, from the block runs; a dict by NAMES. Without
    noise_runs the noise terms are written as zero (noise_on 0 makes them unused)."""
    write_spiceinit(folder)
    common = {"header": header, "netlist": netlist, "root": root, "drop": CM_DROP_BOT}
    coupling = {}
    for record in run_deck(folder, "param_coupling", COUPLING.format(title="model parameters: coupling", **common)):
        coupling.update(record)
    if set(coupling) != {"a_p", "a_n"}:
        raise ParamError("param_coupling: expected a_p and a_n")
    gains = run_deck(folder, "param_gain", GAIN.format(title="model parameters: preamp gain and offset", **common))
    if len(gains) != 2:
        raise ParamError("param_gain: expected two ends of the range")
    top, bot = sorted(gains, key=lambda r: r["drop"])
    run_deck(folder, "param_step", STEPRUN.format(title="model parameters: preamp step", step=STEP,
                                                  low=0.6 - STEP, **common))
    tau_top, k_st = step_figures(os.path.join(folder, "step_top.dat"), STEP_T0)
    tau_bot, _ = step_figures(os.path.join(folder, "step_bot.dat"), STEP_T0)
    vos_l, t_l = latch_run(folder, common)
    for name, text in droop_decks(common):
        run_deck(folder, name, text)
    droop_g, droop_s = droop_figures(os.path.join(folder, "droop_gate.dat"),
                                     os.path.join(folder, "droop_storage.dat"))
    return {
        "a_p": coupling["a_p"], "a_n": coupling["a_n"], "cm_drop_bot": CM_DROP_BOT,
        "gain_top": top["gain"], "gain_bot": bot["gain"], "tau_top": tau_top, "tau_bot": tau_bot,
        "vos_top": top["vos"], "vos_bot": bot["vos"], "k_st": k_st, "vos_l": vos_l, "t_l": t_l,
        "droop_g": droop_g, "droop_s": droop_s, "noise_on": 0, "seed": 1,
        **(noise_terms(folder, header, netlist, root, kelvin) if noise_runs else
           {"q_az_rms": 0.0, "q_azo_rms": 0.0, "n_k_rms": 0.0}),
    }


def without_subckt(text, name):
    """The netlist text without the subcircuit name."""
    out, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
            continue
        if not inside:
            out.append(line)
    if inside:
        raise ParamError(f"subcircuit {name} has no .ends")
    return "\n".join(out) + "\n"


def noise_terms(folder, header, netlist, root, kelvin):
    """q_az, q_azo and n_k rms, from the noise command's .noise decks."""
    text = open(netlist).read()
    local = os.path.join(folder, "noise_cells.spice")
    with open(local, "w") as handle:
        handle.write(without_subckt(text, "core"))
    sampling_cap = noise.cmim_farads(text, "sampler", "XCP")
    with open(os.path.join(root, "circuit", "azstore.spice")) as handle:
        storage_cap = noise.cmim_farads(handle.read(), "azstore", "XCP")
    common = {"header": header, "netlist": local, "root": root}
    try:
        stored = noise.run_deck(folder, "noise_stored", noise.DECK.format(
            azo="{vddd}", output="xcore.outp,xcore.outn", **common))
        converting = noise.run_deck(folder, "noise_conversion", noise.DECK.format(
            azo="0", output="xcore.lp,xcore.ln", **common))
        stage1 = noise.run_deck(folder, "noise_stage1", noise.DECK.format(
            azo="0", output="xcore.xlat.xn,xcore.xlat.xp", **common))
        results = {"a": converting["a"], "gain_out": stored["gain_out"],
                   "gain_latch": converting["gain_latch"], "out_rms": stored["rms"],
                   "latch_in_rms": converting["rms"], "stage1_rms": stage1["rms"]}
        parts = noise.terms(kelvin, sampling_cap, storage_cap, results)
    except noise.NoiseError as error:
        raise ParamError(f"noise runs: {error}") from error
    gain = results["gain_latch"]
    return {
        "q_az_rms": parts["cs_ktc_uv"] * results["a"],
        "q_azo_rms": math.hypot(parts["frozen_preamp_uv"], parts["cst_ktc_uv"]) * gain,
        "n_k_rms": math.hypot(parts["preamp_uv"], parts["latch_uv"]) * gain,
    }


def write_params(path, params, corner):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ParamError(f"missing parameters: {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {corner}, from the block runs of model/params.py\n")
        for name in NAMES:
            handle.write(f"{name} {params[name]:.9g}\n")


def from_signoff(noise=True):
    """Run the block runs at signoff's corner; the path of the parameter file in $SIGNOFF_DIR and
    the parameters. noise=False skips the .noise runs and writes the noise terms as zero."""
    folder = os.environ["SIGNOFF_DIR"]
    params = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(),
                      float(os.environ["SIGNOFF_TEMP"]) + 273.15, noise_runs=noise)
    seed = os.environ.get("SIGNOFF_SEED", "1")
    params["seed"] = int(seed) if seed.isdigit() else 1
    path = os.path.join(folder, "model_params.txt")
    write_params(path, params, os.environ.get("SIGNOFF_CORNER", "?"))
    return path, params
