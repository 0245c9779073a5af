# ----------------------------------------------------------------------------
# open_ring.py : deletes one side of a cell's body ring in its GDS
# ----------------------------------------------------------------------------
# Deliberate test bug: the left side of the ring (tap, local interconnect,
# metal 1 and the contacts between them) is cut out of a built GDS, so the
# ring is left as a U. The body stays one net through the other three sides.

import sys

import klayout.db as db

CUT_LAYERS = ((65, 44), (66, 44), (67, 20), (67, 44), (68, 20))


def main(path: str, cell_name: str) -> int:
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        print(f"open_ring: {path} holds no cell {cell_name}", file=sys.stderr)
        return 1

    # the ring is the one tap polygon with a hole
    rings = [p for p in db.Region(cell.shapes(layout.layer(65, 44))).merged().each() if p.holes() == 1]
    if len(rings) != 1:
        print(f"open_ring: {cell_name} has {len(rings)} closed tap rings, not one", file=sys.stderr)
        return 1
    outer = rings[0].bbox()
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()

    # everything of the listed layers from outside the ring to its hole
    cut = db.Region(db.Box(outer.left - 2000, outer.bottom - 2000, hole.left, outer.top + 2000))
    for layer in CUT_LAYERS:
        shapes = cell.shapes(layout.layer(*layer))
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    layout.write(path)
    print(f"open_ring: cut x < {hole.left * layout.dbu:.3f} um from {cell_name} in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: open_ring.py GDS CELL", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
