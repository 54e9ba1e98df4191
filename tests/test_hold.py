import numpy as np
import pytest

from measure import hold
from measure.waves import MeasureError

PERIOD = 50e-9
LSB = 0.5e-3
A, D, GAIN = 0.97, 0.9, 13.0


def line_waves(gate_leak, storage_leak, curvature=0.0, mismatch=0.0, offset_move=0.0):
    """A held line: reference crossing near 2.6 us, transfer at 10 us, signal crossing near 57 us.

    gate_leak and storage_leak are drift rates in V/s of (inp - inn) and (lp - ln); mismatch is the
    pixel side's coupling over the ramp side's, less 1; offset_move is a preamp offset in V that
    appears once the pixel has fallen (an offset that follows the input level), on no held node."""
    time = np.arange(0, 60e-6, 5e-9)
    pix = 0.9 - 0.45 * np.clip((time - 10e-6) / 50e-9, 0, 1)
    fall = 0.01e6  # 10 mV/us
    ramp = (0.616 - fall * np.clip(time - 1e-6, 0, 3e-6)
            + 0.03 * np.clip((time - 8e-6) / 0.1e-6, 0, 1)
            - fall * np.clip(time - 12e-6, 0, 60e-6))
    swing = (1 + mismatch) * pix - ramp - 0.3 - 0.9 * mismatch
    gate = A * swing + curvature * swing ** 2 + gate_leak * time
    out = GAIN * (gate + offset_move * (0.9 - pix) / 0.45)
    latch = D * out + storage_leak * time
    dec_q = np.where(latch > 0, 1.2, 0.0)
    return {"time": time, "pix": pix, "ramp": ramp, "inp": 0.9 + gate / 2, "inn": 0.9 - gate / 2,
            "outp": 1.0 + out / 2, "outn": 1.0 - out / 2, "lp": 0.6 + latch / 2,
            "ln": 0.6 - latch / 2, "dec_q": dec_q}


def test_no_leak_no_drift():
    result = hold.drifts(line_waves(0.0, 0.0), 59e-6, PERIOD, 0.6, LSB)
    assert result["coupling"] == pytest.approx(A, rel=1e-3)
    assert result["divider"] == pytest.approx(D, rel=1e-3)
    assert result["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert abs(result["shift_lsb"]) < 0.01


def test_gate_leak_is_referred_to_the_pixel():
    # 10 V/s over about 54 us between the crossings: 0.54 mV, over a = 0.97
    result = hold.drifts(line_waves(10.0, 0.0), 59e-6, PERIOD, 0.6, LSB)
    held = result["held_us"] * 1e-6
    assert 50e-6 < held < 56e-6
    assert result["gate_shift_uv"] == pytest.approx(1e6 * 10.0 * held / A, rel=0.02)
    assert abs(result["storage_shift_uv"]) < 1.0
    assert result["shift_uv"] == pytest.approx(result["gate_shift_uv"], rel=0.02)
    assert result["shift_lsb"] > 0


def test_crossing_shift_without_leak_is_zero_at_any_phase():
    # the crossing between clock samples: the interpolated shift stays near zero whatever the phase
    for start in (0.6, 0.61, 0.6137):
        waves = line_waves(0.0, 0.0)
        waves["ramp"] = waves["ramp"] - 0.6 + start
        result = hold.drifts(waves, 59e-6, PERIOD, 0.6, LSB)
        assert abs(result["shift_lsb"]) < 0.01


def test_coupling_mismatch_shifts_the_crossing():
    # the pixel side coupled 0.2% more: the ramp must fall 0.2% of 0.45 V further, 0.9 mV, code high
    result = hold.drifts(line_waves(0.0, 0.0, mismatch=2e-3), 59e-6, PERIOD, 0.6, LSB)
    assert result["shift_uv"] == pytest.approx(-900.0, rel=0.02)
    assert result["shift_lsb"] == pytest.approx(-1.8, rel=0.02)
    # seen on the gate nodes, referred to the pixel through the ramp side's coupling
    assert result["gate_shift_uv"] == pytest.approx(-900.0, rel=0.02)
    assert abs(result["other_shift_uv"]) < 10.0


def test_offset_move_is_in_the_shift_but_on_no_held_node():
    # +100 uV of preamp offset at the signal crossing: the crossing comes 100 uV / A early
    result = hold.drifts(line_waves(0.0, 0.0, offset_move=100e-6), 59e-6, PERIOD, 0.6, LSB)
    assert result["shift_uv"] == pytest.approx(100.0 / A, rel=0.03)
    assert abs(result["gate_shift_uv"]) < 2.0
    assert abs(result["storage_shift_uv"]) < 2.0
    assert result["other_shift_uv"] == pytest.approx(100.0 / A, rel=0.03)
    # the other way round gives the other sign
    result = hold.drifts(line_waves(0.0, 0.0, offset_move=-100e-6), 59e-6, PERIOD, 0.6, LSB)
    assert result["shift_uv"] == pytest.approx(-100.0 / A, rel=0.03)


def test_storage_leak_divided_by_gain_and_divider():
    result = hold.drifts(line_waves(0.0, -100.0), 59e-6, PERIOD, 0.6, LSB)
    held = result["held_us"] * 1e-6
    assert result["storage_shift_uv"] == pytest.approx(-1e6 * 100.0 * held / (D * GAIN * A), rel=0.02)
    assert result["shift_uv"] == pytest.approx(result["storage_shift_uv"], rel=0.02)
    assert result["shift_lsb"] < 0


def test_no_signal_crossing_fails():
    waves = line_waves(0.0, 0.0)
    with pytest.raises(MeasureError):
        hold.drifts(waves, 20e-6, PERIOD, 0.6, LSB)


def test_missing_column_fails(tmp_path):
    waves = line_waves(0.0, 0.0)
    names = [name for name in waves if name != "lp"]
    with open(tmp_path / "column.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]))
    (tmp_path / "run.log").write_text("levels vddd=1.2 period=5e-08\nline vin=0.45 skipped=0 read=5.9e-05 lsb=0.0005\n")
    with pytest.raises(MeasureError):
        hold.main(str(tmp_path))


def test_nonlinear_coupling_is_no_drift():
    # a coupling that bends over the 0.45 V swing (0.5% of it at full swing) returns to the same
    # level at both crossings: no leak, no drift
    result = hold.drifts(line_waves(0.0, 0.0, curvature=0.01), 59e-6, PERIOD, 0.6, LSB)
    assert abs(result["gate_shift_uv"]) < 5.0
    assert abs(result["shift_lsb"]) < 0.02
