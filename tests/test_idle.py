# ------------------------------------------------------------------------------
# test_idle.py    idle electrode reduction and the idle bench
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from conftest import run_on_stand_in
from jalstimsizer.benches import deck_text
from jalstimsizer.gmid import run_ngspice
from jalstimsizer.idle import (DELAY, OPEN_LOAD, WINDOW, IdleError, absent_figures, absent_point,
                               absent_voltage, electrode_mv, idle_voltage, main)
from jalstimsizer.kit import model_library
from jalstimsizer.waves import HELD, read_vectors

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


# ---- VDD absent --------------------------------------------------------------
# Power-up holds VDD at 0 to 260 us and ramps it to 270 us; a brown-out drops
# it from 30 to 40 us. Both runs end at 290 us.
RUN_END = 290e-6


def absent_trace(case, points=29001, run_end=RUN_END):
    time = np.linspace(0, run_end, points)
    corners = ([0, 260e-6, 270e-6], [0, 0, 1.8]) if case == "power_up" else ([0, 30e-6, 40e-6], [1.8, 1.8, 0])
    vdd = np.interp(time, *corners)
    return time, vdd, np.zeros(time.size)


def spike(time, electrode, at, height):
    """One sample set to a height, nearest a time."""
    electrode = electrode.copy()
    electrode[np.argmin(np.abs(time - at))] = height
    return electrode


def test_brown_out_reads_the_end():
    # 5 mV while VDD falls, 0.3 mV from 60 us on
    time, vdd, _ = absent_trace("brown_out")
    electrode = np.where(time < 60e-6, 5e-3, 0.3e-3)
    assert absent_voltage(time, vdd, electrode) == pytest.approx(0.3e-3, rel=1e-9)


def test_power_up_ramp_counts():
    # VDD passes a tenth of its swing at 261 us, so the window opens at 257 us
    time, vdd, electrode = absent_trace("power_up")
    electrode = spike(time, electrode + 0.1e-3, 265e-6, -2e-3)
    assert absent_voltage(time, vdd, electrode) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("case, end", [("power_up", 261e-6), ("brown_out", RUN_END)])
@pytest.mark.parametrize("before, expected", [(WINDOW * 1.02, 0.0), (WINDOW * 0.98, 4e-3)])
def test_window_opens_before_the_read(case, end, before, expected):
    time, vdd, electrode = absent_trace(case)
    electrode = spike(time, electrode, end - before, 4e-3)
    assert absent_voltage(time, vdd, electrode) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("heights", [(1e-3, -3e-3), (-3e-3, 1e-3), (3e-3, 1e-3), (1e-3, 3e-3)])
def test_unequal_values_give_the_larger(heights):
    time, vdd, electrode = absent_trace("brown_out")
    for at, height in zip((RUN_END - 3e-6, RUN_END - 1e-6), heights):
        electrode = spike(time, electrode, at, height)
    assert absent_voltage(time, vdd, electrode) == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("slack, holds", [(-1e-6, False), (1e-6, True)])
def test_vdd_absent_long_enough(slack, holds):
    # VDD passes a tenth of its swing at 39 us on its way down
    time, vdd, electrode = absent_trace("brown_out", run_end=39e-6 + HELD + slack)
    if holds:
        assert absent_voltage(time, vdd, electrode) == 0.0
    else:
        with pytest.raises(IdleError, match="absent for"):
            absent_voltage(time, vdd, electrode)


@pytest.mark.parametrize("shape, message", [
    ("flat", "never switches"),
    ("twice", "falls 2 and rises 1 times"),
    ("back", "falls 1 and rises 1 times"),
])
def test_garbled_vdd_fails(shape, message):
    time = np.linspace(0, 1e-3, 10001)
    points = {"flat": ([0, 1e-3], [0, 0]),
              "twice": ([0, 100e-6, 110e-6, 400e-6, 410e-6, 500e-6, 510e-6], [1.8, 1.8, 0, 0, 1.8, 1.8, 0]),
              "back": ([0, 400e-6, 410e-6, 700e-6, 710e-6], [0, 0, 1.8, 1.8, 0])}[shape]
    with pytest.raises(IdleError, match=message):
        absent_voltage(time, np.interp(time, *points), np.zeros(time.size))


