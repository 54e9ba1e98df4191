"""bench/array_load.inc against the blocks' own netlists, and the bias settling figure."""
import pathlib
import re
import shutil

import pytest

from measure.column import settle_worst
from measure.waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# (block file, subcircuit, devices in the block) -> (array load device, copies in the array)
# The array holds the other 639 columns; a pair of sides is one device with m=1278.
PAIRS = [
    ("sampler.spice", "sampler", ["XCP"], "CCSP", 639),
    ("sampler.spice", "sampler", ["XCN"], "CCSN", 639),
    ("sampler.spice", "sampler", ["XSP"], "XSAP", 639),
    ("sampler.spice", "sampler", ["XSN"], "XSAN", 639),
    ("azstore.spice", "azstore", ["XCP", "XCN"], "CCST", 1278),
    ("azstore.spice", "azstore", ["XSP", "XSN"], "XSR", 1278),
    ("preamp.spice", "preamp", ["XCOP", "XCON"], "CCO", 1278),
    ("preamp.spice", "preamp", ["XM5", "XM6"], "XMT", 1278),
    ("preamp.spice", "preamp", ["XM3", "XM4"], "XMP", 1278),
    ("preamp.spice", "preamp", ["XMPB"], "XMPB", 639),
    ("preamp.spice", "preamp", ["XMB"], "XMPR", 639),
    ("latch.spice", "latch", ["XMT"], "XML", 639),
    ("latch.spice", "latch", ["XMFQ", "XMFQB"], "XMLF", 1278),
    ("latch.spice", "latch", ["XMC"], "XMLC", 639),
    ("latch.spice", "latch", ["XMRS"], "XMLR", 639),
]


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * (1e6 if match.group(2) == "meg" else SCALE[match.group(2)])


def devices(path, subckt):
    """Instance name -> its key=value parameters, within one subcircuit of a netlist."""
    lines = pathlib.Path(path).read_text().splitlines()
    found, inside = {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() in "XCRM":
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, text = word.split("=", 1)
                    params[key.lower()] = value(text)
            found[words[0]] = params
    if not found:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    return found


def size(params, where):
    """Width, length, fingers, each required (a capacitor's w and l are in um in the load)."""
    try:
        return params["w"], params["l"], params.get("ng", 1.0)
    except KeyError as error:
        raise ValueError(f"{where}: no {error}") from error


def mismatches(circuit, load):
    """Each array device whose size or count is more than 5% from its block's devices."""
    found = []
    array = devices(load, "array_load")
    for block, subckt, names, ours, copies in PAIRS:
        theirs = devices(pathlib.Path(circuit) / block, subckt)
        if ours not in array:
            raise ValueError(f"{load}: no {ours}")
        w, l, ng = size(array[ours], ours)
        if ours.startswith("C"):
            w, l = w * 1e-6, l * 1e-6
        if array[ours].get("m") != copies:
            found.append(f"{ours}: m={array[ours].get('m')}, not {copies}")
        for name in names:
            if name not in theirs:
                raise ValueError(f"{block}: no {name}")
            bw, bl, bng = size(theirs[name], f"{block} {name}")
            for what, a, b in (("w", w, bw), ("l", l, bl)):
                if abs(a / b - 1) > 0.05:
                    found.append(f"{ours} {what}={a:g} against {block} {name} {what}={b:g}")
            if not ours.startswith(("C", "XMP")) and ng != bng:
                found.append(f"{ours} ng={ng:g} against {block} {name} ng={bng:g}")
    return found


def test_array_load_follows_the_blocks():
    assert mismatches(ROOT / "circuit", ROOT / "bench" / "array_load.inc") == []


@pytest.mark.parametrize("block, device, key", [
    ("sampler.spice", "XCN", "w"), ("azstore.spice", "XCP", "l"),
    ("preamp.spice", "XM5", "l"), ("latch.spice", "XMFQB", "w"),
])
def test_a_size_change_in_a_block_fails(tmp_path, block, device, key):
    # one device of the block 10% larger in w or l
    shutil.copytree(ROOT / "circuit", tmp_path / "circuit")
    path = tmp_path / "circuit" / block
    lines = path.read_text().splitlines()
    for k, line in enumerate(lines):
        if line.startswith(device + " "):
            match = re.search(rf" {key}=([0-9.]+)u", line)
            lines[k] = line.replace(match.group(0), f" {key}={1.1 * float(match.group(1)):.4g}u")
            break
    else:
        raise AssertionError(f"{block} has no {device}")
    path.write_text("\n".join(lines) + "\n")
    assert mismatches(tmp_path / "circuit", ROOT / "bench" / "array_load.inc")


def test_missing_block_fails(tmp_path):
    shutil.copytree(ROOT / "circuit", tmp_path / "circuit")
    (tmp_path / "circuit" / "azstore.spice").unlink()
    with pytest.raises(OSError):
        mismatches(tmp_path / "circuit", ROOT / "bench" / "array_load.inc")


def test_garbled_block_fails(tmp_path):
    shutil.copytree(ROOT / "circuit", tmp_path / "circuit")
    path = tmp_path / "circuit" / "preamp.spice"
    path.write_text(path.read_text().replace("w=0.5u l=19.5u", "w=0.5x l=19.5u"))
    with pytest.raises(ValueError):
        mismatches(tmp_path / "circuit", ROOT / "bench" / "array_load.inc")


# array wiring capacitor -> the schematic wire load of the same net (circuit/core_wireload.spice)
WIRES = [("Clpw", "Cwlp"), ("Cow", "Cwop")]


def plain_caps(path, names):
    """Name -> value of the named two-terminal capacitors."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] in names:
            found[words[0]] = value(words[3])
    return found


def wire_mismatches(wireload, load):
    ours = plain_caps(load, [a for a, _ in WIRES])
    theirs = plain_caps(wireload, [b for _, b in WIRES])
    found = []
    for a, b in WIRES:
        if a not in ours or b not in theirs:
            raise ValueError(f"no {a} in {load} or no {b} in {wireload}")
        if abs(ours[a] / theirs[b] - 1) > 0.05:
            found.append(f"{a}={ours[a]:g} against {b}={theirs[b]:g}")
    return found


def test_array_wiring_follows_the_core_wire_loads():
    assert wire_mismatches(ROOT / "circuit" / "core_wireload.spice",
                           ROOT / "bench" / "array_load.inc") == []


def test_a_wire_load_change_fails(tmp_path):
    path = tmp_path / "core_wireload.spice"
    path.write_text((ROOT / "circuit" / "core_wireload.spice").read_text()
                    .replace("xcore.lp 0 14f", "xcore.lp 0 28f"))
    assert wire_mismatches(path, ROOT / "bench" / "array_load.inc") == ["Clpw=1.4e-14 against Cwlp=2.8e-14"]


def test_missing_wire_load_fails(tmp_path):
    path = tmp_path / "core_wireload.spice"
    path.write_text("* empty\n")
    with pytest.raises(ValueError):
        wire_mismatches(path, ROOT / "bench" / "array_load.inc")


def test_settle_worst_takes_the_largest_either_order():
    a = {"line": 1, "vaz_mv": -0.4, "vrl_mv": 0.2, "ramp_mv": 3.0}
    b = {"line": 2, "vaz_mv": 0.1, "vrl_mv": -0.9, "ramp_mv": -5.0}
    assert settle_worst([a, b]) == (0.9, 5.0)
    assert settle_worst([b, a]) == (0.9, 5.0)


def test_settle_record_without_a_field_fails():
    with pytest.raises(MeasureError):
        settle_worst([{"line": 1, "vaz_mv": 0.1, "ramp_mv": 0.0}])
