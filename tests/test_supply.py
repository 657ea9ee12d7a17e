# ------------------------------------------------------------------------------
# test_supply.py    Supply bench reduction on known traces and a stand-in
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_on_stand_in
from jalstimsizer.supply import GUARD, SETTLED, WINDOW, SupplyError, figures, main, mean, supply_figures

RISE, FALL, END = 1e-6, 21e-6, 41e-6


# ---- Synthetic traces --------------------------------------------------------
def trace(rise=RISE, fall=FALL, end=END, points=4001, idle=2.5e-6, branch=6e-6, electrode=30e-6,
          leak=50e-9, ro=2e3):
    """VST, VCC current, electrode current and RO drop of one point, each
    state flat from its edge on."""
    time = np.linspace(0, end, points)
    high = (time >= rise) & (time < fall)
    vst = np.where(high, 1.8, 0.0)
    out = np.where(high, electrode, 0.0) + leak
    ivcc = idle + np.where(high, branch, 0.0) + out
    return time, vst, ivcc, out, out * ro


def test_known_currents():
    found = figures(*trace())
    assert found["idle_ua"] == pytest.approx(2.55, rel=1e-6)
    assert found["overhead"] == pytest.approx(8.5 / 30.05, rel=1e-6)
    assert found["off_current_ua"] == pytest.approx(0.05, rel=1e-6)


def test_mean_weights_unequal_steps():
    # One value on the first half of the window and another on the second,
    # sampled unevenly, averages to their middle.
    time = np.array([0.0, 0.1, 0.2, 0.5, 0.5000001, 1.0])
    values = np.array([1.0, 1.0, 1.0, 1.0, 3.0, 3.0])
    assert mean(time, values, 0.0, 1.0) == pytest.approx(2.0, rel=1e-5)


def test_transient_before_the_window_is_left_out():
    # A 1 mA spike right after each edge, over before the window starts
    time, vst, ivcc, out, drop = trace()
    for edge in (RISE, FALL):
        ivcc = np.where((time > edge) & (time < edge + 2e-6), 1e-3, ivcc)
    assert figures(time, vst, ivcc, out, drop)["idle_ua"] == pytest.approx(2.55, rel=1e-6)


def test_overhead_reads_one_extra_leak():
    base = figures(*trace())
    leaky = figures(*trace(idle=3.5e-6))
    assert (leaky["overhead"] - base["overhead"]) * 30.05 == pytest.approx(1.0, rel=1e-6)
    assert leaky["idle_ua"] - base["idle_ua"] == pytest.approx(1.0, rel=1e-6)


# ---- Windows at their limit --------------------------------------------------
@pytest.mark.parametrize("slack, holds", [(-0.1e-6, False), (0.1e-6, True)])
def test_high_state_length(slack, holds):
    fall = RISE + SETTLED + WINDOW + GUARD + slack
    data = trace(fall=fall, end=fall + 20e-6)
    if holds:
        assert figures(*data)["overhead"] == pytest.approx(8.5 / 30.05, rel=1e-6)
    else:
        with pytest.raises(SupplyError, match="VST high lasts"):
            figures(*data)


@pytest.mark.parametrize("slack, holds", [(-0.1e-6, False), (0.1e-6, True)])
def test_low_state_length(slack, holds):
    data = trace(end=FALL + SETTLED + WINDOW + GUARD + slack)
    if holds:
        assert figures(*data)["idle_ua"] == pytest.approx(2.55, rel=1e-6)
    else:
        with pytest.raises(SupplyError, match="VST low lasts"):
            figures(*data)


# ---- Currents at zero --------------------------------------------------------
# The trace's idle argument leaves out the 50 nA leak, which flows in both states.
@pytest.mark.parametrize("idle, holds", [(-1e-12, False), (1e-12, True)])
def test_idle_current_above_zero(idle, holds):
    data = trace(idle=idle - 50e-9)
    if holds:
        assert figures(*data)["idle_ua"] == pytest.approx(idle * 1e6, rel=1e-3)
    else:
        with pytest.raises(SupplyError, match="idle current .* cannot be negative"):
            figures(*data)


@pytest.mark.parametrize("leak, holds", [(-1e-12, False), (1e-12, True)])
def test_off_current_above_zero(leak, holds):
    data = trace(leak=leak)
    if holds:
        assert figures(*data)["off_current_ua"] == pytest.approx(leak * 1e6, rel=1e-3)
    else:
        with pytest.raises(SupplyError, match="off current .* cannot be negative"):
            figures(*data)


# ---- Garbled traces ----------------------------------------------------------
def test_no_fall_fails():
    time, vst, ivcc, out, drop = trace(fall=2 * END)
    with pytest.raises(SupplyError, match="falls 0 times"):
        figures(time, vst, ivcc, out, drop)


def test_fall_before_rise_fails():
    time, vst, ivcc, out, drop = trace()
    with pytest.raises(SupplyError):
        figures(time, 1.8 - vst, ivcc, out, drop)


def test_no_electrode_current_fails():
    with pytest.raises(SupplyError, match="electrode current"):
        figures(*trace(electrode=0.0, leak=0.0))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SupplyError, match="supply_0.raw"):
        supply_figures(tmp_path / "nowhere")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "supply_0.raw").write_bytes(b"Title: not a raw file\n\x00\x01garbage")
    with pytest.raises(SupplyError):
        supply_figures(tmp_path)


def test_no_folder_given_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) != 0


# ---- The deck on a stand-in --------------------------------------------------
@pytest.fixture(scope="module")
def stand_in(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    run_on_stand_in("supply", root / "tests/cases/stand_in_supply.spice", folder)
    return folder


def test_stand_in_gives_its_currents_back(stand_in):
    values = supply_figures(stand_in)
    assert all(len(found) == 9 for found in values.values())
    assert values["idle_ua"] == pytest.approx([2.55] * 9, rel=1e-3)
    assert values["overhead"] == pytest.approx([8.5 / 30.05] * 9, rel=1e-3)
    assert values["off_current_ua"] == pytest.approx([0.05] * 9, rel=1e-3)


def test_missing_trace_fails(stand_in, tmp_path):
    for path in stand_in.glob("supply_*.raw"):
        if path.name != "supply_4.raw":
            (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(SupplyError, match="not 0 to 8"):
        supply_figures(tmp_path)


def test_command_prints_every_figure(stand_in, capsys):
    assert main(["--folder", str(stand_in)]) == 0
    lines = capsys.readouterr().out.splitlines()
    for figure in ("idle_ua", "overhead", "off_current_ua"):
        assert sum(line.startswith(f"{figure} = ") for line in lines) == 9
