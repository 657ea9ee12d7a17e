# ------------------------------------------------------------------------------
# test_layout.py    Magic layout script of the stimulus driver
# ------------------------------------------------------------------------------

import re
import shutil
from collections import Counter

import pytest

from jalstimsizer.layout import LayoutError, MODELS, draw, multiplicity, read_netlist, script

PORTS = ["vcc", "vdd", "vss", "vst", "iref", "vro1", "vro2"]


@pytest.fixture
def block(root):
    return root / "blocks" / "stim_driver"


@pytest.fixture
def copy(block, tmp_path):
    target = tmp_path / "stim_driver"
    target.mkdir()
    shutil.copy(block / "stim_driver.spice", target)
    return target


def test_every_device_drawn_once(block):
    ports, elements = read_netlist(block / "stim_driver.spice", "stim_driver")
    expected = Counter()
    for element in elements:
        expected[element.model] += 1 if MODELS[element.model] == "cap" else multiplicity(element)
    text, _ = script(block, "stim_driver")
    drawn = Counter(re.findall(r"^device (\S+) ", text, re.M))
    assert drawn == expected
    names = re.findall(r"^device \S+ (\S+) ", text, re.M)
    assert len(names) == len(set(names))


def test_every_port_labelled(block):
    text, _ = script(block, "stim_driver")
    labels = re.findall(r"^pin (\S+) (\d+) metal\d ", text, re.M)
    assert labels == [(port, str(index)) for index, port in enumerate(PORTS, start=1)]


def test_missing_netlist(tmp_path):
    empty = tmp_path / "stim_driver"
    empty.mkdir()
    with pytest.raises(LayoutError, match="missing"):
        draw(empty, tmp_path / "build", run=False)


def test_unknown_model(copy, tmp_path):
    netlist = copy / "stim_driver.spice"
    text = netlist.read_text().replace("sky130_fd_pr__nfet_g5v0d10v5", "nokit", 1)
    netlist.write_text(text)
    with pytest.raises(LayoutError, match="nokit"):
        draw(copy, tmp_path / "build", run=False)


def test_netlist_without_block(copy, tmp_path):
    netlist = copy / "stim_driver.spice"
    netlist.write_text(netlist.read_text().replace("stim_driver", "other_block"))
    with pytest.raises(LayoutError, match="holds no subckt stim_driver"):
        draw(copy, tmp_path / "build", run=False)


def test_garbled_size(copy, tmp_path):
    netlist = copy / "stim_driver.spice"
    netlist.write_text(re.sub(r"W=([0-9.]+) L", r"W=\1x1 L", netlist.read_text(), count=1))
    with pytest.raises(LayoutError, match="is not a number"):
        draw(copy, tmp_path / "build", run=False)


def test_unknown_unit(copy, tmp_path):
    netlist = copy / "stim_driver.spice"
    netlist.write_text(re.sub(r"W=([0-9.]+) L", r"W=\1x L", netlist.read_text(), count=1))
    with pytest.raises(LayoutError, match="unknown unit"):
        draw(copy, tmp_path / "build", run=False)


def test_magic_draws_clean(copy, tmp_path):
    gds = draw(copy, tmp_path / "build")
    assert gds.is_file() and gds.stat().st_size > 0
    assert (gds.parent / "stim_driver.mag").is_file()
    log = (gds.parent / "magic.log").read_text()
    assert "jalstimsizer: drc 0" in log
