# ------------------------------------------------------------------------------
# lookup.py    Interpolated lookups in the gm/ID tables
# ------------------------------------------------------------------------------

import bisect
import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import brentq

from .gmid import AXES, GRID, INDEX, QUANTITIES, read_grid
from .kit import SizesError

# Derived quantities as numerator, denominator and scale
DERIVED = {
    "gm_id":  ("gm", "id", 1.0),
    "id_w":   ("id", None, None),
    "gm_gds": ("gm", "gds", 1.0),
    "ft":     ("gm", "cgg", 1.0 / (2 * math.pi)),
}
# Quantities interpolated geometrically along VSB
GEOMETRIC = ("id", "gm")

UNITS = {"l": "um", "vsb": "V", "vds": "V", "vgs": "V"}

# Grid points are written with nine decimals, so this is well inside one step.
EDGE = 1e-9


class TableError(SizesError):
    pass


def blend(quantity, first, second, share):
    """Between the two VSB planes that bracket a point. The body effect moves
    the current by a factor, not an amount: near threshold one step of VSB
    can divide it by eight, where a straight line between the steps reads it
    half again too high."""
    if isinstance(share, float) and share == 0.0:
        return first
    straight = first + share * (second - first)
    if quantity not in GEOMETRIC:
        return straight
    positive = (first > 0) & (second > 0)
    ratio = np.where(positive, second / np.where(positive, first, 1.0), 1.0)
    return np.where(positive, first * ratio ** share, straight)


class Tables:
    """The tables of one build folder, read one device at a time."""

    def __init__(self, folder="build/gmid", grid=GRID):
        self.folder = Path(folder)
        index = self.folder / INDEX
        if not index.is_file():
            raise TableError(f"gm/ID tables in {self.folder} are missing or incomplete "
                             f"(no {INDEX}); run jalstimsizer tables")
        try:
            self.index = json.loads(index.read_text())
            self.devices = dict(self.index["devices"])
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{index} is garbled: {error}") from None
        if grid is not None and self.index.get("grid_sha256") != read_grid(grid).digest:
            raise TableError(f"gm/ID tables in {self.folder} were built from another grid "
                             f"than {grid}; run jalstimsizer tables")
        self.cache = {}

    def device(self, name):
        if name not in self.devices:
            raise TableError(f"no gm/ID table for device {name!r}; the tables hold "
                             f"{', '.join(self.devices)}")
        if name not in self.cache:
            path = self.folder / str(self.devices[name].get("file", ""))
            self.cache[name] = Table.read(path, name)
        return self.cache[name]

    def at_width(self, transistor, w):
        """The table of a transistor swept at exactly a width, where the grid
        holds one; else the transistor's own table."""
        for name, entry in self.devices.items():
            if entry.get("transistor", name) == transistor and name != transistor \
               and isinstance(entry.get("w"), (int, float)) and abs(entry["w"] - w) < 1e-9:
                return self.device(name)
        return self.device(transistor)

    def lookup(self, quantity, *, device, corner, l, vgs, vds, vsb):
        return self.device(device).lookup(quantity, corner=corner, l=l, vgs=vgs, vds=vds, vsb=vsb)


