# ------------------------------------------------------------------------------
# test_latch_edges.py    Latch flip times on known traces
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jalstimsizer.latch import LatchError, flip_times

RISE, FALL, END = 5e-6, 25e-6, 45e-6
VCC, LOW = 9.63, 5.8


def step(time, at, before, after, ramp=2e-9):
    """A ramp from one level to another, starting at a time."""
    return before + (after - before) * np.clip((time - at) / ramp, 0, 1)


def traces(lsa_delays=(10e-9, 30e-9), lsb_delays=(20e-9, 15e-9), points=90001):
    """VST with one rise and one fall, and each latch node switching after
    its own delay from each edge: lsa falls after the rise and rises after
    the fall, lsb the other way."""
    time = np.linspace(0, END, points)
    vst = step(time, RISE, 0.0, 1.6, 1e-9) - step(time, FALL, 0.0, 1.6, 1e-9)
    lsa = step(time, RISE + lsa_delays[0], VCC, LOW) + step(time, FALL + lsa_delays[1], 0.0, VCC - LOW)
    lsb = step(time, RISE + lsb_delays[0], LOW, VCC) - step(time, FALL + lsb_delays[1], 0.0, VCC - LOW)
    return time, vst, lsa, lsb


def test_known_delays():
    flips = flip_times(*traces())
    assert [rising for rising, _ in flips] == [True, False]
    # from the middle of the 1 ns VST edge to the middle of the later node's
    # 2 ns ramp
    assert flips[0][1] == pytest.approx(20.5e-9, abs=0.2e-9)
    assert flips[1][1] == pytest.approx(30.5e-9, abs=0.2e-9)


@pytest.mark.parametrize("lsa, lsb, expected", [((50e-9, 10e-9), (10e-9, 10e-9), 50.5e-9),
                                                ((10e-9, 10e-9), (50e-9, 10e-9), 50.5e-9)])
def test_later_node_of_either_side(lsa, lsb, expected):
    flips = flip_times(*traces(lsa, lsb))
    assert flips[0][1] == pytest.approx(expected, abs=0.2e-9)


def test_node_that_never_flips_fails():
    time, vst, lsa, lsb = traces()
    with pytest.raises(LatchError, match="lsb does not flip after the VST rise"):
        flip_times(time, vst, lsa, np.full_like(lsb, LOW))


def test_flip_after_the_next_edge_fails():
    with pytest.raises(LatchError, match="lsa does not flip after the VST rise"):
        flip_times(*traces(lsa_delays=(FALL - RISE + 1e-6, 10e-9)))


def test_no_fall_fails():
    time, vst, lsa, lsb = traces()
    with pytest.raises(LatchError, match="falls 0 times"):
        flip_times(time, np.where(time > RISE, 1.6, 0.0), lsa, lsb)


def test_unequal_lengths_fail():
    time, vst, lsa, lsb = traces()
    with pytest.raises(LatchError, match="differ in length"):
        flip_times(time, vst, lsa[:-1], lsb)
