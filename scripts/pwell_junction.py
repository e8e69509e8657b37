#!/usr/bin/env python3
"""lusca_core isolated p-well junctions"""

import argparse
import json
import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
NETS = ("B", "X")


def isolated_wells(layout, top):
    """Each p-well inside the deep n-well, as the deep n-well less the n-well ring and strips."""
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            raise SystemExit(f"pwell_junction: no layer {layer[0]}/{layer[1]} in the GDS")
        return db.Region(top.begin_shapes_rec(index)).merged()

    wells = (region(DNWELL) - region(NWELL)).merged()
    return [polygon for polygon in wells.each()]


def labelled(layout, top, wells):
    """Net of each well from a text B or X placed inside it, on any layer."""
    nets = {}
    for layer in layout.layer_indexes():
        shapes = top.begin_shapes_rec(layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string.upper() in NETS:
                point = shapes.trans() * shape.text.trans * db.Point(0, 0)
                for index, well in enumerate(wells):
                    if well.inside(point):
                        nets.setdefault(index, set()).add(shape.text_string.upper())
            shapes.next()
    return {index: names.pop() for index, names in nets.items() if len(names) == 1}


def by_position(wells):
    """The crossed quad M2a M4a over M4b M2b: B on one diagonal, X on the other."""
    if len(wells) != 4:
        raise SystemExit(f"pwell_junction: {len(wells)} isolated p-wells, the crossed quad has 4")
    centres = [well.bbox().center() for well in wells]
    order = sorted(range(4), key=lambda index: -centres[index].y)
    top = sorted(order[:2], key=lambda index: centres[index].x)
    bottom = sorted(order[2:], key=lambda index: centres[index].x)
    return {top[0]: "B", bottom[1]: "B", top[1]: "X", bottom[0]: "X"}


def main(argv):
    parser = argparse.ArgumentParser(description="area and perimeter of the p-wells of M2 (B) and M4 (X)")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="lusca_core")
    parser.add_argument("--json", action="store_true", help="print JSON for scripts/crossings.py")
    args = parser.parse_args(argv)

    # read the layout
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    if top is None:
        raise SystemExit(f"pwell_junction: no cell {args.cell} in {args.gds}")
    dbu = layout.dbu
    wells = isolated_wells(layout, top)
    print(f"pwell_junction: {len(wells)} isolated p-wells in {args.cell}", file=sys.stderr)

    # assign nets, by label where every well has one
    nets = labelled(layout, top, wells)
    if len(nets) == len(wells) and set(nets.values()) == set(NETS):
        method = "labels"
    else:
        nets = by_position(wells)
        method = "position (M2a M4a over M4b M2b)"

    # sum area and perimeter per net
    totals = {net: {"area_um2": 0.0, "perimeter_um": 0.0, "wells": 0} for net in NETS}
    for index, well in enumerate(wells):
        net = nets[index]
        area = well.area() * dbu * dbu
        perimeter = well.perimeter() * dbu
        box = well.bbox()
        print(f"pwell_junction: well at ({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f}) um on {net}: "
              f"{area:.2f} um2, {perimeter:.2f} um", file=sys.stderr)
        totals[net]["area_um2"] += area
        totals[net]["perimeter_um"] += perimeter
        totals[net]["wells"] += 1
    print(f"pwell_junction: nets assigned by {method}", file=sys.stderr)

    if args.json:
        print(json.dumps(totals))
    else:
        for net in NETS:
            print(f"PW_{net}_AREA={totals[net]['area_um2']:.2f} PW_{net}_PERIM={totals[net]['perimeter_um']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
