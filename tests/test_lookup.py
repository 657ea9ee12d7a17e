# ------------------------------------------------------------------------------
# test_lookup.py    gm/ID table lookups against ngspice and the grid
# ------------------------------------------------------------------------------

import itertools
import json
import math
import re
import shutil
import subprocess

import numpy as np
import pandas as pd
import pytest

from jalstimsizer.gmid import GRID, SPICEINIT
from jalstimsizer.kit import model_library
from jalstimsizer.lookup import Table, TableError, Tables

DEVICES = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"}

# Each point is (name, vgs, vds, vsb) as magnitudes at L = 1 um, W = 10 um, tt.
POINTS = [("main", 1.5, 2.5, 0.5), ("low", 1.0, 2.5, 0.0), ("high", 2.5, 1.0, 0.0)]
STEP = 0.005
FREQUENCY = 1e6


# ---- Second simulation -------------------------------------------------------
def operating_points(library):
    """One device of each kind, measured by branch currents, small sweeps and .ac."""
    lines = ["* table points against single operating points", f".lib {library} tt", ".temp 27"]
    for device, kind in DEVICES.items():
        lines += [f"Vg{kind} g{kind} 0 dc 0 ac 1", f"Vd{kind} d{kind} 0 0", f"Vb{kind} b{kind} 0 0",
                  f"X{kind} d{kind} g{kind} 0 b{kind} sky130_fd_pr__{device} w=10 l=1"]
    lines += [".control", "set noaskquit"]
    for device, kind in DEVICES.items():
        sign = 1 if kind == "n" else -1
        current = f"{sign} * -i(vd{kind})"
        model = f"@m.x{kind}.msky130_fd_pr__{device}"
        for name, vgs, vds, vsb in POINTS:
            prefix = f"{kind}_{name}"
            sources = {f"vg{kind}": sign * vgs, f"vd{kind}": sign * vds, f"vb{kind}": -sign * vsb}
            lines += [f"alter {source} = {value:g}" for source, value in sources.items()]
            lines += ["op", f"let {prefix}_id = {current}", f"let {prefix}_vth = {model}[vth]",
                      f"let {prefix}_vdsat = {model}[vdsat]",
                      f"print {prefix}_id {prefix}_vth {prefix}_vdsat"]
            # derivatives by a three-point sweep of one source, in magnitudes
            for quantity, source in (("gm", f"vg{kind}"), ("gds", f"vd{kind}"), ("gmb", f"vb{kind}")):
                centre = sources[source]
                lines += [f"dc {source} {centre - STEP:g} {centre + STEP:g} {STEP:g}",
                          f"let swept = {current}",
                          f"let {prefix}_{quantity} = {sign} * (swept[length(swept) - 1] - swept[0]) / {2 * STEP:g}",
                          f"print {prefix}_{quantity}"]
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let {prefix}_cgg = -imag(i(vg{kind})) / (2 * pi * {FREQUENCY:g})",
                      f"print {prefix}_cgg"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_point")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "points.spice").write_text(operating_points(model_library()))
    run = subprocess.run(["ngspice", "-b", "points.spice"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = (\S+)", run.stdout, re.M)}
    assert len(values) == len(DEVICES) * len(POINTS) * 7, run.stdout[-2000:]
    return values


@pytest.fixture(scope="module")
def measured_narrow(tmp_path_factory):
    """Drain current of a 1 um by 0.5 um PMOS at sf, -25 C, VSG 1.3 V, VSD 3.7 V and VSB 1.0 V."""
    folder = tmp_path_factory.mktemp("narrow")
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = "\n".join(["* narrow PMOS near threshold", f".lib {model_library()} sf", ".temp -25",
                       "Vs s 0 3.83", "Vb b 0 4.83", "Vg g 0 2.53", "Vd d 0 0.13", "Vm s si 0",
                       "X1 d g si b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
                       ".control", "op", "print i(vm)", ".endc", ".end", ""])
    (folder / "narrow.spice").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "narrow.spice"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    found = re.findall(r"^i\(vm\) = (\S+)", run.stdout, re.M)
    assert len(found) == 1, run.stdout[-2000:]
    return float(found[0])


# ---- Table against ngspice ---------------------------------------------------
@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("quantity, rel", [("id", 1e-3), ("vth", 1e-3), ("vdsat", 1e-3),
                                           ("gm", 0.02), ("gds", 0.05), ("gmb", 0.05),
                                           ("cgg", 0.05)])
def test_table_point_against_operating_point(tables, measured, device, quantity, rel):
    name, vgs, vds, vsb = POINTS[0]
    table = tables.device(device)
    value = table.lookup(quantity, corner="tt", l=1.0, vgs=vgs, vds=vds, vsb=vsb)
    simulated = measured[f"{DEVICES[device]}_{name}_{quantity}"]
    assert simulated > 0
    assert value == pytest.approx(simulated, rel=rel)


@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_at_two_vgs_both_orders(tables, measured, device):
    table = tables.device(device)
    ratios = {}
    for name, vgs, vds, vsb in POINTS[1:]:
        kind = DEVICES[device]
        simulated = measured[f"{kind}_{name}_gm"] / measured[f"{kind}_{name}_id"]
        looked_up = table.lookup("gm_id", corner="tt", l=1.0, vgs=vgs, vds=vds, vsb=vsb)
        assert looked_up == pytest.approx(simulated, rel=0.03)
        ratios[name] = looked_up
    # The points swap VGS and VDS, so a table with those axes swapped fails here.
    assert ratios["low"] > 1.5 * ratios["high"]


# ---- Interpolation -----------------------------------------------------------
def test_grid_point_returns_table_value(tables):
    table = tables.device("nfet_g5v0d10v5")
    index = (table.corners.index("slow_cold"), 3, 1, 25, 60)
    point = {axis: table.axes[axis][position] for axis, position in zip(("l", "vsb", "vds", "vgs"), index[1:])}
    for quantity in ("id", "gm", "cgd"):
        assert table.lookup(quantity, corner="slow_cold", **point) == table.values[quantity][index]
    expected = table.values["gm"][index] / table.values["id"][index]
    assert table.lookup("gm_id", corner="slow_cold", **point) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("quantity", ["id", "gds", "gm_id", "ft"])
def test_between_grid_points_lies_between_neighbours(tables, quantity):
    table = tables.device("pfet_g5v0d10v5")
    low = {"l": 2, "vsb": 1, "vds": 12, "vgs": 70}
    point = {axis: 0.3 * table.axes[axis][i] + 0.7 * table.axes[axis][i + 1] for axis, i in low.items()}
    value = table.lookup(quantity, corner="fast_hot", **point)
    neighbours = [table.lookup(quantity, corner="fast_hot",
                               **{axis: table.axes[axis][low[axis] + offset]
                                  for axis, offset in zip(low, offsets)})
                  for offsets in itertools.product((0, 1), repeat=4)]
    assert min(neighbours) <= value <= max(neighbours)
    assert min(neighbours) < max(neighbours)


def test_vgs_for_gm_id_round_trip(tables):
    table = tables.device("nfet_g5v0d10v5")
    point = dict(corner="tt", l=2.0, vds=2.0, vsb=0.0)
    for target in (5.0, 10.0, 15.0):
        vgs = table.vgs_for(target, **point)
        assert table.lookup("gm_id", vgs=vgs, **point) == pytest.approx(target, rel=1e-6)
    assert table.vgs_for(5.0, **point) > table.vgs_for(15.0, **point)
    with pytest.raises(TableError, match="gm/ID = 80 /V is outside"):
        table.vgs_for(80.0, **point)


def test_derived_quantities_by_hand(tables):
    table = tables.device("nfet_g5v0d10v5")
    point = dict(corner="tt", l=1.0, vgs=1.5, vds=2.5, vsb=0.0)
    gm, current, gds, cgg = (table.lookup(name, **point) for name in ("gm", "id", "gds", "cgg"))
    assert table.lookup("id_w", **point) == pytest.approx(current / 10.0)
    assert table.lookup("gm_gds", **point) == pytest.approx(gm / gds)
    assert table.lookup("ft", **point) == pytest.approx(gm / (2 * math.pi * cgg))


# ---- Refusals ----------------------------------------------------------------
@pytest.mark.parametrize("axis, value, passes", [
    ("vgs", 5.0, True), ("vgs", 5.01, False), ("l", 0.5, True), ("l", 0.49, False),
    ("vsb", 2.0, True), ("vsb", 2.01, False), ("vds", 0.0, True), ("vds", -0.01, False)])
def test_point_at_and_past_grid_edge(tables, axis, value, passes):
    table = tables.device("nfet_g5v0d10v5")
    point = dict(l=1.0, vgs=1.5, vds=2.5, vsb=0.0)
    point[axis] = value
    if passes:
        assert np.isfinite(table.lookup("gds", corner="tt", **point))
    else:
        with pytest.raises(TableError, match=f"{axis} = {value:g} .* is outside the table"):
            table.lookup("gds", corner="tt", **point)


def test_undefined_ratio_fails(tables):
    with pytest.raises(TableError, match="gm_id is undefined where id is not positive"):
        tables.lookup("gm_id", device="nfet_g5v0d10v5", corner="tt", l=1.0, vgs=1.5, vds=0.0, vsb=0.0)


def test_unknown_device_fails(tables):
    with pytest.raises(TableError, match="no gm/ID table for device 'nokit'"):
        tables.device("nokit")


def test_unknown_corner_and_quantity_fail(tables):
    table = tables.device("nfet_g5v0d10v5")
    point = dict(l=1.0, vgs=1.5, vds=2.5, vsb=0.0)
    with pytest.raises(TableError, match="no corner 'sf'"):
        table.lookup("id", corner="sf", **point)
    with pytest.raises(TableError, match="unknown quantity 'gain'"):
        table.lookup("gain", corner="tt", **point)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="missing or incomplete"):
        Tables(tmp_path)


def copied_index(root, tmp_path):
    shutil.copy(root / "build/gmid/index.json", tmp_path / "index.json")
    return tmp_path


def test_missing_device_table_fails(root, tmp_path):
    tables = Tables(copied_index(root, tmp_path))
    with pytest.raises(TableError, match="nfet_01v8.pkl of nfet_01v8 is missing"):
        tables.device("nfet_01v8")


def test_garbled_table_fails(root, cases, tmp_path):
    folder = copied_index(root, tmp_path)
    shutil.copy(cases / "garbled_table.pkl", folder / "nfet_01v8.pkl")
    with pytest.raises(TableError, match="nfet_01v8.pkl is garbled"):
        Tables(folder).device("nfet_01v8")


def test_garbled_index_fails(tmp_path):
    (tmp_path / "index.json").write_text('{"kit": "sky130A", "devi')
    with pytest.raises(TableError, match="index.json is garbled"):
        Tables(tmp_path)


def test_tables_of_another_grid_fail(root, tmp_path):
    grid = tmp_path / "grid.toml"
    grid.write_text(GRID.read_text().replace("vsb      = [0.0, 0.3, 0.6]", "vsb      = [0.0, 0.4]"))
    with pytest.raises(TableError, match="built from another grid"):
        Tables(root / "build/gmid", grid=grid)


def test_partial_table_fails(root):
    frame = pd.read_pickle(root / "build/gmid/pfet_01v8_lvt.pkl")
    with pytest.raises(TableError, match="is not a whole grid"):
        Table(frame.iloc[:-1], "pfet_01v8_lvt")
    repeated = frame.copy()
    repeated.loc[1, "vgs"] = repeated.loc[0, "vgs"]
    with pytest.raises(TableError, match="repeats grid points"):
        Table(repeated, "pfet_01v8_lvt")
    with pytest.raises(TableError, match="lacks columns gm"):
        Table(frame.drop(columns="gm"), "pfet_01v8_lvt")


def test_index_lists_every_device(root):
    index = json.loads((root / "build/gmid/index.json").read_text())
    assert set(index["devices"]) == {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8",
                                     "pfet_01v8", "pfet_01v8_lvt", "nfet_g5v0d10v5_w1",
                                     "pfet_g5v0d10v5_w1", "pfet_g5v0d10v5_w0p42"}
    assert index["devices"]["pfet_g5v0d10v5_w1"]["transistor"] == "pfet_g5v0d10v5"


# ---- Tables at a device's own width ------------------------------------------
@pytest.mark.parametrize("transistor, w, expected", [
    ("pfet_g5v0d10v5", 0.42, "pfet_g5v0d10v5_w0p42"),
    ("pfet_g5v0d10v5", 1.0,  "pfet_g5v0d10v5_w1"),
    ("nfet_g5v0d10v5", 1.0,  "nfet_g5v0d10v5_w1"),
    ("pfet_g5v0d10v5", 1.01, "pfet_g5v0d10v5"),
    ("nfet_g5v0d10v5", 0.42, "nfet_g5v0d10v5"),
])
def test_table_at_width(tables, transistor, w, expected):
    assert tables.at_width(transistor, w).name == expected


def test_narrow_table_against_operating_point(tables, measured_narrow):
    """A 1 um PMOS near threshold, where the kit's narrow device carries some
    five times the current per width of the 10 um table at sf, -25 C."""
    wide = tables.device("pfet_g5v0d10v5").lookup("id", corner="sf_cold", l=0.5, vgs=1.3, vds=3.7, vsb=1.0)
    narrow = tables.at_width("pfet_g5v0d10v5", 1.0).lookup("id", corner="sf_cold", l=0.5, vgs=1.3, vds=3.7, vsb=1.0)
    assert narrow == pytest.approx(measured_narrow, rel=0.05)
    assert wide / tables.device("pfet_g5v0d10v5").w < 0.5 * narrow / 1.0
