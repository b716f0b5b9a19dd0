from dataclasses import dataclass

import pytest

from ugvale.explore import gates
from ugvale.explore.gates import Condition, Pair
from ugvale.explore.spice import BENCHES
from ugvale.params import load_sizing

ENERGY_TOLERANCE = 0.35
LOADS = 4
DRAIN_LENGTH_UM = 0.34          # z1 of the kit's device subcircuit, which sets ad and pd when none is given
EPSILON_OXIDE = 3.9 * 8.854e-3  # fF/um
FIRST_PHASE_S = 5e-9


# KIT MODEL CARDS
# Typical figures of the kit's PSP cards for sg13_lv_nmos and sg13_lv_pmos with pre_layout=1
@dataclass(frozen=True)
class Card:
    oxide_um: float             # toxo, also toxovo
    length_cut_um: float        # -dlq, taken off the drawn length for the gate charge
    overlap_um: float           # lov on each side
    bottom: float               # cjorbot, fF/um2
    sti_edge: float             # cjorsti, fF/um
    gate_edge: float            # cjorgat, fF/um

    @property
    def oxide(self):
        return EPSILON_OXIDE / self.oxide_um

    def overlap(self, width):
        return self.oxide * self.overlap_um * width

    def gate(self, width, length):
        # The load's own output swings against its input, so its drain-side overlap counts twice
        return self.oxide * width * (length - self.length_cut_um) + 3 * self.overlap(width)

    def drain(self, width):
        return (self.bottom * width * DRAIN_LENGTH_UM + self.sti_edge * (width + 2 * DRAIN_LENGTH_UM)
                + self.gate_edge * width)


CARDS = {
    "n": Card(2.2404e-3, 0.013721, 0.029423, 0.97636, 0.025279, 0.03),
    "p": Card(1.9704e-3, 0.095922, 0.025254, 0.86306, 0.031915, 0.027474),
}

# Devices with a drain on the output, by kind and gate input, in each test circuit
ON_OUTPUT = {
    "inv": (("n", "a"), ("p", "a")),
    "nand2": (("n", "a"), ("p", "a"), ("p", "b")),
    "nor2": (("n", "a"), ("n", "b"), ("p", "a")),
}
INPUTS = [(circuit, edge[0]) for circuit in ON_OUTPUT for edge in gates.EDGES[circuit] if edge.endswith("rise")]


def hand_capacitance(circuit, switching, widths, length):
    """Capacitance that the supply charges on the output, in fF, at its largest.

    The gate charge takes the whole oxide over the effective length and the junctions are at zero bias,
    so the figure stands above the simulation. Each load's input is one NMOS and one PMOS gate. A device
    on the output whose gate switches carries its gate-drain overlap twice, since the input swings
    against the output. The node between the series devices is left out.
    """
    load = LOADS * sum(CARDS[kind].gate(widths[kind], length) for kind in ("n", "p"))
    own = sum(CARDS[kind].drain(widths[kind]) + (2 if gate == switching else 1) * CARDS[kind].overlap(widths[kind])
              for kind, gate in ON_OUTPUT[circuit])
    return load + own


def apart(measured, hand):
    return not abs(measured - hand) <= ENERGY_TOLERANCE * hand


@pytest.fixture(scope="module")
def sizing():
    return load_sizing()


def measure(circuit, sizing, deck=None):
    tt = sizing.corners["tt"]
    widths = sizing.widths[circuit]
    pair = Pair(widths["nmos"], widths["pmos"], sizing.fingers[circuit])
    result = gates.measure(circuit, Condition(tt.process, tt.vdd, tt.temp), sizing.l, pair, FIRST_PHASE_S, deck)
    assert result.functional, result.reason
    return result


@pytest.fixture(scope="module")
def results(sizing):
    return {circuit: measure(circuit, sizing) for circuit in ON_OUTPUT}


def energies(result, sizing, switching):
    """Rise plus fall energy of one input's edges, and the hand figure, in fJ."""
    circuit = result.circuit
    widths = {"n": sizing.widths[circuit]["nmos"], "p": sizing.widths[circuit]["pmos"]}
    vdd = sizing.corners["tt"].vdd
    measured = (result.energies[f"{switching}_rise"] + result.energies[f"{switching}_fall"]) * 1e15
    return measured, hand_capacitance(circuit, switching, widths, sizing.l) * vdd ** 2


# HAND FIGURE
@pytest.mark.parametrize("circuit, switching", INPUTS)
def test_rise_plus_fall_energy_against_the_capacitance(circuit, switching, results, sizing):
    measured, hand = energies(results[circuit], sizing, switching)
    print(f"\n{circuit} input {switching}: rise plus fall {measured:.3f} fJ, hand C V^2 {hand:.3f} fJ, "
          f"ratio {measured / hand:.2f}")
    assert not apart(measured, hand)

    # A factor of 2 either way on this input lies outside the bound
    assert apart(2 * measured, hand)
    assert apart(measured / 2, hand)


def test_bound_limits():
    assert not apart(1 + ENERGY_TOLERANCE - 1e-3, 1.0)
    assert not apart(1 - ENERGY_TOLERANCE + 1e-3, 1.0)
    assert apart(1 + ENERGY_TOLERANCE + 1e-3, 1.0)
    assert apart(1 - ENERGY_TOLERANCE - 1e-3, 1.0)
    assert apart(float("nan"), 1.0)


# MUTANT
def test_bench_that_averages_one_charge_fails(sizing, tmp_path):
    # Issue 30's change to the NAND2 bench, on B's falling output
    text = (BENCHES / "nand2.sp").read_text()
    old = ".meas tran q_b_fall integ"
    assert text.count(old) == 1
    deck = tmp_path / "nand2.sp"
    deck.write_text(text.replace(old, ".meas tran q_b_fall avg"))
    result = measure("nand2", sizing, deck)
    measured, hand = energies(result, sizing, "b")
    print(f"\nnand2 with q_b_fall averaged, input b: rise plus fall {measured:.4g} fJ, hand {hand:.3f} fJ")
    assert apart(measured, hand)
    assert not apart(*energies(result, sizing, "a"))
