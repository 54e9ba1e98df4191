"""Decision delay, ramp disturbance, column power and supply-current variation of the decision deck.

The crossing times come from the deck ('crossing at=T end=T'): the moment when the straight line
through the ramp's steps meets the pixel level. The decision is the first rising clock edge at
which the latch output is high, the edge where the counter's flop takes it. For each window that
decided, dec_setup_ns is how long before that edge dec last crossed half of vddd; dec_moved_high
counts the clock-high phases from each crossing to one period after its decision in which dec
crossed it (measure/sampling.py). The large ramp step that opens each window is no conversion's and
is left out of that count.
"""
import os

import numpy as np

from measure.sampling import moves_while_high, rising_edges, setup_before
from measure.waves import MeasureError, read_records, read_wrdata, run_in_folder


def decision_delay(edges, time, dec, threshold, crossing, end):
    """Delay from a crossing to the first sampling edge that sees dec high.

    Negative when dec was already high at the last edge before the crossing (a stale or early
    decision); the window length when no edge in the window sees dec high.
    """
    sampled = np.interp(edges, time, dec) > threshold
    before = np.nonzero(edges < crossing)[0]
    inside = np.nonzero((edges >= crossing) & (edges <= end))[0]
    if len(inside) == 0:
        raise MeasureError(f"no clock edge between {crossing:g} and {end:g}")
    if len(before) and sampled[before[-1]]:
        first = before[-1]
        while first > 0 and sampled[first - 1]:
            first -= 1
        return edges[first] - crossing
    high = inside[sampled[inside]]
    if len(high) == 0:
        return end - crossing
    return edges[high[0]] - crossing


def moving_average(time, values, period, step):
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, values)
    taps = max(1, int(round(period / step)))
    kernel = np.ones(taps) / taps
    return grid[taps - 1:], np.convolve(uniform, kernel, mode="valid")


def supply_variation(time, current, period, centres):
    """Worst peak-to-peak of the clock-averaged supply current within 4 periods of each centre,
    over its mean, in percent."""
    grid, average = moving_average(time, current, period, period / 100)
    worst = 0.0
    for centre in centres:
        mask = (grid >= centre - 4 * period) & (grid <= centre + 4 * period)
        if not np.any(mask):
            raise MeasureError(f"no current samples around {centre:g}")
        part = average[mask]
        mean = np.mean(part)
        if mean <= 0:
            raise MeasureError("supply current is not positive")
        worst = max(worst, 100 * (np.max(part) - np.min(part)) / mean)
    return worst


def window_mean(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("the power window holds no samples")
    return np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def main(folder):
    waves = read_wrdata(os.path.join(folder, "decision.dat"))
    for name in ("time", "clk", "dec", "ramp", "rref", "i_vdd", "i_vddd"):
        if name not in waves:
            raise MeasureError(f"decision.dat lacks {name}")
    log = os.path.join(folder, "run.log")
    crossings = read_records(log, "crossing")
    window = read_records(log, "window")[0]
    levels = read_records(log, "levels")[0]
    time = waves["time"]
    threshold = levels["vddd"] / 2
    edges = rising_edges(time, waves["clk"], threshold)

    period = levels["period"]
    delays, decided, setups, moves = [], [], [], 0
    for crossing in crossings:
        delay = decision_delay(edges, time, waves["dec"], threshold, crossing["at"], crossing["end"])
        delays.append(delay)
        decided.append(crossing["at"] + delay)
        # a window that no edge decided prints the window's length as its delay, and no setup
        edge = crossing["at"] + delay
        on_edge = np.min(np.abs(edges - edge)) < 1e-12
        if on_edge and np.interp(edge, time, waves["dec"]) > threshold:
            setups.append(setup_before(edge, time, waves["dec"], threshold))
        moves += moves_while_high(time, waves["clk"], waves["dec"], threshold, crossing["at"],
                                  max(edge, crossing["at"]) + period)
    for delay in delays:
        print(f"delay_ns = {1e9 * delay:.2f}")
    print(f"delay_mean_ns = {1e9 * np.mean(delays):.2f}")
    for setup in setups:
        print(f"dec_setup_ns = {1e9 * setup:.2f}")

    print(f"dec_moved_high = {moves}")

    start, stop = window["start"], window["stop"]
    mask = (time >= start) & (time <= stop)
    kick = np.max(np.abs(waves["ramp"][mask] - waves["rref"][mask]))
    print(f"ramp_kick_uv = {1e6 * kick:.2f}")

    power = (levels["vdd"] * window_mean(time, waves["i_vdd"], start, stop)
             + levels["vddd"] * window_mean(time, waves["i_vddd"], start, stop))
    print(f"column_uw = {1e6 * power:.3f}")
    variation = supply_variation(time, waves["i_vdd"], period, decided)
    print(f"avdd_variation_pct = {variation:.2f}")


if __name__ == "__main__":
    run_in_folder(main)
