# ------------------------------------------------------------------------------
# waves.py    Raw traces of the transient benches and their edges
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .gmid import open_raw
from .kit import SizesError


class WaveError(SizesError):
    pass


# A VDD-absent trace must have been without VDD this long when it is read
HELD = 200e-6


def numbered(folder, prefix, count, error=WaveError):
    """The raw files PREFIX_0.raw to PREFIX_<count-1>.raw in the deck's order."""
    pattern = re.compile(rf"{re.escape(prefix)}_(\d+)\.raw$")
    folder = Path(folder)
    if not folder.is_dir():
        raise error(f"run folder {folder} is missing")
    found = {}
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if match:
            found[int(match.group(1))] = path
    if sorted(found) != list(range(count)):
        raise error(f"{folder}: {prefix} traces {sorted(found)}, not 0 to {count - 1}")
    return [found[index] for index in range(count)]


def read_vectors(path, names, error=WaveError, what="bench"):
    """Time and the named vectors of one raw file, checked for shape and order.

    ngspice writes a vector made from a node voltage as v(NAME), one made from
    a branch current as i(NAME), and one made from a ratio as NAME, so every
    spelling is taken.
    """
    raw = open_raw(path, error, what)
    found = {}
    for name in raw.get_trace_names():
        bare = name.lower()
        if bare.startswith(("v(", "i(")) and bare.endswith(")"):
            bare = bare[2:-1]
        found[bare] = name

    def wave(name):
        if name not in found:
            raise error(f"{path}: no vector {name}")
        return np.asarray(raw.get_wave(found[name]), dtype=float)

    # ngspice marks some time points by their sign
    time = np.abs(wave("time"))
    vectors = [wave(name) for name in names]
    for name, values in zip(names, vectors):
        if values.shape != time.shape:
            raise error(f"{path}: {name} holds {values.size} points against {time.size} times")
        if not np.all(np.isfinite(values)):
            raise error(f"{path}: {name} is not finite everywhere")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise error(f"{path}: trace time does not rise")
    return time, *vectors


def reduce_traces(folder, prefix, count, names, function, error=WaveError):
    """function(time, *vectors) of each numbered trace, in the deck's order."""
    values = []
    for path in numbered(folder, prefix, count, error):
        vectors = read_vectors(path, names, error, f"{prefix} bench")
        try:
            values.append(function(*vectors))
        except error as problem:
            raise error(f"{path}: {problem}") from None
    return values


def stimulus_trace(time, vst, response, error=WaveError):
    """Time, VST and one response as float arrays of one length."""
    time, vst, response = (np.asarray(values, dtype=float) for values in (time, vst, response))
    if time.ndim != 1 or time.shape != vst.shape or time.shape != response.shape:
        raise error(f"trace of {time.size} times, {vst.size} VST and {response.size} response values")
    return time, vst, response


def edges(time, wave, rising, error=WaveError, level=0.5):
    """Times at which a logic wave crosses a level, given as a part of its swing."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if np.ptp(wave) <= 0:
        raise error("the stimulus never switches")
    threshold = wave.min() + level * np.ptp(wave)
    above = wave > threshold
    turns = np.nonzero(above[1:] != above[:-1])[0]
    turns = turns[above[turns + 1] == rising]
    fraction = (threshold - wave[turns]) / (wave[turns + 1] - wave[turns])
    return time[turns] + fraction * (time[turns + 1] - time[turns])


def absent_span(time, vdd, error=WaveError, held=HELD):
    """Start and end of the one stretch over which VDD stays under a tenth of
    its swing, the start or end of the trace where VDD is absent there."""
    falls = edges(time, vdd, rising=False, error=error, level=0.1)
    rises = edges(time, vdd, rising=True, error=error, level=0.1)
    if falls.size > 1 or rises.size > 1 or (falls.size and rises.size and rises[0] < falls[0]):
        raise error(f"VDD falls {falls.size} and rises {rises.size} times; the bench wants one stretch without it")
    start = falls[0] if falls.size else time[0]
    end = rises[0] if rises.size else time[-1]
    if end - start < held:
        raise error(f"VDD is absent for {(end - start) * 1e6:.4g} us, under the {held * 1e6:.4g} us that the "
                    f"bench reads after")
    return start, end


def post_main(argv, prog, description, figure, reduce, error):
    """Command line of a bench's post step: NAME = value once for each trace."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--points", type=int, required=True, help="traces the deck writes")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{prog}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = reduce(folder, args.points)
    except error as problem:
        print(f"{prog}: {problem}", file=sys.stderr)
        return 1
    print("\n".join(f"{figure} = {value:.6g}" for value in values))
    return 0
