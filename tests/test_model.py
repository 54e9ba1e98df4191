"""Tests of the real-number model (model/comparator.sv), its parameter runs' measurements and the
delay agreement figure."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.decision import decision_delay
from model import params, run_model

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


@needs_icarus
@pytest.mark.parametrize("damage", ["missing", "garbled", "trailing", "unknown", "twice", "nofile"])
def test_bad_parameter_file_stops_the_model(tmp_path, damage):
    vvp = build(tmp_path, DECISION_TB, top="decision_tb")
    path = write(tmp_path / "p.txt", BASE)
    lines = path.read_text().splitlines()
    if damage == "missing":
        lines = [line for line in lines if not line.startswith("k_st ")]
    elif damage == "garbled":
        lines = [("tau_top abc" if line.startswith("tau_top ") else line) for line in lines]
    elif damage == "trailing":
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
