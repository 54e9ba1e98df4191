"""Sweeps run outside CI: the crossings of the specification's ranges, and the transfer bench's seeds.

    python3 -m measure.sweeps crossings [--part blocks,hold] [--jobs 4] [--table-only]
    python3 -m measure.sweeps transfer-seeds [--samples 30] [--corners tt,ss_cold,ff_hot] [--jobs 4] [--table-only]

Both generate build/crossings.toml: the kind, kit and three corners of the locked limits file,
the crossing corners below, and the [library], [[cell]], [spice] and [[bench]] parts of
signoff/groundquiet.toml, with no rows. `signoff sim` runs the benches on it; the figures are read
from each run's run.log and post.log and judged here against the specification's limits. A run
whose folder, log or judged figure is missing is a failure, never a pass. Each part writes
sweep.json beside its runs (command, commit, tree state, wall time, netlists); the records
doc/crossings.md and doc/transfer_seeds.md are written from those folders.
"""
import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROJECT = "signoff/groundquiet.toml"
LIMITS_FILE = "signoff/groundquiet.limits.toml"
CONFIG = "build/crossings.toml"
SEEDS_CONFIG = "build/transfer_seeds.toml"
# The latch bench instantiates the latch, which the project lists as a cell no longer since the core
# was drawn; a second configuration lists circuit/latch.spice as a schematic cell for it alone.
LATCH_CONFIG = "build/crossings_latch.toml"
OUT = "build/sweeps"
LOCKED = ("tt", "ss_cold", "ff_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|measure error")


@dataclasses.dataclass(frozen=True)
class Condition:
    name: str
    words: str
    process: str
    vdd: float
    vddd: float
    temp: float
    passives: str

    def corner(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp,
                "res": self.passives, "cap": self.passives, "hbt": self.passives, "params": {"vddd": self.vddd}}


# The specification's crossings. The first is the locked ss_cold itself, run by its own name.
CONDITIONS = [
    Condition("ss_cold", "slow and cold", "ss", 1.08, 1.08, -20, "wcs"),
    Condition("ff_hot_low", "fast and hot at low supply (R7)", "ff", 1.08, 1.08, 100, "bcs"),
    Condition("ff_hot_apart", "fast and hot, vdd high, vddd low", "ff", 1.32, 1.08, 100, "bcs"),
    Condition("ss_cold_apart", "slow and cold, vdd low, vddd high", "ss", 1.08, 1.32, -20, "wcs"),
    Condition("ff_wcs", "fast devices, slow passives, typical supply and temperature", "ff", 1.2, 1.2, 27, "wcs"),
    Condition("ss_bcs", "slow devices, fast passives, typical supply and temperature", "ss", 1.2, 1.2, 27, "bcs"),
    Condition("ff_hot_wcs", "ff_hot with slow passives", "ff", 1.32, 1.32, 100, "wcs"),
    Condition("ss_cold_bcs", "ss_cold with fast passives", "ss", 1.08, 1.08, -20, "bcs"),
]
BLOCK_BENCHES = ["preamp", "latch", "startup", "cmloop", "decision"]
HOLD_CORNERS = ["tt", "ss_cold"]
# the same benches at two locked corners that CI also runs, to read the crossings against
REFERENCE_BENCHES = ["preamp", "startup", "cmloop", "decision"]
# the decision bench on the core's schematic, to tell the drawn core's share of its delay
SCHEMATIC_CORNERS = ["tt", "ff_hot_apart"]


@dataclasses.dataclass(frozen=True)
class Limit:
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    aim: bool = False  # a plan's aim, reported apart from the specification's limits

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)


