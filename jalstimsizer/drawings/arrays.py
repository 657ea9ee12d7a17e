# ------------------------------------------------------------------------------
# arrays.py    Matched arrays of the floorplan as drawn in the GDS
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tempfile
import tomllib
from xml.sax.saxutils import escape, quoteattr

# GDS property in which Magic writes each instance name
NAME_PROPERTY = 61

# Unit suffix of a device with more than one unit, as in XMP1_11
UNIT_SUFFIX = re.compile(r"_\d+$")

# ---- Drawing -----------------------------------------------------------------
# Lengths in px
DRAWING_WIDTH  = 640      # widest array
DRAWING_HEIGHT = 900      # tallest array, at most
MOST_SCALE     = 40.0     # px per um at most, for a tiny array
MARGIN         = 20
TITLE          = 30
LEGEND_GAP     = 24
LEGEND_WIDTH   = 170
LEGEND_LINE    = 18
SWATCH         = 12
SCALE_BAR      = 44
FONT           = 10
LEAST_FONT     = 4

PALETTE = ("#4e79a7", "#f28e2b", "#59a14f", "#e15759", "#76b7b2",
           "#edc948", "#b07aa1", "#ff9da7", "#9c755f", "#86bcb6")
DUMMY   = "#bdbdbd"
STROKE  = "#303030"


class DrawingError(Exception):
    pass


# ---- Floorplan ---------------------------------------------------------------
def read_floorplan(path):
    """The name and rows of each [[array]] of the floorplan."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DrawingError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DrawingError(f"{path} is not valid TOML: {error}") from None

    tables = data.get("array")
    if not isinstance(tables, list) or not tables:
        raise DrawingError(f"{path} has no [[array]] tables")

    arrays = []
    for index, table in enumerate(tables, 1):
        name = table.get("name") if isinstance(table, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise DrawingError(f"{path}: [[array]] number {index} has no name of letters, digits and underscores")
        rows = table.get("rows")
        if not (isinstance(rows, list) and rows
                and all(isinstance(row, list) and row and all(isinstance(device, str) and device for device in row)
                        for row in rows)):
            raise DrawingError(f"{path}: array {name} needs rows, each a list of device names")
        if name in (known for known, _ in arrays):
            raise DrawingError(f"{path}: array {name} is declared twice")
        arrays.append((name, rows))
    return arrays


# ---- GDS ---------------------------------------------------------------------
def read_instances(path, cell=None):
    """The bounding box (um) of each named instance in the top cell, None for
    an instance of an empty cell."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DrawingError(f"cannot read {path}: {error}") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise DrawingError(f"{path} has no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise DrawingError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]

    boxes = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None:
            continue
        name = str(name)
        if name in boxes:
            raise DrawingError(f"{path}: instance name {name} appears twice in cell {top.name}")
        box = instance.dbbox()
        boxes[name] = None if box.empty() else (box.left, box.bottom, box.right, box.top)
    return boxes


# ---- Arrays ------------------------------------------------------------------
def unit_order(name):
    match = UNIT_SUFFIX.search(name)
    return (name[:match.start()], int(match.group()[1:])) if match else (name, 0)


