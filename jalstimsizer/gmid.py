# ------------------------------------------------------------------------------
# gmid.py    gm/ID tables from the tool's own ngspice sweeps
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .kit import KITS, MODEL_PREFIX, TRANSISTORS, SizesError, model_library
from .netlist import template

GRID = Path(__file__).with_name("gmid.toml")
INDEX = "index.json"

AXES = ("l", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb")
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat",
              "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo")

# ngspice's own settings for every sweep run
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def run_ngspice(deck_text, folder, name, error, timeout=None):
    """One batch deck in its own folder; the exit code and the log's path."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Strict error handling stops ngspice at the first failed analysis, before
    # a later write can append the previous plot in its place.
    (folder / ".spiceinit").write_text(SPICEINIT + "set strict_errorhandling\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        with log.open("w") as handle:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise error(f"ngspice had not finished after {timeout} s, see {log}") from None
    return code, log


class GmidError(SizesError):
    pass


# ==============================================================================
# Grid
# ==============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Family:
    name: str
    vgs_stop: float
    vgs_step: float
    vds_stop: float
    vds_step: float
    vsb: tuple

    @property
    def vgs(self):
        return sweep_axis(self.vgs_stop, self.vgs_step)

    @property
    def vds(self):
        return sweep_axis(self.vds_stop, self.vds_step)


@dataclass(frozen=True)
class Device:
    name: str
    family: str
    polarity: int
    w: float
    l: tuple
    transistor: str = ""

    @property
    def model(self):
        return MODEL_PREFIX + (self.transistor or self.name)

    def units(self, family):
        """One instance for each body bias and length, in table order."""
        return [Unit(f"X{self.name}_l{length_index}_b{bias}", bias, vsb, length, self.model)
                for bias, vsb in enumerate(family.vsb)
                for length_index, length in enumerate(self.l)]


@dataclass(frozen=True)
class Unit:
    name: str
    bias: int
    vsb: float
    l: float
    model: str

    @property
    def path(self):
        return f"@m.{self.name.lower()}.m{self.model}"


@dataclass(frozen=True)
class Grid:
    path: Path
    kit: str
    corners: tuple
    families: dict
    devices: dict
    digest: str

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise GmidError(f"grid {self.path} has no corner {name!r}")


def sweep_axis(stop, step):
    count = round(stop / step)
    if count < 1 or abs(count * step - stop) > 1e-9:
        raise GmidError(f"sweep to {stop} V is not a whole number of {step} V steps")
    return np.round(np.arange(count + 1) * step, 9)


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise GmidError(f"{where} must be a number, not {value!r}")
    return float(value)


def numbers(value, where):
    if not isinstance(value, list) or not value:
        raise GmidError(f"{where} must be a list of numbers")
    values = tuple(number(item, where) for item in value)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise GmidError(f"{where} must rise strictly")
    return values


def read_grid(path=GRID):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"grid file {path} is missing")
    text = path.read_bytes()
    try:
        grid = tomllib.loads(text.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GmidError(f"grid file {path} is not valid TOML: {error}") from None

    kit = grid.get("kit")
    if kit not in KITS:
        raise GmidError(f"grid file {path} names kit {kit!r}; this tool knows {', '.join(KITS)}")

    corners = []
    for entry in grid.get("corner", []):
        name = entry.get("name")
        process = entry.get("process")
        if not isinstance(name, str) or not isinstance(process, str):
            raise GmidError(f"grid file {path}: every corner needs a name and a process")
        corners.append(Corner(name, process, number(entry.get("temp"), f"corner {name} temp")))
    if not corners:
        raise GmidError(f"grid file {path} has no [[corner]]")
    if len({corner.name for corner in corners}) != len(corners):
        raise GmidError(f"grid file {path} repeats a corner name")

    families = {}
    for name, entry in grid.get("family", {}).items():
        where = f"grid file {path}: family {name}"
        values = {key: number(entry.get(key), f"{where} {key}")
                  for key in ("vgs_stop", "vgs_step", "vds_stop", "vds_step")}
        vsb = numbers(entry.get("vsb"), f"{where} vsb")
        if vsb[0] < 0:
            raise GmidError(f"{where}: vsb must not be negative")
        sweep_axis(values["vgs_stop"], values["vgs_step"])
        sweep_axis(values["vds_stop"], values["vds_step"])
        families[name] = Family(name, vsb=vsb, **values)

    devices = {}
    for name, entry in grid.get("device", {}).items():
        where = f"grid file {path}: device {name}"
        # A table at another width than the transistor's own names the
        # transistor it sweeps.
        transistor = entry.get("transistor", name)
        if transistor not in TRANSISTORS:
            raise GmidError(f"{where} is not a kit transistor this tool knows "
                            f"({', '.join(TRANSISTORS)})")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise GmidError(f"{where}: the name must be lower-case letters, digits and underscores")
        polarity, least = TRANSISTORS[transistor]
        family = entry.get("family")
        if family not in families:
            raise GmidError(f"{where} names family {family!r}, which the grid lacks")
        lengths = numbers(entry.get("l"), f"{where} l")
        if lengths[0] < least:
            raise GmidError(f"{where}: l = {lengths[0]} um is below the kit's {least} um")
        devices[name] = Device(name, family, polarity, number(entry.get("w"), f"{where} w"), lengths, transistor)
    if not devices:
        raise GmidError(f"grid file {path} has no [device] tables")

    digest = hashlib.sha256(text).hexdigest()
    return Grid(path, kit, tuple(corners), families, devices, digest)


# ==============================================================================
# Sweep decks
# ==============================================================================

def render_sweep(grid, family, corner):
    members = [device for device in grid.devices.values() if device.family == family.name]
    return template("gmid_sweep.spice.j2").render(
        library=model_library(grid.kit), family=family, corner=corner,
        devices=members, parameters=PARAMETERS)


def trace_map(raw):
    """Saved names without the i( ) or v( ) that ngspice wraps round some."""
    names = {}
    for name in raw.get_trace_names():
        bare = name
        if name[:2] in ("i(", "v(") and name.endswith(")") and name[2:3] == "@":
            bare = name[2:-1]
        names[bare.lower()] = name
    return names


def open_raw(path, error, what):
    """An ngspice raw file with every trace, or error(message) raised."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise error(f"{what}: ngspice wrote no raw file {path}")
    try:
        return RawRead(path, traces_to_read="*", verbose=False)
    except Exception as problem:
        raise error(f"{what}: raw file unreadable: {problem}") from None


