import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from .conftest import FAILED, ROOT, figures, single
from ugvale.characterise.edge import RAMP, edge_points
from ugvale.characterise.edge_gen import candidates_at, load_configurations
from ugvale.params import load_sizing
from ugvale.spice import simulate

CORNERS = ("tt", "ss", "ff")
CHAIN_LOAD_PF = 0.017   # with both pins, the chain's slew lands near the fourth slew index at every corner
INV_LOAD_PF = 0.0005    # a slow input into a light load, where the edge's shape counts most
Q_LOAD_PF = 0.002

# The same 5% that signoff's arcs check allows between a Liberty entry and its own simulation. A driver
# edge that stands for a cell's output should not add more than the Liberty is already allowed.
TOLERANCE = 0.05
STEPS_PER_SLEW = 200
SHAPE_MISS = "listed miss crosscheck:driver_edge in signoff/pending: the fanout-of-4 edge is not the chain's edge"
MEASURES = ("slew_rise", "slew_fall", "slew_again", "charge", "inv_fall", "inv_rise", "q_rise", "q_fall",
            "q_level", "q_cleared")
ENTRIES = (("ug_inv_1", "Y", "cell_fall", "inv_fall", "slew_rise", INV_LOAD_PF),
           ("ug_inv_1", "Y", "cell_rise", "inv_rise", "slew_fall", INV_LOAD_PF),
           ("ug_dfrq_1", "Q", "cell_rise", "q_rise", "slew_rise", Q_LOAD_PF),
           ("ug_dfrq_1", "Q", "cell_fall", "q_fall", "slew_again", Q_LOAD_PF))


@dataclass(frozen=True)
class Shape:
    points: tuple


# TABLE LOOKUP
def _bracket(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{name} {value:.6g} lies outside the index {index[0]:g} to {index[-1]:g}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position, (value - index[position]) / (index[position + 1] - index[position])
    raise ValueError(f"{name} {value:.6g} found no interval")


def bilinear(index_1, index_2, values, slew, load):
    row, across = _bracket(index_1, slew, "slew")
    column, down = _bracket(index_2, load, "load")
    corners = [[float(values[row + i][column + j]) for j in (0, 1)] for i in (0, 1)]
    top = corners[0][0] + down * (corners[0][1] - corners[0][0])
    bottom = corners[1][0] + down * (corners[1][1] - corners[1][0])
    return top + across * (bottom - top)


def test_bilinear_interpolation_at_a_point_between_and_past_the_index():
    index_1, index_2, values = [1.0, 2.0], [10.0, 20.0, 40.0], [[1.0, 2.0, 6.0], [3.0, 4.0, 8.0]]
    assert bilinear(index_1, index_2, values, 1.0, 20.0) == 2.0
    assert bilinear(index_1, index_2, values, 1.5, 30.0) == pytest.approx(5.0)
    assert bilinear(index_1, index_2, values, 2.0, 40.0) == 8.0
    with pytest.raises(ValueError, match="slew 2.1 lies outside"):
        bilinear(index_1, index_2, values, 2.1, 20.0)
    with pytest.raises(ValueError, match="load 9 lies outside"):
        bilinear(index_1, index_2, values, 1.5, 9.0)


def liberty_entry(library, cell, output, table, related, slew, load):
    pin = single(single(library, "cell", cell), "pin", output)
    timings = [group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related
               and str(group["timing_type"]) in ("combinational", "rising_edge")]
    if len(timings) != 1:
        pytest.fail(f"{cell} {output} has {len(timings)} timing groups from {related}, not one", pytrace=False)
    group = single(timings[0], table)
    try:
        return bilinear(list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0]),
                        group.get_array("values"), slew, load)
    except ValueError as error:
        pytest.fail(f"{cell} {table}: {error}", pytrace=False)


# DECK
def _windows(grid):
    ramp = grid["slew_ns"][2] / 0.6
    window = ramp + 3 * (grid["settle_ns"] + grid["settle_ns_per_pf"] * 0.025) + grid["register_settle_ns"]
    return ramp, window