@pytest.mark.parametrize("load", [np.linspace(100e3, 250e3, 29001), np.zeros(29001)])
def test_garbled_load_fails(load):
    time, vdd, electrode = absent_trace("brown_out")
    with pytest.raises(IdleError, match="load is not one positive value"):
        absent_point(time, vdd, electrode, load)


def test_absent_unequal_lengths_fail():
    time, vdd, electrode = absent_trace("power_up")
    with pytest.raises(IdleError, match="trace of"):
        absent_voltage(time, vdd[:-1], electrode)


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


ABSENT = """* synthetic VDD-absent trace
Vdd vdd 0 pwl(0 1.8 30u 1.8 40u 0)
Ve  e   0 {height}
R1  e   0 1k
R2  vdd 0 1k
.control
tran 1u 290u 0 1u
let vdd_v = v(vdd)
let electrode_v = v(e)
{load}
write idle_absent_{index}.raw {vectors}
.endc
.end
"""


def write_absent(folder, index, height, load, vectors="vdd_v electrode_v load_ohm"):
    deck = ABSENT.format(height=height, load=f"let load_ohm = 0 * vdd_v + {load}", index=index, vectors=vectors)
    code, log = run_ngspice(deck, folder, f"absent_{index}", IdleError)
    assert code == 0, log.read_text()[-2000:]


@pytest.mark.parametrize("heights", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_raw_traces_keep_their_order(tmp_path, capsys, heights):
    for index, height in enumerate(heights):
        write_trace(tmp_path, index, height)
    for index, (height, load) in enumerate([(heights[1], 100e3), (9.0, 1e9), (heights[0], 250e3)]):
        write_absent(tmp_path, index, height, load)
    assert main(["--points", "2", "--absent", "3", "--folder", str(tmp_path)]) == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in printed] == ["electrode_mv"] * 4 + ["open_electrode_v"]
    expected = [height * 1e3 for height in (*heights, heights[1], heights[0])] + [9.0]
    assert [float(value) for _, value in printed] == pytest.approx(expected, rel=1e-3)


def test_missing_absent_trace_fails(tmp_path, capsys):
    write_trace(tmp_path, 0, 1e-3)
    for index in (0, 2):
        write_absent(tmp_path, index, 1e-3, 1e9 if index else 100e3)
    assert main(["--points", "1", "--absent", "3", "--folder", str(tmp_path)]) == 1
    assert "not 0 to 2" in capsys.readouterr().err


def test_missing_load_fails(tmp_path):
    write_absent(tmp_path, 0, 1e-3, 100e3, vectors="vdd_v electrode_v")
    with pytest.raises(IdleError, match="no vector load_ohm"):
        absent_figures(tmp_path, 1)


@pytest.mark.parametrize("load, opened", [(OPEN_LOAD * 0.99, False), (OPEN_LOAD * 1.01, True)])
def test_open_electrode_from_its_load(tmp_path, load, opened):
    for index, (height, each) in enumerate([(2e-3, load), (1e-3, 250e3), (3.0, 1e9)]):
        write_absent(tmp_path, index, height, each)
    loaded, opens = absent_figures(tmp_path, 3)
    expected = ([1.0], [2e-3, 3.0]) if opened else ([2.0, 1.0], [3.0])
    assert loaded == pytest.approx(expected[0], rel=1e-3)
    assert opens == pytest.approx(expected[1], rel=1e-3)


