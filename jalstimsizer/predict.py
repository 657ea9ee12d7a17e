# ------------------------------------------------------------------------------
# predict.py    Headroom equations against ngspice at one point
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .gmid import read_grid, run_ngspice
from .designs.stim_driver import clip_vsb, groups, ladder_current, mirror_gate, on_state, read_conditions, tap_node
from .kit import SizesError, model_library, read_sizes
from .lookup import Tables

CORNER = "tt"
VDD = 1.8

# One AC point, low enough that every capacitance is open
FREQUENCY = 10.0

# Stack nodes by the rail they hang from
FROM_VCC = ("pc", "pb", "pg", "m1", "n1", "n2")
FROM_GROUND = ("vro1", "vro2", "nm", "nb")
NODES = FROM_VCC + FROM_GROUND

# Drain, middle and lower node of each self-cascode mirror leg
LEGS = {
    "r": ("iref", "nr", "nrs"),
    "o": ("nm", "no", "nos"),
    "c": ("nb", "nbo", "nbs"),
}
LEG_NODES = ("iref", "nr", "nrs", "no", "nos", "nbo", "nbs")

CURRENTS = ("electrode", "diode", "bias", "vcc_on", "vcc_off")
LABELS = {"electrode": "electrode current", "diode": "diode current", "bias": "bias current",
          "vcc_on": "VCC current, VST high", "vcc_off": "VCC current, VST low"}

# Output branch and mirrors
GROUPS = ("mp1", "mp2", "mp3", "mpd1", "mpd2", "mba", "mbb", "mrt", "mrb", "mot", "mob", "mct", "mcb")

# Adjacent stack nodes, the upper one first
ORDER = (("vcc", "m1"), ("vcc", "n1"), ("n1", "n2"), ("n2", "vro1"), ("vro1", "vro2"), ("vro2", "vss"),
         ("vcc", "pb"), ("pb", "pc"), ("vcc", "pg"))

DECK = """* {block} at VCC {vcc:g} V, RL {load:g} Ohm, predicted point against ngspice
.lib {library} {process}
.include {netlist}
.temp {temp:g}
Vcc    vcc  0    {vcc}
Vdd    vdd  0    {vdd}
Vst    vst  0    {vdd}
Iref   vdd  iref {iref}
Xdut   vcc vdd 0 vst iref vro1 vro2 {block}
Rl     vro2 0    {load}
Iprobe 0    vro2 dc 0 ac 1
.control
op
{measures}
let vcc_on = abs(i(vcc))
print vcc_on
ac lin 1 {frequency} {frequency}
let rout = mag(1 / (1 / v(vro2) - 1 / {load}))
print rout
alter vst dc = 0
op
let vcc_off = abs(i(vcc))
print vcc_off
.endc
.end
"""


class PredictionError(SizesError):
    pass


@dataclass
class Setup:
    """The block's devices and conditions at the point of the comparison."""
    g: dict
    conditions: object
    netlist: Path
    vcc: float
    load: float
    tap: float
    tap_name: str
    depth: int


@dataclass
class Point:
    """Node voltages, branch currents, output resistance and gm/ID of one
    operating point."""
    nodes: dict
    currents: dict
    rout: float
    gm_id: dict

    def drops(self):
        """Each node as its drop from the rail it hangs from."""
        vcc = self.nodes["vcc"]
        return {**{node: vcc - self.nodes[node] for node in FROM_VCC},
                **{node: self.nodes[node] for node in FROM_GROUND}}

    def steps(self):
        return {(upper, lower): self.nodes[upper] - self.nodes[lower] for upper, lower in ORDER}


@dataclass
class Comparison:
    setup: Setup
    predicted: Point
    simulated: Point
    tabled: Point


