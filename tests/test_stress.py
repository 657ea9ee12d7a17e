# ------------------------------------------------------------------------------
# test_stress.py    stress bench ratings, run deck and failures
# ------------------------------------------------------------------------------

import csv
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from jalstimsizer.crossings import spice_options
from jalstimsizer.designs.stim_driver import assess, read_conditions
from jalstimsizer.kit import model_library, read_sizes
from jalstimsizer.stress import (Device, StressError, main, prepare, read_cell,
                                 read_condition, stress, worst)

# The simulator options are sign-off's: at ngspice's default reltol the
# level shifter's nanosecond edges leave a switch's drain 7 V high on one
# step of the stress bench, which a tighter run does not show.
HEADER = """* kit at tt
.lib {library} tt
.option {options}
.temp 27
.param vdd=1.8
"""

TERMINALS = {
    "mos": ("d", "g", "s", "b"),
    "mim": ("c0", "c1"),
    "poly": ("r0", "r1", "body"),
}


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    options = spice_options(ROOT / "signoff/stim_driver.toml")
    path.write_text(HEADER.format(library=model_library(), options=options))
    return path


@pytest.fixture(scope="module")
def nfet_run(root, header, tmp_path_factory):
    """The one-nfet bench run once: its folder, findings and printed lines."""
    cases = root / "tests" / "cases" / "stress"
    folder = tmp_path_factory.mktemp("one_nfet")
    said = []
    findings = stress(cases / "one_nfet_bench.sp", cases / "one_nfet.spice", header, folder,
                      27, "one_nfet", "dnw", "sub", said.append)
    return folder, findings, said


def fractions(device, voltages, samples=None):
    """Worst fraction of every pair of one device, keyed by pair name."""
    findings = worst([device], voltages, "dnw", "sub", samples)
    return {finding.pair.name: finding.fraction for finding in findings}


def lone(model, kind, nets=None):
    return Device("x1", model, nets or TERMINALS[kind])


def single(values):
    return {"only": {net: np.array([volts]) for net, volts in values.items()}}


# ---- Hand calculation --------------------------------------------------------
# d 7 V, g 3 V, s 1 V, b 0.5 V, deep n-well 9 V, substrate 0 V
EXPECTED = {
    "gs": 2 / 5.5, "gd": 4 / 5.5, "gb": 2.5 / 5.5, "ds": 6 / 10.5, "db": 6.5 / 10.5,
    "bs": 0.5 / 5.5, "pwell-dnw": 8.5 / 10.5, "dnw-sub": 9 / 10.5,
}
VOLTAGES = {"d": 7, "g": 3, "s": 1, "b": 0.5, "dnw": 9, "sub": 0}


def test_nfet_pairs_by_hand():
    found = fractions(lone("nfet_g5v0d10v5", "mos"), single(VOLTAGES))
    assert found == pytest.approx(EXPECTED)


def test_swapped_drain_and_source_read_alike():
    device = lone("nfet_g5v0d10v5", "mos", ("s", "g", "d", "b"))
    assert fractions(device, single(VOLTAGES)) == pytest.approx(EXPECTED)


def test_nfet_op_in_ngspice(nfet_run):
    _, findings, said = nfet_run
    by_pair = {(finding.pair.device, finding.pair.name): finding.fraction for finding in findings}
    expected = {("xm1", name): value for name, value in EXPECTED.items() if name != "dnw-sub"}
    expected[("deep_nwell", "dnw-sub")] = EXPECTED["dnw-sub"]
    expected[("xr1", "r0-r1")] = 0
    assert by_pair == pytest.approx(expected, abs=1e-5)
    assert "rated_fraction = 0.8571" in said


