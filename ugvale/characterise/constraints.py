import re
from dataclasses import dataclass

from ugvale.characterise.decks import DELAY_PCT, header

# SEARCH
# A constraint is the least margin at which the register still works. The margin grows the easy way
# for every kind: D or RESET_B earlier for setup and recovery, later for hold and removal, a longer
# pulse for a width.
PUSH_OUT = 0.10         # a capture works when its delay stays within this share over the reference
GLITCH_SHARE = 0.10     # removal works when Q stays within this share of the supply of its rail
SETTLED_SHARE = 0.10    # the output at the end lies within this share of the supply of its rail
BRACKET_SHARE = 0.5     # half-width of the first bracket, in reference delays, around the seed
RESOLUTION_SHARE = 0.001    # the bisection stops at this width, in reference delays
EXPANSIONS = 4          # doublings of the bracket on each side before the search gives up
BISECTION_STEPS = 16    # most bisection steps a point may take
STEP_SHARE = 1 / 50     # largest time step, as a share of the register's settle time


@dataclass(frozen=True)
class Kind:
    name: str           # short name for labels
    timing_type: str    # Liberty
    pin: str            # constrained pin
    related: str        # reference pin
    edge: str           # edge of the constrained pin: rise_constraint or fall_constraint
    first_seed: str     # margin of the first point: "zero" or "reference", the reference delay
    state: str = ""     # side state, when the kind is run in more than one


# KINDS
# Stimulus of every kind, in .param expressions of the margin m, the constrained and related
# slews sc and sr, the fast slew sf, the settle time p and the tested edge te of the related pin.
# An edge at a time has its 50% crossing there. The register is brought to its start state before 3p,
# and te lies far enough after it that the margin can reach the settle time plus the constrained edge
# either way.
KINDS = (
    Kind("setup_rise", "setup_rising", "D", "CLK", "rise", "zero"),
    Kind("setup_fall", "setup_rising", "D", "CLK", "fall", "zero"),
    Kind("hold_rise", "hold_rising", "D", "CLK", "rise", "zero"),
    Kind("hold_fall", "hold_rising", "D", "CLK", "fall", "zero"),
    Kind("recovery", "recovery_rising", "RESET_B", "CLK", "rise", "zero"),
    Kind("removal", "removal_rising", "RESET_B", "CLK", "rise", "zero"),
    Kind("width_clk_high", "min_pulse_width", "CLK", "CLK", "rise", "reference"),
    Kind("width_clk_low", "min_pulse_width", "CLK", "CLK", "fall", "reference"),
    Kind("width_reset_clk_low", "min_pulse_width", "RESET_B", "RESET_B", "fall", "reference", "!CLK"),
    Kind("width_reset_clk_high", "min_pulse_width", "RESET_B", "RESET_B", "fall", "reference", "CLK"),
)


def kind(name):
    for item in KINDS:
        if item.name == name:
            return item
    raise KeyError(name)


# EDGES
NUDGE = 1e-6    # units of the edge's 20% to 80% time between points that a cut pulse squeezes together


def _number(value):
    return f"{value:.12g}"


def _edge(time, slew, edge, base, top):
    """The edge from level base to level top with its 50% crossing at time."""
    middle = edge.crossing(0.5)
    return [(f"{time}+({_number(at - middle)})*{slew}", f"{base}+({top}-{base})*{_number(share)}")
            for at, share in edge.points]


def _rise(time, slew, edge):
    return _edge(time, slew, edge, "0", "v")


def _fall(time, slew, edge):
    return _edge(time, slew, edge, "v", "0")


def _share(edge, time):
    points = edge.points
    if time <= points[0][0]:
        return 0.0
    if time >= points[-1][0]:
        return 1.0
    for (at, share), (later, next_share) in zip(points, points[1:]):
        if at <= time <= later:
            return share + (next_share - share) * (time - at) / (later - at)
    raise ValueError(time)


def _inverses(edge, share):
    """Every knot-bounded time at which the edge stands at share: both ends of a flat, else its crossing."""
    times = set()
    points = edge.points
    for (at, level), (later, next_level) in zip(points, points[1:]):
        if level == next_level == share:
            times |= {at, later}
        elif level <= share <= next_level and next_level > level:
            times.add(at + (later - at) * (share - level) / (next_level - level))
    return times