LIMITS = {
    "preamp": [Limit("gain", 8, 20, "V/V"), Limit("gain_flatness_pct", max=1, unit="%", aim=True)],
    "latch": [Limit("decision_errors", max=0)],
    "startup": [Limit("settle_us", max=10, unit="us")],
    "cmloop": [Limit("phase_margin_deg", min=45, unit="deg")],
    "decision": [Limit("delay_ns", max=500, unit="ns"), Limit("ramp_kick_uv", max=100, unit="uV")],
    "hold": [Limit("code_error_lsb", -1.5, 1.5, "LSB"), Limit("shift_lsb", -0.5, 0.5, "LSB")],
    "transfer": [Limit("code_error_lsb", -1.5, 1.5, "LSB"), Limit("shift_lsb", -0.5, 0.5, "LSB")],
}
# printed beside the judged figures
REPORTED = {
    "preamp": [],
    "latch": ["delay_ns", "offset_mv", "hysteresis_mv"],
    "startup": [],
    "cmloop": [],
    "decision": ["delay_mean_ns", "column_uw", "avdd_variation_pct"],
    "hold": ["raw_code", "valid", "range_err", "held_us", "gate_shift_uv", "storage_shift_uv",
             "other_shift_uv"],
    "transfer": ["raw_code", "valid", "range_err", "gate_shift_uv", "storage_shift_uv", "other_shift_uv"],
}
POSTS = {"decision", "hold", "transfer"}


# ---- configuration ----

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise TypeError(f"no TOML for {value!r}")


def to_toml(config):
    """Top-level values, then tables, then arrays of tables; tables inside them inline."""
    lines = [f"{key} = {toml_value(value)}" for key, value in config.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict))]
    for key, value in config.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
    for key, value in config.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for entry in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


def crossing_config(project, limits, conditions=CONDITIONS, extra_cells=()):
    config = {"kind": limits["kind"], "kit": limits["kit"], "models": dict(limits["models"])}
    corners = [dict(corner) for corner in limits["corner"]]
    names = {corner["name"] for corner in corners}
    missing = [name for name in LOCKED if name not in names]
    if missing:
        raise SystemExit(f"{LIMITS_FILE} lacks the corners {', '.join(missing)}")
    corners += [condition.corner() for condition in conditions if condition.name not in names]
    config["corner"] = corners
    for key in ("library", "spice", "cell", "bench"):
        if key in project:
            config[key] = project[key]
    for key in ("library", "bench"):
        if key not in config:
            raise SystemExit(f"{PROJECT} has no [{key}]")
    if extra_cells:
        config["library"] = dict(config["library"], cells=[*config["library"]["cells"], *extra_cells])
    return config


def freeze_layouts(project, folder):
    """Copy each cell's layout into folder and point the cell at the copy, so that every run of one
    sweep simulates the same drawing while the tree's build/layout is rebuilt."""
    for cell in project.get("cell", []):
        if "layout" in cell:
            source = os.path.join(ROOT, cell["layout"])
            if not os.path.exists(source):
                raise SystemExit(f"{cell['layout']} is missing: run make layout first")
            copy = os.path.join(folder, f"{cell['name']}.gds")
            os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
            shutil.copyfile(source, os.path.join(ROOT, copy))
            cell["layout"] = copy
    return project


def write_config(path=CONFIG, extra_cells=(), frozen=None):
    with open(os.path.join(ROOT, PROJECT), "rb") as stream:
        project = tomllib.load(stream)
    with open(os.path.join(ROOT, LIMITS_FILE), "rb") as stream:
        limits = tomllib.load(stream)
    if frozen:
        project = freeze_layouts(project, frozen)
    text = "# Generated by measure/sweeps.py for runs outside CI; corners: the locked three and the crossings\n"
    text += to_toml(crossing_config(project, limits, extra_cells=extra_cells))
    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as stream:
        stream.write(text)
    tomllib.loads(text)
    return path


# ---- reading runs ----