def setup(block_dir, tables, vcc=None, load=None, sizes=None, netlist=None):
    """Devices and conditions of a block, by default at the region 1 top and
    with its committed sizes and netlist."""
    block_dir = Path(block_dir)
    tables = Tables(tables) if isinstance(tables, (str, Path)) else tables
    sizes = read_sizes(block_dir / "sizes.toml") if sizes is None else sizes
    conditions = read_conditions(block_dir)
    region_vcc, _, region_load = conditions.regions[0]
    vcc = region_vcc if vcc is None else vcc
    ladder = sizes["ladder"]
    netlist = block_dir / f"{block_dir.name}.spice" if netlist is None else Path(netlist)
    return Setup(g=groups(sizes, tables), conditions=conditions, netlist=netlist,
                 vcc=vcc, load=region_load if load is None else load, tap=ladder["protect_tap"] * vcc,
                 tap_name=tap_node(ladder["depth"], ladder["protect_tap"]), depth=ladder["depth"])


# ==============================================================================
# Small signal from the tables
# ==============================================================================

def terminals(nodes):
    """Source-gate, source-drain and body-source magnitudes of each group."""
    vcc, tap = nodes["vcc"], nodes["tap"]
    pc, pb, pg, m1, n1, n2 = (nodes[name] for name in ("pc", "pb", "pg", "m1", "n1", "n2"))
    points = {
        "mp1":  (vcc - pg, vcc - n1, 0.0),
        "mp2":  (n1 - pc, n1 - n2, vcc - n1),
        "mp3":  (n2 - tap, n2 - nodes["vro1"], vcc - n2),
        "mpd1": (vcc - pg, vcc - m1, 0.0),
        "mpd2": (m1 - pc, m1 - pg, vcc - m1),
        "mba":  (vcc - pc, vcc - pb, 0.0),
        "mbb":  (pb - pc, pb - pc, vcc - pb),
    }
    gate = nodes["iref"]
    for leg, (drain, middle, low) in LEGS.items():
        drain, middle, low = nodes[drain], nodes[middle], nodes[low]
        points[f"m{leg}t"] = (gate - middle, drain - middle, middle)
        points[f"m{leg}b"] = (gate - low, middle - low, low)
    return points


def lookup(device, quantity, vgs, vds, vsb):
    table = device.table
    return table.lookup(quantity, corner=CORNER, l=device.l, vgs=min(max(vgs, 0.0), table.axes["vgs"][-1]),
                        vds=min(max(vds, 0.0), table.axes["vds"][-1]), vsb=clip_vsb(table, vsb))


def conductances(device, vgs, vds, vsb):
    """gm, gds and gmb of a whole group, from the tables' values at their width."""
    scale = device.w * device.m / device.table.w
    gm, gds, gmb = (lookup(device, quantity, vgs, vds, vsb) * scale for quantity in ("gm", "gds", "gmb"))
    if not gds > 0:
        raise PredictionError(f"the tables give gds = {gds:g} S at VGS {vgs:.3f} V, VDS {vds:.3f} V, "
                              f"VSB {vsb:.3f} V, L {device.l:g} um")
    return gm, gds, gmb


def degenerated(device, point, source):
    """Resistance into a drain whose source sees a given resistance to AC
    ground; the body sits on VCC, which is AC ground as well."""
    gm, gds, gmb = conductances(device, *point)
    return source + 1 / gds + (gm + gmb) * source / gds


def small_signal(g, nodes, sense):
    """Output resistance into vro2 with RL left out, and gm/ID of each
    group, from the tables at the given nodes. The output resistance is
    MP1 alone, then MP2 and MP3 on top of it, then RO."""
    points = terminals(nodes)
    _, gds, _ = conductances(g["mp1"], *points["mp1"])
    stack = degenerated(g["mp2"], points["mp2"], 1 / gds)
    rout = degenerated(g["mp3"], points["mp3"], stack) + sense
    return rout, {name: lookup(g[name], "gm_id", *points[name]) for name in GROUPS}


# ==============================================================================
# Prediction
# ==============================================================================

