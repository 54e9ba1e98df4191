"""Datasheet plots from the runs at tt of the last `signoff run` (make plots).

Reads the column, decision and linearity runs under build/signoff/groundquiet/spec and writes
doc/column_line.png, doc/decision_delay.png and doc/linearity.png. Generated files: rerun after a
design change.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import decision  # noqa: E402
from measure.waves import read_records, read_wrdata  # noqa: E402

RUNS = "build/signoff/groundquiet/spec/{bench}/tt"


def column_line(out):
    folder = RUNS.format(bench="column")
    waves = read_wrdata(os.path.join(folder, "column.dat"))
    lines = read_records(os.path.join(folder, "run.log"), "line")
    time = waves["time"] * 1e6
    end = lines[0]["read"] * 1e6
    high = waves["azo"] > waves["azo"].max() / 2
    release = time[np.nonzero(high[:-1] & ~high[1:])[0][0]]
    start = release - 0.5
    mask = (time > start) & (time < end)
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ramp = waves["ramp"] - np.interp(start, time, waves["ramp"])
    pix = waves["pix"] - np.interp(start, time, waves["pix"])
    axes[0].plot(time[mask], 1e3 * ramp[mask], label="ramp line")
    axes[0].plot(time[mask], 1e3 * pix[mask], label="pixel")
    axes[0].set_ylabel("since auto-zero (mV)")
    axes[0].legend(loc="lower left")
    diff = waves["xcol.xcore.outp"] - waves["xcol.xcore.outn"]
    axes[1].plot(time[mask], 1e3 * diff[mask])
    axes[1].set_ylabel("outp - outn (mV)")
    axes[1].set_ylim(-150, 150)
    axes[2].plot(time[mask], waves["azo"][mask], label="azo")
    axes[2].plot(time[mask], waves["dec_q"][mask] + 0.02, label="dec_q")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="center left")
    figure.suptitle("Column at tt, 450 mV line: reference then windowed signal conversion (extracted core)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def decision_delays(out):
    folder = RUNS.format(bench="decision")
    waves = read_wrdata(os.path.join(folder, "decision.dat"))
    crossings = read_records(os.path.join(folder, "run.log"), "crossing")
    levels = read_records(os.path.join(folder, "run.log"), "levels")[0]
    edges = decision.rising_edges(waves["time"], waves["clk"], levels["vddd"] / 2)
    phases, delays = [], []
    for number, crossing in enumerate(crossings):
        delay = decision.decision_delay(edges, waves["time"], waves["dec"], levels["vddd"] / 2,
                                        crossing["at"], crossing["end"])
        phases.append(number / len(crossings))
        delays.append(1e9 * delay)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(phases, delays, "o-")
    axis.set_xlabel("crossing phase within the clock period")
    axis.set_ylabel("delay to dec_q (ns)")
    axis.set_ylim(0, 520)
    axis.axhline(500, color="red", linestyle="--", label="limit")
    axis.legend()
    axis.set_title("Decision delay at tt, 8 crossings (extracted core)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def linearity(out):
    """Corrected code error over the quarter-LSB sweep, and INL and DNL per code (model at tt)."""
    folder = RUNS.format(bench="linearity")
    codes = np.loadtxt(os.path.join(folder, "linearity_codes.txt"), comments="#", ndmin=2)
    per_code = np.loadtxt(os.path.join(folder, "linearity.txt"), comments="#", ndmin=2)
    if codes.shape[1] != 3 or per_code.shape[1] != 4:
        raise SystemExit(f"{folder}: unexpected columns in the linearity files")
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
    axes[0].plot(codes[:, 0], codes[:, 2], ".", markersize=1)
    for limit in (-1.5, 1.5):
        axes[0].axhline(limit, color="red", linestyle="--")
    axes[0].set_xlabel("input (mV)")
    axes[0].set_ylabel("code - vin/LSB (LSB)")
    axes[0].set_ylim(-2, 2)
    axes[0].set_title("Model at tt: corrected code error, 4095 inputs in quarter-LSB steps")
    axes[1].plot(per_code[:, 0], per_code[:, 2], label="INL")
    axes[1].plot(per_code[:, 0], per_code[:, 3], label="DNL")
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("LSB (endpoint fit)")
    axes[1].set_ylim(-1, 1)
    axes[1].legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    column_line("doc/column_line.png")
    decision_delays("doc/decision_delay.png")
    linearity("doc/linearity.png")
