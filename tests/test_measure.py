import numpy as np
import pytest

from measure import column, decision, sampling
from measure.waves import MeasureError, read_records, read_wrdata

PERIOD = 50e-9
VDDD = 1.2


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def counter_outputs(time, code, valid_from, range_err=False):
    columns = {"time": time}
    valid = np.where(time >= valid_from, VDDD, 0.0)
    columns["valid"] = valid
    columns["range_err"] = np.full_like(time, VDDD if range_err else 0.0)
    for bit in range(10):
        columns[f"c{bit}"] = np.where((time >= valid_from) & bool(code >> bit & 1), VDDD, 0.0)
    return columns


def write_column_case(folder, code, skipped, vin, range_err=False):
    time = np.linspace(0, 10e-6, 2001)
    write_wrdata(folder / "column.dat", counter_outputs(time, code, 8e-6, range_err))
    (folder / "run.log").write_text(
        f"levels vddd={VDDD}\n"
        f"line vin={vin} skipped={skipped} read=9e-06 lsb=0.0005\n")


def test_known_window_gives_known_code(tmp_path, capsys):
    # 450 mV: 884 skipped steps plus 16 counted ones is code 900, no error
    write_column_case(tmp_path, 16, 884, 0.45)
    column.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "raw_code = 16" in out
    assert "code_error_lsb = 0" in out


def test_one_step_late_is_plus_one(tmp_path, capsys):
    write_column_case(tmp_path, 17, 884, 0.45)
    column.main(str(tmp_path))
    assert "code_error_lsb = 1\n" in capsys.readouterr().out


def test_range_error_fails_the_line(tmp_path, capsys):
    write_column_case(tmp_path, 16, 884, 0.45, range_err=True)
    column.main(str(tmp_path))
    assert "code_error_lsb = 1024" in capsys.readouterr().out


def test_missing_data_fails(tmp_path):
    (tmp_path / "run.log").write_text("line vin=0.45 skipped=884 read=9e-06 lsb=0.0005\n")
    with pytest.raises(MeasureError):
        column.main(str(tmp_path))


def test_garbled_data_fails(tmp_path):
    (tmp_path / "column.dat").write_text("time valid\n0 1.2\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "column.dat")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("line vin=0.45 skipped=eight\n")
    with pytest.raises(MeasureError):
        read_records(tmp_path / "run.log", "line")


def clock_and_decision(decide_at):
    time = np.arange(0, 2e-6, 0.5e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDDD, 0.0)
    dec = np.where(time >= decide_at, VDDD, 0.0)
    return time, clock, dec


def test_delay_ends_on_the_sampling_edge():
    # decision settles at 712 ns, so the edge at 750 ns takes it; crossing at 431.25 ns
    time, clock, dec = clock_and_decision(712e-9)
    edges = decision.rising_edges(time, clock, VDDD / 2)
    delay = decision.decision_delay(edges, time, dec, VDDD / 2, 431.25e-9, 1.5e-6)
    assert delay == pytest.approx(750e-9 - 431.25e-9, abs=1e-9)


def test_early_decision_is_negative():
    time, clock, dec = clock_and_decision(300e-9)
    edges = decision.rising_edges(time, clock, VDDD / 2)
    delay = decision.decision_delay(edges, time, dec, VDDD / 2, 431.25e-9, 1.5e-6)
    assert delay < 0


def test_worst_supply_variation_in_both_orders():
    time = np.arange(0, 4e-6, 0.5e-9)
    current = np.full_like(time, 1e-6)
    current[(time > 1.0e-6) & (time < 1.1e-6)] = 1.5e-6
    quiet, busy = 3e-6, 1.05e-6
    first = decision.supply_variation(time, current, PERIOD, [quiet, busy])
    second = decision.supply_variation(time, current, PERIOD, [busy, quiet])
    assert first == pytest.approx(second)
    # a 0.5 uA bump of 100 ns within the 400 ns window: 0.5 over a mean of 1.125
    assert first == pytest.approx(100 * 0.5 / 1.125, rel=0.03)


# ---- en dropped within a line (column_enable) ----

def write_enable_case(folder, first_valid, second_code, records=None):
    # line 1 (450 mV, en dropped) read at 9 us, line 2 (50 mV) read at 19 us
    time = np.linspace(0, 20e-6, 4001)
    columns = {"time": time}
    first, second = time < 10e-6, time >= 10e-6
    columns["valid"] = np.where((first & first_valid) | (second & (time >= 18e-6)), VDDD, 0.0)
    columns["range_err"] = np.zeros_like(time)
    for bit in range(10):
        level = np.where(first, bool(23 >> bit & 1), bool(second_code >> bit & 1))
        columns[f"c{bit}"] = np.where(level, VDDD, 0.0)
    write_wrdata(folder / "column.dat", columns)
    if records is None:
        records = ("line vin=0.45 skipped=884 read=9e-06 lsb=0.0005 expect_valid=0\n"
                   "line vin=0.05 skipped=84 read=1.9e-05 lsb=0.0005 expect_valid=1\n")
    (folder / "run.log").write_text(f"levels vddd={VDDD}\n" + records)


def figures(out, name):
    return [float(line.split("=")[1]) for line in out.splitlines()
            if line.startswith(name + " =")]


def test_dropped_line_known_answer(tmp_path, capsys):
    # the dropped line reads not valid; the next reads 84 + 16 = 100 = 50 mV, no error
    write_enable_case(tmp_path, first_valid=False, second_code=16)
    column.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out, "dropped_line_valid") == [0]
    assert figures(out, "code_error_lsb") == [0]
    assert figures(out, "raw_code") == [23, 16]


