"""XOR of every layer, and the labels, of two GDS files."""
import collections
import sys

import klayout.db as db


class GdsError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # KLayout raises RuntimeError with the reason
        raise GdsError(f"{path}: cannot read GDS: {exc}") from exc
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def layer_indices(layout):
    return {(info.layer, info.datatype): index
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def region(top, index):
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def labels(layout, top, indices):
    """Every text of the hierarchy as (layer, datatype, string, x, y), x and y
    in database units of the top cell, counted."""
    found = collections.Counter()
    for key, index in indices.items():
        it = top.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                text = shape.text.transformed(it.trans())
                found[(*key, text.string, text.x, text.y)] += 1
            it.next()
    return found


def compare(path_a, path_b):
    """Returns {layers, xor_shapes, labels, problems}: the layers compared,
    the XOR shapes left over all of them, the labels of A, and a line for
    every difference (an empty list when the files are equal)."""
    layout_a, top_a = read(path_a)
    layout_b, top_b = read(path_b)
    problems = []
    if abs(layout_a.dbu - layout_b.dbu) > 1e-12:
        raise GdsError(f"database units differ: {layout_a.dbu} and {layout_b.dbu} um")
    if top_a.name != top_b.name:
        problems.append(f"top cells differ: {top_a.name} and {top_b.name}")

    # XOR on every layer of either file
    idx_a, idx_b = layer_indices(layout_a), layer_indices(layout_b)
    xor_total = 0
    for key in sorted(set(idx_a) | set(idx_b)):
        if key not in idx_a or key not in idx_b:
            problems.append(f"layer {key[0]}/{key[1]} only in {path_a if key in idx_a else path_b}")
        left = (region(top_a, idx_a.get(key)) ^ region(top_b, idx_b.get(key))).count()
        if left:
            problems.append(f"layer {key[0]}/{key[1]}: {left} XOR shapes")
        xor_total += left

    # labels as a multiset
    text_a, text_b = labels(layout_a, top_a, idx_a), labels(layout_b, top_b, idx_b)
    for label in sorted((text_a - text_b) + (text_b - text_a)):
        where = path_a if text_a[label] > text_b[label] else path_b
        problems.append(f"label {label[2]!r} on {label[0]}/{label[1]} at ({label[3]}, {label[4]}) "
                        f"dbu only in {where}")
    return {"layers": len(set(idx_a) | set(idx_b)), "xor_shapes": xor_total,
            "labels": sum(text_a.values()), "problems": problems}


# exit 1 on a difference, 2 on a missing or unreadable file
def main(argv):
    if len(argv) != 2:
        print("usage: gds_xor.py A.gds B.gds", file=sys.stderr)
        return 2
    try:
        result = compare(*argv)
    except GdsError as exc:
        print(f"gds_xor: {exc}", file=sys.stderr)
        return 2
    for line in result["problems"]:
        print(line)
    print(f"gds_xor: {result['layers']} layers, {result['xor_shapes']} XOR shapes, "
          f"{result['labels']} labels, {len(result['problems'])} differences")
    return 1 if result["problems"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
