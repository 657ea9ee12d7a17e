# ------------------------------------------------------------------------------
# test_idle.py    idle electrode reduction and the idle bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_on_stand_in
from jalstimsizer.gmid import run_ngspice
from jalstimsizer.idle import DELAY, IdleError, electrode_mv, idle_voltage, main

PERIOD = 1.25e-3
HIGH = 0.5e-3
START = 20e-6

# ---- Synthetic traces --------------------------------------------------------
# Two pulses of the train on a fine time grid, electrode at 0 V between them


def train(pulses=2, points=200001):
    time = np.linspace(0, START + pulses * PERIOD, points)
    phase = (time - START) % PERIOD
    vst = np.where((time >= START) & (phase < HIGH), 1.8, 0.0)
    electrode = np.where(vst > 0, 4.0, 0.0)
    return time, vst, electrode


def fall(pulse):
    return START + pulse * PERIOD + HIGH


def bump(time, electrode, centre, height, width=5e-6):
    """A triangle of the given height, centred at a time."""
    return electrode + height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def test_known_excursion_in_one_gap():
    time, vst, electrode = train()
    electrode = bump(time, electrode, fall(1) + 100e-6, 3e-3)
    assert idle_voltage(time, vst, electrode) == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize("heights", [(1e-3, -4e-3), (-4e-3, 1e-3), (4e-3, 1e-3), (1e-3, 4e-3)])
def test_unequal_gaps_give_the_larger(heights):
    time, vst, electrode = train()
    for pulse, height in enumerate(heights):
        electrode = bump(time, electrode, fall(pulse) + 300e-6, height)
    assert idle_voltage(time, vst, electrode) == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("after, expected", [(DELAY * 0.9, 0.0), (DELAY * 1.1, 2e-3)])
def test_excursion_counts_from_the_delay(after, expected):
    # One sample of 2 mV, with 0 V on either side
    time, vst, electrode = train()
    electrode[np.argmin(np.abs(time - (fall(0) + after)))] = 2e-3
    assert idle_voltage(time, vst, electrode) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("offset, expected", [(-5e-9, 2e-3), (5e-9, 0.0)])
def test_window_ends_where_the_rise_starts(offset, expected):
    # One pulse, then a rise of 100 ns at 0.8 ms; one sample of 2 mV just
    # before the rise or inside its first tenth
    edge = 0.8e-3
    time = np.union1d(np.linspace(0, 1e-3, 10001), edge + np.arange(-20, 121) * 1e-9)
    vst = np.interp(time, [0, 0.2e-3, 0.2e-3 + 1e-9, edge, edge + 100e-9, 1e-3], [1.8, 1.8, 0, 0, 1.8, 1.8])
    electrode = np.zeros(time.size)
    electrode[np.argmin(np.abs(time - (edge + offset)))] = 2e-3
    assert idle_voltage(time, vst, electrode) == pytest.approx(expected, abs=1e-9)


def test_pulse_itself_is_left_out():
    time, vst, electrode = train()
    assert idle_voltage(time, vst, electrode) == 0.0


@pytest.mark.parametrize("stimulus, message", [
    ("flat", "never switches"),
    ("rising_only", "no falling edge"),
])
def test_no_falling_edge_fails(stimulus, message):
    time = np.linspace(0, 1e-3, 1001)
    vst = np.full(time.size, 1.8) if stimulus == "flat" else np.where(time > 0.5e-3, 1.8, 0.0)
    with pytest.raises(IdleError, match=message):
        idle_voltage(time, vst, np.zeros(time.size))


def test_gap_under_the_delay_fails():
    time = np.linspace(0, 1e-3, 100001)
    vst = np.where((time > 0.2e-3) & (time < 0.999e-3), 1.8, 0.0)
    with pytest.raises(IdleError, match="ends within"):
        idle_voltage(time, vst, np.zeros(time.size))


def test_unequal_lengths_fail():
    time, vst, electrode = train()
    with pytest.raises(IdleError, match="trace of"):
        idle_voltage(time, vst, electrode[:-1])


# ---- Raw files ---------------------------------------------------------------

PULSES = """* synthetic idle trace
Vst vst 0 pulse(0 1.8 {start} 1n 1n {high} {period})
Ve  e   0 pwl(0 0 {bump_start} 0 {bump_top} {height} {bump_end} 0 {stop} 0)
R1  e   0 1k
R2  vst 0 1k
.control
tran 1u {stop} 0 1u
let vst_v = v(vst)
{electrode}
write idle_{index}.raw {vectors}
.endc
.end
"""


def write_trace(folder, index, height, electrode="let electrode_v = v(e)", vectors="vst_v electrode_v"):
    bump_start = fall(0) + 100e-6
    deck = PULSES.format(start=START, high=HIGH, period=PERIOD, stop=START + 2 * PERIOD,
                         bump_start=bump_start, bump_top=bump_start + 10e-6, height=height,
                         bump_end=bump_start + 20e-6, electrode=electrode, index=index, vectors=vectors)
    code, log = run_ngspice(deck, folder, f"trace_{index}", IdleError)
    assert code == 0, log.read_text()[-2000:]


@pytest.mark.parametrize("heights", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_raw_traces_keep_their_order(tmp_path, capsys, heights):
    for index, height in enumerate(heights):
        write_trace(tmp_path, index, height)
    assert main(["--points", "2", "--folder", str(tmp_path)]) == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in printed] == ["electrode_mv", "electrode_mv"]
    assert [float(value) for _, value in printed] == pytest.approx([height * 1e3 for height in heights],
                                                                   rel=1e-3)


def test_missing_vector_fails(tmp_path):
    write_trace(tmp_path, 0, 1e-3, electrode="", vectors="vst_v")
    with pytest.raises(IdleError, match="no vector electrode_v"):
        electrode_mv(tmp_path, 1)


# ---- Bench on a stand-in driver ----------------------------------------------
# Between pulses the stand-in holds the electrode at its 10 uA leakage over the
# 1 mS pull-down, 100 kOhm and RL in parallel.


def test_bench_reads_the_held_voltage(cases, tmp_path, bench_parameters):
    run_on_stand_in("idle", cases / "stand_in_idle.spice", tmp_path)
    loads = [bench_parameters["region4_high"], 1e9] * 4
    expected = [10e-6 / (1e-3 + 1 / 100e3 + 1 / load) * 1e3 for load in loads]
    assert electrode_mv(tmp_path, 8) == pytest.approx(expected, rel=2e-3)
