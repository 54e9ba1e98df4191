"""Shift of the crossing between the reference and the signal conversion, and the drift of the
held nodes over the line, from a line deck's waveforms (hold and transfer decks).

The crossing itself: at each clock the latch decides on z = lp - ln, sampled just before clk falls,
while the ramp stands at that clock's step. Interpolating z against the settled ramp between the
two clocks around each dec_q rise gives the ramp level r at which z passes zero, in the reference
and in the signal conversion. With the pixel moved by dpix between the two,

    shift = dpix - (r_ref - r_sig)

referred to the pixel: everything that moves the crossing between the conversions (the gate nodes'
couplings, leakage on the held nodes, the preamp's offset, gain and delay at the lower input level)
and not the quantization. A positive shift makes the signal crossing early and the code low.

Two parts of it are printed apart, from the held nodes. Whatever leaks moves a pair's difference
away from what coupling alone gives:

    gate drift    = change of (inp - inn) - a * (pix - ramp)
    storage drift = change of (lp - ln) - d * (outp - outn)

from the reference crossing to the signal crossing. a and d, and the preamp gain, are fitted while
the ramp falls just before the signal crossing, where the pixel stands still, so a is the ramp
side's coupling and the gate term also holds the difference between the two sides' couplings times
the pixel's move. other_shift_uv is what the crossing shows beyond the two.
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


def crossings(waves, read, threshold):
    """The last dec_q rise before the pixel transfer and the last before the read."""
    transfer = transfer_time(waves["time"], waves["pix"])
    edges = rising_times(waves["time"], waves["dec_q"], threshold)
    before = edges[edges < transfer]
    after = edges[(edges > transfer) & (edges < read)]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError("no reference or no signal crossing in dec_q")
    return before[-1], after[-1]


def crossing_level(waves, edge, period):
    """Ramp level at which lp - ln passes zero, from the clocks before the dec_q rise at edge.

    The counter samples dec at the rising clock edges, so the decision that dec_q shows at edge
    was taken at the falling clock edge half a period before, on the step that the ramp took at
    the rising edge before that. z is read 1 ns before each falling edge and the ramp 1 ns before
    the next step; the crossing is the last zero of z from 8 clocks before that decision to 4 after."""
    first = round(edge / period) - 1
    clocks = np.arange(first - 8, first + 5)
    z = np.array([difference(waves, "lp", "ln", (k + 0.5) * period - 1e-9) for k in clocks])
    ramp = np.array([value_at(waves, "ramp", (k + 1) * period - 1e-9) for k in clocks])
    rising = np.nonzero((z[:-1] <= 0) & (z[1:] > 0))[0]
    if len(rising) == 0:
        raise MeasureError(f"lp - ln does not pass zero in the clocks before {edge:g} s")
    j = rising[-1]
    level = ramp[j] + (ramp[j + 1] - ramp[j]) * (-z[j]) / (z[j + 1] - z[j])
    return float(level), float((clocks[j] + 0.5) * period)


def drifts(waves, read, period, threshold, lsb):
    reference, signal = crossings(waves, read, threshold)
    ramp_ref, when_ref = crossing_level(waves, reference, period)
    ramp_sig, when_sig = crossing_level(waves, signal, period)
    pixel_move = value_at(waves, "pix", when_ref) - value_at(waves, "pix", when_sig)
    shift = pixel_move - (ramp_ref - ramp_sig)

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
        "pixel_move_mv": 1e3 * pixel_move,
        "gate_shift_uv": 1e6 * gate_shift,
        "storage_shift_uv": 1e6 * storage_shift,
        "other_shift_uv": 1e6 * (shift - gate_shift - storage_shift),
        "shift_uv": 1e6 * shift,
        "shift_lsb": shift / lsb,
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
