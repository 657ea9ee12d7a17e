# ------------------------------------------------------------------------------
# ripple.py    Peak-to-peak electrode current of the ripple bench
# ------------------------------------------------------------------------------

import sys

import numpy as np

from .waves import WaveError, post_main, reduce_traces

# The first saved point of a run may lie a little after its start time.
SLACK = 1e-6


class RippleError(WaveError):
    pass


def peak_to_peak(time, current, period):
    """Peak-to-peak current over the whole periods that end at the last point."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise RippleError(f"trace of {time.size} times and {current.size} currents")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise RippleError("trace is not finite everywhere")
    if np.any(np.diff(time) <= 0):
        raise RippleError("trace time does not rise")
    if not np.isfinite(period) or period <= 0:
        raise RippleError(f"period {period} is not positive")

    whole = np.floor((time[-1] - time[0]) / period * (1 + SLACK))
    if whole < 1:
        raise RippleError(f"trace spans {time[-1] - time[0]:.4g} s, under one period of {period:.4g} s")

    window = time >= time[-1] - whole * period * (1 + SLACK)
    return float(np.ptp(current[window]))


def trace_ripple(time, current, periods):
    if periods.size == 0 or np.ptp(periods) > 0:
        raise RippleError("period_s is not one constant")
    return peak_to_peak(time, current, float(periods[0]))


def ripple_ua(folder, count):
    """Peak-to-peak current of each trace in uA, in the deck's order."""
    values = reduce_traces(folder, "ripple", count, ("iout", "period_s"), trace_ripple, RippleError)
    return [value * 1e6 for value in values]


def main(argv=None):
    return post_main(argv, "jalstimsizer.ripple", "peak-to-peak electrode current of the ripple bench",
                     "iout_pp_ua", ripple_ua, RippleError)


if __name__ == "__main__":
    sys.exit(main())
