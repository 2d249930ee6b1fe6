"""Table index refinement"""

import math
from dataclasses import dataclass, field

from fileadder import liberty

# Most values an index axis may reach
MOST_INDEX = 16

# signoff's bound between points is 5 % or 2 ps, whichever is wider; an interval is halved where
# interpolation across it misses its middle by more than half of that
BOUND_SHARE = 0.05
BOUND_FLOOR = 0.002
MARGIN = 0.5

# Figures judged between points
JUDGED = ("delay", "slew")

# Sides whose shares of the bound differ by less than this blame both axes
TIE = 0.1

# Inserted values carry five significant digits, so that the written index is the simulated one
DIGITS = 5


class RefineError(Exception):
    pass


@dataclass
class Miss:
    edge: str
    name: str
    slew: float
    load: float
    table: float
    simulated: float

    @property
    def share(self):
        """Error over the allowed half bound; above 1 is a miss."""
        return abs(self.table - self.simulated) / allowed(self.simulated)

    def __str__(self):
        return (f"{self.edge} {self.name} at {self.slew:g} ns and {self.load * 1000:g} fF: table "
                f"{self.table * 1000:.4g} ps, ngspice {self.simulated * 1000:.4g} ps")


@dataclass
class Index:
    slews: list
    loads: list
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


def allowed(simulated):
    return MARGIN * max(BOUND_SHARE * abs(simulated), BOUND_FLOOR)


def midpoint(low, high):
    return float(f"{(low + high) / 2:.{DIGITS}g}")


def middles(values):
    return [midpoint(low, high) for low, high in zip(values, values[1:])]


def figure(index, point, edge, name, where):
    try:
        value = index.figures[point][edge][name]
    except KeyError:
        raise RefineError(f"{where}: no {edge} {name} at {point[0]:g} ns and {point[1]:g} pF") from None
    if not math.isfinite(value):
        raise RefineError(f"{where}: {edge} {name} at {point[0]:g} ns and {point[1]:g} pF is {value}")
    return value


def shares(index, checks, where):
    """Interpolation errors at every check point between index values, as Miss records."""
    found = {}
    edges = sorted(index.figures[(index.slews[0], index.loads[0])])
    tables = {(edge, name): [[figure(index, (slew, load), edge, name, where) for load in index.loads]
                             for slew in index.slews]
              for edge in edges for name in JUDGED}
    for point in checks:
        if point[0] in index.slews and point[1] in index.loads:
            continue
        for (edge, name), rows in tables.items():
            simulated = figure(index, point, edge, name, where)
            table = liberty.bilinear(index.slews, index.loads, rows, *point)
            found.setdefault(point, []).append(Miss(edge, name, *point, table, simulated))
    return found


def sides(index, centre):
    """Middles of the four sides of the table cell around a centre point."""
    low, high = neighbours(index.slews, centre[0])
    below, above = neighbours(index.loads, centre[1])
    return [(centre[0], below), (centre[0], above), (low, centre[1]), (high, centre[1])]


def neighbours(axis, value):
    below = max(entry for entry in axis if entry < value)
    return below, min(entry for entry in axis if entry > value)


def worst(errors):
    return {point: max(miss.share for miss in found) for point, found in errors.items()}


def split(index, errors):
    """Middles of the missed slew and load intervals. A side's middle splits its own interval. A centre
    splits an interval only where none of its sides misses, and then the axis whose sides miss more
    (both within TIE), because a centre miss is mostly a side's error seen again."""
    by_point = worst(errors)
    slews, loads = {}, {}

    def mark(axis, value, share):
        axis[value] = max(axis.get(value, 0.0), share)

    for (slew, load), share in by_point.items():
        if share <= 1:
            continue
        between_slews, between_loads = slew not in index.slews, load not in index.loads
        if between_slews and not between_loads:
            mark(slews, slew, share)
        elif between_loads and not between_slews:
            mark(loads, load, share)
        else:
            along_slew, along_slew_too, along_load, along_load_too = (
                by_point.get(point, 0.0) for point in sides(index, (slew, load)))
            along_slew, along_load = max(along_slew, along_slew_too), max(along_load, along_load_too)
            if along_slew > 1 or along_load > 1:
                continue
            if along_slew >= along_load - TIE:
                mark(slews, slew, share)
            if along_load >= along_slew - TIE:
                mark(loads, load, share)
    return slews, loads


def chosen(missed, room):
    """The worst missed interval middles of one axis. A round takes at most half of the room left, so
    that the last values go where misses persist."""
    order = sorted(missed, key=lambda value: (-missed[value], value))
    return order[:max((room + 1) // 2, 0)]


def measured(index, points, measure, where):
    wanted = [point for point in dict.fromkeys(points) if point not in index.figures]
    if not wanted:
        return
    found = measure(wanted)
    for point in wanted:
        if point not in found:
            raise RefineError(f"{where}: no figures at {point[0]:g} ns and {point[1]:g} pF")
        index.figures[point] = found[point]


def refine(measure, slews, loads, where, fixed_loads=False, most=MOST_INDEX):
    """Index of one table. measure takes a list of (slew, load) points and gives, per point, figures
    by output edge; fixed_loads keeps the load axis as given, as a disable arc's table has.

    Each round simulates the index and the centre of every table cell, which is where a timing tool's
    interpolation strays most. Where a centre misses, the middles of its four sides are simulated as
    well, so that the interval at fault is the one halved."""
    index = Index(list(slews), list(loads))
    while True:
        centres = [(slew, load) for slew in middles(index.slews)
                   for load in (index.loads if fixed_loads else middles(index.loads))]
        measured(index, [(slew, load) for slew in index.slews for load in index.loads] + centres, measure, where)
        errors = shares(index, centres, where)
        missed = [point for point, share in worst(errors).items() if share > 1]
        if not fixed_loads and missed:
            middles_of_sides = [side for centre in missed for side in sides(index, centre)]
            measured(index, middles_of_sides, measure, where)
            errors.update(shares(index, middles_of_sides, where))
        index.misses = [miss for found in errors.values() for miss in found if miss.share > 1]
        missed_slews, missed_loads = split(index, errors)
        added_slews = chosen(missed_slews, most - len(index.slews))
        added_loads = chosen(missed_loads, most - len(index.loads))
        if not added_slews and not added_loads:
            return index
        index.slews = sorted(index.slews + added_slews)
        index.loads = sorted(index.loads + added_loads)
