"""Command of the bench 'linearity': whole conversions on the model, the linearity of the transfer.

At signoff's corner: the model's parameters from the block runs (model.params, noise runs left
out), then full conversions on the model driving the counter (model/line_tb.sv in Icarus), each
line with its own auto-zero, its own 64-step reference conversion and a signal ramp of its whole
1088 steps, from 0 to 511.75 mV in quarter-LSB steps (0.125 mV, 4095 lines), noise off, at the
nominal reference phase: no phase added, so the reference crossing falls where the model's own
offset and delay put it. The sweep is split over two Icarus processes run side by side, each line
with its own auto-zero, so the halves are alike to one long run; one process for the whole
sweep would take about 3 minutes. measure.linearity takes the transition levels, INL and DNL (endpoint fit), the
corrected code error and the crossing shift of the 450 mV line.

Prints inl_lsb, dnl_lsb (worst absolute values), shift_lsb (the 450 mV line), code_error_lsb (the
worst, its sign kept), with missing_codes and fit_lsb_mv; writes linearity.txt (per code:
transition level, INL, DNL) and linearity_codes.txt (per input: code and error) into the run
folder for the datasheet's plots. Exits 1 if any simulation or measurement fails, if any line is
invalid or flags range_err, or if the model runs with its noise on.
"""
import os
import subprocess

from measure import linearity
from model import params as model_params
from model.run_model import RunError, command

LSB = 0.5e-3
LINES = 4095
STEP = LSB / 4
SPLIT = 2048     # lines of the first process
RAMP_STEPS = 1088
SOURCES = ("model/comparator.sv", "rtl/counter.sv", "model/line_tb.sv")


def build(folder, root):
    """model/line_tb.sv with the model and the counter, compiled into the run folder."""
    vvp = os.path.join(folder, "line_tb.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "line_tb", "-o", vvp,
                           *(os.path.join(root, source) for source in SOURCES)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RunError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def start_lines(folder, vvp, params_path, arguments, name):
    """Lines on the model, started; finish_lines waits for them."""
    out = open(os.path.join(folder, name + ".log"), "w")
    process = subprocess.Popen(["vvp", "-n", vvp, f"+params={params_path}", *arguments], cwd=folder,
                               stdout=out, stderr=subprocess.STDOUT, text=True)
    return process, out, name


def finish_lines(folder, started, timeout):
    """The log's path, once the run has ended by itself and cleanly; timeout guards against a
    hang only."""
    process, out, name = started
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        process.kill()
        process.wait()
        raise RunError(f"the model's lines ({name}) hung") from error
    finally:
        out.close()
    log = os.path.join(folder, name + ".log")
    with open(log) as handle:
        text = handle.read()
    if code != 0 or "$finish called" not in text or "FATAL" in text or "ERROR" in text:
        raise RunError(f"the model's lines failed, see {name}.log")
    return log


def run_lines(folder, vvp, params_path, arguments, name, timeout):
    """Lines on the model in one process; the log's path."""
    return finish_lines(folder, start_lines(folder, vvp, params_path, arguments, name), timeout)


def sweep_arguments(first, count):
    return [f"+vin_start={first * STEP!r}", f"+vin_step={STEP!r}", f"+lines={count}", "+phase=0",
            f"+ramp_steps={RAMP_STEPS}"]


def joined(runs):
    """The runs of consecutive parts of a sweep as one, lines renumbered."""
    lines, crosses, offset = [], {}, 0
    for run in runs:
        for line in run["lines"]:
            lines.append(dict(line, n=line["n"] + offset))
        for (n, conv), cross in run["crosses"].items():
            crosses[(n + offset, conv)] = cross
        offset += len(run["lines"])
    return {"setup": runs[0]["setup"], "lines": lines, "crosses": crosses}


def check_setup(run, lines, phase, steps):
    setup = run["setup"]
    if setup.get("noise_on") != 0:
        raise RunError("the model ran with its noise on")
    if setup.get("lines") != lines or setup.get("ramp_steps") != steps or abs(setup.get("phase", -1) - phase) > 1e-6:
        raise RunError(f"the lines ran as {setup}, not as asked")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    vvp = build(folder, root)
    path, _ = model_params.from_signoff(noise=False)
    parts = [(0, SPLIT), (SPLIT, LINES - SPLIT)]
    started = []
    try:
        for index, (first, count) in enumerate(parts):
            started.append(start_lines(folder, vvp, path, sweep_arguments(first, count), f"lines{index + 1}"))
        logs = [finish_lines(folder, one, 3600) for one in started]
    finally:
        for process, _, _ in started:
            if process.poll() is None:
                process.kill()
    runs = [linearity.read_run(log) for log in logs]
    for run, (_, count) in zip(runs, parts):
        check_setup(run, count, 0.0, RAMP_STEPS)
    run = joined(runs)
    figures = linearity.sweep_figures(run, shift_at=0.45, lsb=LSB)
    linearity.write_tables(folder, figures)
    print(f"inl_lsb = {linearity.fixed(figures['inl_lsb'])}")
    print(f"dnl_lsb = {linearity.fixed(figures['dnl_lsb'])}")
    print(f"shift_lsb = {linearity.fixed(figures['shift_lsb'])}")
    print(f"code_error_lsb = {linearity.fixed(figures['code_error_lsb'])}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"fit_lsb_mv = {linearity.fixed(figures['fit_lsb_mv'], 6)}")


if __name__ == "__main__":
    command(main, "linearity")