def meeting(edge, apart):
    """Time and share, in units from the rising edge's start, where the rising edge meets the falling
    edge whose 50% crossing lies apart units after its own."""
    low, high = edge.points[0][0], edge.points[-1][0] + apart
    for _ in range(200):
        middle = (low + high) / 2
        if _share(edge, middle) + _share(edge, middle - apart) >= 1.0:
            high = middle
        else:
            low = middle
    return high, _share(edge, high)


def meeting_table(edge):
    """(apart, time, share) at every bend of the meeting point below the edge's span, between which
    both move in straight lines."""
    span = edge.span
    candidates = {0.0, span}
    for at, share in edge.points:
        for other in _inverses(edge, 1.0 - share):
            candidates |= {at - other, other - at}
    aparts = sorted(apart for apart in candidates if 0.0 <= apart <= span)
    table = [(apart, *meeting(edge, apart)) for apart in aparts]
    return [row for index, row in enumerate(table) if index == 0 or row[0] - table[index - 1][0] > 1e-12]


def _piecewise(table, column, beyond):
    """A .param expression of pd that follows one column of the meeting table, and beyond it past the span."""
    expression = beyond
    for (apart, *values), (next_apart, *next_values) in reversed(list(zip(table, table[1:]))):
        value, next_value = values[column], next_values[column]
        slope = (next_value - value) / (next_apart - apart)
        expression = (f"(pd<{_number(next_apart)}?{_number(value)}+(pd-({_number(apart)}))*{_number(slope)}"
                      f":{expression})")
    return expression


def meeting_params(edge, slew):
    """.param lines of pd, pu and pl, the pulse's width, meeting time and meeting share in units of the
    edge's 20% to 80% time."""
    table = meeting_table(edge)
    span = _number(edge.span)
    return [f".param pd={{m/{slew}}}",
            f".param pu={{{_piecewise(table, 0, f'({span}+pd)/2')}}}",
            f".param pl={{{_piecewise(table, 1, '1')}}}"]


def _pulse(time, slew, high, edge):
    """A pulse whose 50% crossings lie m apart from time on. Where m is under the edge's span, the
    rising and falling edges are cut where they meet, so it never reaches the far rail."""
    base, top = ("0", "v") if high else ("v", "0")
    count = len(edge.points)
    start = f"{time}-({_number(edge.crossing(0.5))})*{slew}"

    def point(units, share):
        return f"{start}+({units})*{slew}", f"{base}+({top}-{base})*({share})"

    rising = [point(f"min({_number(at)},pu-{count - index}*{NUDGE:g})", f"min({_number(share)},pl)")
              for index, (at, share) in enumerate(edge.points)]
    falling = [point(f"max(pd+{_number(at)},pu+{index + 1}*{NUDGE:g})", f"min({_number(1 - share)},pl)")
               for index, (at, share) in enumerate(edge.points)]
    return rising + [point("pu", "pl")] + falling


def _clock_pulse(edge):
    """One clock pulse with fast edges, from p/2 to 1.5p, that stores D."""
    return _rise("p/2", "sf", edge) + _fall("1.5*p", "sf", edge)


def _released(edge):
    return _rise("p/4", "sf", edge)


