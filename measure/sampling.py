"""dec at the counter's sampling edges, from a line deck's waveforms (transfer deck).

The counter's input flop takes dec at each rising clock edge, where clk crosses half of vddd. In each
conversion the edge that takes the decision is the first one at which dec reads high after an edge
at which it read low (the counter arms on a low decision and stops on a high one). For each
conversion we print how long before that edge dec last crossed half of vddd (dec_setup_ns), and the
number of clock-high phases within the conversion in which dec crossed half of vddd
(dec_moved_high). The kit's Liberty gives the flop's D input (sg13g2_dfrbp_1) at most 0.84 ns of
setup: the largest entry of its table at the slow corner, 1.08 V and 125 C.

The deck's log names each conversion as 'conversion line=K signal=S start=T stop=T', the span in
which the counter samples dec (cal or conv high).
"""
import os

import numpy as np

from measure.waves import MeasureError, read_records, read_wrdata, run_in_folder


def crossing_times(time, values, threshold, rising=None):
    """Times at which values cross threshold, interpolated; rising=True or False for one direction."""
    above = values > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, clock, threshold):
    return crossing_times(time, clock, threshold, rising=True)


def setup_before(edge, time, dec, threshold):
    """Time from dec's last crossing of the threshold to a sampling edge at which it reads high."""
    if not np.interp(edge, time, dec) > threshold:
        raise MeasureError(f"dec is not high at the edge at {edge:g}")
    crossings = crossing_times(time, dec, threshold)
    crossings = crossings[crossings < edge]
    if len(crossings) == 0:
        raise MeasureError(f"dec never crossed before the edge at {edge:g}")
    return edge - crossings[-1]


def decision_edge(edges, time, dec, threshold, start, stop):
    """The first edge within (start, stop] at which dec reads high after an edge that read low."""
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two clock edges between {start:g} and {stop:g}")
    high = np.interp(inside, time, dec) > threshold
    for index in range(1, len(inside)):
        if high[index] and not high[index - 1]:
            return inside[index]
    raise MeasureError(f"no edge between {start:g} and {stop:g} took a decision")


def moves_while_high(time, clock, dec, threshold, start, stop):
    """Clock-high phases starting within [start, stop) in which dec crosses the threshold."""
    rises = crossing_times(time, clock, threshold, rising=True)
    falls = crossing_times(time, clock, threshold, rising=False)
    crossings = crossing_times(time, dec, threshold)
    moves = 0
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        if np.any((crossings > rise) & (crossings < end)):
            moves += 1
    return moves


def conversion_timing(waves, conversions, threshold):
    """(setup, moves) for each conversion record, in the records' order."""
    time = waves["time"]
    edges = rising_edges(time, waves["clk"], threshold)
    results = []
    for record in conversions:
        for key in ("start", "stop"):
            if key not in record:
                raise MeasureError(f"conversion record lacks {key}")
        edge = decision_edge(edges, time, waves["dec"], threshold, record["start"], record["stop"])
        setup = setup_before(edge, time, waves["dec"], threshold)
        moves = moves_while_high(time, waves["clk"], waves["dec"], threshold,
                                 record["start"], record["stop"])
        results.append((setup, moves))
    return results


def main(folder):
    waves = read_wrdata(os.path.join(folder, "column.dat"))
    for name in ("time", "clk", "dec"):
        if name not in waves:
            raise MeasureError(f"column.dat lacks {name}")
    log = os.path.join(folder, "run.log")
    levels = read_records(log, "levels")[0]
    if "vddd" not in levels:
        raise MeasureError("levels record lacks vddd")
    conversions = read_records(log, "conversion")
    for setup, moves in conversion_timing(waves, conversions, levels["vddd"] / 2):
        print(f"dec_setup_ns = {1e9 * setup:.2f}")
        print(f"dec_moved_high = {moves}")


if __name__ == "__main__":
    run_in_folder(main)
