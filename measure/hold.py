"""Drift of the held nodes over a whole line, from the hold deck's waveforms.

Between the reference crossing and the signal crossing the gate nodes (inp, inn) and the storage
nodes (lp, ln) hold their charge while the inputs sit far from balance. Whatever leaks moves the
difference of a pair away from what coupling alone gives:

    gate drift    = change of (inp - inn) - a * (pix - ramp)
    storage drift = change of (lp - ln) - d * (outp - outn)

from the reference crossing to the signal crossing. The sampler's coupling a and the storage
divider d come from the pixel transfer, a large step that takes far less time than any leakage
needs; the preamp gain comes from the ramp's fall just before the signal crossing. Both drifts are
referred to the pixel, in uV and in LSB; a positive drift makes the crossing early and the code low.
"""
import os

import numpy as np

from measure.waves import MeasureError, read_records, read_wrdata, run_in_folder

NEEDED = ("time", "pix", "ramp", "inp", "inn", "lp", "ln", "outp", "outn", "dec_q")


def rising_times(time, values, threshold):
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index + 1]


def transfer_time(time, pix):
    """The pixel transfer: the steepest fall of the pixel level."""
    slope = np.diff(pix) / np.maximum(np.diff(time), 1e-15)
    return time[int(np.argmin(slope))]


def value_at(waves, name, when):
    time = waves["time"]
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform")
    return float(np.interp(when, time, waves[name]))


def difference(waves, first, second, when):
    return value_at(waves, first, when) - value_at(waves, second, when)


def ratio_across(waves, numerator, denominator, before, after):
    top = difference(waves, *numerator, after) - difference(waves, *numerator, before)
    bottom = difference(waves, *denominator, after) - difference(waves, *denominator, before)
    if abs(bottom) < 1e-3:
        raise MeasureError(f"{denominator} does not move across the transfer")
    return top / bottom


def fitted_gain(waves, start, stop):
    """Slope of (outp - outn) against (inp - inn) while the ramp falls."""
    time = waves["time"]
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise MeasureError("too few samples to fit the preamp gain")
    inputs = waves["inp"][mask] - waves["inn"][mask]
    outputs = waves["outp"][mask] - waves["outn"][mask]
    if np.ptp(inputs) < 1e-4:
        raise MeasureError("the inputs do not move before the signal crossing")
    return float(np.polyfit(inputs, outputs, 1)[0])


def drifts(waves, read, period, threshold, lsb):
    transfer = transfer_time(waves["time"], waves["pix"])
    edges = rising_times(waves["time"], waves["dec_q"], threshold)
    before = edges[edges < transfer]
    after = edges[(edges > transfer) & (edges < read)]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("no reference or no signal crossing in dec_q")
    reference, signal = before[-1], after[-1]

    step_from, step_to = transfer - 2 * period, transfer + 10 * period
    a = ratio_across(waves, ("inp", "inn"), ("pix", "ramp"), step_from, step_to)
    d = ratio_across(waves, ("lp", "ln"), ("outp", "outn"), step_from, step_to)
    gain = fitted_gain(waves, signal - 24 * period, signal - 4 * period)

    def gate(when):
        return difference(waves, "inp", "inn", when) - a * difference(waves, "pix", "ramp", when)

    def storage(when):
        return difference(waves, "lp", "ln", when) - d * difference(waves, "outp", "outn", when)

    gate_drift = (gate(signal) - gate(reference)) / a
    storage_drift = (storage(signal) - storage(reference)) / (d * gain * a)
    return {
        "coupling": a,
        "divider": d,
        "gain": gain,
        "held_us": 1e6 * (signal - reference),
        "gate_drift_uv": 1e6 * gate_drift,
        "storage_drift_uv": 1e6 * storage_drift,
        "drift_lsb": (gate_drift + storage_drift) / lsb,
    }


def main(folder):
    waves = read_wrdata(os.path.join(folder, "column.dat"))
    # hierarchical names (xcol.xcore.lp) by their last part
    for name in list(waves):
        short = name.split(".")[-1]
        if short != name and short not in waves:
            waves[short] = waves[name]
    for name in NEEDED:
        if name not in waves:
            raise MeasureError(f"column.dat lacks {name}")
    log = os.path.join(folder, "run.log")
    line = read_records(log, "line")[0]
    levels = read_records(log, "levels")[0]
    for key, record in (("read", line), ("lsb", line), ("vddd", levels), ("period", levels)):
        if key not in record:
            raise MeasureError(f"run.log lacks {key}")
    result = drifts(waves, line["read"], levels["period"], levels["vddd"] / 2, line["lsb"])
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run_in_folder(main)
