# ------------------------------------------------------------------------------
# test_train.py    Pulse train reduction and a short run of its deck
# ------------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from jalstimsizer.benches import deck_text
from jalstimsizer.cascode import STAND
from jalstimsizer.crossings import printed, simulate, spice_options
from jalstimsizer.idle import electrode_mv
from jalstimsizer.kit import corner_header
from jalstimsizer.train import (CORNER, POINTS, Pulse, Result, TrainError, pulses, run_point, with_params,
                                write_report)

PERIOD = 1.25e-3
WIDTH = 0.5e-3
DELAY = 20e-6
EDGE = 1e-9
TAU = 5e-6


# ---- Synthetic traces --------------------------------------------------------

def synthetic(currents, stop=None):
    """VST pulses of the train with an electrode current that settles in TAU after each rise."""
    starts = DELAY + PERIOD * np.arange(len(currents))
    stop = stop or starts[-1] + PERIOD
    corners = [0.0]
    levels = [0.0]
    for start in starts:
        corners += [start, start + EDGE, start + WIDTH, start + EDGE + WIDTH]
        levels += [0.0, 1.8, 1.8, 0.0]
    corners.append(stop)
    levels.append(0.0)
    rises = starts + EDGE / 2
    falls = rises + WIDTH

    time = np.union1d(np.linspace(0, stop, round(stop / 0.1e-6) + 1), np.concatenate([corners, rises, falls - 1e-12]))
    time = time[time <= stop]
    vst = np.interp(time, corners, levels)
    current = np.zeros_like(time)
    for rise, fall, value in zip(rises, falls, currents):
        on = (time >= rise) & (time < fall)
        current[on] = value * (1 - np.exp(-(time[on] - rise) / TAU))
    return time, vst, current


def charge(current):
    return current * (WIDTH - TAU * (1 - math.exp(-WIDTH / TAU)))


def test_known_current_and_charge():
    found = pulses(*synthetic([32e-6, 32e-6, 32e-6]))
    assert len(found) == 3
    for pulse in found:
        assert pulse.current == pytest.approx(32e-6, rel=1e-6)
        assert pulse.charge == pytest.approx(charge(32e-6), rel=1e-4)


@pytest.mark.parametrize("currents", [[20e-6, 30e-6, 40e-6], [40e-6, 30e-6, 20e-6]], ids=["rising", "falling"])
def test_unequal_pulses_keep_their_order(currents):
    found = pulses(*synthetic(currents))
    assert [pulse.current for pulse in found] == pytest.approx(currents, rel=1e-6)
    assert [pulse.charge for pulse in found] == pytest.approx([charge(value) for value in currents], rel=1e-4)


@pytest.mark.parametrize("currents", [[32e-6, 30e-6, 32e-6], [32e-6, 33e-6, 32e-6]], ids=["low", "high"])
def test_charge_gap_takes_the_furthest_pulse(currents):
    result = Result(POINTS[0], pulses(*synthetic(currents)), 0.0, 0.0)
    expected = max(abs(charge(value) - 32e-6 * WIDTH) for value in currents) / (32e-6 * WIDTH)
    assert result.charge_gap == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("charges", [[15e-9, 16e-9, 17e-9], [17e-9, 16e-9, 15e-9], [16e-9, 15e-9, 17e-9],
                                     [16e-9, 17e-9, 15e-9], [15e-9, 17e-9, 16e-9], [17e-9, 15e-9, 16e-9]])
def test_least_and_greatest_charge(charges):
    result = Result(POINTS[0], [Pulse(index * PERIOD, 32e-6, value) for index, value in enumerate(charges)], 0.0, 0.0)
    assert (result.least_charge, result.greatest_charge) == (15e-9, 17e-9)


@pytest.mark.parametrize("currents, words, wrong", [([32e-6, 30e-6, 32e-6], "falls short of", "exceeds"),
                                                    ([32e-6, 33e-6, 32e-6], "exceeds", "falls short of")],
                         ids=["short", "over"])
