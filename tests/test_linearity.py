"""Tests of the linearity measurements (measure/linearity.py) and of the fpn command's phase."""
import numpy as np
import pytest

from measure import linearity
from measure.waves import MeasureError
from model import run_fpn, run_linearity

LSB = 0.5e-3
SWEEP = np.arange(4095) * LSB / 4          # 0 to 511.75 mV in quarter-LSB steps


def quantizer(levels_lsb, vin=SWEEP):
    """Codes of a converter whose code k starts at levels_lsb[k - 1] (LSB), clamped to 0..1023."""
    return np.searchsorted(np.asarray(levels_lsb), vin / LSB, side="right")


def ideal_levels(gain=1.0):
    # transitions 3/8 LSB above whole LSBs, so none falls on a sweep point
    return (np.arange(1, 1024) - 0.625) / gain


def figures(code, vin=SWEEP):
    codes, levels = linearity.transition_levels(vin, code)
    inl, dnl, width = linearity.inl_dnl(codes, levels)
    return codes, inl, dnl, width


def test_ideal_quantizer_is_linear():
    codes, inl, dnl, width = figures(quantizer(ideal_levels()))
    assert codes[0] == 1 and codes[-1] == 1023
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9
    assert width == pytest.approx(LSB, rel=1e-9)


@pytest.mark.parametrize("gain", [1.04, 0.96])
def test_gain_error_moves_the_fitted_lsb_only(gain):
    # an endpoint fit takes the gain out: INL and DNL stay within the quarter-LSB sweep's resolution
    codes, inl, dnl, width = figures(quantizer(ideal_levels(gain)))
    assert np.max(np.abs(inl)) <= 0.26 and np.max(np.abs(dnl)) <= 0.26
    assert width == pytest.approx(LSB / gain, rel=2e-4)


@pytest.mark.parametrize("bow", [3.0, -3.0])
def test_bowed_transfer_gives_its_known_inl(bow):
    # transitions late by bow * 4 u (1 - u) LSB across the range: INL peaks at +bow mid-scale
    k = np.arange(1, 1024)
    u = (k - 1) / 1022
    codes, inl, dnl, width = figures(quantizer(ideal_levels() + bow * 4 * u * (1 - u)))
    middle = inl[np.searchsorted(codes, 512)]
    assert middle == pytest.approx(bow, abs=0.26)
    assert abs(linearity.worst(inl)) == pytest.approx(3.0, abs=0.26)


def test_missing_code_gives_dnl_minus_one_and_its_inl():
    levels = ideal_levels()
    levels[299] = levels[300]           # code 300 starts where 301 does: it never appears
    code = quantizer(levels)
    assert 300 not in code
    codes, inl, dnl, width = figures(code)
    at = np.searchsorted(codes, 300)
    # code 299 takes its range: twice as wide
    assert dnl[at] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[at - 1] == pytest.approx(1.0, abs=1e-9)
    assert inl[at] == pytest.approx(1.0, abs=1e-9)
    assert np.count_nonzero(dnl <= -0.99) == 1


@pytest.mark.parametrize("late, early", [(200, 700), (700, 200)])
def test_worst_inl_and_dnl_picked_right_in_both_orders(late, early):
    levels = ideal_levels()
    levels[late - 1] += 0.5             # one code starts half an LSB late
    levels[early - 1] -= 0.75           # another three quarters early
    codes, inl, dnl, width = figures(quantizer(levels))
    # the moves are whole sweep steps, so the levels are exact
    assert linearity.worst(inl) == pytest.approx(-0.75, abs=1e-9)
    at = np.searchsorted(codes, early)
    # the early code's own width grows by 0.75, the one below it shrinks by as much
    assert dnl[at] == pytest.approx(0.75, abs=1e-9) and dnl[at - 1] == pytest.approx(-0.75, abs=1e-9)
    assert abs(linearity.worst(dnl)) == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("values, want", [([0.3, -1.25, 1.0], -1.25), ([1.0, -1.25, 0.3], -1.25),
                                          ([-1.0, 1.25], 1.25), ([1.25, -1.0], 1.25)])
