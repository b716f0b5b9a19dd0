import dataclasses
import subprocess

import pytest

from .conftest import ROOT
from ugvale.tiler.array import BIT, NAME
from ugvale.tiler.track_capacitance import (TrackCapacitanceError, array_wiring, capacitors, compare, describe,
                                            kit_tech_path, link_figures, longest, net_capacitance)

BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted"


@pytest.fixture(scope="module")
def netlists():
    """The extracted array and flip-flop, extracted again when missing or older than their GDS."""
    layouts = [BUILD / "gds" / f"{cell}.gds" for cell in (NAME, BIT)]
    paths = [EXTRACTED / f"{cell}.spice" for cell in (NAME, BIT)]
    missing = [str(gds.relative_to(ROOT)) for gds in layouts if not gds.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run make cells first", pytrace=False)
    if any(not path.is_file() or path.stat().st_mtime < gds.stat().st_mtime for path, gds in zip(paths, layouts)):
        command = ["signoff", "extract", "signoff/ugvale.toml", NAME, BIT]
        try:
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            pytest.fail(f"{' '.join(command)}: {error}", pytrace=False)
        if run.returncode != 0 or not all(path.is_file() for path in paths):
            pytest.fail(f"{' '.join(command)} failed:\n{run.stdout}{run.stderr}", pytrace=False)
    return [path.read_text() for path in paths]


@pytest.fixture(scope="module")
def figures(netlists):
    try:
        wired = array_wiring(BUILD, ROOT / "params")
        found = link_figures(*wired, *netlists, kit_tech_path())
    except TrackCapacitanceError as error:
        pytest.fail(str(error), pytrace=False)
    for figure in found:
        print(describe(figure))
    return found


def test_longest_run_is_within_a_factor_of_2(figures):
    figure = longest(figures)
    print(f"longest run: {figure.net}, Metal3 {figure.metal3_length:.3f} um, hand {figure.hand_ff:.4f} fF, "
          f"extracted share {figure.extracted_ff:.4f} fF, ratio {figure.ratio:.3f}")
    try:
        compare(figure.hand_ff, figure.extracted_ff, net=figure.net)
    except TrackCapacitanceError as error:
        pytest.fail(str(error), pytrace=False)


def test_every_link_is_within_a_factor_of_2(figures):
    failed = []
    for figure in figures:
        try:
            compare(figure.hand_ff, figure.extracted_ff, net=figure.net)
        except TrackCapacitanceError as error:
            failed.append(str(error))
    assert not failed, "\n".join(failed)


# SLIPS THE CHECK MUST CATCH
def doubled_metal3(figure):
    terms = {key: value * (2 if key[0] == "Metal3" else 1) for key, value in figure.terms.items()}
    return dataclasses.replace(figure, terms=terms)


def without_sidewall(figure):
    terms = {key: value for key, value in figure.terms.items() if key[1] != "sidewall"}
    return dataclasses.replace(figure, terms=terms)


def pins_not_subtracted(figure, netlists):
    total = net_capacitance(capacitors(netlists[0], NAME), figure.net, NAME)
    return dataclasses.replace(figure, extracted_ff=total)


@pytest.mark.parametrize("slip", ["metal3 run counted twice", "sidewall to the spine left out",
                                  "cell pins not subtracted"])
def test_slip_fails_the_comparison(slip, figures, netlists):
    figure = longest(figures)
    mutant = {"metal3 run counted twice": lambda: doubled_metal3(figure),
              "sidewall to the spine left out": lambda: without_sidewall(figure),
              "cell pins not subtracted": lambda: pins_not_subtracted(figure, netlists)}[slip]()
    print(f"{slip}: hand {mutant.hand_ff:.4f} fF, extracted share {mutant.extracted_ff:.4f} fF, "
          f"ratio {mutant.ratio:.3f}")
    with pytest.raises(TrackCapacitanceError, match="outside a factor of 2"):
        compare(mutant.hand_ff, mutant.extracted_ff, net=mutant.net)
