import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as kdb

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# LU.b: N+ diffusion in the p-well no farther than this from a p+ substrate tie
TIE_DISTANCE_UM = 20.0
TIE_SAMPLE_UM = 0.05

# WIDE-METAL SPACING
# (metals, width of a wide line, parallel run above which it counts, space)
WIDE_RULES = [
    (["Metal1"], 0.3, 0.0, 0.22),              # any run, tighter than the kit deck's M1.e
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
               "Metal5.drawing", "TopMetal2.drawing"]


class RuleError(Exception):
    pass


def read_layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}")
    table = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES if name not in table]
    if missing:
        raise RuleError(f"the layer table {path} lacks {', '.join(missing)}")
    return table


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path} holds no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def region(layout, top, table, name):
    layer, datatype = table[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# LATCH-UP TIES
def point_distances(points, boxes):
    best = [math.inf] * len(points)
    for box in boxes:
        for i, (x, y) in enumerate(points):
            dx = max(box.left - x, 0.0, x - box.right)
            dy = max(box.bottom - y, 0.0, y - box.top)
            distance = math.hypot(dx, dy)
            if distance < best[i]:
                best[i] = distance
    return best


def sample_points(polygon, dbu, step):
    """Vertices and a grid of points inside a polygon, in um."""
    points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
    box = polygon.bbox()
    count_x = max(1, int(math.ceil(box.width() * dbu / step)))
    count_y = max(1, int(math.ceil(box.height() * dbu / step)))
    for i in range(count_x + 1):
        for j in range(count_y + 1):
            x = box.left + box.width() * i / count_x
            y = box.bottom + box.height() * j / count_y
            if polygon.inside(kdb.Point(int(round(x)), int(round(y)))):
                points.append((x * dbu, y * dbu))
    return points


def tie_distance(layout, top, table):
    activ = region(layout, top, table, "Activ.drawing")
    psd = region(layout, top, table, "pSD.drawing")
    nsd_block = region(layout, top, table, "nSD.block")
    pwell = kdb.Region(top.bbox().enlarged(10, 10)) - region(layout, top, table, "NWell.drawing") \
        - region(layout, top, table, "PWell.block")
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        raise RuleError("N+ diffusion in the p-well but no substrate tie at all")
    dbu = layout.dbu
    boxes = []
    for polygon in ties.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        boxes.append(kdb.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    worst, where = -1.0, None
    for polygon in nplus.each():
        points = sample_points(polygon, dbu, TIE_SAMPLE_UM)
        for point, distance in zip(points, point_distances(points, boxes)):
            if distance > worst:
                worst, where = distance, point
    return worst, where


# WIDE-METAL SPACING
def wide_space(metal, dbu, width, run, limit):
    """Smallest space beside a line at least `width` wide, over a parallel run above `run`."""
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, None
    search = int(round(3 * limit / dbu))
    min_run = int(round(run / dbu)) + 1 if run > 0 else 0
    pairs = metal.separation_check(wide, search, False, kdb.Region.Euclidian, None, min_run, None)
    best, where = math.inf, None
    for pair in pairs.each():
        space = pair.distance() * dbu
        if space < best:
            best = space
            centre = pair.bbox().center()
            where = (centre.x * dbu, centre.y * dbu)
    return best, where


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    args = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise RuleError("PDK_ROOT is not set")
        table = read_layer_table(os.path.join(pdk_root, LAYER_TABLE))
        layout, top = load(args.gds, args.top)
        dbu = layout.dbu
        failed = False

        distance, where = tie_distance(layout, top, table)
        if distance is None:
            print("LU.b   N+ to substrate tie: no N+ diffusion in the p-well")
        else:
            margin = TIE_DISTANCE_UM - distance
            failed |= margin < 0
            print(f"LU.b   N+ to substrate tie: largest {distance:.3f} um at ({where[0]:.2f}, {where[1]:.2f}), "
                  f"limit {TIE_DISTANCE_UM:.2f} um, margin {margin:.3f} um")

        for metals, width, run, limit in WIDE_RULES:
            for metal_name in metals:
                metal = region(layout, top, table, metal_name + ".drawing")
                space, where = wide_space(metal, dbu, width, run, limit)
                label = f"{metal_name:9s} space beside lines {width:g} um wide" + (f", run above {run:g} um" if run else "")
                if space is None:
                    print(f"{label}: no such line")
                elif math.isinf(space):
                    print(f"{label}: nothing within {3 * limit:.3f} um, limit {limit:.3f} um, margin above {2 * limit:.3f} um")
                else:
                    margin = space - limit
                    failed |= margin < -1e-9
                    print(f"{label}: smallest {space:.3f} um at ({where[0]:.2f}, {where[1]:.2f}), "
                          f"limit {limit:.3f} um, margin {margin:.3f} um")
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if failed:
        print("kit rules: FAIL")
        return 1
    print("kit rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
