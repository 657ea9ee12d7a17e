# ------------------------------------------------------------------------------
# test_layout.py    Magic layout script of the stimulus driver
# ------------------------------------------------------------------------------

import re
import shutil
from collections import Counter

import pytest

from jalstimsizer.layout import (DEFAULTS, MIM, MODELS, NMOS, PMOS, SPINE, TRACK, UNIT, VIA2_SPACE,
                                 LayoutError, area_report, array_rows, best_layout, draw, layout,
                                 multiplicity, read_floorplan, read_netlist, row_counts, row_widths,
                                 script, spine_columns, symmetric_pattern, units)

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
    drawn = Counter(model for model, name in re.findall(r"^device (\S+) (\S+) ", text, re.M)
                    if not name.startswith("XDUM_"))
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


def test_magic_draws_clean(block, copy, tmp_path):
    shutil.copy(block / "floorplan.toml", copy)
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


# ---- Matched arrays ----------------------------------------------------------
PAIR = f"""d1 d2 g vss
XA_1 d1 g vss vss {NMOS} W=1 L=0.5
XA_2 d1 g vss vss {NMOS} W=1 L=0.5
XA_3 d1 g vss vss {NMOS} W=1 L=0.5
XB d2 g vss vss {NMOS} W=1 L=0.5
XC d2 g vss vss {NMOS} W=1 L=0.5
"""


def pair_plan(**array):
    spec = dict(name="pair", ring="vss", rows=[["XA", "XB", "XC"]])
    spec.update(array)
    return dict(DEFAULTS, array=[spec])


def parsed(tmp_path, body):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell {body}.ends cell\n")
    return read_netlist(netlist, "cell")


def centroid(pattern, device):
    spots = [index for index, name in enumerate(pattern) if name == device]
    return sum(spots) / len(spots)


def test_pattern_interdigitates_single_units():
    assert symmetric_pattern({"O": 3, "R": 1, "C": 1}) == ["O", "R", "O", "C", "O"]


@pytest.mark.parametrize("counts", [{"A": 11, "B": 2}, {"A": 22, "B": 4}, {"B": 4, "A": 22},
                                    {"A": 3, "B": 2, "C": 2}, {"A": 6, "B": 2}])
def test_pattern_shares_one_centroid(counts):
    pattern = symmetric_pattern(counts)
    assert Counter(pattern) == Counter(counts)
    for device in counts:
        assert centroid(pattern, device) == (len(pattern) - 1) / 2


def test_pattern_spreads_the_fewer_units():
    pattern = symmetric_pattern({"A": 22, "B": 4})
    assert [index for index, name in enumerate(pattern) if name == "B"] == [3, 9, 16, 22]


@pytest.mark.parametrize("order", [("MP1", "MPD1"), ("MPD1", "MP1")])
def test_row_counts_keep_centroids_on_the_middle_row(order):
    totals = {"MP1": 22, "MPD1": 4}
    split = row_counts({device: totals[device] for device in order},
                       {device: [0, 1, 2] for device in order}, 3)
    assert split == {"MP1": [8, 6, 8], "MPD1": [1, 2, 1]}


def test_row_counts_split_evenly_over_two_rows():
    split = row_counts({"A": 22, "B": 4}, {"A": [0, 1], "B": [0, 1]}, 2)
    assert split == {"A": [11, 11], "B": [2, 2]}


def test_array_row_ends_in_dummies_on_the_ring(tmp_path):
    rows, rest = array_rows(parsed(tmp_path, PAIR)[1], pair_plan())
    assert rest == []
    tiles = rows[0].segments[0].tiles
    assert [tile.name for tile in tiles][1:-1] == ["XA_1", "XB", "XA_2", "XC", "XA_3"]
    for tile, side in ((tiles[0], "L"), (tiles[-1], "R")):
        assert tile.name == f"XDUM_pair_1_{side}"
        assert tile.element.nets == ["vss"] * 4
        assert (tile.width, tile.length) == (tiles[1].width, tiles[1].length)
    assert not any(tile.guard for tile in tiles)


def test_array_drawn_in_one_ring(tmp_path):
    drawing = drawn(tmp_path, PAIR, pair_plan())
    units_drawn = [line for line in drawing.devices if " XA_" in line or " XB " in line or " XC " in line]
    assert len(units_drawn) == 5 and all(" guard 0 " in line for line in units_drawn)
    # substrate ring and the array's own ring, four bands each
    assert len(rects(drawing.wells, "mvpsd")) == 8
    holes = [tuple(map(int, line.split()[2:])) for line in drawing.wells if line.startswith("hole nwell")]
    rings = rects(drawing.wells, "mvpsd")[4:]
    assert len(holes) == 1
    assert all(holes[0][0] < ring[0] and ring[2] < holes[0][2] for ring in rings)


def test_array_rows_apart_get_a_tap_bar(tmp_path):
    body = PAIR + f"XD_1 d1 g vss vss {NMOS} W=20 L=0.5\nXD_2 d1 g vss vss {NMOS} W=20 L=0.5\n"
    plan = pair_plan(rows=[["XA", "XB", "XC"], ["XD"]])
    drawing = drawn(tmp_path, body, plan)
    taps = rects(drawing.wells, "mvpsd")
    assert len(taps) == 4 + 4 + 1


