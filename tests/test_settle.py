# ------------------------------------------------------------------------------
# test_settle.py    settling time reduction and the settle bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import run_on_stand_in
from jalstimsizer.gmid import run_ngspice
from jalstimsizer.settle import WINDOW, SettleError, main, settling_time, t90_us

EDGE = 1e-6
TAU = 1e-6
T90 = TAU * math.log(10)

# ---- Synthetic traces --------------------------------------------------------


def first_order(start, final, tau=TAU, stop=20e-6, points=20001):
    """VST rising at EDGE, and a current moving from start to final with one time constant."""
    time = np.linspace(0, stop, points)
    vst = np.where(time >= EDGE, 1.8, 0.0)
    after = np.clip(time - EDGE, 0, None)
    current = final + (start - final) * np.exp(-after / tau)
    return time, vst, current


@pytest.mark.parametrize("start, final", [(0.0, 32e-6), (32e-6, 0.0), (0.0, -32e-6), (40e-6, 8e-6)])
def test_first_order_gives_2_303_tau(start, final):
    assert settling_time(*first_order(start, final)) == pytest.approx(T90, rel=2e-3)


def test_late_ringing_counts():
    # Crosses 90 % at about 1 us, but swings out of the band until about 6.4 us
    time, vst, current = first_order(0.0, 32e-6, tau=0.2e-6, stop=60e-6, points=60001)
    after = np.clip(time - EDGE, 0, None)
    current += 32e-6 * 0.3 * np.exp(-after / 5e-6) * np.sin(2 * np.pi * after / 1e-6) * (time >= EDGE)
    figure = settling_time(time, vst, current)
    assert 5e-6 < figure < 7e-6


def test_slow_trace_fails():
    # The window is under five settling times, so the last point is no final value
    with pytest.raises(SettleError, match="under 5 times"):
        settling_time(*first_order(0.0, 32e-6, tau=5e-6, stop=EDGE + 15e-6))


@pytest.mark.parametrize("margin, passes", [(1.01, True), (0.99, False)])
def test_window_just_past_its_limit(margin, passes):
    stop = EDGE + margin * WINDOW * T90
    trace = first_order(0.0, 32e-6, stop=stop, points=200001)
    if passes:
        assert settling_time(*trace) == pytest.approx(T90, rel=2e-3)
    else:
        with pytest.raises(SettleError, match="under 5 times"):
            settling_time(*trace)


def test_no_rising_edge_fails():
    time, _, current = first_order(0.0, 32e-6)
    with pytest.raises(SettleError, match="no rising edge"):
        settling_time(time, np.where(time < EDGE, 1.8, 0.0), current)


@pytest.mark.parametrize("start, final", [(32e-6, 32e-6), (30e-6, 32e-6), (0.0, 0.0)])
def test_no_step_fails(start, final):
    with pytest.raises(SettleError, match="no step"):
        settling_time(*first_order(start, final))


def test_unequal_lengths_fail():
    time, vst, current = first_order(0.0, 32e-6)
    with pytest.raises(SettleError, match="trace of"):
        settling_time(time, vst[:-1], current)


# ---- Raw files ---------------------------------------------------------------

RC = """* synthetic settling trace
Vst vst 0 pulse(0 1.8 {edge} 1n 1n 1 2)
Gi  0 e vst 0 {gain}
R1  e 0 1k
C1  e 0 {capacitance}
R2  vst 0 1k
.control
tran 10n {stop} 0 10n
let vst_v = v(vst)
{current}
write settle_{index}.raw {vectors}
.endc
.end
"""


def write_trace(folder, index, tau, current="let iout = v(e) / 1k", vectors="vst_v iout"):
    deck = RC.format(edge=EDGE, gain=32e-6 / 1.8, capacitance=tau / 1e3, stop=EDGE + 30e-6,
                     current=current, index=index, vectors=vectors)
    code, log = run_ngspice(deck, folder, f"trace_{index}", SettleError)
    assert code == 0, log.read_text()[-2000:]


@pytest.mark.parametrize("taus", [(0.5e-6, 2e-6), (2e-6, 0.5e-6)])
def test_raw_traces_keep_their_order(tmp_path, capsys, taus):
    for index, tau in enumerate(taus):
        write_trace(tmp_path, index, tau)
    assert main(["--points", "2", "--folder", str(tmp_path)]) == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in printed] == ["t90_us", "t90_us"]
    assert [float(value) for _, value in printed] == pytest.approx([tau * math.log(10) * 1e6 for tau in taus],
                                                                   rel=1e-2)


def test_missing_vector_fails(tmp_path):
    write_trace(tmp_path, 0, 1e-6, current="", vectors="vst_v")
    with pytest.raises(SettleError, match="no vector iout"):
        t90_us(tmp_path, 1)


# ---- Bench on a stand-in driver ----------------------------------------------
# The stand-in switches 32 uA into RL and the 5 pF at once, so every point
# settles as RL times 5 pF.


def test_bench_settles_as_the_electrode_rc(cases, tmp_path, bench_parameters):
    run_on_stand_in("settle", cases / "stand_in_settle.spice", tmp_path)
    loads = [bench_parameters[f"region{region}_{end}"] for region in range(1, 5) for end in ("low", "high")]
    expected = [load * 5e-12 * math.log(10) * 1e6 for load in loads]
    assert t90_us(tmp_path, 8) == pytest.approx(expected, rel=1e-2)
