import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ugvale.params import ROOT
from ugvale.tiler.array import (BIT, METAL2, METAL3, NAME, VIA1, VIA2, TilerError, check_connections,
                                place_box)

KIT_TECH = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
VARIANT = "()"                  # the nominal capacitances, Magic's extraction style ngspice()
MAGIC_LAYERS = {METAL2: ("Metal2", "allm2", "metal2"), METAL3: ("Metal3", "allm3", "metal3")}
FACTOR = 2.0                    # the hand figure must catch a factor of 2
RAILS = ("VDD", "VSS")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum]?)$", re.IGNORECASE)


class TrackCapacitanceError(TilerError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """Capacitance of one metal to the substrate and to a neighbour on the same metal."""
    area: float         # aF/um2
    perimeter: float    # aF/um of edge
    sidewall: float     # aF um/um, divided by the separation plus the offset
    offset: float       # um


@dataclass(frozen=True)
class NetFigure:
    net: str
    metal3: tuple           # Metal3 boxes of the net
    metal2: tuple           # Metal2 boxes of the net
    terms: dict             # (layer name, term): aF
    extracted_ff: float     # the net in the array less the pins' own capacitance in the cell alone
    rails_ff: float = 0.0   # the part of it to VDD and VSS

    @property
    def hand_ff(self):
        return sum(self.terms.values()) / 1000

    @property
    def ratio(self):
        return self.extracted_ff / self.hand_ff

    @property
    def metal3_length(self):
        return sum(box[2] - box[0] for box in self.metal3)


# KIT CAPACITANCE
def kit_tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TrackCapacitanceError("PDK_ROOT is not set, so the kit's Magic extraction rules cannot be read")
    return Path(root) / KIT_TECH


def extract_section(text, where):
    lines, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not inside and words == ["extract"]:
            inside = True
        elif inside and words == ["end"]:
            return lines
        elif inside:
            lines.append((number, words))
    raise TrackCapacitanceError(f"{where}: no complete extract section")


def read_number(word, where):
    try:
        return float(word)
    except ValueError:
        raise TrackCapacitanceError(f"{where}: '{word}' is not a number") from None


def kit_capacitance(path, layers=tuple(MAGIC_LAYERS), variant=VARIANT):
    """Coefficients of each metal of the kit's Magic extraction rules, nominal variant, and the
    sidewall halo in um."""
    path = Path(path)
    if not path.is_file():
        raise TrackCapacitanceError(f"{path}: no such file")
    lines = extract_section(path.read_text(), path)
    settings, found, active = {}, {}, True
    wanted = {MAGIC_LAYERS[layer][1:]: layer for layer in layers}
    for number, words in lines:
        where = f"{path}:{number}"
        keyword = words[0]
        if keyword == "style" and "style" in settings:
            raise TrackCapacitanceError(f"{where}: a second extraction style, the reader takes one")
        if keyword == "style":
            settings["style"] = (words[1:], where)
        elif keyword == "variants":
            names = "".join(words[1:]).split(",")
            active = names == ["*"] or variant in names
        elif keyword in ("units", "cscale", "sidehalo") and len(words) == 2:
            settings[keyword] = (words[1], where)
        elif active and keyword in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            layer = wanted.get(tuple(words[1:3]))
            if layer is None:
                continue
            values = words[3:]
            if len(values) != (2 if keyword == "defaultsidewall" else 1):
                raise TrackCapacitanceError(f"{where}: cannot read '{' '.join(words)}'")
            if (layer, keyword) in found:
                raise TrackCapacitanceError(f"{where}: a second {keyword} for {MAGIC_LAYERS[layer][0]} "
                                            f"in variant {variant}")
            found[layer, keyword] = [read_number(value, where) for value in values]

    # The values are aF/um2 and aF/um only with units microns and cscale 1
    for key, needed in (("units", "microns"), ("cscale", "1")):
        value = settings.get(key, (None, path))[0]
        if value != needed:
            raise TrackCapacitanceError(f"{path}: the extract section has {key} {value}, the reader needs {needed}")
    if "sidehalo" not in settings:
        raise TrackCapacitanceError(f"{path}: the extract section has no sidehalo")
    halo = read_number(*settings["sidehalo"])

    coefficients = {}
    for layer in layers:
        missing = [keyword for keyword in ("defaultareacap", "defaultperimeter", "defaultsidewall")
                   if (layer, keyword) not in found]
        if missing:
            raise TrackCapacitanceError(f"{path}: no {', '.join(missing)} for {MAGIC_LAYERS[layer][0]} "
                                        f"in variant {variant}")
        (area,), (perimeter,), (sidewall, offset) = (found[layer, keyword] for keyword in
                                                     ("defaultareacap", "defaultperimeter", "defaultsidewall"))
        coefficients[layer] = Coefficients(area, perimeter, sidewall, offset)
    return coefficients, halo


# HAND FIGURE
def overlap(low, high, other_low, other_high):
    return max(0.0, min(high, other_high) - max(low, other_low))


def uncovered(span, covered):
    """Parts of span not yet in the covered intervals."""
    parts = [span]
    for low, high in covered:
        parts = [piece for start, end in parts
                 for piece in ((start, min(end, low)), (max(start, high), end)) if piece[1] - piece[0] > 1e-9]
    return parts


def sidewall_capacitance(box, neighbours, coefficients, halo):
    """Coupling in aF from the four edges of box to the nearest facing neighbour edges within the halo.
    A nearer neighbour hides the part of a farther one behind it, as the field ends on the nearer."""
    left, bottom, right, top = box
    total = 0.0
    sides = (
        ((left, right), lambda other: other[1] - top, lambda other: (other[0], other[2])),      # above
        ((left, right), lambda other: bottom - other[3], lambda other: (other[0], other[2])),   # below
        ((bottom, top), lambda other: other[0] - right, lambda other: (other[1], other[3])),    # right
        ((bottom, top), lambda other: left - other[2], lambda other: (other[1], other[3])),     # left
    )
    for edge, separation, span in sides:
        facing = sorted((separation(other), span(other)) for other in neighbours
                        if 0 < separation(other) <= halo and overlap(*edge, *span(other)) > 0)
        covered = []
        for gap, (low, high) in facing:
            shared = (max(edge[0], low), min(edge[1], high))
            for start, end in uncovered(shared, covered):
                total += coefficients.sidewall * (end - start) / (gap + coefficients.offset)
            covered.append(shared)
    return total


def hand_capacitance(boxes, neighbours, coefficients, halo):
    """Terms of the hand figure in aF, as {(layer name, term): aF}.

    boxes and neighbours map a layer to its boxes in um, the net's own and those of other nets.
    Each box carries area times areacap and perimeter times perimc to the substrate, and sidewall
    coupling to the nearest facing neighbour on its own metal.
    """
    terms = {}
    for layer, own in boxes.items():
        if layer not in coefficients:
            raise TrackCapacitanceError(f"no kit capacitance for layer {layer}")
        name, rule = MAGIC_LAYERS[layer][0], coefficients[layer]
        for index, box in enumerate(own):
            if box[2] <= box[0] or box[3] <= box[1]:
                raise TrackCapacitanceError(f"{name} box {box} has no area")
            for other in own[index + 1:]:
                if overlap(box[0], box[2], other[0], other[2]) > 0 and overlap(box[1], box[3], other[1], other[3]) > 0:
                    raise TrackCapacitanceError(f"{name} boxes {box} and {other} of one net overlap")
        area = sum((box[2] - box[0]) * (box[3] - box[1]) for box in own)
        perimeter = sum(2 * (box[2] - box[0] + box[3] - box[1]) for box in own)
        terms[name, "area"] = area * rule.area
        terms[name, "perimeter"] = perimeter * rule.perimeter
        terms[name, "sidewall"] = sum(sidewall_capacitance(box, neighbours.get(layer, ()), rule, halo)
                                      for box in own)
    return terms


# SHAPES OF ONE NET
def touching(first, second):
    return overlap(first[0], first[2], second[0], second[2]) > 0 and overlap(first[1], first[3], second[1],
                                                                               second[3]) > 0


CONNECTED = {(VIA1, METAL2), (METAL2, VIA2), (VIA2, METAL3)}


def net_shapes(shapes, pin_boxes):
    """The tiler's wiring shapes split by net, as {net: [(layer, box)]}.

    Shapes are joined through their vias, and a group takes the net of the Metal1 pins under its Via1s.
    pin_boxes maps a net to the placed boxes of its Metal1 pins.
    """
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, (layer, box) in enumerate(shapes):
        for second in range(first + 1, len(shapes)):
            other_layer, other = shapes[second]
            if ((layer, other_layer) in CONNECTED or (other_layer, layer) in CONNECTED) and touching(box, other):
                parent[root(first)] = root(second)

    groups = {}
    for index, shape in enumerate(shapes):
        groups.setdefault(root(index), []).append(shape)
    by_net = {}
    for group in groups.values():
        nets = set()
        for layer, box in group:
            if layer == VIA1:
                nets |= {net for net, boxes in pin_boxes.items()
                         if any(pin[0] <= box[0] and box[2] <= pin[2] and pin[1] <= box[1] and box[3] <= pin[3]
                                for pin in boxes)}
        if len(nets) != 1:
            found = ", ".join(sorted(nets)) or "no pin"
            raise TrackCapacitanceError(f"wiring shapes at {group[0][1]} lie on {found}, not one net")
        net = nets.pop()
        if net in by_net:
            raise TrackCapacitanceError(f"the wiring of {net} is in two unconnected pieces")
        by_net[net] = group
    return by_net


def link_nets(table):
    """Nets that join Q of one bit to D of the next, as {net: [(instance, pin)]}."""
    members = {}
    for instance, pin, net in table:
        if instance.startswith("bit"):
            members.setdefault(net, []).append((instance, pin))
    return {net: sorted(pins) for net, pins in members.items()
            if sorted(pin for _, pin in pins) == ["D", "Q"]}


def placed_pins(placed, footprints, height):
    where = {}
    footprint = footprints[BIT]
    for placement in placed:
        if placement.cell == BIT:
            for pin, (box, _) in footprint.pins.items():
                where[placement.instance, pin] = place_box(box, placement.orientation, placement.x, 0.0,
                                                           footprint.width, height)
    return where


# EXTRACTED NETLIST
def capacitors(text, cell):
    """Capacitors of one subcircuit of an extracted netlist, as (node, node, fF).

    Every line that starts with C must read as name, two nodes and a positive value, or the
    reading stops. Other elements are passed over.
    """
    lines, body = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + line[1:].split())
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            body = lines = []
        elif body is not None and keyword.startswith(".ends"):
            break
        elif body is not None:
            lines.append((number, words))
    else:
        raise TrackCapacitanceError(f"{cell}: no complete subcircuit in the netlist")

    found = []
    for number, words in body:
        if not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise TrackCapacitanceError(f"{cell}: line {number} is not a two-node capacitor: {' '.join(words)}")
        match = VALUE.match(words[3])
        if not match:
            raise TrackCapacitanceError(f"{cell}: line {number} has no value in farads: {' '.join(words)}")
        farads = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
        if farads <= 0 or words[1] == words[2]:
            raise TrackCapacitanceError(f"{cell}: line {number} is no capacitor between two nets: "
                                        f"{' '.join(words)}")
        found.append((words[1], words[2], farads * 1e15))
    return found


