import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# kit gds layer and datatype
ACTIVE = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# kit layer names
LAYER_NAMES = {
    ACTIVE: "Activ.drawing",
    NSD_BLOCK: "nSD.block",
    METAL1: "Metal1.drawing",
    METAL2: "Metal2.drawing",
    PSD: "pSD.drawing",
    INDUCTOR: "IND.drawing",
    METAL3: "Metal3.drawing",
    NWELL: "NWell.drawing",
    PWELL_BLOCK: "PWell.block",
    METAL4: "Metal4.drawing",
    DIGISUB: "DigiSub.drawing",
    METAL5: "Metal5.drawing",
    TOPMETAL2: "TopMetal2.drawing",
}

# LU.b limit in um
LATCHUP_DISTANCE = 20.0

# tie growth disk, drawn around the circle with edges facing the axes: exact along
# the axes, at most 0.008 % (1.5 nm at 20 um) over on diagonals
DISK_VERTICES = 256

# The kit deck calls a run "more than" a figure when the projection reaches the figure plus 1 nm.
RUN_MARGIN = 0.001

EXIT_CLEAN = 0
EXIT_VIOLATION = 1
EXIT_UNREADABLE = 2


class InputError(Exception):
    pass


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    space: float
    width: float
    run: float
    exclude: tuple = None


# Figures as in the kit deck. "Wide" is what survives shrinking and regrowing by half the
# width, so a line of exactly the width is not wide. TM2.bR is a recommended rule in the kit and skips inductor areas.
WIDE_METAL_RULES = (
    WideRule("M1.e", "Metal1", METAL1, 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", METAL1, 0.6, 10.0, 10.0),
    WideRule("M2.e", "Metal2", METAL2, 0.24, 0.39, 1.0),
    WideRule("M2.f", "Metal2", METAL2, 0.6, 10.0, 10.0),
    WideRule("M3.e", "Metal3", METAL3, 0.24, 0.39, 1.0),
    WideRule("M3.f", "Metal3", METAL3, 0.6, 10.0, 10.0),
    WideRule("M4.e", "Metal4", METAL4, 0.24, 0.39, 1.0),
    WideRule("M4.f", "Metal4", METAL4, 0.6, 10.0, 10.0),
    WideRule("M5.e", "Metal5", METAL5, 0.24, 0.39, 1.0),
    WideRule("M5.f", "Metal5", METAL5, 0.6, 10.0, 10.0),
    WideRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0, INDUCTOR),
)


@dataclass
class LatchupViolation:
    distance: float
    box: db.DBox


@dataclass
class WideMetalViolation:
    rule: WideRule
    space: float
    run: float
    box: db.DBox


