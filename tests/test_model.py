"""Tests of the real-number model (model/comparator.sv), its parameter runs' measurements and the
delay agreement figure."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.decision import decision_delay
from measure import linearity
from model import params, run_linearity, run_model

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "comparator.sv"
DECISION_TB = ROOT / "model" / "decision_tb.sv"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")

BASE = {"a_p": 1.0, "a_n": 1.0, "cm_drop_bot": 0.53, "gain_top": 10.0, "gain_bot": 10.0,
        "tau_top": 100e-9, "tau_bot": 100e-9, "vos_top": 0.0, "vos_bot": 0.0, "k_st": 1.0,
        "vos_l": 0.0, "t_l": 2e-9, "droop_g": 0.0, "droop_s": 0.0, "q_az_rms": 0.0,
        "q_azo_rms": 0.0, "n_k_rms": 0.0, "noise_on": 0, "seed": 1}


def write(path, values):
    params.write_params(str(path), values, "test")
    return path


def build(tmp_path, *sources, top):
    vvp = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp), str(MODEL),
                    *map(str, sources)], check=True, capture_output=True)
    return vvp


def run(vvp, param_file):
    return subprocess.run(["vvp", "-n", str(vvp), f"+params={param_file}"], capture_output=True,
                          text=True, timeout=60)


def model_delays(tmp_path, values):
    vvp = build(tmp_path, DECISION_TB, top="decision_tb")
    done = run(vvp, write(tmp_path / "p.txt", values))
    assert done.returncode == 0, done.stdout
    log = tmp_path / "model.log"
    log.write_text(done.stdout)
    return run_model.delays(str(log), run_model.model_waves(str(log)))


def reference_delays(tau, t_l):
    """The decision bench's delays from the model's equations, solved on its own: the ramp at the
    column as a sum of steps, each through the first-order preamp (y = A x with A = 1 here, the sign
    is all that counts), decided at every falling edge, dec sampled at the rising edges."""
    tclk, lsb, b, span = 50e-9, 0.5e-3, 154, 30
    changes = []  # (time, step of ramp - rest, V)
    level = 0.0
    for j in range(8):
        for when, new in [((b + j * span + 0.5) * tclk, 12 + j / 8)] + [
                ((b + j * span + 7 + n + 0.01) * tclk, 12 + j / 8 - (n + 1)) for n in range(24)]:
            changes.append((when + 10e-9, lsb * new - level))
            level = lsb * new
    stop = (b + 8 * span + 4) * tclk
    times, levels = [0.0], [0.0]
    for fall in 25.5e-9 + tclk * np.arange(int(stop / tclk)):
        y = -sum(dv * (1 - math.exp(-(fall - t) / tau)) for t, dv in changes if t < fall)
        times += [fall + t_l, fall + t_l]
        levels += [levels[-1], 1.0 if y > 0 else 0.0]
    edges = 0.5e-9 + tclk * np.arange(int(stop / tclk))
    return np.array([decision_delay(edges, np.array(times), np.array(levels), 0.5,
                                    (b + k * span + 18 + k / 8) * tclk, (b + k * span + span) * tclk)
                     for k in range(8)])


@needs_icarus
@pytest.mark.parametrize("tau", [60e-9, 150e-9])
def test_known_tau_gives_known_delay(tmp_path, tau):
    got = model_delays(tmp_path, dict(BASE, tau_top=tau, tau_bot=tau))
    want = reference_delays(tau, 2e-9)
    assert len(got) == len(want) == 8
    assert np.allclose(got, want, atol=0.1e-9)


@needs_icarus
def test_doubled_tau_moves_the_delay(tmp_path):
    short = model_delays(tmp_path, dict(BASE, tau_top=80e-9, tau_bot=80e-9))
    long = model_delays(tmp_path, dict(BASE, tau_top=160e-9, tau_bot=160e-9))
    # a ramp through a first-order lag follows it by tau: about 80 ns more on the mean
    assert 60e-9 < np.mean(long) - np.mean(short) < 100e-9


CROSSING_TB = """
`timescale 1ns / 1fs
module crossing_tb;
    real pix, ramp;
    logic clk = 0, az = 1, azo = 1, dec;
    integer step = 0;
    comparator dut (.pix(pix), .ramp(ramp), .clk(clk), .az(az), .azo(azo), .dec(dec));
    always #25 clk = ~clk;
    initial begin
        pix = 0.9;
        ramp = 0.6;
        #1010 az = 0;
        #400 azo = 0;
        #600 pix = 0.9 - VIN;
        #990;
        // one 0.5 mV step a clock, just after each rising edge
        forever begin
            @(posedge clk);
            if (dec === 1) begin
                $display("trip step=%0d", step);
                $finish;
            end
            #0.5 ramp = ramp - 0.5e-3;
            step = step + 1;
            if (step > 2000) begin
                $display("no trip");
                $finish;
            end
        end
    end
endmodule
"""


def trip_step(tmp_path, a_p, a_n, vin):
    tb = tmp_path / "crossing_tb.sv"
    tb.write_text(CROSSING_TB.replace("VIN", repr(vin)))
    vvp = build(tmp_path, tb, top="crossing_tb")
    values = dict(BASE, a_p=a_p, a_n=a_n, tau_top=1e-9, tau_bot=1e-9, gain_top=100.0, gain_bot=100.0)
    done = run(vvp, write(tmp_path / "p.txt", values))
    assert done.returncode == 0, done.stdout
    found = [line for line in done.stdout.splitlines() if line.startswith("trip step=")]
    assert found, done.stdout
    # the steps the ramp had fallen at the falling edge that decided, sampled at the next rising edge
    return int(found[0].split("=")[1])


@needs_icarus
@pytest.mark.parametrize("a_p, a_n, steps", [(1.0, 1.0, 901), (1.002, 0.998, 904), (0.998, 1.002, 897)])
def test_coupling_mismatch_shifts_the_crossing_at_450_mv(tmp_path, a_p, a_n, steps):
    # the ramp must fall a_p / a_n times the pixel's 450.1 mV: 900.2 steps, so 901 at a_p = a_n,
    # (1.002 / 0.998) * 900.2 = 903.8 and (0.998 / 1.002) * 900.2 = 896.6 steps
    vin = 0.45 + 0.2 * 0.5e-3
    assert trip_step(tmp_path, a_p, a_n, vin) == steps


def damaged(tmp_path, damage, missing, garbled):
    """BASE written to p.txt, and its lines with the name `missing` left out (damage "missing") or
    the value of garbled[0] replaced by garbled[1] (damage "garbled"); unchanged otherwise."""
    path = write(tmp_path / "p.txt", BASE)
    lines = path.read_text().splitlines()
    if damage == "missing":
        lines = [line for line in lines if not line.startswith(missing + " ")]
    elif damage == "garbled":
        name, value = garbled
        lines = [(f"{name} {value}" if line.startswith(name + " ") else line) for line in lines]
    return path, lines


@needs_icarus
@pytest.mark.parametrize("damage", ["missing", "garbled", "trailing", "unknown", "twice", "nofile"])
def test_bad_parameter_file_stops_the_model(tmp_path, damage):
    vvp = build(tmp_path, DECISION_TB, top="decision_tb")
    path, lines = damaged(tmp_path, damage, "k_st", ("tau_top", "abc"))
    if damage == "trailing":
        lines = [("k_st 0.98x" if line.startswith("k_st ") else line) for line in lines]
    elif damage == "unknown":
        lines.append("tau_mid 1e-7")
    elif damage == "twice":
        lines.append("vos_l 0")
    path.write_text("\n".join(lines) + "\n")
    done = run(vvp, tmp_path / "absent.txt" if damage == "nofile" else path)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert "crossing_tb" not in done.stdout and "dec at=" not in done.stdout


def test_first_order_fit_finds_a_known_tau_either_sign():
    time = np.linspace(0, 2e-6, 4001)
    for sign in (1, -1):
        wave = np.where(time > 0.4e-6, sign * 12e-3 * (1 - np.exp(-(time - 0.4e-6) / 150e-9)), 0) + 5e-3
        step, tau, start = params.first_order_fit(time, wave, 0.4e-6)
        assert tau == pytest.approx(150e-9, rel=1e-3)
        assert step == pytest.approx(sign * 12e-3, rel=1e-3)
        assert start == pytest.approx(5e-3)


def test_first_order_fit_refuses_a_flat_wave():
    time = np.linspace(0, 2e-6, 4001)
    with pytest.raises(params.ParamError):
        params.first_order_fit(time, np.zeros_like(time), 0.4e-6)


def latch_case(threshold_z, t_l):
    """A synthetic latch run: z rises 0.5 mV a clock from -10 mV through threshold_z, returns to
    -10 mV at 3.3 us and jumps to +10 mV at 4.1 us; at each falling edge the latch takes
    z > threshold_z, and dec follows t_l later."""
    tclk, vddd = 50e-9, 1.2
    time = np.arange(0, 4.3e-6, 0.1e-9)
    clock = np.where((time % tclk) < tclk / 2, vddd, 0.0)
    z = np.where(time < 1.25e-6, -10e-3, -10e-3 + 0.5e-3 * np.floor((time - 1.25e-6) / tclk + 1))
    z = np.where(time >= 3.3e-6, -10e-3, z)
    z = np.where(time >= 4.1e-6, 10e-3, z)
    edges = params.falling_edges(time, clock, vddd / 2)
    taken = np.interp(edges - 0.3e-9, time, z) > threshold_z
    index = np.searchsorted(edges + t_l, time, side="right") - 1
    dec = np.where(index >= 0, vddd * taken[np.maximum(index, 0)], 0.0)
    return time, clock, dec, z


@pytest.mark.parametrize("threshold_z", [2.2e-3, -1.3e-3])
def test_latch_figures_find_a_known_threshold_and_delay(threshold_z):
    time, clock, dec, z = latch_case(threshold_z, 7e-9)
    vos_l, t_l = params.latch_figures(time, clock, dec, z, 0.6, 1.25e-6, 3.3e-6, 4.1e-6)
    # z moves 0.5 mV a clock: the threshold lies within a quarter step of the midpoint
    assert vos_l == pytest.approx(-threshold_z, abs=0.26e-3)
    assert t_l == pytest.approx(7e-9, abs=0.2e-9)


def test_latch_figures_refuse_a_latch_that_never_flips():
    time, clock, dec, z = latch_case(50e-3, 7e-9)
    with pytest.raises(params.ParamError):
        params.latch_figures(time, clock, dec, z, 0.6, 1.25e-6, 3.3e-6, 4.1e-6)


def test_misfit_both_orders_and_both_tolerances():
    # 15% of 400 ns is 60 ns, above the 50 ns floor; at 200 ns the floor holds
    assert run_model.misfit(430e-9, 400e-9) == pytest.approx(0.5)
    assert run_model.misfit(370e-9, 400e-9) == pytest.approx(0.5)
    assert run_model.misfit(300e-9, 200e-9) == pytest.approx(2.0)
    assert run_model.misfit(200e-9, 300e-9) == pytest.approx(100 / 50)


def test_garbled_result_line_fails():
    with pytest.raises(params.ParamError):
        params.parse_results("result a_p=0.98 a_n=nan\n", "coupling")
    with pytest.raises(params.ParamError):
        params.parse_results("result a_p=0.98x\n", "coupling")
    with pytest.raises(params.ParamError):
        params.parse_results("no results here\n", "coupling")


def test_decision_deck_drops_the_netlists_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\n.ends core\n.subckt sampler a\n.ends\n.subckt bias a\n.ends\n")
    deck = run_model.decision_deck(str(ROOT), "/h.spice", str(netlist))
    assert ".include" not in "\n".join(deck.splitlines()[3:])
    assert ".subckt column " in deck and ".subckt array_load " in deck
    assert ".subckt core " not in deck
    assert deck.splitlines()[1:3] == [".include /h.spice", f".include {netlist}"]
    assert "tran 1n" in deck


@needs_icarus
def test_noise_is_seeded_and_off_by_its_parameter(tmp_path):
    noisy = dict(BASE, noise_on=1, n_k_rms=20e-3, q_azo_rms=5e-3, seed=7)
    first = model_delays(tmp_path, noisy)
    again = model_delays(tmp_path, noisy)
    quiet = model_delays(tmp_path, dict(noisy, noise_on=0))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, quiet)
    assert np.array_equal(quiet, model_delays(tmp_path, BASE))


# ---- whole lines on the model with the counter (model/line_tb.sv) ----

LINE_TB = ROOT / "model" / "line_tb.sv"
COUNTER = ROOT / "rtl" / "counter.sv"
LSB = 0.5e-3
TCLK = 50e-9
STEP_WAIT = 15e-9       # the ramp's step reaches the column 15 ns before the falling edge


@pytest.fixture(scope="module")
def line_vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("no iverilog")
    folder = tmp_path_factory.mktemp("line")
    vvp = folder / "line_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "line_tb", "-o", str(vvp), str(MODEL),
                    str(COUNTER), str(LINE_TB)], check=True, capture_output=True)
    return vvp


def run_line(vvp, tmp_path, values, vin=0.45, phase=0.0, extra=()):
    log = tmp_path / "lines.log"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={write(tmp_path / 'p.txt', values)}",
                           f"+vin_start={vin!r}", "+lines=1", f"+phase={phase!r}", *extra],
                          capture_output=True, text=True, timeout=120)
    log.write_text(done.stdout)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout
    run = linearity.read_run(str(log))
    linearity.check_lines(run)
    return run


def lag_steps(tau):
    """Steps by which the crossing of a staircase falling one step a clock, through a first-order
    lag tau, lies below the level where the input crosses, seen at the falling edges: the sum of
    exp(-(15 ns + j 50 ns) / tau) over the steps taken so far."""
    return math.exp(-STEP_WAIT / tau) / (1 - math.exp(-TCLK / tau))


def crossing(run, conv):
    cross = run["crosses"][(0, conv)]
    return linearity.crossing_level(cross["ramps"], cross["zs"])


@pytest.mark.parametrize("a_p, a_n", [(1.0, 1.0), (1.002, 0.998), (0.998, 1.002)])
def test_line_coupling_mismatch_gives_its_known_shift(line_vvp, tmp_path, a_p, a_n):
    # design review R5: the ramp must fall a_p / a_n times the pixel's 450 mV, so the crossing
    # shifts by (a_n - a_p) / a_n * 0.45 V: -3.607 and +3.593 LSB, and the code moves the other way
    run = run_line(line_vvp, tmp_path, dict(BASE, a_p=a_p, a_n=a_n))
    shift = linearity.line_shift(run, 0)
    assert shift == pytest.approx((a_n - a_p) / a_n * 0.45 / LSB, abs=0.005)
    code = run["lines"][0]["code"]
    assert code - 900 in {0: (-1, 0), 1: (3, 4), -1: (-4, -3)}[int(np.sign(a_p - a_n))]
    # the counter's code is the clocks between the two trips, less the 98 from cal to conv
    assert code == run["crosses"][(0, 1)]["clock"] - run["crosses"][(0, 0)]["clock"] - 98


@pytest.mark.parametrize("tau", [60e-9, 150e-9])
def test_line_known_tau_gives_its_known_delay(line_vvp, tmp_path, tau):
    run = run_line(line_vvp, tmp_path, dict(BASE, tau_top=tau, tau_bot=tau))
    # 1.377 steps at 60 ns, 3.191 at 150 ns, below the auto-zero level 0.6 V in both conversions
    assert (0.6 - crossing(run, 0)) / LSB == pytest.approx(lag_steps(tau), abs=1e-3)
    assert (0.6 - 0.45 - crossing(run, 1)) / LSB == pytest.approx(lag_steps(tau), abs=1e-3)
    assert linearity.line_shift(run, 0) == pytest.approx(0.0, abs=1e-3)


def test_line_delay_move_across_the_input_range_shifts_the_crossing(line_vvp, tmp_path):
    # tau 60 ns at the top and 150 ns at a 0.45 V common-mode drop: the signal crossing comes
    # lag(150 ns) - lag(60 ns) = 1.81 steps later than the reference, a negative shift
    bottom = 60e-9 + (150e-9 - 60e-9) * 0.53 / 0.45
    run = run_line(line_vvp, tmp_path, dict(BASE, tau_top=60e-9, tau_bot=bottom))
    assert linearity.line_shift(run, 0) == pytest.approx(lag_steps(60e-9) - lag_steps(150e-9), abs=0.02)


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.7])
def test_line_reference_phase_rounds_as_predicted(line_vvp, tmp_path, phase):
    # the reference crossing lies 32 - phase + lag steps into cal; at 450.125 mV (f = 0.25) the code
    # is ceil(u + 900.25) - ceil(u): 900 at phase 0, 901 at 0.3 and 900 at 0.7 with tau 100 ns
    u = 32 - phase + lag_steps(100e-9)
    run = run_line(line_vvp, tmp_path, BASE, vin=0.450125, phase=phase)
    assert run["lines"][0]["code"] == math.ceil(u + 900.25) - math.ceil(u)
    assert run["setup"]["phase"] == pytest.approx(phase, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nofile", "phase", "no_input", "short_ramp",
                                    "garbled_phase", "garbled_lines", "garbled_list"])
def test_line_bench_stops_on_a_bad_parameter_file_or_argument(line_vvp, tmp_path, damage):
    path, lines = damaged(tmp_path, damage, "a_n", ("gain_bot", "1O"))
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "vins.txt").write_text("0.45\n0.1x\n")
    arguments = {"phase": ["+vin_start=0.45", "+phase=1.2"], "no_input": [],
                 "short_ramp": ["+vin_start=0.45", "+ramp_steps=10"],
                 "garbled_phase": ["+vin_start=0.45", "+phase=0.3x"],
                 "garbled_lines": ["+vin_start=0.45", "+vin_step=1e-3", "+lines=2.5"],
                 "garbled_list": [f"+vin_file={tmp_path / 'vins.txt'}"]}.get(damage, ["+vin_start=0.45"])
    done = subprocess.run(["vvp", "-n", str(line_vvp),
                           f"+params={tmp_path / 'absent.txt' if damage == 'nofile' else path}", *arguments],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert "line n=" not in done.stdout


def test_line_bench_takes_a_list_of_inputs(line_vvp, tmp_path):
    (tmp_path / "vins.txt").write_text("# inputs, V\n0.45\n0.05\n")
    path = write(tmp_path / "p.txt", BASE)
    done = subprocess.run(["vvp", "-n", str(line_vvp), f"+params={path}", f"+vin_file={tmp_path / 'vins.txt'}"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    log = tmp_path / "lines.log"
    log.write_text(done.stdout)
    run = linearity.read_run(str(log))
    assert [line["code"] for line in run["lines"]] == [900, 100]


def test_linearity_command_fails_on_a_failed_run(line_vvp, tmp_path):
    path = write(tmp_path / "p.txt", BASE)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("k_st ")))
    with pytest.raises(run_linearity.RunError):
        run_linearity.run_lines(str(tmp_path), str(line_vvp), str(path), ["+vin_start=0.45"], "bad", 60)
    assert "FATAL" in (tmp_path / "bad.log").read_text()


def decision_clock(time, vddd=1.2):
    """The decision deck's 50 ns clock: rises in 1 ns from each period's start, falls in 1 ns from
    25 ns, so high (reset) in the first half."""
    phase = time % 50e-9
    return vddd * np.clip(np.minimum(phase / 1e-9, (26e-9 - phase) / 1e-9), 0, 1)


def kicked(time):
    """A clocked node's feedthrough, smooth in time: up to +7 mV late in the low phase, -2 mV just
    after each rising edge; far larger than a microsecond's drift."""
    phase = time % 50e-9
    late = np.where((phase > 30e-9) & (phase < 48e-9), np.sin(np.pi * (phase - 30e-9) / 18e-9) ** 2, 0)
    early = np.where(phase < 3e-9, np.sin(np.pi * phase / 3e-9) ** 2, 0)
    return 7e-3 * late - 2e-3 * early


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return str(path)


@pytest.mark.parametrize("rate", [8.5, -3.0])
def test_clocked_rate_takes_out_the_clock_ripple(rate):
    # over 1 us the node drifts by rate * 1 us (8.5 uV) under 7 mV of clocked kicks; averaged over
    # each clock period the kicks cancel and the fitted slope is the drift's
    time = np.arange(0, 4e-6, 0.1e-9)
    clock = decision_clock(time)
    wave = -0.43 + rate * time + kicked(time)
    got = params.clocked_rate(time, wave, clock, 0.6, 2.95e-6, 3.95e-6 + 1e-9, 20)
    assert got == pytest.approx(rate, rel=0.01)


def test_clocked_rate_counts_its_clock_periods():
    time = np.arange(0, 4e-6, 0.1e-9)
    clock = decision_clock(time)
    with pytest.raises(params.ParamError):
        params.clocked_rate(time, 1e-3 * time, clock, 0.6, 2.95e-6, 3.95e-6 + 1e-9, 19)
    with pytest.raises(params.ParamError):
        params.clocked_rate(time, 1e-3 * time, np.full_like(time, 1.2), 0.6, 2.95e-6, 3.95e-6, 20)


def droop_waves(tmp_path, gate_rate, storage_rate):
    """Synthetic droop runs: the gate nodes apart while the pixel is down and drifting at gate_rate
    then, with no clock;
    the storage nodes 0.43 V apart under the clock's kicks, drifting at storage_rate, with a
    clock that starts at 1.975 us as in the storage run."""
    slow = np.arange(0, params.GATE_STOP, 20e-9)
    # the gate run: coupling moves inp - inn by -0.445 V while the pixel is down, less as the ramp
    # falls, and returns; the drift accrues only while the inputs are apart
    apart = (slow > params.PIX_FALL[1]) & (slow < params.GATE_RETURN)
    ramp = np.clip((slow - params.GATE_FROM) / params.LINE_HOLD, 0, 1)
    drift = gate_rate * np.clip(slow - params.PIX_FALL[1], 0, params.GATE_RETURN - params.PIX_FALL[1])
    gate = write_wave(tmp_path / "droop_gate.dat",
                      {"time": slow, "v(clk)": np.full_like(slow, 1.2),
                       "g": 1e-4 + np.where(apart, -0.445 * (1 - ramp), 0.0) + drift})
    fast = np.arange(0, params.STORE_STOP, 0.1e-9)
    clock = np.where(fast < 1.975e-6, 1.2, decision_clock(fast))
    kicks = np.where(fast < 1.975e-6, 0.0, kicked(fast))
    storage = write_wave(tmp_path / "droop_storage.dat",
                         {"time": fast, "v(clk)": clock, "s": -0.43 + storage_rate * fast + kicks})
    return gate, storage


@pytest.mark.parametrize("gate_rate, storage_rate", [(4.6, 8.5), (-7.2, -1.5)])
def test_droop_figures_give_known_rates_with_their_signs(tmp_path, gate_rate, storage_rate):
    gate, storage = droop_waves(tmp_path, gate_rate, storage_rate)
    droop_g, droop_s = params.droop_figures(gate, storage)
    assert droop_g == pytest.approx(gate_rate, rel=1e-3)
    assert droop_s == pytest.approx(storage_rate, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_column", "short", "stopped_clock"])
def test_droop_figures_refuse_a_bad_wave(tmp_path, damage):
    gate, storage = droop_waves(tmp_path, 4.6, 8.5)
    if damage == "missing":
        storage = str(tmp_path / "absent.dat")
    elif damage == "garbled":
        lines = open(gate).read().splitlines()
        lines[40] = lines[40].replace(" ", " x", 1)
        open(gate, "w").write("\n".join(lines) + "\n")
    elif damage == "no_column":
        waves = params.read_columns(storage)
        storage = write_wave(tmp_path / "droop_storage.dat", {"time": waves["time"], "v(clk)": waves["clk"]})
    elif damage == "short":
        waves = params.read_columns(gate)
        keep = waves["time"] < 40e-6
        gate = write_wave(tmp_path / "droop_gate.dat", {"time": waves["time"][keep], "g": waves["g"][keep]})
    elif damage == "stopped_clock":
        waves = params.read_columns(storage)
        storage = write_wave(tmp_path / "droop_storage.dat", {"time": waves["time"], "v(clk)": np.full_like(waves["time"], 1.2),
                                                              "s": waves["s"]})
    with pytest.raises(params.ParamError):
        params.droop_figures(gate, storage)


def test_latch_stimulus_steps_down_once_a_clock_where_decisions_count():
    ramp, clock, stop, (first, last), jump = params.latch_stimulus()
    values = np.array(ramp.split(), dtype=float).reshape(-1, 2)
    time = np.arange(0, stop, 0.5e-9)
    level = np.interp(time, values[:, 0], values[:, 1])
    edges = np.array([t for t in 25.5e-9 + params.TCLK * np.arange(int(stop / params.TCLK))
                      if first < t < last - 24e-9])
    seen = np.interp(edges, time, level)
    # one LATCH_STEP lower at each counted falling edge but the last, which decides the last step twice
    assert np.allclose(np.diff(seen)[:-1], -params.LATCH_STEP, atol=1e-9)
    assert np.all(np.abs(np.diff(np.diff(values[:, 0]) >= 0)) <= 1) and np.all(np.diff(values[:, 0]) > 0)
    # the clock runs at every counted edge and at the jump's decision, falling 25 ns after each rising edge
    points = clock.replace("{vddd}", "1.2").split()
    clk = np.interp(time, np.array(points[0::2], dtype=float), np.array(points[1::2], dtype=float))
    assert np.all(np.interp(edges + 2e-9, time, clk) < 0.1)
    assert np.interp(jump + 27e-9, time, clk) < 0.1 and np.interp(jump + 20e-9, time, clk) > 1.1
    assert np.interp(jump - 1e-9, time, level) - np.interp(jump + 2e-9, time, level) == pytest.approx(params.JUMP_STEP)


COMMON_KEYS = {"header": "h.spice", "netlist": "n.spice", "root": ".", "drop": 0.53}


def fake_latch_deck(threshold_z, gain=11.7, t_l=5e-9):
    """A stand-in for ngspice on the latch deck: reads the deck's ramp and clock PWLs and writes the
    wave of an ideal latch, z = -gain (ramp - 0.6 V) with no lag, deciding z > threshold_z at each
    falling edge, dec t_l later."""
    def pwl(text, source):
        line = next(line for line in text.splitlines() if line.startswith(source))
        values = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vddd}", "1.2").split()
        return np.array(values[0::2], dtype=float), np.array(values[1::2], dtype=float)

    def run_deck(folder, name, text):
        ramp_t, ramp_v = pwl(text, "Vramp")
        clk_t, clk_v = pwl(text, "Vclk")
        time = np.arange(0, clk_t[-1], 0.1e-9)
        clock = np.interp(time, clk_t, clk_v)
        z = -gain * (np.interp(time, ramp_t, ramp_v) - 0.6)
        edges = params.falling_edges(time, clock, 0.6)
        taken = np.interp(edges - 0.3e-9, time, z) > threshold_z
        index = np.searchsorted(edges + t_l, time, side="right") - 1
        dec = np.where(index >= 0, 1.2 * taken[np.maximum(index, 0)], 0.0)
        wave = name.replace("param_", "") + ".dat"
        write_wave(Path(folder) / wave, {"time": time, "v(clk)": clock, "v(dec)": dec, "z": z})
        return [{"vddd": 1.2}]
    return run_deck


@pytest.mark.parametrize("threshold_z, runs", [(3e-3, 1), (-10e-3, 2), (15e-3, 2), (45e-3, 3), (-30e-3, 3)])
def test_latch_run_moves_its_staircase_towards_the_threshold(tmp_path, monkeypatch, threshold_z, runs):
    monkeypatch.setattr(params, "run_deck", fake_latch_deck(threshold_z))
    vos_l, t_l = params.latch_run(str(tmp_path), COMMON_KEYS)
    # decisions 0.47 mV apart at lp - ln: the threshold lies within half of that of their midpoint
    assert vos_l == pytest.approx(-threshold_z, abs=0.24e-3)
    assert t_l == pytest.approx(5e-9, abs=0.2e-9)
    assert len(list(tmp_path.glob("latch*.dat"))) == runs


@pytest.mark.parametrize("threshold_z", [80e-3, -60e-3])
def test_latch_run_gives_up_beyond_its_staircases(tmp_path, monkeypatch, threshold_z):
    monkeypatch.setattr(params, "run_deck", fake_latch_deck(threshold_z))
    with pytest.raises(params.ParamError):
        params.latch_run(str(tmp_path), COMMON_KEYS)
