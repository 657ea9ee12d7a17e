# ------------------------------------------------------------------------------
# settle.py    Settling time of the electrode current after VST rises
# ------------------------------------------------------------------------------

import sys

import numpy as np

from .waves import WaveError, edges, post_main, reduce_traces, stimulus_trace

# The current is settled once it stays within this part of the step from its
# final value, and the final value is read at the end of a window at least
# WINDOW times the settling time.
BAND = 0.1
WINDOW = 5


class SettleError(WaveError):
    pass


def settling_time(time, vst, current):
    """Time from the first VST rising edge until the current stays within the band."""
    time, vst, current = stimulus_trace(time, vst, current, SettleError)
    rises = edges(time, vst, rising=True, error=SettleError)
    if rises.size == 0:
        raise SettleError("VST has no rising edge")
    edge = rises[0]

    start = float(np.interp(edge, time, current))
    final = float(current[-1])
    step = final - start
    if abs(step) == 0 or abs(step) < 0.5 * max(abs(start), abs(final)):
        raise SettleError(f"the current moves from {start:.4g} to {final:.4g} A, which is no step")

    # The last sample outside the band, then the crossing into it
    outside = np.nonzero((time > edge) & (np.abs(current - final) > BAND * abs(step)))[0]
    if outside.size == 0:
        settled = edge
    else:
        last = outside[-1]
        before, after = abs(current[last] - final), abs(current[last + 1] - final)
        fraction = (before - BAND * abs(step)) / (before - after)
        settled = time[last] + fraction * (time[last + 1] - time[last])

    figure = settled - edge
    if time[-1] - edge < WINDOW * figure:
        raise SettleError(f"the window of {time[-1] - edge:.4g} s after the edge is under {WINDOW} times "
                          f"the settling time of {figure:.4g} s")
    return figure


def t90_us(folder, count):
    """Settling time of each trace in us, in the deck's order."""
    values = reduce_traces(folder, "settle", count, ("vst_v", "iout"), settling_time, SettleError)
    return [value * 1e6 for value in values]


def main(argv=None):
    return post_main(argv, "jalstimsizer.settle", "settling time of the electrode current after VST rises",
                     "t90_us", t90_us, SettleError)


if __name__ == "__main__":
    sys.exit(main())