def read_run(raw_path, grid, family, corner):
    raw = open_raw(raw_path, GmidError, f"{family.name} at {corner.name}")
    names = trace_map(raw)

    # vgs is the inner sweep
    vgs, vds = family.vgs, family.vds
    points = vgs.size * vds.size

    def wave(name):
        key = name.lower()
        if key not in names:
            raise GmidError(f"{family.name} at {corner.name}: no vector {name} in {raw_path}")
        values = np.asarray(raw.get_wave(names[key]), dtype=float)
        if values.shape != (points,):
            raise GmidError(f"{family.name} at {corner.name}: {name} holds {values.size} points, "
                            f"not {points}")
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{family.name} at {corner.name}: {name} is not finite everywhere")
        return values

    if not np.allclose(wave("v(sweep_g)"), np.tile(vgs, vds.size), atol=1e-6) or \
       not np.allclose(wave("v(sweep_d)"), np.repeat(vds, vgs.size), atol=1e-6):
        raise GmidError(f"{family.name} at {corner.name}: sweep order differs from the grid")

    frames = {}
    for device in grid.devices.values():
        if device.family != family.name:
            continue
        blocks = []
        for unit in device.units(family):
            value = {name: wave(f"{unit.path}[{name}]") for name in PARAMETERS}
            columns = {
                "l": np.full(points, unit.l),
                "vsb": np.full(points, unit.vsb),
                "vds": np.repeat(vds, vgs.size),
                "vgs": np.tile(vgs, vds.size),
                "id": value["id"],
                "gm": value["gm"],
                "gds": value["gds"],
                "gmb": value["gmbs"],
                "vth": value["vth"],
                "vdsat": value["vdsat"],
                # ngspice gives the intrinsic transcapacitances; overlaps are added
                "cgg": value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"],
                "cgs": value["cgso"] - value["cgs"],
                "cgd": value["cgdo"] - value["cgd"],
                "cgb": value["cgbo"] - value["cgb"],
            }
            blocks.append(pd.DataFrame(columns))
        frame = pd.concat(blocks, ignore_index=True)
        frame = frame.sort_values(list(AXES), kind="stable", ignore_index=True)
        frame[list(QUANTITIES)] = frame[list(QUANTITIES)].astype(np.float32)
        frames[device.name] = frame
    return frames


