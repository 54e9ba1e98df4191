"""Command of the bench 'model': the model's decision delay against the transistors'.

At signoff's corner: the model's parameters from the block runs (model.params), 8 crossings spread
over one clock period on the model (model/decision_tb.sv in Icarus), and the same 8 on the
transistors (bench/decision.sp with the netlist signoff gives, run here), both measured with
measure.decision's functions. Prints delay_misfit = |model - transistors| of the mean delay over
the larger of 15% of the transistors' mean and 50 ns, with both means and the 8 model delays.
Exits 1 if any simulation or measurement fails.
"""
import os
import re
import subprocess
import sys

import numpy as np

from measure.decision import decision_delay, rising_edges
from measure.waves import MeasureError, read_records, read_wrdata
from model import params as model_params

# the decision deck's timing, which model/decision_tb.sv repeats
DECK = "bench/decision.sp"
DECK_TIMING = ".param tclk=50n lsb=0.5m a=140 b='a+14' span=30"
DECK_LEVELS = ".param r0=0.6 p0=0.9"
DECK_PIXEL = ".param dp=0"


class RunError(Exception):
    pass


def misfit(model_mean, spice_mean):
    return abs(model_mean - spice_mean) / max(0.15 * abs(spice_mean), 50e-9)


def subckt_names(text):
    return {words[1].lower() for words in (line.split() for line in text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def expand(root, path, cells, depth=0):
    """Lines of a deck file with its includes inlined, except those of cells that the netlist
    defines (signoff drops a deck's own copies of its cells in the same way)."""
    if depth > 8:
        raise RunError(f"{path}: includes nest too deep")
    with open(path) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if not match:
            out.append(line)
            continue
        included = os.path.join(root, match.group(1))
        with open(included) as handle:
            defined = subckt_names(handle.read())
        if defined and defined <= cells:
            continue
        out += expand(root, included, cells, depth + 1)
    return out


def decision_deck(root, header, netlist):
    """bench/decision.sp on the given header and netlist, its includes inlined."""
    with open(netlist) as handle:
        cells = subckt_names(handle.read())
    lines = expand(root, os.path.join(root, DECK), cells)
    for needed in DECK_TIMING, DECK_LEVELS, DECK_PIXEL:
        if needed not in lines:
            raise RunError(f"{DECK} no longer holds '{needed}', which model/decision_tb.sv repeats")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def delays(log, waves):
    """The 8 decision delays of a run, from its 'crossing' records and its clk and dec waves."""
    crossings = read_records(log, "crossing")
    if len(crossings) != 8:
        raise MeasureError(f"{log}: {len(crossings)} crossings, not 8")
    time, threshold = waves["time"], waves["threshold"]
    edges = waves["edges"] if "edges" in waves else rising_edges(time, waves["clk"], threshold)
    return np.array([decision_delay(edges, time, waves["dec"], threshold, c["at"], c["end"])
                     for c in crossings])


def model_waves(log):
    """dec of the model's bench as a waveform (steps at its 'dec' records) and its clock edges."""
    clock = read_records(log, "clock")[0]
    changes = read_records(log, "dec")
    time, level = [0.0], [0.0]
    for change in changes:
        if change["level"] not in (0.0, 1.0):
            raise MeasureError(f"{log}: dec level {change['level']:g}")
        time += [change["at"], change["at"]]
        level += [level[-1], change["level"]]
    time.append(clock["stop"])
    level.append(level[-1])
    edges = clock["rise"] + clock["period"] * np.arange(int(clock["stop"] / clock["period"]) + 1)
    return {"time": np.array(time), "dec": np.array(level), "edges": edges, "threshold": 0.5}


def run_model(folder, root, params_path):
    vvp = os.path.join(folder, "decision_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp,
                            os.path.join(root, "model", "comparator.sv"),
                            os.path.join(root, "model", "decision_tb.sv")],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise RunError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", vvp, f"+params={params_path}"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    log = os.path.join(folder, "model.log")
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout or "FATAL" in done.stdout + done.stderr:
        raise RunError("the model's decision bench failed, see model.log")
    return delays(log, model_waves(log))


def start_spice(folder, root, header, netlist):
    path = os.path.join(folder, "decision.sp")
    with open(path, "w") as handle:
        handle.write(decision_deck(root, header, netlist))
    log = open(os.path.join(folder, "decision.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def spice_delays(folder, process, log_handle):
    try:
        code = process.wait(timeout=1800)
    except subprocess.TimeoutExpired as error:
        process.kill()
        raise RunError("the decision deck timed out") from error
    log_handle.close()
    log = os.path.join(folder, "decision.log")
    text = open(log).read()
    if code != 0 or re.search(r"^Error|fatal|doAnalyses|aborted", text, re.M):
        raise RunError("the decision deck failed, see decision.log")
    waves = read_wrdata(os.path.join(folder, "decision.dat"))
    levels = read_records(log, "levels")[0]
    waves["threshold"] = levels["vddd"] / 2
    return delays(log, waves)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    model_params.write_spiceinit(folder)
    spice, handle = start_spice(folder, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    try:
        path, values = model_params.from_signoff()
    except BaseException:
        spice.kill()
        raise
    model = run_model(folder, root, path)
    transistors = spice_delays(folder, spice, handle)
    for name in ("gain_top", "gain_bot", "k_st", "a_p", "a_n"):
        print(f"param_{name} = {values[name]:.5g}")
    for name in ("tau_top", "tau_bot", "t_l"):
        print(f"param_{name}_ns = {1e9 * values[name]:.2f}")
    for name in ("vos_top", "vos_bot", "vos_l"):
        print(f"param_{name}_mv = {1e3 * values[name]:.4f}")
    for delay in model:
        print(f"model_delay_ns = {1e9 * delay:.2f}")
    for delay in transistors:
        print(f"spice_delay_ns = {1e9 * delay:.2f}")
    print(f"model_delay_mean_ns = {1e9 * np.mean(model):.2f}")
    print(f"spice_delay_mean_ns = {1e9 * np.mean(transistors):.2f}")
    print(f"delay_misfit = {misfit(np.mean(model), np.mean(transistors)):.3f}")


def command(run, name):
    """A command bench's main: any failed simulation, measurement or parameter run exits 1 with its
    message (model, linearity and fpn)."""
    try:
        run()
    except (RunError, MeasureError, model_params.ParamError, KeyError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"{name} error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    command(main, "model")
