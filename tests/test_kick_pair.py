"""measure/kick_pair.py on runs with known disturbances."""
import numpy as np
import pytest

from measure import kick_pair
from measure.waves import MeasureError


def write_run(folder, kick_at, kick_uv, linear_uv=20.0):
    """A decision run: a linear part at every step (each 50 ns) plus one kick of known size."""
    folder.mkdir()
    time = np.arange(0, 2e-6, 1e-9)
    linear = linear_uv * 1e-6 * np.exp(-(time % 50e-9) / 10e-9)
    kick = kick_uv * 1e-6 * np.exp(-np.clip(time - kick_at, 0, None) / 10e-9) * (time >= kick_at)
    ramp = 0.6 + linear + kick
    rref = np.full_like(time, 0.6)
    with open(folder / "decision.dat", "w") as handle:
        handle.write("time v(ramp) v(rref)\n")
        for row in zip(time, ramp, rref):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    (folder / "run.log").write_text("crossing at=1e-6 end=1.5e-6\nwindow start=1e-7 stop=1.9e-6\n"
                                    "levels vdd=1.2 vddd=1.2 period=5e-8\n")
    return folder


def test_difference_is_the_decision_part(tmp_path):
    crossing = write_run(tmp_path / "c", 1.0e-6, 0.5)
    still = write_run(tmp_path / "s", 1.0e-6, 0.0)
    kick = kick_pair.decision_kick(kick_pair.disturbance(crossing), kick_pair.disturbance(still))
    assert kick == pytest.approx(0.5e-6, rel=0.01)


def test_either_sign_counts(tmp_path):
    crossing = write_run(tmp_path / "c", 1.0e-6, -0.3)
    still = write_run(tmp_path / "s", 1.0e-6, 0.0)
    kick = kick_pair.decision_kick(kick_pair.disturbance(crossing), kick_pair.disturbance(still))
    assert kick == pytest.approx(0.3e-6, rel=0.01)


def test_runs_in_both_orders_give_the_same_peak(tmp_path):
    a = kick_pair.disturbance(write_run(tmp_path / "a", 0.8e-6, 0.7))
    b = kick_pair.disturbance(write_run(tmp_path / "b", 1.2e-6, 0.2))
    assert kick_pair.decision_kick(a, b) == pytest.approx(kick_pair.decision_kick(b, a), rel=1e-6)
    assert kick_pair.decision_kick(a, b) == pytest.approx(0.7e-6, rel=0.01)


def test_array_estimate_scales_by_columns_and_lines():
    assert kick_pair.array_estimate(0.04e-6, 640, 5.02e-12, 17.9e-12) == pytest.approx(7.18e-6, rel=0.001)
    with pytest.raises(MeasureError):
        kick_pair.array_estimate(0.04e-6, 640, 5e-12, 0.0)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        kick_pair.disturbance(tmp_path / "none")


def test_garbled_window_fails(tmp_path):
    run = write_run(tmp_path / "c", 1.0e-6, 0.5)
    (run / "run.log").write_text("window start=1e-7 stop=x\n")
    with pytest.raises(MeasureError):
        kick_pair.disturbance(run)


def test_main_needs_both_runs(tmp_path):
    with pytest.raises(MeasureError):
        kick_pair.main([str(write_run(tmp_path / "c", 1.0e-6, 0.5))])


def test_spans_leave_out_what_lies_beyond_them(tmp_path):
    crossing = kick_pair.disturbance(write_run(tmp_path / "c", 1.6e-6, 0.9))
    still = kick_pair.disturbance(write_run(tmp_path / "s", 1.6e-6, 0.0))
    assert kick_pair.decision_kick(crossing, still) == pytest.approx(0.9e-6, rel=0.01)
    # a span that ends before the kick sees none of it
    assert kick_pair.decision_kick(crossing, still, [(0.75e-6, 1.5e-6)]) < 0.01e-6


def test_main_prints_the_estimate(tmp_path, capsys):
    crossing = write_run(tmp_path / "c", 1.1e-6, 0.5)
    still = write_run(tmp_path / "s", 1.1e-6, 0.0)
    kick_pair.main([str(crossing), str(still), "640", "5.02e-12", "17.84e-12"])
    out = capsys.readouterr().out
    assert "decision_kick_uv = 0.50" in out
    assert "array_kick_uv = 90.0" in out
