"""Input-referred noise estimate of the column, referred to the pixel.

ngspice has no periodic noise analysis and its devices are silent in transient, so the estimate adds,
as a root-sum-square, every sample that is frozen at a switch release or taken at a decision. Frozen
at the az and azo releases, and so common to the reference and the signal conversion: the kT/C of both
sampling capacitors, the preamp's own noise held on the storage capacitors, and the storage switches'
kT/C. Taken at each decision: the preamp's noise during conversion and the latch's first stage. The
preamp and latch terms come from .noise runs of the blocks with their real bias.

The code is k_sig - k_ref, two decisions about 50 us apart: the frozen terms cancel in it and the
per-decision terms enter twice. Two totals are printed under input_uvrms: the code's noise,
sqrt(2) times the per-decision terms, and one comparison's noise, every term once.

The latch term takes the stage-1 differential noise in reset (mostly the reset device's kT/C, frozen
when the clock falls), refers it to the latch input at unity (loads and input pair have similar gm)
and doubles its power for the input pair's noise while it regenerates: an estimate, not a
simulation of the regeneration.

The noise row is judged on the schematic: sampler and bias come from signoff, while the core and its
parts are included here from circuit/, with the core's estimated wire loads, whether or not the core
has been drawn.
"""
import math
import os
import re
import subprocess
import sys

BOLTZMANN = 1.380649e-23
CMIM_F_PER_UM2 = 1.5e-15


class NoiseError(Exception):
    pass