class Table:
    """One device over corner, L, VSB, VDS and VGS, all voltages as magnitudes."""

    def __init__(self, frame, name):
        self.name = name
        missing = [column for column in ("corner", *AXES, *QUANTITIES) if column not in frame]
        if missing:
            raise TableError(f"table of {name} lacks columns {', '.join(missing)}")
        self.w = frame.attrs.get("w")
        if not isinstance(self.w, (int, float)) or not self.w > 0:
            raise TableError(f"table of {name} does not give its width")

        corners = frame["corner"]
        if not isinstance(corners.dtype, pd.CategoricalDtype):
            corners = corners.astype("category")
        self.corners = [str(value) for value in corners.cat.categories]
        codes = [corners.cat.codes.to_numpy()]
        self.axes = {}
        for axis in AXES:
            column = frame[axis].to_numpy(dtype=float)
            values = np.unique(column)
            if not np.all(np.isfinite(values)) or values.size < 2:
                raise TableError(f"table of {name}: axis {axis} needs two or more finite values")
            self.axes[axis] = values
            codes.append(np.searchsorted(values, column))
        if self.axes["l"][0] <= 0:
            raise TableError(f"table of {name}: lengths must be positive, not {self.axes['l'][0]:g}")

        shape = (len(self.corners), *(self.axes[axis].size for axis in AXES))
        if codes[0].min() < 0 or len(frame) != math.prod(shape):
            raise TableError(f"table of {name} is not a whole grid: {len(frame)} rows "
                             f"for {' x '.join(map(str, shape))} points")
        flat = np.ravel_multi_index(codes, shape)
        if np.any(np.bincount(flat, minlength=flat.size) != 1):
            raise TableError(f"table of {name} repeats grid points")

        self.values = {}
        for quantity in QUANTITIES:
            column = frame[quantity].to_numpy(dtype=float)
            if not np.all(np.isfinite(column)):
                raise TableError(f"table of {name}: {quantity} is not finite everywhere")
            values = np.empty(flat.size)
            values[flat] = column
            self.values[quantity] = values.reshape(shape)
        self.knots = {axis: np.log(values) if axis == "l" else values for axis, values in self.axes.items()}
        self.spans = {axis: [float(value) for value in knots] for axis, knots in self.knots.items()}
        self.limits = {axis: (float(values[0]) - EDGE, float(values[-1]) + EDGE) for axis, values in self.axes.items()}
        self.corner_numbers = {corner: number for number, corner in enumerate(self.corners)}
        self.planes = {}

    @classmethod
    def read(cls, path, name):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"gm/ID table {path} of {name} is missing; run jalstimsizer tables")
        try:
            frame = pd.read_pickle(path)
        except Exception as error:
            raise TableError(f"gm/ID table {path} is garbled: {type(error).__name__}: {error}") from None
        if not isinstance(frame, pd.DataFrame):
            raise TableError(f"gm/ID table {path} holds no table")
        return cls(frame, name)

    # ---- Lookups -------------------------------------------------------------
    def corner_index(self, corner):
        number = self.corner_numbers.get(corner)
        if number is None:
            raise TableError(f"table of {self.name} has no corner {corner!r}; it holds "
                             f"{', '.join(self.corners)}")
        return number

    def points(self, l, vsb, vds, vgs):
        query = dict(zip(AXES, np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                     for value in (l, vsb, vds, vgs)))))
        for axis, values in query.items():
            low, high = self.axes[axis][0], self.axes[axis][-1]
            outside = ~((values >= low - EDGE) & (values <= high + EDGE))
            if np.any(outside):
                bad = values[outside].flat[0]
                raise TableError(f"{self.name}: {axis} = {bad:g} {UNITS[axis]} is outside the "
                                 f"table's {low:g} to {high:g} {UNITS[axis]}")
            query[axis] = np.clip(values, low, high)
        query["l"] = np.log(query["l"])
        return np.stack([query[axis] for axis in AXES], axis=-1)

    def base(self, quantity, corner, points):
        """Multilinear interpolation at points (..., 4) of log L, VSB, VDS and
        VGS, geometric along VSB for the quantities that take a factor there."""
        grid = self.values[quantity][self.corner_index(corner)]
        flat = points.reshape(-1, len(AXES))
        indices, shares = [], []
        for column, axis in enumerate(AXES):
            knots = self.knots[axis]
            value = flat[:, column]
            index = np.clip(np.searchsorted(knots, value, side="right") - 1, 0, knots.size - 2)
            indices.append(index)
            shares.append((value - knots[index]) / (knots[index + 1] - knots[index]))
        length, body, drain, gate = indices
        along, share, across, up = shares

        planes = []
        for side in (body, body + 1):
            total = 0.0
            for offset_l, weight_l in ((0, 1 - along), (1, along)):
                for offset_d, weight_d in ((0, 1 - across), (1, across)):
                    for offset_g, weight_g in ((0, 1 - up), (1, up)):
                        total = total + weight_l * weight_d * weight_g * grid[
                            length + offset_l, side, drain + offset_d, gate + offset_g]
            planes.append(total)
        return blend(quantity, *planes, share).reshape(points.shape[:-1])

    # ---- Single points -------------------------------------------------------
    # The equations ask for one point at a time, thousands of times a solve,
    # where the general interpolator's set-up costs far more than the sum.
    def bracket(self, axis, value):
        grid = self.spans[axis]
        if axis == "l":
            value = math.log(value)
        value = min(max(value, grid[0]), grid[-1])
        index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
        return index, (value - grid[index]) / (grid[index + 1] - grid[index])

    def inside(self, axis, value):
        low, high = self.limits[axis]
        if not low <= value <= high:
            raise TableError(f"{self.name}: {axis} = {value:g} {UNITS[axis]} is outside the "
                             f"table's {low + EDGE:g} to {high - EDGE:g} {UNITS[axis]}")

    def lengths(self, l):
        """The L planes that bracket a length with their weights; a length on
        the grid, as the study's are, takes one plane."""
        planes = self.planes.get(l)
        if planes is None:
            planes = self.planes[l] = self.length_planes(l)
        return planes

    def length_planes(self, l):
        length, along = self.bracket("l", l)
        if along == 0.0:
            return ((length, 1.0),)
        if along == 1.0:
            return ((length + 1, 1.0),)
        return ((length, 1 - along), (length + 1, along))

    def point(self, quantity, corner, values):
        for axis, value in zip(AXES, values):
            self.inside(axis, value)
        grid = self.values[quantity][self.corner_index(corner)]
        planes_l = self.lengths(values[0])
        (body, share), (drain, across), (gate, up) = (
            self.bracket(axis, value) for axis, value in zip(AXES[1:], values[1:]))
        planes = [0.0, 0.0]
        # One slice of the two body planes, two drain rows and two gate
        # columns for each length plane, read as plain floats
        for length, weight_l in planes_l:
            for side, rows in enumerate(grid[length, body:body + 2, drain:drain + 2, gate:gate + 2].tolist()):
                (low_low, low_high), (high_low, high_high) = rows
                planes[side] += weight_l * ((1 - across) * (low_low * (1 - up) + low_high * up)
                                            + across * (high_low * (1 - up) + high_high * up))
        first, second = planes
        if quantity in GEOMETRIC and first > 0 and second > 0:
            return first * (second / first) ** share
        return first + share * (second - first)

    def line(self, quantity, corner, values, axis):
        """quantity along the whole of one voltage axis, the others fixed."""
        for name, value in zip(AXES, values):
            if name != axis:
                self.inside(name, value)
        grid = self.values[quantity][self.corner_index(corner)]
        planes_l = self.lengths(values[0])
        body, share = self.bracket("vsb", values[1])
        other = "vgs" if axis == "vds" else "vds"
        fixed, across = self.bracket(other, values[AXES.index(other)])
        total = 0.0
        for length, weight_l in planes_l:
            block = (grid[length, body:body + 2, :, fixed:fixed + 2] if axis == "vds"
                     else grid[length, body:body + 2, fixed:fixed + 2, :].transpose(0, 2, 1))
            total = total + weight_l * (block[..., 0] * (1 - across) + block[..., 1] * across)
        return blend(quantity, total[0], total[1], share)

    def lookup(self, quantity, *, corner, l, vgs, vds, vsb):
        """quantity at the given point; a scalar for scalar axes, else an array."""
        values = (l, vsb, vds, vgs)
        scalars = isinstance(l, (int, float)) and isinstance(vsb, (int, float))
        single = scalars and isinstance(vds, (int, float)) and isinstance(vgs, (int, float))
        if single and quantity == "id_w":
            return self.point("id", corner, values) / self.w
        if single and quantity in QUANTITIES:
            return self.point(quantity, corner, values)
        if scalars and quantity == "id_w" and vds is self.axes["vds"] and isinstance(vgs, (int, float)):
            return self.line("id", corner, values, "vds") / self.w
        axis = None
        if scalars and vgs is self.axes["vgs"] and isinstance(vds, (int, float)):
            axis = "vgs"
        elif scalars and vds is self.axes["vds"] and isinstance(vgs, (int, float)):
            axis = "vds"
        if single:
            def base(name, corner, points):
                return self.point(name, corner, values)
            points, shape = None, ()
        elif axis:
            def base(name, corner, points):
                return self.line(name, corner, values, axis)
            points, shape = None, self.axes[axis].shape
        else:
            base = self.base
            points = self.points(l, vsb, vds, vgs)
            shape = points.shape[:-1]
        if quantity in QUANTITIES:
            result = base(quantity, corner, points)
        elif quantity in DERIVED:
            numerator, denominator, scale = DERIVED[quantity]
            top = base(numerator, corner, points)
            if denominator is None:
                result = top / self.w
            else:
                bottom = base(denominator, corner, points)
                if np.any(bottom <= 0):
                    raise TableError(f"{self.name}: {quantity} is undefined where {denominator} "
                                     f"is not positive (at corner {corner}, vds = "
                                     f"{np.asarray(vds).flat[0]:g} V)")
                result = scale * top / bottom
        else:
            raise TableError(f"unknown quantity {quantity!r}; the tables give "
                             f"{', '.join((*QUANTITIES, *DERIVED))}")
        result = np.asarray(result).reshape(shape)
        return float(result) if not shape else result

    def vgs_for(self, gm_id, *, corner, l, vds, vsb):
        """The VGS at which gm/ID falls to gm_id, above the weak-inversion peak."""
        vgs = self.axes["vgs"]
        ratio = self.lookup("gm_id", corner=corner, l=l, vgs=vgs, vds=vds, vsb=vsb)
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(f"{self.name}: gm/ID = {gm_id:g} /V is outside the "
                             f"{falling[-1]:.3g} to {falling[0]:.3g} /V of the table at "
                             f"l = {l:g} um, vds = {vds:g} V, corner {corner}")
        step = int(np.argmax(falling <= gm_id))
        if step == 0:
            return float(vgs[peak])

        def error(value):
            return self.lookup("gm_id", corner=corner, l=l, vgs=value, vds=vds, vsb=vsb) - gm_id
        return float(brentq(error, vgs[peak + step - 1], vgs[peak + step], xtol=1e-9))