def gather(arrays, boxes):
    """Each array's units by device and its dummies by row and side, or every
    problem found in all arrays at once."""
    found, problems = [], []
    for name, rows in arrays:
        devices = list(dict.fromkeys(device for row in rows for device in row))
        units = {device: [] for device in devices}
        dummies = {}
        dummy_name = re.compile(rf"XDUM_{re.escape(name)}_(\d+)_([LR])")
        for instance, box in sorted(boxes.items(), key=lambda item: unit_order(item[0])):
            match = dummy_name.fullmatch(instance)
            if match:
                dummies[(int(match[1]), match[2])] = (instance, box)
                continue
            base = UNIT_SUFFIX.sub("", instance)
            if base in units:
                units[base].append((instance, box))

        if not dummies and not any(units.values()):
            problems.append(f"array {name}: no instance of {', '.join(devices)} nor any dummy in the GDS")
            continue
        for device in devices:
            if not units[device]:
                problems.append(f"array {name}: device {device} has no instance in the GDS")
        for number in range(1, len(rows) + 1):
            missing = [f"XDUM_{name}_{number}_{side}" for side in "LR" if (number, side) not in dummies]
            if missing:
                problems.append(f"array {name}: row {number} lacks its dummy {' and '.join(missing)}")
        for (number, _), (instance, _) in sorted(dummies.items()):
            if not 1 <= number <= len(rows):
                problems.append(f"array {name}: dummy {instance} names row {number} of {len(rows)}")
        everything = [*dummies.values(), *(item for items in units.values() for item in items)]
        for instance in sorted((instance for instance, box in everything if box is None), key=unit_order):
            problems.append(f"array {name}: instance {instance} is of an empty cell")
        # A unit outside the rows that the dummies end was drawn apart from
        # the array, and takes no part in its centroids.
        apart = []
        boxes_of_dummies = [box for _, box in dummies.values() if box is not None]
        if boxes_of_dummies:
            left = min(box[0] for box in boxes_of_dummies)
            bottom = min(box[1] for box in boxes_of_dummies)
            right = max(box[2] for box in boxes_of_dummies)
            top = max(box[3] for box in boxes_of_dummies)
            for device in list(units):
                inside = [(instance, box) for instance, box in units[device]
                          if box is None or (left <= centre(box)[0] <= right and bottom <= centre(box)[1] <= top)]
                apart += [instance for instance, _ in units[device] if (instance, _) not in inside]
                if inside:
                    units[device] = inside
                else:
                    del units[device]
        found.append((name, units, dummies, apart))

    if problems:
        raise DrawingError("\n".join(problems))
    return found


def centre(box):
    left, bottom, right, top = box
    return (left + right) / 2, (bottom + top) / 2