def cmim_farads(netlist, subckt, name):
    """Capacitance of a cap_cmim instance in a subcircuit of the netlist, from its w and l."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == name.lower():
            sizes = dict(re.findall(r"(\bw|\bl)=([0-9.]+)u", line))
            if set(sizes) != {"w", "l"}:
                raise NoiseError(f"{name} in {subckt} has no w and l in um")
            return CMIM_F_PER_UM2 * float(sizes["w"]) * float(sizes["l"])
    raise NoiseError(f"no {name} in subcircuit {subckt}")


def ktc_volts(kelvin, farads):
    return math.sqrt(BOLTZMANN * kelvin / farads)


def terms(kelvin, sampling_cap, storage_cap, results):
    """Every term referred to the pixel, in volts rms, from the .noise results.

    results holds a (coupling from pixel to gate node), gain_out (pixel to outp-outn, storage switches
    on), gain_latch (pixel to lp-ln, switches off), out_rms (outp-outn noise, switches on),
    latch_in_rms (lp-ln noise, switches off) and stage1_rms (the latch's first-stage differential
    noise in reset).
    """
    a = results["a"]
    node_cap = sampling_cap / a
    divider = results["gain_latch"] / results["gain_out"]
    latch_node_cap = storage_cap / divider
    return {
        "cs_ktc_uv": math.sqrt(2) * ktc_volts(kelvin, node_cap) / a,
        "frozen_preamp_uv": results["out_rms"] / results["gain_out"],
        "preamp_uv": results["latch_in_rms"] / results["gain_latch"],
        "cst_ktc_uv": math.sqrt(2) * ktc_volts(kelvin, latch_node_cap) / results["gain_latch"],
        "latch_uv": math.sqrt(2) * results["stage1_rms"] / results["gain_latch"],
    }


FROZEN = ("cs_ktc_uv", "frozen_preamp_uv", "cst_ktc_uv")
PER_DECISION = ("preamp_uv", "latch_uv")


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def totals(parts):
    """The code's noise and one comparison's noise, in the units of the parts."""
    missing = [name for name in FROZEN + PER_DECISION if name not in parts]
    if missing:
        raise NoiseError(f"missing terms: {', '.join(missing)}")
    decision = root_sum_square(parts[name] for name in PER_DECISION)
    frozen = root_sum_square(parts[name] for name in FROZEN)
    return {"code": math.sqrt(2) * decision, "comparison": math.hypot(frozen, decision)}


DECK = """noise of the column blocks
.include {header}
.include {netlist}
.include {root}/circuit/preamp.spice
.include {root}/circuit/azstore.spice
.include {root}/circuit/latch.spice
.include {root}/circuit/core.spice
.option num_threads=1
Vdd vdd 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Ven en 0 {{vddd}}
Xbias en vdd 0 vaz vbp vcm vrl vbl bias
Vpix pgen 0 dc 0.9 ac 1
Rpix pgen pix 10k noisy=0
Vramp rgen 0 0.6
Rramp rgen ramp 2k noisy=0
Cramp ramp 0 5p
* held nodes: a silent 10 Gohm gives each a DC level near its auto-zero value; 1 Tohm let gate
* leakage of a picoampere move them by a volt
Rhp inp vaz 10G noisy=0
Rhn inn vaz 10G noisy=0
Rlp xcore.lp vrl 10G noisy=0
Rln xcore.ln vrl 10G noisy=0
Vaz az 0 0
Vazo azo 0 {azo}
Vclk clk 0 {{vddd}}
Xsam pix ramp inp inn az vaz vdd vddd 0 sampler
Xcore inp inn clk azo dec vbp vcm vrl vbl vdd vddd 0 core
.include {root}/circuit/core_wireload.spice
.control
ac lin 1 10k 10k
let a = abs(v(inp)-v(inn))
let gout = abs(v(xcore.outp)-v(xcore.outn))
let glat = abs(v(xcore.lp)-v(xcore.ln))
echo "result a=$&a gain_out=$&gout gain_latch=$&glat"
noise v({output}) Vpix dec 20 100 10g
setplot noise2
echo "result rms=$&onoise_total"
.endc
.end
"""


def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"^Error|fatal", log, re.M):
        raise NoiseError(f"ngspice failed on {name}, see {name}.log")
    return parse_results(log, name)


def parse_results(log, name):
    results = {}
    for line in log.splitlines():
        if line.startswith("result "):
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                try:
                    results[key] = float(value)
                except ValueError as error:
                    raise NoiseError(f"{name}: cannot read '{item}'") from error
    for key in ("a", "gain_out", "gain_latch", "rms"):
        if key not in results:
            raise NoiseError(f"{name}: no {key} in the log")
        if not results[key] > 0:
            raise NoiseError(f"{name}: {key} is not positive")
    return results


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    root = os.getcwd()
    netlist = open(netlist_path).read()
    sampling_cap = cmim_farads(netlist, "sampler", "XCP")
    with open(os.path.join(root, "circuit", "azstore.spice")) as handle:
        storage_cap = cmim_farads(handle.read(), "azstore", "XCP")
    init = os.path.join(folder, ".spiceinit")
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(init, "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(pdk, model)}\n")
    common = {"header": header, "netlist": netlist_path, "root": root}
    stored = run_deck(folder, "noise_stored", DECK.format(azo="{vddd}", output="xcore.outp,xcore.outn", **common))
    converting = run_deck(folder, "noise_conversion", DECK.format(azo="0", output="xcore.lp,xcore.ln", **common))
    stage1 = run_deck(folder, "noise_stage1", DECK.format(azo="0", output="xcore.xlat.xn,xcore.xlat.xp", **common))
    results = {
        "a": converting["a"],
        "gain_out": stored["gain_out"],
        "gain_latch": converting["gain_latch"],
        "out_rms": stored["rms"],
        "latch_in_rms": converting["rms"],
        "stage1_rms": stage1["rms"],
    }
    parts = terms(kelvin, sampling_cap, storage_cap, results)
    for name, value in parts.items():
        print(f"{name} = {1e6 * value:.1f}")
    both = totals(parts)
    print(f"code_uvrms = {1e6 * both['code']:.1f}")
    print(f"comparison_uvrms = {1e6 * both['comparison']:.1f}")
    print(f"input_uvrms = {1e6 * both['code']:.1f}")
    print(f"input_uvrms = {1e6 * both['comparison']:.1f}")
    source = math.sqrt(ktc_volts(kelvin, 1e-12) ** 2 + ktc_volts(kelvin, 5e-12) ** 2)
    print(f"bench_sources_uv = {1e6 * source:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise error: {error}", file=sys.stderr)
        sys.exit(1)
