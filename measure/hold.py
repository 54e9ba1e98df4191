"""Drift of the held nodes over a whole line, from the hold deck's waveforms.

Between the reference crossing and the signal crossing the gate nodes (inp, inn) and the storage
nodes (lp, ln) hold their charge while the inputs sit far from balance. Whatever leaks moves the
difference of a pair away from what coupling alone gives:

    gate drift    = change of (inp - inn) - a * (pix - ramp)
    storage drift = change of (lp - ln) - d * (outp - outn)

from the reference crossing to the signal crossing. At the two crossings the nodes sit at nearly
the same levels, so the small-signal coupling a and storage divider d apply; both, and the preamp
gain, are fitted while the ramp falls just before the signal crossing.
Both are referred to the pixel, in uV and in LSB; a positive shift makes the crossing early and the
code low. The gate-node figure also holds any difference between the two sides' coupling, since the
pixel and the ramp each move 0.45 V between the crossings: at tt, where nothing leaks, it read 194 uV
on the extracted core (make crossings), a cause not traced yet.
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


def fitted_slope(waves, numerator, denominator, start, stop):
    """Slope of one difference against another over a window."""
    time = waves["time"]
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise MeasureError("too few samples to fit a slope")
    across = waves[denominator[0]][mask] - waves[denominator[1]][mask]
    along = waves[numerator[0]][mask] - waves[numerator[1]][mask]
    if np.ptp(across) < 1e-4:
        raise MeasureError(f"{denominator} does not move before the signal crossing")
    return float(np.polyfit(across, along, 1)[0])


def drifts(waves, read, period, threshold, lsb):
    transfer = transfer_time(waves["time"], waves["pix"])
    edges = rising_times(waves["time"], waves["dec_q"], threshold)
    before = edges[edges < transfer]
    after = edges[(edges > transfer) & (edges < read)]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("no reference or no signal crossing in dec_q")
    reference, signal = before[-1], after[-1]

    start, stop = signal - 24 * period, signal - 4 * period
    a = fitted_slope(waves, ("inp", "inn"), ("pix", "ramp"), start, stop)
    d = fitted_slope(waves, ("lp", "ln"), ("outp", "outn"), start, stop)
    gain = fitted_slope(waves, ("outp", "outn"), ("inp", "inn"), start, stop)

    def gate(when):
        return difference(waves, "inp", "inn", when) - a * difference(waves, "pix", "ramp", when)

    def storage(when):
        return difference(waves, "lp", "ln", when) - d * difference(waves, "outp", "outn", when)

    gate_shift = (gate(signal) - gate(reference)) / a
    storage_shift = (storage(signal) - storage(reference)) / (d * gain * a)
    return {
        "coupling": a,
        "divider": d,
        "gain": gain,
        "held_us": 1e6 * (signal - reference),
        "gate_shift_uv": 1e6 * gate_shift,
        "storage_shift_uv": 1e6 * storage_shift,
        "shift_lsb": (gate_shift + storage_shift) / lsb,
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
