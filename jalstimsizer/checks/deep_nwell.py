# ------------------------------------------------------------------------------
# deep_nwell.py    Every NMOS inside deep n-well, every deep n-well in its ring
# ------------------------------------------------------------------------------
# Run with the klayout module of $PYTHON_EXE:
#
#     $PYTHON_EXE jalstimsizer/checks/deep_nwell.py build/stim_driver/stim_driver.gds
#
# An NMOS gate is poly over diffusion outside n-well (architecture Sect. 1.2).
# A deep n-well's ring is n-well over its whole edge, RING um either side of it.
# The script prints each count and exits 1 when either is not zero or the file
# has no deep n-well layer at all (every NMOS gate then counts as outside), and
# 2 when it cannot read the file, finds no top cell or lacks another layer.

import argparse
import sys

# sky130 GDS layers as (layer, datatype)
LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20)}

# Half-width of the band along a deep n-well's edge that its ring must cover (um)
RING = 0.4


class CheckError(Exception):
    pass


def regions(path, cell=None):
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} has no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            if name == "dnwell":
                found[name] = None
                continue
            raise CheckError(f"{path} has no {name} layer ({layer}/{datatype})")
        found[name] = db.Region(top.begin_shapes_rec(index)).merged()
    return found, layout.dbu


def check(path, cell=None):
    """The boxes (um) of the NMOS gates outside deep n-well and of the deep
    n-wells without their ring, the count of all NMOS gates, and whether the
    file has a deep n-well layer."""
    layers, dbu = regions(path, cell)
    gates = (layers["poly"] & layers["diff"]) - layers["nwell"]
    present = layers["dnwell"] is not None
    deep = layers["dnwell"] if present else type(gates)()
    outside = gates - deep
    ring = round(RING / dbu)
    unringed = []
    for well in deep.each():
        single = type(deep)(well)
        band = single.sized(ring) - single.sized(-ring)
        if not (band - layers["nwell"]).is_empty():
            unringed.append(well)
    outside = [shape.bbox().to_dtype(dbu) for shape in outside.each()]
    unringed = [shape.bbox().to_dtype(dbu) for shape in unringed]
    return outside, unringed, gates.count(), present


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deep_nwell.py", description="NMOS gates outside deep n-well")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the one top cell)")
    args = parser.parse_args(argv)
    try:
        outside, unringed, gates, present = check(args.gds, args.cell)
    except CheckError as error:
        print(f"deep_nwell: {error}", file=sys.stderr)
        return 2
    if not present:
        layer, datatype = LAYERS["dnwell"]
        print(f"deep_nwell: {args.gds} has no dnwell layer ({layer}/{datatype})", file=sys.stderr)
    for what, boxes in (("NMOS gate outside deep n-well", outside), ("deep n-well without its ring", unringed)):
        for box in boxes:
            print(f"{what} at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
    print(f"NMOS gates: {gates}")
    print(f"NMOS gates outside deep n-well: {len(outside)}")
    print(f"deep n-wells without their n-well ring: {len(unringed)}")
    return 1 if outside or unringed or not present else 0


if __name__ == "__main__":
    sys.exit(main())