def mean(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def centroid_offsets(units):
    """Each device's unit count and the offset (um) of its centroid from the
    centroid of all units of the array, dummies left out."""
    middle_x, middle_y = mean([centre(box) for placed in units.values() for _, box in placed])
    offsets = {}
    for device, placed in units.items():
        x, y = mean([centre(box) for _, box in placed])
        offsets[device] = (len(placed), x - middle_x, y - middle_y)
    return offsets


# ---- SVG ---------------------------------------------------------------------
def bar_length(span):
    """A round length near a quarter of span, both in um."""
    target = span / 4
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def label(device):
    return device[1:] if device.startswith("X") else device


def text(x, y, content, size, anchor="start", weight="normal"):
    return (f'<text x="{x:.2f}" y="{y:.2f}" font-size="{size:.1f}" text-anchor="{anchor}" '
            f'font-weight="{weight}">{escape(content)}</text>')


def rectangle(x, y, width, height, fill, kind, name):
    return (f'<rect class="{kind}" x="{x:.2f}" y="{y:.2f}" width="{width:.2f}" height="{height:.2f}" '
            f'fill="{fill}" stroke="{STROKE}" stroke-width="0.5"><title>{escape(name)}</title></rect>')


def bounds(units, dummies):
    boxes = [box for placed in units.values() for _, box in placed] + [box for _, box in dummies.values()]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def panel(name, units, dummies, scale, top_edge):
    """The SVG elements of one array's panel, and the panel's height and its
    drawing's width (px)."""
    left, bottom, right, top = bounds(units, dummies)
    origin_x, origin_y = MARGIN, top_edge + TITLE
    width, height = (right - left) * scale, (top - bottom) * scale
    colours = {device: PALETTE[index % len(PALETTE)] for index, device in enumerate(units)}

    elements = [text(MARGIN, top_edge + 20, name, 16, weight="bold")]

    # units and dummies
    placed = [(device, instance, box) for device, items in units.items() for instance, box in items]
    placed += [(None, instance, box) for instance, box in dummies.values()]
    for device, instance, box in placed:
        x = origin_x + (box[0] - left) * scale
        y = origin_y + (top - box[3]) * scale
        box_width, box_height = (box[2] - box[0]) * scale, (box[3] - box[1]) * scale
        fill, kind, caption = (colours[device], "unit", label(device)) if device else (DUMMY, "dummy", "D")
        elements.append(rectangle(x, y, box_width, box_height, fill, kind, instance))
        size = max(LEAST_FONT, min(FONT, box_height / 2, box_width / (0.62 * len(caption))))
        elements.append(text(x + box_width / 2, y + box_height / 2 + size * 0.35, caption, size, "middle"))

    # legend
    legend_x = origin_x + width + LEGEND_GAP
    entries = [(colours[device], f"{label(device)}  {len(items)} unit{'s' if len(items) != 1 else ''}")
               for device, items in units.items()]
    entries.append((DUMMY, f"D  {len(dummies)} dumm{'ies' if len(dummies) != 1 else 'y'}"))
    for index, (fill, caption) in enumerate(entries):
        y = origin_y + index * LEGEND_LINE
        elements.append(f'<rect x="{legend_x:.2f}" y="{y:.2f}" width="{SWATCH}" height="{SWATCH}" '
                        f'fill="{fill}" stroke="{STROKE}" stroke-width="0.5"/>')
        elements.append(text(legend_x + SWATCH + 6, y + SWATCH - 2, caption, 11))
    legend_height = len(entries) * LEGEND_LINE

    # scale bar
    length = bar_length(right - left)
    bar_y = origin_y + max(height, legend_height) + 18
    bar_end = origin_x + length * scale
    for x1, y1, x2, y2 in ((origin_x, bar_y, bar_end, bar_y), (origin_x, bar_y - 4, origin_x, bar_y),
                           (bar_end, bar_y - 4, bar_end, bar_y)):
        elements.append(f'<line x1="{x1:.2f}" y1="{y1:.2f}" x2="{x2:.2f}" y2="{y2:.2f}" '
                        f'stroke="{STROKE}" stroke-width="1"/>')
    elements.append(text((origin_x + bar_end) / 2, bar_y + 14, f"{length:g} um", 11, "middle"))

    return elements, TITLE + max(height, legend_height) + SCALE_BAR, width


def svg(found, gds, floorplan):
    """The whole drawing as text, its first line the generated comment."""
    extents = [bounds(units, dummies) for _, units, dummies, _ in found]
    widest = max(right - left for left, _, right, _ in extents)
    tallest = max(top - bottom for _, bottom, _, top in extents)
    scale = min(MOST_SCALE, DRAWING_WIDTH / widest, DRAWING_HEIGHT / tallest)

    body, top_edge, widest_panel = [], MARGIN, 0.0
    for name, units, dummies, _ in found:
        elements, height, width = panel(name, units, dummies, scale, top_edge)
        body.append(f"<g id={quoteattr(name)}>")
        body.extend(f"  {element}" for element in elements)
        body.append("</g>")
        top_edge += height + MARGIN
        widest_panel = max(widest_panel, width)

    # An XML comment may not hold a double hyphen
    source = f"{gds} and {floorplan}".replace("--", "- -")
    total_width = MARGIN + widest_panel + LEGEND_GAP + LEGEND_WIDTH + MARGIN
    lines = [f"<!-- generated by jalstimsizer/drawings/arrays.py from {source}; do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{total_width:.0f}" height="{top_edge:.0f}" '
             f'viewBox="0 0 {total_width:.0f} {top_edge:.0f}" font-family="DejaVu Sans, sans-serif">',
             '<rect width="100%" height="100%" fill="white"/>',
             *body,
             "</svg>"]
    return "\n".join(lines) + "\n"


def write(path, content):
    """Writes through a file beside path, so that path holds either the old
    drawing or the whole new one."""
    directory = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=directory, prefix=".arrays-", suffix=".svg")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(content)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# ---- Command line ------------------------------------------------------------
def signed(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(value, 3) + 0.0:+.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arrays.py",
                                     description="Matched arrays of the floorplan as drawn in the GDS")
    parser.add_argument("gds")
    parser.add_argument("floorplan")
    parser.add_argument("--out", required=True, help="SVG to write")
    parser.add_argument("--cell", help="cell holding the arrays (default: the one top cell)")
    args = parser.parse_args(argv)

    try:
        arrays = read_floorplan(args.floorplan)
        found = gather(arrays, read_instances(args.gds, args.cell))
        content = svg(found, args.gds, args.floorplan)
        write(args.out, content)
    except DrawingError as error:
        for line in str(error).splitlines():
            print(f"arrays: {line}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"arrays: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 2

    for name, units, _, apart in found:
        for device, (count, x, y) in centroid_offsets(units).items():
            print(f"{name} {device} units {count} centroid offset {signed(x)} {signed(y)} um")
        for instance in apart:
            print(f"{name} {instance} drawn apart from the array")
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