def deck(corner, grid, driver):
    """Both cells on one node, driven either by the chain or by one edge shape at the chain's slews.

    The node rises at t1 (Q stores 1), falls at t2, D falls and the node rises again at t3 (Q stores 0).
    """
    vdd = corner.vdd
    ramp, window = _windows(grid)
    release = 0.1 * window
    t1, t2, t3 = 0.5 * window, 1.5 * window, 2.5 * window
    end = 3.5 * window
    low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    lines = [f"* chain into ug_inv_1 A and ug_dfrq_1 CLK, {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             ".include inv.spice", ".include dff.spice", f"vvdd VDD 0 {vdd:g}",
             f"vreset RESET_B 0 pwl(0 0 {release:.6g}n 0 {release + 0.01:.6g}n {vdd:g})",
             f"vdata D 0 pwl(0 {vdd:g} {t2 + window / 2:.6g}n {vdd:g} {t2 + window / 2 + 0.01:.6g}n 0)"]
    if driver is None:
        lines += [f"vin in 0 pwl(0 0 {t1 - ramp:.6g}n 0 {t1:.6g}n {vdd:g} {t2 - ramp:.6g}n {vdd:g} {t2:.6g}n 0 "
                  f"{t3 - ramp:.6g}n 0 {t3:.6g}n {vdd:g})",
                  "xfirst in between VDD 0 ug_inv_1", "xsecond between drive VDD 0 ug_inv_1",
                  f"cchain pins 0 {CHAIN_LOAD_PF}p"]
        step = grid["slew_ns"][3] / STEPS_PER_SLEW
    else:
        shape, slews = driver
        wave = [(0, 0), *edge_points(shape, t1, slews["slew_rise"], 0, vdd),
                *edge_points(shape, t2, slews["slew_fall"], vdd, 0),
                *edge_points(shape, t3, slews["slew_again"], 0, vdd)]
        lines.append("vin drive 0 pwl(" + " ".join(f"{time:.9g}n {level:.6g}" for time, level in wave) + ")")
        step = min(slews.values()) / STEPS_PER_SLEW
    lines += [
        "vsense drive pins 0",
        "xinv pins yinv VDD 0 ug_inv_1",
        f"cinv yinv 0 {INV_LOAD_PF}p",
        "xdff D pins RESET_B q VDD 0 ug_dfrq_1",
        f"cq q 0 {Q_LOAD_PF}p",
        # The run goes on past the last find, which ngspice refuses at the very end of a run
        f".tran {step:.6g}n {1.01 * end:.6g}n 0 {step:.6g}n",
        *([f".meas tran slew_first trig v(between) val={high:.6g} td={t1 - ramp:.6g}n fall=1 "
           f"targ v(between) val={low:.6g} td={t1 - ramp:.6g}n fall=1"] if driver is None else []),
        *(f".meas tran {name} trig v(pins) val={first:.6g} td={start:.6g}n {edge}=1 "
          f"targ v(pins) val={last:.6g} td={start:.6g}n {edge}=1"
          for name, first, last, start, edge in (("slew_rise", low, high, t1 - ramp, "rise"),
                                                 ("slew_fall", high, low, t2 - ramp, "fall"),
                                                 ("slew_again", low, high, t3 - ramp, "rise"))),
        f".meas tran charge integ i(vsense) from={t1 - ramp:.6g}n to={t2 - ramp:.6g}n",
        *(f".meas tran {name} trig v(pins) val={mid:.6g} td={start:.6g}n {into}=1 "
          f"targ v({node}) val={mid:.6g} td={start:.6g}n {out}=1"
          for name, node, start, into, out in (("inv_fall", "yinv", t1 - ramp, "rise", "fall"),
                                               ("inv_rise", "yinv", t2 - ramp, "fall", "rise"),
                                               ("q_rise", "q", t1 - ramp, "rise", "rise"),
                                               ("q_fall", "q", t3 - ramp, "rise", "fall"))),
        f".meas tran q_level find v(q) at={t2:.6g}n",
        f".meas tran q_cleared find v(q) at={end:.6g}n",
        ".end", "",
    ]
    return "\n".join(lines)


# RUNS
def _edge_table():
    path = ROOT / "params" / "characterise.toml"
    table = tomllib.loads(path.read_text()).get("edge", {}).get("ugvale")
    if not isinstance(table, dict) or "points" not in table:
        pytest.fail(f"{path}: no [edge.ugvale] points; run python -m ugvale edge", pytrace=False)
    return table


@pytest.fixture(scope="session")
def runs():
    """Every run of the cross-check: the chain, then each shape at the chain's slews, by corner."""
    missing = [path for path in [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("ug_inv_1", "ug_dfrq_1")]
               + [ROOT / "build" / "lib" / f"ugvale_{corner}.lib" for corner in CORNERS] if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(str(path.relative_to(ROOT)) for path in missing)} missing; run make lib first",
                    pytrace=False)
    files = {"inv.spice": (ROOT / "build" / "extracted" / "ug_inv_1.spice").read_text(),
             "dff.spice": (ROOT / "build" / "extracted" / "ug_dfrq_1.spice").read_text()}
    configuration = load_configurations()["ugvale"]
    corners, grids = configuration.corners, configuration.grids
    chosen = _edge_table()
    shapes = {"ramp": Shape(RAMP.points), "edge": Shape(tuple(tuple(point) for point in chosen["points"]))}

    def run(corner, label, driver):
        text = simulate(deck(corners[corner], grids[corner], driver), files, FAILED, f"driver_{label}_{corner}")
        return figures(text, MEASURES + (("slew_first",) if driver is None else ()), label)

    def tt_edge():
        found = candidates_at(configuration, "tt", files["inv.spice"], FAILED)
        return next(candidate for candidate in found if candidate.direction == chosen["direction"])

    with ThreadPoolExecutor(max_workers=3) as pool:
        chains = dict(zip(CORNERS, pool.map(lambda corner: run(corner, "chain", None), CORNERS)))
        mutant = pool.submit(tt_edge)
        jobs = [(corner, name) for corner in CORNERS for name in shapes]
        slews = {corner: {key: chains[corner][key] * 1e9 for key in ("slew_rise", "slew_fall", "slew_again")}
                 for corner in CORNERS}
        shaped = dict(zip(jobs, pool.map(lambda job: run(job[0], job[1], (shapes[job[1]], slews[job[0]])), jobs)))
        tt_shape = Shape(mutant.result().points)
        shaped["ss", "tt edge"] = run("ss", "tt_edge", (tt_shape, slews["ss"]))
    return chains, shaped, slews, chosen


