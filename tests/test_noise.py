import math

import pytest

from measure import noise

NETLIST = """.subckt sampler pix ramp inp inn az vaz vdd vddd vss
XCP pix inp cap_cmim w=25.8u l=25.8u
.ends sampler
.subckt azstore outp outn lp ln azo vrl vdd vddd vss
XCP lp outp cap_cmim w=5.8u l=5.8u
.ends azstore
"""


def test_ktc_of_one_picofarad():
    # kT/C at 300 K on 1 pF is 64.4 uV
    assert noise.ktc_volts(300.0, 1e-12) == pytest.approx(64.36e-6, rel=1e-3)


def test_cmim_from_netlist():
    assert noise.cmim_farads(NETLIST, "sampler", "XCP") == pytest.approx(0.998e-12, rel=1e-3)
    assert noise.cmim_farads(NETLIST, "azstore", "XCP") == pytest.approx(50.5e-15, rel=1e-2)


def test_missing_capacitor_fails():
    with pytest.raises(noise.NoiseError):
        noise.cmim_farads(NETLIST, "latch", "XCP")


def test_terms_refer_to_the_pixel():
    results = {"a": 0.5, "gain_out": 10.0, "gain_latch": 5.0, "out_rms": 1e-3,
               "latch_in_rms": 2e-3, "stage1_rms": 1e-3}
    parts = noise.terms(300.0, 1e-12, 50e-15, results)
    # both 1 pF sides, on a node of 2 pF (a = 0.5), referred back through a = 0.5
    assert parts["cs_ktc_uv"] == pytest.approx(math.sqrt(2) * 45.5e-6 / 0.5, rel=1e-2)
    assert parts["frozen_preamp_uv"] == pytest.approx(100e-6)
    assert parts["preamp_uv"] == pytest.approx(400e-6)
    # storage node of 100 fF (divider 0.5), both sides, over the gain of 5
    assert parts["cst_ktc_uv"] == pytest.approx(math.sqrt(2) * 203.5e-6 / 5, rel=1e-2)
    assert parts["latch_uv"] == pytest.approx(math.sqrt(2) * 1e-3 / 5)


def test_root_sum_square():
    assert noise.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


def test_garbled_log_fails():
    with pytest.raises(noise.NoiseError):
        noise.parse_results("result a=0.97 gain_out=twelve\n", "deck")


def test_missing_result_fails():
    with pytest.raises(noise.NoiseError):
        noise.parse_results("result a=0.97 gain_out=12 gain_latch=7\n", "deck")


def test_code_and_comparison_totals():
    # frozen terms 30, 40, 0 (50 together), per-decision 60 and 80 (100 together)
    parts = {"cs_ktc_uv": 30.0, "frozen_preamp_uv": 40.0, "cst_ktc_uv": 0.0,
             "preamp_uv": 60.0, "latch_uv": 80.0}
    both = noise.totals(parts)
    assert both["code"] == pytest.approx(100.0 * math.sqrt(2))
    assert both["comparison"] == pytest.approx(math.hypot(50.0, 100.0))
    # frozen terms cancel in the code: moving one changes only the comparison
    parts["cs_ktc_uv"] = 300.0
    assert noise.totals(parts)["code"] == pytest.approx(100.0 * math.sqrt(2))
    assert noise.totals(parts)["comparison"] > 300.0


def test_missing_term_fails():
    with pytest.raises(noise.NoiseError):
        noise.totals({"cs_ktc_uv": 30.0, "preamp_uv": 60.0, "latch_uv": 80.0})


def test_storage_cap_read_from_the_schematic():
    with open("circuit/azstore.spice") as handle:
        farads = noise.cmim_farads(handle.read(), "azstore", "XCP")
    # 24.5u x 24.5u at the kit's 1.5 fF/um2: about 900 fF
    assert 850e-15 < farads < 950e-15