def leg_nodes(g, leg, gate, current):
    """Middle and lower node of a self-cascode mirror leg at its current."""
    low = g[f"m{leg}s"].vds_for(CORNER, VDD, current)
    drop = None if low is None else g[f"m{leg}b"].vds_for(CORNER, gate - low, current, vsb=low)
    if drop is None:
        raise PredictionError(f"mirror leg m{leg} can't carry {current * 1e6:.3g} uA in the equations")
    return low + drop, low


def predict(case):
    g, vcc, load, iref = case.g, case.vcc, case.load, case.conditions.iref
    # The equations' solvers raise a bare ValueError where they find no root.
    try:
        branch = on_state(g, case.conditions, CORNER, vcc, load, case.tap, iref=iref, vdd=VDD)
        gate = mirror_gate(g, CORNER, iref, VDD)
    except SizesError:
        raise
    except ValueError as error:
        raise PredictionError(f"the headroom equations have no solution at {CORNER}, VCC {vcc:g} V, "
                              f"RL {load / 1e3:g} kOhm: {error}") from None

    nodes = {"vcc": vcc, "vss": 0.0, "tap": case.tap, "iref": gate,
             **{name: branch.nodes[name] for name in NODES}}
    for leg, current in (("r", iref), ("o", branch.diode), ("c", branch.bias)):
        _, middle, low = LEGS[leg]
        nodes[middle], nodes[low] = leg_nodes(g, leg, gate, current)
    rout, gm_id = small_signal(g, nodes, case.conditions.sense)
    # The draw from VCC: the electrode, the diode branch, the cascode bias
    # and the ladder with VST high; the bias and the ladder with VST low.
    ladder = ladder_current(g, CORNER, vcc, case.depth)
    currents = {"electrode": branch.current, "diode": branch.diode, "bias": branch.bias,
                "vcc_on": branch.current + branch.diode + branch.bias + ladder, "vcc_off": branch.bias + ladder}
    return Point(nodes=nodes, currents=currents, rout=rout, gm_id=gm_id)


def tabled(case, simulated):
    """The tables' small signal at ngspice's own nodes, which parts a miss of
    the equations from a miss of the tables."""
    rout, gm_id = small_signal(case.g, simulated.nodes, case.conditions.sense)
    return Point(nodes=simulated.nodes, currents=simulated.currents, rout=rout, gm_id=gm_id)


# ==============================================================================
# Second simulation
# ==============================================================================

def instance(g, name):
    """ngspice's path to the first instance of a group."""
    device = g[name]
    suffix = "_1" if device.m > 1 else ""
    return f"@m.xdut.x{name}{suffix}.msky130_fd_pr__{device.table.name}"


def measures(g, tap_name):
    paths = {name: f"v(xdut.{name})" for name in (*NODES, *LEG_NODES)}
    paths.update({"vro1": "v(vro1)", "vro2": "v(vro2)", "iref": "v(iref)", "tap": f"v(xdut.{tap_name})"})
    lines = [f"let node_{name} = {path}" for name, path in paths.items()]
    for name in GROUPS:
        path = instance(g, name)
        lines += [f"let id_{name} = abs({path}[id])", f"let gm_{name} = abs({path}[gm])"]
    names = [f"node_{name}" for name in paths]
    names += [f"{kind}_{name}" for name in GROUPS for kind in ("id", "gm")]
    return "\n".join(lines + [f"print {name}" for name in names]), names


