"""Ramp-line disturbance that follows the decisions, and its array estimate (design review R28).

Reads two runs of the decision deck's waves at one corner: decision (each window crosses) and
decision_still (the pixel 20 mV up after auto-zero, so no window crosses). In each, the disturbance
is ramp - rref, the column's line against an unloaded copy. Its linear part, the column's loading
of each ramp step, is the same in both runs; their difference is the part that follows the
decisions. It is taken from 5 clocks before to 10 clocks after each crossing, where the ramp steps
one LSB a clock as in a conversion: the deck's 12 mV jumps between its windows, which no conversion
has, load the line differently with the preamp on either side of its balance. In the array up to every column crosses within one clock of the reference conversion,
so that part adds up over the columns on the array's line:

    array_kick = columns * decision_kick * c_bench / c_array

c_bench is the bench's line (its 5 pF and the column's ramp-side Cs in series with its gate node),
c_array the array's line with az open (each column's Cs in series with its gate node, and the
line's wiring). This is an estimate: it takes the kick as a charge shared at once, which the
line's 2 kOhm source then drains.

Usage: python3 -m measure.kick_pair CROSSING_RUN STILL_RUN [columns c_bench_f c_array_f]
"""
import os
import sys

import numpy as np

from measure.waves import MeasureError, read_records, read_wrdata


def disturbance(folder):
    """Time and ramp - rref of one run, within the deck's disturbance window."""
    waves = read_wrdata(os.path.join(folder, "decision.dat"))
    for name in ("time", "ramp", "rref"):
        if name not in waves:
            raise MeasureError(f"{folder}: decision.dat lacks {name}")
    window = read_records(os.path.join(folder, "run.log"), "window")[0]
    for name in ("start", "stop"):
        if name not in window:
            raise MeasureError(f"{folder}: the window record lacks {name}")
    mask = (waves["time"] >= window["start"]) & (waves["time"] <= window["stop"])
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"{folder}: the window holds no samples")
    return waves["time"][mask], (waves["ramp"] - waves["rref"])[mask]


def decision_kick(crossing, still, spans=None):
    """Peak of the difference between two disturbances (time, values), on the crossing run's grid
    where both runs have samples, within the spans (start, stop) if given."""
    t1, d1 = crossing
    t2, d2 = still
    inside = (t1 >= t2[0]) & (t1 <= t2[-1])
    if spans is not None:
        near = np.zeros_like(inside)
        for start, stop in spans:
            near |= (t1 >= start) & (t1 <= stop)
        inside &= near
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the two runs share no part of their windows")
    difference = d1[inside] - np.interp(t1[inside], t2, d2)
    return float(np.max(np.abs(difference)))


def array_estimate(kick, columns, c_bench, c_array):
    if columns < 1 or c_bench <= 0 or c_array <= 0:
        raise MeasureError("columns and capacitances must be positive")
    return kick * columns * c_bench / c_array


def main(argv):
    if len(argv) not in (2, 5):
        raise MeasureError("usage: CROSSING_RUN STILL_RUN [columns c_bench_f c_array_f]")
    crossing, still = disturbance(argv[0]), disturbance(argv[1])
    log = os.path.join(argv[0], "run.log")
    period = read_records(log, "levels")[0].get("period")
    if period is None:
        raise MeasureError(f"{log}: the levels record lacks period")
    spans = [(c["at"] - 5 * period, c["at"] + 10 * period) for c in read_records(log, "crossing")]
    kick = decision_kick(crossing, still, spans)
    print(f"window_difference_uv = {1e6 * decision_kick(crossing, still):.4f}")
    print(f"bench_kick_uv = {1e6 * float(np.max(np.abs(crossing[1]))):.3f}")
    print(f"still_kick_uv = {1e6 * float(np.max(np.abs(still[1]))):.3f}")
    print(f"decision_kick_uv = {1e6 * kick:.4f}")
    if len(argv) == 5:
        try:
            columns, c_bench, c_array = int(argv[2]), float(argv[3]), float(argv[4])
        except ValueError as error:
            raise MeasureError(f"cannot read the array's figures: {error}") from error
        print(f"array_kick_uv = {1e6 * array_estimate(kick, columns, c_bench, c_array):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
