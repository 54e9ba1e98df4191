import math
import os
import tomllib

from measure import sweeps

PREAMP_LOG = """No. of Data Rows : 3
cm_drop = 0
gain = 13.4255
out_cm = 0.908639
cm_drop = 0.53
gain = 13.2962
gain_flatness_pct = 0.963486
"""


def run_folder(tmp_path, name, files):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    for file, text in files.items():
        (folder / file).write_text(text)
    return str(folder)


def test_known_run_gives_known_row(tmp_path):
    folder = run_folder(tmp_path, "ff_hot_low", {"run.log": PREAMP_LOG})
    run = sweeps.read_run("preamp", "ff_hot_low", folder)
    assert run.ok and run.figures["gain"] == [13.4255, 13.2962]
    row = sweeps.table_row(run)
    assert row.startswith("| ff_hot_low | preamp | gain 13.43, 13.3; gain_flatness_pct 0.9635 | met |  |")


def test_gain_outside_either_end_is_a_miss_named_by_its_worst():
    gain = sweeps.LIMITS["preamp"][0]
    for values in ([7.9, 12.0, 21.0], [21.0, 12.0, 7.5]):
        worst, met, note = sweeps.judge(gain, values)
        assert not met and worst == min(values, key=lambda value: min(value - 8, 20 - value))
    assert sweeps.judge(gain, [12.0, 7.5])[0] == 7.5
    assert sweeps.judge(gain, [21.5, 12.0])[0] == 21.5
    assert sweeps.judge(gain, [8.0, 20.0])[1]


def test_worst_phase_margin_and_delay_in_both_orders():
    margin = sweeps.LIMITS["cmloop"][0]
    assert sweeps.judge(margin, [80.0, 44.0]) == (44.0, False, "phase_margin_deg 44 against at least 45 deg")
    assert sweeps.judge(margin, [44.0, 80.0])[0] == 44.0
    delay = sweeps.LIMITS["decision"][0]
    assert sweeps.judge(delay, [510.0, 180.0])[:2] == (510.0, False)
    assert sweeps.judge(delay, [180.0, 510.0])[:2] == (510.0, False)
    assert sweeps.judge(delay, [180.0, 250.0])[:2] == (250.0, True)


def test_a_missed_limit_and_an_aim_are_apart(tmp_path):
    text = "gain = 21.2\ngain = 19.0\ngain_flatness_pct = 1.5\n"
    run = sweeps.read_run("preamp", "ss_bcs", run_folder(tmp_path, "ss_bcs", {"run.log": text}))
    assert not run.fault and run.misses == ["gain 21.2 against 8 to 20 V/V"]
    assert run.aims == ["gain_flatness_pct 1.5 against at most 1 %"]
    assert "MISS: gain 21.2" in sweeps.table_row(run)


def test_missing_folder_is_a_failed_run(tmp_path):
    run = sweeps.read_run("latch", "ss_cold", str(tmp_path / "absent"))
    assert not run.ok and run.fault == "not run"
    assert "FAILED RUN: not run" in sweeps.table_row(run)


def test_garbled_or_missing_figure_is_a_failed_run(tmp_path):
    garbled = run_folder(tmp_path, "a", {"run.log": "settle_us = nan\n"})
    assert sweeps.read_run("startup", "a", garbled).fault == "settle_us not measured"
    silent = run_folder(tmp_path, "b", {"run.log": "Note: Simulation executed\n"})
    assert sweeps.read_run("latch", "b", silent).fault == "decision_errors not printed"
    broken = run_folder(tmp_path, "c", {"run.log": "decision_errors = 0\nError: measure tdec failed\n"})
    assert "Error: measure tdec failed" in sweeps.read_run("latch", "c", broken).fault


def test_post_bench_without_post_log_fails(tmp_path):
    folder = run_folder(tmp_path, "tt", {"run.log": "line vin=0.45 skipped=884\n"})
    run = sweeps.read_run("hold", "tt", folder)
    assert run.fault.startswith("the post script did not run")


