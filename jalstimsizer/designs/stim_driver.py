# ------------------------------------------------------------------------------
# stim_driver.py    Design equations of the stimulus current driver
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..kit import (MIM_DENSITY, MIM_GROWTH, RATINGS, SizesError, corner_header, read_sizes, read_toml,
                   threshold_mismatch)
from ..benches import CONDITIONS, deck_text, write_conditions
from ..crossings import Case, Limit, Row, bound, judge, printed, read_limits, run_bench, simulate, spice_options
from ..idle import absent_figures, electrode_mv
from ..layout import box_area, draw, read_floorplan
from ..netlist import render
from ..stress import checks, parse_cell, stress

NMOS = "nfet_g5v0d10v5"
PMOS = "pfet_g5v0d10v5"

# Corners of the tables that bound the thresholds: -25 and 125 C at each process
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold", "tt_cold", "tt_hot")

# Corners at -25 C, where the level shifter's switch at the lowest VDD is
# weakest against the PMOS that holds its latch node; fs is the worst of them
# (architecture Sect. 2.5).
COLD_CORNERS = ("slow_cold", "tt_cold", "fast_cold", "fs_cold", "sf_cold")

# Iterations of the coupled branch solves, which settle in a few
COUNT = 12

# Drain current at which a device counts as off when it sets a floating node
OFF_CURRENT = 1e-9

# Ladder depths and capacitor sides tried, smallest first
DEPTHS = range(2, 9)
CAP_SIDES = (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 24.0, 28.0)


class HeadroomError(SizesError):
    pass


# ==============================================================================
# Ladder and template
# ==============================================================================

