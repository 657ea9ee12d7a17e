# ------------------------------------------------------------------------------
# test_load_bench.py    load bench against a second measurement
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from jalstimsizer.benches import deck_text
from jalstimsizer.kit import model_library

HEADER = """* {title}
.lib {library} tt
.include {netlist}
.temp 27
.param vdd=1.8
"""

AMMETER = """* load point through an ammeter
.lib {library} tt
.include {netlist}
.temp 27
Vcc  vcc  0 {vcc}
Vdd  vdd  0 1.8
Vst  vst  0 1.8
Iref vdd  iref {iref}
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Vsense vro2 sense 0
Rl   sense 0 {load}
.control
op
let ammeter_ua = i(vsense) * 1e6
let pin_v = v(iref)
let drop_v = v(vro1) - v(vro2)
print ammeter_ua pin_v drop_v
.endc
.end
"""


def ngspice(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", text, re.M)]


@pytest.fixture(scope="module")
def runs(root, tmp_path_factory, bench_parameters):
    library = model_library()
    netlist = root / "blocks/stim_driver/stim_driver.spice"
    bench = deck_text(root / "blocks/stim_driver/benches/load.sp")
    folder = tmp_path_factory.mktemp("load")
    bench_out = ngspice(HEADER.format(title="load", library=library, netlist=netlist) + bench, folder)
    second = tmp_path_factory.mktemp("ammeter")
    first = {"vcc": bench_parameters["region1_vcc"], "iref": bench_parameters["iref_a"],
             "load": bench_parameters["region1_low"]}
    ammeter_out = ngspice(AMMETER.format(library=library, netlist=netlist, **first), second)
    return bench_out, ammeter_out


def test_first_point_matches_ammeter(runs):
    bench_out, ammeter_out = runs
    currents = figures(bench_out, "iout_ua")
    assert len(currents) == 8
    through_ammeter = figures(ammeter_out, "ammeter_ua")[0]
    assert currents[0] == pytest.approx(through_ammeter, rel=1e-3)


def test_headroom_matches_pin(runs):
    bench_out, ammeter_out = runs
    headroom = figures(bench_out, "iref_headroom_v")[0]
    pin = figures(ammeter_out, "pin_v")[0]
    assert headroom == pytest.approx(1.8 - pin, abs=2e-3)
    assert 0 < headroom < 1.8


def test_sense_resistance_matches_ammeter(runs):
    bench_out, ammeter_out = runs
    resistances = figures(bench_out, "ro_kohm")
    assert len(resistances) == 8
    drop = figures(ammeter_out, "drop_v")[0]
    through_ammeter = figures(ammeter_out, "ammeter_ua")[0]
    assert resistances[0] == pytest.approx(drop / through_ammeter * 1e3, rel=1e-3)
    assert 1.7 < resistances[0] < 2.3
