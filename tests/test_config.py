# ------------------------------------------------------------------------------
# test_config.py    Copied sign-off rows against their parents and conditions
# ------------------------------------------------------------------------------

import shutil

import pytest

from jalstimsizer.config import ConfigError, copy_misses, spice_number

FILES = ("signoff/stim_driver.toml", "signoff/stim_driver.limits.toml", "blocks/stim_driver/conditions.toml")


@pytest.fixture
def scratch(root, tmp_path):
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, tmp_path / name)
    return tmp_path


def changed(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def test_committed_rows_hold_their_copies(root):
    assert copy_misses(root / "signoff/stim_driver.toml") == []


def test_scratch_copy_holds(scratch):
    assert copy_misses(scratch / "signoff/stim_driver.toml") == []


# ---- A copy just past its parent ---------------------------------------------
@pytest.mark.parametrize("row, old, new", [
    ("crossing_output_current", 'figure  = "crossing.iout_ua"\nmin     = 30\n',
     'figure  = "crossing.iout_ua"\nmin     = 30.01\n'),
    ("crossing_output_current", 'figure  = "crossing.iout_ua"\nmin     = 30\nmax     = 50\n',
     'figure  = "crossing.iout_ua"\nmin     = 30\nmax     = 50.01\n'),
    ("vcc_ripple_temperature", 'figure = "ripple.iout_pp_ua"\nmax    = 2\nat',
     'figure = "ripple.iout_pp_ua"\nmax    = 2.01\nat'),
    ("vcc_overhead_mismatch", "max     = 0.35\nsamples = 40", "max     = 0.351\nsamples = 40"),
    ("current_spread_region4", "max       = 1.3333\ncorners", "max       = 1.3334\ncorners"),
    ("crossing_iref_headroom", 'figure  = "crossing.iref_headroom_v"\nmin     = 0.3\n',
     'figure  = "crossing.iref_headroom_v"\nmin     = 0.31\n'),
    ("crossing_sense_resistance", 'figure  = "crossing.ro_kohm"\nmin     = 1.70\n',
     'figure  = "crossing.ro_kohm"\nmin     = 1.69\n'),
])
def test_child_past_its_parent_fails(scratch, row, old, new):
    config = scratch / "signoff/stim_driver.toml"
    changed(config, old, new)
    misses = copy_misses(config)
    assert len(misses) == 1 and misses[0].startswith(f"row {row} has"), misses


def test_parent_moved_fails(scratch):
    changed(scratch / "signoff/stim_driver.limits.toml", 'figure = "load.iout_ua"\nmin    = 30\n',
            'figure = "load.iout_ua"\nmin    = 31\n')
    assert copy_misses(scratch / "signoff/stim_driver.toml") == [
        "row crossing_output_current has min = 30, row output_current has 31"]


def test_missing_child_row_fails(scratch):
    changed(scratch / "signoff/stim_driver.toml", 'name   = "vcc_ripple_temperature"', 'name   = "ripple_hot"')
    assert "row vcc_ripple_temperature missing" in copy_misses(scratch / "signoff/stim_driver.toml")


# ---- Points against the conditions -------------------------------------------
@pytest.mark.parametrize("old, new, row", [
    ('at      = {sweep = 0, vcc_v = 9.63, rl = "250k"}', 'at      = {sweep = 0, vcc_v = 9.64, rl = "250k"}',
     "vcc_overhead_mismatch"),
    ('at      = {sweep = 0, vcc_v = 9.63, rl = "250k"}', 'at      = {sweep = 0, vcc_v = 9.63, rl = "251k"}',
     "vcc_overhead_mismatch"),
    ('at        = {vcc_v = 9.36, rl = "250k"}', 'at        = {vcc_v = 9.37, rl = "250k"}', "current_spread_region4"),
])
def test_point_past_its_condition_fails(scratch, old, new, row):
    config = scratch / "signoff/stim_driver.toml"
    changed(config, old, new)
    misses = copy_misses(config)
    assert len(misses) == 1 and misses[0].startswith(f"row {row} sets"), misses


def test_condition_moved_fails(scratch):
    changed(scratch / "blocks/stim_driver/conditions.toml", "[9.36, 213e3, 250e3]", "[9.36, 213e3, 260e3]")
    misses = copy_misses(scratch / "signoff/stim_driver.toml")
    assert [miss.split(" sets")[0] for miss in misses] == ["row vcc_overhead_mismatch", "row current_spread_region4"]


def test_point_without_condition_fails(scratch):
    changed(scratch / "signoff/stim_driver.toml", "at     = {temp = [-25, 27, 125]}\nunit   = \"uA\"\nabout  = "
            "\"VCC current with VST low", "at     = {temp = [-25, 27, 125], vcc_v = 5.04}\nunit   = \"uA\"\n"
            "about  = \"VCC current with VST low")
    assert copy_misses(scratch / "signoff/stim_driver.toml") == [
        "row vcc_idle_current sets vcc_v = 5.04, which no bench parameter is held to"]


# ---- Inputs that cannot be read ----------------------------------------------
@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(scratch, name):
    (scratch / name).unlink()
    with pytest.raises(ConfigError):
        copy_misses(scratch / "signoff/stim_driver.toml")


def test_garbled_config_fails(scratch):
    (scratch / "signoff/stim_driver.toml").write_text("[[spec]\nname = ")
    with pytest.raises(ConfigError, match="not valid TOML"):
        copy_misses(scratch / "signoff/stim_driver.toml")


def test_garbled_point_fails(scratch):
    changed(scratch / "signoff/stim_driver.toml", 'rl = "250k"}\nabout   = "the overhead',
            'rl = "250 kOhm"}\nabout   = "the overhead')
    with pytest.raises(ConfigError, match="not a number"):
        copy_misses(scratch / "signoff/stim_driver.toml")


@pytest.mark.parametrize("text, value", [("250k", 250e3), ("1meg", 1e6), ("9.63", 9.63), (133e3, 133e3),
                                         ("2.26u", 2.26e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text, "here") == pytest.approx(value)
