#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py  latch-up tie distance and wide-metal spacing
# ==============================================================================
"""Measure SG13G2 rules LU.b and the wide-metal spaces on a GDS file.

usage: layout_rules.py LAYOUT.gds [--cell NAME] [--report FILE]

Exit status 0 when every rule holds, 1 on a violation, 2 when the layout
cannot be read or holds nothing to measure.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules, um
# ------------------------------------------------------------------------------
TIE_DISTANCE = 20.0

# (width above, run above, least space), in rising order of space
WIDE_RULES = {
    "Metal1":    [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "Metal2":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal3":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# Neighbours are searched well beyond the largest rule, so that the smallest
# space printed is the real one even where it passes.
SEARCH = {"TopMetal2": 10.0}
SEARCH_DEFAULT = 5.0

CIRCLE_POINTS = 64
RESOLUTION    = 0.005


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def circle(radius_dbu):
    # Vertices on the circle, so every covered point is within the radius.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius_dbu * math.cos(angle)),
                               round(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, distance_um, dbu):
    grown = ties.minkowski_sum(circle(distance_um / dbu)).merged()
    return nplus - grown


def tie_distance(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    block = region(layout, cell, NSD_BLOCK)

    nplus = (activ - psd - block - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if nplus.is_empty():
        return None, nplus
    if ties.is_empty():
        return math.inf, nplus

    # Largest distance by bisection: the smallest radius that covers all N+
    low = 0.0
    high = max(nplus.bbox().width(), nplus.bbox().height()) * dbu
    high += (nplus.bbox() + ties.bbox()).width() * dbu
    high += (nplus.bbox() + ties.bbox()).height() * dbu
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if uncovered(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(nplus, ties, TIE_DISTANCE, dbu)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def run_length(pair):
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0

    def along(point):
        return ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length

    lo = max(min(along(first.p1), along(first.p2)), min(along(second.p1), along(second.p2)))
    hi = min(max(along(first.p1), along(first.p2)), max(along(second.p1), along(second.p2)))
    return max(0.0, hi - lo)


def width_at(polygons, edge, probe_dbu):
    # Metal width along the normal from the middle of the edge, on its metal side
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    length = math.hypot(edge.dx(), edge.dy())
    nx, ny = -edge.dy() / length, edge.dx() / length
    for sign in (1, -1):
        inner = db.Point(round(middle.x + sign * nx * 2), round(middle.y + sign * ny * 2))
        for box, polygon in polygons:
            if not box.contains(inner) or not polygon.inside(inner):
                continue
            far = db.Point(round(middle.x + sign * nx * probe_dbu), round(middle.y + sign * ny * probe_dbu))
            ray = db.Region(db.Path([middle, far], 2).polygon())
            best = 0
            for piece in (ray & db.Region(polygon)).each():
                piece_box = piece.bbox()
                if piece_box.enlarged(4, 4).contains(middle):
                    best = max(best, max(piece_box.width(), piece_box.height()))
            return best
    return 0


def required_space(rules, width, run):
    needed = None
    for width_above, run_above, space in rules:
        if width > width_above and run > run_above:
            needed = space
    return needed


def wide_spaces(layout, cell, name):
    dbu = layout.dbu
    rules = WIDE_RULES[name]
    metal = region(layout, cell, METALS[name])
    if metal.is_empty():
        return None, []

    search = SEARCH.get(name, SEARCH_DEFAULT)
    shortest_run = min(run_above for _, run_above, _ in rules)
    probe = (metal.bbox().width() + metal.bbox().height())
    pairs = metal.space_check(round(search / dbu), False, db.Metrics.Projection)
    polygons = [(polygon.bbox(), polygon) for polygon in metal.each()]

    findings = []
    for pair in pairs.each():
        run = run_length(pair) * dbu
        if run <= shortest_run:
            continue
        width = max(width_at(polygons, pair.first, probe), width_at(polygons, pair.second, probe)) * dbu
        needed = required_space(rules, width, run)
        if needed is None:
            continue
        distance = pair.distance() * dbu
        box = pair.bbox()
        findings.append({
            "x": box.center().x * dbu, "y": box.center().y * dbu,
            "space": distance, "width": width, "run": run, "rule": needed,
            "ok": distance >= needed - 0.5 * dbu,
        })
    findings.sort(key=lambda item: (item["space"] - item["rule"], item["space"]))
    return metal, findings


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def measure(path, cell_name, report_path):
    layout, cell = read_layout(path, cell_name)
    lines = []
    failed = False

    largest, outside = tie_distance(layout, cell)
    if largest is None:
        lines.append("LU.b       no N+ area outside a well")
    elif math.isinf(largest):
        lines.append(f"LU.b       N+ area outside a well and no substrate tie  FAIL")
        failed = True
    else:
        verdict = "ok" if outside.is_empty() else "FAIL"
        failed |= verdict == "FAIL"
        lines.append(f"LU.b       largest N+ to substrate tie distance {largest:8.3f} um "
                     f"(allowed {TIE_DISTANCE:.1f})  {verdict}")
        for polygon in outside.each():
            box = polygon.bbox()
            lines.append(f"LU.b       beyond {TIE_DISTANCE:.1f} um at "
                         f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})")

    rows = []
    for name in METALS:
        metal, findings = wide_spaces(layout, cell, name)
        if metal is None:
            lines.append(f"{name:10s} no shapes")
            continue
        if not findings:
            lines.append(f"{name:10s} no neighbour within {SEARCH.get(name, SEARCH_DEFAULT):.1f} um "
                         f"of a wide line over a run the rule covers")
            continue
        worst = findings[0]
        bad = [item for item in findings if not item["ok"]]
        failed |= bool(bad)
        lines.append(f"{name:10s} smallest space beside a wide line {worst['space']:7.3f} um, "
                     f"width {worst['width']:.3f} um, run {worst['run']:.3f} um "
                     f"(rule {worst['rule']:.2f})  {'FAIL' if bad else 'ok'}")
        for item in bad:
            lines.append(f"{name:10s} space {item['space']:.3f} um < {item['rule']:.2f} at "
                         f"({item['x']:.3f}, {item['y']:.3f}), width {item['width']:.3f}, run {item['run']:.3f}")
        rows += [(name, item) for item in findings]

    if report_path:
        with open(report_path, "w") as report:
            report.write("layer      x_um       y_um       space_um  width_um  run_um    rule_um  status\n")
            for name, item in rows:
                report.write(f"{name:10s} {item['x']:10.3f} {item['y']:10.3f} {item['space']:9.3f} "
                             f"{item['width']:9.3f} {item['run']:9.3f} {item['rule']:8.2f}  "
                             f"{'ok' if item['ok'] else 'FAIL'}\n")
    return lines, failed


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS file")
    parser.add_argument("layout")
    parser.add_argument("--cell")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    try:
        lines, failed = measure(arguments.layout, arguments.cell, arguments.report)
    except LayoutError as error:
        print(f"layout_rules: {error}")
        return 2
    print("\n".join(lines))
    print("layout rules FAIL" if failed else "layout rules PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