@pytest.fixture(scope="session")
def libraries():
    from liberty.parser import parse_liberty

    return {corner: parse_liberty((ROOT / "build" / "lib" / f"ugvale_{corner}.lib").read_text())
            for corner in CORNERS}


def _comparisons(corner, runs, libraries):
    """Each entry as (name, chain ns, Liberty ns, one point on the edge ns, one point on the ramp ns)."""
    chains, shaped, slews, _ = runs
    chain = chains[corner]
    load_pf = abs(chain["charge"]) / load_sizing().corners[corner].vdd * 1e12

    # The chain's own last stage, at the slew of its first stage and the load it measured
    first_slew = chain["slew_first"] * 1e9
    rows = [("chain ug_inv_1 rise_transition", slews[corner]["slew_rise"],
             liberty_entry(libraries[corner], "ug_inv_1", "Y", "rise_transition", "A", first_slew, load_pf),
             None, None)]
    for cell, output, table, name, slew_name, load in ENTRIES:
        related = "A" if cell == "ug_inv_1" else "CLK"
        liberty = liberty_entry(libraries[corner], cell, output, table, related, slews[corner][slew_name], load)
        rows.append((f"{cell} {table}", chain[name] * 1e9, liberty, shaped[corner, "edge"][name] * 1e9,
                     shaped[corner, "ramp"][name] * 1e9))

    print(f"\n{corner}: chain slew {slews[corner]['slew_rise']:.4g} ns rising, {slews[corner]['slew_fall']:.4g} ns "
          f"falling, load {load_pf * 1e3:.2f} fF (pins and {CHAIN_LOAD_PF * 1e3:g} fF)")
    print(f"  {'entry':<32}{'chain ns':>10}{'Liberty':>18}{'one point, edge':>22}{'one point, ramp':>22}")
    for name, measured, liberty, edge, ramp in rows:
        beside = "".join(f"{'-':>22}" if value is None else f"{value:>12.4g} ({(value / measured - 1) * 100:+6.1f}%)"
                         for value in (edge, ramp))
        print(f"  {name:<32}{measured:>10.4g}{liberty:>9.4g} ({(liberty / measured - 1) * 100:+6.1f}%){beside}")
    return rows


# CROSS-CHECK
@pytest.mark.parametrize("corner", CORNERS)
def test_the_chain_settles_and_stores_both_values(corner, runs):
    chains = runs[0]
    vdd = load_sizing().corners[corner].vdd
    assert chains[corner]["q_level"] > 0.98 * vdd
    assert chains[corner]["q_cleared"] < 0.02 * vdd


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason=SHAPE_MISS)),
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason=SHAPE_MISS)),
    "ff",
])
def test_one_point_on_the_driver_edge_matches_the_chain(corner, runs, libraries):
    misses = [f"{name}: {edge:.4g} ns against {measured:.4g} ns"
              for name, measured, _, edge, _ in _comparisons(corner, runs, libraries)
              if edge is not None and abs(edge - measured) > TOLERANCE * measured]
    assert not misses, f"{corner}: " + "; ".join(misses)


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason=SHAPE_MISS)),
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason=SHAPE_MISS)),
    "ff",
])
def test_the_liberty_entry_matches_the_chain(corner, runs, libraries):
    misses = [f"{name}: {liberty:.4g} ns against {measured:.4g} ns"
              for name, measured, liberty, _, _ in _comparisons(corner, runs, libraries)
              if abs(liberty - measured) > TOLERANCE * measured]
    assert not misses, f"{corner}: " + "; ".join(misses)


def test_the_tt_edge_at_ss_is_caught(runs):
    chains, shaped, _, _ = runs
    errors = {f"{cell} {table}": shaped["ss", "tt edge"][name] / chains["ss"][name] - 1
              for cell, _, table, name, _, _ in ENTRIES}
    print("\nss driven by the tt edge: " + ", ".join(f"{key} {value * 100:+.1f}%" for key, value in errors.items()))
    assert max(abs(value) for value in errors.values()) > TOLERANCE
