# ------------------------------------------------------------------------------
# config.py    Sign-off rows held to the rows and conditions they copy
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

from .benches import bench_values
from .kit import SizesError, read_toml

CONFIG = "signoff/stim_driver.toml"

# The row whose limits each project row repeats
PARENTS = {
    "crossing_output_current":   "output_current",
    "vcc_ripple_temperature":    "vcc_ripple",
    "vcc_overhead_mismatch":     "vcc_overhead",
    "current_spread_region4":    "current_spread",
    "crossing_iref_headroom":    "iref_headroom",
    "crossing_sense_resistance": "sense_resistance",
    "crossing_settling":         "settling",
}

# The bench parameter that each point of a row repeats
POINTS = {
    "vcc_overhead_mismatch":  {"vcc_v": "vcc_max", "rl": "region4_high"},
    "current_spread_region4": {"vcc_v": "region4_vcc", "rl": "region4_high"},
}
POINT_KEYS = ("vcc_v", "rl")

LIMIT_KEYS = ("min", "max")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


class ConfigError(SizesError):
    pass


def spice_number(value, where):
    if isinstance(value, bool):
        raise ConfigError(f"{where} = {value!r} is not a number")
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", str(value).strip().lower())
    if not match:
        raise ConfigError(f"{where} = {value!r} is not a number")
    return float(match[1]) * SCALES[match[2]]


def read_rows(config):
    """Every spec row of a sign-off configuration and the files it includes, by name."""
    config = Path(config)
    data = read_toml(config, "sign-off configuration", ConfigError)
    root = config.resolve().parent.parent
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows = list(data.get("spec", []))
    for name in included:
        rows += read_toml(root / name, "included limits file", ConfigError).get("spec", [])
    found = {}
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise ConfigError(f"{config}: a spec row has no name")
        if row["name"] in found:
            raise ConfigError(f"{config}: row {row['name']} is given twice")
        found[row["name"]] = row
    return found


def copy_misses(config=CONFIG, block_dir=None):
    """Where a row differs from the row or the bench parameter that it copies.
    A missing or garbled file raises ConfigError."""
    config = Path(config)
    block_dir = Path(block_dir) if block_dir else config.resolve().parent.parent / "blocks" / config.stem
    rows = read_rows(config)
    try:
        values = bench_values(block_dir)
    except SizesError as error:
        raise ConfigError(f"bench parameters of {block_dir}: {error}") from None
    misses = []

    # Limits against the parent row
    for child, parent in PARENTS.items():
        missing = [name for name in (child, parent) if name not in rows]
        if missing:
            misses.append(f"row {' and '.join(missing)} missing")
            continue
        for key in LIMIT_KEYS:
            mine, theirs = rows[child].get(key), rows[parent].get(key)
            if mine != theirs:
                misses.append(f"row {child} has {key} = {mine}, row {parent} has {theirs}")

    # Points against the conditions
    for name, row in rows.items():
        at = row.get("at", {})
        if not isinstance(at, dict):
            raise ConfigError(f"{config}: row {name} has an at that is not a table")
        for key in POINT_KEYS:
            if key not in at:
                continue
            parameter = POINTS.get(name, {}).get(key)
            if parameter is None:
                misses.append(f"row {name} sets {key} = {at[key]}, which no bench parameter is held to")
                continue
            if parameter not in values:
                raise ConfigError(f"the bench parameters of {block_dir} lack {parameter}")
            value = spice_number(at[key], f"row {name}: at {key}")
            if not math.isclose(value, values[parameter], rel_tol=1e-9):
                misses.append(f"row {name} sets {key} = {at[key]}, the conditions give {parameter} = "
                              f"{values[parameter]:g}")
    for name in POINTS:
        if name in rows and not set(POINTS[name]) <= set(rows[name].get("at", {})):
            misses.append(f"row {name} lacks its point {', '.join(POINTS[name])}")
    return misses