def test_report_follows_the_sign_of_the_gap(tmp_path, currents, words, wrong):
    result = Result(POINTS[0], pulses(*synthetic(currents)), 0.0, 0.0)
    out, _ = write_report([result], tmp_path / "train.md", tmp_path / "train.csv", "jalstimsizer train", "cell.spice")
    text = " ".join(out.read_text().split())
    assert f"within {result.charge_gap * 100:.2f} % of" in text
    assert f"charge {words} that product" in text
    assert wrong not in text


def test_no_rising_edge_fails():
    time = np.linspace(0, 1e-3, 1001)
    vst = np.where(time < 0.5e-3, 1.8, 0.0)
    with pytest.raises(TrainError, match="no rising edge"):
        pulses(time, vst, np.zeros_like(time))


def test_pulse_cut_short_fails():
    time, vst, current = synthetic([32e-6, 32e-6], stop=DELAY + PERIOD + 0.3e-3)
    with pytest.raises(TrainError, match="no falling edge"):
        pulses(time, vst, current)


def test_deck_parameter_must_exist():
    deck = ".param vcc_v = 5.04\n.param rl    = 133k\n"
    assert with_params(deck, rl="250000") == ".param vcc_v = 5.04\n.param rl = 250000\n"
    with pytest.raises(TrainError, match="pulses 0 times"):
        with_params(deck, pulses=3)


# ---- Short train against an operating point ----------------------------------

AMMETER = """.control
op
let ammeter_ua = i(vsense) * 1e6
print ammeter_ua
.endc
.end
"""


@pytest.fixture(scope="module")
def region1(root, tmp_path_factory):
    netlist = root / "blocks/stim_driver/stim_driver.spice"
    process, temp, vdd = CORNER
    point = POINTS[0]
    folder = tmp_path_factory.mktemp("train")
    options = spice_options(root / "signoff/stim_driver.toml")
    deck = root / "blocks/stim_driver/benches/train.sp"
    stand = corner_header(process, temp, vdd, netlist, options=options) + STAND.format(vdd=vdd, vcc_wave="")
    with ThreadPoolExecutor(max_workers=2) as pool:
        train = pool.submit(run_point, folder, point, netlist, options, 3, deck)
        operating = pool.submit(simulate, stand + AMMETER, folder / "stand", "stand")
        return train.result(), printed(operating.result(), "ammeter_ua", 1, "stand")[0] * 1e-6


def test_short_run_matches_operating_point(region1):
    result, current = region1
    assert (result.point.vcc, result.point.rl) == (5.04, 133e3)
    assert len(result.pulses) == 3
    assert result.first == pytest.approx(current, rel=0.01)


def test_short_run_charge(region1):
    # The charge misses the product of current and width by the 5 pF electrode
    # capacitor's charge, which returns through the pull-down rather than RL,
    # and by the settling after the edge, each a fraction of a percent.
    result, current = region1
    for pulse in result.pulses:
        assert pulse.charge == pytest.approx(current * WIDTH, rel=0.05)


# ---- Idle voltage against the idle bench -------------------------------------
# Point 6 of the idle bench is the region 4 top (9.36 V, 250 kOhm), the train's
# second point.
IDLE_POINT = 6


@pytest.fixture(scope="module")
def region4_idle(root, tmp_path_factory):
    netlist = root / "blocks/stim_driver/stim_driver.spice"
    process, temp, vdd = CORNER
    folder = tmp_path_factory.mktemp("train_idle")
    options = spice_options(root / "signoff/stim_driver.toml")
    deck = root / "blocks/stim_driver/benches/train.sp"
    bench = corner_header(process, temp, vdd, netlist, options=options) + \
        deck_text(root / "blocks/stim_driver/benches/idle.sp")
    with ThreadPoolExecutor(max_workers=2) as pool:
        train = pool.submit(run_point, folder, POINTS[1], netlist, options, 3, deck)
        idle = pool.submit(simulate, bench, folder / "idle", "idle")
        idle.result()
        return train.result(), electrode_mv(folder / "idle", 8)[IDLE_POINT] * 1e-3


def test_short_run_idle_matches_idle_bench(region4_idle):
    result, bench = region4_idle
    assert (result.point.vcc, result.point.rl) == (9.36, 250e3)
    assert result.idle_v == pytest.approx(bench, rel=0.25)
