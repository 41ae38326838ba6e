# ----------------------------------------------------------------------------
# kit_rules.py  LU.b distance and wide-metal space on a layout
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import gdstk
import numpy as np

# ============================================================================
# Layers and rules
# ============================================================================

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

GRID      = 0.001
PRECISION = 1e-4

LUB_STEP_UM   = 0.05
LUB_REFINE_UM = 0.005


@dataclass
class WideRule:
    figure: str
    rule: str
    layer: tuple
    layer_name: str
    width_um: float
    run_um: float


WIDE_RULES = [
    WideRule("m1_wide_space_um", "M1.e", METAL1, "Metal1", 0.30, 1.0),
    WideRule("m2_wide_space_um", "M2.e", METAL2, "Metal2", 0.39, 1.0),
]


class MeasurementError(Exception):
    pass


# ============================================================================
# Layout access
# ============================================================================


def load_cell(path, name):
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise MeasurementError(f"cell {name} is not in {path}")


def check_netlist(path, name):
    """The netlist that signoff built for this bench must define the cell measured."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read the netlist {path}: {error}")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}(\s|$)", text):
        raise MeasurementError(f"the netlist {path} defines no subcircuit {name}, so the layout "
                               f"measured is not the circuit signed off")


def layer_polygons(cell, layer, name, required=True):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    if not polygons and required:
        raise MeasurementError(f"cell {cell.name} has no {name} ({layer[0]}/{layer[1]})")
    return merge(polygons)


def merge(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def subtract(polygons, others):
    if not polygons or not others:
        return list(polygons)
    return gdstk.boolean(polygons, others, "not", precision=PRECISION)


def intersect(polygons, others):
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=PRECISION)


def snapped(points):
    return np.round(np.asarray(points, dtype=float) / GRID) * GRID


# ============================================================================
# Edges
# ============================================================================


def polygon_edges(polygons):
    """Start, end and outward unit normal of every edge, collinear runs joined."""
    starts, ends, normals = [], [], []
    for polygon in polygons:
        points = snapped(polygon.points)
        points = drop_collinear(points)
        if len(points) < 3:
            continue
        following = np.roll(points, -1, axis=0)
        area = np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
        delta = following - points
        length = np.hypot(delta[:, 0], delta[:, 1])
        keep = length > GRID / 2
        delta = delta[keep] / length[keep, None]
        orientation = 1.0 if area > 0 else -1.0
        starts.append(points[keep])
        ends.append(following[keep])
        normals.append(orientation * np.column_stack([delta[:, 1], -delta[:, 0]]))
    if not starts:
        empty = np.zeros((0, 2))
        return empty, empty, empty
    return np.vstack(starts), np.vstack(ends), np.vstack(normals)


def drop_collinear(points):
    changed = True
    while changed and len(points) >= 3:
        before = np.roll(points, 1, axis=0)
        after = np.roll(points, -1, axis=0)
        cross = ((points[:, 0] - before[:, 0]) * (after[:, 1] - points[:, 1])
                 - (points[:, 1] - before[:, 1]) * (after[:, 0] - points[:, 0]))
        duplicate = np.all(np.abs(points - before) < GRID / 2, axis=1)
        straight = (np.abs(cross) < GRID * GRID) | duplicate
        changed = bool(straight.any())
        if changed:
            index = int(np.argmax(straight))
            points = np.delete(points, index, axis=0)
    return points


def distance_to_edges(points, starts, ends, chunk=4096):
    delta = ends - starts
    length2 = np.maximum(np.sum(delta * delta, axis=1), 1e-18)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk]
        offset = block[:, None, :] - starts[None, :, :]
        t = np.clip(np.sum(offset * delta[None, :, :], axis=2) / length2[None, :], 0.0, 1.0)
        nearest = starts[None, :, :] + t[:, :, None] * delta[None, :, :]
        gap = block[:, None, :] - nearest
        result[first:first + chunk] = np.sqrt(np.min(np.sum(gap * gap, axis=2), axis=1))
    return result


# ============================================================================
# LU.b: distance from N+ active to the nearest substrate tie
# ============================================================================
# N+ active, substrate ties and the p-well follow the kit's own derivations:
# N+ is Activ not pSD (nor nSD block), a tie is Activ and pSD, and the p-well
# is everywhere outside NWell and the PWell block.


def substrate_regions(cell):
    activ = layer_polygons(cell, ACTIV, "Activ")
    psd = layer_polygons(cell, PSD, "pSD")
    nwell = layer_polygons(cell, NWELL, "NWell")
    nsd_block = layer_polygons(cell, NSD_BLOCK, "nSD block", required=False)
    pwell_block = layer_polygons(cell, PWELL_BLOCK, "PWell block", required=False)

    outside = merge(nwell + pwell_block)
    n_plus = subtract(subtract(activ, merge(psd + nsd_block)), outside)
    ties = subtract(intersect(activ, psd), outside)
    if not n_plus:
        raise MeasurementError(f"cell {cell.name} has no N+ active outside NWell")
    if not ties:
        raise MeasurementError(f"cell {cell.name} has no substrate tie (P+ active outside NWell)")
    return n_plus, ties


def sample_region(polygons, step):
    samples = []
    for polygon in polygons:
        points = np.asarray(polygon.points, dtype=float)
        samples.append(points)

        # boundary
        following = np.roll(points, -1, axis=0)
        for start, end in zip(points, following):
            count = int(math.ceil(np.hypot(*(end - start)) / step))
            if count > 1:
                t = np.arange(1, count)[:, None] / count
                samples.append(start + t * (end - start))

        # interior
        (x0, y0), (x1, y1) = polygon.bounding_box()
        xs = np.arange(x0 + step / 2, x1, step)
        ys = np.arange(y0 + step / 2, y1, step)
        if len(xs) and len(ys):
            grid = np.column_stack([c.ravel() for c in np.meshgrid(xs, ys)])
            inside = np.array(gdstk.inside(grid, [polygon]), dtype=bool)
            samples.append(grid[inside])
    return np.vstack(samples)


def lub_distance(cell):
    """Largest distance in um from any point of N+ active to a tie, and where."""
    n_plus, ties = substrate_regions(cell)
    tie_starts = np.vstack([np.asarray(p.points) for p in ties])
    tie_ends = np.vstack([np.roll(np.asarray(p.points), -1, axis=0) for p in ties])

    points = sample_region(n_plus, LUB_STEP_UM)
    distance = distance_to_edges(points, tie_starts, tie_ends)

    # Every point of the region lies within one coarse step of a sample, and
    # the distance is 1-Lipschitz, so the maximum sits near a sample that is
    # within one step of the best. Those are resampled finely, which bounds
    # the error at one fine step.
    best = distance.max()
    near = points[distance >= best - LUB_STEP_UM]
    offsets = np.arange(-LUB_STEP_UM, LUB_STEP_UM + LUB_REFINE_UM / 2, LUB_REFINE_UM)
    patch = np.column_stack([c.ravel() for c in np.meshgrid(offsets, offsets)])
    fine = (near[:, None, :] + patch[None, :, :]).reshape(-1, 2)
    fine = np.unique(np.round(fine / LUB_REFINE_UM) * LUB_REFINE_UM, axis=0)
    fine = fine[np.array(gdstk.inside(fine, n_plus), dtype=bool)]
    if len(fine):
        fine_distance = distance_to_edges(fine, tie_starts, tie_ends)
        if fine_distance.max() > best:
            points, distance = fine, fine_distance
            best = distance.max()

    where = points[int(np.argmax(distance))]
    return float(best), (float(where[0]), float(where[1]))


# ============================================================================
# M1.e and M2.e: space beside a wide line
# ============================================================================
# A line is wide where it survives an opening by half the rule width, taken
# a fraction of the grid wider so that a line exactly at the rule width,
# which the rule's wording leaves out, falls away. Only the opened outline
# that lies on the drawn outline is a side of the line. A pair counts where
# the two sides face each other over a run above the rule's length with no
# metal between them, so a shape hidden behind a nearer one is not judged.


def wide_sides(polygons, width):
    margin = width / 2 + 0.4 * GRID
    eroded = gdstk.offset(polygons, -margin, join="miter", precision=PRECISION)
    if not eroded:
        return []
    wide = gdstk.offset(eroded, margin, join="miter", precision=PRECISION, use_union=True)

    drawn_starts, drawn_ends, drawn_normals = polygon_edges(polygons)
    wide_starts, wide_ends, wide_normals = polygon_edges(wide)
    sides = []
    for start, end, normal in zip(wide_starts, wide_ends, wide_normals):
        direction = (end - start) / np.hypot(*(end - start))
        length = float(np.dot(end - start, direction))
        same = np.sum(drawn_normals * normal, axis=1) > 1 - 1e-9
        offset = np.abs((drawn_starts - start) @ normal) < GRID / 2
        for drawn_start, drawn_end in zip(drawn_starts[same & offset], drawn_ends[same & offset]):
            low, high = sorted([float(np.dot(drawn_start - start, direction)),
                                float(np.dot(drawn_end - start, direction))])
            low, high = max(low, 0.0), min(high, length)
            if high - low > GRID / 2:
                sides.append((start + low * direction, start + high * direction, normal))
    return sides


def free_runs(low, high, blocked):
    runs = []
    cursor = low
    for block_low, block_high in sorted(blocked):
        if block_low > cursor:
            runs.append((cursor, min(block_low, high)))
        cursor = max(cursor, block_high)
        if cursor >= high:
            break
    if cursor < high:
        runs.append((cursor, high))
    return [(a, b) for a, b in runs if b > a]


def facing_pairs(side, starts, ends, normals, run):
    side_start, side_end, normal = side
    direction = np.array([-normal[1], normal[0]])
    a_low, a_high = sorted([float(np.dot(side_start, direction)), float(np.dot(side_end, direction))])

    facing = np.sum(normals * normal, axis=1) < -1 + 1e-9
    gap = (starts - side_start) @ normal
    b_first = starts @ direction
    b_second = ends @ direction
    low = np.maximum(np.minimum(b_first, b_second), a_low)
    high = np.minimum(np.maximum(b_first, b_second), a_high)
    keep = facing & (gap > GRID / 2) & (high - low > run + GRID / 2)
    return [(float(gap[i]), float(low[i]), float(high[i])) for i in np.flatnonzero(keep)]


def wide_space(cell, rule):
    """Least space in um beside a wide line over a long enough run, and where."""
    metal = layer_polygons(cell, rule.layer, rule.layer_name)
    sides = wide_sides(metal, rule.width_um)
    if not sides:
        raise MeasurementError(f"{rule.rule}: cell {cell.name} has no {rule.layer_name} line wider "
                               f"than {rule.width_um} um")
    starts, ends, normals = polygon_edges(metal)
    boxes = [polygon.bounding_box() for polygon in metal]

    candidates = []
    for side in sides:
        for gap, low, high in facing_pairs(side, starts, ends, normals, rule.run_um):
            candidates.append((gap, low, high, side))
    candidates.sort(key=lambda item: item[0])

    for gap, low, high, (side_start, _, normal) in candidates:
        direction = np.array([-normal[1], normal[0]])
        base = side_start - np.dot(side_start, direction) * direction
        inset = GRID / 4
        corners = [base + (low + inset) * direction + inset * normal,
                   base + (high - inset) * direction + inset * normal,
                   base + (high - inset) * direction + (gap - inset) * normal,
                   base + (low + inset) * direction + (gap - inset) * normal]
        corridor = gdstk.Polygon(corners)
        (cx0, cy0), (cx1, cy1) = corridor.bounding_box()
        nearby = [polygon for polygon, ((x0, y0), (x1, y1)) in zip(metal, boxes)
                  if x0 < cx1 and x1 > cx0 and y0 < cy1 and y1 > cy0]
        blocked = []
        for piece in intersect([corridor], nearby):
            along = np.asarray(piece.points) @ direction
            blocked.append((float(along.min()), float(along.max())))
        for run_low, run_high in free_runs(low, high, blocked):
            if run_high - run_low > rule.run_um + GRID / 2:
                middle = base + 0.5 * (run_low + run_high) * direction
                return gap, (float(middle[0]), float(middle[1]))

    raise MeasurementError(f"{rule.rule}: no {rule.layer_name} line wider than {rule.width_um} um in cell "
                           f"{cell.name} has a neighbour over a parallel run above {rule.run_um} um")


# ============================================================================
# Command line
# ============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atalis_sram.kit_rules",
                                     description="LU.b distance and wide-metal space on a layout")
    parser.add_argument("gds", nargs="?", default="build/gds/sram_tile.gds")
    parser.add_argument("--cell", default="sram_tile")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            check_netlist(args.netlist, args.cell)
        cell = load_cell(args.gds, args.cell)
    except MeasurementError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 1

    failed = False
    measurements = [("lub_distance_um", lambda: lub_distance(cell))]
    measurements += [(rule.figure, lambda rule=rule: wide_space(cell, rule)) for rule in WIDE_RULES]
    for figure, measure in measurements:
        try:
            value, (x, y) = measure()
        except MeasurementError as error:
            print(f"kit_rules: error: {figure}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {value:.3f}")
        print(f"kit_rules: {figure} taken at ({x:.3f}, {y:.3f}) um", file=sys.stderr)

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
