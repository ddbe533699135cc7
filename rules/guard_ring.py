import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
LABELS = {METAL1: [(8, 25), (8, 2)], METAL2: [(10, 25), (10, 2)]}


class RuleError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read ({error})") from None
    if layout.cells() == 0:
        raise RuleError(f"{path}: holds no cells")
    return layout


def flat(layout, cell, layer, transformation=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    if transformation is not None:
        region.transform(transformation)
    return region.merged()


def placements(layout, top, name):
    target = layout.cell_by_name(name) if layout.has_cell(name) else None
    if target is None:
        return []
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() == target:
            found.append(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return found


def label_nets(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        index = layout.find_layer(*spec)
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    diffusion = (layer(ACTIV, "activ") & layer(PSD, "psd")) - layer(NWELL, "nwell")
    l2n.register(diffusion, "ring")
    stack = [diffusion, layer(CONT, "cont"), layer(METAL1, "metal1"), layer(VIA1, "via1"), layer(METAL2, "metal2")]
    for conductor in stack:
        l2n.connect(conductor)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for metal, texts in LABELS.items():
        conductor = stack[2] if metal == METAL1 else stack[4]
        for text in texts:
            index = layout.find_layer(*text)
            if index is not None:
                l2n.connect(conductor, l2n.make_text_layer(index, f"text_{text[0]}_{text[1]}"))
    l2n.extract_netlist()
    return l2n, diffusion


def at(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


def check(path, cell="detector_input", width_um=1.0, net="VSS"):
    layout = read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    found = placements(layout, top, cell)
    if not found:
        return [f"no {cell} subcell in {top.name}"]

    ring = (flat(layout, top, ACTIV) & flat(layout, top, PSD)) - flat(layout, top, NWELL)
    limit = round(width_um / layout.dbu)
    inner = layout.cell(layout.cell_by_name(cell))
    problems = []
    rings = []
    for transformation in found:
        devices = flat(layout, inner, ACTIV, transformation) - ring
        if devices.is_empty():
            devices = db.Region(inner.bbox().transformed(transformation))

        where = at(layout, inner.bbox().transformed(transformation).center())
        enclosing = None
        for polygon in ring.each():
            if polygon.holes() == 0:
                continue
            outline = db.Region(db.Polygon(list(polygon.each_point_hull())))
            if (devices - (outline - db.Region(polygon))).is_empty():
                enclosing = polygon
                break
        if enclosing is None:
            problems.append(f"{cell} at {where}: no closed ptap ring around it")
            continue
        rings.append(enclosing)

        for pair in db.Region(enclosing).width_check(limit).each():
            problems.append(
                f"{cell} at {where}: ring {pair.distance() * layout.dbu:.3f} um wide "
                f"near {at(layout, pair.bbox().center())}, under {width_um} um"
            )

    if rings:
        l2n, diffusion = label_nets(layout, top)
        for polygon in rings:
            inside = polygon.decompose_trapezoids()[0].bbox().center()
            tied = l2n.probe_net(diffusion, inside)
            name = tied.expanded_name() if tied is not None else None
            if name != net:
                problems.append(f"ring near {at(layout, inside)} is on net {name}, not {net}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="detector_input")
    parser.add_argument("--width-um", type=float, default=1.0)
    parser.add_argument("--net", default="VSS")
    args = parser.parse_args(argv)

    try:
        problems = check(args.gds, args.cell, args.width_um, args.net)
    except RuleError as error:
        print(f"guard ring: FAIL {error}")
        return 1
    for problem in problems:
        print(f"guard ring: FAIL {problem}")
    if problems:
        return 1
    print(f"guard ring: PASS closed ptap ring at least {args.width_um} um wide on {args.net} around {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