def stimulus(item, edge):
    """PWL points of D, CLK and RESET_B, and the stored bit before te and after it."""
    te = "te"
    low = [("0", "0")]
    high = [("0", "v")]
    name = item.name
    if name == "setup_rise":
        waves = {"D": low + _rise(f"{te}-m", "sc", edge), "CLK": low + _rise(te, "sr", edge),
                 "RESET_B": low + _released(edge)}
        q = (0, 1)
    elif name == "setup_fall":
        waves = {"D": high + _fall(f"{te}-m", "sc", edge), "CLK": low + _clock_pulse(edge) + _rise(te, "sr", edge),
                 "RESET_B": low + _released(edge)}
        q = (1, 0)
    elif name == "hold_rise":
        waves = {"D": high + _fall("2.5*p", "sf", edge) + _rise(f"{te}+m", "sc", edge),
                 "CLK": low + _clock_pulse(edge) + _rise(te, "sr", edge), "RESET_B": low + _released(edge)}
        q = (1, 0)
    elif name == "hold_fall":
        waves = {"D": low + _rise("2.5*p", "sf", edge) + _fall(f"{te}+m", "sc", edge),
                 "CLK": low + _rise(te, "sr", edge), "RESET_B": low + _released(edge)}
        q = (0, 1)
    elif name == "recovery":
        waves = {"D": high, "CLK": low + _rise(te, "sr", edge), "RESET_B": low + _rise(f"{te}-m", "sc", edge)}
        q = (0, 1)
    elif name == "removal":
        waves = {"D": high, "CLK": low + _rise(te, "sr", edge), "RESET_B": low + _rise(f"{te}+m", "sc", edge)}
        q = (0, 0)
    elif name == "width_clk_high":
        waves = {"D": high, "CLK": low + _pulse(te, "sr", True, edge), "RESET_B": low + _released(edge)}
        q = (0, 1)
    elif name == "width_clk_low":
        # The first edge stores 0, D rises while CLK is high, and the low pulse ends at te
        waves = {"D": low + _rise("2*p", "sf", edge),
                 "CLK": low + _rise("p/2", "sf", edge) + _pulse(f"{te}-m", "sr", False, edge),
                 "RESET_B": low + _released(edge)}
        q = (0, 1)
    elif name in ("width_reset_clk_low", "width_reset_clk_high"):
        clock = _clock_pulse(edge) if item.state == "!CLK" else _rise("p/2", "sf", edge)
        waves = {"D": high, "CLK": low + clock, "RESET_B": low + _released(edge) + _pulse(te, "sr", False, edge)}
        q = (1, 0)
    else:
        raise KeyError(name)
    return waves, q


def _pwl(points):
    return "pwl(" + " ".join(f"{{{time}}} {{{level}}}" for time, level in points) + ")"


def _trigger(item, edge):
    """The related pin's edge at te, as a measure's trig, and the time after which it is the first."""
    if item.name == "width_clk_low":
        return "rise", "te_s - m_s/2"
    lead = f"te_s - {_number(edge.crossing(0.5))}*sr_s"
    if item.related == "RESET_B":
        return "fall", lead
    return "rise", lead