def parse_figures(text):
    """{name: [values]} of the lines 'name = number'; nan where the value is no number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            number = re.fullmatch(NUMBER, match[2])
            found.setdefault(match[1].lower(), []).append(float(match[2]) if number else math.nan)
    return found


def judge(limit, values):
    """(worst value, met, note). A missing or unmeasured figure is not met."""
    if not values:
        return None, False, f"{limit.figure} not printed"
    if any(math.isnan(value) for value in values):
        return math.nan, False, f"{limit.figure} not measured"
    worst = min(values, key=limit.margin)
    met = limit.margin(worst) >= 0
    return worst, met, "" if met else f"{limit.figure} {worst:g} against {limit.text()}"


@dataclasses.dataclass
class Run:
    bench: str
    where: str
    folder: str
    figures: dict = dataclasses.field(default_factory=dict)
    fault: str = ""
    misses: list = dataclasses.field(default_factory=list)
    aims: list = dataclasses.field(default_factory=list)
    seconds: float = None
    part: str = ""

    @property
    def ok(self):
        return not self.fault and not self.misses


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def read_run(bench, where, folder, fault=""):
    """The figures of one run folder, judged. A missing log, an error or a missing figure is a failure."""
    run = Run(bench, where, folder)
    logs = {name: os.path.join(folder, name) for name in ("run.log", "post.log")}
    if not os.path.isdir(folder) or not os.path.exists(logs["run.log"]):
        run.fault = fault or "not run"
        return run
    texts = {}
    for name, path in logs.items():
        if os.path.exists(path):
            with open(path, errors="replace") as stream:
                texts[name] = stream.read()
    started = os.path.join(folder, "run.log.cmd")
    if os.path.exists(started):
        ended = max(os.path.getmtime(path) for path in logs.values() if os.path.exists(path))
        run.seconds = ended - os.path.getmtime(started)
    for text in texts.values():
        for name, values in parse_figures(text).items():
            run.figures.setdefault(name, []).extend(values)
    problems = [line for text in texts.values() for line in error_lines(text)]
    if bench in POSTS and "post.log" not in texts:
        problems.insert(0, "the post script did not run")
    if fault:
        problems = [re.sub(r"; see \S+$", "", fault)]
    if problems:
        run.fault = "; ".join(list(dict.fromkeys(problems))[:2])[:240]
    for limit in LIMITS[bench]:
        worst, met, note = judge(limit, run.figures.get(limit.figure, []))
        if not met:
            (run.aims if limit.aim else run.misses).append(note)
    if bench == "decision" and not run.fault:
        run.misses += undecided(texts.get("run.log", ""), run.figures.get("delay_ns", []))
    if not run.fault and run.misses and any(note.endswith(("not printed", "not measured")) for note in run.misses):
        run.fault = "; ".join(note for note in run.misses if note.endswith(("not printed", "not measured")))
    return run


def undecided(log, delays):
    """measure.decision prints the window's length as the delay when no clock edge in the window saw
    dec high. Such crossings, named from the deck's 'crossing at=T end=T' lines, are no decision."""
    windows = [1e9 * (float(end) - float(at)) for at, end in re.findall(rf"(?m)^crossing at=({NUMBER}) end=({NUMBER})", log)]
    if len(windows) != len(delays):
        return [f"{len(delays)} delays for {len(windows)} crossings"]
    none = [index for index, (delay, window) in enumerate(zip(delays, windows)) if abs(delay - window) < 0.5]
    if not none:
        return []
    return [f"no decision within the window at {len(none)} of {len(windows)} crossings (k = {', '.join(map(str, none))}; "
            "printed as the window's length)"]


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


def signoff_faults(text):
    """{label: summary} of signoff sim's lines for runs that failed."""
    faults = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) (.+?): (.*)$", line)
        if not match or line.startswith(("row ", "Not a sign-off")):
            continue
        summary = match[3]
        if "runs failed" in summary or not re.match(r"\w+=", summary):
            faults[(match[1], match[2])] = summary
    return faults


def netlists(text):
    """What signoff sim says it simulated, from its last line."""
    match = re.search(r"(?m)^Not a sign-off\. ([^;]*);", text)
    if not match:
        return "unknown (signoff sim printed no netlist line)"
    schematic = re.match(r"Schematic of (.*)", match[1])
    if not schematic:
        return match[1]
    core = "the core from its schematic" if re.search(r"\bcore\b", schematic[1]) else "any core extracted"
    return f"schematic of {schematic[1]}; {core}"


# ---- running ----

def git(*words):
    done = subprocess.run(["git", "-C", ROOT, *words], capture_output=True, text=True)
    return done.stdout if done.returncode == 0 else None


def tree_state():
    """(commit, paths that differ from it): 'git status --porcelain' lines are 'XY path'."""
    commit = (git("rev-parse", "--short", "HEAD") or "unknown").strip()
    changed = [line[3:] for line in (git("status", "--porcelain") or "").splitlines() if len(line) > 3]
    return commit, changed


