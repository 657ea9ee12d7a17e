# ------------------------------------------------------------------------------
# layout.py    Magic layout of a block from its netlist
# ------------------------------------------------------------------------------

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

    @property
    def body_net(self):
        return self.element.nets[-1]

    def generator(self):
        w = self.width / UNIT
        l = self.length / UNIT
        if self.kind in ("nmos", "pmos"):
            return (f"w {w:g} l {l:g} nf 1 m 1 guard 1 topc 1 botc 0 "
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


def make_tile(element, copy):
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
            plan.update(tomllib.load(handle).get("floorplan", {}))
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


def place_row(row, left, base, gap):
    x = left
    for index, segment in enumerate(row.segments):
        if index:
            x += gap
        for position, tile in enumerate(segment.tiles):
            previous = segment.tiles[position - 1] if position else None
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


def layout(ports, elements, plan):
    drawing = Drawing()
    wells, outer = group(elements, plan)
    limit = units(plan["row_width"])
    inner_gap = units(plan["inner_gap"])
    outer_gap = units(plan["outer_gap"])
    pitch = units(plan["track_pitch"])
    inner_rows = pack(wells, limit, inner_gap, True)
    span = max(place_row(row, 0, 0, inner_gap) for row in inner_rows) if inner_rows else limit
    # The outer row may run a little past the inner rows, because a second
    # outer row costs its own channel and the deep n-well clearance.
    rows = pack(outer, max(limit, span) + units(plan["outer_slack"]), outer_gap, False) + inner_rows

    # channel nets
    for row in rows:
        nets = []
        for segment in row.segments:
            for tile in segment.tiles:
                tile.body = tile.kind != "cap"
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
    for index, row in enumerate(rows):
        if row.inside and deep_bottom is None:
            deep_bottom = max(y, outer_well_top + units(plan["deep_well_clearance"]))
            y = deep_bottom + units(2.0)
        # A cap that starts a later row sits above the channel of the row
        # below, so its metal3 and capm need the same clearance there.
        if index and any(tile.kind == "cap" for segment in row.segments for tile in segment.tiles):
            y += CAP_CLEARANCE
        right = max(right, place_row(row, left, y, inner_gap if row.inside else outer_gap))
        for segment in row.segments:
            if segment.well == "nwell" and not row.inside:
                outer_well_top = max(outer_well_top, segment_box(segment)[3] + 95)
        first = row.top + 150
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
        y = first + (len(track_y) - 1) * pitch + TRACK // 2 + units(1.0)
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
                if segment.well == "pwell":
                    x1, y1, x2, y2 = segment_box(segment)
                    drawing.wells.append(f"hole nwell {x1 - 100} {y1 - 100} {x2 + 100} {y2 + 100}")
                    drawing.rect(drawing.wells, "pwell", x1 - 100, y1 - 100, x2 + 100, y2 + 100)
        y = dy2 + 100 + units(3.0)

    # substrate ring
    ring = units(plan["ring_margin"])
    rx1, ry1, rx2, ry2 = -ring, -ring, right + units(4.0), y + ring - units(2.0)
    band = 100
    for x1, y1, x2, y2 in ((rx1, ry1, rx2, ry1 + band), (rx1, ry2 - band, rx2, ry2),
                           (rx1, ry1, rx1 + band, ry2), (rx2 - band, ry1, rx2, ry2)):
        drawing.rect(drawing.wells, "mvpsd", x1, y1, x2, y2)
        drawing.rect(drawing.wells, "locali", x1 + 20, y1 + 20, x2 - 20, y2 - 20)
        cx1, cy1, cx2, cy2 = x1 + 33, y1 + 33, x2 - 33, y2 - 33
        if x2 - x1 > y2 - y1:
            cx1, cx2 = cx1 + 100, cx2 - 100
        else:
            cy1, cy2 = cy1 + 100, cy2 - 100
        drawing.rect(drawing.wells, "mvpsc", cx1, cy1, cx2, cy2)
        drawing.rect(drawing.wells, "viali", cx1, cy1, cx2, cy2)
        drawing.rect(drawing.wells, "metal1", x1 + 20, y1 + 20, x2 - 20, y2 - 20)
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
