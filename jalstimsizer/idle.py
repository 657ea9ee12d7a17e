# ------------------------------------------------------------------------------
# idle.py    Electrode voltage between the stimulus pulses
# ------------------------------------------------------------------------------

import sys

import numpy as np

from .waves import WaveError, edges, post_main, reduce_traces, stimulus_trace

# The electrode is judged from this long after each VST falling edge
DELAY = 2e-6


class IdleError(WaveError):
    pass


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


def main(argv=None):
    return post_main(argv, "jalstimsizer.idle", "electrode voltage of the idle bench between pulses",
                     "electrode_mv", electrode_mv, IdleError)


if __name__ == "__main__":
    sys.exit(main())
