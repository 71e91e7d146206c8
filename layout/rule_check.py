# Latch-up and wide-metal spacing check

import math
import os
import sys

import klayout.db as db

TIE_REACH_UM = 20.0

# Rule name, layer name, GDS layer, wider than, run above, minimum space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def stop(message):
    print(f"rule_check: {message}")
    print("rule_check: FAIL, the check could not run")
    sys.exit(2)


# Read the layout
gds_path = globals().get("gds")
top_name = globals().get("top")
if not gds_path:
    stop("no layout given; run with -rd gds=PATH -rd top=CELL")
if not os.path.isfile(gds_path):
    stop(f"GDS file {gds_path} does not exist")
with open(gds_path, "rb") as stream:
    if stream.read(4) != b"\x00\x06\x00\x02":
        stop(f"{gds_path} is not a GDS stream")
layout = db.Layout()
try:
    layout.read(gds_path)
except Exception as error:
    stop(f"cannot read {gds_path}: {error}")

# Pick and flatten the top cell
if top_name:
    top = layout.cell(top_name)
    if top is None:
        stop(f"{gds_path} has no cell named {top_name}")
else:
    tops = layout.top_cells()
    if len(tops) != 1:
        stop(f"{gds_path} has {len(tops)} top cells; name one with -rd top=CELL")
    top = tops[0]
top.flatten(True)
dbu = layout.dbu
print(f"rule_check: cell {top.name} of {gds_path}, database unit {dbu * 1000:g} nm")


def units(um):
    return int(round(um / dbu))


def layer(number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def where(box):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def circle(radius, sides):
    points = []
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


# Return the N+ farther than the radius from every tie, or a part of N+ that holds it.
# Polygons of 32 sides inside and around the circle settle most cases cheaply; only what lies
# between them is grown by a polygon that stays within half a database unit of the circle.
# Its vertices sit on the axes, so straight distances are exact.
def uncovered(nplus, ties, radius, exact):
    nearby = ties & nplus.sized(2 * radius)
    rest = nplus - nearby.minkowski_sum(circle(radius, 32))
    if rest.is_empty():
        return rest
    if not exact and not (rest - nearby.minkowski_sum(circle(radius / math.cos(math.pi / 32), 32))).is_empty():
        return rest
    nearby = ties & rest.sized(2 * radius)
    sides = 8 * math.ceil(math.pi / math.acos(1 - 0.5 / radius) / 8)
    return rest - nearby.minkowski_sum(circle(radius, sides))


# Narrow down the farthest N+ distance to one database unit, keeping only the N+ left uncovered
def farthest(nplus, ties, near, far):
    while far - near > 1:
        middle = (near + far) // 2
        rest = uncovered(nplus, ties, middle, False)
        if rest.is_empty():
            far = middle
        else:
            near = middle
            nplus = rest
    return far


def check_latchup():
    activ = layer(1, 0)
    if activ.is_empty():
        print("LU.b: cannot run, the layout holds no Activ (1/0)")
        return None

    # Split active as the kit deck does
    wells = layer(31, 0) + layer(46, 21)
    psd = layer(14, 0)
    nplus = (activ - psd - layer(7, 21)) - wells
    ties = (activ & psd) - wells
    if nplus.is_empty():
        print("LU.b: 0 violations, no N+ active outside an n-well")
        return 0
    if ties.is_empty():
        areas = nplus.count()
        print(f"LU.b: {areas} violations, no substrate tie in the layout")
        for area in nplus.each():
            print(f"  LU.b N+ area with no tie at {where(area.bbox())}")
        return areas

    # Find the N+ beyond reach of every tie
    limit = units(TIE_REACH_UM)
    beyond = uncovered(nplus, ties, limit, True)
    if beyond.is_empty():
        worst = farthest(nplus, ties, 0, limit)
    else:
        span = (nplus + ties).bbox()
        worst = farthest(beyond, ties, limit, span.width() + span.height())
    areas = nplus.interacting(beyond)
    print(f"LU.b: {areas.count()} violations, farthest N+ {worst * dbu:.3f} um "
          f"from a substrate tie (limit {TIE_REACH_UM:g} um)")
    for area in areas.each():
        part = beyond & db.Region(area)
        print(f"  LU.b N+ beyond {TIE_REACH_UM:g} um at {where(part.bbox())}")
    return areas.count()


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


# Measure from the wide part as the kit deck does, and also between wide parts, which the
# deck's shielded separation misses where both lines are wide. Drop gaps between wide parts
# that lie inside metal, since those are edges of the opening and not of the drawing.
def gaps(metal, wide, distance, run):
    options = {"metrics": db.Region.Projection, "min_projection": units(run) + 1}
    pairs = metal.separation_check(wide, units(distance), **options)
    pairs += wide.space_check(units(distance), **options).not_inside(metal)
    found = {}
    for pair in pairs.each():
        found.setdefault(tuple(sorted([edge_key(pair.first), edge_key(pair.second)])), pair)
    return sorted(found.values(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))


def check_spacing(rule, name, width, run, space, metal, wide):
    if metal.is_empty():
        print(f"{rule}: no {name} drawn, nothing to check")
        return 0

    # Find the violations and the closest gap within twice the limit
    violations = gaps(metal, wide, space, run)
    nearby = gaps(metal, wide, 2 * space, run)
    rule_text = f"beside {name} wider than {width:g} um over a run above {run:g} um (limit {space:g} um)"
    if nearby:
        print(f"{rule}: {len(violations)} violations, closest {nearby[0].distance() * dbu:.3f} um {rule_text}")
    else:
        print(f"{rule}: 0 violations, nothing within {2 * space:g} um {rule_text}")
    for pair in violations:
        run_length = min(pair.first.length(), pair.second.length())
        print(f"  {rule} {pair.distance() * dbu:.3f} um over {run_length * dbu:.3f} um at {where(pair.bbox())}")
    return len(violations)


def check_metals():
    drawn = 0
    total = 0
    for rule, name, gds_layer, width, run, space in SPACING_RULES:
        metal = layer(*gds_layer)
        drawn += not metal.is_empty()

        # Take the wide part by an opening, as the kit deck does
        half = units(width) // 2
        source = metal - layer(27, 0) if rule == "TM2.bR" else metal
        wide = source.sized(-half).sized(half)
        total += check_spacing(rule, name, width, run, space, metal, wide)
    if not drawn:
        print("wide-metal spacing: cannot run, the layout holds no Metal1 to Metal5 or TopMetal2")
        return None
    return total


# Run both rules and sum up
latchup = check_latchup()
spacing = check_metals()
if latchup is None or spacing is None:
    print("rule_check: FAIL, a check could not run")
    sys.exit(2)
if latchup + spacing:
    print(f"rule_check: FAIL, {latchup + spacing} violations")
    sys.exit(1)
print("rule_check: PASS")
sys.exit(0)
