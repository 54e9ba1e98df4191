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
  first high decision, t_l from that edge to dec.
- noise: the noise command's own .noise decks (measure.noise), on the netlist without its core, since
  those decks include the schematic core with its estimated wire loads (the noise row is judged on
  the schematic): q_az = the sampling capacitors' kT/C at the gate nodes; q_azo = the noise frozen
  on the storage capacitors and their kT/C, at the latch input; n_k = the preamp's and the latch's
  per-decision noise, at the latch input (each term referred to the pixel times its gain there).
The droop rates are written as zero: their short hold runs are not part of this module yet. The
model's bench for the delay agreement runs noiseless (noise_on 0), as the transistors' transient.
"""
import math
import os
import re
import subprocess

import numpy as np
from scipy.optimize import curve_fit

from measure import noise
from measure.waves import MeasureError, read_wrdata

# input range of a conversion: the gate nodes' common mode from vaz down to vaz - 0.53 V
CM_DROP_BOT = 0.53
STEP = 1e-3          # ramp step of the tau run, V
LATCH_STEP = 40e-6   # ramp step a clock of the latch run, V
LATCH_STEPS = 40
LATCH_START = 20     # steps above balance where the latch run starts
TCLK = 50e-9

NAMES = ("a_p", "a_n", "cm_drop_bot", "gain_top", "gain_bot", "tau_top", "tau_bot", "vos_top",
         "vos_bot", "k_st", "vos_l", "t_l", "droop_g", "droop_s", "q_az_rms", "q_azo_rms",
         "n_k_rms", "noise_on", "seed")


class ParamError(Exception):
    pass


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

STEPRUN = COMMON + """* gate nodes held at vaz - dcm by 100 Mohm; storage switches released at 100 ns; ramp generator
* steps down by {step} V at 400 ns (x rises by a_n times the step)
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
tran 0.5n 2400n 0 0.5n
let y = v(xcol.xcore.outp)-v(xcol.xcore.outn)
let z = v(xcol.xcore.lp)-v(xcol.xcore.ln)
wrdata step_top.dat y z
alterparam dcm={drop}
reset
tran 0.5n 2400n 0 0.5n
let y = v(xcol.xcore.outp)-v(xcol.xcore.outn)
let z = v(xcol.xcore.lp)-v(xcol.xcore.ln)
wrdata step_bot.dat y z
echo "result done=1"
.endc
.end
"""

LATCH = COMMON + """* as the step run at the top of the range, with the clock running (the decision deck's 50 ns
* clock through 1 kOhm): the ramp generator rises {start} steps at 200 ns, falls one step a clock from
* 1250 ns, just before each rising edge, returns, and then jumps down (model/params.py, ramp_pwl)
Rhp xcol.inp vaz 100meg
Rhn xcol.inn vaz 100meg
Vpix pix 0 0.9
Vramp ramp 0 pwl({ramp})
Vaz az 0 0
Vazo azo 0 pwl(0 {{vddd}} 100n {{vddd}} 101n 0)
Vclk clks 0 pulse(0 {{vddd}} 0 1n 1n 24n 50n)
Rclk clks clk 1k
Xcol pix ramp clk az azo dec vaz vbp vcm vrl vbl vdd vddd 0 column
Cdec dec 0 10f
.control
tran 1n {stop} 0 1n
let z = v(xcol.xcore.lp)-v(xcol.xcore.ln)
set wr_singlescale
set wr_vecnames
wrdata latch.dat v(clk) v(dec) z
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
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ParamError(f"{name}: ngspice timed out") from error
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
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
    ramp = edges[(edges > start) & (edges + 24e-9 < stop)]
    if len(ramp) < 3:
        raise ParamError("the latch run holds too few decisions")
    high = np.interp(ramp + 24e-9, time, dec) > threshold
    level = np.interp(ramp - 0.3e-9, time, z)
    flips = np.nonzero(high[1:] != high[:-1])[0]
    if len(flips) != 1 or high[0] or not high[-1]:
        raise ParamError(f"the latch decisions do not rise once: {''.join('1' if h else '0' for h in high)}")
    k = flips[0]
    vos_l = -(level[k] + level[k + 1]) / 2
    after = edges[edges > jump]
    if len(after) == 0:
        raise ParamError("no falling edge after the latch run's jump")
    edge = after[0]
    if np.interp(edge, time, dec) > threshold:
        raise ParamError("dec is high before the latch run's jump decision")
    rising = np.nonzero((time > edge) & (time < edge + TCLK) & (dec > threshold))[0]
    if len(rising) == 0:
        raise ParamError("dec does not rise within a clock of the latch run's jump decision")
    i = rising[0]
    t_cross = time[i - 1] + (threshold - dec[i - 1]) / (dec[i] - dec[i - 1]) * (time[i] - time[i - 1])
    return vos_l, t_cross - edge


