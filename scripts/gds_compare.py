"""Compare two GDS files shape for shape: the XOR of every layer of the flattened top cells, and
the labels with their layers and places. Exits 1 on any difference."""

import argparse
import sys

import klayout.db as db


def flat_top(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def labels(layout, top):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.add((info.layer, info.datatype, text.string, text.x, text.y))
            shapes.next()
    return found


def compare(first, second):
    """Returns a list of differences, empty when the two layouts are the same."""
    layout_a, top_a = flat_top(first)
    layout_b, top_b = flat_top(second)
    if layout_a.dbu != layout_b.dbu:
        return [f"database units differ: {layout_a.dbu} and {layout_b.dbu}"]
    differences = []
    if top_a.name != top_b.name:
        differences.append(f"top cells differ: {top_a.name} and {top_b.name}")

    layers = {(info.layer, info.datatype) for layout in (layout_a, layout_b)
              for info in (layout.get_info(index) for index in layout.layer_indexes())}
    for number, datatype in sorted(layers):
        regions = []
        for layout, top in ((layout_a, top_a), (layout_b, top_b)):
            index = layout.find_layer(number, datatype)
            if index is None:
                regions.append(db.Region())
                continue
            shapes = top.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
            regions.append(db.Region(shapes))
        xor = regions[0] ^ regions[1]
        if not xor.is_empty():
            box = xor.bbox()
            differences.append(f"layer {number}/{datatype}: {xor.count()} polygons differ, within {box}")

    only_a = labels(layout_a, top_a) - labels(layout_b, top_b)
    only_b = labels(layout_b, top_b) - labels(layout_a, top_a)
    differences += [f"label only in {first}: {item}" for item in sorted(only_a)]
    differences += [f"label only in {second}: {item}" for item in sorted(only_b)]
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args(argv)
    differences = compare(args.first, args.second)
    for line in differences:
        print(line)
    if differences:
        print(f"differ: {len(differences)} differences")
        return 1
    print("same: every layer's XOR is empty and the labels are equal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
