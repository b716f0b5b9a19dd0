import math
from dataclasses import dataclass, field

from ugvale.params import ROOT, ParamsError, read_table

LOW_SHARE = 0.2
HIGH_SHARE = 0.8
MOST_POINTS = 40
SPAN_TOLERANCE = 1e-3   # units of the edge's own 20% to 80% time
DIRECTIONS = ("rise", "fall")


@dataclass(frozen=True)
class Edge:
    name: str
    cell: str           # the cell whose output edge this is
    load: str           # its load, in words
    load_pf: float
    corner: str         # the corner it was taken at
    direction: str      # its own direction, stored mirrored to a rising edge
    residual_pct: dict = field(hash=False)     # corner name: worst residual
    points: tuple = ()  # (time in units of its 20% to 80% time, share of swing)

    def crossing(self, share):
        return _crossing(self.points, share)

    @property
    def span(self):
        return self.points[-1][0] - self.points[0][0]


def _crossing(points, share):
    """First time at which the rising edge reaches share, between points."""
    for (time, level), (later, next_level) in zip(points, points[1:]):
        if level <= share <= next_level and next_level > level:
            return time + (later - time) * (share - level) / (next_level - level)
    raise ValueError(f"the edge never crosses a share of {share:g}")


def check_points(points, where):
    """The points of a driver edge as a tuple of (time, share), or ParamsError naming what is wrong."""
    where = f"{where}: 'points'"
    if not isinstance(points, (list, tuple)) or not 2 <= len(points) <= MOST_POINTS:
        raise ParamsError(f"{where} must be a list of 2 to {MOST_POINTS} pairs of time and share")
    pairs = []
    for index, pair in enumerate(points):
        if (not isinstance(pair, (list, tuple)) or len(pair) != 2
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in pair)
                or not all(math.isfinite(value) for value in pair)):
            raise ParamsError(f"{where}: point {index} must be a pair of numbers, not {pair!r}")
        pairs.append((float(pair[0]), float(pair[1])))
    if pairs[0][0] != 0.0:
        raise ParamsError(f"{where}: the first time must be 0.0, not {pairs[0][0]!r}")
    if pairs[0][1] != 0.0 or pairs[-1][1] != 1.0:
        raise ParamsError(f"{where}: shares must run from exactly 0.0 to exactly 1.0, "
                          f"not {pairs[0][1]!r} to {pairs[-1][1]!r}")
    for index, ((time, share), (later, next_share)) in enumerate(zip(pairs, pairs[1:]), start=1):
        if later <= time:
            raise ParamsError(f"{where}: times must rise strictly, but point {index} is at {later!r} "
                              f"after {time!r}")
        if next_share < share:
            raise ParamsError(f"{where}: shares must never fall, but point {index} is at {next_share!r} "
                              f"after {share!r}")
    span = _crossing(pairs, HIGH_SHARE) - _crossing(pairs, LOW_SHARE)
    if abs(span - 1.0) > SPAN_TOLERANCE:
        raise ParamsError(f"{where}: the {LOW_SHARE:.0%} to {HIGH_SHARE:.0%} time must be 1.0 unit "
                          f"within {SPAN_TOLERANCE:g}, not {span:.6g}")
    return tuple(pairs)


def _text(table, key, where):
    value = table[key]
    # The Liberty header quotes it
    if not isinstance(value, str) or not value.strip() or any(letter in value for letter in '"\\\n'):
        raise ParamsError(f"{where}: '{key}' must be a line of text without quotes, not {value!r}")
    return value


def _finite(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def load_edge(name, path=ROOT / "params" / "characterise.toml"):
    """The driver edge of [edge.NAME]."""
    where = f"{path}: [edge.{name}]"
    edges = read_table(path).get("edge")
    table = edges.get(name) if isinstance(edges, dict) else None
    if not isinstance(table, dict):
        raise ParamsError(f"{where} table is missing")
    for key in ("cell", "load", "load_pf", "corner", "direction", "residual_pct", "points"):
        if key not in table:
            raise ParamsError(f"{where}: '{key}' is missing")

    load_pf = _finite(table["load_pf"], "load_pf", where)
    if load_pf <= 0:
        raise ParamsError(f"{where}: 'load_pf' must be positive, not {table['load_pf']!r}")
    direction = _text(table, "direction", where)
    if direction not in DIRECTIONS:
        raise ParamsError(f"{where}: 'direction' must be rise or fall, not {direction!r}")
    corner = _text(table, "corner", where)
    residual = table["residual_pct"]
    if not isinstance(residual, dict) or not residual:
        raise ParamsError(f"{where}: 'residual_pct' must be a table of corner names and numbers, "
                          f"not {residual!r}")
    residual = {key: _finite(value, f"residual_pct.{key}", where) for key, value in residual.items()}
    if corner not in residual:
        raise ParamsError(f"{where}: 'residual_pct' has no entry for the edge's own corner {corner!r}")

    return Edge(name=name, cell=_text(table, "cell", where), load=_text(table, "load", where), load_pf=load_pf,
                corner=corner, direction=direction, residual_pct=residual,
                points=check_points(table["points"], where))


RAMP = Edge(name="ramp", cell="none", load="none", load_pf=0.0, corner="none", direction="rise",
            residual_pct={}, points=((0.0, 0.0), (5 / 3, 1.0)))


def edge_points(edge, start_ns, slew_ns, low, high):
    """The edge from level low to level high, its first point at start_ns and its 20% to 80% time slew_ns."""
    first = edge.points[0][0]
    return [(start_ns + (time - first) * slew_ns, low + share * (high - low)) for time, share in edge.points]