def test_worst_code_error_keeps_its_sign(values, want):
    assert linearity.worst(values) == want


def test_code_errors_of_known_codes():
    errors = linearity.code_errors([0.45, 0.450125, 0.45025], [900, 901, 899])
    assert np.allclose(errors, [0.0, 0.75, -1.5])


def test_crossing_level_and_shift_of_a_known_line():
    # z rises 6 mV a step as the ramp falls 0.5 mV a clock; zero 0.3 of a step below 0.5985 V
    ramp = 0.602 - LSB * np.arange(linearity.WINDOW)
    z = 6e-3 * (0.5985 - 0.3 * LSB - ramp) / LSB
    r_ref = linearity.crossing_level(ramp, z)
    assert r_ref == pytest.approx(0.5985 - 0.3 * LSB, abs=1e-12)
    # the signal crossing 450 mV - 0.2 LSB lower: it comes 0.2 LSB early, a positive shift
    r_sig = r_ref - (0.45 - 0.2 * LSB)
    assert linearity.shift_lsb(0.45, r_ref, r_sig) == pytest.approx(0.2, abs=1e-9)
    assert linearity.shift_lsb(0.45, r_ref, r_ref - 0.45 - 0.2 * LSB) == pytest.approx(-0.2, abs=1e-9)


def test_crossing_level_takes_the_last_rise():
    ramp = 0.602 - LSB * np.arange(linearity.WINDOW)
    z = np.array([-3, -2, 1, -1, -0.5, 0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5]) * 1e-3
    assert linearity.crossing_level(ramp, z) == pytest.approx(ramp[4] - 0.5 * LSB, abs=1e-12)


@pytest.mark.parametrize("damage", ["falling_z", "nan", "short", "rising_ramp"])
def test_crossing_level_refuses_a_bad_window(damage):
    ramp = 0.602 - LSB * np.arange(linearity.WINDOW)
    z = np.linspace(-5e-3, 5e-3, linearity.WINDOW)
    if damage == "falling_z":
        z = -z
    elif damage == "nan":
        z[4] = np.nan
    elif damage == "short":
        z = z[:5]
    elif damage == "rising_ramp":
        ramp = ramp[::-1]
    with pytest.raises(MeasureError):
        linearity.crossing_level(ramp, z)


@pytest.mark.parametrize("damage", ["empty", "unsorted", "uneven", "fraction", "nan", "unpaired",
                                    "coarse", "flat"])
def test_bad_sweep_fails(damage):
    vin, code = SWEEP.copy(), quantizer(ideal_levels()).astype(float)
    if damage == "empty":
        vin, code = vin[:0], code[:0]
    elif damage == "unsorted":
        vin = vin[::-1]
    elif damage == "uneven":
        vin[100] += LSB / 16
    elif damage == "fraction":
        code[10] += 0.5
    elif damage == "nan":
        code[10] = np.nan
    elif damage == "unpaired":
        code = code[:-1]
    elif damage == "coarse":
        vin, code = vin[::8], code[::8]
    elif damage == "flat":
        code[:] = 17
    with pytest.raises(MeasureError):
        linearity.transition_levels(vin, code)


def window(first_ramp):
    ramp = first_ramp - LSB * np.arange(linearity.WINDOW)
    z = 6e-3 * (ramp[7] - 0.4 * LSB - ramp) / LSB
    return " ".join(f"ramp_{j}={r:.10e} z_{j}={v:.8e}" for j, (r, v) in enumerate(zip(ramp, z)))


def log_text(lines=2):
    text = ["setup lines=%d phase=0.000000 ramp_steps=1088 noise_on=0 guard=16 lsb=0.0005" % lines]
    for n in range(lines):
        vin = 0.45 + n * LSB / 4
        text.append(f"line n={n} vin={vin:.9e} code={900 + n} valid=1 range_err=0 "
                    f"pix_ref=9.000000000e-01 pix_sig={0.9 - vin:.9e}")
        text.append(f"cross n={n} conv=0 clock=86 {window(0.602)}")
        text.append(f"cross n={n} conv=1 clock=1084 {window(0.152 - n * LSB / 4)}")
    text.append(f"end lines={lines} at=1.8e-04")
    return "\n".join(text) + "\n"


