# ------------------------------------------------------------------------------
# train.py    Electrode current over the whole stimulus train
# ------------------------------------------------------------------------------

import datetime
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import CHECKOUT, bench_values, deck_text
from .crossings import extracted, spice_options
from .gmid import run_ngspice
from .idle import idle_voltage
from .kit import corner_header
from .netlist import template
from .waves import WaveError, edges, read_vectors, stimulus_trace

DECK = "blocks/stim_driver/benches/train.sp"
NETLIST = "build/extracted/stim_driver.spice"
PULSES = 400

# VST high time of the deck
WIDTH = 0.5e-3

# process, temperature (C), VDD (V)
CORNER = ("tt", 27, 1.80)


@dataclass(frozen=True)
class Point:
    name: str
    vcc: float
    rl: float


# The driver's conditions, read at import from the checkout that holds the
# package, so that the points do not depend on the folder that the caller
# starts in
VALUES = bench_values(CHECKOUT / "blocks" / "stim_driver")
POINTS = tuple(Point(f"region{region}_top", VALUES[f"region{region}_vcc"], VALUES[f"region{region}_high"])
               for region in (1, 4))


class TrainError(WaveError):
    pass


# ==============================================================================
# Reduction
# ==============================================================================

@dataclass(frozen=True)
class Pulse:
    start: float
    current: float
    charge: float


def integral(time, values, start, end):
    """Trapezoidal integral between two times that need not be samples."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(samples, times))


def pulses(time, vst, current):
    """Mean current over the second half of each pulse, and its charge up to the next one."""
    time, vst, current = stimulus_trace(time, vst, current, TrainError)
    rises = edges(time, vst, rising=True, error=TrainError)
    if rises.size == 0:
        raise TrainError("VST has no rising edge")
    falls = edges(time, vst, rising=False, error=TrainError)

    found = []
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if later.size == 0:
            raise TrainError(f"the pulse that starts at {rise:.6g} s has no falling edge")
        fall = later[0]
        middle = (rise + fall) / 2
        end = rises[index + 1] if index + 1 < rises.size else time[-1]
        found.append(Pulse(float(rise), integral(time, current, middle, fall) / (fall - middle),
                           integral(time, current, rise, end)))
    return found


# ==============================================================================
# Runs
# ==============================================================================

@dataclass
class Result:
    point: Point
    pulses: list
    idle_v: float
    seconds: float

    @property
    def first(self):
        return self.pulses[0].current

    @property
    def middle(self):
        return self.pulses[len(self.pulses) // 2].current

    @property
    def last(self):
        return self.pulses[-1].current

    @property
    def least_charge(self):
        return min(pulse.charge for pulse in self.pulses)

    @property
    def greatest_charge(self):
        return max(pulse.charge for pulse in self.pulses)

    @property
    def charge_offset(self):
        """Signed part by which the furthest charge differs from the first pulse's current times WIDTH."""
        expected = self.first * WIDTH
        furthest = max((pulse.charge for pulse in self.pulses), key=lambda charge: abs(charge - expected))
        return (furthest - expected) / expected

    @property
    def charge_gap(self):
        """Largest part by which a charge differs from the first pulse's current times WIDTH."""
        return abs(self.charge_offset)


def with_params(text, **values):
    """The deck with each named .param line set to a new value."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M)
        text, count = pattern.subn(f".param {name} = {value}", text)
        if count != 1:
            raise TrainError(f"the deck sets .param {name} {count} times, not once")
    return text


def reduce(path, count):
    time, vst, current, electrode = read_vectors(path, ("vst_v", "iout", "electrode_v"), TrainError, "train bench")
    found = pulses(time, vst, current)
    if len(found) != count:
        raise TrainError(f"{path}: {len(found)} pulses, not {count}")
    return found, idle_voltage(time, vst, electrode)


def run_point(build, point, netlist, options, pulse_count=PULSES, deck=DECK):
    folder = Path(build) / point.name
    if folder.exists():
        shutil.rmtree(folder)
    process, temp, vdd = CORNER
    bench = with_params(deck_text(deck), vcc_v=f"{point.vcc:g}", rl=f"{point.rl:g}", pulses=pulse_count)

    started = time.monotonic()
    code, log = run_ngspice(corner_header(process, temp, vdd, netlist, options=options) + bench,
                            folder, "train", TrainError)
    seconds = time.monotonic() - started
    if code != 0:
        raise TrainError(f"{point.name}: ngspice failed with exit code {code}, see {log}")

    found, idle = reduce(folder / "train.raw", pulse_count)
    return Result(point, found, idle, seconds)


def run(netlist=NETLIST, build="build/train", pulse_count=PULSES, echo=print):
    netlist = extracted(netlist, TrainError)
    options = spice_options()
    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        futures = [pool.submit(run_point, build, point, netlist, options, pulse_count) for point in POINTS]
        results = [future.result() for future in futures]
    for result in results:
        echo(f"{result.point.name}: {result.first * 1e6:.3f} uA first pulse, "
             f"{result.least_charge * 1e9:.4f} to {result.greatest_charge * 1e9:.4f} nC, "
             f"ngspice {result.seconds:.0f} s")
    return results


def write_report(results, out, table, command, netlist):
    date = datetime.date.today().isoformat()
    rows = [f"# generated by {command}; do not edit",
            "point,pulse,start_s,current_ua,charge_nc"]
    for result in results:
        rows += [f"{result.point.name},{index},{pulse.start:.9g},{pulse.current * 1e6:.5f},{pulse.charge * 1e9:.6f}"
                 for index, pulse in enumerate(result.pulses)]
    Path(table).write_text("\n".join(rows) + "\n")

    offset = max((result.charge_offset for result in results), key=abs)
    text = template("pulse_train.md.j2").render(
        results=results, charge_offset=offset, corner=CORNER, command=command, netlist=netlist, table=table, date=date,
        iref=VALUES["iref_a"])
    Path(out).write_text(text)
    return Path(out), Path(table)
