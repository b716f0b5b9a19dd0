import re
from dataclasses import dataclass

from ugvale.characterise.decks import DELAY_PCT, header, ramp_ns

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
# ramps rc and rr, the fast ramp rf, the settle time p and the tested edge te of the related pin.
# The register is brought to its start state before 3p, and te lies far enough after it that the
# margin can reach the settle time plus the constrained ramp either way.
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


def _rise(time, ramp):
    return [(f"{time}-{ramp}/2", "0"), (f"{time}+{ramp}/2", "v")]


def _fall(time, ramp):
    return [(f"{time}-{ramp}/2", "v"), (f"{time}+{ramp}/2", "0")]


def _pulse(time, ramp, high):
    """A pulse whose 50% crossings lie m apart from time on, a triangle when m is under the ramp."""
    base, top = ("0", "v") if high else ("v", "0")
    half = f"min(m,{ramp})/2"
    level = f"{base}+({top}-{base})*(0.5+{half}/{ramp})"
    return [(f"{time}-{ramp}/2", base), (f"{time}+{half}", level),
            (f"{time}+max(m-{half},{half}+{ramp}*1e-3)", level), (f"{time}+m+{ramp}/2", base)]


def _clock_pulse():
    """One clock pulse with fast ramps, from p/2 to 1.5p, that stores D."""
    return _rise("p/2", "rf") + _fall("1.5*p", "rf")


def _released():
    return _rise("p/4", "rf")


def stimulus(item):
    """PWL points of D, CLK and RESET_B, and the stored bit before te and after it."""
    te = "te"
    low = [("0", "0")]
    high = [("0", "v")]
    name = item.name
    if name == "setup_rise":
        waves = {"D": low + _rise(f"{te}-m", "rc"), "CLK": low + _rise(te, "rr"), "RESET_B": low + _released()}
        q = (0, 1)
    elif name == "setup_fall":
        waves = {"D": high + _fall(f"{te}-m", "rc"), "CLK": low + _clock_pulse() + _rise(te, "rr"),
                 "RESET_B": low + _released()}
        q = (1, 0)
    elif name == "hold_rise":
        waves = {"D": high + _fall("2.5*p", "rf") + _rise(f"{te}+m", "rc"),
                 "CLK": low + _clock_pulse() + _rise(te, "rr"), "RESET_B": low + _released()}
        q = (1, 0)
    elif name == "hold_fall":
        waves = {"D": low + _rise("2.5*p", "rf") + _fall(f"{te}+m", "rc"), "CLK": low + _rise(te, "rr"),
                 "RESET_B": low + _released()}
        q = (0, 1)
    elif name == "recovery":
        waves = {"D": high, "CLK": low + _rise(te, "rr"), "RESET_B": low + _rise(f"{te}-m", "rc")}
        q = (0, 1)
    elif name == "removal":
        waves = {"D": high, "CLK": low + _rise(te, "rr"), "RESET_B": low + _rise(f"{te}+m", "rc")}
        q = (0, 0)
    elif name == "width_clk_high":
        waves = {"D": high, "CLK": low + _pulse(te, "rr", True), "RESET_B": low + _released()}
        q = (0, 1)
    elif name == "width_clk_low":
        # The first edge stores 0, D rises while CLK is high, and the low pulse ends at te
        waves = {"D": low + _rise("2*p", "rf"), "CLK": low + _rise("p/2", "rf") + _pulse(f"{te}-m", "rr", False),
                 "RESET_B": low + _released()}
        q = (0, 1)
    elif name in ("width_reset_clk_low", "width_reset_clk_high"):
        clock = _clock_pulse() if item.state == "!CLK" else _rise("p/2", "rf")
        waves = {"D": high, "CLK": low + clock, "RESET_B": low + _released() + _pulse(te, "rr", False)}
        q = (1, 0)
    else:
        raise KeyError(name)
    return waves, q


def _pwl(points):
    return "pwl(" + " ".join(f"{{{time}}} {{{level}}}" for time, level in points) + ")"


def _trigger(item):
    """The related pin's edge at te, as a measure's trig, and the time after which it is the first."""
    if item.name == "width_clk_low":
        return "rise", "te_s - m_s/2"
    if item.related == "RESET_B":
        return "fall", "te_s - rr_s/2"
    return "rise", "te_s - rr_s/2"


# DECK
def search_deck(cell, ports, item, corner, points, fast_slew, settle_ns, load_pf, netlist, first_seed_ns=None):
    """One deck that searches every point of a constraint table, each seeded from its neighbour.

    points is a list of (row, column, constrained slew, related slew) in ns. A point is seeded from
    the one before it in its row, the first of a row from the first of the row before, and the first
    point from first_seed_ns or, without it, from the kind's own start. The deck
    prints a CONSTRAINT line for each point found, and stops at the first that is not, with an
    UNMEASURED line that gives the reason.
    """
    vdd = corner.vdd
    waves, (q_start, q_end) = stimulus(item)
    lines = [f"* {cell} {item.name}, {corner.name}"]
    lines += header(cell, ports, corner, netlist)
    lines.append(".param m=1n rc=1n rr=1n rf=1n p=10n te=40n v=" + f"{vdd:g}")
    for pin in ("D", "CLK", "RESET_B"):
        lines.append(f"v{pin} {pin} 0 {_pwl(waves[pin])}")
    lines.append(f"cload Q 0 {load_pf * 1e-12:.6g}")

    edge, trigger_after = _trigger(item)
    q_edge = "rise" if q_end > q_start else "fall"
    half = vdd * DELAY_PCT / 100
    removal = item.name == "removal"
    settle_s = settle_ns * 1e-9
    ramp_f = ramp_ns(fast_slew) * 1e-9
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
            "m_s", "rc_s", "rr_s", "rf_s", "te_s", "stop_s", "end_s", "after_s", "step_s",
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
        ramp_c = ramp_ns(constrained) * 1e-9
        ramp_r = ramp_ns(related) * 1e-9
        lines += [
            f"* POINT {row} {column}: {item.pin} slew {constrained:g} ns, {item.related} slew {related:g} ns",
            "if going",
            f"  let rc_s = {ramp_c:.6g}",
            f"  let rr_s = {ramp_r:.6g}",
            f"  let rf_s = {ramp_f:.6g}",
            "  let reach = settle_s + rc_s",
            "  let te_s = 3*settle_s + reach + rr_s",
            "  let stop_s = te_s + reach + settle_s + rc_s",
            "  let end_s = stop_s - settle_s/10",
            # A pulse is never narrower than a thousandth of the fast ramp; other margins may be negative
            f"  let bottom = {'rf_s*1e-3' if item.timing_type == 'min_pulse_width' else '-reach'}",
            f"  let step_s = settle_s*{STEP_SHARE:.6g}",
            "  alterparam rc = $&rc_s",
            "  alterparam rr = $&rr_s",
            "  alterparam rf = $&rf_s",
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
                f"      meas tran q_delay trig v({item.related}) val={half:.6g} td=$&after_s {edge}=1 "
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
