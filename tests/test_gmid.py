# ------------------------------------------------------------------------------
# test_gmid.py    Sweep grid, sweep runs and table writing
# ------------------------------------------------------------------------------

import json
import subprocess

import numpy as np
import pytest

from jalstimsizer.gmid import GRID, GmidError, build_tables, read_grid, read_run
from jalstimsizer.lookup import Tables


def quiet(text):
    pass


def grid_text(path=GRID):
    return path.read_text()


def written(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


# ---- Grid --------------------------------------------------------------------
def test_committed_grid_reads():
    grid = read_grid()
    assert set(grid.devices) == {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8",
                                 "pfet_01v8", "pfet_01v8_lvt", "nfet_g5v0d10v5_w1",
                                 "pfet_g5v0d10v5_w1", "pfet_g5v0d10v5_w0p42"}
    narrow = grid.devices["pfet_g5v0d10v5_w0p42"]
    assert (narrow.w, narrow.model) == (0.42, "sky130_fd_pr__pfet_g5v0d10v5")
    corners = {(corner.process, corner.temp) for corner in grid.corners}
    assert {("tt", 27), ("ss", -25), ("ff", 125), ("tt", -25), ("tt", 125), ("ss", 125)} <= corners
    assert grid.families["g5v0d10v5"].vgs.size == 201


def test_missing_grid_fails(tmp_path):
    with pytest.raises(GmidError, match="is missing"):
        read_grid(tmp_path / "grid.toml")


def test_garbled_grid_fails(cases):
    with pytest.raises(GmidError, match="not valid TOML"):
        read_grid(cases / "garbled_grid.toml")


def test_unknown_device_fails(tmp_path):
    path = written(tmp_path, grid_text().replace("[device.nfet_01v8]", "[device.nokit]"))
    with pytest.raises(GmidError, match="device nokit is not a kit transistor"):
        read_grid(path)


def test_width_table_of_unknown_transistor_fails(tmp_path):
    path = written(tmp_path, grid_text().replace('transistor = "nfet_g5v0d10v5"', 'transistor = "nokit"'))
    with pytest.raises(GmidError, match="device nfet_g5v0d10v5_w1 is not a kit transistor"):
        read_grid(path)


def test_width_table_name_must_be_a_spice_name(tmp_path):
    path = written(tmp_path, grid_text().replace("[device.nfet_g5v0d10v5_w1]", '[device."nfet w1"]'))
    with pytest.raises(GmidError, match="lower-case letters, digits and underscores"):
        read_grid(path)


def test_unknown_kit_fails(tmp_path):
    path = written(tmp_path, grid_text().replace('kit = "sky130A"', 'kit = "nokit"'))
    with pytest.raises(GmidError, match="names kit 'nokit'"):
        read_grid(path)


@pytest.mark.parametrize("length, passes", [(0.35, True), (0.34, False)])
def test_length_limit(tmp_path, length, passes):
    text = grid_text().replace("l      = [0.35, 0.5,", f"l      = [{length}, 0.5,")
    path = written(tmp_path, text)
    if passes:
        assert read_grid(path).devices["pfet_01v8_lvt"].l[0] == length
    else:
        with pytest.raises(GmidError, match="l = 0.34 um is below the kit's 0.35 um"):
            read_grid(path)


def test_uneven_step_fails(tmp_path):
    path = written(tmp_path, grid_text().replace("vgs_step = 0.025", "vgs_step = 0.03", 1))
    with pytest.raises(GmidError, match="not a whole number of 0.03 V steps"):
        read_grid(path)


def test_falling_lengths_fail(tmp_path):
    path = written(tmp_path, grid_text().replace("[0.35, 0.5,", "[0.5, 0.35,"))
    with pytest.raises(GmidError, match="must rise strictly"):
        read_grid(path)


# ---- Runs --------------------------------------------------------------------
def test_small_sweep_matches_full_tables(cases, tmp_path, tables):
    index = build_tables(cases / "small_grid.toml", tmp_path / "gmid", jobs=1, echo=quiet)
    small = Tables(index.parent, grid=cases / "small_grid.toml").device("nfet_g5v0d10v5")
    full = tables.device("nfet_g5v0d10v5")
    assert small.values["id"].shape == (1, 2, 2, 6, 11)
    point = dict(corner="tt", l=1.0, vgs=1.5, vds=3.0, vsb=1.0)
    for quantity in ("id", "gm", "gds", "cgg"):
        assert small.lookup(quantity, **point) == pytest.approx(full.lookup(quantity, **point), rel=1e-3)


def test_failed_run_leaves_no_table(cases, tmp_path, monkeypatch):
    out = tmp_path / "gmid"
    out.mkdir()
    stale = out / "nfet_g5v0d10v5.pkl"
    stale.write_text("a table from an earlier build")
    (out / "index.json").write_text(json.dumps({"devices": {"nfet_g5v0d10v5": {}}}))
    monkeypatch.setenv("PDK_ROOT", str(cases / "broken_kit"))
    with pytest.raises(GmidError, match=r"ngspice failed on g5v0d10v5 at tt \(exit 1\)"):
        build_tables(cases / "small_grid.toml", out, jobs=1, echo=quiet)
    assert not stale.exists()
    assert not (out / "index.json").exists()
    assert not list(out.glob("*.pkl*"))


def test_run_without_device_vectors_fails(cases, tmp_path):
    grid = read_grid(cases / "small_grid.toml")
    family, corner = grid.families["g5v0d10v5"], grid.corners[0]
    deck = tmp_path / "sweep.spice"
    deck.write_text("* sweep sources alone\nVgs sweep_g 0 0\nVds sweep_d 0 0\n"
                    "R1 sweep_g 0 1k\nR2 sweep_d 0 1k\n"
                    ".dc Vgs 0 5 0.5 Vds 0 5 1\n.end\n")
    run = subprocess.run(["ngspice", "-b", "-r", "sweep.raw", deck.name], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0
    with pytest.raises(GmidError, match=r"no vector @m\.xnfet_g5v0d10v5_l0_b0"):
        read_run(tmp_path / "sweep.raw", grid, family, corner)


def test_missing_raw_fails(cases, tmp_path):
    grid = read_grid(cases / "small_grid.toml")
    with pytest.raises(GmidError, match="wrote no raw file"):
        read_run(tmp_path / "sweep.raw", grid, grid.families["g5v0d10v5"], grid.corners[0])


def test_built_tables_are_whole(tables):
    grid = read_grid()
    for name, device in grid.devices.items():
        family = grid.families[device.family]
        table = tables.device(name)
        assert table.corners == [corner.name for corner in grid.corners]
        assert np.array_equal(table.axes["vgs"], family.vgs)
        assert np.array_equal(table.axes["l"], np.array(device.l))
        assert table.values["id"].shape == (len(grid.corners), len(device.l), len(family.vsb),
                                            family.vds.size, family.vgs.size)
