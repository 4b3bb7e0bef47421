import math
import sys

import klayout.db as db

from layout_input import InputError, dbu_steps, flat_region, run

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM = 20.0
SIDES = 512  # circle polygon, at most 0.4 nm beyond the circle at 20 um
BUCKET_UM = 5.0
SCALE = 16  # ties are grown on a 1/16 dbu grid, so rounding the circle's corners costs under 0.1 nm


# N+ AREAS AND TIES
def derive(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise InputError("no Activ (1/0) in the cell, so LU.b cannot be checked")

    # PWell is what lies outside NWell and PWell:block, and nSD:block takes Activ out of N+ as pSD does.
    # The gate area under GatPoly stays in the N+ area, as in the kit's own derivation, because the
    # channel is part of the NMOS active and a gate end far from every tie is as exposed as a far drain.
    outside_pwell = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)
    psd = flat_region(layout, cell, PSD)
    nplus = activ - psd - flat_region(layout, cell, NSD_BLOCK) - outside_pwell
    ties = (activ & psd) - outside_pwell
    return nplus.merged(), ties.merged()


# EUCLIDEAN REACH
def disc(radius):
    # edges tangent to the circle and corners rounded outwards, so the polygon holds the whole circle
    # and the edges facing the axes lie exactly on it
    corner = radius / math.cos(math.pi / SIDES)
    points = []
    for k in range(SIDES):
        angle = (k + 0.5) * 2 * math.pi / SIDES
        x = corner * math.cos(angle)
        y = corner * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x) - 1e-6), x), math.copysign(math.ceil(abs(y) - 1e-6), y)))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disc(max(radius, 1)))


# EXACT DISTANCE
class TieEdges:
    # tie outlines sorted into square buckets, searched ring by ring outwards from a point
    def __init__(self, ties, bucket):
        self.bucket = bucket
        self.buckets = {}
        for edge in ties.edges().each():
            x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
            for i in range(min(x1, x2) // bucket, max(x1, x2) // bucket + 1):
                for j in range(min(y1, y2) // bucket, max(y1, y2) // bucket + 1):
                    self.buckets.setdefault((i, j), []).append((x1, y1, x2, y2))
        columns = [i for i, _ in self.buckets]
        rows = [j for _, j in self.buckets]
        self.span = (min(columns), max(columns), min(rows), max(rows)) if self.buckets else None

    def __bool__(self):
        return self.span is not None

    def nearest_squared(self, point):
        if not self:
            return math.inf
        i, j = math.floor(point.x / self.bucket), math.floor(point.y / self.bucket)
        left, right, bottom, top = self.span
        last = max(abs(i - left), abs(i - right), abs(j - bottom), abs(j - top))
        best = math.inf
        for radius in range(last + 1):
            for key in ring(i, j, radius):
                for edge in self.buckets.get(key, ()):
                    best = min(best, segment_squared(point.x, point.y, *edge))
            # every bucket of the next ring lies at least this far away
            if best <= (radius * self.bucket) ** 2:
                break
        return best


def ring(i, j, radius):
    if radius == 0:
        yield i, j
        return
    for step in range(-radius, radius + 1):
        yield i + step, j - radius
        yield i + step, j + radius
    for step in range(-radius + 1, radius):
        yield i - radius, j + step
        yield i + radius, j + step


def segment_squared(x, y, x1, y1, x2, y2):
    ex, ey = x2 - x1, y2 - y1
    px, py = x - x1, y - y1
    dot = px * ex + py * ey
    length = ex * ex + ey * ey
    if dot <= 0:
        return px * px + py * py
    if dot >= length:
        return (x - x2) ** 2 + (y - y2) ** 2
    cross = px * ey - py * ex
    return cross * cross / length


def farthest(points, tie_edges):
    return max(((point, tie_edges.nearest_squared(point)) for point in points), key=lambda item: item[1])


def candidates(polygon, scale=1):
    # corners, edge middles and box middle
    points = [(edge.p1.x, edge.p1.y) for edge in polygon.each_edge()]
    points += [((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2) for edge in polygon.each_edge()]
    center = polygon.bbox().center()
    if polygon.inside(center):
        points.append((center.x, center.y))
    return [db.DPoint(x / scale, y / scale) for x, y in points]


# CHECK
def check(layout, cell):
    nplus, ties = derive(layout, cell)
    limit = dbu_steps(layout, LIMIT_UM, "the LU.b limit")
    tie_edges = TieEdges(ties, dbu_steps(layout, BUCKET_UM, "the tie bucket"))
    fine = db.ICplxTrans(SCALE)
    nplus_fine = nplus.transformed(fine)
    ties_fine = ties.transformed(fine)
    residual = beyond(nplus_fine, ties_fine, limit * SCALE) if tie_edges else nplus_fine

    places = []
    largest = 0.0
    for area in nplus.each():
        point, squared = farthest(candidates(area), tie_edges)
        parts = list((residual & db.Region(area.transformed(fine))).each()) if not residual.is_empty() else []
        for part in parts:
            part_point, part_squared = farthest(candidates(part, SCALE), tie_edges)
            places.append((part_point, part_squared))
            if part_squared > squared:
                point, squared = part_point, part_squared
        if not parts and squared > limit * limit:
            places.append((point, squared))
        largest = max(largest, squared)

    # An interior point can lie farther than every corner (an N+ strip between two ties), so the
    # figure is narrowed down by growing the ties until nothing is left over.
    if tie_edges and not nplus.is_empty():
        low = math.floor(math.sqrt(largest) * SCALE)
        left = beyond(nplus_fine, ties_fine, math.ceil(math.sqrt(largest) * SCALE))
        if not left.is_empty():
            span = nplus_fine.bbox() + ties_fine.bbox()
            high = math.ceil(math.hypot(span.width(), span.height()))
            areas = nplus_fine.interacting(left)
            near = ties_fine.interacting(db.Region(areas.bbox().enlarged(high, high)))
            while high - low > 1:
                middle = (low + high) // 2
                if beyond(areas, near, middle).is_empty():
                    high = middle
                else:
                    low = middle
            largest = max(largest, (high / SCALE) ** 2)

    return nplus, ties, places, largest


# REPORT
def report(layout, result):
    nplus, ties, places, largest = result
    dbu = layout.dbu
    for point, squared in places:
        reach = f"{math.sqrt(squared) * dbu:.3f} um from the nearest tie" if ties.count() else "no substrate tie in the cell"
        print(f"LU.b violation at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um: {reach}")

    print(f"lu_b_nplus_areas = {nplus.count()}")
    print(f"lu_b_ties = {ties.count()}")
    print(f"lu_b_max_distance_um = {math.sqrt(largest) * dbu:.3f}")
    print(f"lu_b_violations = {len(places)}")
    return 0 if not places else 1


if __name__ == "__main__":
    sys.exit(run("lu_b", check, report))