def net_capacitance(caps, net, cell, only=None):
    """Every capacitor on the net, or those to the nets in only, in fF. One to a rail counts as to
    ground and one to another signal in full, as a quiet neighbour loads the net."""
    touching_net = [(second if first == net else first, value) for first, second, value in caps
                    if net in (first, second)]
    if not touching_net:
        raise TrackCapacitanceError(f"{cell}: no capacitor on net {net}")
    return sum(value for other, value in touching_net if only is None or other in only)


def track_share(array_caps, cell_caps, net, pins, array=NAME, cell=BIT, only=None):
    """The net's capacitance in the array less what its pins carry in the cell alone, in fF."""
    own = sum(net_capacitance(cell_caps, pin, cell, only) for _, pin in pins)
    return net_capacitance(array_caps, net, array, only) - own


# COMPARISON
def compare(hand_ff, extracted_ff, factor=FACTOR, net=""):
    """Ratio of the extracted share to the hand figure. It stops unless both are positive and within
    the factor of each other."""
    if hand_ff <= 0 or extracted_ff <= 0:
        raise TrackCapacitanceError(f"{net}: hand figure {hand_ff:.4f} fF and extracted share "
                                    f"{extracted_ff:.4f} fF must both be positive")
    ratio = extracted_ff / hand_ff
    if not 1 / factor <= ratio <= factor:
        raise TrackCapacitanceError(f"{net}: extracted share {extracted_ff:.4f} fF against hand figure "
                                    f"{hand_ff:.4f} fF, ratio {ratio:.3f} is outside a factor of {factor:g}")
    return ratio


