"""Corrected code error of windowed lines, from the counter outputs of a column or transfer deck.

Each line of the deck's log 'line vin=V skipped=N read=T lsb=L expect_valid=E' names a line;
column.dat holds the counter outputs (valid, range_err, code bits c9..c0) as voltages. The counter
counts only the steps of the window, so the full-ramp code is the counter's raw code plus the
skipped steps. A line the deck expects valid (E=1, or E absent) prints code_error_lsb, 1024 when it
reads not valid or out of range; a line the deck expects not valid (E=0, en dropped within it)
prints dropped_line_valid, its valid flag, which must be 0.
Each line's 'settle line=K vaz_mv=.. vrl_mv=.. ramp_mv=..' record gives the bias lines' errors at
its storage releases: bias_settle_mv is the worst absolute vaz_mv or vrl_mv, array_ramp_settle_mv
the worst absolute ramp_mv (the array's ramp line when az falls).
"""
import os

from measure.waves import MeasureError, level_at, read_records, read_wrdata, run_in_folder

BITS = 10


def raw_code(waves, when, threshold):
    code = 0
    for bit in range(BITS):
        if level_at(waves["time"], waves[f"c{bit}"], when, threshold):
            code |= 1 << bit
    return code


def line_results(waves, lines, threshold):
    results = []
    for line in lines:
        for key in ("vin", "skipped", "read", "lsb"):
            if key not in line:
                raise MeasureError(f"line record lacks {key}")
        expect_valid = line.get("expect_valid", 1.0)
        if expect_valid not in (0.0, 1.0):
            raise MeasureError(f"line record has expect_valid={expect_valid:g}, not 0 or 1")
        when = line["read"]
        raw = raw_code(waves, when, threshold)
        valid = level_at(waves["time"], waves["valid"], when, threshold)
        range_err = level_at(waves["time"], waves["range_err"], when, threshold)
        code = raw + int(round(line["skipped"]))
        expected = line["vin"] / line["lsb"]
        error = code - expected if valid and not range_err else float(2 ** BITS)
        results.append({"vin": line["vin"], "raw": raw, "code": code, "valid": valid,
                        "range_err": range_err, "error": error,
                        "expect_valid": bool(expect_valid)})
    return results


def settle_worst(records):
    """Worst absolute bias error at the storage releases, in mV, from 'settle' records
    (vaz_mv when az falls, vrl_mv when azo falls, one record a line), and the worst ramp_mv."""
    worst = 0.0
    ramp = 0.0
    for record in records:
        for key in ("line", "vaz_mv", "vrl_mv", "ramp_mv"):
            if key not in record:
                raise MeasureError(f"settle record lacks {key}")
        worst = max(worst, abs(record["vaz_mv"]), abs(record["vrl_mv"]))
        ramp = max(ramp, abs(record["ramp_mv"]))
    return worst, ramp


def main(folder):
    waves = read_wrdata(os.path.join(folder, "column.dat"))
    for name in ["time", "valid", "range_err"] + [f"c{bit}" for bit in range(BITS)]:
        if name not in waves:
            raise MeasureError(f"column.dat lacks {name}")
    lines = read_records(os.path.join(folder, "run.log"), "line")
    # a deck without settle records prints no bias_settle_mv, and a row on it finds no value
    with open(os.path.join(folder, "run.log")) as handle:
        has_settle = any(line.startswith("settle ") for line in handle)
    settle = read_records(os.path.join(folder, "run.log"), "settle") if has_settle else []
    if has_settle and len(settle) != len(lines):
        raise MeasureError(f"{len(settle)} settle records for {len(lines)} lines")
    supply = read_records(os.path.join(folder, "run.log"), "levels")[0]
    if "vddd" not in supply:
        raise MeasureError("levels record lacks vddd")
    for result in line_results(waves, lines, supply["vddd"] / 2):
        print(f"vin_mv = {1000 * result['vin']:g}")
        print(f"raw_code = {result['raw']}")
        print(f"valid = {int(result['valid'])}")
        print(f"range_err = {int(result['range_err'])}")
        if result["expect_valid"]:
            print(f"code_error_lsb = {result['error']:g}")
        else:
            print(f"dropped_line_valid = {int(result['valid'])}")
    if settle:
        worst, ramp = settle_worst(settle)
        print(f"bias_settle_mv = {worst:g}")
        print(f"array_ramp_settle_mv = {ramp:g}")


if __name__ == "__main__":
    run_in_folder(main)