def ladder_nodes(depth):
    nodes = ["vcc"] + [f"tap{index}" for index in range(1, depth)] + ["vss"]
    nodes[depth // 2] = "tap"
    return nodes


def ladder_steps(depth):
    nodes = ladder_nodes(depth)
    return [{"high": nodes[index], "low": nodes[index + 1]} for index in range(depth)]


def tap_node(depth, fraction):
    steps = depth * (1 - fraction)
    if not 0 < fraction < 1 or abs(steps - round(steps)) > 1e-6:
        raise SizesError(f"a ladder of {depth} steps has no tap at {fraction} VCC")
    return ladder_nodes(depth)[round(steps)]


def context(sizes):
    """What the netlist template reads from the sizes."""
    ladder = dict(sizes["ladder"])
    ladder["steps"] = ladder_steps(ladder["depth"])
    ladder["gate_tap"] = tap_node(ladder["depth"], ladder["protect_tap"])
    return {"stage": sizes.get("stage", "hand"), "d": sizes["device"], "mirror": sizes["mirror"],
            "output": sizes["output"], "ladder": ladder, "sense": sizes["sense"]}


# ==============================================================================
# Sizes file
# ==============================================================================

DEVICE_GROUPS = (
    "buffer_n", "buffer_p", "mirror_top", "mirror_bottom", "mirror_switch",
    "sink", "bias_sink", "pmos_mirror", "pmos_cascode", "output_protect",
    "bias_top", "bias_bottom", "pullup", "shifter_switch", "shifter_protect",
    "shifter_protect_p", "shifter_latch", "latch_cap", "pulldown", "clamp", "ladder",
)
TABLES = {
    "mirror": ("ratio", "bias_ratio"),
    "output": ("diode_m", "output_m"),
    "ladder": ("depth", "protect_tap", "cap_w", "cap_l"),
    "sense":  ("model", "l"),
}


def check(sizes, path):
    """The driver's own groups and tables of a sizes file that the kit's
    reader has read."""
    missing = [name for name in DEVICE_GROUPS if name not in sizes["device"]]
    if missing:
        raise SizesError(f"sizes file {path} lacks device groups: {', '.join(missing)}")
    for table, keys in TABLES.items():
        section = sizes.get(table)
        if not isinstance(section, dict):
            raise SizesError(f"sizes file {path} has no [{table}] table")
        for key in keys:
            if key not in section:
                raise SizesError(f"sizes file {path}: [{table}] lacks {key}")
    depth = sizes["ladder"]["depth"]
    if not isinstance(depth, int) or isinstance(depth, bool) or depth < 2:
        raise SizesError(f"sizes file {path}: ladder depth must be a whole number of 2 or more")
    for key in ("ratio", "bias_ratio"):
        value = sizes["mirror"][key]
        if isinstance(value, bool) or value not in (0.5, *range(1, 65)):
            raise SizesError(f"sizes file {path}: [mirror] {key} = {value!r} is neither a half nor a "
                             f"whole number of copies from 1 to 64")


# ==============================================================================
# Inputs
# ==============================================================================

@dataclass
class Conditions:
    regions: list
    ripple_pp: float
    iref: float
    sense: float
    vdd: tuple
    pmos_tap_floor: float
    vcc_max: float
    tap_wiring: float
    latch_node: float
    floor: float = 30e-6
    ceiling: float = 50e-6
    ripple_limit: float = 2e-6
    idle_limit: float = 5e-6
    spread_limit: float = 1.3333e-6

    @property
    def iref_tail(self):
        """IREF raised by the three sigmas that the spread row allows, over the
        least current that the output row allows."""
        return 1 + 3 * self.spread_limit / self.floor

    @property
    def vcc_high(self):
        return max(self.vcc_max, self.regions[-1][0] + self.ripple_pp / 2)


def read_conditions(block_dir, limits=None):
    block_dir = Path(block_dir)
    path = block_dir / "conditions.toml"
    if not path.is_file():
        raise HeadroomError(f"block conditions {path} are missing")
    try:
        data = tomllib.loads(path.read_text())
        regions = [tuple(float(value) for value in row) for row in data["regions"]]
        conditions = Conditions(
            regions=regions, ripple_pp=float(data["ripple_pp"]), iref=float(data["iref"]),
            sense=float(data["sense"]),
            vdd=tuple(float(value) for value in data["vdd"]),
            pmos_tap_floor=float(data["pmos_tap_floor"]), vcc_max=float(data["vcc_max"]),
            tap_wiring=float(data["tap_wiring"]), latch_node=float(data["latch_node"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise HeadroomError(f"block conditions {path} are garbled: {error}") from None
    if not regions or any(len(row) != 3 for row in regions):
        raise HeadroomError(f"block conditions {path}: each region is VCC and two loads")

    limits = Path(limits) if limits else block_dir.parent.parent / "signoff" / f"{block_dir.name}.limits.toml"
    if not limits.is_file():
        raise HeadroomError(f"specification table {limits} is missing")
    rows = {row.get("name"): row for row in tomllib.loads(limits.read_text()).get("spec", [])}
    try:
        conditions.floor = float(rows["output_current"]["min"]) * 1e-6
        conditions.ceiling = float(rows["output_current"]["max"]) * 1e-6
        conditions.ripple_limit = float(rows["vcc_ripple"]["max"]) * 1e-6
        conditions.spread_limit = float(rows["current_spread"]["max"]) * 1e-6
    except (KeyError, TypeError, ValueError) as error:
        raise HeadroomError(f"specification table {limits} lacks the current, ripple or spread row: "
                            f"{error}") from None
    config = limits.parent / f"{block_dir.name}.toml"
    conditions.idle_limit = supply_limits(config)["supply.idle_ua"].high * 1e-6
    return conditions


# ==============================================================================
# Devices from the tables
# ==============================================================================

@dataclass
class Device:
    """One group of identical devices: width, length and count. A threshold
    shift is taken by the drain solve of the mirror legs alone, which is
    where the spread's sensitivities are read."""
    table: object
    w: float
    l: float
    m: int = 1
    shift: float = 0.0

    def current(self, corner, vgs, vds, vsb=0.0):
        """Drain current, with voltages past the table taken at its edge."""
        if vgs <= 0 or vds <= 0:
            return 0.0
        top = self.table.axes["vgs"][-1], self.table.axes["vds"][-1]
        return self.table.lookup("id_w", corner=corner, l=self.l, vgs=min(vgs, top[0]),
                                 vds=min(vds, top[1]), vsb=clip_vsb(self.table, vsb)) * self.w * self.m

    def vgs_for(self, corner, current, vds, vsb=0.0):
        """Gate voltage for a drain current, or the top of the table when it can't."""
        grid = self.table.axes["vgs"]
        ids = self.table.lookup("id_w", corner=corner, l=self.l, vgs=grid,
                                vds=min(max(vds, 1e-3), self.table.axes["vds"][-1]),
                                vsb=clip_vsb(self.table, vsb)) * self.w * self.m
        ids = np.maximum.accumulate(np.maximum(ids, 1e-30))
        if current >= ids[-1]:
            return float(grid[-1])
        return float(np.interp(math.log(current), np.log(ids), grid))

    def diode_vgs(self, corner, current, vsb=0.0):
        grid = self.table.axes["vgs"][1:]
        ids = self.table.lookup("id_w", corner=corner, l=self.l, vgs=grid, vds=grid,
                                vsb=clip_vsb(self.table, vsb)) * self.w * self.m
        ids = np.maximum.accumulate(np.maximum(ids, 1e-30))
        return float(np.interp(math.log(current), np.log(ids), grid))

    def vds_for(self, corner, vgs, current, vsb=0.0):
        """Drain voltage at which the device carries the current, None if it can't."""
        vgs = vgs - self.shift
        if vgs <= 0:
            return None
        grid = self.table.axes["vds"]
        vgs = min(vgs, self.table.axes["vgs"][-1])
        ids = self.table.lookup("id_w", corner=corner, l=self.l, vgs=vgs, vds=grid,
                                vsb=clip_vsb(self.table, vsb)) * self.w * self.m
        ids = np.maximum.accumulate(ids)
        if current >= ids[-1]:
            return None
        return float(np.interp(current, ids, grid))

    def vdsat(self, corner, vgs, vds, vsb=0.0):
        return self.table.lookup("vdsat", corner=corner, l=self.l, vgs=min(vgs, 5.0),
                                 vds=min(max(vds, 0.0), 5.0), vsb=clip_vsb(self.table, vsb))

    def threshold(self, corner, vds, vsb=0.0):
        return self.table.lookup("vth", corner=corner, l=self.l, vgs=self.table.axes["vgs"][-1],
                                 vds=min(max(vds, 0.1), 5.0), vsb=clip_vsb(self.table, vsb))

    def cgd(self, corner, vgs, vds, vsb=0.0):
        return self.table.lookup("cgd", corner=corner, l=self.l, vgs=min(vgs, 5.0),
                                 vds=min(max(vds, 0.0), 5.0), vsb=clip_vsb(self.table, vsb)) \
            * self.w * self.m / self.table.w


def clip_vsb(table, vsb):
    # The tables stop at their last VSB, where the body effect is taken as
    # flat. A higher body voltage gives a lower threshold here than in
    # silicon, so a node above it is predicted higher, not lower.
    return min(max(vsb, 0.0), table.axes["vsb"][-1])


def groups(sizes, tables):
    nmos, pmos = tables.device(NMOS), tables.device(PMOS)
    d, output, mirror = sizes["device"], sizes["output"], sizes["mirror"]

    def device(table, name, m=1):
        # A device longer than the tables is read at their longest length
        # with its width scaled down in proportion, as a long channel is.
        length, top = d[name]["l"], table.axes["l"][-1]
        return Device(table, d[name]["w"] * min(1.0, top / length), min(length, top), m)

    def shifter(model, name):
        return device(tables.at_width(model, d[name]["w"]), name)

    return {
        "mp1":   device(pmos, "pmos_mirror", output["output_m"]),
        "mp2":   device(pmos, "pmos_cascode", output["output_m"]),
        "mp3":   device(pmos, "output_protect", d["output_protect"].get("m", 1)),
        "mpd1":  device(pmos, "pmos_mirror", output["diode_m"]),
        "mpd2":  device(pmos, "pmos_cascode", output["diode_m"]),
        "mba":   device(pmos, "bias_top"),
        "mbb":   device(pmos, "bias_bottom"),
        "mrt":   device(nmos, "mirror_top"),
        "mrb":   device(nmos, "mirror_bottom"),
        "mrs":   device(nmos, "mirror_switch"),
        "mot":   device(nmos, "mirror_top", mirror["ratio"]),
        "mob":   device(nmos, "mirror_bottom", mirror["ratio"]),
        "mos":   device(nmos, "mirror_switch", mirror["ratio"]),
        "mct":   device(nmos, "mirror_top", mirror["bias_ratio"]),
        "mcb":   device(nmos, "mirror_bottom", mirror["bias_ratio"]),
        "mcs":   device(nmos, "mirror_switch", mirror["bias_ratio"]),
        "mns":   device(nmos, "sink"),
        "mnc":   device(nmos, "clamp"),
        "mnb":   device(nmos, "bias_sink"),
        "mnd2":  device(nmos, "pulldown"),
        "mshp":  shifter(NMOS, "shifter_protect"),
        "mshs":  shifter(NMOS, "shifter_switch"),
        "mshq":  shifter(PMOS, "shifter_protect_p"),
        "mshl":  shifter(PMOS, "shifter_latch"),
        "mpu":   device(pmos, "pullup"),
        "mld":   device(pmos, "ladder"),
        "ratio": mirror["ratio"],
        "bias":  mirror["bias_ratio"],
        "solved": {},
    }


def remembered(g, key, solve):
    """A solve of one sizing's groups, done once for each key."""
    solved = g["solved"]
    if key not in solved:
        solved[key] = solve()
    return solved[key]


# ==============================================================================
# On state
# ==============================================================================

def fixed_point(update, start, count=COUNT, tolerance=1e-4):
    value = start
    for _ in range(count):
        new = update(value)
        if abs(new - value) < tolerance:
            return new
        value = new
    return value


def mirror_drain(top, bottom, switch, corner, gate, vdd, current):
    """Drain of a self-cascode mirror leg at a current, None if it can't carry it."""
    low = switch.vds_for(corner, vdd, current)
    if low is None:
        return None
    middle = bottom.vds_for(corner, gate - low, current, vsb=low)
    if middle is None:
        return None
    upper = top.vds_for(corner, gate - low - middle, current, vsb=low + middle)
    return None if upper is None else low + middle + upper


def mirror_gate(g, corner, iref, vdd):
    """Gate of the reference mirror, where its diode carries IREF."""
    return remembered(g, ("gate", corner, iref, vdd), lambda: solve_gate(g, corner, iref, vdd))


def solve_gate(g, corner, iref, vdd):
    def error(gate):
        drain = mirror_drain(g["mrt"], g["mrb"], g["mrs"], corner, gate, vdd, iref)
        return -5.0 if drain is None else gate - drain
    return brentq(error, 0.05, 4.0, xtol=1e-7)


def mirror_current(top, bottom, switch, corner, gate, vdd, drain):
    """Current of a mirror leg whose drain sits at a given voltage, solved on
    its logarithm to one part in ten million."""
    def error(logarithm):
        node = mirror_drain(top, bottom, switch, corner, gate, vdd, math.exp(logarithm))
        return -drain if node is None else drain - node
    return math.exp(brentq(error, math.log(1e-12), math.log(1e-3), xtol=1e-7))


def cascode_bias(g, corner, current):
    """Source-gate voltages of the bias pair: VCC less pc, and pb less pc."""
    def top_drop(lower):
        return brentq(lambda vsd: g["mba"].current(corner, vsd + lower, vsd) - current, 1e-4, 5.0 - lower)

    lower = g["mbb"].diode_vgs(corner, current)
    vsd = top_drop(lower)
    lower = fixed_point(lambda value: g["mbb"].diode_vgs(corner, current, vsb=top_drop(value)), lower)
    vsd = top_drop(lower)
    return vsd + lower, lower


def diode_branch(g, corner, current, cascode_vsg):
    """The PMOS diode with its cascode: source-gate of the mirror and its drop."""
    def drop(vsg):
        def error(vsd):
            return g["mpd2"].current(corner, cascode_vsg - vsd, vsg - vsd, vsb=vsd) - current
        return brentq(error, 1e-4, min(cascode_vsg, vsg) - 1e-4)

    vsg = g["mpd1"].vgs_for(corner, current, 2.0)
    vsg = fixed_point(lambda value: g["mpd1"].vgs_for(corner, current, drop(value)), vsg)
    return vsg, drop(vsg)


@dataclass
class Branch:
    """Operating point of the output branch at one supply and load."""
    current: float
    nodes: dict
    saturation: dict = field(default_factory=dict)
    diode: float = 0.0
    bias: float = 0.0


def source_for(device, corner, current, gate, drain, vcc):
    """Source of a PMOS whose gate and drain are given, at which it carries the
    current, its body on VCC; None if even a source at VCC can't."""
    low = max(drain, gate)
    if low >= vcc:
        return None

    def error(source):
        return device.current(corner, source - gate, source - drain, vsb=vcc - source) - current

    if error(vcc) < 0:
        return None
    return brentq(error, low, vcc, xtol=1e-6)


def output_nodes(g, corner, vcc, tap, pc, current, total):
    """Nodes up the output stack from the load at a given current, None where
    the protect device or the cascode can't carry it below VCC."""
    vro1 = current * total
    if vro1 >= vcc:
        return None
    n2 = source_for(g["mp3"], corner, current, tap, vro1, vcc)
    if n2 is None:
        return None
    n1 = source_for(g["mp2"], corner, current, pc, n2, vcc)
    return None if n1 is None else (n1, n2, vro1)


@dataclass
class Bias:
    """Currents and gates that the reference sets, at one supply and tap."""
    diode: float
    bias: float
    top: float
    lower: float
    nm: float
    nb: float


def bias_point(g, corner, vcc, tap, iref, vdd=1.8):
    return remembered(g, ("bias", corner, vcc, tap, iref, vdd),
                      lambda: solve_bias(g, corner, vcc, tap, iref, vdd))


def solve_bias(g, corner, vcc, tap, iref, vdd):
    gate = mirror_gate(g, corner, iref, vdd)

    def sink(leg, node):
        return mirror_current(g[f"m{leg}t"], g[f"m{leg}b"], g[f"m{leg}s"], corner, gate, vdd, node)

    # Each leg's drain is its protect device's source, a follower of the tap.
    bias = g["bias"] * iref
    for _ in range(COUNT):
        nb = tap - g["mnb"].vgs_for(corner, bias, vcc / 2)
        settled, bias = bias, sink("c", nb)
        if abs(bias - settled) < 1e-4 * settled:
            break
    top, lower = cascode_bias(g, corner, bias)
    diode = g["ratio"] * iref
    for _ in range(COUNT):
        vsg1, _ = diode_branch(g, corner, diode, top)
        nm = tap - g["mns"].vgs_for(corner, diode, vcc - vsg1 - tap / 2)
        settled, diode = diode, sink("o", nm)
        if abs(diode - settled) < 1e-4 * settled:
            break
    return Bias(diode, bias, top, lower, nm, nb)


def output_point(g, conditions, corner, vcc, load, tap, point, scale=1.0):
    key = ("output", corner, vcc, load, tap, conditions.sense, scale,
           point.diode, point.bias, point.top, point.lower, point.nm, point.nb)
    return remembered(g, key, lambda: solve_output(g, conditions, corner, vcc, load, tap, point, scale))


def solve_output(g, conditions, corner, vcc, load, tap, point, scale):
    diode = point.diode * scale
    vsg1, drop1 = diode_branch(g, corner, diode, point.top)
    pc = vcc - point.top
    total = load + conditions.sense

    # Solved from the load up, where each node is well set by the current;
    # the mirror device's own drop closes the loop.
    def error(current):
        nodes = output_nodes(g, corner, vcc, tap, pc, current, total)
        return -current if nodes is None else g["mp1"].current(corner, vsg1, vcc - nodes[0]) - current

    # Most points lie within a tenth of the mirror's ratio, where a narrow
    # bracket saves most of the solve.
    nominal = g["mp1"].m / g["mpd1"].m * diode
    high = min(2 * nominal, vcc / total)
    low, top = 0.9 * nominal, min(1.1 * nominal, high)
    if not (low < top and error(low) > 0 > error(top)):
        low, top = 1e-12, high
    current = brentq(error, low, top, xtol=1e-13)
    n1, n2, vro1 = output_nodes(g, corner, vcc, tap, pc, current * (1 - 1e-9), total)
    nodes = {"vcc": vcc, "pc": pc, "pb": vcc - (point.top - point.lower), "pg": vcc - vsg1,
             "m1": vcc - drop1, "n1": n1, "n2": n2, "vro1": vro1, "vro2": current * load,
             "nm": point.nm, "nb": point.nb}
    saturation = {
        "mp1": (vcc - n1) - g["mp1"].vdsat(corner, vsg1, vcc - n1),
        "mp2": (n1 - n2) - g["mp2"].vdsat(corner, n1 - pc, n1 - n2, vsb=vcc - n1),
    }
    return Branch(current, nodes, saturation, diode, point.bias)


def on_state(g, conditions, corner, vcc, load, tap, iref=None, vdd=1.8):
    """Output branch with VST high at one supply and load."""
    point = bias_point(g, corner, vcc, tap, conditions.iref if iref is None else iref, vdd)
    return output_point(g, conditions, corner, vcc, load, tap, point)


# ==============================================================================
# Nodes of every state
# ==============================================================================

STATES = ("on", "open", "short", "off", "unpowered")


def off_node(device, corner, gate, drain):
    """Highest voltage that a node under an off protect device settles at: the
    tap less the gate voltage at which that device, body on vss, passes the
    off current."""
    return fixed_point(lambda node: gate - device.vgs_for(corner, OFF_CURRENT, drain - node, vsb=node),
                       gate / 2)


def span(low, high):
    return (min(low, high), max(low, high))


def state_nodes(g, conditions, corner, state, vcc, protect, branch, vdd=1.8):
    """Every node of the driver but the ladder taps, as a (lowest, highest)
    pair in one state: on (at the load), open (dropout up to an open
    electrode), short, off (VST low) and unpowered (VDD absent)."""
    if state not in STATES:
        raise HeadroomError(f"unknown state {state!r}")
    protect = protect * vcc
    nodes = {"vss": (0.0, 0.0), "vcc": (vcc, vcc)}

    # Floating-node bounds: protect devices with their body on vss hold the
    # node below the tap less a threshold; the sink legs' clamps hold theirs
    # within one diode of the tap. The latch's PMOS protect devices hold each
    # latch node above the tap.
    shifter_off = off_node(g["mshp"], corner, protect, vcc)
    pull_off = off_node(g["mnd2"], corner, protect, vcc)
    clamp = protect + g["mnc"].diode_vgs(corner, 1e-10)
    latch = latch_lowest(g, corner, vcc, protect)

    powered = state != "unpowered"
    logic = vdd if powered else 0.0
    high = state in ("on", "open", "short")
    values = branch.nodes
    nodes.update({
        "vdd": (logic, logic), "vst": (logic if high else 0.0,) * 2,
        "vstb": (0.0 if high else logic,) * 2, "vsti": (logic if high else 0.0,) * 2,
        "iref": (0.0, logic), "nr": (0.0, logic), "nrs": (0.0, logic),
        "la1": span(0.0, shifter_off), "lb1": span(0.0, shifter_off),
        "ma": span(0.0, vcc), "mb": span(0.0, vcc),
        "lsa": span(latch, vcc), "lsb": span(latch, vcc),
    })

    if high:
        nodes.update({name: (values[name], values[name]) for name in ("pc", "pb", "pg", "m1", "nm", "nb")})
        nodes.update({"no": span(0.0, values["nm"]), "nos": span(0.0, values["nm"]),
                      "nbo": span(0.0, values["nb"]), "nbs": span(0.0, values["nb"]),
                      "pd1": span(0.0, pull_off)})
        if state == "on":
            nodes.update({name: (values[name], values[name]) for name in ("n1", "n2", "vro1", "vro2")})
        elif state == "open":
            nodes.update({name: span(values[name], vcc) for name in ("n1", "n2", "vro1", "vro2")})
        else:
            shorted = protect + g["mp3"].vgs_for(corner, branch.current, 1.0)
            nodes.update({"n1": span(shorted, vcc), "n2": span(shorted, vcc),
                          "vro1": (0.0, branch.current * conditions.sense), "vro2": (0.0, 0.0)})
        return nodes

    # VST low: the pull-up holds the mirror gate at VCC and the pull-down
    # holds the electrode. Without VDD every sink leg is off and clamped, the
    # latch keeps either state, and RL holds the electrode.
    sink = protect if powered else clamp
    pc = (values["pc"], values["pc"]) if powered else span(protect, vcc)
    nodes.update({
        "pc": pc, "pb": span(pc[0], vcc), "pg": (vcc, vcc) if powered else span(protect, vcc),
        "m1": span(pc[0], vcc), "n1": span(pc[0], vcc), "n2": span(protect, vcc),
        "vro1": (0.0, 0.0), "vro2": (0.0, 0.0),
        "pd1": (0.0, 0.0) if powered else span(0.0, pull_off),
        "nm": span(0.0, sink), "no": span(0.0, sink), "nos": span(0.0, sink),
        "nb": (values["nb"], values["nb"]) if powered else span(0.0, clamp),
        "nbo": span(0.0, values["nb"] if powered else clamp), "nbs": span(0.0, values["nb"] if powered else clamp),
    })
    return nodes


# ==============================================================================
# Level shifter
# ==============================================================================

# A latch node that its switch has pulled down keeps falling while its PMOS
# protect device conducts. It is read at the level where that device still
# passes LATCH_SETTLING: a node of a few tens of fF falls the next tenth of a
# volt within a microsecond at that current.
LATCH_SETTLING = 10e-9

# The switch's side carries at least this many times the current of the PMOS
# that holds the node, at the lowest VDD (architecture Sect. 2.5).
FLIP_RATIO = 2.0

# Source-drain voltage at which the pull-up's current is read
PULLUP_VSD = 0.1

# Leakage that holds a low latch node up at rest in ngspice: its gmin of 1 pS
# across the node's junctions at some 3.5 V. The channel tables hold none of
# it, and the flip at the region 1 trough slows as it falls (stim_driver
# design review table, Sect. 8.1).
LATCH_LEAK = 3.5e-12

# Steps of the freed latch node's rise over which the flip time is summed
FLIP_STEPS = 8

# Step down from VCC in which the balance of the switch side's node is
# bracketed before it is refined
BALANCE_STEP = 0.1


def latch_low(g, corner, vcc, tap, current):
    """Level of a latch node pulled down through its PMOS protect device,
    whose body is on VCC, where that device passes a current."""
    device = g["mshq"]
    top = device.table.axes["vds"][-1]
    return fixed_point(lambda node: tap + device.vgs_for(corner, current, min(node, top), vsb=vcc - node),
                       tap + 1.0)


def latch_lowest(g, corner, vcc, tap, leak=0.0):
    """The lowest level of a latch node that its switch holds down: where its
    PMOS protect device, body on VCC, passes the leakage of the latch PMOS
    that is off above it, or a larger leakage given. The tables start at
    VGS = 0, so a node that would settle below the tap is read at the tap;
    the node's junctions, all in the n-well on VCC, draw it up."""
    latch = g["mshl"]
    top = latch.table.axes["vds"][-1]
    channel = latch.table.lookup("id_w", corner=corner, l=latch.l, vgs=0.0, vds=min(vcc - tap, top),
                                 vsb=0.0) * latch.w * latch.m
    return latch_low(g, corner, vcc, tap, max(channel, leak))


def protect_source(device, corner, current, gate, drain, top, body):
    """Source of a PMOS at which it carries a current with its gate, drain and
    body given; None if a source at top can't."""
    def error(source):
        return device.current(corner, source - gate, source - drain, vsb=body - source) - current
    low = max(gate, drain) + 1e-6
    if low >= top or error(top) < 0:
        return None
    return brentq(error, low, top, xtol=1e-6)


def chain_top(g, corner, vcc, tap, vdd, current):
    """Latch node voltage at which the switch, the NMOS protect device and the
    PMOS protect device in series carry a current; None above VCC."""
    la1 = g["mshs"].vds_for(corner, vdd, current)
    if la1 is None:
        return None
    middle = g["mshp"].vds_for(corner, tap - la1, current, vsb=la1)
    if middle is None:
        return None
    return protect_source(g["mshq"], corner, current, tap, la1 + middle, vcc, vcc)


def pull_down(g, corner, vcc, tap, vdd, node):
    """Current that the switch side draws from a latch node at a voltage."""
    def error(current):
        top = chain_top(g, corner, vcc, tap, vdd, current)
        return -vcc if top is None else node - top
    switch = g["mshs"]
    most = switch.current(corner, vdd, switch.table.axes["vds"][-1])
    if error(1e-12) <= 0:
        return 0.0
    return brentq(error, 1e-12, most, xtol=1e-12)


@dataclass
class Flip:
    """The fight of a latch node's switch against the PMOS that holds it."""
    ratio: float
    down: float
    hold: float
    node: float
    lowest: float


def flip(g, corner, vcc, tap, vdd):
    """Current that the switch side draws from the held latch node over the
    current of the latch PMOS that holds it, where the node has fallen one
    threshold of the other latch PMOS below VCC, which then starts to turn
    on. The holding PMOS has its gate at the lowest latch level."""
    latch = g["mshl"]
    lowest = latch_lowest(g, corner, vcc, tap)
    threshold = latch.threshold(corner, 0.1)
    node = vcc - threshold
    hold = latch.current(corner, vcc - lowest, threshold)
    down = pull_down(g, corner, vcc, tap, vdd, node)
    return Flip(down / hold, down, hold, node, lowest)


@dataclass
class Release:
    """The switch side's latch node where its pull balances the holding PMOS,
    and the current of the freed latch PMOS, its gate on that node."""
    node: float
    up: float


def release(g, corner, vcc, tap, vdd, gate, top=None):
    """Once the other side's switch lets go, the latch PMOS that holds the
    switch side's node has its gate on the floating node, at a level. The
    switch side pulls its node down to where it draws what that PMOS
    passes, and the other latch PMOS then charges the floating node. The
    balance is looked for below top, VCC unless given."""
    latch = g["mshl"]

    def excess(node):
        return pull_down(g, corner, vcc, tap, vdd, node) - latch.current(corner, vcc - gate, vcc - node)

    high = vcc - 1e-3 if top is None else top
    node = high
    if excess(high) > 0:
        while True:
            low = max(high - BALANCE_STEP, tap + 1e-3)
            if excess(low) <= 0:
                node = brentq(excess, low, high, xtol=1e-5)
                break
            if low <= tap + 1e-3:
                node = low
                break
            high = low
    return Release(node, latch.current(corner, vcc - node, vcc - gate))


def flip_time(g, corner, vcc, tap, vdd, capacitance, start=None, steps=FLIP_STEPS):
    """Time for the freed latch PMOS to lift the floating latch node from its
    level at rest to the middle of its swing, with the charge that the node,
    the middle node below it and their wiring take for each volt of its rise.
    The switch side's node follows the balance at each level on the way, so
    the flip speeds up as the holding PMOS lets go."""
    start = latch_lowest(g, corner, vcc, tap, LATCH_LEAK) if start is None else start
    levels = np.linspace(start, (start + vcc) / 2, steps + 1)
    currents, top = [], None
    for level in levels:
        # A higher gate holds less, so the balance only falls from one level to the next
        found = release(g, corner, vcc, tap, vdd, level, top)
        currents.append(found.up)
        top = found.node
    currents = np.array(currents)
    if np.any(currents <= 0):
        return math.inf
    return capacitance * float(np.trapezoid(1.0 / currents, levels))


def pullup_current(g, corner, vcc, tap):
    """Current of the gate pull-up at PULLUP_VSD, with its gate at the latch
    level read after the latch has flipped, and that level."""
    level = latch_low(g, corner, vcc, tap, LATCH_SETTLING)
    return g["mpu"].current(corner, vcc - level, PULLUP_VSD), level


def gate_capacitance(g, corner, nodes):
    """Gate capacitance of the output device and its diode at their operating point."""
    vsg = nodes["vcc"] - nodes["pg"]
    return sum(group.table.lookup("cgg", corner=corner, l=group.l, vgs=vsg, vds=max(vsd, 0.0), vsb=0.0)
               * group.w * group.m / group.table.w
               for group, vsd in ((g["mp1"], nodes["vcc"] - nodes["n1"]),
                                  (g["mpd1"], nodes["vcc"] - nodes["m1"])))


# ==============================================================================
# Supply current
# ==============================================================================

def ladder_current(g, corner, vcc, depth):
    """Current of the ladder: each diode drops VCC over the depth, its well on its source."""
    step = vcc / depth
    return g["mld"].current(corner, step, step)


def supply_currents(g, conditions, corner, vcc, load, tap, depth):
    """The branch currents that the driver draws from VCC in both VST states,
    at the nominal IREF. The latch draws none once it has flipped."""
    point = bias_point(g, corner, vcc, tap, conditions.iref, vdd=conditions.vdd[0])
    branch = output_point(g, conditions, corner, vcc, load, tap, point)
    ladder = ladder_current(g, corner, vcc, depth)
    electrode = branch.current
    return {"electrode": electrode, "diode": branch.diode, "bias": point.bias, "ladder": ladder,
            "vst_high": electrode + branch.diode + point.bias + ladder, "vst_low": point.bias + ladder,
            "overhead": (branch.diode + point.bias + ladder) / electrode}


# ==============================================================================
# Terminal pairs
# ==============================================================================

def largest(nodes, a, b):
    low_a, high_a = nodes[a]
    low_b, high_b = nodes[b]
    return max(abs(high_a - low_b), abs(low_a - high_b))


def pair_fractions(devices, nodes, deep_well="vcc", substrate="vss", pairs=None):
    """(fraction of rating, device, pair) for every rated pair of the stress
    checker, on nodes given as (lowest, highest); pairs may hold the
    checker's pairs of the devices, found once. Where the checker takes the
    channel end nearer the body's rail, the end with the lower or higher
    middle is taken."""
    for pair in checks(devices, deep_well, substrate) if pairs is None else pairs:
        missing = [net for net in (pair.first, *pair.second) if net not in nodes]
        if missing:
            raise HeadroomError(f"{pair.device}: the equations give no voltage for {', '.join(missing)}")
        second = pair.second
        if pair.pick != "only":
            pick = min if pair.pick == "lower" else max
            second = (pick(second, key=lambda net: nodes[net][0] + nodes[net][1]),)
        value = max(largest(nodes, pair.first, net) for net in second)
        yield value / pair.rating, pair.device.upper(), pair.name


# ==============================================================================
# Candidate ladders
# ==============================================================================

def cap_value(side):
    return MIM_DENSITY * (side + MIM_GROWTH) ** 2


def latch_cap_value(sizes):
    """The latch's power-up capacitor, which a flip charges with the A node."""
    cap = sizes["device"]["latch_cap"]
    return MIM_DENSITY * (float(cap["w"]) + MIM_GROWTH) * (float(cap["l"]) + MIM_GROWTH)


def tap_charge(g, corner, vcc, tap, branch, count=41):
    """Charge that the protect tap takes when an open electrode falls from
    VCC. The output protect device's source and drain fall together while
    it conducts, so its whole gate capacitance couples until its source sits
    one threshold above the tap; its drain overlap then couples the rest of
    the fall, and the pull-down protect device couples its overlap. The
    ladder's recovery during the edge is left out, so this is a bound."""
    device = g["mp3"]
    scale = device.w * device.m / device.table.w
    threshold = device.threshold(corner, 2.0)
    top = vcc - tap
    if top <= threshold:
        return (device.cgd(corner, 0.0, 2.0) + g["mnd2"].cgd(corner, 0.0, 2.0)) * vcc
    gates = np.linspace(threshold, top, count)
    body = np.clip(vcc - tap - gates, 0.0, device.table.axes["vsb"][-1])
    coupled = sum(device.table.lookup(quantity, corner=corner, l=device.l, vgs=gates, vds=0.1, vsb=body)
                  for quantity in ("cgs", "cgd")) * scale
    channel = float(np.trapezoid(coupled, gates))
    return channel + device.cgd(corner, 0.0, 2.0) * (tap + threshold) + g["mnd2"].cgd(corner, 0.0, 2.0) * vcc


def tap_kick(charge, depth, steps_down, side, missing=()):
    """Swing of the protect tap for a charge, through the ladder capacitors.
    missing holds the steps, counted from VCC, drawn without a capacitor; a
    side of the tap that lacks one holds it through its diodes alone."""
    chains = (range(steps_down), range(steps_down, depth))
    held = sum(cap_value(side) / len(chain) for chain in chains if not set(chain) & set(missing))
    if held == 0:
        raise HeadroomError("neither side of the protect tap has a capacitor chain")
    return charge / held


@dataclass
class Result:
    depth: int
    protect_tap: float
    cap_side: float
    worst: tuple
    kick: float
    clamp: list
    margins: dict = field(default_factory=dict)
    window: dict = field(default_factory=dict)
    saturation: dict = field(default_factory=dict)


def trial_sizes(sizes, depth, protect, side):
    return {**sizes, "ladder": {**sizes["ladder"], "depth": depth, "protect_tap": protect,
                                "cap_w": side, "cap_l": side}}


def netlist_elements(sizes):
    return parse_cell(render(sizes, "stim_driver"), "stim_driver").devices


def verdict(result):
    fraction, pair, where = result.worst
    word = "over its rating at" if fraction > 1 else "worst"
    return f"{word} {fraction:.3f} ({pair}, {where})"


class Study:
    """The headroom equations of one sizing, with the solves kept between
    candidate ladders."""

    def __init__(self, sizes, tables, conditions, corners=("slow_cold", "fast_hot", "slow_hot", "fast_cold")):
        self.sizes, self.conditions, self.corners = sizes, conditions, corners
        self.g = groups(sizes, tables)
        self.points = {}

    def supplies(self):
        """The highest VCC, then every region's crest, value and trough, each
        with its top load, from the top region down."""
        ripple = self.conditions.ripple_pp / 2
        yield self.conditions.vcc_high, self.conditions.regions[-1][2]
        for vcc, _, high in reversed(self.conditions.regions):
            for supply in (vcc + ripple, vcc, vcc - ripple):
                yield supply, high

    def point(self, corner, vcc, load, protect):
        """On-state branch, tap charge and the nodes of every state, at IREF
        raised to its tail and the highest VDD."""
        key = (corner, round(vcc, 6), load, protect)
        if key not in self.points:
            conditions = self.conditions
            branch = on_state(self.g, conditions, corner, vcc, load, protect * vcc,
                              iref=conditions.iref * conditions.iref_tail, vdd=conditions.vdd[1])
            states = {state: state_nodes(self.g, conditions, corner, state, vcc, protect, branch,
                                         vdd=conditions.vdd[1]) for state in STATES}
            charge = tap_charge(self.g, corner, vcc, protect * vcc, branch) + conditions.tap_wiring * vcc
            self.points[key] = (branch, charge, states)
        return self.points[key]

    def evaluate(self, depth, protect, side, stop=None, missing=()):
        """Worst pair over every state, supply and corner for one ladder, with
        the tap held still where no capacitor side is given. With stop, the
        first pair over that fraction ends the evaluation; missing names the
        ladder steps drawn without a capacitor."""
        elements = netlist_elements(trial_sizes(self.sizes, depth, protect, side or CAP_SIDES[0]))
        rated = checks(elements)
        ladder = {name: 1 - index / depth for index, name in enumerate(ladder_nodes(depth))
                  if name not in ("vcc", "vss")}
        protect_node = tap_node(depth, protect)
        steps_down = round(depth * (1 - protect))
        worst, margins, clamp, kick_worst = (0.0, "", ""), {}, set(), 0.0
        for corner in self.corners:
            for vcc, load in self.supplies():
                try:
                    branch, charge, states = self.point(corner, vcc, load, protect)
                except ValueError:
                    return None
                kick = 0.0 if side is None else tap_kick(charge, depth, steps_down, side, missing)
                kick_worst = max(kick_worst, kick)
                taps = {name: (fraction * vcc - kick, fraction * vcc + kick) if name == protect_node
                        else (fraction * vcc,) * 2 for name, fraction in ladder.items()}
                for state, nodes in states.items():
                    for fraction, name, pair in pair_fractions(elements, {**nodes, **taps}, pairs=rated):
                        key = f"{name} {pair}"
                        margins[key] = max(margins.get(key, 0.0), fraction)
                        if fraction > worst[0]:
                            worst = (fraction, key, f"{state} at {vcc:.2f} V, {corner}")
                            if stop is not None and fraction > stop:
                                return Result(depth, protect, side, worst, kick, [], margins=margins)
                        if fraction > 1 and state in ("off", "unpowered") and pair in ("gs", "gd", "gb"):
                            clamp.add(name)
        return Result(depth, protect, side, worst, kick_worst, sorted(clamp), margins=margins)

    def candidates(self, depth):
        floor = self.conditions.pmos_tap_floor
        for step in range(1, depth):
            protect = step / depth
            if protect >= floor - 1e-9 and self.delivers(protect):
                yield protect

    def delivers(self, protect):
        """Whether the output branch still delivers the floor current at the
        region 1 top with its protect device's gate on this tap."""
        vcc, _, load = self.conditions.regions[0]
        for corner in self.corners:
            try:
                branch = on_state(self.g, self.conditions, corner, vcc, load, protect * vcc,
                                  vdd=self.conditions.vdd[0])
            except ValueError:
                return False
            if branch.current < self.conditions.floor:
                return False
        return True

    def budget(self):
        """What the idle row leaves the ladder at the highest VCC: its limit
        less the cascode bias at IREF raised to its tail."""
        bias = self.conditions.iref * self.conditions.iref_tail * self.g["bias"]
        return self.conditions.idle_limit - bias

    def draw(self, depth):
        """Most current of a ladder of this depth at the highest VCC, over the corners."""
        return max(ladder_current(self.g, corner, self.conditions.vcc_high, depth) for corner in self.corners)

    def search(self, echo=None):
        """Smallest depth, then smallest capacitor, whose worst pair holds;
        among its taps the one with the most margin."""
        for depth in DEPTHS:
            if self.draw(depth) > self.budget():
                if echo:
                    echo(f"depth {depth}: the ladder draws {self.draw(depth) * 1e6:.2f} uA at "
                         f"{self.conditions.vcc_high:g} V, over the {self.budget() * 1e6:.2f} uA "
                         f"that the idle row leaves it")
                continue
            # A ladder that fails with a still tap fails with every capacitor.
            candidates = []
            for protect in self.candidates(depth):
                still = self.evaluate(depth, protect, None, stop=1.0)
                if echo and still:
                    echo(f"depth {depth}, protect tap {protect:.3f}, still tap: {verdict(still)}")
                if still and still.worst[0] <= 1.0:
                    candidates.append(protect)
            for side in CAP_SIDES if candidates else ():
                results = []
                for protect in candidates:
                    result = self.evaluate(depth, protect, side, stop=1.0)
                    if echo and result:
                        echo(f"depth {depth}, protect tap {protect:.3f}, "
                             f"capacitors {side:g} um: {verdict(result)}")
                    if result and result.worst[0] <= 1.0:
                        results.append(result)
                if results:
                    return min(results, key=lambda result: result.worst[0])
        raise HeadroomError(f"no ladder of up to {DEPTHS[-1]} steps holds every pair within its rating")


# ==============================================================================
# Current window
# ==============================================================================

def ripple_sag(g, conditions, corner, point, protect, vcc, load, scale):
    ripple = conditions.ripple_pp / 2
    trough = output_point(g, conditions, corner, vcc - ripple, load, protect * (vcc - ripple), point, scale)
    crest = output_point(g, conditions, corner, vcc + ripple, load, protect * (vcc + ripple), point, scale)
    return crest.current - trough.current, trough


def current_window(g, conditions, corner, protect):
    """Delivered current at the region 1 top, and the window that the
    specification leaves it: the floor, and the current at which the
    ripple sag reaches its limit."""
    vcc, _, load = conditions.regions[0]
    point = bias_point(g, corner, vcc, protect * vcc, conditions.iref, vdd=conditions.vdd[0])
    delivered = output_point(g, conditions, corner, vcc, load, protect * vcc, point)
    sag, trough = ripple_sag(g, conditions, corner, point, protect, vcc, load, 1.0)

    def excess(scale):
        return ripple_sag(g, conditions, corner, point, protect, vcc, load, scale)[0] - conditions.ripple_limit

    # The sag grows with the current, so the top lies above the delivered
    # current where the sag there is within the limit, and below it where not.
    top = scale_where(excess, excess(1.0))
    upper = output_point(g, conditions, corner, vcc, load, protect * vcc, point, top).current
    return {"corner": corner, "delivered": delivered.current, "floor": conditions.floor,
            "upper": upper, "sag": sag, "saturation": trough.saturation, "top_saturation": delivered.saturation}


# Offsets of the diode current's scale tried from the delivered current
# outwards, until the ripple sag crosses its limit
SCALE_STEPS = (0.05, 0.1, 0.2, 0.4, 0.6, 1.0)


def scale_where(excess, at_one):
    """The scale of the diode current at which excess, rising with the scale,
    crosses zero; the last scale tried when it does not."""
    if at_one == 0:
        return 1.0
    sense = 1.0 if at_one < 0 else -1.0
    last, last_value = 1.0, at_one
    for step in SCALE_STEPS:
        scale = 1.0 + sense * step if sense > 0 else 1.0 / (1.0 + step)
        value = excess(scale)
        if (value >= 0) != (last_value >= 0):
            low, high = sorted((last, scale))
            return brentq(excess, low, high, xtol=1e-4)
        last, last_value = scale, value
    return last


def ripple_saturation(g, conditions, corner, protect):
    """Least saturation margin of the output device and of its cascode over
    every ripple point, each with the point where it falls."""
    least = {}
    ripple = conditions.ripple_pp / 2
    for vcc, low, high in conditions.regions:
        point = bias_point(g, corner, vcc, protect * vcc, conditions.iref, vdd=conditions.vdd[0])
        for supply in (vcc - ripple, vcc + ripple):
            for load in (low, high):
                branch = output_point(g, conditions, corner, supply, load, protect * supply, point)
                for device, margin in branch.saturation.items():
                    if device not in least or margin < least[device][0]:
                        least[device] = (margin, supply, load)
    return least


# ==============================================================================
# Headroom step
# ==============================================================================

def assess(sizes, tables, conditions, ladder, missing=()):
    """One ladder evaluated in full at every table corner, with no early stop,
    so that its worst pair, its margins and its clamp list are whole."""
    depth, protect, side = ladder
    result = Study(sizes, tables, conditions, corners=CORNERS).evaluate(depth, protect, side, missing=missing)
    if result is None:
        raise HeadroomError(f"the equations have no solution for the ladder of {depth} steps, "
                            f"protect tap {protect:g}")
    return result


def run(block_dir, tables, echo=None):
    """The headroom step on the block's sizes: its ladder search, then the
    full evaluation, the current window and the saturation margins."""
    from ..lookup import Tables
    block_dir = Path(block_dir)
    sizes = read_sizes(block_dir / "sizes.toml")
    conditions = read_conditions(block_dir)
    tables = tables if not isinstance(tables, (str, Path)) else Tables(tables)
    study = Study(sizes, tables, conditions)
    found = study.search(echo)
    result = assess(sizes, tables, conditions,
                    (found.depth, found.protect_tap, found.cap_side))
    result.window = {corner: current_window(study.g, conditions, corner, result.protect_tap)
                     for corner in CORNERS}
    result.saturation = {corner: ripple_saturation(study.g, conditions, corner, result.protect_tap)
                         for corner in CORNERS}
    return result


def report(result):
    lines = [
        f"ladder: {result.depth} steps, protect tap {result.protect_tap:g} VCC, "
        f"capacitors {result.cap_side:g} x {result.cap_side:g} um",
        f"worst pair: {result.worst[1]} at {result.worst[0]:.3f} of its rating ({result.worst[2]})",
        f"protect tap swing on an electrode edge: {result.kick:.3f} V",
        "gates that need a clamp while VST is low: " + (", ".join(result.clamp) or "none"),
        "",
        "Worst of each kind of pair, as a fraction of its rating:",
    ]
    kinds = {}
    for key, fraction in result.margins.items():
        device, pair = key.rsplit(" ", 1)
        if fraction > kinds.get(pair, (0.0, ""))[0]:
            kinds[pair] = (fraction, device)
    lines += [f"{pair:<10} {fraction:.3f}  {device}" for pair, (fraction, device) in sorted(kinds.items())]
    lines += [
        "",
        "Current window at the region 1 top, with the saturation margin at its trough:",
        "corner      delivered  window            ripple sag  output device  cascode",
    ]
    for corner, window in result.window.items():
        lines.append(f"{corner:<11} {window['delivered'] * 1e6:6.2f} uA  "
                     f"{window['floor'] * 1e6:5.2f} to {window['upper'] * 1e6:5.2f} uA  "
                     f"{window['sag'] * 1e6:6.3f} uA   {window['saturation']['mp1']:+.3f} V       "
                     f"{window['saturation']['mp2']:+.3f} V")
    lines += ["", "Least saturation margin over every ripple point:",
              "corner      output device              cascode"]
    for corner, least in result.saturation.items():
        cells = [f"{margin:+.3f} V at {vcc:.2f} V, {load / 1e3:.0f}k" for margin, vcc, load in
                 (least["mp1"], least["mp2"])]
        lines.append(f"{corner:<11} {cells[0]:<26} {cells[1]}")
    return "\n".join(lines)


# ==============================================================================
# Optimiser
# ==============================================================================

# Groups sized from gm/ID: table device, lengths offered (um), gm/ID range
# (1/V), and the VDS and VSB (V) at which gm/ID sets the width. The output
# leg's lower device stops at 10 um: at 16 um its channel charge, drawn from
# the node above it when its switch closes, lifted that node 6.4 V above the
# gate on the stress bench.
SIZED = {
    "pmos_mirror":   (PMOS, (2.0, 3.0, 4.0, 6.0),           (6.0, 12.0),  0.3, 0.0),
    "pmos_cascode":  (PMOS, (0.5, 0.6, 0.8, 1.0, 1.5, 2.0), (10.0, 18.0), 0.3, 0.3),
    "mirror_top":    (NMOS, (1.0, 1.5, 2.0, 3.0, 4.0),      (12.0, 17.5), 1.0, 0.3),
    "mirror_bottom": (NMOS, (4.0, 6.0, 10.0),               (4.0, 9.0),   0.3, 0.0),
    "bias_top":      (PMOS, (1.0, 1.5, 2.0, 3.0, 4.0),      (2.0, 6.0),   0.3, 0.0),
    "bias_bottom":   (PMOS, (0.5, 0.6, 0.8, 1.0, 1.5, 2.0), (8.0, 16.0),  1.2, 0.3),
    "sink":          (NMOS, (0.5, 0.6, 0.8, 1.0),           (6.0, 14.0),  2.0, 1.0),
    "bias_sink":     (NMOS, (0.5, 0.6, 0.8, 1.0),           (6.0, 14.0),  2.0, 1.0),
}
GM_ID_STEP = 0.5
WIDTH_STEP = 0.05
WIDTH_MOST = 40.0

# ---- Mirror ratios -----------------------------------------------------------
# A ratio is named COPIESxUNITS: copies of IREF in the reference mirror's
# output leg, and PMOS output units over the diode's units. The ratios offered
# put the nominal electrode current from the floor plus three allowed sigmas
# up to two ripple limits above it, about the width of the window at the
# region 1 top (30 to 35.3 uA at tt in the tables), and below the output row's
# maximum less three allowed sigmas.
COPIES = range(2, 7)
UNITS = range(4, 41)

# Copies of IREF in the cascode bias leg: a half is one device of half the
# width of the reference leg's.
BIAS_RATIOS = (0.5, 1)

# ---- Corners -----------------------------------------------------------------
# A trial is judged in three stages, each only when every constraint held at
# the one before: tt; then the screen, the table corner of each sign-off
# corner and ff at -25 C, where the supply draw is largest; then every corner
# of the tables, with the terminal pairs. The constraints of a trial that
# misses are those of the corners judged, each at or below its value over
# every corner, and a constraint not judged yet reads zero. The middle of the
# window is taken at the screen alone, because it moves either way as corners
# are added. The pairs leave out the tt corners, whose thresholds lie between
# those of ss and ff at the same temperature, and start at fast_hot, where
# the worst falls.
FIRST_CORNERS = ("tt",)
SCREEN_CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold")
TYPICAL_CORNERS = ("tt", "tt_cold", "tt_hot")

# ---- Margins -----------------------------------------------------------------
# The ripple bench at 100 kHz reads 1.27 times what the output admittance
# alone lets through on the sizes of commit d5a7742, and 1.05 times on the
# present ones (tests/test_ripple.py), the share of the mirror gate's lag.
# Extraction raises the ripple by up to a half (0.107 to 0.159 uA at tt).
# The resistance that the sag from crest to trough gives is held to twice
# the bare need, 1.27 times 1.5 rounded up.
GATE_LAG = 2.0

# The equations read the output cascode's saturation margin 23 to 49 mV
# below ngspice (the sizes of commit d5a7742, the present ones at 40 mV and
# the hand sizing, tests/test_headroom.py),
# so a margin of -20 mV in the equations still leaves it saturated. The sag
# that the ripple constraint holds covers what triode would cost.
CASCODE_MARGIN = -0.02

# A sigma from 40 samples has a standard error of 11 %, the sign-off's seeds
# and a held-out set read 0.529 and 0.672 uA on one extraction, and the
# prediction is held to the samples within 25 %. The spread is allowed 0.6 of
# its row: 1 / (1.25 x 1.34), three standard errors over the prediction's
# tolerance.
SPREAD_SHARE = 0.6

# The equations' t90 is held to the settle bench within 25 %, and the latch's
# flip is not in it, so t90 is allowed half the settling row.
SETTLING_SHARE = 0.5

# The latch's flip took up to 2.2 us at sf and -25 C at the region 1 trough on
# the extractions of 2026-12-21, and is allowed three tenths of the settling
# row beside t90.
FLIP_SHARE = 0.3

# The IREF pin is held 50 mV clear of its row. The equations read it 5 mV
# above the crossings run at fs and -25 C, where it is lowest (0.383 against
# 0.378 V), and extraction and the tables' width error take the rest.
IREF_MARGIN = 0.05

# Sigmas of mismatch under which the overhead row must still hold: mismatch
# lowers the electrode current but not the branches beside it. The sigma is
# the share of the spread row that the study allows, not the sizing's own,
# because extraction and the kit's full mismatch model widen it.
OVERHEAD_SIGMAS = 3.0

# Electrode capacitance of the settle bench
ELECTRODE_CAP = 5e-12

TRIALS = 96
SEED = 20261221
CANDIDATES = 5

# Trials of the descent that follows the study (jalstimsizer.size.polish)
POLISH = 96
CONSTRAINTS = ("floor", "window", "middle", "spread", "ripple", "settling", "iref", "pairs", "cascode",
               "overhead", "idle", "latch", "flip", "pullup")
NAME = "the stimulus current driver"


def start_sizes(block_dir):
    """The hand sizing that the study starts from, and the source of every
    group it does not size."""
    return read_sizes(Path(block_dir) / "start.toml")


def floorplan(block_dir):
    return read_floorplan(Path(block_dir))


def ratio_name(copies, units):
    return f"{copies}x{units}"


def ratio_of(name):
    copies, _, units = name.partition("x")
    return int(copies), int(units)


def mirror_ratios(start, conditions):
    """The mirror ratios that the study offers, by name, and the start
    sizes' own, so that the first trial is the hand sizing."""
    allowed = 3 * SPREAD_SHARE * conditions.spread_limit
    low = conditions.floor + allowed
    high = min(conditions.ceiling - allowed, low + 2 * conditions.ripple_limit)
    diode = start["output"]["diode_m"]
    names = [ratio_name(copies, units) for copies in COPIES for units in UNITS
             if low <= conditions.iref * copies * units / diode <= high]
    own = ratio_name(start["mirror"]["ratio"], start["output"]["output_m"])
    if own not in names:
        names.insert(0, own)
    if len(names) < 2:
        raise HeadroomError(f"no mirror ratio puts the nominal current between {low * 1e6:.2f} and "
                            f"{high * 1e6:.2f} uA at IREF {conditions.iref * 1e6:g} uA")
    return names


def unit_currents(sizes, iref):
    ratio, bias = sizes["mirror"]["ratio"], sizes["mirror"]["bias_ratio"]
    diode = ratio * iref / sizes["output"]["diode_m"]
    return {"pmos_mirror": diode, "pmos_cascode": diode, "mirror_top": iref, "mirror_bottom": iref,
            "bias_top": bias * iref, "bias_bottom": bias * iref, "sink": ratio * iref, "bias_sink": bias * iref}


def width_for(tables, group, length, gm_id, current):
    """Width at which a group carries its unit current at a gm/ID, from the
    tables at tt, rounded to the width step."""
    device, _, _, vds, vsb = SIZED[group]
    table = tables.device(device)
    vgs = table.vgs_for(gm_id, corner="tt", l=length, vds=vds, vsb=vsb)
    density = table.lookup("id_w", corner="tt", l=length, vgs=vgs, vds=vds, vsb=vsb)
    # A group below the kit's least width runs there, at a lower gm/ID.
    width = max(round(round(current / density / WIDTH_STEP) * WIDTH_STEP, 2), 0.42)
    if width > WIDTH_MOST:
        raise HeadroomError(f"{group} at L {length:g} um and gm/ID {gm_id:g} /V needs {width:.2f} um")
    return width


def suggest(trial, ratios):
    """The study's variables for one trial: a length and a gm/ID for each
    sized group, the mirror ratio of the names offered and the bias leg's
    copies of IREF."""
    choice = {"ratio": trial.suggest_categorical("ratio", list(ratios)),
              "bias": trial.suggest_categorical("bias", list(BIAS_RATIOS))}
    for group, (_, lengths, (low, high), _, _) in SIZED.items():
        choice[group] = (trial.suggest_categorical(f"{group}_l", list(lengths)),
                         trial.suggest_float(f"{group}_gm_id", low, high, step=GM_ID_STEP))
    return choice


def neighbours(choice):
    """The sizings next to a choice that can draw a smaller box: each sized
    group at the next gm/ID up, or at the next length down."""
    moves = []
    for group, (_, lengths, (_, high), _, _) in SIZED.items():
        length, gm_id = choice[group]
        if gm_id + GM_ID_STEP <= high + 1e-9:
            moves.append({**choice, group: (length, gm_id + GM_ID_STEP)})
        place = lengths.index(length)
        if place > 0:
            moves.append({**choice, group: (lengths[place - 1], gm_id)})
    return moves


def start_choice(start, tables, conditions):
    """The study's variables at the start sizes, so that its first trial is
    the hand sizing: each length and the gm/ID at which the group carries
    its unit current, on the variable's grid."""
    currents = unit_currents(start, conditions.iref)
    bias = start["mirror"]["bias_ratio"]
    if bias not in BIAS_RATIOS:
        raise HeadroomError(f"the start sizes' bias ratio {bias} is none of {', '.join(map(str, BIAS_RATIOS))}")
    choice = {"ratio": ratio_name(start["mirror"]["ratio"], start["output"]["output_m"]), "bias": bias}
    for group, (device, lengths, (low, high), vds, vsb) in SIZED.items():
        width, length = start["device"][group]["w"], start["device"][group]["l"]
        if length not in lengths:
            raise HeadroomError(f"the start length {length:g} um of {group} is none of the study's")
        table = tables.device(device)
        grid = table.axes["vgs"]
        ids = table.lookup("id_w", corner="tt", l=length, vgs=grid, vds=vds, vsb=vsb) * width
        vgs = float(np.interp(currents[group], np.maximum.accumulate(ids), grid))
        gm_id = table.lookup("gm_id", corner="tt", l=length, vgs=vgs, vds=vds, vsb=vsb)
        choice[f"{group}_l"] = length
        choice[f"{group}_gm_id"] = min(max(round(gm_id / GM_ID_STEP) * GM_ID_STEP, low), high)
    return choice


def sizes_for(start, tables, conditions, choice, ladder=None):
    """A sizes dict from the start sizes with the chosen groups and ratio."""
    ratio, output_m = ratio_of(choice["ratio"])
    sizes = {**start, "stage": "optimised", "device": {name: dict(value) for name, value in start["device"].items()},
             "mirror": {**start["mirror"], "ratio": ratio, "bias_ratio": choice.get("bias", start["mirror"]["bias_ratio"])},
             "output": {**start["output"], "output_m": output_m},
             "ladder": dict(ladder or start["ladder"])}
    currents = unit_currents(sizes, conditions.iref)
    for group in SIZED:
        length, gm_id = choice[group]
        sizes["device"][group] = {"w": width_for(tables, group, length, gm_id, currents[group]), "l": length}
    return sizes


def drawn_area(sizes, plan):
    """Bounding box of the layout that the sizes give, in um2."""
    return box_area(render(sizes, "stim_driver"), "stim_driver", plan)


LEG_DEVICES = ("mrt", "mrb", "mrs", "mot", "mob", "mos")


def leg_sensitivities(g, corner, conditions, drain, step=1e-3):
    """d ln I / d Vth of the NMOS mirror's output leg for a threshold shift
    of each device of both legs, from the equations."""
    vdd, iref = conditions.vdd[0], conditions.iref

    def output(name=None):
        legs = {key: replace(g[key], shift=step if key == name else 0.0) for key in LEG_DEVICES}

        def error(gate):
            drain_node = mirror_drain(legs["mrt"], legs["mrb"], legs["mrs"], corner, gate, vdd, iref)
            return -5.0 if drain_node is None else gate - drain_node
        gate = brentq(error, 0.05, 4.0, xtol=1e-9)
        return mirror_current(legs["mot"], legs["mob"], legs["mos"], corner, gate, vdd, drain)

    base = math.log(output())
    return {name: (math.log(output(name)) - base) / step for name in LEG_DEVICES}


def spread(g, corner, nodes, conditions):
    """One sigma of the delivered current over the kit's threshold mismatch,
    relative to it. Each device of the NMOS mirror's legs counts with its
    own sensitivity, and the PMOS diode and output devices with their
    gm/ID; a group of m units has the sigma of their mean."""
    nmos, pmos = threshold_mismatch(NMOS), threshold_mismatch(PMOS)
    total = 0.0
    for name, sensitivity in leg_sensitivities(g, corner, conditions, nodes["nm"]).items():
        device = g[name]
        total += (sensitivity * nmos / math.sqrt(device.w * device.l * device.m)) ** 2
    vcc = nodes["vcc"]
    for name, drain in (("mpd1", nodes["m1"]), ("mp1", nodes["n1"])):
        device = g[name]
        gm_id = device.table.lookup("gm_id", corner=corner, l=device.l, vgs=vcc - nodes["pg"],
                                    vds=max(vcc - drain, 0.05), vsb=0.0)
        total += (gm_id * pmos / math.sqrt(device.w * device.l * device.m)) ** 2
    return math.sqrt(total)


def settling_time(g, corner, branch, conditions):
    """t90 after a VST edge: the diode current slews the mirror gate from VCC
    to its on level, then the electrode settles through RL and its
    capacitance, at the region 4 top."""
    nodes = branch.nodes
    vsg = nodes["vcc"] - nodes["pg"]
    gate = gate_capacitance(g, corner, nodes)
    load = conditions.regions[-1][2]
    return gate * vsg / branch.diode + math.log(10) * (load + conditions.sense) * ELECTRODE_CAP


# The shifter's devices and the tap are the same for every trial of a study,
# so each flip time is worked out once.
FLIPS = {}


def shifter_flip(g, corner, vcc, protect, vdd, capacitance):
    key = (tuple((id(g[name].table), g[name].w, g[name].l, g[name].m) for name in ("mshs", "mshp", "mshq", "mshl")),
           corner, vcc, protect, vdd, capacitance)
    if key not in FLIPS:
        FLIPS[key] = flip_time(g, corner, vcc, protect * vcc, vdd, capacitance)
    return FLIPS[key]


@dataclass
class Measure:
    """A trial's area, constraints and figures in report units; raw holds
    the figures that the constraints are formed from."""
    area: float
    constraints: dict
    figures: dict
    raw: dict = field(default_factory=dict)


def table_corners(tables):
    """Every corner that both device tables hold, in the tables' order."""
    pmos = tables.device(PMOS).corners
    return tuple(corner for corner in tables.device(NMOS).corners if corner in pmos)


def corner_figures(g, sizes, conditions, corner):
    """The figures of one sizing at one table corner, in SI units: the
    current window at the region 1 top, the spread, t90 at the region 4 top,
    the IREF pin, the draw from VCC at each region's VCC and the highest,
    the latch and the pull-up."""
    protect, depth = sizes["ladder"]["protect_tap"], sizes["ladder"]["depth"]
    vdd = conditions.vdd[0]
    window = current_window(g, conditions, corner, protect)

    vcc, _, load = conditions.regions[0]
    point = bias_point(g, corner, vcc, protect * vcc, conditions.iref, vdd=vdd)
    top = output_point(g, conditions, corner, vcc, load, protect * vcc, point)
    sigma = spread(g, corner, top.nodes, conditions) * top.current

    high_vcc, _, high_load = conditions.regions[-1]
    far = output_point(g, conditions, corner, high_vcc, high_load, protect * high_vcc,
                       bias_point(g, corner, high_vcc, protect * high_vcc, conditions.iref, vdd=vdd))

    # Draw from VCC at each region's VCC with its top load, and at the highest
    supplies = [(supply, rl) for supply, _, rl in conditions.regions] + [(conditions.vcc_high, high_load)]
    drawn = [supply_currents(g, conditions, corner, supply, rl, protect * supply, depth) for supply, rl in supplies]

    # Latch level at the highest VCC, and the pull-up at the region 1 trough
    # with the charge that it must move onto the mirror gate
    trough = vcc - conditions.ripple_pp / 2
    pullup, level = pullup_current(g, corner, trough, protect * trough)
    figures = {
        "delivered": window["delivered"], "upper": window["upper"], "sag": window["sag"],
        "saturation": min(window["top_saturation"].values()), "sigma": sigma,
        "t90": settling_time(g, corner, far, conditions),
        "pin": vdd - mirror_gate(g, corner, conditions.iref, vdd),
        "overhead": max(point["overhead"] for point in drawn), "idle": max(point["vst_low"] for point in drawn),
        "latch_gate": conditions.vcc_high - latch_lowest(g, corner, conditions.vcc_high, protect * conditions.vcc_high),
        "pullup": pullup, "pullup_gate": trough - level,
        "gate_charge": gate_capacitance(g, corner, top.nodes) * (top.nodes["vcc"] - top.nodes["pg"]),
    }
    if corner in COLD_CORNERS:
        figures["flip"] = flip(g, corner, conditions.vcc_high, protect * conditions.vcc_high, vdd).ratio
        node = conditions.latch_node + latch_cap_value(sizes)
        figures["flip_time"] = max(shifter_flip(g, corner, supply, protect, vdd, node)
                                   for supply in (trough, conditions.vcc_high))
    return figures


def worst_pair(sizes, tables, conditions, corners):
    ladder = sizes["ladder"]
    paired = Study(sizes, tables, conditions, corners=corners).evaluate(
        ladder["depth"], ladder["protect_tap"], ladder["cap_w"], stop=1.0)
    return paired.worst[0] if paired else math.inf


def constraints(figures, conditions, limits):
    """Each constraint of the study, met at zero or below, from the figures of
    every corner judged and the worst pair; one that these cannot judge yet
    reads zero."""
    corners = figures["corners"]
    screen = {corner: values for corner, values in corners.items() if corner in SCREEN_CORNERS}

    def worst(name, pick=max, among=corners):
        return pick(values[name] for values in among.values() if name in values)

    sigma = worst("sigma")
    allowed = SPREAD_SHARE * limits["spread"] * 1e-6
    floor = conditions.floor + 3 * sigma
    upper = min(worst("upper", min), conditions.ceiling - 3 * sigma)
    least, most = worst("delivered", min), worst("delivered")
    resistance = conditions.ripple_pp / max(worst("sag"), 1e-15)
    needed = GATE_LAG * conditions.ripple_pp / conditions.ripple_limit
    settling = SETTLING_SHARE * limits["settling"] * 1e-6
    rating = RATINGS[PMOS]["gate"]
    found = {
        "floor":    (floor - least) * 1e6,
        "window":   (most - upper) * 1e6,
        "middle":   0.0,
        "spread":   sigma * 1e6 - SPREAD_SHARE * limits["spread"],
        "ripple":   needed / resistance - 1.0,
        "settling": worst("t90") / settling - 1.0,
        "iref":     limits["iref"] + IREF_MARGIN - worst("pin", min),
        "pairs":    figures["worst_pair"] - 1.0 if figures["worst_pair"] is not None else 0.0,
        "cascode":  CASCODE_MARGIN - worst("saturation", min),
        "overhead": worst("overhead") / (1 - OVERHEAD_SIGMAS * allowed / least) / limits["overhead"] - 1.0,
        "idle":     worst("idle") * 1e6 / limits["idle"] - 1.0,
        "latch":    worst("latch_gate") / rating - 1.0,
        "flip":     0.0,
        "pullup":   max(values["gate_charge"] / settling / values["pullup"] for values in corners.values()) - 1.0,
    }
    if any("flip" in values for values in corners.values()):
        found["flip"] = max(1.0 - worst("flip", min) / FLIP_RATIO,
                            worst("flip_time") / (FLIP_SHARE * limits["settling"] * 1e-6) - 1.0)
    if all(corner in screen for corner in SCREEN_CORNERS):
        sigma_screen = worst("sigma", among=screen)
        upper_screen = min(worst("upper", min, screen), conditions.ceiling - 3 * sigma_screen)
        middle = (conditions.floor + 3 * sigma_screen + upper_screen) / 2
        found["middle"] = abs(corners["tt"]["delivered"] - middle) * 1e6 - 1.0
    return found


def measure(sizes, tables, conditions, limits, plan, corners=None, bound=math.inf):
    """Area, constraints (each met at zero or below) and figures of one
    sizing, from the tables and the headroom equations, judged stage by
    stage over the corners given (every corner of the tables by default).
    A sizing whose box exceeds bound cannot be chosen, so it is not judged:
    its constraints read zero and its figures say so."""
    area = drawn_area(sizes, plan)
    if area > bound:
        return Measure(area, dict.fromkeys(CONSTRAINTS, 0.0), {"whole": False, "corners": []},
                       {"corners": {}, "worst_pair": None, "whole": False})
    g = groups(sizes, tables)
    corners = table_corners(tables) if corners is None else tuple(corners)
    missing = [corner for corner in SCREEN_CORNERS if corner not in corners]
    if missing:
        raise HeadroomError(f"the study needs the corners {', '.join(missing)}")
    pairs = sorted((corner for corner in corners if corner not in TYPICAL_CORNERS),
                   key=lambda corner: corner != "fast_hot")
    figures = {"corners": {}, "worst_pair": None, "whole": True}
    for at in (FIRST_CORNERS, SCREEN_CORNERS, corners, None):
        if at is None:
            figures["worst_pair"] = worst_pair(sizes, tables, conditions, pairs)
        else:
            figures["corners"].update({corner: corner_figures(g, sizes, conditions, corner)
                                       for corner in at if corner not in figures["corners"]})
        found = constraints(figures, conditions, limits)
        if any(value > 0 for value in found.values()):
            break
    return Measure(area, found, shown(figures, found, conditions), figures)


def shown(figures, found, conditions):
    """The figures of a trial in the units that a report prints, by corner."""
    corners = figures["corners"]

    def each(name, scale=1.0):
        return {corner: values[name] * scale for corner, values in corners.items() if name in values}

    sigma = max(values["sigma"] for values in corners.values())
    return {"delivered_ua": each("delivered", 1e6), "upper_ua": each("upper", 1e6), "sigma_ua": each("sigma", 1e6),
            "sag_ua": each("sag", 1e6), "saturation_v": each("saturation"), "t90_us": each("t90", 1e6),
            "iref_headroom_v": each("pin"), "worst_pair": figures["worst_pair"] or 0.0, "overhead": each("overhead"),
            "idle_ua": each("idle", 1e6), "latch_gate_v": each("latch_gate"), "flip_ratio": each("flip"),
            "flip_us": each("flip_time", 1e6),
            "pullup_ua": each("pullup", 1e6), "pullup_gate_v": each("pullup_gate"),
            "rout_mohm": conditions.ripple_pp / max(max(values["sag"] for values in corners.values()), 1e-15) / 1e6,
            "floor_ua": (conditions.floor + 3 * sigma) * 1e6, "corners": list(corners),
            "whole": figures["whole"]}


SUPPLY_FIGURES = ("supply.idle_ua", "supply.overhead", "supply.off_current_ua")


def supply_limits(config):
    """Each figure of the supply bench with the project rows that bound it,
    other than the rows held over mismatch samples."""
    specs = read_toml(config, "sign-off configuration", HeadroomError).get("spec", [])
    limits = {}
    for row in specs:
        figure = row.get("figure")
        if figure not in SUPPLY_FIGURES or "samples" in row:
            continue
        low, high = bound(row, "min", config), bound(row, "max", config)
        if low is None and high is None:
            raise HeadroomError(f"{config}: row {row.get('name')} has neither min nor max")
        limit = limits.setdefault(figure, Limit(figure, []))
        limit.rows.append(Row(str(row.get("name")), figure, low, high, str(row.get("unit", ""))))
    missing = [figure for figure in SUPPLY_FIGURES if figure not in limits]
    if missing:
        raise HeadroomError(f"{config} has no row for {', '.join(missing)}")
    return limits


def study_limits(block_dir):
    """The rows that the study holds: settling, IREF pin, current spread, and
    the draw from VCC in both VST states."""
    block_dir = Path(block_dir)
    root = block_dir.parent.parent
    config = root / "signoff" / f"{block_dir.name}.toml"
    limits_file = root / "signoff" / f"{block_dir.name}.limits.toml"
    rows = read_limits((limits_file, config))
    supply = supply_limits(config)
    return {"settling": rows["settle.t90_us"].high, "iref": rows["load.iref_headroom_v"].low,
            "spread": mismatch_rows(block_dir)[0], "idle": supply["supply.idle_ua"].high,
            "overhead": supply["supply.overhead"].high}


# ==============================================================================
# Verification in ngspice
# ==============================================================================

MISMATCH_SAMPLES = 40


def signoff_corners(block_dir):
    """The sign-off corners of the specification, as crossing cases."""
    block_dir = Path(block_dir)
    path = block_dir.parent.parent / "signoff" / f"{block_dir.name}.limits.toml"
    corners = read_toml(path, "limits file", HeadroomError).get("corner", [])
    try:
        return [Case(row["name"], row["process"], float(row["temp"]), float(row["vdd"]),
                     row.get("res", "nom"), row.get("cap", "nom")) for row in corners]
    except (KeyError, TypeError, ValueError) as error:
        raise HeadroomError(f"{path}: a corner is garbled: {error}") from None


def mismatch_rows(block_dir):
    """The spread row's sigma limit and corners, and the output current row
    held by every sample, with its corners."""
    block_dir = Path(block_dir)
    path = block_dir.parent.parent / "signoff" / f"{block_dir.name}.limits.toml"
    rows = {row.get("name"): row for row in read_toml(path, "limits file", HeadroomError).get("spec", [])}
    try:
        spread_row, current_row = rows["current_spread"], rows["output_current_mismatch"]
        return (float(spread_row["max"]), tuple(spread_row["corners"]),
                (float(current_row["min"]), float(current_row["max"])), tuple(current_row["corners"]))
    except (KeyError, TypeError, ValueError) as error:
        raise HeadroomError(f"{path} lacks the mismatch rows or their bounds: {error}") from None


def rated_row(block_dir):
    """The specification's bound on the stress bench's rated fraction."""
    block_dir = Path(block_dir)
    path = block_dir.parent.parent / "signoff" / f"{block_dir.name}.limits.toml"
    rows = [row for row in read_toml(path, "limits file", HeadroomError).get("spec", [])
            if row.get("figure") == "stress.rated_fraction"]
    if len(rows) != 1 or bound(rows[0], "max", path) is None:
        raise HeadroomError(f"{path} has no one row with a max on stress.rated_fraction")
    return rows[0]["name"], float(rows[0]["max"])


def rated_fraction(case, netlist, folder, options, bench_dir):
    """The stress bench's worst terminal pair over its rating at one case, on
    the schematic. The charge that a closing switch draws from a node between
    two off devices is a transient that the equations leave out."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = Path(netlist).resolve()
    header = corner_header(case.process, case.temp, case.vdd, netlist, case.res, case.cap, options)
    own = folder / "header.spice"
    own.write_text("".join(line for line in header.splitlines(keepends=True)
                           if line.strip() != f".include {netlist}"))
    findings = stress(Path(bench_dir) / "stress.sp", netlist, own, folder, case.temp, echo=lambda text: None)
    if not findings:
        raise HeadroomError(f"{case.name}: the stress bench found no pair to rate")
    return findings[0].fraction


def mismatch_sample(case, netlist, folder, seed, options, bench_dir):
    header = corner_header(case.process, case.temp, case.vdd, netlist, case.res, case.cap, options, seed=seed)
    text = simulate(header + deck_text(Path(bench_dir) / "mismatch.sp"), Path(folder), "mismatch")
    return printed(text, "iout_ua", 1, f"{case.name} mismatch sample {seed}")[0]


VERIFY_BENCHES = ("load", "ripple")

# The idle bench's pulse-train and VDD-absent traces, as its post step reads
# them in the sign-off configuration
IDLE_POINTS = 8
IDLE_ABSENT = 6
IDLE_FIGURE = "idle.electrode_mv"


def idle_limit(block_dir):
    """The idle electrode row of the block's locked limits."""
    block_dir = Path(block_dir)
    path = block_dir.parent.parent / "signoff" / f"{block_dir.name}.limits.toml"
    rows = [row for row in read_toml(path, "limits file", HeadroomError).get("spec", [])
            if row.get("figure") == IDLE_FIGURE and "samples" not in row]
    if not rows:
        raise HeadroomError(f"{path} has no row for {IDLE_FIGURE}")
    return Limit(IDLE_FIGURE, [Row(str(row.get("name")), IDLE_FIGURE, bound(row, "min", path),
                                   bound(row, "max", path), str(row.get("unit", ""))) for row in rows])


def idle_bench(build, case, netlist, options, bench_dir):
    """The idle bench at one corner: the electrode voltage between pulses of
    the train and with VDD absent (mV), the open electrode left out."""
    folder = Path(build) / case.name / "idle"
    header = corner_header(case.process, case.temp, case.vdd, netlist, case.res, case.cap, options)
    simulate(header + deck_text(Path(bench_dir) / "idle.sp"), folder, "idle")
    loaded, _ = absent_figures(folder, IDLE_ABSENT)
    return {IDLE_FIGURE: electrode_mv(folder, IDLE_POINTS) + loaded}


def supply_temperatures(config):
    """The temperatures that the supply rows name in their at tables."""
    specs = read_toml(config, "sign-off configuration", HeadroomError).get("spec", [])
    temps = set()
    for row in specs:
        if row.get("figure") in SUPPLY_FIGURES and "samples" not in row:
            temps.update(float(temp) for temp in row.get("at", {}).get("temp", []))
    return sorted(temps)


def verify_limits(block_dir):
    """The rows that the verify step holds: those of the load and ripple
    figures, the supply rows, the rated fraction's bound and the mismatch
    rows."""
    block_dir = Path(block_dir)
    root = block_dir.parent.parent
    config = root / "signoff" / f"{block_dir.name}.toml"
    limits = {figure: limit for figure, limit in
              read_limits((root / "signoff" / f"{block_dir.name}.limits.toml", config)).items()
              if figure.split(".")[0] in ("load", "ripple")}
    limits.update(supply_limits(config))
    limits[IDLE_FIGURE] = idle_limit(block_dir)
    return limits, rated_row(block_dir), mismatch_rows(block_dir)


def extract(block_dir, netlist, folder):
    """The candidate drawn by the layout generator and extracted by
    sign-off's extraction, in the run folder."""
    block_dir, folder = Path(block_dir).resolve(), Path(folder).resolve()
    cell = block_dir.name
    block = folder / "block" / cell
    block.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, block / f"{cell}.spice")
    shutil.copy(block_dir / "floorplan.toml", block)
    gds = draw(block, folder / "layout")
    config = folder / "extract.toml"
    limits = block_dir.parent.parent / "signoff" / f"{cell}.limits.toml"
    config.write_text(f'include = "{limits}"\n\n[library]\ncells     = ["{cell}"]\n'
                      f'layout    = "{gds}"\nschematic = "{block / cell}.spice"\n')
    try:
        result = subprocess.run(["signoff", "extract", str(config), cell], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise HeadroomError(f"signoff extract of the candidate did not run: {error}") from None
    extracted = folder / "build" / "extracted" / f"{cell}.spice"
    if result.returncode or not extracted.is_file():
        (folder / "extract.log").write_text(result.stdout + result.stderr)
        raise HeadroomError(f"signoff extract of the candidate failed (see {folder / 'extract.log'})")
    return extracted


def verify(block_dir, sizes, folder, jobs=2, echo=print):
    """The rows that the sizes rendered into the run folder miss, and their
    figures: the load, ripple, idle and stress benches at every sign-off
    corner at its own temperature, the supply bench there and at the supply
    rows' temperatures, and the mismatch bench over its samples. The supply
    and idle benches run on the candidate's extraction, the others on its
    netlist. A candidate that misses a bench row is left there, without its
    stress runs and mismatch samples. The supply rows' own mismatch samples
    and the stress bench's other temperatures are left to sign-off."""

    block_dir, folder = Path(block_dir), Path(folder)
    root = block_dir.parent.parent
    config = root / "signoff" / f"{block_dir.name}.toml"
    rows = verify_limits(block_dir)
    options = spice_options(config)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{block_dir.name}.spice"
    netlist.write_text(render(sizes, block_dir.name))

    # The decks read the bench parameters of the conditions as they stand,
    # not of the committed include, which only the netlist step rewrites.
    bench_dir = folder / "benches"
    shutil.copytree(block_dir / "benches", bench_dir, dirs_exist_ok=True)
    write_conditions(block_dir, bench_dir / CONDITIONS)

    # The VDD-absent points of the supply and idle benches turn on the
    # latch's power-up state, which the drawn shifter's parasitic capacitance
    # decides, so those two benches run on the candidate's extraction.
    extracted = extract(block_dir, netlist, folder / "extraction")
    cases = {case.name: case for case in signoff_corners(block_dir)}
    _, spread_corners, _, current_corners = rows[2]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        benches = {(name, bench): pool.submit(run_bench, folder, case, bench, netlist, options, bench_dir)
                   for name, case in cases.items() for bench in VERIFY_BENCHES}
        benches.update({(name, "idle"): pool.submit(idle_bench, folder, case, extracted, options, bench_dir)
                        for name, case in cases.items()})
        benches.update({(name, f"supply_{temp:g}"): pool.submit(run_bench, folder / f"temp_{temp:g}",
                                                                 replace(case, temp=temp), "supply", extracted,
                                                                 options, bench_dir)
                        for name, case in cases.items()
                        for temp in sorted({case.temp, *supply_temperatures(config)})})
        values = {name: {} for name in cases}
        for (name, bench), future in benches.items():
            for figure, found in future.result().items():
                values[name].setdefault(figure, []).extend(found)

        # A candidate that misses a bench row is not worth its stress runs
        # and mismatch samples.
        early = [f"{name}: {miss}" for name, found in values.items() for miss in judge(rows[0], found)]
        if early:
            echo("verify: " + "; ".join(early))
            return early, {"runs": len(benches)}

        stresses = {name: pool.submit(rated_fraction, case, netlist, folder / name / "stress", options, bench_dir)
                    for name, case in cases.items()}
        samples = {(name, seed): pool.submit(mismatch_sample, cases[name], netlist,
                                             folder / name / f"mismatch_{seed}", seed, options, bench_dir)
                   for name in sorted(set(spread_corners) | set(current_corners))
                   for seed in range(1, MISMATCH_SAMPLES + 1)}
        drawn = {}
        for (name, seed), future in samples.items():
            drawn.setdefault(name, []).append(future.result())
        rated = {name: future.result() for name, future in stresses.items()}

    misses, figures = verdicts(rows, values, rated, drawn)
    figures["runs"] = len(benches) + len(samples) + len(rated)
    echo("verify: " + ("; ".join(misses) or "every row holds"))
    return misses, figures


def verdicts(rows, values, rated, drawn):
    """The rows that the verify step's figures miss, and the figures by
    corner: values holds each corner's bench figures, rated its stress
    bench's rated fraction and drawn the currents of its mismatch samples."""
    limits, (row, most), (spread_limit, spread_corners, current_bounds, current_corners) = rows
    misses, figures = [], {}
    absent = [name for name in values if name not in rated] + \
        [name for name in (*spread_corners, *current_corners) if not drawn.get(name)]
    if absent:
        raise HeadroomError(f"the verify step has no stress figure or no mismatch samples at "
                            f"{', '.join(sorted(set(absent)))}")
    for name, fraction in rated.items():
        if not math.isfinite(fraction) or fraction > most:
            misses.append(f"{name}: {row} ({fraction:.4g})")
    for name, found in values.items():
        for miss in judge(limits, found):
            misses.append(f"{name}: {miss}")
        figures[name] = {figure: (min(found[figure]), max(found[figure])) for figure in found}
        figures[name]["stress.rated_fraction"] = rated[name]
    for name in spread_corners:
        currents = np.array(drawn[name])
        if currents.size < 2 or not np.all(np.isfinite(currents)):
            raise HeadroomError(f"{name}: the spread needs two or more finite samples")
        sigma = float(np.std(currents, ddof=1))
        figures.setdefault(name, {})["mismatch.sigma_ua"] = sigma
        if sigma > spread_limit:
            misses.append(f"{name}: current_spread ({sigma:.4g} uA)")
    low, high = current_bounds
    for name in current_corners:
        outside = [value for value in drawn[name] if not low <= value <= high]
        if outside:
            worst = max(outside, key=lambda value: max(low - value, value - high))
            misses.append(f"{name}: output_current_mismatch ({worst:.4g} uA)")
    return misses, figures


def search_ladder(sizes, tables, conditions, echo=None):
    """The headroom step's ladder for a sizing, as the sizes file's table."""
    found = Study(sizes, tables, conditions).search(echo)
    return {"depth": found.depth, "protect_tap": found.protect_tap, "cap_w": found.cap_side,
            "cap_l": found.cap_side}


def prediction(block_dir, tables, sizes, netlist, build):
    """The prediction table of a sizing against ngspice at tt, and its file."""
    from ..predict import report, run, write_report
    comparison = run(block_dir, tables, build, sizes=sizes, netlist=netlist)
    return report(comparison), write_report(comparison, build, Path(block_dir).name)


# ==============================================================================
# Bench parameters
# ==============================================================================

def bench_parameters(conditions):
    """The numbers of the block conditions that the bench decks read, by name:
    IREF and its raised tail in amperes, the highest VCC, and each region's
    VCC, ripple trough and crest and load ends."""
    ripple = conditions.ripple_pp / 2
    # The decks read six significant digits, and the raised IREF is a bound,
    # so it is rounded up to them.
    raised = conditions.iref * conditions.iref_tail
    step = 10 ** (math.floor(math.log10(raised)) - 5)
    values = {"iref_a": conditions.iref, "iref_raised_a": float(f"{math.ceil(raised / step - 1e-6) * step:.6g}"),
              "ripple_pp": conditions.ripple_pp, "vcc_max": conditions.vcc_high}
    for number, (vcc, low, high) in enumerate(conditions.regions, start=1):
        values.update({f"region{number}_vcc": vcc, f"region{number}_trough": round(vcc - ripple, 6),
                       f"region{number}_crest": round(vcc + ripple, 6),
                       f"region{number}_low": low, f"region{number}_high": high})
    return values