def layout_state(config):
    """The layouts that a configuration points at, with their hashes and times."""
    try:
        with open(os.path.join(ROOT, config), "rb") as stream:
            cells = tomllib.load(stream).get("cell", [])
    except (OSError, ValueError):
        return "configuration unreadable"
    words = []
    for cell in cells:
        if "layout" in cell:
            path = os.path.join(ROOT, cell["layout"])
            if not os.path.exists(path):
                words.append(f"{cell['layout']} missing")
                continue
            with open(path, "rb") as stream:
                digest = hashlib.sha256(stream.read()).hexdigest()[:12]
            built = time.strftime("%H:%M UTC", time.gmtime(os.path.getmtime(path)))
            words.append(f"{cell['layout']} sha256 {digest}, dated {built}")
    return "; ".join(words) or "no layout"


def simulate(part, benches, corners, jobs, at=(), samples=None, config=CONFIG, schematic=False, until=None):
    """One signoff sim over benches and corners into build/sweeps/PART; writes sweep.json there.

    At the time until (seconds since the epoch) signoff is stopped, and its runs that had not ended
    are recorded as not run."""
    out = os.path.join(OUT, part)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(jobs), "--out", out]
    for item in at:
        command += ["--at", item]
    if samples:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    commit, changed = tree_state()
    layout = layout_state(config)
    print(" ".join(command), flush=True)
    start, stopped = time.time(), False
    # signoff empties its out folder first, so its output waits beside it
    aside = os.path.join(ROOT, OUT, part.replace("/", "_") + ".out")
    os.makedirs(os.path.dirname(aside), exist_ok=True)
    with open(aside, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, text=True)
        while process.poll() is None:
            if until and time.time() > until and not stopped:
                process.send_signal(signal.SIGTERM)
                stopped = True
            time.sleep(2)
    seconds = time.time() - start
    with open(aside) as stream:
        text = stream.read()
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    os.replace(aside, os.path.join(ROOT, out, "signoff.out"))
    meta = {"command": " ".join(command), "commit": commit, "changed": changed, "returncode": process.returncode,
            "stopped": stopped, "seconds": round(seconds), "netlists": netlists(text), "layout": layout,
            "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(start))}
    with open(os.path.join(ROOT, out, "sweep.json"), "w") as stream:
        json.dump(meta, stream, indent=1)
    print(text[-2000:], flush=True)
    return meta


def read_part(part):
    """(meta, signoff output) of a part that ran, or (None, '')."""
    folder = os.path.join(ROOT, OUT, part)
    try:
        with open(os.path.join(folder, "sweep.json")) as stream:
            meta = json.load(stream)
        with open(os.path.join(folder, "signoff.out")) as stream:
            return meta, stream.read()
    except (OSError, ValueError):
        return None, ""


def collect(part, benches, points):
    """Runs of a part for each bench and point label, judged; absent ones as failures."""
    meta, text = read_part(part)
    faults = signoff_faults(text)
    runs = []
    for bench in benches:
        for point in points:
            folder = os.path.join(ROOT, OUT, part, "spec", bench, folder_name(point))
            fault = "" if meta else "part not run"
            label = re.sub(r" sample \d+$", "", point) + (" mismatch" if " sample " in point else "")
            if (bench, label) in faults and " sample " not in point:
                fault = fault or f"signoff: {faults[(bench, label)]}"
            run = dataclasses.replace(read_run(bench, point, folder, fault), part=part)
            stopped = meta and (meta.get("stopped") or meta.get("returncode") in (-15, 143))
            if stopped and run.fault == "not run":
                run.fault = "not started: the sweep was stopped at its time limit"
            elif stopped and run.fault and not os.path.exists(os.path.join(folder, "post.log" if bench in POSTS else "run.log")):
                run.fault = "not run to its end: the sweep was stopped at its time limit"
            runs.append(run)
    return meta, runs


# ---- records ----

def shown(values):
    if not values:
        return "none"
    text = [f"{value:.4g}" for value in values]
    if len(values) <= 3:
        return ", ".join(text)
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)} values)"


def figures_text(run):
    names = [limit.figure for limit in LIMITS[run.bench]] + REPORTED[run.bench]
    return "; ".join(f"{name} {shown(run.figures[name])}" for name in names if name in run.figures)


def measured_misses(run):
    return [note for note in run.misses if not note.endswith(("not printed", "not measured"))]