def longest(figures):
    """The figure of the net with the longest Metal3 run."""
    if not figures:
        raise TrackCapacitanceError("no bit-to-bit net")
    return max(figures, key=lambda figure: figure.metal3_length)


# THE PROOF ARRAY
def array_wiring(build, params):
    """Placement, connection table, footprints and wiring shapes of ug_sipo_array, from the tiler."""
    from ugvale.params import load_canvas
    from ugvale.tiler.array import connection_table, load_footprints, placements, template_from_slice, wiring
    from ugvale.tiler.slice import load_slices

    canvas = load_canvas(Path(params) / "canvas.toml")
    template = template_from_slice(load_slices(Path(params) / "slice.toml"))
    footprints = load_footprints(build, template)
    placed, _ = placements(template, {name: footprint.width for name, footprint in footprints.items()},
                           canvas.site)
    table = connection_table(placed)
    shapes, _ = wiring(placed, table, footprints, template, canvas.row_height)
    return placed, table, footprints, shapes, canvas.row_height


def link_figures(placed, table, footprints, shapes, height, array_text, cell_text, tech):
    """Hand figure and extracted share of every bit-to-bit net."""
    check_connections(table, placed)
    coefficients, halo = kit_capacitance(tech)
    pins = placed_pins(placed, footprints, height)
    links = link_nets(table)
    nets = {}
    for instance, pin, net in table:
        if (instance, pin) in pins:
            nets.setdefault(net, []).append(pins[instance, pin])
    by_net = net_shapes(shapes, nets)
    array_caps, cell_caps = capacitors(array_text, NAME), capacitors(cell_text, BIT)
    figures = []
    for net, members in sorted(links.items()):
        if net not in by_net:
            raise TrackCapacitanceError(f"the tiler drew no wiring for {net}")
        own = {layer: [box for shape_layer, box in by_net[net] if shape_layer == layer] for layer in MAGIC_LAYERS}
        others = {layer: [box for shape_layer, box in shapes if shape_layer == layer and box not in own[layer]]
                  for layer in MAGIC_LAYERS}
        terms = hand_capacitance(own, others, coefficients, halo)
        extracted = track_share(array_caps, cell_caps, net, members)
        rails = track_share(array_caps, cell_caps, net, members, only=RAILS)
        figures.append(NetFigure(net, tuple(own[METAL3]), tuple(own[METAL2]), terms, extracted, rails))
    return figures


