# ------------------------------------------------------------------------------
# ripple.py    Peak-to-peak electrode current of the ripple bench
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .gmid import open_raw
from .kit import SizesError

TRACE = re.compile(r"ripple_(\d+)\.raw$")

# The first saved point of a run may lie a little after its start time.
SLACK = 1e-6


class RippleError(SizesError):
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


def read_trace(path):
    raw = open_raw(path, RippleError, "ripple bench")
    names = {name.lower(): name for name in raw.get_trace_names()}

    def wave(name):
        if name not in names:
            raise RippleError(f"{path}: no vector {name}")
        return np.asarray(raw.get_wave(names[name]), dtype=float)

    time = np.abs(wave("time"))
    current = wave("iout")
    periods = wave("period_s")
    if periods.size == 0 or np.ptp(periods) > 0:
        raise RippleError(f"{path}: period_s is not one constant")
    return time, current, float(periods[0])


def traces(folder, count):
    """The bench's raw files in the order the deck wrote them."""
    found = {}
    for path in Path(folder).iterdir():
        match = TRACE.match(path.name)
        if match:
            found[int(match.group(1))] = path
    if sorted(found) != list(range(count)):
        raise RippleError(f"{folder}: ripple traces {sorted(found)}, not 0 to {count - 1}")
    return [found[index] for index in range(count)]


def ripple_ua(folder, count):
    """Peak-to-peak current of each trace in uA, in the deck's order."""
    return [peak_to_peak(*read_trace(path)) * 1e6 for path in traces(folder, count)]


def report(folder, count):
    return [f"iout_pp_ua = {value:.6g}" for value in ripple_ua(folder, count)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jalstimsizer.ripple",
                                     description="peak-to-peak electrode current of the ripple bench")
    parser.add_argument("--points", type=int, required=True, help="traces the deck writes")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ripple: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = report(folder, args.points)
    except RippleError as problem:
        print(f"ripple: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