def figures(text, names, where):
    """Each named figure, printed once as a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise PredictionError(f"{where}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise PredictionError(f"{where}: {name} = {found[0]} is no number") from None
        if not math.isfinite(value):
            raise PredictionError(f"{where}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


def run_deck(text, folder, name="point"):
    code, log = run_ngspice(text, folder, name, PredictionError)
    if code != 0:
        raise PredictionError(f"ngspice failed with exit code {code}, see {log}")
    return log.read_text(errors="replace"), log


def simulate(case, folder):
    netlist = Path(case.netlist)
    if not netlist.is_file():
        raise PredictionError(f"netlist {netlist} is missing")
    corner = read_grid().corner(CORNER)
    lines, names = measures(case.g, case.tap_name)
    deck = DECK.format(block=netlist.stem, vcc=case.vcc, load=case.load, library=model_library(),
                       process=corner.process, netlist=netlist.resolve(), temp=corner.temp, vdd=VDD,
                       iref=case.conditions.iref, measures=lines, frequency=FREQUENCY)
    text, log = run_deck(deck, folder)
    values = figures(text, [*names, "rout", "vcc_on", "vcc_off"], log)

    nodes = {"vcc": case.vcc, "vss": 0.0}
    nodes.update({name.removeprefix("node_"): value for name, value in values.items() if name.startswith("node_")})
    return Point(
        nodes=nodes,
        currents={"electrode": nodes["vro2"] / case.load,
                  "diode": values["id_mpd1"] * case.g["mpd1"].m,
                  "bias": values["id_mba"] * case.g["mba"].m,
                  "vcc_on": values["vcc_on"], "vcc_off": values["vcc_off"]},
        rout=values["rout"],
        gm_id={name: values[f"gm_{name}"] / values[f"id_{name}"] for name in GROUPS},
    )


# ==============================================================================
# Comparison
# ==============================================================================

def run(block_dir, tables, build="build/prediction", vcc=None, load=None, sizes=None, netlist=None):
    block_dir = Path(block_dir)
    case = setup(block_dir, tables, vcc, load, sizes, netlist)
    simulated = simulate(case, Path(build) / block_dir.name)
    return Comparison(case, predict(case), simulated, tabled(case, simulated))


def rows(comparison):
    """Figure, unit, predicted, tables at ngspice's nodes and simulated, in
    the table's order; None where the tables add nothing."""
    predicted, simulated, tabled = comparison.predicted, comparison.simulated, comparison.tabled
    drops, simulated_drops = predicted.drops(), simulated.drops()
    table = [("tap", "V", predicted.nodes["tap"], None, simulated.nodes["tap"])]
    table += [(f"vcc - {node}" if node in FROM_VCC else node, "V", drops[node], None, simulated_drops[node])
              for node in NODES]
    table += [(LABELS[name], "uA", predicted.currents[name] * 1e6, None, simulated.currents[name] * 1e6)
              for name in CURRENTS]
    table += [("output resistance", "MOhm", predicted.rout / 1e6, tabled.rout / 1e6, simulated.rout / 1e6)]
    table += [(f"{name} gm/ID", "1/V", predicted.gm_id[name], tabled.gm_id[name], simulated.gm_id[name])
              for name in GROUPS]
    return table


def ratio(value, reference):
    return f"{value / reference:.3f}" if reference else ""


def report(comparison):
    case = comparison.setup
    lines = [
        f"Headroom equations against ngspice at {CORNER}, VCC {case.vcc:g} V, RL {case.load / 1e3:g} kOhm, "
        f"VDD {VDD:g} V, IREF {case.conditions.iref * 1e6:g} uA, VST high but for the VCC current with VST low, an "
        f"operating point with VST driven low. Nodes under VCC are given as their drop from it.",
        "",
        "| figure | unit | predicted | tables at ngspice's nodes | simulated | ratio | ratio at ngspice's nodes |",
        "| --- | --- | ---: | ---: | ---: | ---: | ---: |",
    ]
    for figure, unit, predicted, tabled, simulated in rows(comparison):
        cells = [f"{predicted:.4g}", "" if tabled is None else f"{tabled:.4g}", f"{simulated:.4g}",
                 ratio(predicted, simulated), "" if tabled is None else ratio(tabled, simulated)]
        lines.append(f"| {figure} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write_report(comparison, build, block="stim_driver"):
    path = Path(build) / f"{block}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(comparison))
    return path