def result_text(run):
    if run.fault:
        misses = measured_misses(run)
        return "FAILED RUN: " + run.fault.replace("|", "/") + ("; as printed, MISS: " + "; ".join(misses) if misses else "")
    if run.misses:
        return "MISS: " + "; ".join(run.misses)
    return "met"


def table_row(run, condition=""):
    seconds = f"{run.seconds:.0f}" if run.seconds is not None else ""
    aims = "; ".join(run.aims) or ""
    bench = run.bench + {"/latch": " (schematic latch)", "/schematic": " (schematic core)"}.get(run.part[run.part.rfind("/"):], "")
    return f"| {condition or run.where} | {bench} | {figures_text(run)} | {result_text(run)} | {aims} | {seconds} |"


def extraction(part):
    """The extracted core that a part simulated, as signoff kept it in netlists/core.spice."""
    path = os.path.join(ROOT, OUT, part, "netlists", "core.spice")
    if not os.path.exists(path) or not os.path.isdir(os.path.join(ROOT, OUT, part, "cells", "core")):
        return "no extracted core"
    with open(path, "rb") as stream:
        digest = hashlib.sha256(stream.read()).hexdigest()[:12]
    return f"extracted core, netlist sha256 {digest}"


def part_line(name, meta):
    if meta is None:
        return f"| {name} | not run | | | | |"
    tree = f"yes, {len(meta['changed'])} paths: {', '.join(meta['changed'])}" if meta["changed"] else "no"
    layout = f" ({meta['layout']})" if meta.get("layout") else ""
    if meta.get("stopped") or meta.get("returncode") in (-15, 143):
        layout += "; stopped at its time limit"
    plain = re.search(r"[Ss]chematic of ([^;]*)", meta["netlists"])
    cells = f"schematic: {plain[1]}; " if plain else f"{meta['netlists']}; "
    return (f"| {name} | `{meta['command']}` | {meta['commit']} | {tree} | {cells}{extraction(name)}{layout} | "
            f"{meta['seconds']} s, {meta['started']} |")


HEADER = ["| part | command | commit | uncommitted changes | netlists | wall time, start |", "|---|---|---|---|---|---|"]


def crossings_record(parts):
    """The text of doc/crossings.md from {part: (meta, runs)}."""
    lines = ["# Crossing runs", "",
             "Generated by `make crossings` (`python3 -m measure.sweeps crossings`) from the run folders under",
             "build/sweeps/crossings; not edited by hand. Each block's shortest bench, once at each crossing of the",
             "specification's ranges, outside CI, on build/crossings.toml: the locked corners, the crossings below,",
             "and the cells and benches of signoff/groundquiet.toml, with no rows; the limits are judged here.",
             "The core is the extraction of its layout; sampler and bias are schematics. The netlists column names",
             "the layout each part used (the tree's layout was rebuilt between parts).", "",
             "Parts: reference, the same benches at the locked tt and ff_hot, to read the crossings against;",
             "blocks, the crossings (ss_cold is the locked corner itself); hold, the whole-length hold line at tt",
             "and ss_cold (design review R13); schematic, the",
             "decision bench on the core's schematic (signoff sim --schematic) at tt and ff_hot_apart, to tell",
             "the drawn core's share of the decision delay. The latch bench includes circuit/latch.spice itself",
             "and so simulates the schematic latch: the drawn core is extracted whole. Part latch, asked for by",
             "name, runs it on build/crossings_latch.toml, which lists the latch as a schematic cell (for a bench",
             "that instantiates the latch without including it).", "",
             *HEADER]
    lines += [part_line(f"crossings/{name}", meta) for name, (meta, _) in parts.items()]
    lines += ["", "## Conditions", "", "| condition | what | process | vdd | vddd | temp | res, cap, hbt |", "|---|---|---|---|---|---|---|",
              "| tt | typical (locked) | tt | 1.2 | 1.2 | 27 | typ |"]
    lines += [f"| {c.name} | {c.words} | {c.process} | {c.vdd:g} | {c.vddd:g} | {c.temp:g} | {c.passives} |" for c in CONDITIONS]
    lines += ["", "## Limits", "", "| bench | figure | limit |", "|---|---|---|"]
    lines += [f"| {bench} | {limit.figure} | {limit.text()}" + (" (plan aim, R8; not a row)" if limit.aim else "") + " |"
              for bench in BLOCK_BENCHES + ["hold"] for limit in LIMITS[bench]]
    lines += ["", "Every printed value of a judged figure is judged; the worst is named in a miss.", "",
              "## Runs", "", "| condition | bench | figures | result | plan aims missed | wall s |", "|---|---|---|---|---|---|"]
    runs = [run for _, part_runs in parts.values() for run in part_runs]
    lines += [table_row(run, run.where) for run in runs]
    misses = [run for run in runs if measured_misses(run)]
    failed = [run for run in runs if run.fault]
    aims = [run for run in runs if run.aims and not run.fault]
    lines += ["", "## Misses", ""]
    lines += [f"- {run.bench} at {run.where}: {'; '.join(measured_misses(run))}" + " (in a failed run)" * bool(run.fault)
              for run in misses] or ["None."]
    lines += ["", "## Plan aims missed", ""]
    lines += [f"- {run.bench} at {run.where}: {'; '.join(run.aims)}" for run in aims] or ["None."]
    lines += ["", "## Failed or not run", ""]
    lines += [f"- {run.bench} at {run.where}: {run.fault}" for run in failed] or ["None."]
    return "\n".join(lines) + "\n", runs


