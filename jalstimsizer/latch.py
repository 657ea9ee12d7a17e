# ------------------------------------------------------------------------------
# latch.py    Level shifter flips after each VST edge, at the cross corners
# ------------------------------------------------------------------------------

import datetime
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import bench_values, deck_text
from .crossings import CASES, extracted, simulate, spice_options
from .kit import corner_header
from .netlist import template
from .waves import WaveError, edges, reduce_traces

BLOCK = "blocks/stim_driver"
BENCH = f"{BLOCK}/benches/latch.sp"
# The cross corners at -25 C, where the switch at VDD 1.60 V is weakest
# against the latch PMOS that holds its node (architecture Sect. 2.5)
CASE_NAMES = ("sf_cold", "fs_cold")
JOBS = 2


class LatchError(WaveError):
    pass


def crossing(time, wave, start, level, rising):
    """First time after start at which a wave crosses a level in one sense."""
    after = np.nonzero(time > start)[0]
    if after.size < 2:
        raise LatchError(f"the trace ends before {start:.4g} s")
    t, w = time[after], wave[after]
    above = w > level
    turns = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    if turns.size == 0:
        return None
    k = turns[0]
    return float(t[k] + (level - w[k]) / (w[k + 1] - w[k]) * (t[k + 1] - t[k]))


def flip_times(time, vst, lsa, lsb):
    """Time from each VST edge until both latch nodes have crossed the middle
    of their swing in the sense that edge sets: on a rise lsa falls and lsb
    rises, on a fall the other way. One (rising, seconds) for each edge; a
    node that does not flip before the next edge or the end fails."""
    time, vst, lsa, lsb = (np.asarray(values, dtype=float) for values in (time, vst, lsa, lsb))
    if not (time.shape == vst.shape == lsa.shape == lsb.shape) or time.size < 2:
        raise LatchError("the traces differ in length")
    rises = edges(time, vst, rising=True, error=LatchError)
    falls = edges(time, vst, rising=False, error=LatchError)
    if rises.size == 0 or falls.size == 0:
        raise LatchError(f"VST rises {rises.size} and falls {falls.size} times; the bench wants both")
    marks = sorted([(edge, True) for edge in rises] + [(edge, False) for edge in falls])
    flips = []
    for index, (edge, rising) in enumerate(marks):
        end = marks[index + 1][0] if index + 1 < len(marks) else time[-1]
        times = []
        for wave, up in ((lsa, not rising), (lsb, rising)):
            middle = (wave.min() + wave.max()) / 2
            found = crossing(time, wave, edge, middle, up)
            if found is None or found > end:
                side = "lsa" if wave is lsa else "lsb"
                raise LatchError(f"{side} does not flip after the VST {'rise' if rising else 'fall'} "
                                 f"at {edge * 1e6:.3g} us")
            times.append(found)
        flips.append((rising, max(times) - edge))
    return flips


@dataclass
class Flip:
    case: str
    vcc: float
    rise: float
    fall: float


def bench_points(block=BLOCK):
    """VCC and RL of the bench's points in its order: the region 1 trough with
    the region 1 top load, and the highest VCC with the region 4 top load."""
    values = bench_values(block)
    return ((values["region1_trough"], values["region1_high"]), (values["vcc_max"], values["region4_high"]))


def run_case(case, netlist, build, options, bench, block=BLOCK):
    folder = Path(build) / case.name
    header = corner_header(case.process, case.temp, case.vdd, netlist, case.res, case.cap, options)
    simulate(header + deck_text(bench), folder, "latch")
    points = bench_points(block)
    found = reduce_traces(folder, "latch", len(points), ("vst_v", "lsa_v", "lsb_v"), flip_times, LatchError)
    results = []
    for (vcc, _), flips in zip(points, found):
        rise = max(seconds for rising, seconds in flips if rising)
        fall = max(seconds for rising, seconds in flips if not rising)
        results.append(Flip(case.name, vcc, rise, fall))
    return results


def run(netlist="build/extracted/stim_driver.spice", build="build/latch", bench=BENCH, echo=print):
    netlist = extracted(netlist)
    options = spice_options()
    cases = [case for case in CASES if case.name in CASE_NAMES]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_case, case, netlist, build, options, bench) for case in cases]
        results = [flip for future in futures for flip in future.result()]
    for flip in results:
        echo(f"{flip.case} at {flip.vcc:g} V: flips {flip.rise * 1e9:.1f} ns after the rise, "
             f"{flip.fall * 1e9:.1f} ns after the fall")
    return cases, results
