# ------------------------------------------------------------------------------
# test_deep_nwell.py    Deep n-well check on small drawn cases and the driver
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from jalstimsizer.layout import draw

CHECK = "jalstimsizer/checks/deep_nwell.py"
PYTHON = os.environ.get("PYTHON_EXE", "")

# Writes one GDS of rectangles, each given as layer, datatype and corners in um
WRITER = """
import sys, klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for item in sys.argv[2:]:
    layer, datatype, x1, y1, x2, y2 = item.split(",")
    index = layout.layer(int(layer), int(datatype))
    top.shapes(index).insert(db.DBox(float(x1), float(y1), float(x2), float(y2)))
layout.write(sys.argv[1])
"""

DNWELL, NWELL, DIFF, POLY = "64,18", "64,20", "65,20", "66,20"


def nmos(x, y):
    """Diffusion with a poly gate across it, its lower left corner at x, y."""
    return [f"{DIFF},{x},{y},{x + 2},{y + 1}", f"{POLY},{x + 0.75},{y - 0.5},{x + 1.25},{y + 1.5}"]


def deep_well(x1, y1, x2, y2, ring):
    """A deep n-well with n-well over its edge, ring um either side of it."""
    return [f"{DNWELL},{x1},{y1},{x2},{y2}",
            f"{NWELL},{x1 - ring},{y1 - ring},{x2 + ring},{y1 + ring}",
            f"{NWELL},{x1 - ring},{y2 - ring},{x2 + ring},{y2 + ring}",
            f"{NWELL},{x1 - ring},{y1 - ring},{x1 + ring},{y2 + ring}",
            f"{NWELL},{x2 - ring},{y1 - ring},{x2 + ring},{y2 + ring}"]


@pytest.fixture(scope="module")
def python():
    if not PYTHON or not shutil.which(PYTHON):
        pytest.fail(f"PYTHON_EXE ({PYTHON!r}) is not a Python with the klayout module")
    return PYTHON


def write(python, path, shapes):
    subprocess.run([python, "-c", WRITER, str(path), *shapes], check=True)
    return path


def run_check(python, root, path):
    return subprocess.run([python, str(root / CHECK), str(path)], capture_output=True, text=True, timeout=300)


def counts(result):
    lines = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line and " at (" not in line)
    return int(lines["NMOS gates outside deep n-well"]), int(lines["deep n-wells without their n-well ring"])


# ---- Small cases -------------------------------------------------------------
def test_device_inside_a_ringed_well_passes(python, root, tmp_path):
    gds = write(python, tmp_path / "inside.gds", deep_well(0, 0, 20, 20, 0.5) + nmos(8, 8))
    result = run_check(python, root, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert counts(result) == (0, 0)


def test_device_outside_fails(python, root, tmp_path):
    gds = write(python, tmp_path / "outside.gds", deep_well(0, 0, 20, 20, 0.5) + nmos(8, 8) + nmos(30, 8))
    result = run_check(python, root, gds)
    assert result.returncode == 1
    assert counts(result) == (1, 0)
    assert "NMOS gate outside deep n-well at (30.750, 8.000) to (31.250, 9.000) um" in result.stdout


def test_well_without_ring_fails(python, root, tmp_path):
    gds = write(python, tmp_path / "bare.gds", [f"{DNWELL},0,0,20,20", f"{NWELL},40,0,45,5"] + nmos(8, 8))
    result = run_check(python, root, gds)
    assert result.returncode == 1
    assert counts(result) == (0, 1)


# The ring must reach 0.4 um either side of the deep n-well's edge.
@pytest.mark.parametrize("ring, holds", [(0.35, False), (0.45, True)])
def test_ring_width_at_its_limit(python, root, tmp_path, ring, holds):
    gds = write(python, tmp_path / "ring.gds", deep_well(0, 0, 20, 20, ring) + nmos(8, 8))
    result = run_check(python, root, gds)
    assert (result.returncode == 0) == holds, result.stdout
    assert counts(result) == (0, 0 if holds else 1)


def test_no_deep_nwell_layer_fails(python, root, tmp_path):
    """Every NMOS gate then counts as outside, and a file without a single
    NMOS still fails."""
    gds = write(python, tmp_path / "no_dnwell.gds", [f"{NWELL},40,0,45,5"] + nmos(8, 8))
    result = run_check(python, root, gds)
    assert result.returncode == 1
    assert "no dnwell layer" in result.stderr
    assert counts(result) == (1, 0)
    empty = write(python, tmp_path / "empty.gds", [f"{NWELL},40,0,45,5", f"{DIFF},0,0,1,1", f"{POLY},5,5,6,6"])
    result = run_check(python, root, empty)
    assert result.returncode == 1
    assert "no dnwell layer" in result.stderr


def test_missing_other_layer_fails(python, root, tmp_path):
    gds = write(python, tmp_path / "no_poly.gds", deep_well(0, 0, 20, 20, 0.5) + [f"{DIFF},8,8,10,9"])
    result = run_check(python, root, gds)
    assert result.returncode == 2
    assert "no poly layer" in result.stderr


def test_missing_file_fails(python, root, tmp_path):
    result = run_check(python, root, tmp_path / "nowhere.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file_fails(python, root, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    result = run_check(python, root, gds)
    assert result.returncode == 2


# ---- The drawn driver --------------------------------------------------------
def test_drawn_driver_passes(python, root, tmp_path):
    block = tmp_path / "blocks" / "stim_driver"
    block.mkdir(parents=True)
    for name in ("stim_driver.spice", "floorplan.toml"):
        shutil.copy(root / "blocks/stim_driver" / name, block / name)
    gds = draw(block, tmp_path / "build")
    result = run_check(python, root, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = dict(line.split(": ", 1) for line in result.stdout.splitlines() if " at (" not in line)
    # every NMOS instance of the netlist and every NMOS dummy, none of them outside
    nmos_count = sum(1 for line in (block / "stim_driver.spice").read_text().splitlines()
                     if line.startswith("X") and "nfet_g5v0d10v5" in line)
    dummies = len(re.findall(r"^device \S+nfet\S+ XDUM_", (gds.parent / "stim_driver.tcl").read_text(), re.M))
    assert dummies == 6
    assert int(lines["NMOS gates"]) == nmos_count + dummies
    assert counts(result) == (0, 0)
