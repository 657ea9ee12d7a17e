# ------------------------------------------------------------------------------
# layout.py    Magic layout of a block from its netlist
# ------------------------------------------------------------------------------

import itertools
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import SizesError, magic_rcfile
from .netlist import template

UNIT = 200  # Magic internal units per micron at magscale 1 2

# ---- Kit devices -------------------------------------------------------------
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po_0p35"
MODELS = {NMOS: "nmos", PMOS: "pmos", MIM: "cap", POLY: "res"}

# ---- Floorplan defaults (um) -------------------------------------------------
DEFAULTS = {
    "row_width": 50.0,
    "deep_well_net": "vcc",
    "substrate_net": "vss",
    "track_pitch": 0.7,
    "spine_pitch": 0.7,
    "inner_gap": 3.0,
    "outer_gap": 4.0,
    "deep_well_clearance": 5.0,
    "ring_margin": 2.0,
    "outer_slack": 10.0,
}

# Wire and via sizes (internal units)
COLUMN = 40
TRACK = 80
SPINE = 70
VIA1 = 52
VIA2 = 60
VIA3 = 64
VIA2_SPACE = 40  # via2.2
# metals around each via, grown along the wire they join
STACK = {
    "via1": (("metal1", "y"), ("metal2", "y")),
    "via2": (("metal2", "y"), ("metal3", "x")),
    "via3": (("metal3", "x"), ("metal4", "y")),
}
RING_GAP = 300
CAP_GAP = 400
CAP_CLEARANCE = 300  # channel metal3 keeps 1.34 um from capm (capm.8)
END = 45
MINIMUM_TRACK = 240
# array tap ring: gap to the units, band, and well margin outside it
RING_INSET = 100
RING_BAND = 100
RING_WELL = 100
ARRAY_SIDE = RING_INSET + RING_BAND + RING_WELL
BAR_GAP = 60
UNIT_GAP = 60  # diffusion to diffusion of two units of an array (difftap.3)


class LayoutError(SizesError):
    pass


def units(microns):
    return int(round(microns * UNIT))


# ==============================================================================
# Netlist
# ==============================================================================

@dataclass
class Element:
    name: str
    nets: list
    model: str
    params: dict


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist {path} is missing")
    return parse_netlist(path.read_text(), cell, f"netlist {path}")


def parse_netlist(source, cell, where="the netlist"):
    lines = []
    for raw in source.splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())

    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            model = nets.pop()
            if model not in MODELS:
                raise LayoutError(f"{words[0]}: model {model} has no layout generator")
            elements.append(Element(words[0], nets, model, params))
        elif inside:
            raise LayoutError(f"{words[0]}: only kit subcircuits can be drawn")

    if ports is None:
        raise LayoutError(f"{where} holds no subckt {cell}")
    return ports, elements


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise LayoutError(f"size {text} is not a number")
    suffix = match.group(2).lower()
    if suffix and suffix not in scale:
        raise LayoutError(f"size {text} has an unknown unit")
    try:
        return float(match.group(1)) * scale.get(suffix, 1.0)
    except ValueError:
        raise LayoutError(f"size {text} is not a number") from None


# ==============================================================================
# Tiles
# ==============================================================================