def seeds_record(parts, samples):
    lines = ["# Transfer bench over mismatch seeds", "",
             "Generated by `make transfer-seeds` (`python3 -m measure.sweeps transfer-seeds`) from the run folders under",
             f"build/sweeps/transfer; not edited by hand. The transfer bench at vin = 0.45 V over {samples} fixed mismatch",
             "seeds (signoff's samples 1 to N) at each locked corner (design review R6), on the generated configuration",
             "named in each command: the locked corners and the cells and benches of signoff/groundquiet.toml, no rows.",
             "The core is the extraction of its layout; sampler and bias are schematics. The netlists column names the",
             "layout each part used; a sweep now copies build/layout/core.gds once at its start so that its corners share one.",
             "Code error is after the counter's correction; a miss is |error| > 1.5 LSB.", "", *HEADER]
    lines += [part_line(f"transfer/{name}", meta) for name, (meta, _) in parts.items()]
    lines += ["", "## Summary", "", "| corner | seeds run | failed or not run | worst error, LSB (seed) | mean, sigma, LSB | misses |",
              "|---|---|---|---|---|---|"]
    all_runs = []
    for name, (meta, runs) in parts.items():
        good = [run for run in runs if not run.fault]
        errors = [(run.figures["code_error_lsb"][0], run.where) for run in good]
        worst = max(errors, key=lambda pair: abs(pair[0]), default=None)
        values = [error for error, _ in errors]
        spread = f"{sum(values) / len(values):.3g}, " + (f"{_sigma(values):.3g}" if len(values) > 1 else "") if values else ""
        misses = [f"seed {_seed(run.where)} ({run.figures['code_error_lsb'][0]:g})" for run in good if run.misses]
        lines.append(f"| {name} | {len(good)} of {len(runs)} | {len(runs) - len(good)} | "
                     + (f"{worst[0]:g} ({_seed(worst[1])})" if worst else "none") + f" | {spread} | {', '.join(misses) or 'none'} |")
        all_runs += runs
    lines += ["", "## Seeds", "", "| corner | seed | code_error_lsb | raw_code | valid | range_err | result | wall s |",
              "|---|---|---|---|---|---|---|---|"]
    for run in all_runs:
        figure = lambda name: shown(run.figures.get(name, []))
        seconds = f"{run.seconds:.0f}" if run.seconds is not None else ""
        lines.append(f"| {run.where.split()[0]} | {_seed(run.where)} | {figure('code_error_lsb')} | {figure('raw_code')} | "
                     f"{figure('valid')} | {figure('range_err')} | {result_text(run)} | {seconds} |")
    failed = [run for run in all_runs if run.fault]
    lines += ["", "## Failed or not run", ""]
    lines += [f"- {run.where.split()[0]} seed {_seed(run.where)}: {run.fault}" for run in failed] or ["None."]
    return "\n".join(lines) + "\n", all_runs


def _seed(point):
    match = re.search(r"sample (\d+)$", point)
    return match[1] if match else "?"


def _sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def write_doc(path, text):
    with open(os.path.join(ROOT, path), "w") as stream:
        stream.write(text)
    print(f"wrote {path}")


