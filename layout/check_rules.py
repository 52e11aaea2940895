"""Layout rule check on a GDS: substrate-tie reach (LU.b) and wide-metal spacing"""

import argparse
import gzip
import math
import pathlib
import sys

import klayout.db as db

# kit layers (layer, datatype), as in the kit's DRC deck layers_def.drc
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b: max. space from any portion of N+ Activ inside PWell to a pSD-PWell tie
TIE_REACH_UM = 20.0

# name, metal, layer, wider than (um), parallel run above (um), min. space (um), (name, layer) not checked
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22, None),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60, None),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24, None),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.60, None),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24, None),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.60, None),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24, None),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.60, None),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24, None),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.60, None),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, ("IND", IND)),
]

LOCATIONS_SHOWN = 5
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


class RuleResult:
    def __init__(self, name, description):
        self.name = name
        self.description = description
        self.violations = 0
        self.worst_um = None
        self.notes = []
        self.locations = []


# reading the layout
def gds_head(path):
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head[:2] == b"\x1f\x8b":
        try:
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
        except (OSError, EOFError) as error:
            raise CheckError(f"unreadable compressed file {path}: {error}")
    return head


def load_top_cell(path, top_name):
    if not path.exists():
        raise CheckError(f"no such file: {path}")
    if not path.is_file():
        raise CheckError(f"not a file: {path}")
    if path.stat().st_size == 0:
        raise CheckError(f"empty file: {path}")
    if gds_head(path) != GDS_HEADER:
        raise CheckError(f"not a GDS file (no GDS header record): {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS {path}: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"no cell named {top_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        shown = ", ".join(names[:8]) + (f" and {len(names) - 8} more" if len(names) > 8 else "")
        raise CheckError(f"several top cells in {path} ({shown}); choose one with --top")
    return layout, tops[0]


class FlatLayers:
    """the top cell's shapes, flattened and merged, one region a layer, each read once"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(layer[0], layer[1])
            if index is None:
                self.regions[layer] = db.Region()
            else:
                self.regions[layer] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.regions[layer]


# geometry helpers
def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def within_reach(ties, reach):
    """all points within reach (dbu) of a tie: each convex part grown by reach with round corners"""
    if reach <= 0:
        return ties
    # corners as arcs centred on the tie's corners, chords within a quarter dbu of the circle
    sides = 4 * math.ceil(math.pi / math.acos(1.0 - 0.25 / reach) / 4) if reach > 1 else 8
    pieces = db.Region()
    for tie in ties.each():
        for piece in tie.decompose_convex():
            pieces.insert(db.Polygon(piece).sized(reach, 5).round_corners(0, reach, sides))
    return pieces.merged()


def beyond_reach(area, ties, reach):
    """the parts of area farther than reach (dbu) from every tie"""
    return area - within_reach(ties, reach)


def farthest_distance(area, ties, near, far):
    """least reach (dbu) covering all of area, by bisection: area is out of reach at near, within at far"""
    while far - near > 1:
        middle = (near + far) // 2
        # only ties within far of the area can be the nearest to a point of it
        nearby = ties.interacting(area.sized(far))
        outside = beyond_reach(area, nearby, middle)
        if outside.is_empty():
            far = middle
        else:
            near, area = middle, outside
    return far


def reach_bound(area, ties):
    box = area.bbox() + ties.bbox()
    return int(math.ceil(math.hypot(box.width(), box.height()))) + 1


def point_text(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


# LU.b
def check_tie_reach(layout, layers):
    result = RuleResult(
        "LU.b",
        f"every part of N+ Activ in PWell (outside NWell and PWell:block) within {TIE_REACH_UM} um"
        " of a substrate tie (P+ Activ in PWell)",
    )
    activ = layers.region(ACTIV)
    if activ.is_empty():
        raise CheckError("no Activ (1/0) shapes in the top cell: LU.b cannot run")
    psd = layers.region(PSD)
    nsd = layers.region(NSD)
    nsd_block = layers.region(NSD_BLOCK)
    no_pwell = layers.region(NWELL) | layers.region(PWELL_BLOCK)

    # derived layers: N+ is Activ under nSD or outside pSD and nSD:block; the gate stays part of it
    n_active = ((activ - (psd | nsd_block)) | (activ & nsd)) - no_pwell
    ties = (activ & psd) - no_pwell
    if n_active.is_empty():
        result.notes.append("no N+ Activ in PWell: nothing to reach")
        return result

    shapes = list(n_active.each())
    if ties.is_empty():
        result.notes.append("no substrate tie (P+ Activ in PWell) in the top cell")
        result.violations = len(shapes)
        result.worst_um = math.inf
        for shape in shapes[:LOCATIONS_SHOWN]:
            result.locations.append(f"N+ Activ at {point_text(layout, shape.bbox().center())} has no tie")
        return result

    # hazard: the reach is a true (round) distance; sized() would give square corners, and the
    # kit's deck passes a whole N+ shape once any part of it is in reach, so it is not used here
    reach = to_dbu(layout, TIE_REACH_UM)
    bound = reach_bound(n_active, ties)
    outside = beyond_reach(n_active, ties, reach)
    if outside.is_empty():
        result.worst_um = farthest_distance(n_active, ties, -1, reach) * layout.dbu
        return result
    result.worst_um = farthest_distance(n_active, ties, reach, bound) * layout.dbu

    # every N+ shape with a part out of reach is one violation
    failing = list(n_active.overlapping(outside).each())
    result.violations = len(failing)
    for shape in failing[:LOCATIONS_SHOWN]:
        piece = db.Region(shape)
        distance = farthest_distance(piece, ties, reach, reach_bound(piece, ties)) * layout.dbu
        far_part = (piece & outside).bbox().center()
        result.locations.append(
            f"N+ Activ near {point_text(layout, far_part)} reaches {distance:.3f} um from the nearest tie"
        )
    return result


# wide-metal spacing
def line_key(edge):
    """the straight line an edge lies on: the same for every edge on that line"""
    step = math.gcd(edge.dx(), edge.dy())
    dx, dy = edge.dx() // step, edge.dy() // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * edge.p1.x - dx * edge.p1.y


def position(point, key):
    return point.x * key[0] + point.y * key[1]


def wide_side_index(wide, metal):
    """the sides of the wide parts that are metal edges, by the line they lie on"""
    index = {}
    for side in (wide.edges() & metal.edges()).each():
        index.setdefault(line_key(side), []).append(side)
    return index


def segment(edge):
    return (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)


def projection(piece, onto):
    """length of piece projected onto the segment onto, within its extent"""
    (x1, y1), (x2, y2) = onto
    length = math.hypot(x2 - x1, y2 - y1)
    if length == 0:
        return 0.0
    along = [((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length for x, y in piece]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def run_length(first, second):
    """parallel run of two segments: the projection of one onto the other, the longer way"""
    return max(projection(first, second), projection(second, first))


def wide_run(edge, other, index):
    """the longest run of a wide side, taken along edge, beside the segment other"""
    if edge.is_degenerate():
        return 0.0
    key = line_key(edge)
    begin, end = position(edge.p1, key), position(edge.p2, key)
    longest = 0.0
    for side in index.get(key, []):
        ends = position(side.p1, key), position(side.p2, key)
        low, high = max(min(begin, end), min(ends)), min(max(begin, end), max(ends))
        if high <= low:
            continue
        part = []
        for place in (low, high):
            fraction = (place - begin) / (end - begin)
            part.append((edge.p1.x + fraction * edge.dx(), edge.p1.y + fraction * edge.dy()))
        longest = max(longest, run_length(part, other))
    return longest


def wide_gaps(metal, wide, index, space, run_limit):
    """metal spaces under space with a wide side running more than run_limit along them (dbu)"""
    # hazard: a two-layer check of metal against its own wide parts, as the kit's deck does it,
    # lets the coincident edges shield each other and misses a gap between two wide lines
    pairs = metal.space_check(space, min_projection=run_limit + 1).interacting(wide)
    found = []
    for pair in pairs.each():
        first, second = segment(pair.first), segment(pair.second)
        if max(wide_run(pair.first, second, index), wide_run(pair.second, first, index)) > run_limit + 1e-6:
            found.append(pair)
    return found


def check_spacing(layout, layers, rule):
    name, metal_name, layer, wide_um, run_um, space_um, excluded = rule
    description = (
        f"{metal_name} beside a line wider than {wide_um} um over a parallel run above {run_um} um:"
        f" space at least {space_um} um"
    )
    if excluded:
        description += f" (not checked within {excluded[0]})"
    result = RuleResult(name, description)
    metal = layers.region(layer)
    if metal.is_empty():
        result.notes.append(f"no {metal_name} shapes")
        return result

    # wide parts: what survives shrinking by half the width and growing back, as the kit derives them
    source = metal - layers.region(excluded[1]) if excluded else metal
    half = to_dbu(layout, wide_um / 2)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        result.notes.append(f"no {metal_name} line wider than {wide_um} um")
        return result

    index = wide_side_index(wide, metal)
    run_limit = to_dbu(layout, run_um)
    space = to_dbu(layout, space_um)
    # spaces up to twice the limit, for the worst figure; those under the limit violate
    nearby = wide_gaps(metal, wide, index, 2 * space, run_limit)
    if nearby:
        result.worst_um = min(pair.distance() for pair in nearby) * layout.dbu
    else:
        result.notes.append(f"no space under {2 * space_um:.2f} um beside a wide line")
    violating = [pair for pair in nearby if pair.distance() < space]
    if not violating:
        return result
    markers = db.Region()
    for pair in violating:
        markers.insert(pair.polygon(1))
    markers.merge()
    result.violations = markers.count()
    for marker in list(markers.each())[:LOCATIONS_SHOWN]:
        inside = [pair for pair in violating if pair.polygon(1).bbox().inside(marker.bbox())]
        distance = min(pair.distance() for pair in inside) * layout.dbu
        run = max(run_length(segment(pair.first), segment(pair.second)) for pair in inside) * layout.dbu
        result.locations.append(
            f"gap at {point_text(layout, marker.bbox().center())}: space {distance:.3f} um along {run:.3f} um"
        )
    return result


# report
def figure_text(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def print_result(result):
    print(f"{result.name}: {result.description}")
    for note in result.notes:
        print(f"{result.name}: {note}")
    print(f"{result.name} violations = {result.violations}")
    print(f"{result.name} worst_um = {figure_text(result.worst_um)}")
    for location in result.locations:
        print(f"{result.name}   {location}")
    if result.violations > len(result.locations):
        print(f"{result.name}   ... {result.violations - len(result.locations)} more")


def run_checks(path, top_name):
    layout, cell = load_top_cell(path, top_name)
    print(f"rules: {path}, top cell {cell.name}, grid {layout.dbu:g} um")
    layers = FlatLayers(layout, cell)
    metals = set(rule[2] for rule in SPACING_RULES)
    if all(layers.region(layer).is_empty() for layer in metals):
        raise CheckError("no Metal1 to TopMetal2 shapes in the top cell: spacing rules cannot run")
    results = [check_tie_reach(layout, layers)]
    results += [check_spacing(layout, layers, rule) for rule in SPACING_RULES]
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    options = parser.parse_args(arguments)
    try:
        results = run_checks(options.gds, options.top)
    except CheckError as error:
        print(f"rules: error: {error}")
        print("rules: FAIL")
        return 2
    for result in results:
        print_result(result)
    failed = [result.name for result in results if result.violations]
    if failed:
        print(f"rules: violated {', '.join(failed)}")
        print("rules: FAIL")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
