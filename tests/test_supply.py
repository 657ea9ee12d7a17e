# ------------------------------------------------------------------------------
# test_supply.py    Supply bench reduction on known traces and a stand-in
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_on_stand_in
from jalstimsizer.gmid import run_ngspice
from jalstimsizer.waves import HELD
from jalstimsizer.supply import (GUARD, SETTLED, WINDOW, SupplyError, absent_figures, figures, main, mean,
                                 point_counts, supply_figures)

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


# ---- VDD absent --------------------------------------------------------------
# Power-up holds VDD at 0 to 260 us and ramps it to 270 us, so the read ends
# GUARD before 261 us, where VDD passes a tenth of its swing; a brown-out drops
# VDD from 30 to 40 us and is read up to GUARD before its end at 290 us.
READS = {"power_up": 261e-6, "brown_out": 290e-6}


def absent_trace(case, end=290e-6, points=29001, idle=0.7e-6, leak=1e-9):
    time = np.linspace(0, end, points)
    corners = ([0, 260e-6, 270e-6], [0, 0, 1.8]) if case == "power_up" else ([0, 30e-6, 40e-6], [1.8, 1.8, 0])
    return time, np.interp(time, *corners), np.full(time.size, idle), np.full(time.size, leak)


@pytest.mark.parametrize("case", READS)
def test_absent_known_currents(case):
    found = absent_figures(*absent_trace(case))
    assert found == pytest.approx({"idle_ua": 0.7, "off_current_ua": 1e-3}, rel=1e-9)


@pytest.mark.parametrize("case", READS)
@pytest.mark.parametrize("shift, expected", [(-0.02 * WINDOW, 0.7), (0.02 * WINDOW, 0.9)])
def test_absent_window_opens_before_the_read(case, shift, expected):
    # 10 uA more up to just before or just after the window opens
    time, vdd, ivcc, iout = absent_trace(case, points=58001)
    start = READS[case] - GUARD - WINDOW
    ivcc = np.where(time < start + shift, ivcc + 10e-6, ivcc)
    assert absent_figures(time, vdd, ivcc, iout)["idle_ua"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("slack, holds", [(-1e-6, False), (1e-6, True)])
def test_vdd_absent_long_enough(slack, holds):
    # VDD passes a tenth of its swing at 39 us on its way down
    data = absent_trace("brown_out", end=39e-6 + HELD + slack)
    if holds:
        assert absent_figures(*data)["idle_ua"] == pytest.approx(0.7, rel=1e-9)
    else:
        with pytest.raises(SupplyError, match="absent for"):
            absent_figures(*data)


@pytest.mark.parametrize("current, holds", [(-1e-15, False), (1e-15, True)])
@pytest.mark.parametrize("figure", ["idle_ua", "off_current_ua"])
def test_absent_currents_above_zero(figure, current, holds):
    data = absent_trace("brown_out", **{"idle" if figure == "idle_ua" else "leak": current})
    if holds:
        assert absent_figures(*data)[figure] == pytest.approx(current * 1e6, rel=1e-6)
    else:
        with pytest.raises(SupplyError, match="without VDD .* cannot be negative"):
            absent_figures(*data)


def test_absent_vdd_never_moving_fails():
    time, vdd, ivcc, iout = absent_trace("brown_out")
    with pytest.raises(SupplyError, match="never switches"):
        absent_figures(time, 0 * vdd, ivcc, iout)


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


# Without VDD the stand-in's switched branches read 0 V over 0 V as zero, so
# its VCC current is the 2.5 uA and the 50 nA through RO and RL.
def test_stand_in_gives_its_currents_back(stand_in):
    assert point_counts(stand_in) == (9, 6)
    values = supply_figures(stand_in)
    assert values["idle_ua"] == pytest.approx([2.55] * 15, rel=1e-3)
    assert values["overhead"] == pytest.approx([8.5 / 30.05] * 9, rel=1e-3)
    assert values["off_current_ua"] == pytest.approx([0.05] * 15, rel=1e-3)


@pytest.mark.parametrize("gone, message", [("supply_4.raw", "supply traces .* not 0 to 8"),
                                           ("supply_absent_2.raw", "supply_absent traces .* not 0 to 5")])
def test_missing_trace_fails(stand_in, tmp_path, gone, message):
    for path in stand_in.glob("supply_*.raw"):
        if path.name != gone:
            (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(SupplyError, match=message):
        supply_figures(tmp_path)


def test_command_prints_every_figure(stand_in, capsys):
    assert main(["--folder", str(stand_in)]) == 0
    lines = capsys.readouterr().out.splitlines()
    for figure, count in (("idle_ua", 15), ("overhead", 9), ("off_current_ua", 15)):
        assert sum(line.startswith(f"{figure} = ") for line in lines) == count


COUNTS = """* point counts
V1 a 0 1
R1 a 0 1k
.control
tran 1u 10u
let points  = 0 * v(a) + {points}
let absents = 0 * v(a) + {absents}
write supply_0.raw {vectors}
.endc
.end
"""


@pytest.mark.parametrize("points, absents, vectors, message", [
    (9, 6, "points absents", None),
    (9, 0, "points absents", None),
    (9, 2.5, "points absents", "VDD-absent point count 2.5"),
    (9, -1, "points absents", "VDD-absent point count -1"),
    (0, 6, "points absents", "point count 0"),
    (9, 6, "points", "no vector absents"),
])
def test_point_counts(tmp_path, points, absents, vectors, message):
    deck = COUNTS.format(points=points, absents=absents, vectors=vectors)
    code, log = run_ngspice(deck, tmp_path, "counts", SupplyError)
    assert code == 0, log.read_text()[-2000:]
    if message is None:
        assert point_counts(tmp_path) == (points, absents)
    else:
        with pytest.raises(SupplyError, match=message):
            point_counts(tmp_path)
