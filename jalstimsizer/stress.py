# ------------------------------------------------------------------------------
# stress.py    Device terminal-pair voltages against their ratings
# ------------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import deck_text
from .gmid import open_raw, run_ngspice
from .kit import MODEL_PREFIX, PASSIVE_RATINGS, RATINGS, TRANSISTORS, WELL_RATING, SizesError

# ---- Ratings -----------------------------------------------------------------
MIM = "cap_mim_m3_1"
POLY = "res_high_po"
TERMINALS = {"mos": 4, "mim": 2, "poly": 3}

# ---- Run settings ------------------------------------------------------------
LEAKAGE = "100p"
LEAKAGE_TEMP = 125.0
HANG_LIMIT = 1800  # s, a guard against a stuck ngspice only
REPORTED = 8
WORST_TABLE = "stress_worst.csv"


class StressError(SizesError):
    pass


# ---- Netlist -----------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple

    @property
    def kind(self):
        if self.model in RATINGS:
            return "mos"
        if self.model == MIM:
            return "mim"
        if self.model == POLY or self.model.startswith(POLY + "_"):
            return "poly"
        return None


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple


def logical_lines(text):
    """Lines with + continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def read_cell(path, name="stim_driver"):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"netlist {path} is missing")
    return parse_cell(path.read_text(errors="replace"), name, path)


def parse_cell(text, name="stim_driver", path="netlist"):
    name = name.lower()
    ports, devices, inside, found = (), [], False, False
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        line = line.lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if not inside:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
                if found:
                    raise StressError(f"{where}: a second subckt {name}")
                ports = tuple(word for word in words[2:] if "=" not in word)
                inside = found = True
            continue
        if words[0] == ".ends":
            inside = False
        elif line[0] == "x":
            devices.append(read_device(line, where))
        elif line[0] != "c":
            # parasitic C lines are the only other element allowed
            raise StressError(f"{where}: {words[0]} is no kit device, and the cell "
                              f"may hold no ideal element or other card")
    if not found:
        raise StressError(f"netlist {path} has no subckt {name}")
    if inside:
        raise StressError(f"netlist {path}: subckt {name} has no .ends")
    if not devices:
        raise StressError(f"netlist {path}: subckt {name} holds no device")
    return Cell(name, ports, tuple(devices))


def read_device(line, where):
    words = re.sub(r"\s*=\s*", "=", line).split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    plain = words[:first]
    if len(plain) < 3 or any("=" not in word for word in words[first:]):
        raise StressError(f"{where}: cannot read {line!r}")
    name, nets, model = plain[0], tuple(plain[1:-1]), plain[-1]
    if model.startswith(MODEL_PREFIX):
        model = model[len(MODEL_PREFIX):]
    device = Device(name, model, nets)
    if device.kind is None:
        raise StressError(f"{where}: {name} is a {plain[-1]}, which has no rating here")
    if len(nets) != TERMINALS[device.kind]:
        raise StressError(f"{where}: {name} ({model}) has {len(nets)} terminals, "
                          f"not {TERMINALS[device.kind]}")
    return device


# ---- Pairs -------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    device: str
    model: str
    name: str
    first: str
    second: tuple
    rating: float
    pick: str = "only"


def pairs(device, deep_well="vcc", substrate="vss"):
    """Every rated terminal pair of one device, its wells included."""
    def pair(name, first, second, rating, pick="only"):
        return Pair(device.name, device.model, name, first, second, rating, pick)

    if device.kind == "mim":
        return [pair("c0-c1", device.nets[0], device.nets[1:], PASSIVE_RATINGS[MIM])]
    if device.kind == "poly":
        return [pair("r0-r1", device.nets[0], device.nets[1:2], PASSIVE_RATINGS[POLY])]

    # Magic writes drain and source in either order, so the source is taken at
    # each sample as the channel end nearer the body's rail: the lower one of
    # an NMOS, the higher one of a PMOS.
    drain, gate, source, body = device.nets
    polarity = TRANSISTORS[device.model][0]
    rating = RATINGS[device.model]
    gate_rating, channel_rating, body_rating = rating["gate"], rating["drain"], rating["body"]
    source_end, drain_end = ("lower", "higher") if polarity > 0 else ("higher", "lower")
    channel = (drain, source)
    found = [
        pair("gs", gate, channel, gate_rating, source_end),
        pair("gd", gate, channel, gate_rating, drain_end),
        pair("gb", gate, (body,), gate_rating),
        pair("ds", drain, (source,), channel_rating),
        pair("db", body, channel, channel_rating, drain_end),
        pair("bs", body, channel, body_rating, source_end),
    ]
    if polarity > 0:
        found.append(pair("pwell-dnw", body, (deep_well,), WELL_RATING))
    else:
        found.append(pair("nwell-sub", body, (substrate,), WELL_RATING))
    return found


def checks(devices, deep_well="vcc", substrate="vss"):
    found = [Pair("deep_nwell", "dnw", "dnw-sub", deep_well, (substrate,), WELL_RATING)]
    for device in devices:
        found += pairs(device, deep_well, substrate)
    return found


def across(pair, voltages):
    """|V(first) - V(second)| at every sample, and the second net used at each."""
    first = np.asarray(voltages[pair.first], dtype=float)
    options = np.vstack([np.asarray(voltages[net], dtype=float) for net in pair.second])
    if pair.pick == "lower":
        chosen = np.argmin(options, axis=0)
    elif pair.pick == "higher":
        chosen = np.argmax(options, axis=0)
    else:
        chosen = np.zeros(first.size, dtype=int)
    second = options[chosen, np.arange(first.size)]
    return np.abs(first - second), chosen


# ---- Worst case --------------------------------------------------------------

@dataclass(frozen=True)
class Finding:
    pair: Pair
    nets: tuple
    condition: str
    sample: str
    volts: float

    @property
    def fraction(self):
        return self.volts / self.pair.rating


def worst(devices, voltages_by_condition, deep_well="vcc", substrate="vss", samples=None):
    """Each pair's largest fraction of its rating in each condition, worst first.

    voltages_by_condition maps a condition to {net: voltages over its samples};
    samples may map a condition to a label for each of its samples.
    """
    if not voltages_by_condition:
        raise StressError("no condition to check")
    findings = []
    for condition, voltages in voltages_by_condition.items():
        labels = (samples or {}).get(condition)
        lengths = {np.size(values) for values in voltages.values()}
        if len(lengths) != 1 or 0 in lengths:
            raise StressError(f"{condition}: the nets hold unequal or no samples")
        if labels is not None and len(labels) != lengths.pop():
            raise StressError(f"{condition}: {len(labels)} labels for the samples")
        for pair in checks(devices, deep_well, substrate):
            for net in (pair.first, *pair.second):
                if net not in voltages:
                    raise StressError(f"{condition}: no voltage of net {net} "
                                      f"({pair.device} {pair.name})")
            volts, chosen = across(pair, voltages)
            if not np.all(np.isfinite(volts)):
                raise StressError(f"{condition}: {pair.device} {pair.name} is not finite")
            index = int(np.argmax(volts))
            label = labels[index] if labels is not None else f"sample {index + 1}"
            nets = (pair.first, pair.second[chosen[index]])
            findings.append(Finding(pair, nets, condition, label, float(volts[index])))
    findings.sort(key=lambda finding: finding.fraction, reverse=True)
    return findings


# ---- Run deck ----------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    title: str
    body: str
    instance: str
    nodes: tuple
    conditions: tuple


def read_bench(path, cell):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"stress deck {path} is missing")
    title, _, body = deck_text(path).partition("\n")
    instances = []
    for _, line in logical_lines(body):
        words = line.lower().split()
        if words and words[0].startswith("x") and words[-1] == cell.name:
            instances.append((words[0], tuple(words[1:-1])))
    if len(instances) != 1:
        raise StressError(f"stress deck {path} places {cell.name} {len(instances)} times, "
                          f"not once")
    instance, nodes = instances[0]
    if len(nodes) != len(cell.ports):
        raise StressError(f"stress deck {path}: {instance} has {len(nodes)} nodes, "
                          f"{cell.name} has {len(cell.ports)} ports")
    conditions = []
    for name in re.findall(r"^\s*write\s+(\S+)\.raw\s*$", body, re.M | re.I):
        if name not in conditions:
            conditions.append(name)
    if not conditions:
        raise StressError(f"stress deck {path} writes no raw file")
    return Bench(title, body, instance, nodes, tuple(conditions))


def node_names(cell, bench):
    """Top-level node of each net of the cell."""
    top = dict(zip(cell.ports, bench.nodes))
    nets = {net for device in cell.devices for net in device.nets} | set(cell.ports)
    return {net: top.get(net, f"{bench.instance}.{net}") for net in nets}


def leakage_sources(cell, nodes, deep_well, substrate):
    """Junction leakage of every isolated well: deep n-well into each p-well
    off the substrate, each n-well off both rails into the substrate."""
    bodies = [(TRANSISTORS[device.model][0], device.nets[3])
              for device in cell.devices if device.kind == "mos"]
    pwells = sorted({body for polarity, body in bodies if polarity > 0 and body != substrate})
    nwells = sorted({body for polarity, body in bodies
                     if polarity < 0 and body not in (deep_well, substrate)})
    lines = [f"Ileak_pwell{index} {nodes[deep_well]} {nodes[net]} {LEAKAGE}"
             for index, net in enumerate(pwells, start=1)]
    lines += [f"Ileak_nwell{index} {nodes[net]} {nodes[substrate]} {LEAKAGE}"
              for index, net in enumerate(nwells, start=1)]
    return lines


def render(bench, header, netlist, leakage, saved):
    lines = [bench.title, f".include {header}", f".include {netlist}", ""]
    if leakage:
        lines += ["* well junction leakage", *leakage, ""]
    for start in range(0, len(saved), 8):
        lines.append(".save " + " ".join(f"v({node})" for node in saved[start:start + 8]))
    return "\n".join(lines) + "\n" + bench.body


def run_deck(deck_text, folder, conditions):
    for condition in conditions:
        (Path(folder) / f"{condition}.raw").unlink(missing_ok=True)
    code, log = run_ngspice(deck_text, folder, "stress_run", StressError, HANG_LIMIT)
    said = [line.strip() for line in log.read_text(errors="replace").splitlines()
            if line.strip().lower().startswith("error") or "aborted" in line.lower()]
    if code != 0 or said:
        raise StressError(f"ngspice failed (exit {code}), see {log}: " + " / ".join(said[:3]))
    return log


# ---- Raw files ---------------------------------------------------------------

def read_condition(path, nodes):
    """Voltage of every net over all plots of one raw file, with sample labels."""
    path = Path(path)
    raw = open_raw(path, StressError, f"condition {path.stem}")
    if not raw.plots:
        raise StressError(f"condition {path.stem}: raw file {path} holds no plot")

    pieces = {net: [] for net in nodes}
    labels = []
    counts = {"op": 0, "tran": 0}
    for plot in raw.plots:
        kind = "tran" if plot.has_axis else "op"
        counts[kind] += 1
        names = {name.lower(): name for name in plot.get_trace_names()}
        for net, node in nodes.items():
            vector = f"v({node})".lower()
            if vector not in names:
                raise StressError(f"condition {path.stem}: no vector {vector} for net {net} "
                                  f"in {path}")
            pieces[net].append(np.asarray(plot.get_wave(names[vector]), dtype=float))
        if kind == "tran":
            times = np.abs(np.asarray(plot.get_axis(), dtype=float))
            labels += [f"tran {counts[kind]} at {time * 1e6:.3f} us" for time in times]
        else:
            labels.append(f"op {counts[kind]}")
    voltages = {net: np.concatenate(values) for net, values in pieces.items()}
    if any(values.size != len(labels) for values in voltages.values()):
        raise StressError(f"condition {path.stem}: vectors of unequal length in {path}")
    return voltages, labels


# ---- Report ------------------------------------------------------------------

def describe(finding):
    pair = finding.pair
    return (f"{finding.fraction:.4f}  {pair.device} {pair.model} {pair.name} "
            f"({finding.nets[0]}, {finding.nets[1]}) {finding.volts:.3f} V of "
            f"{pair.rating:g} V, {finding.condition} {finding.sample}")


def report(findings, folder, echo=print):
    echo(f"rated_fraction = {findings[0].fraction:.4f}")
    echo("worst pairs (fraction, device, model, pair, nets, volts, condition, sample):")

    # parallel devices share model, pair and nets, so they print once
    shown = {}
    for finding in findings:
        key = (finding.pair.model, finding.pair.name, finding.nets)
        if key in shown:
            shown[key][1].add(finding.pair.device)
        elif len(shown) < REPORTED:
            shown[key] = (finding, {finding.pair.device})
    for finding, devices in shown.values():
        alike = len(devices) - 1
        echo("  " + describe(finding) + (f" (and {alike} alike)" if alike else ""))

    per_condition = {}
    for finding in findings:
        per_condition.setdefault(finding.condition, finding)
    path = Path(folder) / WORST_TABLE
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "fraction", "device", "model", "pair", "net_a", "net_b",
                         "volts", "rating", "sample"])
        for condition, finding in per_condition.items():
            pair = finding.pair
            writer.writerow([condition, f"{finding.fraction:.4f}", pair.device, pair.model,
                             pair.name, *finding.nets, f"{finding.volts:.4f}", pair.rating,
                             finding.sample])
    return path


# ---- Command -----------------------------------------------------------------

def prepare(deck, netlist, header, temp, cell_name="stim_driver",
            deep_well="vcc", substrate="vss"):
    """The cell, its bench, the node of each net and the run deck's text."""
    cell = read_cell(netlist, cell_name)
    bench = read_bench(deck, cell)
    nodes = node_names(cell, bench)
    for net in (deep_well, substrate):
        if net not in nodes:
            raise StressError(f"{cell.name} has no net {net} for the wells")
    leakage = []
    if temp >= LEAKAGE_TEMP:
        leakage = leakage_sources(cell, nodes, deep_well, substrate)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    if not header.is_file():
        raise StressError(f"header {header} is missing")
    text = render(bench, header, netlist, leakage, sorted(set(nodes.values())))
    return cell, bench, nodes, text, len(leakage)


