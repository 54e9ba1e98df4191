"""Linearity of whole conversions, and the shift of the crossing, from lines on the model
(model/line_tb.sv).

Code transition levels, from (vin, code) pairs of a uniform sweep finer than an LSB: the level at
which the code reaches k is taken where the sweep passes from below it, half a sweep step before
the first input whose code is not below k, counted as the inputs whose code is below k:

    T[k] = vin[0] - step / 2 + step * #(code < k)

so that a code that never appears gets no width. Endpoint fit: the straight line through the first
and the last transition level, whose slope is the fitted LSB W. For the codes between them

    INL[k] = (T[k] - line(k)) / W        DNL[k] = (T[k + 1] - T[k]) / W - 1

and a missing code has DNL = -1. The worst INL and DNL are their largest absolute values.

The corrected code error is code - vin / LSB at each input; the worst is the one of largest
absolute value, with its sign kept.

The shift of the crossing, as measure.hold defines it for the transistor benches: in each
conversion the ramp level at which the latch input z = lp - ln passes zero, interpolated between
the clocks around the trip (the last rise of z through zero from 8 clocks before the decision that
stopped the counter to 4 after it), and

    shift = pixel move - (r_ref - r_sig)

referred to the pixel. A positive shift makes the signal crossing early and the code low.
"""
import os

import numpy as np

from measure.waves import MeasureError, read_records

LSB = 0.5e-3
LINE_FIELDS = ("n", "vin", "code", "valid", "range_err", "pix_ref", "pix_sig")
WINDOW = 13   # clocks recorded around each trip: 8 before the decision, the decision, 4 after


