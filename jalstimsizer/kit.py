# ------------------------------------------------------------------------------
# kit.py    Process kit paths and the sizes file reader
# ------------------------------------------------------------------------------

import os
import re
import tomllib
from pathlib import Path

KITS = ("sky130A",)
MODEL_PREFIX = "sky130_fd_pr__"
LIBRARY = "libs.tech/combined/sky130.lib.spice"


class SizesError(ValueError):
    pass


# ---- Transistors -------------------------------------------------------------
# Polarity and least drawn length (um) of each kit transistor the tool sizes
TRANSISTORS = {
    "nfet_g5v0d10v5": (1, 0.5),
    "pfet_g5v0d10v5": (-1, 0.5),
    "nfet_01v8":      (1, 0.15),
    "pfet_01v8":      (-1, 0.15),
    "pfet_01v8_lvt":  (-1, 0.35),
}


# ---- Ratings -----------------------------------------------------------------
# Operating ranges of the kit's device documentation, in volts: gate pairs in
# both directions, drain-source and drain-body, body-source.
RATINGS = {
    "nfet_g5v0d10v5": {"gate": 5.5, "drain": 10.5, "body": 5.5},
    "pfet_g5v0d10v5": {"gate": 5.5, "drain": 10.5, "body": 5.5},
    "nfet_01v8":      {"gate": 1.95, "drain": 1.95, "body": 1.95},
    "pfet_01v8":      {"gate": 1.95, "drain": 1.95, "body": 1.95},
    "pfet_01v8_lvt":  {"gate": 1.95, "drain": 1.95, "body": 1.95},
}

# Across the two terminals of a MiM capacitor or a poly resistor body
PASSIVE_RATINGS = {"cap_mim_m3_1": 5.0, "res_high_po": 5.0}

# p-well to deep n-well, deep n-well and n-well to substrate
WELL_RATING = 10.5

# MiM capacitance per um2 and edge growth (um) at the kit's low cap corner
MIM_DENSITY = 1.78e-15
MIM_GROWTH = 0.055


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizesError("PDK_ROOT is not set")
    return Path(root)


def model_library(kit="sky130A"):
    path = pdk_root() / kit / LIBRARY
    if not path.is_file():
        raise SizesError(f"model library {path} is missing")
    return path


# ---- Corner header -----------------------------------------------------------
# The combined library has a section for each process at nominal resistors and
# capacitors only, so a corner with high or low resistors and capacitors is
# assembled from the library's own files, in the order of its sections.
COMBINED = "libs.tech/combined"
RESCAP_FILES = {"nom": "typical", "high": "high", "low": "low"}
CORNER_SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                   "process_mc_factor=1", "mismatch_factor=1")
CONTINUOUS_MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


def corner_header(process, temp, vdd, netlist, res="nom", cap="nom", options="reltol=1e-4", kit="sky130A",
                  seed=None):
    """Model, temperature and VDD lines of one corner, ending with the netlist.
    With a seed, the kit's mismatch is drawn from it."""
    for name, value in (("res", res), ("cap", cap)):
        if value not in RESCAP_FILES:
            raise SizesError(f"{name} corner {value!r} is none of {', '.join(RESCAP_FILES)}")
    combined = pdk_root() / kit / COMBINED
    rescap = f"res_{RESCAP_FILES[res]}__cap_{RESCAP_FILES[cap]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        *(f"continuous/models_{name}.spice" for name in CONTINUOUS_MODELS),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    paths = [combined / name for name in files]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SizesError(f"model files missing for {process}, res {res}, cap {cap}: {', '.join(missing)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizesError(f"netlist {netlist} is missing")

    title = f"* run at {process}, {vdd:g} V, {temp:g} C"
    if (res, cap) != ("nom", "nom"):
        title += f", res {res}, cap {cap}"
    lines = [title]
    switches = CORNER_SWITCHES if seed is None else ("MC_MM_SWITCH=1", *CORNER_SWITCHES[1:])
    lines += [f".param {switch}" for switch in switches]
    lines += [f".include {path}" for path in paths]
    lines += [f".option {options}", f".temp {temp:g}", f".param vdd={vdd:g}", f".include {netlist.resolve()}"]
    if seed is not None:
        lines.insert(1, f".option seed={seed}")
    return "\n".join(lines) + "\n"


def threshold_mismatch(device, kit="sky130A"):
    """The kit's threshold mismatch of a transistor, in V um: one sigma of a
    device of 1 um2 gate area."""
    path = pdk_root() / kit / COMBINED / "continuous" / "models_global.spice"
    if not path.is_file():
        raise SizesError(f"model file {path} is missing")
    name = f"sw_mm_vth0_{MODEL_PREFIX}{device}"
    found = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", path.read_text(), re.M)
    if not found:
        raise SizesError(f"{path} gives no threshold mismatch {name}")
    try:
        return float(found.group(1))
    except ValueError:
        raise SizesError(f"{path}: {name} = {found.group(1)} is not a number") from None


def magic_rcfile(kit="sky130A"):
    path = pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise SizesError(f"Magic start-up file {path} is missing")
    return path


# ---- Sizes -------------------------------------------------------------------

MIN_LENGTH_UM = 0.5
MIN_WIDTH_UM = 0.42


def read_toml(path, what, error=SizesError):
    """A TOML file as a dict, or error(message) when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None


def read_sizes(path):
    path = Path(path)
    sizes = read_toml(path, "sizes file")

    kit = sizes.get("kit")
    if kit not in KITS:
        raise SizesError(f"sizes file {path} names kit {kit!r}; this tool knows {', '.join(KITS)}")

    devices = sizes.get("device")
    if not isinstance(devices, dict):
        raise SizesError(f"sizes file {path} has no [device] tables")

    for name, device in devices.items():
        for key, least in (("w", MIN_WIDTH_UM), ("l", MIN_LENGTH_UM)):
            value = device.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise SizesError(f"sizes file {path}: device {name} has no number for {key}")
            if value < least:
                raise SizesError(f"sizes file {path}: device {name} {key} = {value} um is below {least} um")
        multiplier = device.get("m", 1)
        if not isinstance(multiplier, int) or multiplier < 1:
            raise SizesError(f"sizes file {path}: device {name} m must be a whole number of 1 or more")

    block = sizes.get("block")
    if not isinstance(block, str):
        raise SizesError(f"sizes file {path} names no block")
    from .designs import load
    load(block).check(sizes, path)
    return sizes