def test_absent_count_is_required(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        main(["--points", "1", "--folder", str(tmp_path)])
    assert stopped.value.code != 0


def test_no_folder_given_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--points", "8", "--absent", "6"]) != 0


@pytest.mark.parametrize("loads", [(100e3, 250e3), (1e9, 1e9)])
def test_loaded_and_open_both_wanted(tmp_path, loads):
    for index, load in enumerate(loads):
        write_absent(tmp_path, index, 1e-3, load)
    with pytest.raises(IdleError, match="wants both"):
        absent_figures(tmp_path, 2)


def test_missing_vector_fails(tmp_path):
    write_trace(tmp_path, 0, 1e-3, electrode="", vectors="vst_v")
    with pytest.raises(IdleError, match="no vector electrode_v"):
        electrode_mv(tmp_path, 1)


# ---- Bench on a stand-in driver ----------------------------------------------
# Between pulses the stand-in holds the electrode at its 10 uA leakage over the
# 1 mS pull-down, 100 kOhm and RL in parallel.


# Without VDD the stand-in's pull-down reads 0 V over 0 V as zero, so it stays on.


def held(load):
    return 10e-6 / (1e-3 + 1 / 100e3 + 1 / load)


def test_bench_reads_the_held_voltage(cases, tmp_path, bench_parameters):
    run_on_stand_in("idle", cases / "stand_in_idle.spice", tmp_path)
    loads = [bench_parameters["region4_high"], 1e9] * 4
    assert electrode_mv(tmp_path, 8) == pytest.approx([held(load) * 1e3 for load in loads], rel=2e-3)
    loaded, opened = absent_figures(tmp_path, 6)
    loads = [bench_parameters["region1_low"], bench_parameters["region4_high"]] * 2
    assert loaded == pytest.approx([held(load) * 1e3 for load in loads], rel=2e-3)
    assert opened == pytest.approx([held(1e9)] * 2, rel=2e-3)


# ---- The driver without VDD --------------------------------------------------
HEADER = """* {title}
.lib {library} tt
.include {netlist}
.temp 27
.param vdd=1.8
"""

# The brown-out of the bench at the region 4 top, with RO split by a 0 V
# source, so that the current through it is read directly
AMMETER = """.include {source}
Vcc   vcc  0 {vcc}
Vdd   vdd  0 pwl(0 1.8 30u 1.8 40u 0)
Vst   vst  0 pwl(0 0 5u 0 5.001u 1.8 30u 1.8 40u 0)
Xiref vdd  iref iref_source current={iref}
Xdut  vcc vdd 0 vst iref vro1 vro2 stim_driver
Rl    vro2 0 {load}
Cl    vro2 0 5p
.control
tran 50n 290u 0 1u
meas tran ro_current avg i(v.xdut.vro) from={start} to=290u
let electrode_mv = ro_current * {load} * 1e3
print electrode_mv
.endc
.end
"""


def simulate(deck, folder):
    code, log = run_ngspice(deck, folder, folder.name, AssertionError)
    text = log.read_text()
    assert code == 0, text[-2000:]
    return text


@pytest.fixture(scope="module")
def driver(root, tmp_path_factory):
    """The committed netlist, whole and with RO split."""
    folder = tmp_path_factory.mktemp("idle_driver")
    text = (root / "blocks/stim_driver/stim_driver.spice").read_text()
    cut = text.replace("XRO vro1 vro2 vss", "Vro vro1 ro_sense 0\nXRO ro_sense vro2 vss")
    assert "Vro vro1" in cut
    (folder / "whole.spice").write_text(text)
    (folder / "split.spice").write_text(cut)
    return folder


# The bench's brown-out at the region 4 top, its fifth VDD-absent point
BROWN_OUT_POINT = 4


def test_brown_out_is_the_ro_current_times_rl(root, driver, bench_parameters):
    """The idle bench's brown-out at the region 4 top, run alone at tt and
    27 C, against the current through RO times RL from a second run: without
    VDD the pull-down is off, so RL carries all of it."""
    deck = deck_text(root / "blocks/stim_driver/benches/idle.sp")
    for old, new in (("while point < 8", "while point < 0"),
                     ("while point < 6", f"let point = {BROWN_OUT_POINT}\nwhile point < {BROWN_OUT_POINT + 1}")):
        assert old in deck
        deck = deck.replace(old, new)
    header = HEADER.format(title="idle brown-out", library=model_library(), netlist=driver / "whole.spice")
    simulate(header + deck, driver / "bench")
    trace = read_vectors(driver / "bench" / f"idle_absent_{BROWN_OUT_POINT}.raw",
                         ("vdd_v", "electrode_v", "load_ohm"), IdleError)
    load, electrode = absent_point(*trace)
    assert load == bench_parameters["region4_high"]
    header = HEADER.format(title="brown-out with an ammeter in RO", library=model_library(),
                           netlist=driver / "split.spice")
    log = simulate(header + AMMETER.format(source=root / "blocks/stim_driver/benches/iref_source.spice",
                                           vcc=bench_parameters["region4_vcc"], iref=bench_parameters["iref_a"],
                                           load=load, start=f"{RUN_END - WINDOW:.4g}"), driver / "ammeter")
    second = float(re.findall(r"^electrode_mv = (\S+)", log, re.M)[0])
    assert second > 0
    assert electrode * 1e3 == pytest.approx(second, rel=0.25)