def test_seed_record_counts_misses_and_absent_seeds(tmp_path):
    base = tmp_path / "spec" / "transfer"
    base.mkdir(parents=True)
    runs = []
    for seed, error in ((1, 0.0), (2, -2.0), (3, None)):
        point = f"tt vin=0.45 sample {seed}"
        folder = base / sweeps.folder_name(point)
        if error is not None:
            folder.mkdir()
            (folder / "run.log").write_text("line vin=0.45\n")
            (folder / "post.log").write_text(f"vin_mv = 450\nraw_code = {16 + int(error)}\nvalid = 1\nrange_err = 0\ncode_error_lsb = {error:g}\nshift_lsb = 0.2\n")
        runs.append(sweeps.read_run("transfer", point, str(folder)))
    meta = {"command": "signoff sim", "commit": "abc1234", "changed": [], "seconds": 60, "netlists": "extracted core",
            "started": "now"}
    text, _ = sweeps.seeds_record({"tt": (meta, runs), "ss_cold": (None, []), "ff_hot": (None, [])}, 3)
    assert "| tt | 2 of 3 | 1 | -2 (2) | -1, 1.41 | seed 2 (-2) |" in text
    assert "- tt seed 3: not run" in text
    assert "| transfer/ss_cold | not run |" in text


def test_generated_configuration_keeps_locked_corners_and_drops_rows():
    project = {"include": "signoff/groundquiet.limits.toml", "library": {"cells": ["core"]},
               "bench": [{"name": "latch", "deck": "bench/latch.sp"}], "spec": [{"name": "x"}]}
    limits = {"kind": "models", "kit": "ihp-sg13g2", "models": {"no_liberty": "reason"}, "spec": [{"name": "y"}],
              "corner": [{"name": name, "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vddd": 1.2}}
                         for name in ("tt", "ss_cold", "ff_hot")]}
    config = tomllib.loads(sweeps.to_toml(sweeps.crossing_config(project, limits)))
    assert "include" not in config and "spec" not in config
    names = [corner["name"] for corner in config["corner"]]
    assert names[:3] == ["tt", "ss_cold", "ff_hot"] and names.count("ss_cold") == 1
    apart = next(corner for corner in config["corner"] if corner["name"] == "ff_hot_apart")
    assert (apart["vdd"], apart["params"]["vddd"], apart["temp"], apart["res"]) == (1.32, 1.08, 100, "bcs")
    assert config["bench"] == project["bench"]


def test_parse_marks_non_numbers():
    found = sweeps.parse_figures("gain = 12.5\ngain = abc\nline vin=0.45 skipped=3\n")
    assert found["gain"][0] == 12.5 and math.isnan(found["gain"][1]) and "line" not in found


def test_decision_printed_as_window_length_is_no_decision(tmp_path):
    log = "crossing at=8.6E-06 end=9.2E-06\ncrossing at=1.01063E-05 end=1.07E-05\n"
    post = "delay_ns = 450.50\ndelay_ns = 593.70\nramp_kick_uv = 14\n"
    run = sweeps.read_run("decision", "ff", run_folder(tmp_path, "ff", {"run.log": log, "post.log": post}))
    assert run.misses == ["delay_ns 593.7 against at most 500 ns",
                          "no decision within the window at 1 of 2 crossings (k = 1; printed as the window's length)"]
    post = "delay_ns = 450.50\ndelay_ns = 444.20\nramp_kick_uv = 14\n"
    run = sweeps.read_run("decision", "tt", run_folder(tmp_path, "tt", {"run.log": log, "post.log": post}))
    assert run.ok


def test_stopped_sweep_names_unfinished_and_unstarted_seeds(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "ROOT", str(tmp_path))
    part = tmp_path / sweeps.OUT / "transfer" / "tt"
    base = part / "spec" / "transfer"
    done, cut = base / "tt_vin_0.45_sample_1", base / "tt_vin_0.45_sample_2"
    for folder in (done, cut):
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("line vin=0.45\n")
    (done / "post.log").write_text("raw_code = 16\nvalid = 1\nrange_err = 0\ncode_error_lsb = 0\nshift_lsb = 0.2\n")
    (part / "sweep.json").write_text('{"returncode": 143, "stopped": true}')
    (part / "signoff.out").write_text("")
    points = [f"tt vin=0.45 sample {seed}" for seed in (1, 2, 3)]
    _, runs = sweeps.collect("transfer/tt", ["transfer"], points)
    assert [run.fault for run in runs] == ["", "not run to its end: the sweep was stopped at its time limit",
                                           "not started: the sweep was stopped at its time limit"]