def describe(figure):
    metal3 = " + ".join(f"{box[2] - box[0]:.3f} x {box[3] - box[1]:.3f}" for box in figure.metal3)
    metal2 = ", ".join(f"{box[3] - box[1]:.3f}" for box in figure.metal2)
    terms = ", ".join(f"{layer} {term} {value / 1000:.4f}" for (layer, term), value in figure.terms.items())
    return (f"{figure.net}: Metal3 {metal3} um, Metal2 stubs {metal2} um; hand {figure.hand_ff:.4f} fF "
            f"({terms}), extracted share {figure.extracted_ff:.4f} fF ({figure.rails_ff:.4f} fF of it to the "
            f"rails), ratio {figure.ratio:.3f}")


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="bit-to-bit track capacitance of ug_sipo_array against a hand "
                                                 "figure from its drawn length")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--params", type=Path, default=ROOT / "params")
    parser.add_argument("--tech", type=Path)
    arguments = parser.parse_args(argv)
    extracted = arguments.build / "extracted"
    try:
        texts = []
        for cell in (NAME, BIT):
            path = extracted / f"{cell}.spice"
            if not path.is_file():
                raise TrackCapacitanceError(f"{path} missing; run signoff extract signoff/ugvale.toml {NAME} {BIT}")
            texts.append(path.read_text())
        wired = array_wiring(arguments.build, arguments.params)
        figures = link_figures(*wired, *texts, arguments.tech or kit_tech_path())
        failed = []
        for figure in figures:
            print(describe(figure))
            try:
                compare(figure.hand_ff, figure.extracted_ff, net=figure.net)
            except TrackCapacitanceError as error:
                failed.append(str(error))
        print(f"longest run: {longest(figures).net}")
    except TilerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for message in failed:
        print(f"error: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