def test_dropped_line_read_valid_fails(tmp_path, capsys):
    write_enable_case(tmp_path, first_valid=True, second_code=16)
    column.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out, "dropped_line_valid") == [1]
    assert figures(out, "code_error_lsb") == [0]


def test_line_after_drop_off_by_two(tmp_path, capsys):
    write_enable_case(tmp_path, first_valid=False, second_code=14)
    column.main(str(tmp_path))
    assert figures(capsys.readouterr().out, "code_error_lsb") == [-2]


def test_expectation_follows_the_record(tmp_path, capsys):
    # the same waves with both lines expected valid: the dropped line fails as a code
    write_enable_case(tmp_path, first_valid=False, second_code=16, records=(
        "line vin=0.45 skipped=884 read=9e-06 lsb=0.0005 expect_valid=1\n"
        "line vin=0.05 skipped=84 read=1.9e-05 lsb=0.0005\n"))
    column.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out, "code_error_lsb") == [1024, 0]
    assert figures(out, "dropped_line_valid") == []


@pytest.mark.parametrize("record", [
    "line vin=0.45 skipped=884 read=9e-06 lsb=0.0005 expect_valid=no\n",
    "line vin=0.45 skipped=884 read=9e-06 lsb=0.0005 expect_valid=0.5\n",
    "line vin=0.45 skipped=884 lsb=0.0005 expect_valid=0\n",
    "levels vddd=1.2\n",
])
def test_garbled_or_missing_line_record_fails(tmp_path, record):
    write_enable_case(tmp_path, first_valid=False, second_code=16, records=record)
    with pytest.raises(MeasureError):
        column.main(str(tmp_path))


# ---- dec at the sampling edges (measure/sampling.py, decision deck) ----

HALF = VDDD / 2


def clock(time):
    # rises at k*50 ns, falls at k*50 ns + 25 ns
    return np.where((time % PERIOD) < PERIOD / 2, VDDD, 0.0)


def step(time, at, rising=True):
    high = time >= at
    return np.where(high if rising else ~high, VDDD, 0.0)


def test_setup_is_taken_at_the_rising_edge():
    # dec rises at 738 ns, in the low phase from 725 ns: the rising edge at 750 ns takes it, 12 ns
    # later (the falling edge at 775 ns would give 37 ns, the rising edge before it none)
    time = np.arange(0, 2e-6, 0.25e-9)
    dec = step(time, 738e-9)
    edges = sampling.rising_edges(time, clock(time), HALF)
    edge = sampling.decision_edge(edges, time, dec, HALF, 400e-9, 1.5e-6)
    assert edge == pytest.approx(750e-9, abs=0.2e-9)
    assert sampling.setup_before(edge, time, dec, HALF) == pytest.approx(12e-9, abs=0.3e-9)


def test_the_last_crossing_counts_after_a_glitch():
    # dec rises at 730 ns, drops at 735 ns and rises for good at 748 ns: 2 ns of setup, not 20
    time = np.arange(0, 2e-6, 0.25e-9)
    dec = step(time, 730e-9) - step(time, 735e-9) + step(time, 748e-9)
    edges = sampling.rising_edges(time, clock(time), HALF)
    edge = sampling.decision_edge(edges, time, dec, HALF, 400e-9, 1.5e-6)
    assert sampling.setup_before(edge, time, dec, HALF) == pytest.approx(2e-9, abs=0.3e-9)


def test_a_falling_dec_is_no_decision():
    time = np.arange(0, 2e-6, 0.25e-9)
    dec = step(time, 738e-9, rising=False)
    edges = sampling.rising_edges(time, clock(time), HALF)
    with pytest.raises(MeasureError):
        sampling.decision_edge(edges, time, dec, HALF, 400e-9, 1.5e-6)


def test_dec_high_from_the_start_is_no_decision():
    # high at every edge of the span: no edge reads low before one reads high
    time = np.arange(0, 2e-6, 0.25e-9)
    dec = step(time, 100e-9)
    edges = sampling.rising_edges(time, clock(time), HALF)
    with pytest.raises(MeasureError):
        sampling.decision_edge(edges, time, dec, HALF, 400e-9, 1.5e-6)


