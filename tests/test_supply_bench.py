# ------------------------------------------------------------------------------
# test_supply_bench.py    supply bench against an ammeter in RO
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from jalstimsizer import netlist
from jalstimsizer.gmid import run_ngspice
from jalstimsizer.kit import model_library, read_sizes

LIMIT_UA = 0.1

HEADER = """* {title}
.lib {library} tt
.include {netlist}
.temp 27
.param vdd=1.8
"""

# First point of the bench, region 1 at RL 100 kOhm with VST low
AMMETER = """* off current through an ammeter in RO
.lib {library} tt
.include {netlist}
.temp 27
Vcc  vcc  0 5.04
Vdd  vdd  0 1.8
Vst  vst  0 0
Iref vdd  iref 2u
Xdut vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl   vro2 0 100k
.control
op
let ammeter_ua = i(v.xdut.vro) * 1e6
print ammeter_ua
.endc
.end
"""


def simulate(deck, folder):
    code, log = run_ngspice(deck, folder, folder.name, AssertionError)
    text = log.read_text()
    assert code == 0, text[-2000:]
    return text


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)", text, re.M)]


def bench(netlist_path, folder, root):
    deck = (root / "blocks/stim_driver/benches/supply.sp").read_text()
    header = HEADER.format(title="supply", library=model_library(), netlist=netlist_path)
    return figures(simulate(header + deck, folder), "off_current_ua")


def without_pullup(root, folder):
    """The driver rendered from a template with the removed_pullup fault applied."""
    shutil.copytree(root / "jalstimsizer/templates", folder / "jalstimsizer/templates")
    patch = root / "tests/faults/removed_pullup.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(patch)], check=True)
    with pytest.MonkeyPatch.context() as patcher:
        patcher.setattr(netlist, "TEMPLATES", folder / "jalstimsizer/templates")
        text = netlist.render(read_sizes(root / "blocks/stim_driver/sizes.toml"), "stim_driver")
    assert "XMPU" not in text
    return text


def measured(text, root, factory, name):
    """Bench figures and the ammeter reading, both on the netlist text given."""
    folder = factory.mktemp(name)
    whole = folder / "stim_driver.spice"
    whole.write_text(text)

    # RO split by a 0 V source, so the current through it is read directly
    split = folder / "split.spice"
    split.write_text(text.replace("XRO vro1 vro2 vss", "Vro vro1 ro_sense 0\nXRO ro_sense vro2 vss"))
    assert "Vro vro1" in split.read_text()

    currents = bench(whole, folder / "bench", root)
    ammeter = simulate(AMMETER.format(library=model_library(), netlist=split), folder / "ammeter")
    return currents, figures(ammeter, "ammeter_ua")[0]


@pytest.fixture(scope="module")
def design(root, tmp_path_factory):
    text = (root / "blocks/stim_driver/stim_driver.spice").read_text()
    return measured(text, root, tmp_path_factory, "supply")


@pytest.fixture(scope="module")
def fault(root, tmp_path_factory):
    text = without_pullup(root, tmp_path_factory.mktemp("removed_pullup"))
    return measured(text, root, tmp_path_factory, "supply_fault")


# The design's drop over RO is a fraction of a microvolt, below ngspice's
# vntol, but the bench and the ammeter still agree closely.
def test_design_matches_ammeter(design):
    currents, through_ammeter = design
    assert len(currents) == 8
    assert currents[0] == pytest.approx(through_ammeter, rel=0.25)


def test_design_holds_the_limit(design):
    currents, _ = design
    assert all(0 <= current <= LIMIT_UA for current in currents)


def test_fault_matches_ammeter(fault):
    currents, through_ammeter = fault
    assert len(currents) == 8
    assert through_ammeter > 1
    assert currents[0] == pytest.approx(through_ammeter, rel=0.25)


def test_fault_breaks_the_limit(fault):
    currents, _ = fault
    assert min(currents) > LIMIT_UA