@dataclass
class Tile:
    element: Element
    kind: str
    width: int
    length: int
    name: str
    half_x: int = 0
    half_y: int = 0
    x: int = 0
    y: int = 0
    body: bool = False
    guard: bool = True

    @property
    def body_net(self):
        return self.element.nets[-1]

    def generator(self):
        w = self.width / UNIT
        l = self.length / UNIT
        if self.kind in ("nmos", "pmos"):
            return (f"w {w:g} l {l:g} nf 1 m 1 guard {int(self.guard)} topc 1 botc 0 "
                    f"viagl 100 viasrc 100 viadrn 100 viagate 100")
        if self.kind == "cap":
            return f"w {w:g} l {l:g}"
        return f"l {l:g} nx 1 m 1 guard 1 hv_guard 1 viagl 100"

    def terminals(self):
        """(net, x, y, jog, riser) of every pin, in layout coordinates."""
        nets = self.element.nets
        if self.kind == "cap":
            # top plate at the capm centre, bottom plate on the generator's metal4 strip
            pins = [(nets[0], -146, 0, 0, "metal4"), (nets[1], self.width // 2 + 134, 0, 0, "metal4")]
            return [(net, self.x + dx, self.y + dy, jog, riser) for net, dx, dy, jog, riser in pins]
        if self.kind == "res":
            top = self.length // 2 + 200
            pins = [(nets[0], 0, top, 0), (nets[1], 0, -top, 100)]
        else:
            offset = 31 if self.kind == "nmos" else 36
            gate = self.width // 2 + (24 if self.kind == "nmos" else 28)
            strip = self.length // 2 + 29
            bottom = -self.width // 2 - offset + VIA1 // 2
            pins = [(nets[0], -strip, bottom, 0), (nets[1], 0, gate, 0), (nets[2], strip, bottom, 0)]
        if self.body:
            pins.append((nets[-1], -self.half_x, -self.half_y + 5 + VIA1 // 2, 0))
        return [(net, self.x + dx, self.y + dy, jog, "metal2") for net, dx, dy, jog in pins]


def make_tile(element, copy, guard=True):
    kind = MODELS[element.model]
    params = element.params
    name = element.name if copy is None else f"{element.name}_{copy}"
    if kind == "cap":
        width = units(number(params["w"]))
        length = units(number(params["l"]))
        return Tile(element, kind, width, length, name, width // 2 + 186, length // 2 + 40)
    if kind == "res":
        length = units(number(params.get("l", "0.5")))
        return Tile(element, kind, units(0.35), length, name, 160, length // 2 + 541)
    width = units(number(params["w"]))
    length = units(number(params["l"]))
    if width % 2 or length % 2:
        raise LayoutError(f"{element.name}: W and L must sit on a 10 nm grid")
    if not guard:
        # a unit of an array leaves its body to the array's well and ring
        margin_x, margin_y = (58, 57) if kind == "nmos" else (94, 81)
        return Tile(element, kind, width, length, name, length // 2 + margin_x, width // 2 + margin_y,
                    guard=False)
    half_y = width // 2 + (162 if kind == "nmos" else 167)
    return Tile(element, kind, width, length, name, length // 2 + 163, half_y)


def multiplicity(element):
    value = number(element.params.get("m", "1"))
    if value < 1 or value != int(value):
        raise LayoutError(f"{element.name}: m={value} is not a whole count")
    return int(value)


# ==============================================================================
# Floorplan
# ==============================================================================

@dataclass
class Segment:
    well: str
    net: str
    tiles: list = field(default_factory=list)


@dataclass
class Row:
    inside: bool
    segments: list = field(default_factory=list)
    array: str = ""
    base: int = 0
    top: int = 0
    tracks: dict = field(default_factory=dict)
    track_y: dict = field(default_factory=dict)
    reach: dict = field(default_factory=dict)


def read_floorplan(block_dir):
    plan = dict(DEFAULTS)
    path = Path(block_dir) / "floorplan.toml"
    if path.is_file():
        with path.open("rb") as handle:
            data = tomllib.load(handle)
        plan.update(data.get("floorplan", {}))
        plan["array"] = data.get("array", [])
        plan["earlier"] = data.get("earlier", {})
    return plan


def group(elements, plan):
    inner, outer = {}, {}
    for element in elements:
        kind = MODELS[element.model]
        if kind == "cap":
            outer.setdefault(("caps", ""), []).append(element)
            continue
        body = element.nets[-1]
        if kind == "nmos":
            inner.setdefault(("pwell", body), []).append(element)
        elif kind == "pmos" and body == plan["deep_well_net"]:
            inner.setdefault(("nwell", body), []).append(element)
        elif kind == "pmos":
            outer.setdefault(("nwell", body), []).append(element)
        else:
            if body != plan["substrate_net"]:
                raise LayoutError(f"{element.name}: a resistor body must be {plan['substrate_net']}")
            outer.setdefault(("substrate", body), []).append(element)
    wells = {key: value for key, value in inner.items() if key[0] == "pwell"}
    wells.update({key: value for key, value in inner.items() if key[0] == "nwell"})
    return wells, outer


def pack(groups, limit, gap, inside):
    rows = [Row(inside)]
    used = 0
    for (well, net), elements in groups.items():
        tiles = []
        for element in elements:
            count = multiplicity(element)
            for copy in range(count):
                tiles.append(make_tile(element, None if count == 1 else copy + 1))
        # tall devices first, so rows hold devices of like height
        tiles.sort(key=lambda tile: -tile.half_y)
        segment = None
        for tile in tiles:
            step = 2 * tile.half_x
            if segment is None:
                need = step + (gap if rows[-1].segments else 0)
                if used and used + need > limit:
                    rows.append(Row(inside))
                    used = 0
                    need = step
                segment = Segment(well, net)
                rows[-1].segments.append(segment)
                used += need
            elif used + step > limit:
                rows.append(Row(inside))
                segment = Segment(well, net)
                rows[-1].segments.append(segment)
                used = step
            else:
                used += step
            segment.tiles.append(tile)
    return [row for row in rows if row.segments]


# ---- Matched arrays ----------------------------------------------------------

def symmetric_pattern(counts):
    """Device of each slot of one row, every device's units placed in pairs
    symmetric about the row's centre, the fewer units spread among the more."""
    order = list(counts)
    slots = sum(counts.values())
    if not slots:
        return []
    pairs = {device: counts[device] // 2 for device in order}
    singles = [device for device in order if counts[device] % 2]
    pattern = [None] * slots
    if slots % 2:
        majority = max(order, key=lambda device: counts[device])
        centre = majority if majority in singles else singles[0]
        singles.remove(centre)
        pattern[slots // 2] = centre

    # pair slots q stand for the slots q and slots - 1 - q
    majority = max(order, key=lambda device: pairs[device])
    minority = [(device, device) for device in order if device != majority for _ in range(pairs[device])]
    minority += [(singles[index], singles[index + 1]) for index in range(0, len(singles), 2)]
    free = list(range(slots // 2))
    taken = {}
    for index, item in enumerate(minority):
        ideal = int((index + 0.5) * len(free) / len(minority)) if minority else 0
        site = min((q for q in free if q not in taken), key=lambda q: (abs(q - ideal), q))
        taken[site] = item
    for q in free:
        left, right = taken.get(q, (majority, majority))
        pattern[q], pattern[slots - 1 - q] = left, right
    return pattern


def row_counts(totals, share, rows):
    key = (tuple(totals.items()), tuple((device, tuple(listed)) for device, listed in share.items()), rows)
    if key not in SPLITS:
        SPLITS[key] = best_split(totals, share, rows)
    return {device: list(counts) for device, counts in SPLITS[key].items()}


# Splits already found; the row width search asks for the same one each time
SPLITS = {}


def best_split(totals, share, rows):
    """Units of each device in each row of an array. Rows listed by a device
    pair off from the outside in, and the two rows of a pair take equal counts,
    so every device keeps its centroid on the array's middle row. Among such
    splits the one with the fewest rows that cannot be symmetric, then the
    shortest longest row, then the fewest rows left without a device that they
    list, then the most even spread is kept, whatever the order of the
    devices."""
    choices = []
    for device, total in totals.items():
        listed = share[device]
        pairs = len(listed) // 2
        middles = [total] if not pairs else (range(total % 2, total + 1, 2) if len(listed) % 2 else [0])
        options = []
        for middle in middles:
            count = [0] * rows
            rest = total - middle
            for pair in range(pairs):
                each = rest // 2 // pairs + (1 if pair < rest // 2 % pairs else 0)
                count[listed[pair]] += each
                count[listed[-1 - pair]] += each
            if rest % 2:
                count[listed[0]] += 1
            if len(listed) % 2:
                count[listed[pairs]] += middle
            options.append(count)
        choices.append((device, options))

    def quality(split):
        lengths = [sum(split[device][row] for device in split) for row in range(rows)]
        lopsided = sum(1 for row in range(rows)
                       if sum(split[device][row] % 2 for device in split) > lengths[row] % 2)
        missing = sum(1 for device in split for row in share[device] if not split[device][row])
        spread = sum(max(split[device][row] for row in share[device])
                     - min(split[device][row] for row in share[device]) for device in split)
        return lopsided, max(lengths), missing, spread, sorted(split.items())

    best = None
    for picks in itertools.product(*(options for _, options in choices)):
        split = {device: pick for (device, _), pick in zip(choices, picks)}
        if best is None or quality(split) < quality(best):
            best = split
    return best


def array_rows(elements, plan, notes=None):
    """Rows of the floorplan's matched arrays, and the elements left over."""
    used = set()
    rows = []
    notes = [] if notes is None else notes
    for array in plan.get("array", []):
        name, ring, specs = array.get("name"), array.get("ring"), array.get("rows")
        if not name or not ring or not isinstance(specs, list) or not specs:
            raise LayoutError(f"array {array} needs a name, a ring net and rows")
        units = {}
        for spec in specs:
            for device in spec:
                if device in units:
                    continue
                pattern = re.compile(re.escape(device) + r"(_\d+)?")
                matched = [element for element in elements if pattern.fullmatch(element.name)]
                if not matched:
                    # a sizing or a fault may leave a device out
                    notes.append(f"array {name}: {device} is not in the netlist")
                    continue
                units[device] = []
                for element in matched:
                    if element.name in used:
                        raise LayoutError(f"array {name}: {element.name} is in two arrays")
                    used.add(element.name)
                    count = multiplicity(element)
                    units[device] += [(element, None if count == 1 else copy + 1) for copy in range(count)]

        # A device unlike the row's most numerous one cannot be matched to
        # it, so it is drawn in the ordinary rows, as the study may make one.
        shape = {}
        for device, found in units.items():
            kinds = {(element.model, number(element.params.get("w", "0")), number(element.params.get("l", "0")),
                      element.nets[-1]) for element, _ in found}
            if len(kinds) > 1:
                raise LayoutError(f"array {name}: the units of {device} are of unlike size")
            shape[device] = kinds.pop()
        specs = [[device for device in spec if device in units] for spec in specs]
        specs = [spec for spec in specs if spec]
        if not specs:
            continue
        apart = set()
        for spec in specs:
            leader = max(spec, key=lambda device: len(units[device]))
            apart.update(device for device in spec if shape[device] != shape[leader])
        for device in apart:
            used.difference_update(element.name for element, _ in units.pop(device))
        specs = [[device for device in spec if device not in apart] for spec in specs]
        if not all(specs):
            raise LayoutError(f"array {name}: a row is left with no device")
        notes.extend(f"array {name}: {device} is unlike the units beside it and is drawn apart"
                     for device in sorted(apart))

        share = {device: [index for index, spec in enumerate(specs) if device in spec] for device in units}
        split = row_counts({device: len(found) for device, found in units.items()}, share, len(specs))

        taken = {device: 0 for device in units}
        for index, spec in enumerate(specs):
            counts = {device: split[device][index] for device in spec}
            tiles = []
            for device in symmetric_pattern(counts):
                element, copy = units[device][taken[device]]
                taken[device] += 1
                tiles.append(make_tile(element, copy, guard=False))
            first = tiles[0]
            if first.body_net != ring or first.kind not in ("nmos", "pmos"):
                raise LayoutError(f"array {name}: the ring net {ring} is not the body of its transistors")
            ends = []
            for side in ("L", "R"):
                dummy = Element(f"XDUM_{name}_{index + 1}_{side}", [ring] * 4, first.element.model,
                                {"w": first.element.params["w"], "l": first.element.params["l"]})
                ends.append(make_tile(dummy, None, guard=False))
            well = "pwell" if first.kind == "nmos" else "nwell"
            row = Row(True, [Segment(well, ring, [ends[0]] + tiles + [ends[1]])], array=name)
            rows.append(row)
    return rows, [element for element in elements if element.name not in used]


def place_row(row, left, base, gap):
    x = left
    for index, segment in enumerate(row.segments):
        if index:
            x += gap
        for position, tile in enumerate(segment.tiles):
            previous = segment.tiles[position - 1] if position else None
            if not tile.guard:
                x += UNIT_GAP if previous is not None else 0
                tile.body = False
                tile.x = x + tile.half_x
                tile.y = base + tile.half_y
                x += 2 * tile.half_x
                continue
            # Abutted NMOS rings leave the HV n implants 0.68 um apart, short of hvntm.2.
            tile.body = previous is None or previous.half_y != tile.half_y or tile.kind != "pmos"
            if previous is not None and tile.body:
                x += CAP_GAP if tile.kind == "cap" else RING_GAP
            if tile.kind == "cap":
                tile.body = False
            tile.x = x + tile.half_x
            tile.y = base + tile.half_y
            x += 2 * tile.half_x
    row.base = base
    row.top = base + max(2 * tile.half_y + (CAP_CLEARANCE if tile.kind == "cap" else 0)
                         for segment in row.segments for tile in segment.tiles)
    return x


# ==============================================================================
# Drawing
# ==============================================================================

class Drawing:
    def __init__(self):
        self.devices, self.wells, self.wiring, self.ports = [], [], [], []
        self.rows = []
        self.notes = []

    def rect(self, target, layer, x1, y1, x2, y2):
        target.append(f"rect {layer} {x1} {y1} {x2} {y2}")

    def via(self, layer, x, y, size):
        half = size // 2
        for metal, along in STACK[layer]:
            grow_x, grow_y = (10, 0) if along == "x" else (0, 10)
            self.rect(self.wiring, metal, x - half - grow_x, y - half - grow_y,
                      x + half + grow_x, y + half + grow_y)
        self.rect(self.wiring, layer, x - half, y - half, x + half, y + half)


def segment_box(segment):
    x1 = min(tile.x - tile.half_x for tile in segment.tiles)
    x2 = max(tile.x + tile.half_x for tile in segment.tiles)
    y1 = min(tile.y - tile.half_y for tile in segment.tiles)
    y2 = max(tile.y + tile.half_y for tile in segment.tiles)
    return x1, y1, x2, y2


def landings(columns):
    """Columns of one track grouped so that each group lands on one via2."""
    # Two pins of one net can sit closer than the via2 pitch (a diode-connected
    # device of short L), so such columns share one via2 and a metal2 bar.
    groups = []
    for x in sorted(set(columns)):
        if groups and x - groups[-1][-1] < VIA2 + VIA2_SPACE:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def spine_columns(spans):
    """Spine column of each net from its (first, last) row."""
    # Nets whose row spans do not overlap share a column, so the spine field
    # is as wide as the most spines that cross one row.
    columns, tops = {}, []
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        bottom, top = spans[net]
        free = [column for column, last in enumerate(tops) if last < bottom]
        if free:
            columns[net] = free[0]
            tops[free[0]] = top
        else:
            columns[net] = len(tops)
            tops.append(top)
    return columns


def tap_band(drawing, kind, x1, y1, x2, y2):
    """One straight tap band on diffusion, local interconnect and metal1, p
    taps in a p-well or the substrate, n taps in an n-well."""
    drawing.rect(drawing.wells, f"mv{kind}sd", x1, y1, x2, y2)
    drawing.rect(drawing.wells, "locali", x1 + 20, y1 + 20, x2 - 20, y2 - 20)
    cx1, cy1, cx2, cy2 = x1 + 33, y1 + 33, x2 - 33, y2 - 33
    if x2 - x1 > y2 - y1:
        cx1, cx2 = cx1 + 100, cx2 - 100
    else:
        cy1, cy2 = cy1 + 100, cy2 - 100
    drawing.rect(drawing.wells, f"mv{kind}sc", cx1, cy1, cx2, cy2)
    drawing.rect(drawing.wells, "viali", cx1, cy1, cx2, cy2)
    drawing.rect(drawing.wells, "metal1", x1 + 20, y1 + 20, x2 - 20, y2 - 20)


def tap_ring(drawing, kind, rx1, ry1, rx2, ry2):
    """A closed tap ring of RING_BAND over the box."""
    band = RING_BAND
    for x1, y1, x2, y2 in ((rx1, ry1, rx2, ry1 + band), (rx1, ry2 - band, rx2, ry2),
                           (rx1, ry1, rx1 + band, ry2), (rx2 - band, ry1, rx2, ry2)):
        tap_band(drawing, kind, x1, y1, x2, y2)


def layout(ports, elements, plan):
    drawing = Drawing()
    matched, elements = array_rows(elements, plan, drawing.notes)
    wells, outer = group(elements, plan)
    limit = units(plan["row_width"])
    inner_gap = units(plan["inner_gap"])
    outer_gap = units(plan["outer_gap"])
    pitch = units(plan["track_pitch"])
    inner_rows = pack(wells, limit, inner_gap, True) + matched
    widths = {id(row): place_row(row, 0, 0, inner_gap) for row in inner_rows}
    array_width = {}
    for row in matched:
        array_width[row.array] = max(array_width.get(row.array, 0), widths[id(row)])
    span = max([widths[id(row)] for row in inner_rows if not row.array]
               + [width + 2 * ARRAY_SIDE for width in array_width.values()]) if inner_rows else limit
    # The outer row may run a little past the inner rows, because a second
    # outer row costs its own channel and the deep n-well clearance.
    # Outside the deep n-well the tallest groups go first, so that the
    # capacitors share rows and the short devices fill the row they leave.
    outer = dict(sorted(outer.items(), key=lambda item: -max(
        make_tile(element, None).half_y for element in item[1])))
    rows = pack(outer, max(limit, span) + units(plan["outer_slack"]), outer_gap, False) + inner_rows

    # channel nets
    for row in rows:
        nets = []
        for segment in row.segments:
            for tile in segment.tiles:
                tile.body = tile.kind != "cap" and tile.guard
                for net, *_ in tile.terminals():
                    if net not in nets:
                        nets.append(net)
        row.tracks = {net: index for index, net in enumerate(nets)}

    # spines
    usage = {}
    for index, row in enumerate(rows):
        for net in row.tracks:
            usage.setdefault(net, set()).add(index)
    usage.setdefault(plan["substrate_net"], set()).add(-1)  # ring below row 0
    spans = {net: (min(used), max(used)) for net, used in usage.items() if len(used) > 1}
    spine_column = spine_columns(spans)
    spine_nets = sorted(spans)
    spine_pitch = units(plan["spine_pitch"])
    spine_x = {net: spine_pitch // 2 + spine_column[net] * spine_pitch for net in spine_nets}
    left = len(set(spine_column.values())) * spine_pitch + units(4.0)

    # rows and channels
    spine_points = {net: [] for net in spine_nets}
    y = 0
    deep_bottom = deep_top = None
    right = left
    outer_well_top = 0
    rings = {}
    for index, row in enumerate(rows):
        if row.inside and deep_bottom is None:
            deep_bottom = max(y, outer_well_top + units(plan["deep_well_clearance"]))
            y = deep_bottom + units(2.0)
        # A cap that starts a later row sits above the channel of the row
        # below, so its metal3 and capm need the same clearance there.
        if index and any(tile.kind == "cap" for segment in row.segments for tile in segment.tiles):
            y += CAP_CLEARANCE
        if row.array:
            # rows of an array are centred on one axis inside their tap ring
            if row.array not in rings:
                rings[row.array] = [left + RING_WELL, y + RING_WELL,
                                    left + ARRAY_SIDE + array_width[row.array] + RING_INSET + RING_BAND,
                                    None, row.segments[0].net, row.segments[0].well, []]
                y += ARRAY_SIDE
            offset = (array_width[row.array] - widths[id(row)]) // 4 * 2
            end = place_row(row, left + ARRAY_SIDE + offset, y, inner_gap)
            right = max(right, rings[row.array][2] + RING_WELL)
        else:
            end = place_row(row, left, y, inner_gap if row.inside else outer_gap)
        right = max(right, end)
        for segment in row.segments:
            if segment.well == "nwell" and not row.inside:
                outer_well_top = max(outer_well_top, segment_box(segment)[3] + 95)
        first = row.top + 150
        last = index + 1 == len(rows) or rows[index + 1].array != row.array
        if row.array and not last:
            # a tap bar above each inner row of an array keeps every diffusion
            # within the latch-up distance of a tap (LU.2, LU.3)
            rings[row.array][6].append(row.top + BAR_GAP)
            first += BAR_GAP + RING_BAND
        track_y = {net: first + slot * pitch for net, slot in row.tracks.items()}

        # columns to tracks
        reach = {}
        columns = {}
        for segment in row.segments:
            for tile in segment.tiles:
                for net, px, py, jog, riser in tile.terminals():
                    ty = track_y[net]
                    if riser == "metal4":
                        drawing.rect(drawing.wiring, "metal4", px - 40, py, px + 40, ty + VIA3 // 2 + 10)
                        drawing.via("via3", px, ty, VIA3)
                        low, high = reach.get(net, (px, px))
                        reach[net] = (min(low, px), max(high, px))
                        continue
                    drawing.via("via1", px, py, VIA1)
                    if jog:
                        drawing.rect(drawing.wiring, "metal2", px - COLUMN // 2, py - COLUMN // 2,
                                     px + jog + COLUMN // 2, py + COLUMN // 2)
                        px += jog
                    drawing.rect(drawing.wiring, "metal2", px - COLUMN // 2, py,
                                 px + COLUMN // 2, ty + VIA2 // 2 + 10)
                    columns.setdefault(net, []).append(px)

        # column landings
        for net, positions in columns.items():
            ty = track_y[net]
            for landing in landings(positions):
                site, end = landing[0], landing[-1]
                drawing.via("via2", site, ty, VIA2)
                if end > site:
                    drawing.rect(drawing.wiring, "metal2", site - VIA2 // 2, ty - VIA2 // 2 - 10,
                                 end + COLUMN // 2, ty + VIA2 // 2 + 10)
                low, high = reach.get(net, (site, site))
                reach[net] = (min(low, site), max(high, site))

        # the array's tap ring lands on its net's track at the ring's left side
        if row.array:
            ring = rings[row.array]
            if ring[4] not in track_y:
                raise LayoutError(f"array {row.array}: no track of its ring net {ring[4]}")
            ring_x = ring[0] + RING_BAND // 2
            drawing.via("via1", ring_x, track_y[ring[4]], VIA1)
            drawing.via("via2", ring_x, track_y[ring[4]], VIA2)
            low, high = reach[ring[4]]
            reach[ring[4]] = (min(low, ring_x), high)

        # tracks
        for net, ty in track_y.items():
            low, high = reach[net]
            if net in spine_x:
                low = min(low, spine_x[net])
                spine_points[net].append(ty)
            high = max(high, low + MINIMUM_TRACK)
            drawing.rect(drawing.wiring, "metal3", low - END, ty - TRACK // 2, high + END, ty + TRACK // 2)
        row.track_y = track_y
        row.reach = reach
        channel_top = first + (len(track_y) - 1) * pitch + TRACK // 2
        y = channel_top + units(1.0)
        if row.array and last:
            rings[row.array][3] = channel_top + RING_INSET + RING_BAND
            y = rings[row.array][3] + RING_WELL + units(1.0)
        if row.inside:
            deep_top = y

    # wells
    margin = units(2.0)
    for row in rows:
        for segment in row.segments:
            x1, y1, x2, y2 = segment_box(segment)
            if segment.well == "nwell" and not row.inside:
                drawing.rect(drawing.wells, "nwell", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    if deep_bottom is not None:
        dx1, dy1, dx2, dy2 = left - margin, deep_bottom, right + margin, deep_top
        drawing.rect(drawing.wells, "dnwell", dx1, dy1, dx2, dy2)
        drawing.rect(drawing.wells, "nwell", dx1 - 100, dy1 - 100, dx2 + 100, dy2 + 100)
        for row in rows:
            for segment in row.segments:
                if segment.well == "pwell" and not row.array:
                    x1, y1, x2, y2 = segment_box(segment)
                    drawing.wells.append(f"hole nwell {x1 - 100} {y1 - 100} {x2 + 100} {y2 + 100}")
                    drawing.rect(drawing.wells, "pwell", x1 - 100, y1 - 100, x2 + 100, y2 + 100)
        for x1, y1, x2, y2, _, well, _ in rings.values():
            if well == "pwell":
                drawing.wells.append(f"hole nwell {x1 - RING_WELL} {y1 - RING_WELL} "
                                     f"{x2 + RING_WELL} {y2 + RING_WELL}")
                drawing.rect(drawing.wells, "pwell", x1 - RING_WELL, y1 - RING_WELL,
                             x2 + RING_WELL, y2 + RING_WELL)
        y = dy2 + 100 + units(3.0)

    # substrate ring
    ring = units(plan["ring_margin"])
    rx1, ry1, rx2, ry2 = -ring, -ring, right + units(4.0), y + ring - units(2.0)
    band = RING_BAND
    tap_ring(drawing, "p", rx1, ry1, rx2, ry2)
    for x1, y1, x2, y2, _, well, bars in rings.values():
        kind = "p" if well == "pwell" else "n"
        tap_ring(drawing, kind, x1, y1, x2, y2)
        for bar in bars:
            tap_band(drawing, kind, x1, bar, x2, bar + RING_BAND)
    substrate = plan["substrate_net"]
    ring_y = ry1 + band // 2
    sx = spine_x[substrate]
    drawing.via("via1", sx, ring_y, VIA1)
    drawing.via("via2", sx, ring_y, VIA2)
    drawing.via("via3", sx, ring_y, VIA3)
    drawing.rect(drawing.wiring, "metal3", sx - 80, ring_y - 80, sx + 80, ring_y + 80)
    spine_points[substrate].append(ring_y)

    # spines
    for net, points in spine_points.items():
        sx = spine_x[net]
        drawing.rect(drawing.wiring, "metal4", sx - SPINE // 2, min(points) - VIA3 // 2 - 10,
                     sx + SPINE // 2, max(points) + VIA3 // 2 + 10)
        for point in points:
            drawing.via("via3", sx, point, VIA3)

    # device instances
    for row in rows:
        for segment in row.segments:
            for tile in segment.tiles:
                drawing.devices.append(f"device {tile.element.model} {tile.name} "
                                       f"{tile.x - tile.half_x} {tile.y - tile.half_y} {tile.generator()}")

    # port labels
    for index, port in enumerate(ports, start=1):
        for row in rows:
            if port in row.track_y:
                ty = row.track_y[port]
                high = row.reach[port][1]
                drawing.ports.append(f"pin {port} {index} metal3 {high - 60} {ty - TRACK // 2} "
                                     f"{high + END} {ty + TRACK // 2}")
                break
        else:
            if port not in spine_x:
                raise LayoutError(f"port {port} has no wire to label")
            sx = spine_x[port]
            low = min(spine_points[port])
            drawing.ports.append(f"pin {port} {index} metal4 {sx - SPINE // 2} {low - VIA3 // 2} "
                                 f"{sx + SPINE // 2} {low + VIA3 // 2}")

    drawing.rows = rows
    bounds = (rx1 / UNIT, ry1 / UNIT, rx2 / UNIT, ry2 / UNIT)
    return drawing, bounds


# ==============================================================================
# Entry point
# ==============================================================================

def row_widths(plan):
    width = plan["row_width"]
    if isinstance(width, (int, float)):
        return [float(width)]
    if (not isinstance(width, list) or len(width) != 2
            or not all(isinstance(value, (int, float)) for value in width) or width[0] > width[1]):
        raise LayoutError(f"row_width {width} is neither a width nor a [narrowest, widest] pair")
    narrowest, widest = units(width[0]), units(width[1])
    return [value / UNIT for value in range(narrowest, widest + 1, units(1.0))]


def best_layout(ports, elements, plan):
    """Layout of the smallest bounding box over the floorplan's row widths."""
    best = None
    for width in row_widths(plan):
        drawing, bounds = layout(ports, elements, dict(plan, row_width=width))
        area = (bounds[2] - bounds[0]) * (bounds[3] - bounds[1])
        if best is None or area < best[0]:
            best = (area, drawing, bounds)
    return best[1], best[2]


def box_area(source, cell, plan):
    """Bounding box area of the drawn cell in um2, from its netlist text,
    without Magic."""
    ports, elements = parse_netlist(source, cell, "the rendered netlist")
    _, bounds = best_layout(ports, elements, plan)
    return (bounds[2] - bounds[0]) * (bounds[3] - bounds[1])


def script(block_dir, cell):
    block_dir = Path(block_dir)
    ports, elements = read_netlist(block_dir / f"{cell}.spice", cell)
    drawing, bounds = best_layout(ports, elements, read_floorplan(block_dir))
    text = template("layout.tcl.j2").render(
        source=f"{block_dir}/{cell}.spice",
        cell=cell,
        devices=drawing.devices,
        wells=drawing.wells,
        wiring=drawing.wiring,
        ports=drawing.ports,
    )
    return text, bounds


def area_report(block_dir, bounds):
    """The generator's box against the stretch row of the block's locked
    limits and against the floorplan's earlier layouts."""
    block_dir = Path(block_dir).resolve()
    limits = block_dir.parent.parent / "signoff" / f"{block_dir.name}.limits.toml"
    if not limits.is_file():
        raise LayoutError(f"limits {limits} are missing")
    with limits.open("rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == "area"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise LayoutError(f"limits {limits} hold no single area row with a max")
    width, height = bounds[2] - bounds[0], bounds[3] - bounds[1]
    area = width * height
    lines = [f"box {width:.2f} x {height:.2f} um = {area:,.0f} um2",
             f"  {area / rows[0]['max']:.3f} of the area row's {rows[0]['max']:,.0f} um2"]
    earlier = read_floorplan(block_dir).get("earlier", {})
    for name, value in earlier.items():
        if not isinstance(value, (int, float)) or value <= 0:
            raise LayoutError(f"floorplan: earlier box {name} = {value!r} is not an area")
        lines.append(f"  {area / value:.3f} of the {name.replace('_', ' ')}'s {value:,.0f} um2")
    return "\n".join(lines)


def draw(block_dir: Path, build_dir: Path, run: bool = True) -> Path:
    block_dir = Path(block_dir)
    cell = block_dir.name
    text, _ = script(block_dir, cell)
    out = Path(build_dir) / cell
    out.mkdir(parents=True, exist_ok=True)
    tcl = out / f"{cell}.tcl"
    tcl.write_text(text)
    gds = out / f"{cell}.gds"
    if not run:
        return tcl

    gds.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(tcl.resolve())]
    try:
        result = subprocess.run(command, cwd=out, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=300, env=dict(os.environ))
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic timed out after {error.timeout} s") from error
    (out / "magic.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^Error parsing", result.stdout + result.stderr, re.M)
    if failed or not gds.is_file():
        raise LayoutError(f"magic did not write {gds} (see {out / 'magic.log'})")
    return gds
