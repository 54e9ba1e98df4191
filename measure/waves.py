"""Reading ngspice wrdata files and run logs."""
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name (v(x) as x)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: header and data do not match")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data has non-finite values")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header]
    return dict(zip(names, rows.T))


def read_records(path, key):
    """Lines 'KEY name=value name=value ...' of a log, as dicts of floats."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    records = []
    for line in text.splitlines():
        if not line.startswith(key + " "):
            continue
        fields = {}
        for item in line[len(key) + 1:].split():
            match = re.fullmatch(r"([a-z_0-9]+)=(\S+)", item)
            if not match:
                raise MeasureError(f"{path}: cannot read '{item}' in '{line}'")
            try:
                fields[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{path}: '{item}' is not a number") from error
        records.append(fields)
    if not records:
        raise MeasureError(f"{path}: no '{key}' record")
    return records


def level_at(time, values, when, threshold):
    """Logic level of a sampled signal at a time (True above threshold)."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform")
    return bool(np.interp(when, time, values) > threshold)


def run_in_folder(main):
    """Run main on the run folder ($SIGNOFF_DIR, or the first argument); any MeasureError exits 1."""
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
