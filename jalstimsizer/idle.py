# ------------------------------------------------------------------------------
# idle.py    Electrode voltage between the stimulus pulses
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from .waves import WaveError, absent_span, edges, reduce_traces, stimulus_trace

# The electrode is judged from this long after each VST falling edge
DELAY = 2e-6

# A VDD-absent trace is read from WINDOW before VDD returns or the run ends,
# whichever comes first, to the end of the run, so that the power-up ramp
# counts as well.
WINDOW = 4e-6

# A load above this is the open electrode, whose voltage is printed, not judged
OPEN_LOAD = 1e8


class IdleError(WaveError):
    pass


# ==============================================================================
# Between pulses
# ==============================================================================

def gaps(time, vst, delay=DELAY):
    """From DELAY after each VST falling edge to the start of the next rising edge, or the trace's end."""
    falls = edges(time, vst, rising=False, error=IdleError)
    if falls.size == 0:
        raise IdleError("VST has no falling edge")

    # A sample inside a rising edge already sees the edge couple into the
    # electrode, so each rise starts where its 10 to 50 % line meets the low
    # level.
    tenth = edges(time, vst, rising=True, error=IdleError, level=0.1)
    half = edges(time, vst, rising=True, error=IdleError, level=0.5)
    if tenth.size != half.size:
        raise IdleError(f"VST rises through a tenth of its swing {tenth.size} times and through half {half.size}")
    rises = tenth - (half - tenth) / 4
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if later.size else time[-1]
        if fall + delay >= end:
            raise IdleError(f"the gap after the falling edge at {fall:.6g} s ends within {delay:.3g} s")
        windows.append((fall + delay, end))
    return windows


def idle_voltage(time, vst, electrode, delay=DELAY):
    """Largest electrode voltage magnitude over every gap between pulses."""
    time, vst, electrode = stimulus_trace(time, vst, electrode, IdleError)
    # The electrode at the start of a window is interpolated
    largest = 0.0
    for start, end in gaps(time, vst, delay):
        inside = np.abs(electrode[(time > start) & (time < end)])
        first = abs(float(np.interp(start, time, electrode)))
        largest = max(largest, first, float(np.max(inside, initial=0)))
    return largest


def electrode_mv(folder, count):
    """Idle electrode voltage of each trace in mV, in the deck's order."""
    values = reduce_traces(folder, "idle", count, ("vst_v", "electrode_v"), idle_voltage, IdleError)
    return [value * 1e3 for value in values]


# ==============================================================================
# VDD absent
# ==============================================================================

def absent_voltage(time, vdd, electrode):
    """Largest electrode voltage magnitude from WINDOW before the end of the
    VDD-absent stretch to the end of the trace."""
    time, vdd, electrode = stimulus_trace(time, vdd, electrode, IdleError)
    _, end = absent_span(time, vdd, IdleError)
    start = end - WINDOW
    inside = np.abs(electrode[time > start])
    return max(abs(float(np.interp(start, time, electrode))), float(np.max(inside, initial=0)))


def absent_point(time, vdd, electrode, load):
    """The load of one VDD-absent trace and its electrode voltage."""
    if np.ptp(load) > 0 or not load[0] > 0:
        raise IdleError(f"the load is not one positive value: {load.min():.4g} to {load.max():.4g} Ohm")
    return float(load[0]), absent_voltage(time, vdd, electrode)


def absent_figures(folder, count):
    """Electrode voltage of each loaded VDD-absent trace in mV, and of each
    open one in V, in the deck's order."""
    points = reduce_traces(folder, "idle_absent", count, ("vdd_v", "electrode_v", "load_ohm"), absent_point,
                           IdleError)
    loaded = [value * 1e3 for load, value in points if load < OPEN_LOAD]
    opened = [value for load, value in points if load >= OPEN_LOAD]
    if not loaded or not opened:
        raise IdleError(f"{folder}: the VDD-absent traces hold {len(loaded)} loaded and {len(opened)} open "
                        f"electrodes; the bench wants both")
    return loaded, opened


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jalstimsizer.idle",
                                     description="electrode voltage of the idle bench between pulses and "
                                                 "without VDD")
    parser.add_argument("--points", type=int, required=True, help="pulse-train traces the deck writes")
    parser.add_argument("--absent", type=int, required=True, help="VDD-absent traces the deck writes")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("jalstimsizer.idle: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        train = electrode_mv(folder, args.points)
        loaded, opened = absent_figures(folder, args.absent)
    except IdleError as problem:
        print(f"jalstimsizer.idle: {problem}", file=sys.stderr)
        return 1
    print("\n".join(f"electrode_mv = {value:.6g}" for value in train + loaded))
    print("\n".join(f"open_electrode_v = {value:.6g}" for value in opened))
    return 0


if __name__ == "__main__":
    sys.exit(main())