# latch run: the staircase from 1250 ns, then back below the threshold at STAIR_END and a jump
# well above it at JUMP, just before a rising edge
STAIR_START = 1250e-9
STAIR_END = STAIR_START + LATCH_STEPS * TCLK + 50e-9
JUMP = STAIR_END + 800e-9
JUMP_STEP = 24e-3


def ramp_pwl():
    """The latch run's ramp generator: up LATCH_START steps at 200 ns, down one a clock from
    STAIR_START for LATCH_STEPS clocks, back up at STAIR_END, then down JUMP_STEP at JUMP."""
    high = 0.6 + LATCH_START * LATCH_STEP
    points = [(0, 0.6), (200e-9, 0.6), (201e-9, high)]
    level = high
    for n in range(LATCH_STEPS):
        t = STAIR_START + n * TCLK
        points.append((t, level))
        level -= LATCH_STEP
        points.append((t + 1e-9, level))
    points += [(STAIR_END, level), (STAIR_END + 1e-9, high), (JUMP, high), (JUMP + 1e-9, high - JUMP_STEP)]
    stop = JUMP + 150e-9
    text = " ".join(f"{t:.12g} {v:.12g}" for t, v in points)
    return text, stop


def simulate(folder, header, netlist, root, kelvin):
    """Every parameter at the corner of the header, from the block runs; a dict by NAMES."""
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
    tau_top, k_st = step_figures(os.path.join(folder, "step_top.dat"), 400.5e-9)
    tau_bot, _ = step_figures(os.path.join(folder, "step_bot.dat"), 400.5e-9)
    pwl, stop = ramp_pwl()
    latch = run_deck(folder, "param_latch", LATCH.format(title="model parameters: latch", ramp=pwl,
                                                         stop=f"{stop:.6g}", start=LATCH_START, **common))[0]
    waves = read_columns(os.path.join(folder, "latch.dat"))
    for name in ("time", "clk", "dec", "z"):
        if name not in waves:
            raise ParamError(f"latch.dat lacks {name}")
    vos_l, t_l = latch_figures(waves["time"], waves["clk"], waves["dec"], waves["z"],
                               latch["vddd"] / 2, STAIR_START, STAIR_END, JUMP)
    return {
        "a_p": coupling["a_p"], "a_n": coupling["a_n"], "cm_drop_bot": CM_DROP_BOT,
        "gain_top": top["gain"], "gain_bot": bot["gain"], "tau_top": tau_top, "tau_bot": tau_bot,
        "vos_top": top["vos"], "vos_bot": bot["vos"], "k_st": k_st, "vos_l": vos_l, "t_l": t_l,
        "droop_g": 0.0, "droop_s": 0.0, "noise_on": 0, "seed": 1,
        **noise_terms(folder, header, netlist, root, kelvin),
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


def from_signoff():
    """Run the block runs at signoff's corner; the path of the parameter file in $SIGNOFF_DIR."""
    folder = os.environ["SIGNOFF_DIR"]
    params = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(),
                      float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    seed = os.environ.get("SIGNOFF_SEED", "1")
    params["seed"] = int(seed) if seed.isdigit() else 1
    path = os.path.join(folder, "model_params.txt")
    write_params(path, params, os.environ.get("SIGNOFF_CORNER", "?"))
    return path, params