@pytest.mark.parametrize("at, moves", [(760e-9, 1), (780e-9, 0), (745e-9, 0)])
def test_moves_only_while_the_clock_is_high(at, moves):
    # the clock is high from 750 to 775 ns
    time = np.arange(0, 2e-6, 0.25e-9)
    dec = step(time, at)
    assert sampling.moves_while_high(time, clock(time), dec, HALF, 400e-9, 1.5e-6) == moves


def test_moves_count_each_phase_once():
    # a glitch within the phase from 750 ns and a fall within the phase from 850 ns: two phases
    time = np.arange(0, 2e-6, 0.25e-9)
    dec = step(time, 738e-9) - step(time, 760e-9) + step(time, 765e-9) - step(time, 860e-9)
    assert sampling.moves_while_high(time, clock(time), dec, HALF, 400e-9, 1.5e-6) == 2


def write_line_case(folder, dec, records):
    time = np.arange(0, 2e-6, 0.25e-9)
    write_wrdata(folder / "column.dat", {"time": time, "clk": clock(time), "dec": dec(time)})
    (folder / "run.log").write_text(f"levels vddd={VDDD}\n" + records)


def test_each_conversion_in_order(tmp_path, capsys):
    # the first conversion decides at 738 ns (12 ns before its edge), the second at 1449 ns
    # (1 ns before the edge at 1450 ns) and moves again in the high phase from 1450 ns
    def dec(time):
        return (step(time, 738e-9) - step(time, 1030e-9) + step(time, 1449e-9)
                - step(time, 1455e-9) + step(time, 1460e-9))
    write_line_case(tmp_path, dec, "conversion line=1 signal=0 start=4e-07 stop=9e-07\n"
                                   "conversion line=1 signal=1 start=1.2e-06 stop=1.8e-06\n")
    sampling.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out, "dec_setup_ns") == [12.0, 1.0]
    assert figures(out, "dec_moved_high") == [0, 1]


@pytest.mark.parametrize("records", [
    "conversion line=1 signal=0 start=4e-07\n",
    "conversion line=1 signal=0 start=4e-07 stop=late\n",
    "line vin=0.45\n",
])
def test_garbled_or_missing_conversion_record_fails(tmp_path, records):
    write_line_case(tmp_path, lambda time: step(time, 738e-9), records)
    with pytest.raises(MeasureError):
        sampling.main(str(tmp_path))


def test_missing_clock_fails(tmp_path):
    time = np.arange(0, 2e-6, 0.25e-9)
    write_wrdata(tmp_path / "column.dat", {"time": time, "dec": step(time, 738e-9)})
    (tmp_path / "run.log").write_text(
        f"levels vddd={VDDD}\nconversion line=1 signal=0 start=4e-07 stop=9e-07\n")
    with pytest.raises(MeasureError):
        sampling.main(str(tmp_path))


# ---- the decision deck's figures ----

def write_decision_case(folder, dec_times, records):
    time = np.arange(0, 3e-6, 0.25e-9)
    dec = np.zeros_like(time)
    for up, down in dec_times:
        dec += step(time, up) - step(time, down)
    write_wrdata(folder / "decision.dat", {
        "time": time, "clk": clock(time), "dec": dec, "ramp": np.full_like(time, 0.6),
        "rref": np.full_like(time, 0.6), "i_vdd": np.full_like(time, 4e-6),
        "i_vddd": np.full_like(time, 1e-6)})
    (folder / "run.log").write_text(records + "window start=1e-07 stop=2.9e-06\n"
                                    f"levels vdd=1.2 vddd={VDDD} period={PERIOD}\n")


def test_decision_deck_setup_and_moves(tmp_path, capsys):
    # crossing at 431.25 ns decided at 738 ns (edge 750 ns: 12 ns of setup); crossing at 1431.25 ns
    # decided 0.5 ns after the edge at 1700 ns, so the edge at 1750 ns takes it with 49.5 ns and
    # dec moved within a clock-high phase
    write_decision_case(tmp_path, [(738e-9, 1230e-9), (1700.5e-9, 2530e-9)],
                        "crossing at=4.3125e-07 end=1.1e-06\ncrossing at=1.43125e-06 end=2.1e-06\n")
    decision.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out, "delay_ns") == pytest.approx([750 - 431.25, 1750 - 1431.25], abs=0.2)
    assert figures(out, "dec_setup_ns") == pytest.approx([12.0, 49.5], abs=0.3)
    assert figures(out, "dec_moved_high") == [1]


def test_decision_deck_window_without_decision_prints_no_setup(tmp_path, capsys):
    # the second window never sees dec high: its delay is the window's length, and no setup
    write_decision_case(tmp_path, [(738e-9, 1230e-9)],
                        "crossing at=4.3125e-07 end=1.1e-06\ncrossing at=1.43125e-06 end=2.1e-06\n")
    decision.main(str(tmp_path))
    out = capsys.readouterr().out
    assert figures(out, "delay_ns") == pytest.approx([750 - 431.25, 2100 - 1431.25], abs=0.2)
    assert figures(out, "dec_setup_ns") == pytest.approx([12.0], abs=0.3)
    assert figures(out, "dec_moved_high") == [0]
