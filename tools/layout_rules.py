"""Latch-up and wide-metal spacing"""

import argparse
import json
import math
import os
import re
import sys

import klayout.db as db

RULE_DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
METALS = [
    ("Metal1", "metal1_drw", "M1"),
    ("Metal2", "metal2_drw", "Mn"),
    ("Metal3", "metal3_drw", "Mn"),
    ("Metal4", "metal4_drw", "Mn"),
    ("Metal5", "metal5_drw", "Mn"),
    ("TopMetal2", "topmetal2_drw", "TM2"),
]
REQUIRED = ("activ_drw", "metal1_drw")
SAMPLE_UM = 0.1


class CannotRun(Exception):
    pass


def kit_rules(pdk_root):
    """Layer numbers from the kit's layer definitions and rule values from its defaults."""
    folder = os.path.join(pdk_root, RULE_DECKS)
    try:
        with open(os.path.join(folder, "layers_def.drc")) as handle:
            text = handle.read()
        with open(os.path.join(folder, "sg13g2_tech_default.json")) as handle:
            values = json.load(handle)
    except OSError as error:
        raise CannotRun(f"cannot read the kit's rule decks: {error}")
    layers = {name: (int(layer), int(datatype))
              for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    values = values.get("drc_rules", values)
    return layers, values


def rule_value(values, key):
    if key not in values:
        raise CannotRun(f"the kit gives no value for {key}")
    return float(values[key])


def layer_region(layout, cell, layers, name):
    if name not in layers:
        raise CannotRun(f"the kit defines no layer {name}")
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def segment_distance(px, py, edge):
    x1, y1, x2, y2 = edge
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length))
    return math.hypot(px - (x1 + t * dx), py - (y1 + t * dy))


def tie_distance(point, ties, tie_edges):
    """Euclidean distance from a point to the nearest tie, zero inside one."""
    if ties.interacting(db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))).count() > 0:
        return 0.0
    return min(segment_distance(point.x, point.y, edge) for edge in tie_edges)


def sample_points(polygon, step):
    """Vertices and a grid of points inside one polygon."""
    points = list(polygon.each_point_hull())
    box = polygon.bbox()
    y = box.bottom
    while y <= box.top:
        x = box.left
        while x <= box.right:
            point = db.Point(x, y)
            if polygon.inside(point):
                points.append(point)
            x += step
        y += step
    return points


def check_latchup(layout, cell, layers, values):
    """LU.b: every part of N+ active outside NWell lies within the limit of a P+ substrate tie."""
    limit = rule_value(values, "LU_b")
    dbu = layout.dbu
    activ = layer_region(layout, cell, layers, "activ_drw")
    psd = layer_region(layout, cell, layers, "psd_drw")
    nwell = layer_region(layout, cell, layers, "nwell_drw")
    outside = activ - nwell
    nplus = outside - psd
    ties = outside & psd

    # Measure the farthest sampled point of N+ active from every tie
    if nplus.is_empty():
        print(f"LU.b: no N+ active outside NWell; limit {limit:g} um: pass")
        return True
    if ties.is_empty():
        print(f"LU.b: {nplus.count()} N+ active areas and no substrate tie; limit {limit:g} um: VIOLATION")
        return False
    tie_edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    step = max(1, int(round(SAMPLE_UM / dbu)))
    worst, where = 0.0, None
    for polygon in nplus.each():
        for point in sample_points(polygon, step):
            distance = tie_distance(point, ties, tie_edges)
            if distance > worst:
                worst, where = distance, point
    worst_um = worst * dbu
    status = "pass" if worst_um <= limit else "VIOLATION"
    place = f" at ({where.x * dbu:.3f}, {where.y * dbu:.3f})" if where else ""
    print(f"LU.b: {nplus.count()} N+ active areas, {ties.count()} substrate ties; "
          f"worst distance {worst_um:.3f} um{place}; limit {limit:g} um: {status}")
    return worst_um <= limit


def wide_spacing(layout, metal, width, run, space):
    """Smallest space beside parts wider than width, over parallel runs longer than run."""
    dbu = layout.dbu
    grow = int(math.floor(width / dbu / 2)) + 1
    wide = (metal.sized(-grow).sized(grow) & metal).merged()
    if wide.is_empty():
        return 0, None
    beside = wide.sized(1)
    reach = int(round(max(2 * space, space + 1.0) / dbu))
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, int(round(run / dbu)) + 1, None)
    smallest = None
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            length = sum(part.length() for part in db.Edges([edge]).inside_part(beside).each())
            if length * dbu > run:
                distance = pair.distance() * dbu
                smallest = distance if smallest is None else min(smallest, distance)
                break
    return wide.count(), smallest


def widest(layout, metal):
    """Width of the widest part, to within two database units."""
    low, high = 0, 1
    while not metal.sized(-high).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if metal.sized(-middle).is_empty():
            high = middle
        else:
            low = middle
    return 2 * high * layout.dbu


def check_metals(layout, cell, layers, values):
    clean = True
    for label, layer, prefix in METALS:
        metal = layer_region(layout, cell, layers, layer)
        if metal.is_empty():
            print(f"{label}: not drawn")
            continue
        print(f"{label}: widest part {widest(layout, metal):.3f} um")
        if prefix == "TM2":
            tiers = [(rule_value(values, "TM2_bR_w"), rule_value(values, "TM2_bR_cr"), rule_value(values, "TM2_bR"))]
        else:
            tiers = [(rule_value(values, f"{prefix}_{tier}_w"), rule_value(values, f"{prefix}_{tier}_cr"),
                      rule_value(values, f"{prefix}_{tier}")) for tier in ("e", "f")]

        # Check every tier of the rule on this layer
        for width, run, space in tiers:
            count, smallest = wide_spacing(layout, metal, width, run, space)
            rule = f"{label} wider than {width:g} um, run over {run:g} um, space {space:g} um"
            if count == 0:
                print(f"{rule}: no such line")
            elif smallest is None:
                print(f"{rule}: {count} wide parts, no neighbour within reach: pass")
            else:
                status = "pass" if smallest >= space - 1e-9 else "VIOLATION"
                clean = clean and status == "pass"
                print(f"{rule}: {count} wide parts, worst spacing {smallest:.3f} um: {status}")
    return clean


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        if not os.path.isfile(args.gds):
            raise CannotRun(f"{args.gds} is missing")
        layers, values = kit_rules(os.environ.get("PDK_ROOT", "/opt/pdk"))
        layout = db.Layout()
        layout.read(args.gds)
        if args.cell:
            cell = layout.cell(args.cell)
            if cell is None:
                raise CannotRun(f"{args.gds} has no cell {args.cell}")
        else:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise CannotRun(f"{args.gds} has {len(tops)} top cells; name one with --cell")
            cell = tops[0]
        print(f"layout_rules: {args.gds}, cell {cell.name}")

        # Refuse a layout that lacks the layers both checks read
        for name in REQUIRED:
            if layer_region(layout, cell, layers, name).is_empty():
                raise CannotRun(f"{args.gds} has no shapes on {name} {layers[name]}")

        clean = check_latchup(layout, cell, layers, values)
        clean = check_metals(layout, cell, layers, values) and clean
    except CannotRun as error:
        print(f"layout_rules: cannot run: {error}")
        return 2
    print("layout_rules: clean" if clean else "layout_rules: VIOLATION")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