# DECK
def search_deck(cell, ports, item, corner, points, fast_slew, settle_ns, load_pf, netlist, edge, first_seed_ns=None):
    """One deck that searches every point of a constraint table, each seeded from its neighbour.

    points is a list of (row, column, constrained slew, related slew) in ns. A point is seeded from
    the one before it in its row, the first of a row from the first of the row before, and the first
    point from first_seed_ns or, without it, from the kind's own start. The deck
    prints a CONSTRAINT line for each point found, and stops at the first that is not, with an
    UNMEASURED line that gives the reason.
    """
    vdd = corner.vdd
    waves, (q_start, q_end) = stimulus(item, edge)
    lines = [f"* {cell} {item.name}, {corner.name}"]
    lines += header(cell, ports, corner, netlist)
    lines.append(".param m=1n sc=1n sr=1n sf=1n p=10n te=40n v=" + f"{vdd:g}")
    if item.timing_type == "min_pulse_width":
        lines += meeting_params(edge, "sr")
    for pin in ("D", "CLK", "RESET_B"):
        lines.append(f"v{pin} {pin} 0 {_pwl(waves[pin])}")
    lines.append(f"cload Q 0 {load_pf * 1e-12:.6g}")

    edge_word, trigger_after = _trigger(item, edge)
    q_edge = "rise" if q_end > q_start else "fall"
    half = vdd * DELAY_PCT / 100
    removal = item.name == "removal"
    settle_s = settle_ns * 1e-9
    span = _number(edge.span)
    # The margin reaches past the end of the related edge's tail either way, because a slow clock edge
    # can store D, and hold Q short of its rail, well after its 50% crossing
    tail = _number(edge.span - edge.crossing(0.5))
    if first_seed_ns is not None:
        first_seed = f"{first_seed_ns * 1e-9:.6g}"
    else:
        first_seed = "0" if item.first_seed == "zero" else "reference"
    lines += [
        ".control",
        "set noaskquit",
        f"let vdd = {vdd:g}",
        f"let q_end_level = {q_end * vdd:g}",
        f"let band = {SETTLED_SHARE * vdd:g}",
        f"let glitch = {GLITCH_SHARE * vdd:g}",
        f"let settle_s = {settle_s:.6g}",
        "let going = 1",
        *(f"let found_{row}_{column} = 0" for row, column, _, _ in points),
        # Every vector used inside the loop is made here, in the constant plot, so it outlives each run
        *(f"let {name} = 0" for name in (
            "m_s", "sc_s", "sr_s", "sf_s", "te_s", "stop_s", "end_s", "after_s", "step_s",
            "reach", "bottom", "reference", "limit", "low", "high", "span", "phase", "coming", "grown_low",
            "grown_high", "grow", "steps", "runs", "passes", "settled", "delay_s", "peak", "seed_first")),
    ]
    for index, (row, column, constrained, related) in enumerate(points):
        if index == 0:
            seed = "seed_first"
        elif column > 0:
            seed = f"found_{row}_{column - 1}"
        else:
            seed = f"found_{row - 1}_{column}"
        lines += [
            f"* POINT {row} {column}: {item.pin} slew {constrained:g} ns, {item.related} slew {related:g} ns",
            "if going",
            f"  let sc_s = {constrained * 1e-9:.6g}",
            f"  let sr_s = {related * 1e-9:.6g}",
            f"  let sf_s = {fast_slew * 1e-9:.6g}",
            f"  let reach = settle_s + {span}*sc_s + {tail}*sr_s",
            f"  let te_s = 3*settle_s + reach + {span}*sr_s",
            f"  let stop_s = te_s + reach + settle_s + {span}*sc_s",
            "  let end_s = stop_s - settle_s/10",
            # A pulse is never narrower than a thousandth of the fast edge; other margins may be negative
            f"  let bottom = {f'{span}*sf_s*1e-3' if item.timing_type == 'min_pulse_width' else '-reach'}",
            f"  let step_s = settle_s*{STEP_SHARE:.6g}",
            "  alterparam sc = $&sc_s",
            "  alterparam sr = $&sr_s",
            "  alterparam sf = $&sf_s",
            "  alterparam te = $&te_s",
            "  alterparam p = $&settle_s",
            "  let phase = 0",
            "  let steps = 0",
            "  let runs = 0",
            "  let grown_low = 0",
            "  let grown_high = 0",
            "  let grow = 1",
            "  let limit = 1",
            "  while phase lt 4",
            "    if phase eq 0",
            "      let m_s = reach",
            "    end",
            "    if phase eq 1",
            "      let m_s = low",
            "    end",
            "    if phase eq 2",
            "      let m_s = high",
            "    end",
            "    if phase eq 3",
            "      let m_s = (low + high)/2",
            "    end",
            # RUN
            "    alterparam m = $&m_s",
            "    reset",
            "    tran $&step_s $&stop_s 0 $&step_s",
            "    let runs = runs + 1",
            f"    let after_s = {trigger_after}",
            "    meas tran q_last find v(Q) at=$&end_s",
            "    let settled = abs(q_last - q_end_level) lt band",
            "    let passes = 0",
        ]
        if removal:
            lines += [
                "    meas tran q_peak max v(Q) from=$&after_s to=$&end_s",
                "    let peak = q_peak",
                "    let passes = settled and peak lt glitch",
            ]
        else:
            lines += [
                "    if settled",
                f"      meas tran q_delay trig v({item.related}) val={half:.6g} td=$&after_s {edge_word}=1 "
                f"targ v(Q) val={half:.6g} td=$&after_s {q_edge}=1",
                "      let delay_s = q_delay",
                "      let passes = delay_s le limit",
                "    end",
            ]
        lines += [
            "    destroy all",
            # REFERENCE
            "    let coming = phase",
            "    if phase eq 0",
            "      if passes",
            # Removal has no delay to push out, so its bracket follows the settle time
            "        let reference = delay_s" if not removal else "        let reference = settle_s",
            f"        let limit = {1 + PUSH_OUT:g}*reference",
            f"        let span = {BRACKET_SHARE:g}*reference",
            f"        let seed_first = {first_seed}",
            f"        let low = {seed} - span",
            f"        let high = {seed} + span",
            "        if low lt bottom",
            "          let low = bottom",
            "        end",
            "        if high gt reach",
            "          let high = reach",
            "        end",
            "        let coming = 1",
            "      else",
            f"        echo UNMEASURED {row} {column} the reference run at a margin of $&reach s does not work",
            "        let coming = 5",
            "      end",
            "    end",
            # BRACKET: the low end must fail and the high end work, else the bracket grows
            "    if phase eq 1",
            "      if passes",
            "        let high = low",
            "        let grown_low = grown_low + 1",
            f"        if grown_low gt {EXPANSIONS} or low le bottom",
            f"          echo UNMEASURED {row} {column} the bracket holds no crossing: it works down to $&low s",
            "          let coming = 5",
            "        else",
            "          let grow = 2*grow",
            "          let low = low - span*grow",
            "          if low lt bottom",
            "            let low = bottom",
            "          end",
            "        end",
            "      else",
            "        let coming = 2",
            "      end",
            "    end",
            "    if phase eq 2",
            "      if passes",
            "        let coming = 3",
            "      else",
            "        let low = high",
            "        let grown_high = grown_high + 1",
            f"        if grown_high gt {EXPANSIONS} or high ge reach",
            f"          echo UNMEASURED {row} {column} the bracket holds no crossing: it fails up to $&high s",
            "          let coming = 5",
            "        else",
            "          let grow = 2*grow",
            "          let high = high + span*grow",
            "          if high gt reach",
            "            let high = reach",
            "          end",
            "        end",
            "      end",
            "    end",
            # BISECTION
            "    if phase eq 3",
            "      if passes",
            "        let high = m_s",
            "      else",
            "        let low = m_s",
            "      end",
            "      let steps = steps + 1",
            f"      if high - low le {RESOLUTION_SHARE:g}*reference",
            "        let coming = 4",
            "      else",
            f"        if steps ge {BISECTION_STEPS}",
            f"          echo UNMEASURED {row} {column} the bisection did not close in {BISECTION_STEPS} steps",
            "          let coming = 5",
            "        end",
            "      end",
            "    end",
            "    let phase = coming",
            "  end",
            "  if phase eq 4",
            f"    let found_{row}_{column} = high",
            f"    echo CONSTRAINT {row} {column} $&high $&reference $&runs",
            "  else",
            "    let going = 0",
            "  end",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# PARSING
class ConstraintError(Exception):
    pass


_LINE = re.compile(r"^(CONSTRAINT|UNMEASURED)\s+(\d+)\s+(\d+)\s+(.*)$")


def parse_search(log_text, points, label):
    """Constraint in ns, reference delay in ns and run count of every point, or the deck's reason."""
    expected = {(row, column) for row, column, _, _ in points}
    found = {}
    for line in log_text.splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        word, row, column, rest = match.groups()
        key = int(row), int(column)
        if key not in expected:
            raise ConstraintError(f"{label}: point {key} is not on the grid: '{line.strip()}'")
        if word == "UNMEASURED":
            raise ConstraintError(f"{label}: point {key}: {rest}")
        fields = rest.split()
        try:
            value, reference, runs = float(fields[0]), float(fields[1]), int(float(fields[2]))
        except (IndexError, ValueError):
            raise ConstraintError(f"{label}: unparsed line '{line.strip()}'") from None
        if len(fields) != 3:
            raise ConstraintError(f"{label}: unparsed line '{line.strip()}'")
        found[key] = (value * 1e9, reference * 1e9, runs)
    if set(found) != expected:
        missing = sorted(expected - set(found))
        raise ConstraintError(f"{label}: {len(missing)} points have no constraint, first {missing[0]}")
    return found
