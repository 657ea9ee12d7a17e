# ------------------------------------------------------------------------------
# supply.py    VCC current of the supply bench in both VST states
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, edges, read_vectors, reduce_traces

# Each state is read as the mean over WINDOW seconds that end GUARD before
# the state does, so that no part of the next edge enters, and that start
# SETTLED seconds or more after the edge that set it: the settling row's limit.
WINDOW = 4e-6
SETTLED = 10e-6
GUARD = 0.1e-6

VECTORS = ("vst_v", "ivcc", "iout", "ro_v")
FIGURES = ("idle_ua", "overhead", "off_current_ua")


class SupplyError(WaveError):
    pass


def mean(time, values, start, end):
    """Time average of a trace from start to end, its points joined by lines."""
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (end - start))


def states(time, vst, ivcc, iout, ro_v):
    """VCC current, electrode current and RO drop with VST high, then with VST
    low, each read after the edge that set the state."""
    rises = edges(time, vst, rising=True, error=SupplyError)
    falls = edges(time, vst, rising=False, error=SupplyError)
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise SupplyError(f"VST rises {rises.size} and falls {falls.size} times; the bench wants "
                          f"one rise, then one fall")
    windows = {"high": (rises[0], falls[0]), "low": (falls[0], time[-1])}
    read = {}
    for state, (edge, end) in windows.items():
        end -= GUARD
        if end - WINDOW < edge + SETTLED:
            raise SupplyError(f"VST {state} lasts {(end + GUARD - edge) * 1e6:.3g} us, under the "
                              f"{(SETTLED + WINDOW + GUARD) * 1e6:.3g} us that the bench reads")
        read[state] = tuple(mean(time, values, end - WINDOW, end) for values in (ivcc, iout, ro_v))
    return read["high"], read["low"]


def figures(time, vst, ivcc, iout, ro_v):
    """Idle current (uA), overhead over the electrode current, and the current
    through RO with VST low (uA), of one point."""
    (vcc_high, electrode, drop_high), (vcc_low, _, drop_low) = states(time, vst, ivcc, iout, ro_v)
    if not electrode > 0:
        raise SupplyError(f"the electrode current with VST high is {electrode:.4g} A; the overhead "
                          f"and RO need one")
    if not drop_high > 0:
        raise SupplyError(f"the drop across RO with VST high is {drop_high:.4g} V")
    ro = drop_high / electrode
    off = drop_low / ro
    if not vcc_low >= 0:
        raise SupplyError(f"the idle current with VST low is {vcc_low * 1e6:.4g} uA; it cannot be negative")
    if not off >= 0:
        raise SupplyError(f"the off current through RO with VST low is {off * 1e6:.4g} uA; it cannot be negative")
    return {"idle_ua": vcc_low * 1e6, "overhead": (vcc_high - electrode) / electrode, "off_current_ua": off * 1e6}


def point_count(folder):
    """The number of points the deck ran, which every trace carries."""
    path = Path(folder) / "supply_0.raw"
    if not path.is_file():
        raise SupplyError(f"{folder}: the supply bench wrote no supply_0.raw")
    _, points = read_vectors(path, ("points",), SupplyError, "supply bench")
    count = float(points[0])
    if np.ptp(points) > 0 or count != round(count) or count < 1:
        raise SupplyError(f"{path}: the point count {points[0]:g} is not one whole number")
    return int(count)


def supply_figures(folder):
    """Each figure of every point, in the deck's order."""
    points = reduce_traces(folder, "supply", point_count(folder), VECTORS, figures, SupplyError)
    return {figure: [found[figure] for found in points] for figure in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jalstimsizer.supply",
                                     description="VCC current of the supply bench in both VST states")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("jalstimsizer.supply: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = supply_figures(folder)
    except SupplyError as problem:
        print(f"jalstimsizer.supply: {problem}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print("\n".join(f"{figure} = {value:.6g}" for value in values[figure]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