def test_read_run_and_line_shift(tmp_path):
    path = tmp_path / "lines.log"
    path.write_text(log_text())
    run = linearity.read_run(str(path))
    assert len(run["lines"]) == 2
    # both crossings 0.4 of a step below their 7th clock: the ramp moved exactly as the pixel
    assert linearity.line_shift(run, 0) == pytest.approx(0.0, abs=1e-6)
    assert linearity.line_shift(run, 1) == pytest.approx(0.0, abs=1e-6)
    linearity.check_lines(run)


@pytest.mark.parametrize("damage", ["no_end", "no_setup", "line_lost", "field_lost", "nan", "garbled",
                                    "cross_lost", "window_cut", "renumbered"])
def test_damaged_log_fails(tmp_path, damage):
    lines = log_text().splitlines()
    if damage == "no_end":
        lines = lines[:-1]
    elif damage == "no_setup":
        lines = lines[1:]
    elif damage == "line_lost":
        lines = [line for line in lines if not line.startswith("line n=1 ")]
    elif damage == "field_lost":
        lines = [line.replace(" valid=1", "") for line in lines]
    elif damage == "nan":
        lines = [line.replace("code=900", "code=nan") for line in lines]
    elif damage == "garbled":
        lines = [line.replace("code=901", "code=9O1") for line in lines]
    elif damage == "cross_lost":
        lines = [line for line in lines if not line.startswith("cross n=1 conv=1")]
    elif damage == "window_cut":
        lines = [line.split(" ramp_10=")[0] if line.startswith("cross n=0 conv=0") else line for line in lines]
    elif damage == "renumbered":
        lines = [line.replace("line n=1 ", "line n=3 ") for line in lines]
    path = tmp_path / "lines.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        linearity.read_run(str(path))


@pytest.mark.parametrize("field", ["valid=1", "range_err=0"])
def test_invalid_or_out_of_range_line_fails(tmp_path, field):
    bad = {"valid=1": "valid=0", "range_err=0": "range_err=1"}[field]
    path = tmp_path / "lines.log"
    text = log_text()
    at = text.index("line n=1 ")
    path.write_text(text[:at] + text[at:].replace(field, bad, 1))
    run = linearity.read_run(str(path))
    with pytest.raises(MeasureError):
        linearity.check_lines(run)


def test_untripped_conversion_has_no_shift(tmp_path):
    path = tmp_path / "lines.log"
    lines = [line if not line.startswith("cross n=0 conv=1") else "cross n=0 conv=1 clock=-1"
             for line in log_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    run = linearity.read_run(str(path))
    with pytest.raises(MeasureError):
        linearity.line_shift(run, 0)


def test_joined_halves_renumber_the_lines(tmp_path):
    path = tmp_path / "lines.log"
    path.write_text(log_text())
    run = linearity.read_run(str(path))
    both = run_linearity.joined([run, run])
    assert [line["n"] for line in both["lines"]] == [0, 1, 2, 3]
    assert set(both["crosses"]) == {(n, c) for n in range(4) for c in (0, 1)}


def test_sample_phase_is_seeded_and_uniform():
    phases = [run_fpn.sample_phase(str(seed)) for seed in range(1, 301)]
    assert phases[:3] == [run_fpn.sample_phase(str(seed)) for seed in (1, 2, 3)]
    assert len(set(phases)) == 300
    assert 0 <= min(phases) and max(phases) < 1
    # uniform: each quarter of a step holds about a quarter of the draws
    counts = np.histogram(phases, bins=4, range=(0, 1))[0]
    assert np.all(counts > 50)


@pytest.mark.parametrize("seed", ["", "0", "x1", "-3"])
def test_sample_phase_needs_a_sample_seed(seed):
    with pytest.raises(run_linearity.RunError):
        run_fpn.sample_phase(seed)