def crossings(args):
    parts = [part for part in args.part.split(",") if part]
    if not args.table_only:
        need_layout(args)
        write_config(frozen=os.path.join(OUT, "crossings", "layout"))
        if "blocks" in parts:
            simulate("crossings/blocks", BLOCK_BENCHES, [condition.name for condition in CONDITIONS], args.jobs)
        if "reference" in parts:
            simulate("crossings/reference", REFERENCE_BENCHES, ["tt", "ff_hot"], args.jobs)
        if "schematic" in parts:
            simulate("crossings/schematic", ["decision"], SCHEMATIC_CORNERS, args.jobs, schematic=True)
        if "latch" in parts:
            write_config(LATCH_CONFIG, ["latch"])
            simulate("crossings/latch", ["latch"], ["tt"] + [condition.name for condition in CONDITIONS], args.jobs,
                     config=LATCH_CONFIG)
        if "hold" in parts:
            simulate("crossings/hold", ["hold"], HOLD_CORNERS, min(args.jobs, len(HOLD_CORNERS)))
    found = {"reference": collect("crossings/reference", REFERENCE_BENCHES, ["tt", "ff_hot"]),
             "blocks": collect("crossings/blocks", BLOCK_BENCHES, [condition.name for condition in CONDITIONS]),
             "latch": collect("crossings/latch", ["latch"], ["tt"] + [condition.name for condition in CONDITIONS]),
             "hold": collect("crossings/hold", ["hold"], HOLD_CORNERS),
             "schematic": collect("crossings/schematic", ["decision"], SCHEMATIC_CORNERS)}
    # the latch part is asked for by name only; shown when it ran
    if found["latch"][0] is None and "latch" not in parts:
        del found["latch"]
    text, runs = crossings_record(found)
    write_doc("doc/crossings.md", text)
    return report(runs)


def transfer_seeds(args):
    corners = [corner for corner in args.corners.split(",") if corner]
    points = lambda corner: [f"{corner} vin=0.45 sample {sample}" for sample in range(1, args.samples + 1)]
    if not args.table_only:
        need_layout(args)
        write_config(SEEDS_CONFIG, frozen=os.path.join(OUT, "transfer", "layout"))
        for corner in corners:
            simulate(f"transfer/{corner}", ["transfer"], [corner], args.jobs, at=["vin=0.45"], samples=args.samples,
                     until=deadline(args.until), config=SEEDS_CONFIG)
    found = {corner: collect(f"transfer/{corner}", ["transfer"], points(corner)) for corner in LOCKED}
    text, runs = seeds_record(found, args.samples)
    write_doc("doc/transfer_seeds.md", text)
    return report(runs)


def deadline(text):
    """Seconds since the epoch of today's HH:MM UTC, or None."""
    if not text:
        return None
    hours, minutes = map(int, text.split(":"))
    now = time.gmtime()
    return time.mktime((now.tm_year, now.tm_mon, now.tm_mday, hours, minutes, 0, 0, 0, 0)) - time.timezone


def need_layout(args):
    if not os.path.exists(os.path.join(ROOT, "build/layout/core.gds")):
        raise SystemExit("build/layout/core.gds is missing: run make layout first")


def report(runs):
    failed = sum(bool(run.fault) for run in runs)
    missed = sum(bool(run.misses) and not run.fault for run in runs)
    print(f"runs = {len(runs)}, met = {len(runs) - failed - missed}, missed = {missed}, failed or not run = {failed}")
    return 1 if failed or missed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("crossings")
    one.add_argument("--part", default="reference,blocks,hold,schematic",
                     help="some of reference, blocks, latch, hold, schematic")
    two = sub.add_parser("transfer-seeds")
    two.add_argument("--samples", type=int, default=30)
    two.add_argument("--corners", default=",".join(LOCKED))
    two.add_argument("--until", help="stop signoff at this time of day, HH:MM UTC, and record what did not run")
    for each in (one, two):
        each.add_argument("--jobs", type=int, default=4, help="simulations at once")
        each.add_argument("--table-only", action="store_true", help="write the record from the runs on disk")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    return crossings(args) if args.what == "crossings" else transfer_seeds(args)


if __name__ == "__main__":
    sys.exit(main())