# ==============================================================================
# Runs
# ==============================================================================

def run_sweep(grid, family, corner, folder):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    if not NGspiceSimulator.is_available():
        raise GmidError("ngspice is not on PATH")
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "sweep.spice"
    deck.write_text(render_sweep(grid, family, corner))

    NGspiceSimulator.set_compatibility_mode("hsa")
    code = NGspiceSimulator.run(deck, cwd=folder, exe_log=True)
    if code != 0:
        said = []
        for log in (folder / "sweep.log", folder / "sweep.exe.log"):
            if log.is_file():
                said += [line.strip() for line in log.read_text(errors="replace").splitlines()
                         if "error" in line.lower()]
        raise GmidError(f"ngspice failed on {family.name} at {corner.name} (exit {code}), "
                        f"see {folder}: " + " / ".join(said[:3]))
    raw = folder / "sweep.raw"
    frames = read_run(raw, grid, family, corner)
    raw.unlink()
    return frames


def table_path(folder, device):
    return Path(folder) / f"{device}.pkl"


def clear(folder, grid):
    for path in [Path(folder) / INDEX] + [table_path(folder, name) for name in grid.devices]:
        path.unlink(missing_ok=True)
    for path in Path(folder).glob("*.pkl.part"):
        path.unlink()


def build_tables(grid_path=GRID, out="build/gmid", jobs=None, echo=print):
    grid = read_grid(grid_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # The old tables go first, so that a failed run leaves none behind.
    clear(out, grid)

    runs = [(family, corner) for family in grid.families.values()
            if any(device.family == family.name for device in grid.devices.values())
            for corner in grid.corners]
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(runs)))
    echo(f"gm/ID tables: {len(runs)} ngspice runs on {jobs} workers")
    start = time.monotonic()
    pieces = {name: {} for name in grid.devices}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for family, corner in runs:
            folder = out / "runs" / f"{family.name}_{corner.name}"
            futures[pool.submit(timed, run_sweep, grid, family, corner, folder)] = (family, corner)
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                family, corner = futures[future]
                frames, seconds = future.result()
                for name, frame in frames.items():
                    pieces[name][corner.name] = frame
                echo(f"  [{done:2d}/{len(runs)}] {family.name:10s} {corner.name:10s} {seconds:5.0f} s")
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    index = {"kit": grid.kit, "grid_sha256": grid.digest, "corners": [c.name for c in grid.corners],
             "devices": {}}
    rows = 0
    for name, device in grid.devices.items():
        frame = pd.concat([pieces[name][corner.name].assign(corner=corner.name)
                           for corner in grid.corners], ignore_index=True)
        frame["corner"] = pd.Categorical(frame["corner"], categories=index["corners"])
        frame = frame[["corner", *AXES, *QUANTITIES]]
        frame.attrs.update(device=name, model=device.model, kit=grid.kit, w=device.w,
                           polarity=device.polarity)
        part = out / f"{name}.pkl.part"
        frame.to_pickle(part)
        os.replace(part, table_path(out, name))
        index["devices"][name] = {"file": table_path(out, name).name, "rows": len(frame),
                                  "w": device.w, "polarity": device.polarity,
                                  "transistor": device.transistor or name}
        rows += len(frame)
    (out / INDEX).write_text(json.dumps(index, indent=1) + "\n")
    seconds = time.monotonic() - start
    echo(f"gm/ID tables: {len(grid.devices)} devices, {rows:,} rows in {seconds:.0f} s")
    return out / INDEX


def timed(function, *args):
    start = time.monotonic()
    result = function(*args)
    return result, time.monotonic() - start