def test_array_keeps_diffusion_near_a_tap(block):
    ports, elements = read_netlist(block / "stim_driver.spice", "stim_driver")
    drawing, _ = best_layout(ports, elements, read_floorplan(block))
    bands = [rect for rect in rects(drawing.wells, "mvnsd") if rect[2] - rect[0] > units(20)]
    units_drawn = [line.split() for line in drawing.devices if re.search(r" XMP(D)?[12]_", line)]
    assert len(units_drawn) == sum(multiplicity(element) for element in elements
                                   if re.fullmatch(r"XMP(D)?[12]_\d+", element.name))
    for words in units_drawn:
        y = int(words[4])
        width = units(float(words[words.index("w") + 1]))
        for edge in (y, y + width):
            assert min(abs(edge - (band[1] + band[3]) / 2) for band in bands) < units(15.0)


def test_array_device_missing_from_the_netlist(tmp_path):
    notes = []
    rows, rest = array_rows(parsed(tmp_path, PAIR)[1], pair_plan(rows=[["XA", "XB", "XC", "XQ"], ["XR"]]), notes)
    assert len(rows) == 1 and rest == []
    assert notes == ["array pair: XQ is not in the netlist", "array pair: XR is not in the netlist"]


@pytest.mark.parametrize("change, message", [
    (dict(ring="vcc"), "not the body"),
    (dict(rows=[]), "needs a name"),
])
def test_garbled_array(tmp_path, change, message):
    with pytest.raises(LayoutError, match=message):
        array_rows(parsed(tmp_path, PAIR)[1], pair_plan(**change))


def test_unlike_device_drawn_apart(tmp_path):
    body = PAIR.replace("XC d2 g vss vss " + NMOS + " W=1 L=0.5", "XC d2 g vss vss " + NMOS + " W=0.5 L=0.5")
    notes = []
    rows, rest = array_rows(parsed(tmp_path, body)[1], pair_plan(), notes)
    assert [element.name for element in rest] == ["XC"]
    assert sorted(tile.name for tile in rows[0].segments[0].tiles[1:-1]) == ["XA_1", "XA_2", "XA_3", "XB"]
    assert notes == ["array pair: XC is unlike the units beside it and is drawn apart"]


def test_units_of_one_device_unlike(tmp_path):
    body = PAIR.replace("XA_3 d1 g vss vss " + NMOS + " W=1 L=0.5", "XA_3 d1 g vss vss " + NMOS + " W=2 L=0.5")
    with pytest.raises(LayoutError, match="of unlike size"):
        array_rows(parsed(tmp_path, body)[1], pair_plan())


def test_device_in_two_arrays(tmp_path):
    plan = pair_plan()
    plan["array"].append(dict(name="again", ring="vss", rows=[["XB"]]))
    with pytest.raises(LayoutError, match="in two arrays"):
        array_rows(parsed(tmp_path, PAIR)[1], plan)


def test_array_units_routed_alike(block):
    ports, elements = read_netlist(block / "stim_driver.spice", "stim_driver")
    drawing, _ = best_layout(ports, elements, read_floorplan(block))
    routes = {}
    for row in drawing.rows:
        if not row.array:
            continue
        for tile in row.segments[0].tiles[1:-1]:
            device = re.sub(r"_\d+$", "", tile.name)
            route = tuple(sorted((net, px - tile.x, row.track_y[net] - py, riser)
                                 for net, px, py, _, riser in tile.terminals()))
            routes.setdefault((row.array, device), set()).add(route)
    assert {device for _, device in routes} >= {"XMP1", "XMPD1", "XMP2", "XMPD2", "XMOT", "XMRT"}
    assert all(len(found) == 1 for found in routes.values())


def test_driver_arrays_hold_every_mirror_unit(block):
    ports, elements = read_netlist(block / "stim_driver.spice", "stim_driver")
    rows, rest = array_rows(elements, read_floorplan(block))
    drawn_units = Counter(re.sub(r"_\d+$", "", tile.name) for row in rows for tile in row.segments[0].tiles
                          if not tile.name.startswith("XDUM_"))
    netlist = Counter(re.sub(r"_\d+$", "", element.name) for element in elements
                      if element.name not in {element.name for element in rest})
    assert drawn_units == netlist
    assert {"XMP1", "XMPD1", "XMP2", "XMPD2", "XMOT", "XMRT", "XMOB", "XMRB", "XMOS", "XMRS"} <= set(drawn_units)


# ---- Area report -------------------------------------------------------------
def test_area_against_the_row_and_earlier_boxes(block, tmp_path):
    report = area_report(block, (0.0, 0.0, 100.0, 100.0))
    assert "box 100.00 x 100.00 um = 10,000 um2" in report
    assert "0.625 of the area row's 16,000 um2" in report
    assert "0.547 of the column layout's 18,289 um2" in report


def test_area_without_limits(tmp_path):
    block = tmp_path / "blocks" / "stim_driver"
    block.mkdir(parents=True)
    with pytest.raises(LayoutError, match="missing"):
        area_report(block, (0.0, 0.0, 1.0, 1.0))


def test_area_with_garbled_earlier_box(block, tmp_path):
    target = tmp_path / "blocks" / "stim_driver"
    target.mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    shutil.copy(block.parent.parent / "signoff" / "stim_driver.limits.toml", tmp_path / "signoff")
    (target / "floorplan.toml").write_text('[earlier]\ncolumn_layout = "big"\n')
    with pytest.raises(LayoutError, match="not an area"):
        area_report(target, (0.0, 0.0, 1.0, 1.0))