def worst(values):
    """The value of largest absolute value, its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    return float(values[int(np.argmax(np.abs(values)))])


def code_errors(vin, code, lsb=LSB):
    """Corrected code error of each line, code - vin / LSB."""
    vin, code = np.asarray(vin, dtype=float), np.asarray(code, dtype=float)
    if vin.shape != code.shape or vin.size == 0:
        raise MeasureError("inputs and codes do not pair up")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(code))):
        raise MeasureError("an input or a code is not a number")
    return code - vin / lsb


def sweep_step(vin, lsb=LSB):
    """The step of a uniform, rising sweep finer than an LSB."""
    vin = np.asarray(vin, dtype=float)
    if vin.size < 3 or not np.all(np.isfinite(vin)):
        raise MeasureError("a sweep needs at least three finite inputs")
    steps = np.diff(vin)
    step = float(np.mean(steps))
    if not 0 < step < lsb or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasureError(f"the inputs are no uniform rising sweep finer than {lsb:g} V")
    return step


def transition_levels(vin, code, lsb=LSB):
    """Codes k and their transition levels T[k] (V), from the lowest code + 1 to the highest."""
    step = sweep_step(vin, lsb)
    code = np.asarray(code, dtype=float)
    if code.shape != np.shape(vin) or not np.all(np.isfinite(code)) or np.any(code != np.round(code)):
        raise MeasureError("the codes are not whole numbers, one per input")
    code = code.astype(int)
    if np.any(code < 0) or np.any(code > 1023):
        raise MeasureError("a code lies outside 0..1023")
    low, high = int(code.min()), int(code.max())
    if high - low < 3:
        raise MeasureError(f"the sweep reaches codes {low} to {high} only")
    codes = np.arange(low + 1, high + 1)
    below = np.searchsorted(np.sort(code), codes, side="left")
    return codes, float(vin[0]) - step / 2 + step * below


def inl_dnl(codes, levels):
    """Endpoint-fit INL at each code, DNL of each code but the last, and the fitted LSB (V)."""
    codes, levels = np.asarray(codes), np.asarray(levels, dtype=float)
    if codes.size < 3 or codes.shape != levels.shape or np.any(np.diff(codes) != 1):
        raise MeasureError("transition levels must be of consecutive codes, three at least")
    width = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    if not width > 0:
        raise MeasureError("the transition levels do not rise")
    inl = (levels - (levels[0] + (codes - codes[0]) * width)) / width
    dnl = np.diff(levels) / width - 1
    return inl, dnl, width


def crossing_level(ramp, z):
    """Ramp level at which z last rises through zero, interpolated between two clocks."""
    ramp, z = np.asarray(ramp, dtype=float), np.asarray(z, dtype=float)
    if ramp.size < 2 or ramp.shape != z.shape:
        raise MeasureError("ramp and z around a trip do not pair up")
    if not (np.all(np.isfinite(ramp)) and np.all(np.isfinite(z))):
        raise MeasureError("ramp or z around a trip is not a number")
    if np.any(np.diff(ramp) >= 0):
        raise MeasureError("the ramp does not fall around the trip")
    rising = np.nonzero((z[:-1] <= 0) & (z[1:] > 0))[0]
    if len(rising) == 0:
        raise MeasureError("z does not rise through zero around the trip")
    j = rising[-1]
    return float(ramp[j] + (ramp[j + 1] - ramp[j]) * (-z[j]) / (z[j + 1] - z[j]))


def shift_lsb(pixel_move, r_ref, r_sig, lsb=LSB):
    """Shift of the crossing between the conversions, referred to the pixel, in LSB."""
    return (pixel_move - (r_ref - r_sig)) / lsb


def read_run(path):
    """The records of a line_tb log: its setup, its lines by n and their crossings.

    Every line must carry its fields as finite numbers, the lines must run 0..N-1 as the setup and
    the end record say, and each line must have its reference and its signal crossing."""
    setup = read_records(path, "setup")
    end = read_records(path, "end")
    lines = read_records(path, "line")
    crosses = read_records(path, "cross")
    if len(setup) != 1 or len(end) != 1:
        raise MeasureError(f"{path}: expected one setup and one end record")
    setup = setup[0]
    for record in [setup, end[0]] + lines + crosses:
        if not all(np.isfinite(value) for value in record.values()):
            raise MeasureError(f"{path}: a record holds a value that is not a number")
    count = setup.get("lines")
    if count is None or end[0].get("lines") != count or len(lines) != count:
        raise MeasureError(f"{path}: {len(lines)} lines against {count} set up")
    for index, line in enumerate(lines):
        missing = [name for name in LINE_FIELDS if name not in line]
        if missing:
            raise MeasureError(f"{path}: line {index} lacks {', '.join(missing)}")
        if line["n"] != index:
            raise MeasureError(f"{path}: line {index} is numbered {line['n']:g}")
    found = {}
    for cross in crosses:
        key = (cross.get("n"), cross.get("conv"))
        if None in key or "clock" not in cross or key in found:
            raise MeasureError(f"{path}: a crossing record is incomplete or repeated")
        if cross["clock"] >= 0:
            names = [f"{kind}_{j}" for j in range(WINDOW) for kind in ("ramp", "z")]
            if any(name not in cross for name in names):
                raise MeasureError(f"{path}: crossing {key} lacks its window")
            cross["ramps"] = np.array([cross[f"ramp_{j}"] for j in range(WINDOW)])
            cross["zs"] = np.array([cross[f"z_{j}"] for j in range(WINDOW)])
        found[key] = cross
    for line in lines:
        for conv in (0, 1):
            if (line["n"], conv) not in found:
                raise MeasureError(f"{path}: line {line['n']:g} lacks crossing {conv}")
    return {"setup": setup, "lines": lines, "crosses": found}


def line_shift(run, n, lsb=LSB):
    """Shift (LSB) of line n; both its conversions must have tripped."""
    line = run["lines"][n]
    levels = []
    for conv in (0, 1):
        cross = run["crosses"][(n, conv)]
        if cross["clock"] < 0:
            raise MeasureError(f"line {n}: the {('reference', 'signal')[conv]} conversion never tripped")
        levels.append(crossing_level(cross["ramps"], cross["zs"]))
    return shift_lsb(line["pix_ref"] - line["pix_sig"], levels[0], levels[1], lsb)


def check_lines(run):
    """Every line valid and free of range_err; a MeasureError names the first that is not."""
    bad = [line for line in run["lines"] if line["valid"] != 1 or line["range_err"] != 0]
    if bad:
        first = bad[0]
        raise MeasureError(f"{len(bad)} lines invalid or out of range, first at vin = {first['vin']:g} V "
                           f"(valid {first['valid']:g}, range_err {first['range_err']:g})")


def line_at(run, vin, tolerance=1e-9):
    """Index of the line at an input."""
    found = [i for i, line in enumerate(run["lines"]) if abs(line["vin"] - vin) <= tolerance]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines at vin = {vin:g} V")
    return found[0]


def sweep_figures(run, shift_at=0.45, lsb=LSB):
    """Figures of a sweep: worst INL, DNL and code error, the shift at one input, per-code tables."""
    check_lines(run)
    vin = np.array([line["vin"] for line in run["lines"]])
    code = np.array([line["code"] for line in run["lines"]])
    codes, levels = transition_levels(vin, code, lsb)
    inl, dnl, width = inl_dnl(codes, levels)
    errors = code_errors(vin, code, lsb)
    return {
        "inl_lsb": abs(worst(inl)),
        "dnl_lsb": abs(worst(dnl)),
        "shift_lsb": line_shift(run, line_at(run, shift_at), lsb),
        "code_error_lsb": worst(errors),
        "missing_codes": int(np.count_nonzero(dnl <= -1 + 1e-9)),
        "fit_lsb_mv": 1e3 * width,
        "codes": codes, "levels": levels, "inl": inl, "dnl": dnl,
        "vin": vin, "code": code, "errors": errors,
    }


def fixed(value, places=4):
    """value in fixed point, without a sign on a zero"""
    return f"{round(float(value), places) + 0.0:.{places}f}"


def write_tables(folder, figures):
    """linearity.txt (per code: transition level, INL, DNL) and linearity_codes.txt (per input)."""
    with open(os.path.join(folder, "linearity.txt"), "w") as handle:
        handle.write("# per code, endpoint fit; DNL is the width of the code from its transition level\n")
        handle.write("# code level_mv inl_lsb dnl_lsb\n")
        for k, level, inl, dnl in zip(figures["codes"][:-1], figures["levels"][:-1], figures["inl"][:-1],
                                      figures["dnl"]):
            handle.write(f"{k:d} {fixed(1e3 * level, 5)} {fixed(inl)} {fixed(dnl)}\n")
    with open(os.path.join(folder, "linearity_codes.txt"), "w") as handle:
        handle.write("# per input: code and corrected code error (code - vin / LSB)\n")
        handle.write("# vin_mv code error_lsb\n")
        for vin, code, error in zip(figures["vin"], figures["code"], figures["errors"]):
            handle.write(f"{fixed(1e3 * vin)} {int(code):d} {fixed(error)}\n")
