"""Command of the bench 'fpn': one mismatch sample's whole-length 450 mV line on the model.

For the sample that signoff gives ($SIGNOFF_SEED): the model's parameters from the block runs on
that sample's netlist (model.params, noise runs left out), and the sample's own reference-crossing
phase, drawn uniform in [0, 1) LSB from the sample's seed (numpy default_rng(seed)). With one
nominal phase every seed would round alike (design review R38); in the array each column's phase
is spread by its residual offset, whose sigma of about 1.4 LSB makes the phase uniform. Then one
450 mV line on the model driving the counter (model/line_tb.sv), its signal ramp running its whole
1088 steps, noise off.

Prints code_error_lsb (code - vin / LSB), shift_lsb (the crossing's shift between the
conversions, as measure.linearity takes it) and phase_lsb, with the code. Exits 1 if any
simulation or measurement fails, if the line is invalid or flags range_err, or if signoff gives
no sample seed.
"""
import os

import numpy as np

from measure import linearity
from model import params as model_params
from model.run_linearity import RAMP_STEPS, RunError, build, check_setup, run_lines
from model.run_model import command

LSB = 0.5e-3
VIN = 0.45


def sample_phase(seed):
    """The sample's reference-crossing phase, in LSB, uniform in [0, 1)."""
    if not seed.isdigit() or int(seed) < 1:
        raise RunError(f"fpn runs one mismatch sample at a time: seed '{seed}' is no sample's seed")
    return float(np.random.default_rng(int(seed)).uniform(0.0, 1.0))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    phase = sample_phase(os.environ.get("SIGNOFF_SEED", ""))
    vvp = build(folder, root)
    path, _ = model_params.from_signoff(noise=False)
    log = run_lines(folder, vvp, path, [f"+vin_start={VIN!r}", "+lines=1", f"+phase={phase!r}",
                                        f"+ramp_steps={RAMP_STEPS}"], "line", 600)
    run = linearity.read_run(log)
    check_setup(run, 1, phase, RAMP_STEPS)
    linearity.check_lines(run)
    line = run["lines"][0]
    print(f"code = {line['code']:.0f}")
    print(f"code_error_lsb = {linearity.fixed(linearity.code_errors([line['vin']], [line['code']], LSB)[0])}")
    print(f"shift_lsb = {linearity.fixed(linearity.line_shift(run, 0, LSB))}")
    print(f"phase_lsb = {linearity.fixed(phase)}")


if __name__ == "__main__":
    command(main, "fpn")