def stress(deck, netlist, header, folder, temp, cell_name="stim_driver",
           deep_well="vcc", substrate="vss", echo=print):
    deep_well, substrate = deep_well.lower(), substrate.lower()
    cell, bench, nodes, text, leaks = prepare(deck, netlist, header, temp, cell_name,
                                              deep_well, substrate)
    echo(f"leakage sources added: {leaks} at {temp:g} C")
    run_deck(text, folder, bench.conditions)

    voltages, samples = {}, {}
    for condition in bench.conditions:
        voltages[condition], samples[condition] = read_condition(
            Path(folder) / f"{condition}.raw", nodes)
    findings = worst(cell.devices, voltages, deep_well, substrate, samples)
    report(findings, folder, echo)
    return findings


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python -m jalstimsizer.stress",
                                     description="stress conditions and device ratings")
    parser.add_argument("deck")
    parser.add_argument("--netlist", default=environment.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=environment.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=environment.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", default=environment.get("SIGNOFF_TEMP"))
    parser.add_argument("--cell", default="stim_driver")
    parser.add_argument("--deep-well", default="vcc")
    parser.add_argument("--substrate", default="vss")
    args = parser.parse_args(argv)
    for option, variable in (("netlist", "SIGNOFF_NETLIST"), ("header", "SIGNOFF_HEADER"),
                             ("dir", "SIGNOFF_DIR"), ("temp", "SIGNOFF_TEMP")):
        if not getattr(args, option):
            parser.error(f"--{option} or {variable} is needed")
    try:
        temp = float(args.temp)
    except ValueError:
        parser.error(f"temperature {args.temp!r} is not a number")
    try:
        stress(args.deck, args.netlist, args.header, args.dir, temp, args.cell,
               args.deep_well, args.substrate)
    except SizesError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
