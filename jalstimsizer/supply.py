# ------------------------------------------------------------------------------
# supply.py    VCC current of the supply bench in both VST states
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waves import WaveError, absent_span, edges, read_vectors, reduce_traces

# Each state is read as the mean over WINDOW seconds that end GUARD before
# the state does, so that no part of the next edge enters, and that start
# SETTLED seconds or more after the edge that set it: the settling row's limit.
WINDOW = 4e-6
SETTLED = 10e-6
GUARD = 0.1e-6

VECTORS = ("vst_v", "ivcc", "iout", "ro_v")
ABSENT_VECTORS = ("vdd_v", "ivcc", "iout")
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


def absent_figures(time, vdd, ivcc, iout):
    """Idle current (uA) and off current (uA) of one VDD-absent point, each
    the mean over WINDOW that ends GUARD before VDD returns or the run ends."""
    _, end = absent_span(time, vdd, SupplyError)
    end -= GUARD
    vcc = mean(time, ivcc, end - WINDOW, end)
    # Without VDD the pull-down is off, so all that RO passes flows on into RL
    off = mean(time, iout, end - WINDOW, end)
    if not vcc >= 0:
        raise SupplyError(f"the idle current without VDD is {vcc * 1e6:.4g} uA; it cannot be negative")
    if not off >= 0:
        raise SupplyError(f"the off current without VDD is {off * 1e6:.4g} uA; it cannot be negative")
    return {"idle_ua": vcc * 1e6, "off_current_ua": off * 1e6}


def point_counts(folder):
    """The numbers of points and of VDD-absent points that the deck ran, which
    every trace of a point carries."""
    path = Path(folder) / "supply_0.raw"
    if not path.is_file():
        raise SupplyError(f"{folder}: the supply bench wrote no supply_0.raw")
    _, points, absents = read_vectors(path, ("points", "absents"), SupplyError, "supply bench")
    counts = []
    for name, values, least in (("point", points, 1), ("VDD-absent point", absents, 0)):
        count = float(values[0])
        if np.ptp(values) > 0 or count != round(count) or count < least:
            raise SupplyError(f"{path}: the {name} count {values[0]:g} is not one whole number of {least} or more")
        counts.append(int(count))
    return tuple(counts)


def supply_figures(folder):
    """Each figure of every point, in the deck's order, then the idle and off
    currents of every VDD-absent point."""
    count, absent = point_counts(folder)
    points = reduce_traces(folder, "supply", count, VECTORS, figures, SupplyError)
    points += reduce_traces(folder, "supply_absent", absent, ABSENT_VECTORS, absent_figures, SupplyError)
    return {figure: [found[figure] for found in points if figure in found] for figure in FIGURES}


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
