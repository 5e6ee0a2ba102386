#!/usr/bin/env python3
"""Layer XOR of two drawings"""
import sys

import klayout.db as db


def load(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"xor_gds: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def shapes(layout, cell):
    """Flat polygons and labels of every layer, keyed by (layer, datatype)"""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        polygons = db.Region(cell.begin_shapes_rec(index))
        polygons.merge()
        labels = set()
        texts = db.RecursiveShapeIterator(layout, cell, index)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                text = shape.text.transformed(texts.trans())
                labels.add((text.string, text.x, text.y))
            texts.next()
        found[(info.layer, info.datatype)] = (polygons, labels)
    return found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: xor_gds.py BEFORE.gds AFTER.gds")
    before_path, after_path = sys.argv[1], sys.argv[2]
    before_layout, before_cell = load(before_path)
    after_layout, after_cell = load(after_path)
    if before_layout.dbu != after_layout.dbu:
        raise SystemExit(f"xor_gds: database units differ ({before_layout.dbu} and {after_layout.dbu})")
    dbu = before_layout.dbu
    print(f"xor_gds: {before_path} against {after_path}", flush=True)

    # Compare each layer present in either drawing
    before = shapes(before_layout, before_cell)
    after = shapes(after_layout, after_cell)
    empty = (db.Region(), set())
    differing = 0
    for key in sorted(set(before) | set(after)):
        old_polygons, old_labels = before.get(key, empty)
        new_polygons, new_labels = after.get(key, empty)
        area = (old_polygons ^ new_polygons).area() * dbu * dbu
        labels = len(old_labels ^ new_labels)
        print(f"xor_gds: {key[0]}/{key[1]} area {old_polygons.area() * dbu * dbu:.4f} um2, "
              f"xor {area:.6f} um2, labels {len(old_labels)}, labels differing {labels}", flush=True)
        if area > 0 or labels:
            differing += 1

    # Report the verdict
    total = len(set(before) | set(after))
    if differing:
        print(f"xor_gds: {differing} of {total} layers differ", flush=True)
        sys.exit(1)
    print(f"xor_gds: identical on {total} layers", flush=True)


if __name__ == "__main__":
    main()