# ---- Ratings -----------------------------------------------------------------
# Each case puts one pair just over its rating and then just under it, with
# every other pair of the device below its own.
RATINGS = [
    ("gate_drain", "nfet_g5v0d10v5", "mos", "gd", "d",
     {"d": 5.51, "g": 0, "s": 0, "b": 0, "dnw": 5, "sub": 0}, 5.49),
    ("drain_source", "nfet_g5v0d10v5", "mos", "ds", "d",
     {"d": 10.51, "g": 5.25, "s": 0, "b": 0.5, "dnw": 5, "sub": 0.5}, 10.49),
    ("body_source", "nfet_g5v0d10v5", "mos", "bs", "s",
     {"d": 5.6, "g": 3, "s": 5.51, "b": 0, "dnw": 5, "sub": 0}, 5.49),
    ("thin_gate_body", "nfet_01v8", "mos", "gb", "g",
     {"d": 0.5, "g": 1.96, "s": 0.5, "b": 0, "dnw": 5, "sub": 0}, 1.94),
    ("pwell_deep_nwell", "nfet_g5v0d10v5", "mos", "pwell-dnw", "dnw",
     {"d": 0, "g": 0, "s": 0, "b": 0, "dnw": 10.51, "sub": 0.5}, 10.49),
    ("nwell_substrate", "pfet_g5v0d10v5", "mos", "nwell-sub", "b",
     {"d": 10.51, "g": 10.51, "s": 10.51, "b": 10.51, "dnw": 5, "sub": 0}, 10.49),
    ("deep_nwell_substrate", "cap_mim_m3_1", "mim", "dnw-sub", "dnw",
     {"c0": 0, "c1": 0, "dnw": 10.51, "sub": 0}, 10.49),
    ("mim", "cap_mim_m3_1", "mim", "c0-c1", "c0",
     {"c0": 5.01, "c1": 0, "dnw": 5, "sub": 0}, 4.99),
    ("poly", "res_high_po_0p35", "poly", "r0-r1", "r0",
     {"r0": 5.01, "r1": 0, "body": 0, "dnw": 5, "sub": 0}, 4.99),
]


@pytest.mark.parametrize("model, kind, pair, net, over, under",
                         [case[1:] for case in RATINGS], ids=[case[0] for case in RATINGS])
def test_rating_edges(model, kind, pair, net, over, under):
    device = lone(model, kind)
    above = fractions(device, single(over))
    assert above[pair] > 1
    assert max(above, key=above.get) == pair
    assert sorted(above.values())[-2] < 1

    below = fractions(device, single({**over, net: under}))
    assert max(below.values()) < 1


def test_body_tracks_source_of_pfet():
    device = lone("pfet_g5v0d10v5", "mos")
    # the higher channel end is the source of a PMOS
    volts = {"d": 3.0, "g": 4.0, "s": 9.0, "b": 9.0, "dnw": 9, "sub": 0}
    found = fractions(device, single(volts))
    assert found["bs"] == 0
    assert found["db"] == pytest.approx(6 / 10.5)
    assert found["gs"] == pytest.approx(5 / 5.5)


# ---- Worst pick --------------------------------------------------------------
@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_of_two_devices_and_conditions(order):
    upper = Device("xc1", "cap_mim_m3_1", ("top", "mid"))
    lower = Device("xc2", "cap_mim_m3_1", ("mid", "bot"))
    conditions = {
        "first": {"top": [4.0, 4.2], "mid": [0.5, 0.4], "bot": [0, 0]},
        "second": {"top": [4.9, 4.6], "mid": [4.0, 4.8], "bot": [0, 0]},
    }
    labels = {"first": ["op 1", "op 2"], "second": ["tran 1 at 1 us", "tran 1 at 2 us"]}
    ordered = {name: {net: np.array(values) for net, values in conditions[name].items()}
               for name in order}
    for devices in ([upper, lower], [lower, upper]):
        findings = worst(devices, ordered, "top", "bot", labels)
        top = findings[0]
        assert (top.pair.device, top.condition, top.sample) == ("xc2", "second", "tran 1 at 2 us")
        assert top.fraction == pytest.approx(4.8 / 5.0)
        upper_best = max((finding for finding in findings if finding.pair.device == "xc1"),
                         key=lambda finding: finding.fraction)
        assert (upper_best.condition, upper_best.sample) == ("first", "op 2")
        assert upper_best.volts == pytest.approx(3.8)


# ---- Leakage sources ---------------------------------------------------------
@pytest.mark.parametrize("temp, expected", [
    (125, {"Ileak_pwell1 vcc xdut.pw1 100p", "Ileak_pwell2 vcc xdut.pw2 100p",
           "Ileak_nwell1 xdut.nw1 vss 100p", "Ileak_nwell2 vdd vss 100p"}),
    (27, set()),
])
def test_leakage_sources(cases, header, temp, expected):
    _, _, _, text, count = prepare(cases / "stress/wells_bench.sp", cases / "stress/wells.spice",
                                   header, temp, "wells")
    assert set(re.findall(r"^Ileak\S* .*$", text, re.M)) == expected
    assert count == len(expected)