@dataclass
class Result:
    worst_distance: float
    latchup: list
    wide_metal: list


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise InputError("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError("%s: cannot read layout: %s" % (path, str(error).strip()))
    if not layout.dbu > 0:
        raise InputError("%s: database unit is not positive" % path)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer < 0 or info.datatype < 0:
            raise InputError("%s: layer '%s' has no gds layer number" % (path, info.name))
        if info.name:
            name = info.name if "." in info.name else info.name + ".drawing"
            for layer, kit_name in LAYER_NAMES.items():
                if name.lower() == kit_name.lower() and (info.layer, info.datatype) != layer:
                    raise InputError("%s: layer '%s' is on %d/%d, the kit puts it on %d/%d"
                                     % (path, info.name, info.layer, info.datatype, *layer))
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError("%s: no cell named %s" % (path, cell_name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError("%s: %d top cells, choose one with --cell" % (path, len(tops)))
        cell = tops[0]
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def disk(radius):
    reach = radius / math.cos(math.pi / DISK_VERTICES)
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * (step + 0.5) / DISK_VERTICES
        points.append(db.Point(int(round(reach * math.cos(angle))), int(round(reach * math.sin(angle)))))
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disk(radius)).merged()


def substrate_areas(layout, cell):
    # kit deck derivations
    active = shapes(layout, cell, ACTIVE)
    nwell = shapes(layout, cell, NWELL)
    digisub = shapes(layout, cell, DIGISUB)
    rim = max(1, to_dbu(layout, 0.001))
    extent = db.Region(cell.bbox())
    pwell = extent - shapes(layout, cell, PWELL_BLOCK) - nwell - (digisub - digisub.sized(-rim))
    n_active = active - (shapes(layout, cell, PSD) + shapes(layout, cell, NSD_BLOCK))
    p_active = active & shapes(layout, cell, PSD)
    return n_active & pwell, p_active & pwell


def worst_distance(area, ties, low=0):
    """Largest distance in dbu from any point of area to the nearest tie."""
    if area.is_empty():
        return 0
    if ties.is_empty():
        return math.inf
    box = area.bbox()
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
    anchor = min((polygon.bbox().center() for polygon in ties.each()),
                 key=lambda point: point.distance(box.center()))
    high = int(math.ceil(max(anchor.distance(corner) for corner in corners))) + 2
    # ties within reach only
    near = ties.interacting(db.Region(box.enlarged(high, high)))
    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell):
    n_plus, ties = substrate_areas(layout, cell)
    limit = to_dbu(layout, LATCHUP_DISTANCE)
    outside = (n_plus - reach(ties, limit)).merged()
    violations = []
    for polygon in outside.each():
        distance = worst_distance(db.Region(polygon), ties, limit - 1) * layout.dbu
        violations.append(LatchupViolation(distance, polygon.bbox().to_dtype(layout.dbu)))
    if violations:
        worst = max(violation.distance for violation in violations)
    else:
        worst = worst_distance(n_plus, ties) * layout.dbu
    return worst, violations


def parallel_run(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    along_x = first.dx() / length
    along_y = first.dy() / length
    ends = [(point.x - first.p1.x) * along_x + (point.y - first.p1.y) * along_y
            for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def check_wide_metal(layout, cell):
    violations = []
    for rule in WIDE_METAL_RULES:
        metal = shapes(layout, cell, rule.layer)
        if metal.is_empty():
            continue
        lines = metal
        if rule.exclude is not None:
            lines = metal - shapes(layout, cell, rule.exclude)
        half = to_dbu(layout, rule.width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # The wide copy lies on top of its own line, and with shielding on its
        # coincident edges hide every pair where both lines are wide. Checking
        # unshielded reports such a pair from both sides, so keep one of them.
        pairs = metal.separation_check(
            wide, to_dbu(layout, rule.space),
            metrics=db.Region.Euclidian,
            min_projection=to_dbu(layout, rule.run + RUN_MARGIN),
            max_projection=None,
            shielded=False)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((str(pair.first), str(pair.second),
                                str(pair.first.swapped_points()), str(pair.second.swapped_points()))))
            if key in seen:
                continue
            seen.add(key)
            violations.append(WideMetalViolation(
                rule, pair.distance() * layout.dbu, parallel_run(pair) * layout.dbu,
                pair.bbox().to_dtype(layout.dbu)))
    return violations


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    worst, latchup = check_latchup(layout, cell)
    return Result(worst, latchup, check_wide_metal(layout, cell))


def corners(box):
    return "(%.3f, %.3f) (%.3f, %.3f)" % (box.left, box.bottom, box.right, box.top)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m argot.kit_rules",
        description="Measure the kit rules LU.b and the wide-metal spacing rules on a GDS layout.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="cell to check, default the single top cell")
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.layout, arguments.cell)
    except InputError as error:
        print("kit_rules: error: %s" % error, file=sys.stderr)
        return EXIT_UNREADABLE
    for violation in result.latchup:
        print("LU.b: N+ active %.3f um from the nearest substrate tie, limit %g um, at %s"
              % (violation.distance, LATCHUP_DISTANCE, corners(violation.box)))
    for violation in result.wide_metal:
        rule = violation.rule
        print("%s: %s space %.3f um, minimum %g um beside lines wider than %g um, run %.3f um, at %s"
              % (rule.name, rule.layer_name, violation.space, rule.space, rule.width,
                 violation.run, corners(violation.box)))
    print("lu_b_worst_distance_um = %.3f" % result.worst_distance)
    print("lu_b_violations = %d" % len(result.latchup))
    print("wide_metal_violations = %d" % len(result.wide_metal))
    if result.latchup or result.wide_metal:
        return EXIT_VIOLATION
    return EXIT_CLEAN


if __name__ == "__main__":
    sys.exit(main())
