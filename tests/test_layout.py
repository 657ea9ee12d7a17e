# ------------------------------------------------------------------------------
# test_layout.py    Magic layout script of the stimulus driver
# ------------------------------------------------------------------------------

import re
import shutil
from collections import Counter

import pytest

from jalstimsizer.layout import (DEFAULTS, MIM, MODELS, NMOS, SPINE, TRACK, VIA2_SPACE, LayoutError,
                                 best_layout, draw, layout, multiplicity, read_netlist, row_widths,
                                 script, spine_columns, units)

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


def rects(lines, layer):
    return [tuple(map(int, line.split()[2:])) for line in lines if line.startswith(f"rect {layer} ")]


def drawn(tmp_path, body, plan):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell {body}.ends cell\n")
    drawing, _ = layout(*read_netlist(netlist, "cell"), plan)
    return drawing


def spacing(first, second):
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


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


# ---- Routing rules -----------------------------------------------------------
# Gate and drain of a diode sit L/2 + 0.145 um either side of the gate column,
# so L = 0.70 um puts their via2 one grid step inside the 0.2 um spacing.
@pytest.mark.parametrize("length", ["0.70", "0.71"])
def test_diode_via2_spacing(tmp_path, length):
    body = f"a vss\nXM1 a a vss vss {NMOS} W=0.5 L={length}\n"
    drawing = drawn(tmp_path, body, dict(DEFAULTS))
    vias = rects(drawing.wiring, "via2")
    gaps = [spacing(via, other) for index, via in enumerate(vias) for other in vias[index + 1:]]
    assert min(gaps) >= VIA2_SPACE


def test_spine_columns_shared_by_disjoint_rows():
    columns = spine_columns({"a": (0, 1), "b": (2, 3), "c": (1, 2), "d": (-1, 3)})
    assert columns["a"] == columns["b"]
    assert len({columns["a"], columns["c"], columns["d"]}) == 3


def test_shared_spines_keep_metal4_spacing(block):
    text, _ = script(block, "stim_driver")
    spines = [rect for rect in rects(text.splitlines(), "metal4") if rect[2] - rect[0] == SPINE]
    pairs = [(spine, other) for index, spine in enumerate(spines) for other in spines[index + 1:]
             if spine[0] == other[0]]
    assert pairs
    assert all(spacing(spine, other) >= units(0.3) for spine, other in pairs)


def test_cap_clears_channel_below(tmp_path):
    body = f"a b vss\nXC1 a vss {MIM} W=14 L=14\nXC2 b vss {MIM} W=14 L=14\n"
    drawing = drawn(tmp_path, body, dict(DEFAULTS, row_width=20.0, outer_slack=0.0))
    bottoms = [int(line.split()[4]) for line in drawing.devices]
    tracks = [rect for rect in rects(drawing.wiring, "metal3") if rect[3] - rect[1] == TRACK]
    assert len(set(bottoms)) == 2
    for bottom in bottoms:
        below = [bottom - rect[3] for rect in tracks if rect[3] <= bottom]
        assert not below or min(below) >= units(1.34)


# ---- Row width search --------------------------------------------------------
def test_row_width_search_keeps_smallest_box(block):
    ports, elements = read_netlist(block / "stim_driver.spice", "stim_driver")
    plan = dict(DEFAULTS, row_width=[50.0, 60.0])
    assert row_widths(plan) == [50.0 + step for step in range(11)]

    def area(bounds):
        return (bounds[2] - bounds[0]) * (bounds[3] - bounds[1])

    _, bounds = best_layout(ports, elements, plan)
    fixed = [area(layout(ports, elements, dict(plan, row_width=width))[1]) for width in row_widths(plan)]
    assert area(bounds) == min(fixed)


@pytest.mark.parametrize("best", [53.0, 57.0])
def test_row_width_search_takes_inner_minimum(monkeypatch, best):
    """Box areas that fall and rise again over the range, with the least
    inside it, once nearer each end."""
    import jalstimsizer.layout as module

    def drawn(ports, elements, plan):
        width = plan["row_width"]
        return width, (0.0, 0.0, width, (1000.0 + (width - best) ** 2) / width)

    monkeypatch.setattr(module, "layout", drawn)
    drawing, bounds = best_layout([], [], dict(DEFAULTS, row_width=[50.0, 60.0]))
    assert drawing == best
    assert bounds[2] * bounds[3] == pytest.approx(1000.0)


@pytest.mark.parametrize("width", [[60.0, 50.0], [50.0], ["wide", 60.0], "wide"])
def test_garbled_row_width(width):
    with pytest.raises(LayoutError, match="row_width"):
        row_widths(dict(DEFAULTS, row_width=width))