# ---- Failures ----------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("garbled", "cannot read"),
    ("nokit", "nokit, which has no rating"),
    ("ideal_r", "r1 is no kit device"),
])
def test_bad_netlist_fails(cases, name, message):
    with pytest.raises(StressError, match=message):
        read_cell(cases / f"stress/{name}.spice", name)


def test_missing_voltage_fails():
    volts = dict(VOLTAGES)
    del volts["b"]
    with pytest.raises(StressError, match="no voltage of net b"):
        fractions(lone("nfet_g5v0d10v5", "mos"), single(volts))


def test_missing_vector_fails(nfet_run):
    folder, _, _ = nfet_run
    with pytest.raises(StressError, match=r"no vector v\(xdut.nowhere\)"):
        read_condition(folder / "single.raw", {"d": "d", "nowhere": "xdut.nowhere"})


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(StressError, match="wrote no raw file"):
        read_condition(tmp_path / "single.raw", {"d": "d"})


@pytest.mark.parametrize("bench, message", [
    ("failing_bench", "ngspice failed"),
    ("unwritten_bench", "never: ngspice wrote no raw file"),
])
def test_failed_run_exits_nonzero(cases, header, tmp_path, bench, message):
    run = subprocess.run(
        [sys.executable, "-m", "jalstimsizer.stress", str(cases / f"stress/{bench}.sp"),
         "--netlist", str(cases / "stress/one_nfet.spice"), "--header", str(header),
         "--dir", str(tmp_path), "--temp", "27", "--cell", "one_nfet",
         "--deep-well", "dnw", "--substrate", "sub"],
        capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert message in run.stderr
    assert "rated_fraction" not in run.stdout


def test_missing_setting_exits_nonzero(cases, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit) as stop:
        main([str(cases / "stress/one_nfet_bench.sp"), "--netlist", "x", "--header", "x",
              "--dir", "x"])
    assert stop.value.code != 0


# ---- Bench on the driver -----------------------------------------------------
def committed_ladder(block):
    sizes = read_sizes(block / "sizes.toml")
    ladder = sizes["ladder"]
    return sizes, (ladder["depth"], ladder["protect_tap"], ladder["cap_w"])


def rated_fraction(said):
    figures = [line for line in said if " = " in line]
    assert len(figures) == 1 and figures[0].startswith("rated_fraction = ")
    return float(figures[0].split(" = ")[1])


def test_stress_bench_on_schematic(root, header, headroom, tmp_path):
    said = []
    block = root / "blocks/stim_driver"
    stress(block / "benches/stress.sp", block / "stim_driver.spice", header, tmp_path, 27,
           echo=said.append)
    with (tmp_path / "stress_worst.csv").open() as handle:
        conditions = {row["condition"] for row in csv.DictReader(handle)}
    assert conditions == {"regions", "ripple", "open_electrode", "shorted_electrode",
                          "iref_raised", "vcc_steps", "vcc_ramp", "vcc_droop", "vdd_absent"}
    simulated = rated_fraction(said)
    assert simulated <= 1.0

    # The equations are a bound, so they may read above the bench but not
    # below it by more than 5 % of the rating.
    assert headroom.worst[0] >= simulated - 0.05, (headroom.worst, simulated)


def test_stress_without_second_ladder_capacitor(root, header, tables, tmp_path):
    """A copy without XCL2, the capacitor from tap1 to the protect tap, so
    that the tap swings through the lower chain alone."""
    block = root / "blocks/stim_driver"
    text = (block / "stim_driver.spice").read_text()
    copy = tmp_path / "stim_driver.spice"
    copy.write_text(re.sub(r"^XCL2 .*\n", "", text, flags=re.M))
    assert copy.read_text() != text

    said = []
    stress(block / "benches/stress.sp", copy, header, tmp_path, 27, echo=said.append)
    simulated = rated_fraction(said)
    sizes, ladder = committed_ladder(block)
    predicted = assess(sizes, tables, read_conditions(block), ladder, missing=(1,))
    assert predicted.worst[0] >= simulated - 0.05, (predicted.worst, simulated)
